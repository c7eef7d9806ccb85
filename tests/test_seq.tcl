#!/usr/bin/env tclsh
# Sequencer RTL against its self-checking testbench in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build tests]
file mkdir $build
set image [file join $build hustel_seq_tb.vvp]
if {[catch {
    exec iverilog -g2012 -o $image [file join $root tests cases hustel_seq_tb.sv] [file join $root rtl hustel_seq.sv]
    set output [exec vvp -n $image]
} message]} {
    puts "FAIL sequencer testbench did not run: $message"
    puts "0 passed, 1 failed"
    exit 1
}
if {![regexp -line {^(\d+) passed, (\d+) failed$} $output line]} {
    puts "FAIL sequencer testbench printed no count"
    puts "0 passed, 1 failed"
    exit 1
}
foreach row [split $output "\n"] {
    if {[string match FAIL* $row]} {
        puts $row
    }
}
puts $line
exit [regexp {[1-9]\d* failed} $line]
