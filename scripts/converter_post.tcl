# Whole-converter figures from a bench record

source [file join [file dirname [info script]] measure record.tcl]
source [file join [file dirname [info script]] measure clocks.tcl]
source [file join [file dirname [info script]] measure sleep.tcl]
source [file join [file dirname [info script]] measure ramp.tcl]
source [file join [file dirname [info script]] measure report.tcl]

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
        figures aperture_ps {
            set phase_falls [measure::crossings $times [dict get $record phase] $level fall]
            set aperture [measure::aperture_lag $samples $phase_falls]
            report aperture_ps %.1f [expr {$aperture * 1e12}]
        }

        # Read the sampling delay from the held plates and judge the codes there
        figures {delay_samples delay_spread_ps delay_ps code_error_max} {
            if {!$plated} {
                error "the track gains are missing"
            }
            set plate_list [lmap name {a b} fit $fits {
                list $name [measure::record_pairs $record plate_$name] [dict get $fit gain]
            }]
            set sampling [measure::sampling_delay $vin $plate_list $samples \
                              [measure::crossings $times [dict get $record phase] $level fall] $edges]
            puts [format "sine: sampling delays from %.1f to %.1f ps, plate a %.1f ps, plate b %.1f ps, median hold %.0f ps" \
                      [expr {[dict get $sampling low] * 1e12}] [expr {[dict get $sampling high] * 1e12}] \
                      [expr {[dict get $sampling plates a] * 1e12}] [expr {[dict get $sampling plates b] * 1e12}] \
                      [expr {[dict get $sampling hold] * 1e12}]]
            report delay_samples %d [dict get $sampling used]
            report delay_spread_ps %.1f [expr {([dict get $sampling high] - [dict get $sampling low]) * 1e12}]
            report delay_ps %.1f [expr {[dict get $sampling delay] * 1e12}]
            set judged [measure::judge_codes $samples $codes $vin_times $vin_values [dict get $sampling delay]]
            puts [format "sine: %d codes off at %.1f ps" [dict get $judged off] [expr {[dict get $judged delay] * 1e12}]]
            report code_error_max %d [dict get $judged code_error_max]
        }

        # Average the analog supply power over the judged samples
        figures analog_mw {
            report analog_mw %.4f [measure::analog_mw $supply [lindex $samples 0] [lindex $samples end] [measure::setting SIGNOFF_VDD]]
        }
    }
    ramp {
        # Find the ramp in the input and the valid conversions sampled on it
        set found [figures {ramp_conversions codes_seen} {
            set span [measure::ramp_span $vin]
            set chosen [measure::ramp_conversions $conversions [dict get $span start] [dict get $span stop]]
            set judged [dict get $chosen judged]
            puts [format "ramp: input moves from %.1f mV at %.3f ns to %.1f mV at %.3f ns, %d conversions sampled on it" \
                      [expr {[dict get $span low] * 1e3}] [expr {[dict get $span start] * 1e9}] \
                      [expr {[dict get $span high] * 1e3}] [expr {[dict get $span stop] * 1e9}] [dict get $chosen sampled]]
            report ramp_conversions %d [llength $judged]
            report codes_seen %d [measure::codes_seen $judged]
        }]

        # Judge those codes against the input at each sampling edge
        figures code_error_max {
            if {!$found} {
                error "the ramp is not found"
            }
            if {[llength $judged] < 64} {
                error "[llength $judged] valid conversions on the ramp, 64 needed"
            }
            report code_error_max %d [measure::code_error_max [measure::sampled_codes $judged $vin_times $vin_values]]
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
