# Coarse sampling skew

source [file join [file dirname [info script]] delay.tcl]
source [file join [file dirname [info script]] offset.tcl]

namespace eval measure {
    # Vectors of the skew record, named as in its wrdata header
    variable skew_columns {time vinp_source vinn_source sp sn ap an phs phc}
}

# Read the skew record into rows ordered as skew_columns
proc measure::load_skew_record {path} {
    variable skew_columns
    set rows [offset::read_table $path $skew_columns]
    if {[llength $rows] < 2} {
        error "record $path holds fewer than two samples"
    }
    return $rows
}

# Take both held differences of every conversion before its strobe
#
# A conversion starts where PHS falls through half the highest PHS, placed
# between rows. SP - SN and AP - AN are read on the last row before PHC rises,
# which must happen within strobe_window. The first skipped conversions are
# dropped, and so is a last one whose window runs past the record. Returns
# {edge coarse plate} for each conversion.
proc measure::held_samples {rows {skipped 2} {strobe_window 5e-9}} {
    variable skew_columns
    set width [llength $skew_columns]
    set total [llength $rows]
    if {$total < 2} {
        error "a skew record needs at least two rows"
    }

    # Check the rows and take the supply from the highest PHS
    set supply 0.0
    set last -Inf
    foreach row $rows {
        if {[llength $row] != $width} {
            error "skew row '$row' has [llength $row] values, expected $width"
        }
        foreach value $row name $skew_columns {
            number $value $name
        }
        lassign $row time - - - - - - phs
        if {$time <= $last} {
            error "skew record times must rise, $time follows $last"
        }
        set last $time
        set supply [expr {max($supply, $phs)}]
    }
    if {$supply <= 0} {
        error "PHS never rises in the skew record"
    }
    set half [expr {$supply / 2.0}]

    set samples {}
    set edge 0
    for {set i 1} {$i < $total} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] before - - - - - - phs_before
        lassign [lindex $rows $i] after - - - - - - phs_after
        if {!($phs_before >= $half && $phs_after < $half)} {
            continue
        }
        incr edge
        if {$edge <= $skipped} {
            continue
        }
        set fall [expr {$before + ($after - $before) * ($phs_before - $half) / ($phs_before - $phs_after)}]
        if {$fall + $strobe_window > $last} {
            break
        }

        # Find the strobe and read both sides just before it
        set strobe -1
        for {set n $i} {$n < $total && [lindex $rows $n 0] <= $fall + $strobe_window} {incr n} {
            if {[lindex $rows $n 8] >= $half} {
                set strobe [expr {$n - 1}]
                break
            }
        }
        if {$strobe < 0} {
            error [format "no PHC within %.1f ns of the sampling edge at %.3f ns" \
                       [expr {$strobe_window * 1e9}] [expr {$fall * 1e9}]]
        }
        lassign [lindex $rows $strobe] - - - sp sn ap an
        lappend samples [list $fall [expr {$sp - $sn}] [expr {$ap - $an}]]
    }
    if {[llength $samples] == 0} {
        error "no complete conversion in the skew record"
    }
    return $samples
}

# Return the source differential of the rows as {time vin} pairs
proc measure::source_waveform {rows} {
    return [lmap row $rows {
        lassign $row time vinp vinn
        list $time [expr {[number $vinp "VINP source"] - [number $vinn "VINN source"]}]
    }]
}

# Fit held values as gain times the input a delay before each sampling edge
#
# The input must cover every instant at every delay from low to high. Returns
# a dict with the delay, gain and rms error.
proc measure::held_fit {edges values vin_waveform what {low -1e-9} {high 3e-9}} {
    if {[llength $edges] < 3} {
        error "[llength $edges] samples of the $what, at least 3 needed for a gain and a delay"
    }
    if {[llength $edges] != [llength $values]} {
        error "[llength $edges] sampling edges but [llength $values] values of the $what"
    }
    set low [number $low "lowest delay"]
    set high [number $high "highest delay"]
    lassign [waveform_lists $vin_waveform] vin_times vin_values
    set instants {}
    set held {}
    set previous -Inf
    foreach edge $edges value $values {
        set edge [number $edge "sampling edge"]
        if {$edge <= $previous} {
            error "sampling edges must rise, $edge follows $previous"
        }
        set previous $edge
        lappend instants $edge
        lappend held [number $value "held $what value"]
    }
    if {[lindex $instants 0] - $high < [lindex $vin_times 0] || [lindex $instants end] - $low > [lindex $vin_times end]} {
        error "input record does not cover every sampling edge at every delay searched"
    }
    return [gain_delay_search $instants $held $vin_times $vin_values $low $high $what]
}

# Fit the coarse and plate samples and return their delays, gains and skew
#
# Each delay is how long before the sampling edge the source held the value
# that its side holds. The skew is the coarse delay less the plate delay, so a
# positive skew means the coarse side holds an earlier input than the plates.
proc measure::sampling_skew {samples vin_waveform {low -1e-9} {high 3e-9}} {
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "sample '$sample' is not {edge coarse plate}"
        }
    }
    set edges [lmap sample $samples {lindex $sample 0}]
    set coarse [held_fit $edges [lmap sample $samples {lindex $sample 1}] $vin_waveform coarse $low $high]
    set plate [held_fit $edges [lmap sample $samples {lindex $sample 2}] $vin_waveform plate $low $high]
    return [dict create coarse_delay [dict get $coarse delay] plate_delay [dict get $plate delay] \
                skew [expr {[dict get $coarse delay] - [dict get $plate delay]}] \
                alpha [dict get $coarse gain] plate_gain [dict get $plate gain] \
                coarse_rms [dict get $coarse rms] plate_rms [dict get $plate rms]]
}
