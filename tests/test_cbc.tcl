#!/usr/bin/env tclsh
# Known-answer tests of the combiner impedance model and the linear deck's measurements

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench combiner.tcl]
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

# two roots at 2.0 GHz (1.47 and 2.84 pF): the scan from the top takes the upper one
set twin [dict create lp 11.83e-9 ls 0.99e-9 k 0.75 ways 4 rl 50.0 cin 0.35e-12 cout 0.88e-12 cbc 0.0]
set upper [cbc::size_from_top $twin 2.0e9]
check upper_root {[near $upper 2.837e-12 0.01e-12]}
dict set twin cbc $upper
lassign [cbc::zin $twin 2.0e9] real imaginary
check upper_real {abs($imaginary) < 1e-3 * abs($real)}
check lower_root {[near [cbc::size $twin 2.0e9 1.2e-12 2.4e-12] 1.473e-12 0.01e-12]}
check both_roots_refused {[raises {cbc::size $twin 2.0e9}]}

# bad input
check missing_key {[raises {cbc::zin [dict create lp 1e-9] 1.6e9}]}
check no_sign_change {[raises {cbc::size $design 1.6e9 1e-9 2e-9}]}
check no_root_from_top {[raises {cbc::size_from_top $design 1.6e9 1e-9 2e-9}]}

# balance: largest distance from the mean, worst way at either end of the list
check balance_equal {[near [combiner::balance {{1 0} {1 0} {1 0} {1 0}}] 0.0 1e-12]}
check balance_spread {[near [combiner::balance {{1.1 0} {1 0} {1 0} {0.9 0}}] 10.0 1e-9]}
check balance_first {[near [combiner::balance {{1.2 0} {1 0} {1 0} {1 0}}] 14.285714 1e-5]}
check balance_last {[near [combiner::balance {{1 0} {1 0} {1 0} {1.2 0}}] 14.285714 1e-5]}
check balance_phase {[near [combiner::balance {{1 0} {1 0} {1 0} {1 0.4}}] 29.851 1e-3]}
check balance_scale_free {[near [combiner::balance {{250 0} {200 0} {200 0} {200 0}}] 17.647059 1e-5]}
check balance_one_way {[raises {combiner::balance {{1 0}}}]}
check balance_zero_mean {[raises {combiner::balance {{1 0} {-1 0}}}]}

# efficiency: four drives of 1 A into 200 + j50 ohm give 400 W; 300 W in 50 ohm is 75%
set output [list [expr {sqrt(2 * 50 * 300.0)}] 0.0]
check efficiency_known {[near [combiner::efficiency {{200 50} {200 50} {200 50} {200 50}} $output 1.0] 75.0 1e-9]}
check efficiency_phase_free {[near [combiner::efficiency {{200 0} {200 0} {200 0} {200 0}} [list 0.0 [lindex $output 0]] 1.0] 75.0 1e-9]}
check efficiency_current {[near [combiner::efficiency {{100 0} {100 0} {100 0} {100 0}} $output 2.0] 75.0 1e-9]}
check efficiency_no_power {[raises {combiner::efficiency {{-200 0} {0 0}} $output 1.0}]}

# loads and their spread
set loads [combiner::loads {{150 80} {240 0}} 1.0]
check load_magnitude {[near [lindex $loads 0 0] 170.0 1e-9]}
check load_real {[near [lindex $loads 0 1] 150.0 1e-9]}
check load_current {[near [lindex [combiner::loads {{151 0}} 2] 0 1] 75.5 1e-9]}
check ratio_forward {[near [combiner::ratio {150 200 240}] 1.6 1e-12]}
check ratio_reverse {[near [combiner::ratio {240 200 150}] 1.6 1e-12]}
check ratio_zero {[raises {combiner::ratio {0 200}}]}

