#!/usr/bin/env tclsh
# Known-answer tests of the combiner impedance model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model cbc.tcl]
source [file join $root tests check.tcl]

# ideal transformer, no capacitors: Zin = RL/(n^2 N) in parallel with jwLp
set ideal [dict create lp 10e-9 ls 0.1e-9 k 1.0 ways 4 rl 50.0 cin 1e-21 cout 1e-21 cbc 1.0]
set omega [expr {2 * acos(-1) * 1.6e9}]
set expected [cbc::parallel {1250.0 0.0} [list 0.0 [expr {$omega * 10e-9}]]]
set zin [cbc::zin $ideal 1.6e9]
check ideal_real {[near [lindex $zin 0] [lindex $expected 0] 1e-6]}
check ideal_imaginary {[near [lindex $zin 1] [lindex $expected 1] 1e-6]}
check ideal_inductive {[lindex $zin 1] > 0.0}

# with a huge primary the load reflects as RL/(n^2 N) alone
set open [dict create lp 1e-3 ls 1e-5 k 1.0 ways 4 rl 50.0 cin 1e-21 cout 1e-21 cbc 1.0]
check reflected_load {[near [lindex [cbc::zin $open 1.6e9] 0] 1250.0 0.01]}

# sizing lands on a real Zin
set design [dict create lp 22e-9 ls 1.5e-9 k 0.75 ways 4 rl 50.0 cin 0.5e-12 cout 0.16e-12 cbc 0.0]
set cbc [cbc::size $design 1.6e9]
dict set design cbc $cbc
lassign [cbc::zin $design 1.6e9] real imaginary
check sized_real {abs($imaginary) < 1e-3 * abs($real)}
check sized_range {$cbc > 1e-12 && $cbc < 100e-12}

# bad input
check missing_key {[raises {cbc::zin [dict create lp 1e-9] 1.6e9}]}
check no_sign_change {[raises {cbc::size $design 1.6e9 1e-9 2e-9}]}

report
