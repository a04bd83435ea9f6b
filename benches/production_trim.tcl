#!/usr/bin/env tclsh
# Production trim table from the trim table runs

set here [file dirname [file normalize [info script]]]
source [file join $here lib model.tcl]
source [file join $here lib taps.tcl]

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh benches/production_trim.tcl GAINS_FILE..."
    exit 2
}
if {[catch {
    set corners [lmap path $argv {model::read_gains $path}]
    foreach path $argv gains $corners {
        puts [format "%s: code-8 gain %.5f" $path [dict get $gains 8]]
        set steps [taps::steps $gains]
        puts "  steps, %: [join [lmap {code step} $steps {format %d-%d:%.2f $code [expr {$code + 1}] $step}]]"
    }
    set worst 0.0
    foreach row [model::trim_table $corners] {
        puts [format "code %2d for a code-8 gain from %.4f to %.4f, residual up to %.2f %%" {*}$row]
        set worst [expr {max($worst, [lindex $row 3])}]
    }
    puts [format "a die between the corners keeps up to %.2f %%" $worst]
} message]} {
    puts stderr "production_trim: $message"
    exit 1
}
