#!/usr/bin/env tclsh
# Loop gain of one amplifier in each switch phase, by double injection

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]

set loop [lindex $argv 0]
if {![dict exists $decks::loops $loop]} {
    puts stderr "usage: loop.tcl [join [dict keys $decks::loops] |]"
    exit 2
}

if {[catch {
    set netlist [decks::netlist_with_keepers $decks::keepers]
    foreach {phase levels} [lindex [dict get $decks::loops $loop] 2] {
        lassign [decks::loop_probe $loop $phase $netlist] margin unity
        puts "phase $phase"
        puts [format "pm_deg = %.2f" $margin]
        puts [format "unity_mhz = %.2f" [expr {$unity / 1e6}]]
    }
} message]} {
    puts stderr "loop: $message"
    exit 1
}
