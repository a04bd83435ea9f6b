# Test checks with pass and fail counts

set passed 0
set failed 0

# run a script in the test's scope and count it; the test lambda returns
# why the value fails, or nothing
proc judge {name script test args} {
    global passed failed
    if {[catch {uplevel 2 $script} value]} {
        puts "FAIL $name: $value"
        incr failed
        return
    }
    set why [apply $test $value {*}$args]
    if {$why ne ""} {
        puts "FAIL $name: $why"
        incr failed
    } else {
        puts "pass $name"
        incr passed
    }
}

# a number within a tolerance
proc check {name script expected {tolerance 1e-6}} {
    judge $name $script {{value expected tolerance} {
        if {abs($value - $expected) > $tolerance} {
            return "$value, expected $expected"
        }
    }} $expected $tolerance
}

# an exact value
proc check_equal {name script expected} {
    judge $name $script {{value expected} {
        if {$value ne $expected} {
            return "'$value', expected '$expected'"
        }
    }} $expected
}

# an error that matches a pattern
proc check_error {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            puts "pass $name"
            incr passed
            return
        }
        puts "FAIL $name: wrong error '$message'"
    } else {
        puts "FAIL $name: no error, gave '$message'"
    }
    incr failed
}
