# Code agreement of two runs of one deck

source [file join [file dirname [info script]] codes.tcl]

namespace eval measure {}

# Compare two runs' conversions, sampling edge by sampling edge
#
# Each run is a list of {sample read valid code}, as measure::conversions gives
# it. Both runs share the deck's clock source, so their sampling edges must
# agree within the tolerance; a run that stops early leaves the rest unjudged
# and is an error. Returns a dict: compared, code_diffs, valid_diffs,
# largest, first (the sampling instant of the first difference, or none).
proc measure::code_agreement {reference other {tolerance 100e-12}} {
    if {[llength $reference] == 0 || [llength $other] == 0} {
        error "a run has no conversions"
    }
    if {[llength $reference] != [llength $other]} {
        error "[llength $reference] conversions against [llength $other]"
    }
    set code_diffs 0
    set valid_diffs 0
    set largest 0
    set first none
    foreach mine $reference theirs $other {
        if {[llength $mine] != 4 || [llength $theirs] != 4} {
            error "conversion '$mine' or '$theirs' is not {sample read valid code}"
        }
        lassign $mine sample read valid code
        lassign $theirs other_sample other_read other_valid other_code
        set sample [number $sample "sampling instant"]
        set other_sample [number $other_sample "sampling instant"]
        if {abs($sample - $other_sample) > $tolerance} {
            error "sampling edges part: $sample against $other_sample"
        }
        if {$valid ni {0 1} || $other_valid ni {0 1}} {
            error "VALID '$valid' or '$other_valid' is not 0 or 1"
        }
        set difference [expr {abs([code_value $code] - [code_value $other_code])}]
        if {$difference > 0} {
            incr code_diffs
        }
        if {$valid != $other_valid} {
            incr valid_diffs
        }
        if {($difference > 0 || $valid != $other_valid) && $first eq "none"} {
            set first $sample
        }
        set largest [expr {max($largest, $difference)}]
    }
    return [dict create compared [llength $reference] code_diffs $code_diffs \
                valid_diffs $valid_diffs largest $largest first $first]
}
