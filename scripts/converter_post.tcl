# Whole-converter figures from a bench record

source [file join [file dirname [info script]] measure record.tcl]
source [file join [file dirname [info script]] measure clocks.tcl]
source [file join [file dirname [info script]] measure sleep.tcl]

# Read an environment setting as a number
proc setting {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
    return [measure::number $::env($name) $name]
}

# Load the columns: clk valid dout5..dout0 vin i(vdda) rst_n, then the extra ones
proc load_record {path extra} {
    set rows [measure::read_wrdata $path [expr {11 + [llength $extra]}]]
    set record [dict create times [measure::column $rows 0] clock [measure::column $rows 1] \
                    valid [measure::column $rows 2] vin [measure::column $rows 9] \
                    supply [measure::column $rows 10] reset [measure::column $rows 11]]
    set index 12
    foreach name $extra {
        dict set record $name [measure::column $rows $index]
        incr index
    }
    set bits {}
    foreach index {3 4 5 6 7 8} {
        lappend bits [measure::column $rows $index]
    }
    dict set record bits $bits
    dict set record level [expr {[setting SIGNOFF_VDDD] / 2.0}]
    return $record
}

# List {sample read valid code} for every conversion
proc record_conversions {record} {
    dict with record {
        return [measure::conversions $times $clock $valid $bits $level]
    }
}

# Take the first count conversions that carry VALID
proc valid_conversions {conversions count} {
    set kept {}
    foreach conversion $conversions {
        if {[lindex $conversion 2]} {
            lappend kept $conversion
        }
    }
    if {[llength $kept] < $count} {
        error "[llength $kept] valid conversions, $count needed"
    }
    return [lrange $kept 0 [expr {$count - 1}]]
}

# Pair each instant with a value of one column
proc pairs {record name} {
    return [lmap time [dict get $record times] value [dict get $record $name] {list $time $value}]
}

# Count clocks to the first valid code from which every later code is right
#
# VALID on a wrong code before that point is counted apart, so that a bench
# can bound it, and the clock count skips past it.
proc clocks_and_misses {edges events reference} {
    set later [lmap event $events {expr {[lindex $event 0] > $reference ? $event : [continue]}}]
    set misses 0
    set start 0
    set index 0
    foreach event $later {
        lassign $event time flag ok
        if {$flag && !$ok} {
            incr misses
            set start [expr {$index + 1}]
        }
        incr index
    }
    set kept [lrange $later $start end]
    return [list [measure::clocks_to_valid $edges $kept $reference] $misses]
}

# Judge each conversion against the input at its sampling edge
proc judged_events {conversions vin_times vin_values} {
    set events {}
    foreach conversion $conversions {
        lassign $conversion sample read flag code
        set ideal [measure::ideal_code [measure::waveform_at $vin_times $vin_values $sample]]
        lappend events [list $read $flag [expr {abs($code - $ideal) <= 1}]]
    }
    return $events
}

# Report one figure
proc report {name value format} {
    puts "$name = [format $format $value]"
}

set bench [lindex $argv 0]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set extra [expr {$bench eq "wake" ? {sleep vrefc} : {}}]
set record [load_record [file join $folder $bench.txt] $extra]
set level [dict get $record level]
set times [dict get $record times]
set edges [measure::crossings $times [dict get $record clock] $level rise]
set releases [measure::crossings $times [dict get $record reset] $level rise]
if {[llength $releases] != 1} {
    error "RST_N rises [llength $releases] times, expected once"
}
set conversions [record_conversions $record]
puts "$bench: [llength $conversions] conversions read"

switch -- $bench {
    sine {
        # Fit the track-path delay and judge every sample
        set chosen [valid_conversions $conversions 32]
        set fit [measure::delay_fit [lmap c $chosen {lindex $c 0}] [lmap c $chosen {lindex $c 3}] [pairs $record vin]]
        report code_error_max [dict get $fit code_error_max] %d
        report delay_ps [expr {[dict get $fit delay] * 1e12}] %.1f

        # Average the analog supply power over the judged samples
        set start [lindex $chosen 0 0]
        set stop [lindex $chosen end 0]
        set current [measure::supply_current_ua [pairs $record supply] $start $stop]
        report analog_mw [expr {$current * 1e-3 * [setting SIGNOFF_VDD]}] %.4f
    }
    ramp {
        # Judge the ramp codes against the input at each sampling edge
        set chosen [valid_conversions $conversions 64]
        lassign [measure::waveform_lists [pairs $record vin]] vin_times vin_values
        set records [lmap c $chosen {list [lindex $c 0] [measure::waveform_at $vin_times $vin_values [lindex $c 0]] [lindex $c 3]}]
        report code_error_max [measure::code_error_max $records] %d

        # Count the clocks from reset release
        set events [judged_events $conversions $vin_times $vin_values]
        lassign [clocks_and_misses $edges $events [lindex $releases 0]] clocks misses
        report cold_clocks $clocks %d
        report cold_wrong_valid $misses %d
    }
    wake {
        # Find the sleep as the longest pause of the clock
        set longest 0
        foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
            if {$later - $earlier > $longest} {
                set longest [expr {$later - $earlier}]
                set pause [list $earlier $later]
            }
        }
        lassign $pause asleep awake
        set wakes [measure::crossings $times [dict get $record sleep] $level fall]
        if {[llength $wakes] != 1 || [lindex $wakes 0] < $awake} {
            error "SLEEP does not fall once after the clock pause"
        }
        set reference [lindex $wakes 0]
        set period [expr {[lindex $edges end] - [lindex $edges end-1]}]
        report sleep_us [expr {($awake - $asleep) * 1e6}] %.2f

        # Average the analog current in sleep, less the first and last tenth of the pause
        set margin [expr {($awake - $asleep) / 10.0}]
        set stopped [measure::supply_current_ua [pairs $record supply] [expr {$asleep + $margin}] [expr {$awake - $margin}]]
        report sleep_stopped_ua $stopped %.3f

        # Average it again over the clocked part of the sleep
        set clocked [measure::supply_current_ua [pairs $record supply] [expr {$awake + $period}] [expr {$reference - $period / 4.0}]]
        report sleep_clocked_ua $clocked %.3f
        report sleep_ua [expr {max($stopped, $clocked)}] %.3f

        # Count the clocks after the wake
        lassign [measure::waveform_lists [pairs $record vin]] vin_times vin_values
        set events [judged_events $conversions $vin_times $vin_values]
        lassign [clocks_and_misses $edges $events $reference] clocks misses
        report wake_clocks $clocks %d
        report wake_wrong_valid $misses %d

        # Read VREFC before the sleep and at the first valid code after it
        set first [lindex [lmap e $events {expr {[lindex $e 0] > $reference && [lindex $e 1] ? [lindex $e 0] : [continue]}}] 0]
        lassign [measure::waveform_lists [pairs $record vrefc]] ref_times ref_values
        set before [measure::waveform_at $ref_times $ref_values $asleep]
        set after [measure::waveform_at $ref_times $ref_values $first]
        report vrefc_wake_v $after %.5f
        report vrefc_drop_mv [expr {($before - $after) * 1e3}] %.2f
    }
    default {
        error "no figures defined for bench '$bench'"
    }
}
