#!/usr/bin/env tclsh
# Production trim: pick the code at 27 C, then hold it at the corner temperature

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]

set trim_temperature 27
set run_limit 8
set runs 0

# gain of a short pixel stream at one code and temperature
proc channel_gain {code temperature} {
    global here runs run_limit
    if {[incr runs] > $run_limit} {
        error "trim search needed more than $run_limit runs"
    }
    set name trim_code${code}_[string map {. p - m} $temperature]c
    set body [join [list \
        ".temp $temperature" \
        ".param trim_code=$code t0_code=2" \
        [decks::flatten [file join $here harness.spice]] \
        "vvideo video_level 0 pwl(0 0 218n 0 219n 0 618n 0 619n 0.4 818n 0.4 819n 0.2 1018n 0.2 1019n 0)" \
        "vreset reset_level 0 dc 0" \
        ".control" \
        "tran 0.1n 1340n 0 0.5n" \
        "let strobe = v(adc_strobe)" \
        "let transfer = v(transfer)" \
        "let video = v(video_level)" \
        "let reset = v(reset_level)" \
        "let reference = v(xdut.xchannel.vref)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.txt out strobe transfer video reset reference" \
        ".endc"] \n]
    decks::run [decks::write $name "ALFIS trim run, code $code at $temperature C" $body]
    set waves [figures::read_waves [file join [decks::folder] $name.txt] {out strobe transfer video reset reference}]
    set gain [figures::gain [figures::pixels $waves] 1]
    puts [format "code %2d at %s C: gain %.5f" $code $temperature $gain]
    return $gain
}

# search up or down from the predicted code until 1.0 is bracketed
proc search {} {
    global trim_temperature
    set gains [dict create]
    set mid [channel_gain 8 $trim_temperature]
    dict set gains 8 $mid
    # one code is about 2 % of gain, higher codes giving less
    set code [expr {min(15, max(0, 8 + round(($mid - 1.0) / 0.02)))}]
    while {1} {
        if {![dict exists $gains $code]} {
            dict set gains $code [channel_gain $code $trim_temperature]
        }
        set gain [dict get $gains $code]
        set next [expr {$gain > 1.0 ? $code + 1 : $code - 1}]
        if {$next < 0 || $next > 15} {
            return [list $code $gains]
        }
        if {![dict exists $gains $next]} {
            dict set gains $next [channel_gain $next $trim_temperature]
        }
        set other [dict get $gains $next]
        if {($gain - 1.0) * ($other - 1.0) <= 0} {
            if {abs($other - 1.0) < abs($gain - 1.0)} {
                set code $next
            }
            return [list $code $gains]
        }
        set code $next
    }
}

if {[catch {
    lassign [search] code gains
    set gain [dict get $gains $code]

    # step to the code on the far side of 1.0, or inward at a table end
    set neighbour [expr {$gain > 1.0 ? $code + 1 : $code - 1}]
    if {$neighbour < 0 || $neighbour > 15} {
        set neighbour [expr {2 * $code - $neighbour}]
    }
    if {![dict exists $gains $neighbour]} {
        dict set gains $neighbour [channel_gain $neighbour $trim_temperature]
    }
    set step [expr {abs([dict get $gains $neighbour] - $gain)}]
    if {$step == 0} {
        error "codes $code and $neighbour give the same gain"
    }
    puts [format "trim_code = %d" $code]
    puts [format "gain_error_pct = %.4f" [expr {100.0 * ($gain - 1.0)}]]
    puts [format "step_pct = %.4f" [expr {100.0 * $step}]]
    puts [format "landing_codes = %.3f" [expr {($gain - 1.0) / $step}]]
    if {$env(SIGNOFF_TEMP) == $trim_temperature} {
        set hot_or_cold $gain
    } else {
        set hot_or_cold [channel_gain $code $env(SIGNOFF_TEMP)]
    }
    puts [format "temp_gain_error_pct = %.4f" [expr {100.0 * ($hot_or_cold - 1.0)}]]
} message]} {
    puts stderr "trim: $message"
    exit 1
}
