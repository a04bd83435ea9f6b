#!/usr/bin/env tclsh
# Trim step tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib taps.tcl]
source [file join $root tests lib checks.tcl]

# steps of a falling table
set falling [dict create 0 1.10 1 1.04 2 1.00 3 0.98]
check "step from code 0" {dict get [taps::steps $falling] 0} [expr {100.0 * (1.10 / 1.04 - 1.0)}]
check "step from code 2" {dict get [taps::steps $falling] 2} 2.0408163 1e-5
check "three steps" {expr {[llength [taps::steps $falling]] / 2}} 3

# broken tables
check_error "one code" {taps::steps [dict create 8 1.0]} "*two or more*"
check_error "a missing code" {taps::steps [dict create 0 1.1 2 1.0]} "code 2 follows code 0"
check_error "a zero gain" {taps::steps [dict create 0 1.1 1 0.0]} "*not positive"

puts "taps: $passed passed, $failed failed"
exit [expr {$failed > 0}]
