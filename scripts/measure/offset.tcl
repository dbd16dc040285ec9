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

# Turn output voltages into decisions against a threshold
proc offset::decisions {voltages threshold} {
    set result {}
    foreach voltage $voltages {
        lappend result [expr {$voltage > $threshold ? 1 : 0}]
    }
    return $result
}

# Input at which the decisions change from 0 to 1
#
# The inputs are sorted first, so a ramp may run either way. The number of zeros
# places the transition, which keeps a single noisy decision near the edge from
# moving it by more than one input step. A comparator that reads 1 below the
# transition and 0 above, or fits that reading no worse, is refused, because
# counting its zeros would mirror its offset.
proc offset::transition {inputs decisions} {
    if {[llength $inputs] != [llength $decisions] || [llength $inputs] < 2} {
        error "transition needs equal lists of at least two inputs and decisions"
    }
    set pairs {}
    foreach input $inputs decision $decisions {
        if {$decision ni {0 1}} {
            error "decision $decision is neither 0 nor 1"
        }
        lappend pairs [list $input $decision]
    }
    set pairs [lsort -real -index 0 $pairs]

    # count zeros and check both outcomes occur
    set zeros 0
    foreach pair $pairs {
        if {[lindex $pair 1] == 0} {
            incr zeros
        }
    }
    if {$zeros == 0 || $zeros == [llength $pairs]} {
        set low [lindex $pairs 0 0]
        set high [lindex $pairs end 0]
        error "no transition between $low and $high: the offset is outside the ramp"
    }

    # Compare the ones below the cut with the zeros below the inverted cut
    set ones [expr {[llength $pairs] - $zeros}]
    set ones_low [llength [lsearch -all -exact -index 1 [lrange $pairs 0 [expr {$zeros - 1}]] 1]]
    set zeros_low [llength [lsearch -all -exact -index 1 [lrange $pairs 0 [expr {$ones - 1}]] 0]]
    if {$ones_low >= $zeros_low} {
        set low [lindex $pairs 0 0]
        set high [lindex $pairs end 0]
        error "decisions between $low and $high fit 1 below and 0 above no worse than the reverse,\
            a comparator of the wrong sign or with no clear transition"
    }

    set below [lindex $pairs [expr {$zeros - 1}] 0]
    set above [lindex $pairs $zeros 0]
    return [expr {($below + $above) / 2.0}]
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

# Value of a two-point ramp at a time: low until first, high after last.
# The trim bench reads its inputs here at each strobe, because its table
# samples the input several nanoseconds after the decision.
proc offset::ramp_value {time first last low high} {
    foreach value [list $time $first $last $low $high] {
        if {![string is double -strict $value]} {
            error "ramp value needs numbers, got $value"
        }
    }
    if {$last <= $first} {
        error "ramp ends at $last, not after its start at $first"
    }
    if {$time <= $first} {
        return [expr {double($low)}]
    }
    if {$time >= $last} {
        return [expr {double($high)}]
    }
    return [expr {$low + ($high - $low) * ($time - $first) / ($last - $first)}]
}
