# Whole-core figures from a converter record

source [file join [file dirname [info script]] measure core.tcl]
source [file join [file dirname [info script]] measure report.tcl]

# Settle the plates to 0.1 LSB, 1.25 mV differential
set plate_band 1.25e-3

# Take the plates' final value this long before PHF, ahead of the fine kickback
set kick_guard 20e-12

# Read both held differences this long before PHC, ahead of the coarse kickback
set strobe_guard 20e-12

# Look for the source's held value this far back from where PHS falls
set lag_span 1e-9

# Require the slices that split every coarse step to change; 1, 2, 6 and 7 change only when the coarse code is off
set fine_needed {3 4 5}

set calibration_strobes 8
set skew_conversions 20
set dip_codes {0 8 15}

# Return a strobe's instants, or fail with the reason they are missing
proc strobe {name} {
    if {![dict exists $::strobes $name]} {
        error [dict get $::missing $name]
    }
    return [dict get $::strobes $name]
}

set bench [lindex $argv 0]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

# Read the record and its conversions after calibration
if {[catch {
    if {$bench ni {sine ramp phases}} {
        error "usage: tclsh scripts/core_post.tcl sine|ramp|phases"
    }
    set record [measure::load_core_record [file join $folder ${bench}_core.txt] $bench]
    set logic [expr {[measure::setting SIGNOFF_VDDD] / 2.0}]
    set level [expr {[measure::setting SIGNOFF_VDD] / 2.0}]
    set times [dict get $record times]
    set conversions [measure::converting_clocks $times [dict get $record clock] [dict get $record cal] $logic]
} message]} {
    puts stderr "$bench: $message"
    exit 1
}
puts [format "%s: %d conversions sampled after calibration, from %.3f to %.3f ns" $bench [llength $conversions] \
          [expr {[lindex $conversions 0 0] * 1e9}] [expr {[lindex $conversions end 0] * 1e9}]]

# Find the strobes of every conversion
set strobes [dict create]
set missing [dict create]
foreach name {phc phd phf} {
    if {[catch {measure::strobe_instants $times [dict get $record $name] $level $conversions [string toupper $name]} found]} {
        dict set missing $name $found
    } else {
        dict set strobes $name $found
        set delays [lmap instant $found conversion $conversions {expr {$instant - [lindex $conversion 0]}}]
        puts [format "%s: %s from %.3f to %.3f ns after the sampling edge" $bench [string toupper $name] \
                  [expr {[tcl::mathfunc::min {*}$delays] * 1e9}] [expr {[tcl::mathfunc::max {*}$delays] * 1e9}]]
    }
}

# Time the fine decisions against CLK rise
figures fine_margin_ns {
    set worst [measure::fine_margin $times [dict get $record fine_outputs] $level $conversions [strobe phf] $fine_needed]
    if {[llength [dict get $worst unchanged]] > 0} {
        puts "$bench: fine outputs [join [dict get $worst unchanged] {, }] never change after calibration"
    }
    puts [format "%s: latest fine decision %.3f ns after PHF, slice %d, sample at %.3f ns" $bench \
              [expr {[dict get $worst decision] * 1e9}] [dict get $worst slice] [expr {[dict get $worst sample] * 1e9}]]
    report fine_margin_ns %.3f [expr {[dict get $worst margin] * 1e9}]
}

# Time the coarse decisions against PHD
figures coarse_margin_ns {
    set worst [measure::coarse_margin $times [dict get $record decisions] $level $conversions [strobe phc] [strobe phd]]
    puts [format "%s: slowest coarse decision %.3f ns after the sampling edge, comparator %d, sample at %.3f ns" \
              $bench [expr {[dict get $worst decision] * 1e9}] [dict get $worst comparator] \
              [expr {[dict get $worst sample] * 1e9}]]
    report coarse_margin_ns %.3f [expr {[dict get $worst margin] * 1e9}]
}

