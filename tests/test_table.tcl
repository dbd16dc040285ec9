# Table reader tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure table.tcl]

puts "test_table: reading a case file"
set rows [attempt {measure::read_table [file join $here cases codes_ramp.txt] 3}]
check [expr {[llength $rows] == 11}] "eleven rows read, comments skipped"
check [expr {[lindex $rows 3] eq {3.75e-8 -0.0125 31.0}}] "fourth row read as numbers: [lindex $rows 3]"
check [expr {[lindex $rows end 1] == 0.42}] "last row keeps its input"

puts "test_table: missing and garbled input"
check_error {measure::read_table [file join $here cases codes_garbled.txt] 3} "word that is not a number"
check_error {measure::read_table [file join $here cases table_short.txt] 3} "row with too few columns"
check_error {measure::read_table [file join $here cases table_empty.txt] 1} "file with no rows"
check_error {measure::read_table [file join $here cases no_such_file.txt] 1} "missing file"

finish
