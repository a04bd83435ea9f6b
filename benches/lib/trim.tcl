# Trim code search on short channel runs

namespace eval trim {
    variable temperature 27
    variable run_limit 8
    variable runs 0
}

# gain of a short pixel stream at one code and temperature
proc trim::channel_gain {code temperature} {
    variable runs
    variable run_limit
    if {[incr runs] > $run_limit} {
        error "trim search needed more than $run_limit runs"
    }
    set name trim_code${code}_[string map {. p - m} $temperature]c
    lassign [decks::short_stream $name "ALFIS trim run, code $code at $temperature C" $code {} $temperature] path vectors
    set waves [figures::read_waves $path $vectors]
    set gain [figures::gain [figures::pixels $waves] 1]
    puts [format "code %2d at %s C: gain %.5f" $code $temperature $gain]
    return $gain
}

# Search up or down from the predicted code until 1.0 is bracketed, at the
# trim temperature. Returns the code nearest 1.0 and the gains measured.
proc trim::search {} {
    variable temperature
    set gains [dict create]
    set mid [channel_gain 8 $temperature]
    dict set gains 8 $mid

    # predict with about 2 % of gain a code, higher codes giving less
    set code [expr {min(15, max(0, 8 + round(($mid - 1.0) / 0.02)))}]
    while {1} {
        if {![dict exists $gains $code]} {
            dict set gains $code [channel_gain $code $temperature]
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
