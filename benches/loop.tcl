#!/usr/bin/env tclsh
# Loop gain of one amplifier in each switch phase, by double injection

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]

set all [dict merge $decks::loops $decks::inner_loops]
foreach loop [linsert $argv 0 [lindex $argv 0]] {
    if {![dict exists $all $loop]} {
        puts stderr "usage: loop.tcl LOOP ?LOOP ...?, each one of [join [dict keys $all] |]"
        exit 2
    }
}

if {[catch {
    foreach loop $argv {
        set phases [lindex [dict get $all $loop] end]
        foreach phase [dict keys $phases] {
            lassign [decks::loop_probe $loop $phase] margin unity
            puts "loop $loop, phase $phase"
            puts [format "pm_deg = %.2f" $margin]
            puts [format "unity_mhz = %.2f" [expr {$unity / 1e6}]]
        }
    }
} message]} {
    puts stderr "loop: $message"
    exit 1
}
