# Gain steps of the trim taps

namespace eval taps {}

# step from each code to the next, in % of the next code's gain
proc taps::steps {gains} {
    set codes [lsort -integer [dict keys $gains]]
    if {[llength $codes] < 2} {
        error "steps need two or more codes"
    }
    set steps {}
    foreach code [lrange $codes 0 end-1] next [lrange $codes 1 end] {
        if {$next != $code + 1} {
            error "code $next follows code $code"
        }
        set low [dict get $gains $next]
        if {$low <= 0} {
            error "gain $low at code $next is not positive"
        }
        lappend steps $code [expr {100.0 * ([dict get $gains $code] / $low - 1.0)}]
    }
    return $steps
}
