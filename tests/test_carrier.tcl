#!/usr/bin/env tclsh
# Carrier-activity gate at tt: code lines low within 2 ns of a stopped carrier, unary lines 0.3 ns apart from the binary lines on

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests check.tcl]

set folder [file join $root build tests carrier_activity]
if {[catch {
    exec tclsh [file join $root bench run_deck.tcl] [file join $root tests cases carrier_activity.sp] $folder tt
    set handle [open [file join $folder run.log] r]
    set log [read $handle]
    close $handle
} message]} {
    puts "FAIL carrier deck did not run: $message"
    puts "0 passed, 1 failed"
    exit 1
}
set figures [dict create]
foreach line [split $log "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
        dict set figures $name $value
    }
}
foreach name {start_ns stop_high_ns restart_ns stop_low_ns running_min_v unary_min_v grade_off_ns grade_on_ns
        first_off_ns first_on_ns gap_off_min_ns gap_off_max_ns gap_on_min_ns gap_on_max_ns duty_pct} {
    if {![dict exists $figures $name]} {
        puts "FAIL carrier deck printed no $name"
        puts "0 passed, 1 failed"
        exit 1
    }
}
check code_lines_follow_start {[dict get $figures start_ns] > 0.0 && [dict get $figures start_ns] < 2.0}
check stopped_high_within_2ns {[dict get $figures stop_high_ns] > 0.0 && [dict get $figures stop_high_ns] < 2.0}
check restart_within_2ns {[dict get $figures restart_ns] > 0.0 && [dict get $figures restart_ns] < 2.0}
check stopped_low_within_2ns {[dict get $figures stop_low_ns] > 0.0 && [dict get $figures stop_low_ns] < 2.0}
check held_while_running {[dict get $figures running_min_v] > 1.6}
check unary_held_while_running {[dict get $figures unary_min_v] > 1.6}
check unary_lines_graded_off {[dict get $figures grade_off_ns] > 0.15 && [dict get $figures grade_off_ns] < 0.5}
check unary_lines_graded_on {[dict get $figures grade_on_ns] > 0.15 && [dict get $figures grade_on_ns] < 0.5}
check first_unary_after_binary_off {[dict get $figures first_off_ns] > 0.15 && [dict get $figures first_off_ns] < 0.5}
check first_unary_after_binary_on {[dict get $figures first_on_ns] > 0.15 && [dict get $figures first_on_ns] < 0.5}
check every_step_graded_off {[dict get $figures gap_off_min_ns] > 0.15 && [dict get $figures gap_off_max_ns] < 0.5}
check every_step_graded_on {[dict get $figures gap_on_min_ns] > 0.15 && [dict get $figures gap_on_max_ns] < 0.5}
check carrier_duty {abs([dict get $figures duty_pct] - 50.0) < 3.0}
puts [format "carrier gate at tt: start %.2f ns, stop high %.2f ns, restart %.2f ns, stop low %.2f ns" \
    [dict get $figures start_ns] [dict get $figures stop_high_ns] [dict get $figures restart_ns] [dict get $figures stop_low_ns]]
puts [format "unary steps: %.2f to %.2f ns falling, %.2f to %.2f ns rising after the restart" \
    [dict get $figures gap_off_min_ns] [dict get $figures gap_off_max_ns] [dict get $figures gap_on_min_ns] [dict get $figures gap_on_max_ns]]
report
