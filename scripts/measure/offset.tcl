# Comparator offset from decision tables

namespace eval offset {}

# Read a decision table written by ngspice wrdata with wr_vecnames and wr_singlescale
proc offset::read_table {path columns} {
    if {![file readable $path]} {
        error "decision table $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    while {[string index [string trim [lindex $lines 0]] 0] eq "#"} {
        set lines [lrange $lines 1 end]
    }
    if {[llength $lines] < 2} {
        error "decision table $path has no rows"
    }

    # find the wanted columns by name
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set indices {}
    foreach name $columns {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "decision table $path has no column $name (header: $header)"
        }
        lappend indices $index
    }

    # keep each row as a list of numbers, in the order asked for
    set rows {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            error "decision table $path has a short or long row: $line"
        }
        set row {}
        foreach index $indices {
            set word [lindex $words $index]
            # string is double takes nan and inf, which a failed simulation can write
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
                error "decision table $path has a value that is not a number: $word"
            }
            lappend row $word
        }
        lappend rows $row
    }
    return $rows
}

# Turn latched output levels into decisions. A level between 10 % and 90 % of the
# supply is refused, because the latch has not settled by the read.
proc offset::decisions {voltages supply} {
    set result {}
    foreach voltage $voltages {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $voltage]} {
            error "output level $voltage is not a number"
        }
        if {$voltage > 0.1 * $supply && $voltage < 0.9 * $supply} {
            error "output level $voltage V is neither low nor high against a $supply V supply"
        }
        lappend result [expr {$voltage > $supply / 2.0 ? 1 : 0}]
    }
    return $result
}

# Read "name = value" lines printed by ngspice, one value for each name asked for
proc offset::read_values {lines names} {
    set values [dict create]
    foreach line $lines {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$name is printed twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$name is printed as $value, not a number"
        }
        dict set values $name $value
    }
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$name is not printed"
        }
        lappend result [dict get $values $name]
    }
    return $result
}

# Find the offsets of comparators that share one input by bisection on that input
#
# The comparator command is called with an input in mV and returns one decision a
# comparator, 1 when the input is above its offset. Every step probes the middle of
# the widest bracket still open, and each comparator keeps the decision wherever it
# narrows its own bracket, so a probe can serve several comparators. A window is a
# first guess {low high}: its edges count only once a decision there confirms them,
# and a decision beyond an edge moves the window out by its width. The search ends
# when every bracket is confirmed and no wider than the resolution, and fails after
# the given number of steps.
proc offset::search {comparator windows resolution steps} {
    if {![string is double -strict $resolution] || $resolution <= 0} {
        error "resolution $resolution is not a positive number"
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        error "step count $steps is not a positive integer"
    }
    if {[llength $windows] == 0} {
        error "search needs at least one window"
    }
    set brackets {}
    foreach window $windows {
        lassign $window low high
        if {[llength $window] != 2 || ![string is double -strict $low] || ![string is double -strict $high] || $high <= $low} {
            error "window $window is not a pair of rising numbers"
        }
        lappend brackets [list [expr {double($low)}] [expr {double($high)}] 0 0 [expr {double($high - $low)}]]
    }

    for {set step 0} {$step <= $steps} {incr step} {
        # choose the widest open bracket, the first of equals
        set chosen -1
        set widest -1.0
        for {set index 0} {$index < [llength $brackets]} {incr index} {
            lassign [lindex $brackets $index] low high low_seen high_seen
            set width [expr {$high - $low}]
            if {$width <= $resolution && $low_seen && $high_seen} {
                continue
            }
            if {$width > $widest} {
                set widest $width
                set chosen $index
            }
        }
        if {$chosen < 0} {
            return [lmap bracket $brackets {expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}}]
        }
        if {$step == $steps} {
            break
        }

        # probe the middle, or an edge not yet confirmed
        lassign [lindex $brackets $chosen] low high low_seen high_seen
        if {$high - $low > $resolution} {
            set input [expr {($low + $high) / 2.0}]
        } elseif {!$low_seen} {
            set input $low
        } else {
            set input $high
        }
        set decisions [{*}$comparator $input]
        if {[llength $decisions] != [llength $brackets]} {
            error "comparator gave [llength $decisions] decisions for [llength $brackets] brackets: $decisions"
        }
        set brackets [lmap bracket $brackets decision $decisions {
            offset::narrow $bracket $input $decision
        }]
    }
    error "offset search did not settle in $steps steps"
}

# Narrow one bracket {low high low_seen high_seen width} with a decision at an input
proc offset::narrow {bracket input decision} {
    lassign $bracket low high low_seen high_seen width
    if {$decision ni {0 1}} {
        error "decision $decision is neither 0 nor 1"
    }
    if {$input > $low && $input < $high} {
        if {$decision} {
            return [list $low $input $low_seen 1 $width]
        }
        return [list $input $high 1 $high_seen $width]
    }

    # An edge not yet confirmed either holds or moves out
    if {$decision && $input <= $low && !$low_seen} {
        return [list [expr {$input - $width}] $input 0 1 $width]
    }
    if {!$decision && $input >= $high && !$high_seen} {
        return [list $input [expr {$input + $width}] 1 0 $width]
    }
    if {$decision && $input == $high} {
        return [list $low $high $low_seen 1 $width]
    }
    if {!$decision && $input == $low} {
        return [list $low $high 1 $high_seen $width]
    }
    return $bracket
}

# Largest magnitude of a list of offsets
proc offset::worst {values} {
    if {[llength $values] == 0} {
        error "worst needs at least one value"
    }
    set largest 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "offset $value is not a number"
        }
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Majority of an odd number of decisions
proc offset::majority {decisions} {
    if {[llength $decisions] % 2 == 0} {
        error "majority needs an odd number of decisions"
    }
    set ones 0
    foreach decision $decisions {
        if {$decision ni {0 1}} {
            error "decision $decision is neither 0 nor 1"
        }
        incr ones $decision
    }
    return [expr {2 * $ones > [llength $decisions] ? 1 : 0}]
}
