# Record reader tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure record.tcl]

puts "test_record: reading wrdata columns"
set rows [attempt {measure::read_wrdata [file join $here cases record_clock.txt] 5}]
check [expr {[llength $rows] == 8}] "eight rows read"
check [expr {[llength [lindex $rows 0]] == 6}] "one time and five values a row"
set times [measure::column $rows 0]
set clock [measure::column $rows 1]

puts "test_record: clock edges"
set falls [attempt {measure::crossings $times $clock 0.6 fall}]
set rises [attempt {measure::crossings $times $clock 0.6 rise}]
check [expr {[llength $falls] == 2 && [llength $rises] == 2}] "two falling and two rising edges: $falls / $rises"
check_near [lindex $falls 0] 5.5e-9 1e-15 "first fall at half level"
check_near [lindex $falls 1] 15.5e-9 1e-15 "second fall"
check_near [lindex $rises 0] 0.5e-9 1e-15 "first rise before the falls"
check_near [lindex $rises 1] 10.5e-9 1e-15 "second rise between the falls, not swapped"

puts "test_record: levels and codes"
set valid [measure::column $rows 2]
check [expr {[measure::logic_at $times $valid 3e-9 0.6] == 1}] "VALID high early"
check [expr {[measure::logic_at $times $valid 12e-9 0.6] == 0}] "VALID low late"
set bits [list [measure::column $rows 3] [measure::column $rows 4] [measure::column $rows 5]]
check [expr {[measure::code_at $times $bits 3e-9 0.6] == 5}] "code 5 from bits 101, MSB first"
check [expr {[measure::code_at $times $bits 12e-9 0.6] == 2}] "code 2 from bits 010"

puts "test_record: conversions"
set rows [measure::read_wrdata [file join $here cases record_conversion.txt] 5]
set times [measure::column $rows 0]
set clock [measure::column $rows 1]
set valid [measure::column $rows 2]
set bits [list [measure::column $rows 3] [measure::column $rows 4] [measure::column $rows 5]]
set found [attempt {measure::conversions $times $clock $valid $bits 0.6}]
check [expr {[llength $found] == 1}] "one complete conversion: $found"
lassign [lindex $found 0] sample read flag code
check_near $sample 5.5e-9 1e-15 "sample on the first fall, not on a rise"
check_near $read 23.0e-9 1e-15 "read a quarter period after the second rise"
check [expr {$flag == 1 && $code == 6}] "VALID and code read at that instant: $flag $code"
check_error {measure::conversions {0 1e-9} {0 0} {0 0} [list {0 0}] 0.6} "record with no clock edge"

# A clock that pauses for 1 us between a capture and its update
set times {}
set clock {}
foreach start {0 10e-9 20e-9 1020e-9 1030e-9 1040e-9} {
    foreach {offset level} {0 0.0 1e-9 1.2 5e-9 1.2 6e-9 0.0} {
        lappend times [expr {$start + $offset}]
        lappend clock $level
    }
}
set flat [lrepeat [llength $times] 0.0]
set found [attempt {measure::conversions $times $clock $flat [list $flat] 0.6}]
check [expr {[llength $found] == 4}] "four conversions across the pause: [llength $found]"
check_near [attempt {lindex $found 1 0}] 15.5e-9 1e-15 "second sample before the pause"
check_near [attempt {lindex $found 1 1}] 1023.0e-9 1e-15 "its read a quarter period after the update, not a quarter of the pause"

puts "test_record: missing and garbled input"
check_error {measure::read_wrdata [file join $here cases record_times.txt] 2} "time columns that disagree"
check_error {measure::read_wrdata [file join $here cases record_backwards.txt] 2} "time running backwards"
check_error {measure::read_wrdata [file join $here cases record_clock.txt] 6} "fewer columns than vectors"
check_error {measure::read_wrdata [file join $here cases no_such_record.txt] 2} "missing file"
check_error {measure::crossings {0 1} {0 1} 0.5 up} "unknown direction"
check_error {measure::logic_at $times $valid 30e-9 0.6} "instant outside the record"

puts "test_record: columns by name and settings"
set named_rows {{0.0 1.0 2.0} {1.0 3.0 4.0}}
check [expr {[attempt {measure::named_column $named_rows {time a b} b}] eq {2.0 4.0}}] "column b by name"
check [expr {[attempt {measure::named_column $named_rows {time a b} a}] eq {1.0 3.0}}] "column a by name"
check_error {measure::named_column $named_rows {time a b} c} "unknown column name"
set env(ESTERO_TEST_SETTING) 1.08
check_near [attempt {measure::setting ESTERO_TEST_SETTING}] 1.08 1e-12 "setting read as a number"
set env(ESTERO_TEST_SETTING) 1,08
check_error {measure::setting ESTERO_TEST_SETTING} "garbled setting"
unset env(ESTERO_TEST_SETTING)
check_error {measure::setting ESTERO_TEST_SETTING} "missing setting"

finish