# data files as wrdata writes them
set folder [file join $root build tests cbc]
file mkdir $folder
set names {dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 rfout cp0 cn0 cp1 cn1 cp2 cn2 cp3 cn3}
set header " frequency"
foreach name $names {
    append header " v($name) v($name)"
}
proc row {frequency values} {
    return " $frequency [join $values { }]"
}
# vector number i (from 1) holds 10 i - j i at the carrier and 2 i + j 0.5 at 2f
set first {}
set second {}
for {set index 1} {$index <= [llength $names]} {incr index} {
    lappend first [expr {10.0 * $index}] [expr {-1.0 * $index}]
    lappend second [expr {2.0 * $index}] 0.5
}
deck::write [file join $folder good.txt] [list $header [row 1.6e9 $first] [row 3.2e9 $second]]
set rows [combiner::read_points [file join $folder good.txt]]
check read_rows {[llength $rows] == 2}
set values [combiner::row_at $rows 1.6e9]
check read_value {[dict get $values dn0] eq {20.0 -2.0}}
check read_second {[dict get [combiner::row_at $rows 3.2e9] rfout] eq {18.0 0.5}}
check way_phasor {[lindex [combiner::way_phasors $values] 1] eq {-10.0 1.0}}
set common [combiner::common_impedances $values 1.0]
check common_first {[near [lindex $common 0] [expr {hypot(100.0, 10.0)}] 1e-9]}
check common_last {[near [lindex $common 7] [expr {hypot(170.0, 17.0)}] 1e-9]}
check row_missing {[raises {combiner::row_at $rows 2.0e9}]}

# damping loss: 4 V across 100 ohm and 3 V across 50 ohm (0.17 W) against 2 W of drive
set damped [dict create xdiff.a {4.0 0.0} xdiff.b {0.0 3.0}]
set nodes {{xdiff.a 100.0} {xdiff.b 50.0}}
check damping_known {[near [combiner::damping_loss $damped {{1 0} {1 0} {1 0} {1 0}} $nodes 1.0] 8.5 1e-9]}
check damping_order {[near [combiner::damping_loss $damped {{1 0} {1 0} {1 0} {1 0}} [lreverse $nodes] 1.0] 8.5 1e-9]}
check damping_missing {[raises {combiner::damping_loss $damped {{1 0}} {{xdiff.c 10.0}} 1.0}]}

deck::write [file join $folder garbled.txt] [list $header [row 1.6e9 [lrange $first 0 end-1]]]
check read_garbled {[raises {combiner::read_points [file join $folder garbled.txt]}]}
deck::write [file join $folder word.txt] [list $header [row 1.6e9 [lreplace $first 3 3 nan?]]]
check read_word {[raises {combiner::read_points [file join $folder word.txt]}]}
deck::write [file join $folder header.txt] [list " frequency v(dp0) v(dn0)" " 1.6e9 1 2"]
check read_unpaired {[raises {combiner::read_points [file join $folder header.txt]}]}
deck::write [file join $folder empty.txt] [list $header]
check read_empty {[raises {combiner::read_points [file join $folder empty.txt]}]}
check read_missing {[raises {combiner::read_points [file join $folder none.txt]}]}

# MIM sizes from the kit's area density and edge growth
check mim_value {[near [combiner::mim_capacitance 4.85 4.85] 50e-15 1e-20]}
check mim_side {[near [combiner::mim_side 50e-15] 4.85 1e-9]}
check mim_too_small {[raises {combiner::mim_side 5e-15}]}
check mim_too_large {[raises {combiner::mim_side 3e-12}]}

# C_in grading about the mean, in both orders
check graded_flat {[combiner::graded {4.0 2.0 1.0 1.0} 0.0] eq {2.0 2.0 2.0 2.0}}
check graded_double {[combiner::graded {4.0 2.0 1.0 1.0} 2.0] eq {6.0 2.0 0.0 0.0}}
check graded_reverse {[combiner::graded {1.0 1.0 2.0 4.0} 1.0] eq {1.0 1.0 2.0 4.0}}

