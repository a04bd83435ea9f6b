#!/usr/bin/env tclsh
# Input-referred noise at lambda = 1, estimated from .noise

set here [file dirname [file normalize [info script]]]
source [file join $here lib figures.tcl]
source [file join $here lib decks.tcl]
source [file join $here lib trim.tcl]
source [file join $here lib noise.tcl]

# Run at the code that the production trim picks at 27 C, so that
# lambda_eff is the one that gives a gain of 1.0 at every corner.
if {[catch {
    # Relax reltol to ngspice's default in the pixel streams, because the
    # noise rows keep a margin of over 40 uV and the default moves the gain
    # by about 0.015 %.
    set decks::stream_options {{.options reltol=1e-3}}
    set code [lindex [trim::search] 0]
    puts "trim code $code"

    # take the transient gains from the search's own run where it ran at
    # this corner's temperature, or else from a stream at it
    set key [list $code $trim::temperature $trim::supply]
    if {$env(SIGNOFF_TEMP) == $trim::temperature && [dict exists $trim::streams $key]} {
        lassign [dict get $trim::streams $key] path vectors
        set gains [noise::stream_gains [figures::read_waves $path $vectors]]
    } else {
        set gains [noise::transient_gains $code]
    }

    set estimate [noise::estimate $code $gains]
    dict for {term uv} [dict get $estimate terms] {
        puts [format "noise_%s_uv = %.2f" $term $uv]
    }
    puts [format "input_uv = %.2f" [dict get $estimate input_uv]]
} message]} {
    puts stderr "noise: $message"
    exit 1
}
