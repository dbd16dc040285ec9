# Whole-converter figures from a bench record

source [file join [file dirname [info script]] measure record.tcl]
source [file join [file dirname [info script]] measure clocks.tcl]
source [file join [file dirname [info script]] measure sleep.tcl]

set delay_span 150e-12
set failures 0

# Print one figure
proc report {name format value} {
    puts "$name = [format $format $value]"
}

# Run a step that reports figures, or say which figures it leaves out and why
proc figures {names script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "$::bench: no [join $names {, }], $message"
        incr ::failures
        return 0
    }
    return 1
}

set bench [lindex $argv 0]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

# Read the record and its conversions
if {[catch {
    set record [measure::load_converter_record [file join $folder $bench.txt] $bench]
    set level [expr {[measure::setting SIGNOFF_VDDD] / 2.0}]
    set times [dict get $record times]
    set edges [measure::crossings $times [dict get $record clock] $level rise]
    set releases [measure::crossings $times [dict get $record reset] $level rise]
    if {[llength $releases] != 1} {
        error "RST_N rises [llength $releases] times, expected once"
    }
    set conversions [measure::record_conversions $record $level]
    set vin [measure::record_pairs $record vin]
    lassign [measure::waveform_lists $vin] vin_times vin_values
    set supply [measure::record_pairs $record supply]
    set events [measure::judged_events $conversions $vin_times $vin_values]
} message]} {
    puts stderr "$bench: $message"
    exit 1
}
puts "$bench: [llength $conversions] conversions read"

switch -- $bench {
    sine {
        # Take the first 32 valid conversions
        if {[catch {
            set chosen [measure::valid_conversions $conversions 32]
            set samples [lmap conversion $chosen {lindex $conversion 0}]
            set codes [lmap conversion $chosen {lindex $conversion 3}]
        } message]} {
            puts stderr "sine: $message"
            exit 1
        }

        # Fit each plate over the track windows of the judged samples
        set plated [figures {plate_delay_a_ps plate_delay_b_ps plate_delay_ps track_gain} {
            set windows [measure::track_windows $edges $samples]
            set fits {}
            foreach name {a b} {
                set fit [measure::plate_fit $vin [measure::record_pairs $record plate_$name] $windows]
                report plate_delay_${name}_ps %.1f [expr {[dict get $fit delay] * 1e12}]
                report track_gain_$name %.5f [dict get $fit gain]
                lappend fits $fit
            }
            set plates [measure::plate_summary $fits]
            report plate_delay_ps %.1f [expr {[dict get $plates delay] * 1e12}]
            report track_gain %.5f [dict get $plates gain]
        }]

        # Take the switch phase's lag behind the clock at the judged samples
        set lagged [figures aperture_ps {
            set phase_falls [measure::crossings $times [dict get $record phase] $level fall]
            set aperture [measure::aperture_lag $samples $phase_falls]
            report aperture_ps %.1f [expr {$aperture * 1e12}]
        }]

        # Fit the code delay near the plates' less that lag and judge every sample there
        figures {delay_ps code_error_max} {
            if {!$plated || !$lagged} {
                error "the plate delay or the aperture lag is missing"
            }
            set centre [expr {[dict get $plates delay] - $aperture}]
            set fit [measure::delay_fit $samples $codes $vin $centre $delay_span]
            puts [format "sine: codes fit equally well from %.1f to %.1f ps" \
                      [expr {[dict get $fit low] * 1e12}] [expr {[dict get $fit high] * 1e12}]]
            report delay_ps %.1f [expr {[dict get $fit delay] * 1e12}]
            report code_error_max %d [dict get $fit code_error_max]
        }

        # Average the analog supply power over the judged samples
        figures analog_mw {
            report analog_mw %.4f [measure::analog_mw $supply [lindex $samples 0] [lindex $samples end] [measure::setting SIGNOFF_VDD]]
        }
    }
    ramp {
        # Judge the ramp codes against the input at each sampling edge
        figures code_error_max {
            set chosen [measure::valid_conversions $conversions 64]
            report code_error_max %d [measure::code_error_max [measure::sampled_codes $chosen $vin_times $vin_values]]
        }

        # Count the clocks from reset release
        figures {cold_clocks cold_wrong_valid} {
            lassign [measure::clocks_and_misses $edges $events [lindex $releases 0]] clocks misses
            report cold_clocks %d $clocks
            report cold_wrong_valid %d $misses
        }
    }
    wake {
        # Find the sleep from the clock pause and the SLEEP release
        if {[catch {
            set phases [measure::sleep_phases $edges [measure::crossings $times [dict get $record sleep] $level fall]]
        } message]} {
            puts stderr "wake: $message"
            exit 1
        }
        report sleep_us %.2f [expr {([dict get $phases awake] - [dict get $phases asleep]) * 1e6}]

        # Average the current in the stopped and clocked parts of the sleep
        figures {sleep_stopped_ua sleep_clocked_ua sleep_ua} {
            set currents [measure::sleep_currents $supply $phases]
            report sleep_stopped_ua %.3f [dict get $currents stopped]
            report sleep_clocked_ua %.3f [dict get $currents clocked]
            report sleep_ua %.3f [dict get $currents worst]
        }

        # Count the clocks after the wake
        figures {wake_clocks wake_wrong_valid} {
            lassign [measure::clocks_and_misses $edges $events [dict get $phases release]] clocks misses
            report wake_clocks %d $clocks
            report wake_wrong_valid %d $misses
        }

        # Read VREFC before the sleep and at the first valid code after it
        figures {vrefc_wake_v vrefc_drop_mv} {
            set first [measure::first_valid_after $events [dict get $phases release]]
            set vrefc [measure::vrefc_droop [measure::record_pairs $record vrefc] [dict get $phases asleep] $first]
            report vrefc_wake_v %.5f [dict get $vrefc after]
            report vrefc_drop_mv %.2f [expr {[dict get $vrefc drop] * 1e3}]
        }
    }
}
exit [expr {$failures == 0 ? 0 : 1}]
