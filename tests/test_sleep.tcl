# Sleep current tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure table.tcl]
source [file join $here .. scripts measure sleep.tcl]

puts "test_sleep: known means"
check_near [attempt {measure::supply_current_ua {{0 -3e-6} {100e-6 -3e-6}} 0 100e-6}] 3.0 1e-9 "constant 3 uA drawn"
check_near [attempt {measure::supply_current_ua {{0 0.0} {100e-6 -4e-6}} 0 100e-6}] 2.0 1e-9 "ramp from 0 to 4 uA"
check_near [attempt {measure::supply_current_ua {{0 -2e-6} {10e-6 -6e-6}} 2.5e-6 7.5e-6}] 4.0 1e-9 "interval cut inside one segment"
check_near [attempt {measure::supply_current_ua {{0 2e-6} {1e-6 2e-6}} 0 1e-6}] -2.0 1e-9 "current into the supply reads negative"
check_near [attempt {measure::supply_current_ua {{0 -1e-6} {1e-6 -1e-6} {1.5e-6 -5e-6} {4e-6 -5e-6}} 0 4e-6}] 3.75 1e-9 "uneven steps"

puts "test_sleep: case file with wake spikes outside the interval"
set record [measure::read_table [file join $here cases sleep_current.txt] 2]
check_near [attempt {measure::supply_current_ua $record 10e-6 100e-6}] 3.0 1e-9 "sleep interval of the case"
check_near [attempt {measure::supply_current_ua $record 0 1e-6}] 150.0 1e-6 "awake interval of the case"

puts "test_sleep: missing and garbled input"
check_error {measure::supply_current_ua {} 0 1e-6} "empty record"
check_error {measure::supply_current_ua {{0 -1e-6}} 0 1e-6} "one sample"
check_error {measure::supply_current_ua {{0 -1e-6} {1e-6 x}} 0 1e-6} "current that is not a number"
check_error {measure::supply_current_ua {{0 -1e-6} {1e-6}} 0 1e-6} "sample without a current"
check_error {measure::supply_current_ua {{1e-6 -1e-6} {0 -1e-6}} 0 1e-6} "times out of order"
check_error {measure::supply_current_ua $record 5e-6 5e-6} "empty interval"
check_error {measure::supply_current_ua $record 20e-6 10e-6} "interval backwards"
check_error {measure::supply_current_ua $record 0 200e-6} "interval beyond the record"

finish
