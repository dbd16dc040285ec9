# Coarse sampling skew

source [file join [file dirname [info script]] delay.tcl]

namespace eval measure {}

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