# Band score from made-up runs: way 0 sees 100 ohm real at 1.2 GHz and way 3
# 250 ohm at 2.0 GHz (150 elsewhere), way 2 has 40 ohm across it at 3f of
# 1.4 GHz (20 elsewhere), and drain cp0 sees 30 ohm of common mode at 2f of
# 1.6 GHz and 50 ohm at 4f of 2.0 GHz (10 elsewhere). Swapping the two load
# extremes between ways gives the same spread.
proc score_runs {folder tag low high} {
    set names {dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 rfout cp0 cn0 cp1 cn1 cp2 cn2 cp3 cn3}
    set header " frequency"
    foreach name $names {
        append header " v($name) v($name)"
    }
    foreach carrier $combiner::band {
        foreach scale $combiner::scales {
            set rows [list $header]
            foreach harmonic {1 2 3 4 5 6} {
                set values {}
                foreach way {0 1 2 3} {
                    set across 20.0
                    if {$harmonic == 1} {
                        set across 150.0
                        if {$carrier == 1.2e9 && $way == [lindex $low 0]} {
                            set across [lindex $low 1]
                        } elseif {$carrier == 2.0e9 && $way == [lindex $high 0]} {
                            set across [lindex $high 1]
                        }
                    } elseif {$harmonic == 3 && $carrier == 1.4e9 && $way == 2} {
                        set across 40.0
                    }
                    lappend values [expr {$across / 2}] 0.0 [expr {-$across / 2}] 0.0
                }
                lappend values 300.0 0.0
                foreach drain {0 1 2 3 4 5 6 7} {
                    set common 10.0
                    if {$drain == 0 && $harmonic == 2 && $carrier == 1.6e9} {
                        set common 30.0
                    } elseif {$drain == 0 && $harmonic == 4 && $carrier == 2.0e9} {
                        set common 50.0
                    }
                    lappend values 0.0 $common
                }
                lappend rows [row [expr {$harmonic * $carrier}] $values]
            }
            deck::write [file join $folder [format "%s_%s_%s.txt" $tag $carrier $scale]] $rows
        }
    }
}
set savedNetlist $combiner::netlist
set combiner::netlist [file join $folder bare.spice]
deck::write $combiner::netlist {
    ".subckt hustel_combiner DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 VDRAIN RFOUT VSS"
    "XCIN0 DP0 DN0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"
    ".ends hustel_combiner"
}
score_runs $folder forward {0 100.0} {3 250.0}
score_runs $folder backward {3 100.0} {0 250.0}
foreach tag {forward backward} {
    set score [combiner::score $folder $tag]
    check score_real_ratio_$tag {[near [dict get $score real_ratio] 2.5 1e-9]}
    check score_real_low_$tag {[near [dict get $score real_low] 100.0 1e-9]}
    check score_real_high_$tag {[near [dict get $score real_high] 250.0 1e-9]}
    check score_across_3f_$tag {[near [dict get $score across3] 40.0 1e-9]}
    check score_common_2f_$tag {[near [dict get $score common2] 30.0 1e-9]}
    check score_common_4f_$tag {[near [dict get $score common4] 50.0 1e-9]}
}
file delete [file join $folder forward_1.6e9_1.0.txt]
check score_missing_run {[raises {combiner::score $folder forward}]}
set combiner::netlist $savedNetlist

# netlist reading on a small combiner and deck of known values
set netlistFile [file join $folder combiner.spice]
set deckFile [file join $folder deck.sp]
deck::write $netlistFile {
    "* fixture"
    ".subckt hustel_combiner DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 VDRAIN RFOUT VSS fcarrier=1.6e9"
    ".param lhalf=3.3n"
    ".param kpp=0.75 kps=0.7016 qwind=12"
    "CGA0 RFOUT VSS 200f"
    "CPA0 RFOUT DP0 50f"
    "XCINP0 DP0 MID0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ pair"
    "XCINN0 DN0 MID0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"
    "XRMID0 MID0 VDRAIN sky130_fd_pr__res_generic_po w=2 l=3.888 $ 96.4 ohm"
    "XCIN1 DP1 DN1 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ across"
    "XCDP1 DP1 DMP1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"
    "XRDP1 DMP1 VDRAIN sky130_fd_pr__res_generic_po w=2 l=3.888"
    "XRM1 M1 VDRAIN VSS sky130_fd_pr__res_high_po w=5.73 l=1 m=4"
    "XCIN2 DP2 DN2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"
    "XCIN3 DP3 DN3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"
    "XCBC S4 VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4"
    ".ends hustel_combiner"
}
deck::write $deckFile {"* fixture deck" ".param cdrain=0.4p" "CDP0 dp0 0 {cdrain}"}
set savedNetlist $combiner::netlist
set savedDeck $combiner::deckfile
set combiner::netlist $netlistFile
set combiner::deckfile $deckFile

