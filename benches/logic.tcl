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

# sources of each testbench besides its own
set sources {
    phase_gen_tb {rtl/phase_gen.sv model/alfis_model.sv}
    phase_reset_tb {rtl/phase_gen.sv}
}
if {![dict exists $sources $testbench]} {
    puts stderr "logic.tcl: no sources listed for $testbench"
    exit 2
}
set files [list [file join $root benches rtl $testbench.sv]]
foreach source [dict get $sources $testbench] {
    lappend files [file join $root $source]
}

# The phase bench writes its own model parameters into the run folder.
set plusargs [list +model_parameters=[file join $folder $testbench.parameters]]

# compile and run, then pass on the figure line
if {[catch {
    puts "compiling $testbench"
    exec iverilog -g2012 -Wall -o $image -s $testbench {*}$files 2>@1
    puts "running $testbench"
    set output [exec vvp -n $image {*}$plusargs 2>@1]
} message]} {
    puts stderr "logic.tcl: $message"
    exit 1
}
puts $output
if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
    puts stderr "logic.tcl: $testbench printed no $figure"
    exit 1
}
