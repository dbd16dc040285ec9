# Coarse comparator thresholds

source [file join [file dirname [info script]] codes.tcl]

namespace eval measure {
    variable coarse_step 0.05
}

# Turn a latch output voltage into a bit, refusing a level between the rails
proc measure::logic_bit {voltage supply} {
    set voltage [number $voltage "logic level"]
    set supply [number $supply "supply"]
    if {$supply <= 0} {
        error "supply $supply V is not positive"
    }
    if {$voltage < 0.2 * $supply} {
        return 0
    }
    if {$voltage > 0.8 * $supply} {
        return 1
    }
    error "level $voltage V is neither low nor high on a $supply V supply"
}

# Check records of {index vin bit1 .. bitN} and return the comparator count
proc measure::check_decisions {records} {
    if {[llength $records] < 2} {
        error "need at least two conversions, got [llength $records]"
    }
    set width [llength [lindex $records 0]]
    if {$width < 3} {
        error "record '[lindex $records 0]' holds no decision"
    }
    set last -Inf
    foreach record $records {
        if {[llength $record] != $width} {
            error "record '$record' has [llength $record] fields, expected $width"
        }
        set index [number [lindex $record 0] "conversion index"]
        if {$index <= $last} {
            error "conversion indices must increase, $index follows $last"
        }
        set last $index
        number [lindex $record 1] "input voltage"
        foreach bit [lrange $record 2 end] {
            if {$bit ni {0 1 0.0 1.0}} {
                error "decision '$bit' at conversion $index is not 0 or 1"
            }
        }
    }
    return [expr {$width - 2}]
}

# Find the cut through sorted inputs that leaves the fewest bits on the wrong side
#
# Returns {wrong first last}, the count and the first and last tied cuts, where
# cut n lies between inputs n-1 and n. Equal inputs are never cut apart.
proc measure::best_cut {inputs bits} {
    set total [llength $bits]
    set ones 0
    foreach bit $bits {
        incr ones $bit
    }
    set ones_below 0
    set zeros_above [expr {$total - $ones}]
    set best Inf
    set first -1
    set last -1
    for {set n 1} {$n < $total} {incr n} {
        if {[lindex $bits [expr {$n - 1}]]} {
            incr ones_below
        } else {
            incr zeros_above -1
        }
        if {[lindex $inputs $n] == [lindex $inputs [expr {$n - 1}]]} {
            continue
        }
        set wrong [expr {$ones_below + $zeros_above}]
        if {$wrong < $best} {
            set best $wrong
            set first $n
            set last $n
        } elseif {$wrong == $best} {
            set last $n
        }
    }
    return [list $best $first $last]
}

# Return comparator j's threshold as the input at which its decision flips
#
# A comparator must read 0 below its threshold and 1 above. The threshold is
# the midpoint of the two inputs on either side of the best cut, or of the
# whole span where several cuts tie. More than allowed decisions on the wrong
# side (a dithering, stuck or inverted comparator) is an error.
proc measure::coarse_threshold {records j {allowed 2}} {
    set count [check_decisions $records]
    if {![string is integer -strict $j] || $j < 1 || $j > $count} {
        error "no comparator $j among $count"
    }
    set sorted [lsort -real -index 1 $records]
    set inputs {}
    set bits {}
    set inverted {}
    foreach record $sorted {
        lappend inputs [expr {double([lindex $record 1])}]
        set bit [expr {int([lindex $record [expr {$j + 1}]])}]
        lappend bits $bit
        lappend inverted [expr {1 - $bit}]
    }
    if {[lindex $inputs 0] == [lindex $inputs end]} {
        error "the input does not move"
    }
    if {[lsearch -exact $bits 0] < 0 || [lsearch -exact $bits 1] < 0} {
        error "comparator $j never flips between [lindex $inputs 0] and [lindex $inputs end] V"
    }

    lassign [best_cut $inputs $bits] wrong first last
    if {$wrong > $allowed} {
        if {[lindex [best_cut $inputs $inverted] 0] <= $allowed} {
            error "comparator $j is inverted, it reads 1 below its flip and 0 above"
        }
        error "comparator $j: $wrong decisions disagree with any single threshold, at most $allowed allowed"
    }

    # Take the middle of the tied span
    set low [expr {([lindex $inputs [expr {$first - 1}]] + [lindex $inputs $first]) / 2.0}]
    set high [expr {([lindex $inputs [expr {$last - 1}]] + [lindex $inputs $last]) / 2.0}]
    return [expr {($low + $high) / 2.0}]
}

# Return every comparator's threshold, failing on the first that has none
proc measure::coarse_thresholds {records {allowed 2}} {
    set thresholds {}
    set count [check_decisions $records]
    for {set j 1} {$j <= $count} {incr j} {
        lappend thresholds [coarse_threshold $records $j $allowed]
    }
    return $thresholds
}

# Return comparator j's ideal threshold among count, (j - middle) coarse steps
proc measure::ideal_threshold {j count} {
    variable coarse_step
    if {![string is integer -strict $j] || ![string is integer -strict $count] || $j < 1 || $j > $count} {
        error "no comparator $j among $count"
    }
    return [expr {($j - ($count + 1) / 2.0) * $coarse_step}]
}

# Return each threshold's error against its ideal value, in volts
proc measure::threshold_errors {thresholds} {
    set count [llength $thresholds]
    if {$count == 0} {
        error "no thresholds"
    }
    set errors {}
    set j 0
    foreach threshold $thresholds {
        incr j
        set threshold [number $threshold "threshold of comparator $j"]
        lappend errors [expr {$threshold - [ideal_threshold $j $count]}]
    }
    return $errors
}

# Return the least-squares slope of {x y} pairs
proc measure::slope {pairs} {
    if {[llength $pairs] < 2} {
        error "a slope needs at least two points"
    }
    set n 0
    set sx 0.0
    set sy 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "point '$pair' is not {x y}"
        }
        lassign $pair x y
        set sx [expr {$sx + [number $x "x"]}]
        set sy [expr {$sy + [number $y "y"]}]
        incr n
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "all points share one x"
    }
    return [expr {$sxy / $sxx}]
}
