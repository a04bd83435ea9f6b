#!/usr/bin/env tclsh
# Production trim: pick the code at 27 C, then hold it at the corner temperature

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]
source [file join $here lib trim.tcl]

if {[catch {
    lassign [trim::search] code gains
    set gain [dict get $gains $code]

    # Take the step to the code on the far side of 1.0, or inward at a table
    # end. A code that the search found sure to be nearest without that
    # neighbour takes the mean step from code 8 instead.
    set neighbour [expr {$gain > 1.0 ? $code + 1 : $code - 1}]
    if {$neighbour < 0 || $neighbour > 15} {
        set neighbour [expr {2 * $code - $neighbour}]
    }
    if {[dict exists $gains $neighbour]} {
        set step [expr {abs([dict get $gains $neighbour] - $gain)}]
        puts "step to code $neighbour"
    } elseif {[trim::sure $gains $code]} {
        set step [expr {$gain * [trim::mean_step $gains $code]}]
        puts "mean step from code 8"
    } else {
        dict set gains $neighbour [trim::channel_gain $neighbour $trim::temperature]
        set step [expr {abs([dict get $gains $neighbour] - $gain)}]
        puts "step to code $neighbour"
    }
    if {$step == 0} {
        error "the step around code $code is zero"
    }
    puts [format "trim_code = %d" $code]
    puts [format "gain_error_pct = %.4f" [expr {100.0 * ($gain - 1.0)}]]
    puts [format "step_pct = %.4f" [expr {100.0 * $step}]]
    puts [format "landing_codes = %.3f" [expr {($gain - 1.0) / $step}]]
    if {$env(SIGNOFF_TEMP) == $trim::temperature} {
        set hot_or_cold $gain
    } else {
        set hot_or_cold [trim::channel_gain $code $env(SIGNOFF_TEMP)]
    }
    puts [format "temp_gain_error_pct = %.4f" [expr {100.0 * ($hot_or_cold - 1.0)}]]
} message]} {
    puts stderr "trim: $message"
    exit 1
}