# Time the plates' settling against PHF
figures cdac_margin_ns {
    set worst [measure::cdac_margin $times [list [dict get $record plate_a] [dict get $record plate_b]] \
                   $plate_band $kick_guard $conversions [strobe phd] [strobe phf]]
    puts [format "%s: slowest plate settling %.3f ns after PHD, CDAC_%s, sample at %.3f ns" $bench \
              [expr {[dict get $worst settle] * 1e9}] [dict get $worst plate] [expr {[dict get $worst sample] * 1e9}]]
    report cdac_margin_ns %.3f [expr {[dict get $worst margin] * 1e9}]
}

if {$bench eq "sine"} {
    # Read the plates at the fine strobes under calibration
    figures cal_diff_max_uv {
        set largest [measure::calibration_input $times [list [dict get $record plate_a] [dict get $record plate_b]] \
                         [dict get $record cal] $logic [dict get $record phf] $level $calibration_strobes]
        puts [format "%s: %d fine strobes while CAL is high, largest input at %.3f ns" $bench \
                  [dict get $largest strobes] [expr {[dict get $largest strobe] * 1e9}]]
        report cal_diff_max_uv %.2f [expr {[dict get $largest value] * 1e6}]
    }

    # Judge the first conversion after calibration
    figures first_code_error {
        set first [measure::first_code $times $record $level $conversions $strobe_guard $lag_span]
        puts [format "%s: first sample after CAL at %.3f ns, %.1f ps before PHS falls, reads %d (coarse %d, fine %d), ideal %d" \
                  $bench [expr {[dict get $first sample] * 1e9}] [expr {[dict get $first lag] * 1e12}] \
                  [dict get $first code] [dict get $first coarse] [dict get $first fine] [dict get $first ideal]]
        report first_code_error %d [dict get $first error]
    }

    # Fit the coarse and plate samples against the source
    figures {coarse_skew_ps coarse_skew_abs_ps alpha} {
        set samples [measure::core_held_samples $times $record $level $conversions $strobe_guard]
        if {[llength $samples] < $skew_conversions} {
            error "[llength $samples] conversions, $skew_conversions needed"
        }
        set source [lmap time $times value [dict get $record vin] {list $time $value}]
        set fit [measure::sampling_skew $samples $source]
        puts [format "%s: coarse delay %.2f ps, plate delay %.2f ps, plate gain %.5f, rms %.3f and %.3f mV" $bench \
                  [expr {[dict get $fit coarse_delay] * 1e12}] [expr {[dict get $fit plate_delay] * 1e12}] \
                  [dict get $fit plate_gain] [expr {[dict get $fit coarse_rms] * 1e3}] \
                  [expr {[dict get $fit plate_rms] * 1e3}]]
        report coarse_skew_ps %.2f [expr {[dict get $fit skew] * 1e12}]
        report coarse_skew_abs_ps %.2f [expr {abs([dict get $fit skew]) * 1e12}]
        report alpha %.4f [dict get $fit alpha]
    }

    # Take the VREFC dip of each wanted coarse code
    set found [figures [lmap code $dip_codes {string cat vrefc_dip_k $code _mv}] {
        set dips [measure::vrefc_dips $times [dict get $record vrefc] [dict get $record coarse_outputs] $level \
                      $conversions [strobe phd] $dip_codes]
    }]
    foreach code [expr {$found ? $dip_codes : {}}] {
        figures vrefc_dip_k${code}_mv {
            if {![dict exists $dips $code]} {
                error "no conversion after calibration has coarse code $code"
            }
            set dip [dict get $dips $code]
            puts [format "%s: coarse code %d in %d conversions, deepest VREFC dip at the sample at %.3f ns" $bench \
                      $code [dict get $dip count] [expr {[dict get $dip sample] * 1e9}]]
            report vrefc_dip_k${code}_mv %.4f [expr {[dict get $dip dip] * 1e3}]
        }
    }
}
exit [expr {$failures == 0 ? 0 : 1}]
