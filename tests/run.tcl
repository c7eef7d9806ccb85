#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and adds up their counts

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach test [lsort [glob -directory $folder test_*.tcl]] {
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    if {[regexp -line {^(\d+) passed, (\d+) failed$} $output -> good bad]} {
        incr passed $good
        incr failed $bad
        if {$status && $bad == 0} {
            puts "FAIL [file tail $test] exited with an error"
            incr failed
        }
    } else {
        puts "FAIL [file tail $test] printed no count"
        incr failed
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
