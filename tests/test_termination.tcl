#!/usr/bin/env tclsh
# Harmonic termination copies of the combiner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench termination.tcl]
source [file join $root tests check.tcl]

set handle [open [file join $root spice hustel_combiner.spice] r]
set product [read $handle]
close $handle
set folded [combiner::fold_text $product]

# the trap lands once in every way, and each midpoint MIM gives up twice the
# trap's capacitance
set third [termination::apply $product third]
check trap_every_way {[llength [regexp -all -inline -line {^LT\d DP\d T\d } $third]] == 4}
check trap_way_three {[regexp -line {^XCT3 U3 DN3 sky130_fd_pr__cap_mim_m3_1 } $third]}
regexp -line {^XDPM2 DP2 M2 sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)} $folded -> width length
set before [combiner::mim_capacitance $width $length]
regexp -line {^XDNM2 DN2 M2 sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)} $third -> width length
set after [combiner::mim_capacitance $width $length]
set trap [dict get [termination::candidate third] trap]
check midpoint_gives_trap {[near [expr {$before - $after}] [expr {2.0 * $trap}] 1e-15]}
check trap_inside_subckt {[string first "XCT0" $third] < [string first ".ends hustel_combiner" $third]}

# the common-mode candidate hangs an inductor on every midpoint and keeps the MIMs
set common [termination::apply $product common]
check common_inductors {[llength [regexp -all -inline -line {^LM\d M\d W\d \{lmid\}$} $common]] == 4}
check common_midpoint_kept {[lindex [regexp -all -inline -line {^XDPM0 .*$} $common] 0] eq [lindex [regexp -all -inline -line {^XDPM0 .*$} $folded] 0]}

# bad input
check unknown_candidate {[raises {termination::apply $product fifth}]}
check no_end {[raises {termination::apply [string map {.ends .end} $product] third}]}
check no_midpoint {[raises {termination::apply [regsub -line {^XDNM1 .*$} $folded {}] third}]}

report
