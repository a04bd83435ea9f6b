#!/usr/bin/env tclsh
# Project tests

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set broken {}

# run every test file and add up its totals
foreach test [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    puts "== [file tail $test]"
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    if {![regexp {(\d+) passed, (\d+) failed\s*$} $output -> good bad]} {
        puts "FAIL [file tail $test] printed no totals"
        lappend broken [file tail $test]
        incr failed
        continue
    }
    incr passed $good
    incr failed $bad
    if {$status && $bad == 0} {
        lappend broken [file tail $test]
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
