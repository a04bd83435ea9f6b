#!/usr/bin/env tclsh
# Pixel deck at the process corner's trim code

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]
source [file join $here lib trim.tcl]

if {[catch {
    if {[llength $argv] < 3} {
        error "usage: pixel.tcl DECK KIND FIRST ?MORE ...?"
    }
    set argv [lassign $argv deck]
    set path [file join $here $deck.sp]
    if {![file readable $path]} {
        error "no deck $path"
    }
    if {![info exists env(SIGNOFF_PROCESS)]} {
        error "SIGNOFF_PROCESS does not give the process corner"
    }
    set code [trim::process_code $env(SIGNOFF_PROCESS)]
    puts "trim code $code at process $env(SIGNOFF_PROCESS)"

    # run the deck, then figures.tcl KIND waves.txt FIRST ...
    set handle [open $path r]
    set title [gets $handle]
    close $handle
    file delete [file join [decks::folder] waves.txt]
    decks::run [decks::write $deck "$title, code $code" [decks::body_at_code $path $code]]
    puts [exec tclsh [file join $here figures.tcl] [lindex $argv 0] waves.txt {*}[lrange $argv 1 end] 2>@1]
    puts [format "trim_code = %d" $code]
} message]} {
    puts stderr "pixel: $message"
    exit 1
}
