#!/usr/bin/env tclsh
# Production trim: pick the code at 27 C, then hold it at the corner temperature

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]
source [file join $here lib trim.tcl]

if {[catch {
    if {[llength $argv] > 1} {
        error "usage: trim.tcl ?supply?"
    }
    # A supply given picks the code at 27 C and that supply, as a tester
    # does; the corner's run then holds it at the corner's own supply.
    set trim::supply [lindex $argv 0]
    lassign [trim::search] code gains
    set gain [dict get $gains $code]
    puts [format "trim_code = %d" $code]
    puts [format "code_from_process = %d" [expr {$code - [trim::process_code $env(SIGNOFF_PROCESS)]}]]
    puts [format "gain_error_pct = %.4f" [expr {100.0 * ($gain - 1.0)}]]

    # A mismatch sample gives its gain error alone, because gain_temp and
    # the landing step are read from the nominal run only.
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        puts "mismatch sample $env(SIGNOFF_SEED): no step or temperature run"
        exit 0
    }

    # step to the code on the far side of 1.0, or inward at a table end
    set neighbour [expr {$gain > 1.0 ? $code + 1 : $code - 1}]
    if {$neighbour < 0 || $neighbour > 15} {
        set neighbour [expr {2 * $code - $neighbour}]
    }
    if {![dict exists $gains $neighbour]} {
        dict set gains $neighbour [trim::channel_gain $neighbour $trim::temperature $trim::supply]
    }
    set step [expr {abs([dict get $gains $neighbour] - $gain)}]
    if {$step == 0} {
        error "codes $code and $neighbour give the same gain"
    }
    puts [format "step_pct = %.4f" [expr {100.0 * $step}]]
    puts [format "landing_codes = %.3f" [expr {($gain - 1.0) / $step}]]
    if {$env(SIGNOFF_TEMP) == $trim::temperature && $trim::supply eq {}} {
        set hot_or_cold $gain
    } else {
        set hot_or_cold [trim::channel_gain $code $env(SIGNOFF_TEMP)]
    }
    puts [format "temp_gain_error_pct = %.4f" [expr {100.0 * ($hot_or_cold - 1.0)}]]
} message]} {
    puts stderr "trim: $message"
    exit 1
}
