# Strobe timing figures

source [file join [file dirname [info script]] measure strobes.tcl]
source [file join [file dirname [info script]] measure offset.tcl]

set coarse_count 15
set fine_count 7

# Settle the plates to 0.1 LSB, 1.25 mV differential
set plate_band 1.25e-3

# Take the plates' final value this long before PHF, ahead of the fine kickback
set kick_guard 20e-12

# The first conversion starts from the operating point and only sets the latches
set skipped_conversions 1

# Return one column of the record by name
proc column {name} {
    global record names
    return [measure::named_column $record $names $name]
}

# Report one figure in nanoseconds
proc report_ns {name seconds} {
    puts [format "%s = %.3f" $name [expr {$seconds * 1e9}]]
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set path [file join $folder timing_record.txt]
set names {time clk xcore.phc xcore.phd xcore.phf xcore.ap xcore.an xcore.bp xcore.bn vinp_source vinn_source}
for {set n 1} {$n <= $coarse_count} {incr n} {
    lappend names xcore.cp$n xcore.cn$n coarse$n
}
for {set n 1} {$n <= $fine_count} {incr n} {
    lappend names fine$n
}

if {[catch {
    puts "timing_post: reading $path"
    set record [offset::read_table $path $names]
    set level [expr {[measure::setting SIGNOFF_VDD] / 2.0}]
    set times [column time]
    set clock [column clk]
    set strobes [dict create]
    foreach strobe {phc phd phf} {
        dict set strobes $strobe [column xcore.$strobe]
    }
    set plates [list [lmap p [column xcore.ap] n [column xcore.an] {expr {$p - $n}}] \
                    [lmap p [column xcore.bp] n [column xcore.bn] {expr {$p - $n}}]]
    set vin [lmap p [column vinp_source] n [column vinn_source] {expr {$p - $n}}]
    set latches {}
    set coarse_outputs {}
    for {set n 1} {$n <= $coarse_count} {incr n} {
        lappend latches [list [column xcore.cp$n] [column xcore.cn$n]]
        lappend coarse_outputs [column coarse$n]
    }
    set fine_outputs {}
    for {set n 1} {$n <= $fine_count} {incr n} {
        lappend fine_outputs [column fine$n]
    }

    # Pair each sampling edge with the rise that ends its conversion and the fall after it
    set falls [measure::crossings $times $clock $level fall]
    set rises [measure::crossings $times $clock $level rise]
    set conversions {}
    foreach fall $falls {
        set later [lmap rise $rises {expr {$rise > $fall ? $rise : [continue]}}]
        if {[llength $later] == 0} {
            break
        }
        set rise [lindex $later 0]
        set next [lmap other $falls {expr {$other > $rise ? $other : [continue]}}]
        set end [expr {[llength $next] > 0 ? [lindex $next 0] : [lindex $times end]}]
        lappend conversions [list $fall $rise $end]
    }
    set judged [lrange $conversions $skipped_conversions end]
    puts "timing_post: [llength $conversions] conversions, [llength $judged] judged"
    if {[llength $judged] < 3} {
        error "[llength $judged] judged conversions, 3 needed"
    }
} message]} {
    puts stderr "timing_post: $message"
    exit 1
}

# Time every conversion
if {[catch {
    set worst [dict create phc 0 phd 0 phf 0 coarse 0 settle 0 fine 0 \
                   coarse_margin Inf cdac_margin Inf fine_margin Inf code_error 0]
    set changed [lrepeat $fine_count 0]
    set index 0
    foreach conversion $conversions {
        lassign $conversion fall rise end
        set strobe_at [dict create]
        foreach strobe {phc phd phf} {
            if {[catch {measure::first_crossing $times [dict get $strobes $strobe] $level rise $fall $rise} instant]} {
                error [format "%s did not rise between the sampling edge at %.2f ns and CLK rise at %.2f ns" \
                           [string toupper $strobe] [expr {$fall * 1e9}] [expr {$rise * 1e9}]]
            }
            dict set strobe_at $strobe $instant
            dict set worst $strobe [expr {max([dict get $worst $strobe], $instant - $fall)}]
        }
        incr index
        if {$index <= $skipped_conversions} {
            continue
        }
        dict with strobe_at {}

        # Coarse decisions before PHD
        lassign [measure::slowest_decision $times $latches $level $phc $rise] decided comparator
        dict set worst coarse [expr {max([dict get $worst coarse], $decided - $fall)}]
        dict set worst coarse_margin [expr {min([dict get $worst coarse_margin], $phd - $decided)}]

        # Plates settled before PHF
        set reference [expr {$phf - $kick_guard}]
        foreach plate $plates {
            set settled [measure::settle_instant $times $plate $plate_band $phd $reference]
            dict set worst settle [expr {max([dict get $worst settle], $settled - $fall)}]
            dict set worst cdac_margin [expr {min([dict get $worst cdac_margin], $phf - $settled)}]
        }

        # Fine outputs settled before CLK rises; a late change lands after the rise
        set change [measure::last_change $times $fine_outputs $level $phf $end]
        if {[llength $change] > 0} {
            lassign $change instant slice
            dict set worst fine [expr {max([dict get $worst fine], $instant - $fall)}]
            dict set worst fine_margin [expr {min([dict get $worst fine_margin], $rise - $instant)}]
            for {set n 0} {$n < $fine_count} {incr n} {
                if {[measure::last_crossing $times [lindex $fine_outputs $n] $level $phf $end] ne {}} {
                    lset changed $n 1
                }
            }
        }

        # Read the held code on the rise and judge it against the input
        set read [expr {$rise - 0.05e-9}]
        set code [measure::latched_code [lmap values $coarse_outputs {measure::waveform_at $times $values $read}] \
                      [lmap values $fine_outputs {measure::waveform_at $times $values $read}] $level]
        set ideal [measure::ideal_code [measure::waveform_at $times $vin $fall]]
        dict set worst code_error [expr {max([dict get $worst code_error], abs($code - $ideal))}]
        puts [format "timing_post: sample at %.2f ns, PHF %.3f ns, slowest coarse comparator %d, code %d, ideal %d" \
                  [expr {$fall * 1e9}] [expr {($phf - $fall) * 1e9}] [expr {$comparator + 1}] $code $ideal]
    }

    # Every slice must have changed once, or its settling went unseen
    for {set n 0} {$n < $fine_count} {incr n} {
        if {![lindex $changed $n]} {
            error "fine output [expr {$n + 1}] never changed, so its settling was not seen"
        }
    }
} message]} {
    puts stderr "timing_post: $message"
    exit 1
}

report_ns phc_ns [dict get $worst phc]
report_ns phd_ns [dict get $worst phd]
report_ns phf_ns [dict get $worst phf]
report_ns coarse_ns [dict get $worst coarse]
report_ns coarse_margin_ns [dict get $worst coarse_margin]
report_ns cdac_settle_ns [dict get $worst settle]
report_ns cdac_margin_ns [dict get $worst cdac_margin]
report_ns fine_ns [dict get $worst fine]
report_ns fine_margin_ns [dict get $worst fine_margin]
puts "code_error_max = [dict get $worst code_error]"
