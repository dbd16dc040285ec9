# Code agreement tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure agreement.tcl]

# Conversions every 12.5 ns with the given codes and VALID flags
proc run_of {codes {valid {}}} {
    set found {}
    set index 0
    foreach code $codes {
        set flag [expr {$valid eq {} ? 1 : [lindex $valid $index]}]
        set sample [expr {20e-9 + $index * 12.5e-9}]
        lappend found [list $sample [expr {$sample + 22e-9}] $flag $code]
        incr index
    }
    return $found
}

puts "test_agreement: equal runs"
set same [attempt {measure::code_agreement [run_of {3 4 5 6}] [run_of {3 4 5 6}]}]
check [expr {[dict get $same code_diffs] == 0 && [dict get $same largest] == 0}] "no difference: $same"
check [expr {[dict get $same compared] == 4 && [dict get $same first] eq "none"}] "four compared, none first"

puts "test_agreement: known differences"
set found [attempt {measure::code_agreement [run_of {3 4 5 6 7}] [run_of {3 6 5 5 7}]}]
check [expr {[dict get $found code_diffs] == 2}] "two codes differ: $found"
check [expr {[dict get $found largest] == 2}] "largest difference 2, not 1 or 4"
check_near [dict get $found first] 32.5e-9 1e-15 "first difference at the second sampling edge"

puts "test_agreement: worst in both orders"
set early [attempt {measure::code_agreement [run_of {10 20 30}] [run_of {13 21 30}]}]
set late [attempt {measure::code_agreement [run_of {10 20 30}] [run_of {11 23 30}]}]
check [expr {[dict get $early largest] == 3 && [dict get $late largest] == 3}] "largest 3 first and last"
set swapped [attempt {measure::code_agreement [run_of {13 21 30}] [run_of {10 20 30}]}]
check [expr {[dict get $swapped largest] == 3}] "same with the runs swapped"

puts "test_agreement: VALID"
set flagged [attempt {measure::code_agreement [run_of {3 4 5} {0 1 1}] [run_of {3 4 5} {0 0 1}]}]
check [expr {[dict get $flagged valid_diffs] == 1 && [dict get $flagged code_diffs] == 0}] "one VALID differs: $flagged"
check_near [dict get $flagged first] 32.5e-9 1e-15 "a VALID difference marks the first instant"

puts "test_agreement: bad input"
check_error {measure::code_agreement [run_of {3 4 5}] [run_of {3 4}]} "a run that stops early"
check_error {measure::code_agreement {} {}} "runs with no conversions"
set shifted [run_of {3 4}]
lset shifted 1 0 [expr {[lindex $shifted 1 0] + 1e-9}]
check_error {measure::code_agreement [run_of {3 4}] $shifted} "sampling edges 1 ns apart"
check_error {measure::code_agreement [run_of {3 4}] [run_of {3 x4}]} "a garbled code"
check_error {measure::code_agreement [run_of {3 4}] [run_of {3 64}]} "a code of seven bits"
check_error {measure::code_agreement [run_of {3}] [list {20e-9 42e-9 1}]} "a conversion without its code"

finish