set devices [combiner::capacitors]
check capacitors_copies {"c.xdiff.xcbc.c1" in $devices && "c.xcommon.xcinp0.c1" in $devices}
check capacitors_plain {"c.xdiff.cga0" in $devices && "cdp0" in $devices}
check capacitors_resistor {"c.xdiff.xrm1.xc0.c0" in $devices && "c.xdiff.xrm1.xc1.c0" in $devices}
check capacitors_only {[lsearch -glob $devices *xrmid0*] < 0}
set nodes [combiner::damping_nodes]
check damping_count {[llength $nodes] == 3}
check damping_midpoint {[lindex $nodes 0 0] eq "xdiff.mid0" && [lindex $nodes 0 2] eq "midpoint"}
check damping_ohms {[near [lindex $nodes 0 1] 96.4 1e-9]}
check damping_drain {[lindex $nodes 1 0] eq "xdiff.dmp1" && [lindex $nodes 1 2] eq "drain_rc"}
check damping_high_po {[near [lindex $nodes 2 1] [expr {(58.767 + 70.741) / 4}] 0.01]}
set groups [combiner::mim_groups]
check groups_cbc {[lindex [dict get $groups cbc] 0] eq {xcbc 4.85 4.85 4}}
check groups_pair {[llength [dict get $groups cin0]] == 2}
check groups_across {[llength [dict get $groups cin1]] == 1}
check design_cbc {[near [lindex [combiner::design_values $groups] 1] 200e-15 1e-20]}
check deck_cdrain {[near [combiner::deck_cdrain] 0.4e-12 1e-24]}
check param_lhalf {[near [combiner::netlist_param lhalf] 3.3e-9 1e-18]}
check param_missing {[raises {combiner::netlist_param lseg}]}
set elements [combiner::element_capacitors]
check across_pair {[near [combiner::across $elements 0 0.4e-12] [expr {0.2e-12 + 0.25 * 150e-15}] 1e-20]}
check across_single {[near [combiner::across $elements 1 0.4e-12] [expr {0.4e-12 + 0.25 * 50e-15}] 1e-20]}
check across_last {[near [combiner::across $elements 3 0.4e-12] 0.25e-12 1e-20]}

# tuned lines keep the nodes, and C_bc takes more units past the largest MIM
set lines [combiner::instance_lines $groups {100e-15 50e-15 50e-15 50e-15} 5e-12]
check line_pair {[lindex $lines 0] eq "XCINP0 DP0 MID0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 \$ 100 fF, C_in 50 fF"}
check line_cbc_units {[string match "XCBC S4 VSS * w=24.85 l=24.85 m=4 *" [lindex $lines end]]}
check line_cbc_more {[string match "* w=28.13 l=28.13 m=5 *" [lindex [combiner::instance_lines $groups {100e-15 50e-15 50e-15 50e-15} 8e-12] end]]}
check line_too_small {[raises {combiner::instance_lines $groups {5e-15 50e-15 50e-15 50e-15} 5e-12}]}

set combiner::netlist $savedNetlist
set combiner::deckfile $savedDeck

# SPICE numbers
check number_suffix {[near [combiner::spice_number 0.35p] 0.35e-12 1e-24]}
check number_plain {[near [combiner::spice_number 2e9] 2e9 1e-3]}
check number_word {[raises {combiner::spice_number abc}]}
check number_suffix_bad {[raises {combiner::spice_number 1.5x}]}

report
