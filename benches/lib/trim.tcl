# Trim code search on short channel runs

namespace eval trim {
    variable temperature 27
    # supply of the runs at the trim temperature, empty for the corner's
    variable supply {}
    variable run_limit 8
    variable runs 0
    # gain step a code that a prediction takes
    variable predicted_step 0.0225
    # A code is taken as nearest 1.0 without running its neighbour when its
    # gain error is within this share of the step. Against the predicted
    # step that is 0.79 %, under half of the 2.0 % steps from code 8 at tt
    # and from code 15 where ss FETs meet low res and cap, the smallest
    # steps next to a code where a corner lands.
    variable sure_share 0.35
    # The taps put each process corner on a code, where the search starts
    # and the pixel benches run.
    variable process_codes {ss 1 tt 8 ff 14}
    # waves file and vectors of every run, by code and temperature
    variable streams [dict create]
}

# Gain of a short pixel stream at one code and temperature, at a supply
# given or else the corner's. The stream writes the preamplifier output
# too, for the noise estimate's gains.
proc trim::channel_gain {code temperature {supply {}}} {
    variable runs
    variable run_limit
    variable streams
    if {[incr runs] > $run_limit} {
        error "trim search needed more than $run_limit runs"
    }
    set name trim_code${code}_[string map {. p - m} $temperature]c
    set title "ALFIS trim run, code $code at $temperature C"
    if {$supply ne {}} {
        append name _[string map {. p} $supply]v
        append title ", $supply V"
    }
    lassign [decks::short_stream $name $title $code {pre v(xdut.xchannel.pre_out)} $temperature 2 $supply] path vectors
    set gain [figures::gain [figures::pixels [figures::read_waves $path $vectors]] 1]
    dict set streams [list $code $temperature $supply] [list $path $vectors]
    puts [format "code %2d at %s C%s: gain %.5f" $code $temperature [expr {$supply eq {} ? {} : ", $supply V"}] $gain]
    return $gain
}

# code predicted from the gain at another code, higher codes giving less gain
proc trim::predict {code gain} {
    variable predicted_step
    if {$gain <= 0} {
        error "code $code gave a gain of $gain"
    }
    return [expr {min(15, max(0, $code + round(log($gain) / log(1.0 + $predicted_step))))}]
}

# mean gain step a code between code 8 and another code
proc trim::mean_step {gains code} {
    if {$code == 8} {
        error "the mean step needs a code other than 8"
    }
    return [expr {abs(pow([dict get $gains $code] / [dict get $gains 8], 1.0 / (8 - $code)) - 1.0)}]
}

# Whether a code is nearest 1.0: at a table end on the far side of 1.0, or
# by its error against the mean step from code 8 where that was run, and
# otherwise against the predicted step.
proc trim::sure {gains code} {
    variable sure_share
    variable predicted_step
    set gain [dict get $gains $code]
    if {($code == 0 && $gain <= 1.0) || ($code == 15 && $gain >= 1.0)} {
        return 1
    }
    set step $predicted_step
    if {$code != 8 && [dict exists $gains 8]} {
        set step [mean_step $gains $code]
    }
    return [expr {abs($gain - 1.0) <= $sure_share * $step}]
}

# code of a process corner
proc trim::process_code {process} {
    variable process_codes
    if {![dict exists $process_codes $process]} {
        error "no trim code for process corner '$process'"
    }
    return [dict get $process_codes $process]
}

# Search from the process corner's code at the trim temperature: jump to
# the predicted code while it moves, then step until 1.0 is bracketed or
# the code is sure to be nearest. Returns the code nearest 1.0 and the
# gains measured.
proc trim::search {{process {}}} {
    variable temperature
    variable supply
    global env
    if {$process eq {}} {
        if {![info exists env(SIGNOFF_PROCESS)]} {
            error "SIGNOFF_PROCESS does not give the process corner"
        }
        set process $env(SIGNOFF_PROCESS)
    }
    set gains [dict create]
    set code [process_code $process]
    while {1} {
        if {![dict exists $gains $code]} {
            dict set gains $code [channel_gain $code $temperature $supply]
        }
        if {[sure $gains $code]} {
            return [list $code $gains]
        }
        set gain [dict get $gains $code]
        set predicted [predict $code $gain]
        if {$predicted != $code && ![dict exists $gains $predicted]} {
            set code $predicted
            continue
        }
        set next [expr {$gain > 1.0 ? $code + 1 : $code - 1}]
        if {$next < 0 || $next > 15} {
            return [list $code $gains]
        }
        if {![dict exists $gains $next]} {
            dict set gains $next [channel_gain $next $temperature $supply]
        }
        set other [dict get $gains $next]
        if {($gain - 1.0) * ($other - 1.0) <= 0} {
            if {abs($other - 1.0) < abs($gain - 1.0)} {
                set code $next
            }
            return [list $code $gains]
        }
        set code $next
    }
}
