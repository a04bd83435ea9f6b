#!/usr/bin/env tclsh
# Phase generator flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow lib reports.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set work [file join $root build flow]
}
set stem [file join sky130hd phase_gen base]
set log [file join $work make.log]

# run one make goal of the stock flow, with its output in the log
proc flow {args} {
    global env root work log
    set command [list make --file=[file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work {*}$args]
    puts "running make [join $args]"
    if {[catch {exec {*}$command >>& $log}]} {
        set handle [open $log r]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-19 end] \n]
        error "make [join $args] failed, see $log"
    }
}

if {[catch {
    if {![info exists env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }

    # Start from an empty folder, so no report is left from an older run.
    # Make runs there too, because the extraction writes a scratch file into
    # the current folder.
    file delete -force $work
    file mkdir $work
    cd $work

    # Route, extract and time the layout
    flow route
    flow do-finish
    flow run RUN_SCRIPT=[file join $root flow timing.tcl] RUN_LOG_NAME_STEM=phase_timing

    # Read the timing and route reports
    set corners {slow fast}
    set slacks [reports::slacks [reports::load [file join $work reports $stem phase_timing.rpt]] $corners]
    set route [reports::route_violations [reports::load [file join $work logs $stem 5_2_route.log]]]
    set setup [reports::worst $slacks setup]
    set hold [reports::worst $slacks hold]
} message]} {
    puts stderr "phase_flow.tcl: $message"
    exit 1
}

# Print each corner, then the figures
dict for {corner checks} $slacks {
    puts "$corner: setup slack [dict get $checks setup] ns, hold slack [dict get $checks hold] ns"
}
puts "routing: [dict get $route drc] DRC errors, [dict get $route antenna] antenna violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = [expr {[dict get $route drc] + [dict get $route antenna]}]"
