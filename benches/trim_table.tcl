#!/usr/bin/env tclsh
# Gain at every trim code at 27 C

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]

set batch 4

if {[catch {
    # short streams at every code, a few at a time
    set gains [dict create]
    for {set first 0} {$first < 16} {incr first $batch} {
        set runs {}
        for {set code $first} {$code < $first + $batch} {incr code} {
            lassign [decks::short_stream_text table_code$code $code {} 27] text vectors
            set path [decks::write table_code$code "ALFIS trim table run, code $code at 27 C" $text]
            lappend runs $code $path [decks::start $path]
        }
        foreach {code path pipe} $runs {
            decks::finish $path $pipe
            set waves [figures::read_waves [file join [decks::folder] table_code$code.txt] $vectors]
            dict set gains $code [figures::gain [figures::pixels $waves] 1]
        }
    }

    # write the gains for the production table
    set handle [open [file join [decks::folder] gains.txt] w]
    puts $handle "# code gain, at 27 C at process corner $env(SIGNOFF_PROCESS)"
    dict for {code gain} $gains {
        puts $handle "$code $gain"
        puts [format "code %2d: gain %.5f" $code $gain]
    }
    close $handle
} message]} {
    puts stderr "trim_table: $message"
    exit 1
}
