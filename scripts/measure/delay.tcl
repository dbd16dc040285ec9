# Track-path delay fit

source [file join [file dirname [info script]] codes.tcl]

namespace eval measure {}

# Check a waveform of {time vin} pairs and split it into two lists
proc measure::waveform_lists {waveform} {
    if {[llength $waveform] < 2} {
        error "waveform needs at least two points"
    }
    set times {}
    set values {}
    set last -Inf
    foreach point $waveform {
        if {[llength $point] != 2} {
            error "waveform point '$point' is not {time vin}"
        }
        lassign $point time value
        set time [number $time "waveform time"]
        if {$time <= $last} {
            error "waveform times must increase, $time follows $last"
        }
        lappend times $time
        lappend values [number $value "waveform value"]
        set last $time
    }
    return [list $times $values]
}

# Interpolate the waveform linearly at one instant
proc measure::waveform_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "instant $time lies outside the waveform"
    }

    # Bisect to the interval that holds the instant
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }

    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Fit one pure delay between the input and the sampled codes
proc measure::delay_fit {sample_times codes waveform {largest 1e-9} {step 5e-12}} {
    if {[llength $sample_times] == 0} {
        error "no samples to fit"
    }
    if {[llength $sample_times] != [llength $codes]} {
        error "[llength $sample_times] sample instants but [llength $codes] codes"
    }
    set largest [number $largest "largest delay"]
    set step [number $step "delay step"]
    if {$step <= 0 || $largest < 0} {
        error "delay range 0 to $largest in steps of $step is empty"
    }
    lassign [waveform_lists $waveform] times values

    # Check the samples once
    set checked_times {}
    set checked_codes {}
    foreach time $sample_times code $codes {
        lappend checked_times [number $time "sample instant"]
        lappend checked_codes [code_value $code]
    }

    # Score every delay by samples off, then by summed error
    set count [expr {int(round($largest / $step))}]
    set scores {}
    for {set n 0} {$n <= $count} {incr n} {
        set delay [expr {$n * $step}]
        set off 0
        set total 0
        foreach time $checked_times code $checked_codes {
            set vin [waveform_at $times $values [expr {$time - $delay}]]
            set error [expr {abs($code - [ideal_code $vin])}]
            if {$error > 0} {
                incr off
                incr total $error
            }
        }
        lappend scores [list $n $off $total]
    }

    # Take the middle of the longest run of best delays
    set best [lindex [lsort -integer -index 2 [lsort -integer -index 1 $scores]] 0]
    lassign $best - best_off best_total
    set run_start -1
    set longest {}
    foreach score $scores {
        lassign $score n off total
        if {$off == $best_off && $total == $best_total} {
            if {$run_start < 0} {
                set run_start $n
            }
            if {[llength $longest] == 0 || $n - $run_start > [lindex $longest 1] - [lindex $longest 0]} {
                set longest [list $run_start $n]
            }
        } else {
            set run_start -1
        }
    }
    set chosen [expr {([lindex $longest 0] + [lindex $longest 1]) / 2}]
    set delay [expr {$chosen * $step}]

    # Measure the error at the chosen delay
    set records {}
    foreach time $checked_times code $checked_codes {
        lappend records [list $time [waveform_at $times $values [expr {$time - $delay}]] $code]
    }
    return [dict create delay $delay code_error_max [code_error_max $records] \
                samples_off $best_off error_sum $best_total]
}
