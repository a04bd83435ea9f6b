#!/usr/bin/env tclsh
# Phase generator testbenches in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv testbench figure
if {$testbench eq "" || $figure eq ""} {
    puts stderr "usage: logic.tcl TESTBENCH FIGURE"
    exit 2
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set image [file join $folder $testbench.vvp]

# compile and run, then pass on the figure line
if {[catch {
    puts "compiling $testbench"
    exec iverilog -g2012 -Wall -o $image -s $testbench \
        [file join $root benches rtl $testbench.sv] [file join $root rtl phase_gen.sv] 2>@1
    puts "running $testbench"
    set output [exec vvp -n $image 2>@1]
} message]} {
    puts stderr "logic.tcl: $message"
    exit 1
}
puts $output
if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
    puts stderr "logic.tcl: $testbench printed no $figure"
    exit 1
}
