#!/usr/bin/env tclsh
# Phase flow report tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow lib reports.tcl]
set cases [file join $root tests cases]
source [file join $root tests lib checks.tcl]

proc timing {name} {
    global cases
    return [reports::slacks [reports::load [file join $cases $name]] {slow fast}]
}

proc route {name} {
    global cases
    return [reports::route_violations [reports::load [file join $cases $name]]]
}

# routed run, worst setup at slow and worst hold at fast
check "slow setup takes the lower group" {dict get [timing flow_timing.rpt] slow setup} 1.698
check "slow hold takes the lower group" {dict get [timing flow_timing.rpt] slow hold} 0.444
check "fast setup" {dict get [timing flow_timing.rpt] fast setup} 3.166
check "worst setup, slow listed first" {reports::worst [timing flow_timing.rpt] setup} 1.698
check "worst hold, fast listed second" {reports::worst [timing flow_timing.rpt] hold} 0.254

# fast listed first, negative setup at slow
check "negative setup keeps its sign" {dict get [timing flow_timing_negative.rpt] slow setup} -0.312
check "worst setup, slow listed second" {reports::worst [timing flow_timing_negative.rpt] setup} -0.312
check "worst hold, fast listed first" {reports::worst [timing flow_timing_negative.rpt] hold} 0.031

# route log, antenna repair and a second routing
check_equal "DRC count of the last iteration" {dict get [route flow_route.log] drc} 3
check_equal "antenna nets after the last routing" {dict get [route flow_route.log] antenna} 2

# missing, garbled and short reports
check_error "missing timing report" {timing no_such_file.rpt} "no report*"
check_error "garbled slack" {timing flow_timing_garbled.rpt} "*unparsed line*"
check_error "timing report without the fast corner" {timing flow_timing_no_fast.rpt} "*no setup section for fast"
check_error "check section with no paths" {timing flow_timing_no_paths.rpt} "*no paths in hold at fast"
check_error "missing route log" {route no_such_file.log} "no report*"
check_error "garbled DRC count" {route flow_route_garbled.log} "*unparsed DRC count*"
check_error "routing that did not complete" {route flow_route_unfinished.log} "*no complete detailed routing"
check_error "no antenna check after routing" {route flow_route_no_antenna.log} "*no antenna check*"
check_error "no antenna check after the second routing" {route flow_route_rerouted.log} "*no antenna check*"

puts "flow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
