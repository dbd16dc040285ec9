# Whole-core timing and levels

source [file join [file dirname [info script]] record.tcl]
source [file join [file dirname [info script]] skew.tcl]

namespace eval measure {
    variable coarse_count 15
    variable fine_count 7
}

# Return the vectors of a core record after its time, in wrdata order
proc measure::core_columns {bench} {
    variable coarse_count
    variable fine_count
    switch -- $bench {
        sine {
            set names {clock cal vin phs phc phd phf plate_a plate_b coarse_input vrefc}
        }
        ramp - phases {
            set names {clock cal phc phd phf plate_a plate_b}
        }
        default {
            error "no core record layout for bench '$bench'"
        }
    }
    for {set n 1} {$n <= $coarse_count} {incr n} {
        lappend names decision$n
    }
    if {$bench eq "sine"} {
        for {set n 1} {$n <= $coarse_count} {incr n} {
            lappend names coarse$n
        }
    }
    for {set n 1} {$n <= $fine_count} {incr n} {
        lappend names fine$n
    }
    return $names
}

# Read a core record written by wrdata into a dict of columns by name
#
# wrdata writes a time column before every vector, and each must agree with
# the first. The dict also holds times, and the lists decisions,
# coarse_outputs and fine_outputs, each with its columns in order.
proc measure::load_core_record {path bench} {
    variable coarse_count
    variable fine_count
    set names [core_columns $bench]
    set count [llength $names]
    if {![file readable $path]} {
        error "record $path cannot be read"
    }
    for {set n 0} {$n < $count} {incr n} {
        set column($n) {}
    }
    set times {}
    set last -Inf
    set line_number 0
    set handle [open $path r]
    try {
        while {[gets $handle line] >= 0} {
            incr line_number
            if {[string trim $line] eq ""} {
                continue
            }

            # Refuse words such as nan and inf before reading the line as a list
            if {[regexp {[^-+.0-9eE \t\r]} $line]} {
                error "$path line $line_number holds a word that is not a number"
            }
            if {[llength $line] != 2 * $count} {
                error "$path line $line_number: [llength $line] columns, expected [expr {2 * $count}]"
            }
            set time [lindex $line 0]
            set n 0
            foreach {other value} $line {
                if {![string is double -strict $value] || ($other ne $time && $other != $time)} {
                    error "$path line $line_number: '$other $value' is not a time and value of the row at $time"
                }
                lappend column($n) $value
                incr n
            }
            if {![string is double -strict $time] || $time <= $last} {
                error "$path line $line_number: time $time does not follow $last"
            }
            set last $time
            lappend times $time
        }
    } finally {
        close $handle
    }
    if {[llength $times] < 2} {
        error "record $path holds [llength $times] rows, at least 2 needed"
    }

    set record [dict create times $times]
    set n 0
    foreach name $names {
        dict set record $name $column($n)
        incr n
    }
    foreach {group prefix total} [list decisions decision $coarse_count coarse_outputs coarse $coarse_count \
                                      fine_outputs fine $fine_count] {
        if {[dict exists $record ${prefix}1]} {
            set columns {}
            for {set n 1} {$n <= $total} {incr n} {
                lappend columns [dict get $record $prefix$n]
            }
            dict set record $group $columns
        }
    }
    return $record
}

# Return the indices of the first and last samples that enclose a window
proc measure::span {times start stop} {
    set end [expr {[llength $times] - 1}]
    set first [lsearch -sorted -real -bisect $times $start]
    if {$first < 0} {
        set first 0
    }
    set last [lsearch -sorted -real -bisect $times $stop]
    if {$last < 0} {
        set last 0
    }
    if {$last < $end && [lindex $times $last] < $stop} {
        incr last
    }
    return [list $first $last]
}

