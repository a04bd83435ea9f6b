#!/usr/bin/env tclsh
# Deck assembly tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib decks.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests decks]
file mkdir $scratch
set env(SIGNOFF_DIR) $scratch
source [file join $root tests lib checks.tcl]

# lines of a file
proc lines_of {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# keeper lands inside its own cell, before that cell's .ends
set env(SIGNOFF_NETLIST) [file join $cases keepers_cells.spice]
set lines [lines_of [decks::netlist_with_keepers {amp sum in}]]
check_equal "keeper inside its cell, before .ends" {lsearch $lines {rkeep_sum sum in 1g noisy=0}} 4
check_equal "other cell untouched" {lsearch -all -glob $lines {rkeep_*}} 4
set lines [lines_of [decks::netlist_with_keepers {switch a b amp sum in}]]
check_equal "keepers in two cells" {list [lsearch $lines {rkeep_sum sum in 1g noisy=0}] [lsearch $lines {rkeep_a a b 1g noisy=0}]} {4 8}

# wrong names and a missing netlist fail
check_error "missing cell" {decks::netlist_with_keepers {nocell sum in}} "no subcircuit nocell*"
check_error "missing net" {decks::netlist_with_keepers {switch sum in}} "no net sum in subcircuit switch"
check_error "net of another cell" {decks::netlist_with_keepers {switch out a}} "no net out in subcircuit switch"
set env(SIGNOFF_NETLIST) [file join $cases no_such_file.spice]
check_error "missing netlist" {decks::netlist_with_keepers {amp sum in}} "SIGNOFF_NETLIST*"

# every keeper of the benches names a net of its cell in the built netlists
set built [file join $scratch built_cells.spice]
set handle [open $built w]
foreach path [lsort [glob -nocomplain -directory [file join $root build xschem] *.spice]] {
    puts $handle [join [lines_of $path] \n]
}
close $handle
set env(SIGNOFF_NETLIST) $built
check_equal "bench keepers match the cells" {llength [lsearch -all -glob [lines_of [decks::netlist_with_keepers $decks::keepers]] {rkeep_*}]} [expr {[llength $decks::keepers] / 3}]

puts "decks: $passed passed, $failed failed"
exit [expr {$failed > 0}]
