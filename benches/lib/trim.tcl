# Trim code search on short channel runs

namespace eval trim {
    variable temperature 27
    variable run_limit 8
    variable runs 0
    # gain step a code that the prediction from code 8 takes
    variable predicted_step 0.0225
    # A code is taken as nearest 1.0 without running its neighbour when its
    # gain error is within this share of the mean step from code 8, which
    # leaves room for steps a fifth smaller than the mean.
    variable sure_share 0.4
    # waves file of every run, by code and temperature
    variable streams [dict create]
}

# gain of a gain stream at one code and temperature
proc trim::channel_gain {code temperature} {
    variable runs
    variable run_limit
    variable streams
    if {[incr runs] > $run_limit} {
        error "trim search needed more than $run_limit runs"
    }
    set name trim_code${code}_[string map {. p - m} $temperature]c
    lassign [decks::gain_stream $name "ALFIS trim run, code $code at $temperature C" $code $temperature] path vectors
    set gain [figures::gain [figures::pixels [figures::read_waves $path $vectors]] 1]
    dict set streams [list $code $temperature] $path
    puts [format "code %2d at %s C: gain %.5f" $code $temperature $gain]
    return $gain
}

# code predicted from the gain at code 8, higher codes giving less gain
proc trim::predict {mid} {
    variable predicted_step
    if {$mid <= 0} {
        error "code 8 gave a gain of $mid"
    }
    return [expr {min(15, max(0, 8 + round(log($mid) / log(1.0 + $predicted_step))))}]
}

# mean gain step a code between code 8 and another code
proc trim::mean_step {gains code} {
    if {$code == 8} {
        error "the mean step needs a code other than 8"
    }
    return [expr {abs(pow([dict get $gains $code] / [dict get $gains 8], 1.0 / (8 - $code)) - 1.0)}]
}

# whether a code is nearest 1.0 by its error against the mean step
proc trim::sure {gains code} {
    variable sure_share
    if {$code == 8} {
        return 0
    }
    return [expr {abs([dict get $gains $code] - 1.0) <= $sure_share * [mean_step $gains $code]}]
}

# Search from the code predicted by the gain at code 8 until 1.0 is
# bracketed, at the trim temperature, or until the predicted code is sure
# to be nearest. Returns the code nearest 1.0 and the gains measured.
proc trim::search {} {
    variable temperature
    set gains [dict create]
    set mid [channel_gain 8 $temperature]
    dict set gains 8 $mid

    set code [predict $mid]
    while {1} {
        if {![dict exists $gains $code]} {
            dict set gains $code [channel_gain $code $temperature]
        }
        if {[sure $gains $code]} {
            return [list $code $gains]
        }
        set gain [dict get $gains $code]
        set next [expr {$gain > 1.0 ? $code + 1 : $code - 1}]
        if {$next < 0 || $next > 15} {
            return [list $code $gains]
        }
        if {![dict exists $gains $next]} {
            dict set gains $next [channel_gain $next $temperature]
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