# Find the crossings of a level after start and no later than stop
#
# Returns {instant direction} pairs in time order. The direction may be rise,
# fall or both.
proc measure::crossings_in {times values level start stop {direction both}} {
    if {$direction ni {rise fall both}} {
        error "direction '$direction' is neither rise, fall nor both"
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times but [llength $values] values"
    }
    lassign [span $times $start $stop] first last
    set found {}
    set t0 [lindex $times $first]
    set v0 [lindex $values $first]
    for {set n [expr {$first + 1}]} {$n <= $last} {incr n} {
        set t1 [lindex $times $n]
        set v1 [lindex $values $n]
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            set instant [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
            if {$instant > $start && $instant <= $stop} {
                lappend found [list $instant [expr {$up ? "rise" : "fall"}]]
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Find the first crossing of a level in one direction inside a window
proc measure::first_crossing_in {times values level direction start stop what} {
    set found [crossings_in $times $values $level $start $stop $direction]
    if {[llength $found] == 0} {
        error [format "%s does not %s between %.3f and %.3f ns" $what $direction \
                   [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    return [lindex $found 0 0]
}

# Pair every sampling edge after calibration with the rise that ends its conversion
#
# CAL must fall exactly once. Returns {fall rise end} for each conversion,
# where end is the next sampling edge or the end of the record.
proc measure::converting_clocks {times clock cal level} {
    set released [crossings $times $cal $level fall]
    if {[llength $released] != 1} {
        error "CAL falls [llength $released] times, expected once"
    }
    set released [lindex $released 0]
    set falls [crossings $times $clock $level fall]
    set rises [crossings $times $clock $level rise]
    set conversions {}
    foreach fall $falls {
        if {$fall <= $released} {
            continue
        }
        set index [expr {[lsearch -sorted -real -bisect $rises $fall] + 1}]
        if {$index >= [llength $rises]} {
            break
        }
        set rise [lindex $rises $index]
        set next [lsearch -sorted -real -bisect $falls $rise]
        set end [expr {$next + 1 < [llength $falls] ? [lindex $falls [expr {$next + 1}]] : [lindex $times end]}]
        lappend conversions [list $fall $rise $end]
    }
    if {[llength $conversions] == 0} {
        error [format "no conversion is sampled after CAL falls at %.3f ns" [expr {$released * 1e9}]]
    }
    return $conversions
}

# Find where a strobe rises in each conversion, after its sampling edge
proc measure::strobe_instants {times strobe level conversions name} {
    set instants {}
    foreach conversion $conversions {
        lassign $conversion fall rise end
        lappend instants [first_crossing_in $times $strobe $level rise $fall $end $name]
    }
    return $instants
}

# Worst time from the last fine output change to CLK rise
#
# Only changes after PHF and before the next sampling edge count, so a late
# decision gives a negative margin. Every needed slice must change at least
# once, or its settling was not seen. The redundant slices change only when
# the coarse code is off by a fraction of its step, so they are not needed.
# Returns a dict with the margin, its sampling edge, the slice, the decision
# time after PHF and the slices that never changed.
proc measure::fine_margin {times outputs level conversions phf needed} {
    set changed [lrepeat [llength $outputs] 0]
    set worst {}
    foreach conversion $conversions strobe $phf {
        lassign $conversion fall rise end
        set latest {}
        set index 0
        foreach values $outputs {
            set found [crossings_in $times $values $level $strobe $end]
            if {[llength $found] > 0} {
                lset changed $index 1
                set instant [lindex $found end 0]
                if {$latest eq {} || $instant > [lindex $latest 0]} {
                    set latest [list $instant [expr {$index + 1}]]
                }
            }
            incr index
        }
        if {$latest eq {}} {
            continue
        }
        lassign $latest instant slice
        set margin [expr {$rise - $instant}]
        if {$worst eq {} || $margin < [dict get $worst margin]} {
            set worst [dict create margin $margin sample $fall slice $slice decision [expr {$instant - $strobe}]]
        }
    }
    set unchanged {}
    set index 0
    foreach flag $changed {
        incr index
        if {!$flag} {
            lappend unchanged $index
        }
    }
    foreach slice $needed {
        if {$slice in $unchanged} {
            error "fine output $slice never changes after calibration, so its settling is not seen"
        }
    }
    if {$worst eq {}} {
        error "no fine output changes after calibration"
    }
    dict set worst unchanged $unchanged
    return $worst
}

# Worst time from the slowest coarse decision to PHD
#
# A decision is the first rise of the comparator's higher output after PHC.
# Returns a dict with the margin, its sampling edge, the comparator and its
# decision time after the sampling edge.
proc measure::coarse_margin {times decisions level conversions phc phd} {
    set worst {}
    foreach conversion $conversions strobe $phc latch $phd {
        lassign $conversion fall rise end
        set slowest {}
        set index 0
        foreach values $decisions {
            incr index
            set instant [first_crossing_in $times $values $level rise $strobe $end "coarse comparator $index"]
            if {$slowest eq {} || $instant > [lindex $slowest 0]} {
                set slowest [list $instant $index]
            }
        }
        lassign $slowest instant comparator
        set margin [expr {$latch - $instant}]
        if {$worst eq {} || $margin < [dict get $worst margin]} {
            set worst [dict create margin $margin sample $fall comparator $comparator decision [expr {$instant - $fall}]]
        }
    }
    if {$worst eq {}} {
        error "no coarse comparators to time"
    }
    return $worst
}

# Find when a waveform last leaves a band around its value at the window end
#
# The instant is interpolated between the last sample outside the band and
# the one after it. Returns the window start when no sample leaves the band.
proc measure::settle_time {times values band start stop} {
    set band [number $band "band"]
    if {$band <= 0} {
        error "band $band is not positive"
    }
    if {$stop <= $start} {
        error [format "settling window from %.3f to %.3f ns is empty" [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    set final [waveform_at $times $values $stop]
    lassign [span $times $start $stop] first last
    for {set n $last} {$n >= $first} {incr n -1} {
        set time [lindex $times $n]
        if {$time > $stop} {
            continue
        }
        if {$time < $start} {
            break
        }
        set deviation [expr {abs([lindex $values $n] - $final)}]
        if {$deviation <= $band} {
            continue
        }

        # Interpolate the band crossing towards the next sample, or the window end
        set next_time [lindex $times [expr {$n + 1}]]
        if {$next_time eq {} || $next_time > $stop} {
            set next_time $stop
            set next_deviation 0.0
        } else {
            set next_deviation [expr {abs([lindex $values [expr {$n + 1}]] - $final)}]
        }
        return [expr {$time + ($deviation - $band) * ($next_time - $time) / ($deviation - $next_deviation)}]
    }
    return $start
}

# Worst time from the plates settling into a band to PHF
#
# Each plate's final value is taken a guard time before PHF, ahead of the
# fine comparators' kickback. Returns a dict with the margin, its sampling
# edge, the plate (a or b) and the settling time after PHD.
proc measure::cdac_margin {times plates band guard conversions phd phf} {
    set worst {}
    foreach conversion $conversions latch $phd strobe $phf {
        lassign $conversion fall
        foreach values $plates name {a b} {
            set settled [settle_time $times $values $band $latch [expr {$strobe - $guard}]]
            set margin [expr {$strobe - $settled}]
            if {$worst eq {} || $margin < [dict get $worst margin]} {
                set worst [dict create margin $margin sample $fall plate $name settle [expr {$settled - $latch}]]
            }
        }
    }
    if {$worst eq {}} {
        error "no conversions to time"
    }
    return $worst
}

# Largest plate difference at the fine strobes while CAL is high
#
# Returns a dict with the largest magnitude, the strobe where it was seen and
# the number of strobes read.
proc measure::calibration_input {times plates cal cal_level phf level needed} {
    set strobes {}
    foreach instant [crossings $times $phf $level rise] {
        if {[waveform_at $times $cal $instant] > $cal_level} {
            lappend strobes $instant
        }
    }
    if {[llength $strobes] < $needed} {
        error "[llength $strobes] fine strobes while CAL is high, $needed needed"
    }
    set largest {}
    foreach values $plates {
        foreach instant $strobes {
            set value [expr {abs([waveform_at $times $values $instant])}]
            if {$largest eq {} || $value > [dict get $largest value]} {
                set largest [dict create value $value strobe $instant]
            }
        }
    }
    dict set largest strobes [llength $strobes]
    return $largest
}

# Count the outputs above a level at one instant
proc measure::outputs_high {times outputs level instant} {
    set count 0
    foreach values $outputs {
        if {[waveform_at $times $values $instant] > $level} {
            incr count
        }
    }
    return $count
}

# Read the held coarse and fine decisions and correct them as the controller does
#
# Returns {coarse fine code}, with coarse and fine the counts of outputs high.
proc measure::held_code {times coarse fine level instant} {
    variable coarse_count
    variable fine_count
    if {[llength $coarse] != $coarse_count || [llength $fine] != $fine_count} {
        error "[llength $coarse] coarse and [llength $fine] fine outputs, expected $coarse_count and $fine_count"
    }
    set high [outputs_high $times $coarse $level $instant]
    set low [outputs_high $times $fine $level $instant]
    return [list $high $low [expr {min(max(4 * $high + $low - 2, 0), 63)}]]
}

# Find the instant each conversion's switches open, where PHS falls after its sampling edge
proc measure::aperture_instants {times phs level conversions} {
    set instants {}
    foreach conversion $conversions {
        lassign $conversion fall rise
        lappend instants [first_crossing_in $times $phs $level fall $fall $rise PHS]
    }
    return $instants
}

# Find when the source last held a value, looking back from an edge over a span
proc measure::held_instant {times vin value edge span} {
    set found [crossings_in $times $vin $value [expr {$edge - $span}] $edge]
    if {[llength $found] == 0} {
        error [format "the source does not pass the held %.2f mV within %.0f ps before %.3f ns" \
                   [expr {$value * 1e3}] [expr {$span * 1e12}] [expr {$edge * 1e9}]]
    }
    return [lindex $found end 0]
}

# Judge the first conversion after calibration against the source at its sampling instant
#
# The sampling instant is where the source last had the value that CDAC_a
# holds a guard time before PHC, looking back from where PHS falls over a
# span, so the track lag counts and no delay is fitted. The decisions are
# read as CLK rises, where the controller takes them. Returns a dict with the
# sampling instant, its lag behind PHS, the counts, the code, the ideal code
# and the code error.
proc measure::first_code {times record level conversions guard span} {
    lassign [core_held_samples $times $record $level [lrange $conversions 0 0] $guard] sample
    lassign $sample edge - held
    set instant [held_instant $times [dict get $record vin] $held $edge $span]
    lassign [lindex $conversions 0] fall rise
    lassign [held_code $times [dict get $record coarse_outputs] [dict get $record fine_outputs] $level $rise] high low code
    set ideal [ideal_code [waveform_at $times [dict get $record vin] $instant]]
    return [dict create sample $instant lag [expr {$edge - $instant}] coarse $high fine $low code $code \
                ideal $ideal error [expr {abs($code - $ideal)}]]
}

# Take both held differences of each conversion a guard time before PHC
#
# Returns {edge coarse plate} for each conversion, with edge the instant PHS falls.
proc measure::core_held_samples {times record level conversions guard} {
    set edges [aperture_instants $times [dict get $record phs] $level $conversions]
    set samples {}
    foreach conversion $conversions edge $edges {
        lassign $conversion fall rise end
        set strobe [first_crossing_in $times [dict get $record phc] $level rise $edge $end PHC]
        set read [expr {$strobe - $guard}]
        if {$read <= $edge} {
            error [format "PHC rises %.1f ps after PHS falls at %.3f ns, within the guard" \
                       [expr {($strobe - $edge) * 1e12}] [expr {$edge * 1e9}]]
        }
        lappend samples [list $edge [waveform_at $times [dict get $record coarse_input] $read] \
                             [waveform_at $times [dict get $record plate_a] $read]]
    }
    return $samples
}

# Worst VREFC dip after PHD of each wanted coarse code
#
# The coarse code is the count of coarse outputs high as CLK rises. The dip
# is VREFC as PHD rises less its lowest value until CLK rises. Returns a dict
# keyed by the codes that occur, each a dict with the worst dip, its sampling
# edge and the number of conversions with that code.
proc measure::vrefc_dips {times vrefc coarse level conversions phd codes} {
    variable coarse_count
    if {[llength $coarse] != $coarse_count} {
        error "[llength $coarse] coarse outputs, expected $coarse_count"
    }
    set dips [dict create]
    foreach conversion $conversions latch $phd {
        lassign $conversion fall rise
        set code [outputs_high $times $coarse $level $rise]
        if {$code ni $codes} {
            continue
        }

        # Take the lowest sample inside the window and the window's ends
        set before [waveform_at $times $vrefc $latch]
        set lowest [expr {min($before, [waveform_at $times $vrefc $rise])}]
        lassign [span $times $latch $rise] first last
        for {set n $first} {$n <= $last} {incr n} {
            set time [lindex $times $n]
            if {$time >= $latch && $time <= $rise} {
                set lowest [expr {min($lowest, [lindex $vrefc $n])}]
            }
        }
        set dip [expr {$before - $lowest}]

        set count 1
        if {[dict exists $dips $code]} {
            set count [expr {[dict get $dips $code count] + 1}]
            if {$dip <= [dict get $dips $code dip]} {
                dict set dips $code count $count
                continue
            }
        }
        dict set dips $code [dict create dip $dip sample $fall count $count]
    }
    return $dips
}
