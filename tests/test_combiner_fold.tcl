#!/usr/bin/env tclsh
# Split midpoint MIMs folded into one for the combiner tool, and written back

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench combiner.tcl]
source [file join $root tests check.tcl]

# a way with its midpoint split 1 pF over 3 pF (0.75 pF in series, ratio 0.25),
# the lower half in two units, and a stub on each junction
set split [join {
    ".subckt hustel_combiner DP0 DN0 TP0 TN0"
    "+ VDRAIN VSS"
    "XDPA0 DP0 TP0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21"
    "XDPB0 TP0 M0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=2"
    "XDNA0 DN0 TN0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21"
    "XDNB0 TN0 M0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=2"
    "XRM0 M0 VDRAIN VSS sky130_fd_pr__res_high_po w=5.73 l=0.83 m=4"
    "CWTP0 TP0 VSS 2f"
    "CWTN0 TN0 VSS 2f"
    ".ends"
} "\n"]
set upper [combiner::mim_capacitance 22.21 22.21]
set lower [expr {2 * [combiner::mim_capacitance 27.24 27.24]}]
set series [expr {$upper * $lower / ($upper + $lower)}]

set folded [combiner::fold_text $split]
check fold_port_list {[lindex [split $folded "\n"] 0] eq ".subckt hustel_combiner DP0 DN0 VDRAIN VSS"}
check fold_one_per_drain {[regexp -line {^XDPM0 DP0 M0 } $folded] && [regexp -line {^XDNM0 DN0 M0 } $folded]}
check fold_halves_gone {![regexp -line {^XD[PN][AB]0 } $folded]}
check fold_stub_dropped {[string first CWTP0 $folded] < 0}
check fold_damping_kept {[regexp -line {^XRM0 M0 VDRAIN } $folded]}
regexp -line {^XDPM0 \S+ \S+ \S+ w=(\S+) l=(\S+)} $folded -> width length
check fold_series_value {[near [combiner::mim_capacitance $width $length] $series 5e-16]}

# an unsplit netlist comes through as it is
set plain ".subckt hustel_combiner DP0 DN0 VSS\nXDPM0 DP0 M0 sky130_fd_pr__cap_mim_m3_1 w=22.04 l=22.04\n.ends"
check fold_plain_unchanged {[combiner::fold_text $plain] eq $plain}

# a half alone, halves that do not meet, or a device on a junction are refused
check fold_half_alone {[raises {combiner::fold_text [join [lsearch -all -inline -not [split $split "\n"] XDPB0*] "\n"]}]}
check fold_halves_apart {[raises {combiner::fold_text [string map {"XDPB0 TP0" "XDPB0 TX0"} $split]}]}
check fold_device_on_tap {[raises {combiner::fold_text [string map {"CWTP0 TP0 VSS 2f" "RWTP0 TP0 VSS 1k"} $split]}]}

# written back: a folded line of 0.5 pF gives halves of 0.5/0.75 and 0.5/0.25
# pF at the same ratio, the lower one still in two units
set halves [combiner::unfold_lines $split "XDPM0 DP0 M0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66"]
set target [combiner::mim_capacitance 15.66 15.66]
lassign $halves first second
regexp {w=(\S+) l=(\S+)} $first -> w1 l1
regexp {w=(\S+) l=(\S+) m=2} $second -> w2 l2
check unfold_names {[lindex $first 0] eq "XDPA0" && [lindex $second 0] eq "XDPB0" && [string match "* m=2" $second]}
check unfold_upper {[near [combiner::mim_capacitance $w1 $l1] [expr {$target / 0.75}] 5e-16]}
check unfold_lower {[near [expr {2 * [combiner::mim_capacitance $w2 $l2]}] [expr {$target / 0.25}] 5e-16]}
check unfold_unsplit {[combiner::unfold_lines $plain "XDPM0 DP0 M0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66"] eq {}}
check unfold_other_line {[combiner::unfold_lines $split "XCBC S4 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20"] eq {}}

report
