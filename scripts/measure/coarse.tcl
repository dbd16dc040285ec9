# Coarse bench record

source [file join [file dirname [info script]] thresholds.tcl]
source [file join [file dirname [info script]] offset.tcl]

namespace eval measure {
    # Vectors of the coarse record, named as in its wrdata header
    variable coarse_columns {time vinp vinn phs phc sp sn
        q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15}
}

# Read the coarse record into rows ordered as coarse_columns
proc measure::load_coarse_record {path} {
    variable coarse_columns
    set rows [offset::read_table $path $coarse_columns]
    if {[llength $rows] < 2} {
        error "record $path holds fewer than two samples"
    }
    return $rows
}

# Return the position of a coarse record column
proc measure::coarse_column {name} {
    variable coarse_columns
    set index [lsearch -exact $coarse_columns $name]
    if {$index < 0} {
        error "the coarse record has no column $name"
    }
    return $index
}

# Sample every conversion at its sampling edge, before its strobe and after its latch
#
# A conversion starts where PHS falls. The held difference SP - SN is read on
# the last row before PHC rises, which must happen within strobe_window, and
# the decisions latch_delay after the sampling edge. The first skipped
# conversions are dropped. Rows must lie on an even time grid, as linearize
# writes them. Returns {edge vin cm held bits} for each conversion.
proc measure::coarse_conversions {rows {skipped 2} {latch_delay 8e-9} {strobe_window 5e-9}} {
    variable coarse_columns
    set total [llength $rows]
    if {$total < 2} {
        error "a coarse record needs at least two rows"
    }
    foreach name {time vinp vinn phs phc sp sn q1} {
        set $name [coarse_column $name]
    }
    set last [expr {[llength $coarse_columns] - 1}]

    # Take the grid from the first rows and the supply from the highest PHS
    set grid [expr {[lindex $rows 1 $time] - [lindex $rows 0 $time]}]
    if {$grid <= 0} {
        error "coarse record times do not rise"
    }
    set supply 0.0
    set last_time [expr {[lindex $rows 0 $time] - $grid}]
    foreach row $rows {
        if {[llength $row] != [llength $coarse_columns]} {
            error "coarse row '$row' has [llength $row] values, expected [llength $coarse_columns]"
        }
        set row_time [number [lindex $row $time] "time"]
        if {abs($row_time - $last_time - $grid) > 1e-3 * $grid} {
            error "coarse record is not on an even grid of $grid s at $row_time s"
        }
        set last_time $row_time
        set supply [expr {max($supply, [number [lindex $row $phs] "PHS"])}]
    }
    set half [expr {$supply / 2.0}]
    set latch_rows [expr {int(round($latch_delay / $grid))}]
    set strobe_rows [expr {int(round($strobe_window / $grid))}]

    set conversions {}
    set edge 0
    for {set i 1} {$i < $total} {incr i} {
        if {!([lindex $rows [expr {$i - 1}] $phs] >= $half && [lindex $rows $i $phs] < $half)} {
            continue
        }
        incr edge
        set sample [expr {$i - 1}]
        if {$edge <= $skipped || $sample + $latch_rows >= $total} {
            continue
        }
        set vin_p [lindex $rows $sample $vinp]
        set vin_n [lindex $rows $sample $vinn]

        # Find the strobe and take the held difference just before it
        set strobe -1
        for {set n $i} {$n < min($i + $strobe_rows, $total)} {incr n} {
            if {[lindex $rows $n $phc] >= $half} {
                set strobe [expr {$n - 1}]
                break
            }
        }
        if {$strobe < 0} {
            error "no PHC within [expr {$strobe_window * 1e9}] ns of the sampling edge at [lindex $rows $sample $time] s"
        }
        set held [expr {[lindex $rows $strobe $sp] - [lindex $rows $strobe $sn]}]

        # Read the latched decisions
        set bits {}
        foreach level [lrange [lindex $rows [expr {$sample + $latch_rows}]] $q1 $last] {
            lappend bits [logic_bit $level $supply]
        }
        lappend conversions [list $edge [expr {$vin_p - $vin_n}] [expr {($vin_p + $vin_n) / 2.0}] $held $bits]
    }
    if {[llength $conversions] == 0} {
        error "no complete conversion in the coarse record"
    }
    return $conversions
}

# Fit the attenuation alpha, the held difference against the input, over every conversion
proc measure::coarse_alpha {conversions} {
    return [slope [lmap conversion $conversions {list [lindex $conversion 1] [lindex $conversion 3]}]]
}

# Keep the conversions at one input common mode, less those right after it is reached
#
# Returns a dict of records {edge vin bit1 .. bitN} for the threshold fit and
# step_max, the largest input step between kept conversions.
proc measure::common_mode_records {conversions level {skipped 2} {tolerance 0.01}} {
    set level [number $level "common mode"]
    set records {}
    set steps {}
    set previous {}
    foreach conversion $conversions {
        if {[llength $conversion] != 5} {
            error "conversion '$conversion' is not {edge vin cm held bits}"
        }
        lassign $conversion edge vin cm held bits
        if {abs([number $cm "common mode"] - $level) > $tolerance} {
            set previous {}
            continue
        }
        if {$previous eq {}} {
            set previous $vin
            set dropped 0
        }
        if {[incr dropped] <= $skipped} {
            set previous $vin
            continue
        }
        lappend records [list $edge $vin {*}$bits]
        lappend steps [expr {abs($vin - $previous)}]
        set previous $vin
    }
    if {[llength $records] == 0} {
        error "no conversion at $level V common mode"
    }
    return [dict create records $records step_max [tcl::mathfunc::max {*}$steps]]
}

# Fit every comparator's threshold and its error against the ideal one
#
# Returns a dict of errors, one per comparator and empty where no threshold
# was found, failures with the reason for each of those, and worst, the
# largest error by size, which is empty unless every threshold was found.
proc measure::common_mode_errors {records {allowed 2}} {
    set count [check_decisions $records]
    set errors {}
    set failures {}
    for {set j 1} {$j <= $count} {incr j} {
        if {[catch {coarse_threshold $records $j $allowed} threshold]} {
            lappend errors {}
            lappend failures $threshold
            continue
        }
        lappend errors [expr {$threshold - [ideal_threshold $j $count]}]
    }
    set worst {}
    if {[llength $failures] == 0} {
        set worst [offset::worst $errors]
    }
    return [dict create errors $errors failures $failures worst $worst]
}
