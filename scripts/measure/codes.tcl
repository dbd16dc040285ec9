# Ideal quantiser and code error

namespace eval measure {
    variable lsb 0.0125
    variable bits 6
}

# Check that a value is a finite number
proc measure::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Read an environment setting as a number
proc measure::setting {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
    return [number $::env($name) $name]
}

# Check that a value is a converter code
proc measure::code_value {code} {
    variable bits
    set value [number $code "code"]
    if {$value != floor($value) || $value < 0 || $value >= (1 << $bits)} {
        error "'$code' is not a code of $bits bits"
    }
    return [expr {int($value)}]
}

# Return the ideal code of a differential input in volts
proc measure::ideal_code {vin} {
    variable lsb
    variable bits
    set vin [number $vin "input voltage"]
    set top [expr {(1 << $bits) - 1}]

    # Add a billionth of a code before the floor, so that an input typed exactly
    # on a transition reads the upper code whatever the rounding of the divide.
    set code [expr {int(floor($vin / $lsb + ($top + 1) / 2 + 1e-9))}]
    return [expr {min(max($code, 0), $top)}]
}

# Return the largest |code - ideal| over records of {time vin code}
proc measure::code_error_max {records} {
    if {[llength $records] == 0} {
        error "no records to measure"
    }

    set worst -1
    foreach record $records {
        if {[llength $record] != 3} {
            error "record '$record' is not {time vin code}"
        }
        lassign $record time vin code
        number $time "time"
        set error [expr {abs([code_value $code] - [ideal_code $vin])}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}
