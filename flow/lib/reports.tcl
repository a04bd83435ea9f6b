# Phase flow report readers

namespace eval reports {}

# read a whole report
proc reports::load {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# find the worst slack of each corner and check in the timing report.
# Each section holds OpenSTA's slack_only table, one row per path group.
proc reports::slacks {text corners} {
    set slacks [dict create]
    set section {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            set section [list $corner $check]
            if {[dict exists $slacks {*}$section]} {
                error "timing report repeats $check at $corner"
            }
            dict set slacks {*}$section {}
            continue
        }
        if {$section ne {} && [regexp {^\S+\s+(-?\d+(?:\.\d+)?)$} $line -> value]} {
            set worst [dict get $slacks {*}$section]
            if {$worst eq {} || $value < $worst} {
                dict set slacks {*}$section $value
            }
            continue
        }
        error "timing report has an unparsed line '$line'"
    }

    # require both checks at every corner
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "timing report has no $check section for $corner"
            }
            if {[dict get $slacks $corner $check] eq {}} {
                error "timing report has no paths in $check at $corner"
            }
        }
    }
    return $slacks
}

# take the worst slack of one check over the corners
proc reports::worst {slacks check} {
    set worst {}
    dict for {corner checks} $slacks {
        set value [dict get $checks $check]
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq {}} {
        error "no $check slack to judge"
    }
    return $worst
}

# count DRC errors and antenna violations in the route log. Antenna repair
# can route again, so only the last counts after the last routing stand.
proc reports::route_violations {text} {
    set routed 0
    set drc {}
    set antenna {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[INFO DRT-0198\]*} $line]} {
            set routed 1
            set antenna {}
        } elseif {[string match {\[INFO DRT-0199\]*} $line]} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $line -> drc]} {
                error "route log has an unparsed DRC count '$line'"
            }
        } elseif {[string match {\[INFO ANT-0002\]*} $line]} {
            if {![regexp {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $line -> antenna]} {
                error "route log has an unparsed antenna count '$line'"
            }
        }
    }
    if {!$routed} {
        error "route log shows no complete detailed routing"
    }
    if {$drc eq {}} {
        error "route log has no DRC count"
    }
    if {$antenna eq {}} {
        error "route log has no antenna check after detailed routing"
    }
    return [dict create drc $drc antenna $antenna]
}
