# Test support

set passed 0
set failed 0

# Record one result
proc check {ok what} {
    if {$ok} {
        incr ::passed
        puts "  ok: $what"
    } else {
        incr ::failed
        puts "  FAIL: $what"
    }
}

# Run a script, turning an error into a result that no check accepts
proc attempt {script} {
    if {[catch {uplevel 1 $script} result]} {
        return "error: $result"
    }
    return $result
}

# Compare a number within a tolerance
proc check_near {value expected tolerance what} {
    set ok [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
    check $ok "$what: $value, expected $expected +/- $tolerance"
}

# Expect a script to raise an error
proc check_error {script what} {
    if {[catch {uplevel 1 $script} message]} {
        check 1 "$what fails ($message)"
    } else {
        check 0 "$what should fail, returned '$message'"
    }
}

# Print the totals and set the exit status
proc finish {} {
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed == 0 ? 0 : 1}]
}
