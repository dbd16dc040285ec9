# Ideal quantiser and code error tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure table.tcl]
source [file join $here .. scripts measure codes.tcl]

puts "test_codes: ideal quantiser"
foreach {vin code} {
    0.0       32
    0.0125    33
    0.01249   32
    -0.0001   31
    -0.0125   31
    -0.01251  30
    0.1       40
    -0.1      24
    0.3875    63
    0.38749   62
    0.5       63
    -0.3875   1
    -0.39     0
    -1.0      0
} {
    check [expr {[attempt {measure::ideal_code $vin}] eq $code}] "ideal code of $vin V is $code"
}

puts "test_codes: largest code error"
set ramp [measure::read_table [file join $here cases codes_ramp.txt] 3]
check [expr {[attempt {measure::code_error_max $ramp}] == 2}] "ramp case: largest error 2"
check [expr {[attempt {measure::code_error_max [lreverse $ramp]}] == 2}] "ramp case reversed: largest error 2"

# Errors of unequal size and sign, in both orders
set small_first {{0 0.0 33} {1 0.1 37}}
set large_first {{0 0.1 37} {1 0.0 33}}
check [expr {[attempt {measure::code_error_max $small_first}] == 3}] "error 1 then 3 gives 3"
check [expr {[attempt {measure::code_error_max $large_first}] == 3}] "error 3 then 1 gives 3"
check [expr {[attempt {measure::code_error_max {{0 0.0 30} {1 0.0 33}}}] == 2}] "low code error counts by size"
check [expr {[attempt {measure::code_error_max {{0 0.0 32} {1 0.1 40}}}] == 0}] "exact codes give 0"

puts "test_codes: missing and garbled input"
check_error {measure::code_error_max {}} "empty record"
check_error {measure::code_error_max {{0 0.0}}} "record without a code"
check_error {measure::code_error_max {{0 0.0 abc}}} "code that is not a number"
check_error {measure::code_error_max {{0 0.0 64}}} "code above 63"
check_error {measure::code_error_max {{0 0.0 3.5}}} "code that is not whole"
check_error {measure::code_error_max {{0 x 32}}} "input that is not a number"
check_error {measure::ideal_code NaN} "input NaN"
check_error {measure::read_table [file join $here cases codes_garbled.txt] 3} "garbled case file"
check_error {measure::read_table [file join $here cases no_such_file.txt] 3} "missing case file"

finish
