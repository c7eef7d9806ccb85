#!/usr/bin/env tclsh
# Known-answer tests of the scaled array and drive copies

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench units.tcl]
source [file join $root tests check.tcl]

proc value {line name} {
    regexp " $name=(\[0-9.\]+)" $line -> value
    return $value
}

# one switch finger of 2.2 um at 1.4: 3.08 um, 0.29 um of drain each side
set switch "XSP0 P0 SP0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98"
set grown [units::scale_device $switch 1.4]
check switch_width {[near [value $grown w] 3.08 1e-9]}
check switch_area {[near [value $grown ad] 0.8932 1e-9]}
check switch_perimeter {[near [value $grown pd] 6.74 1e-9]}
check switch_length {[value $grown l] == 0.15}

# sixteen cascode fingers: eight drain strips and nine source strips
set cascode "XCP3 DP VCAS P3 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22"
set grown [units::scale_device $cascode 1.4]
check cascode_width {[near [value $grown w] 156.8 1e-9]}
check cascode_drain {[near [value $grown ad] [expr {8 * 0.29 * 9.8}] 1e-9] && [near [value $grown pd] [expr {8 * 20.18}] 1e-9]}
check cascode_source {[near [value $grown as] [expr {9 * 0.29 * 9.8}] 1e-9] && [near [value $grown ps] [expr {9 * 20.18}] 1e-9]}
check cascode_unscaled {[near [value [units::scale_device $cascode 1.0] ps] 131.22 1e-9]}
check shrink {[near [value [units::scale_device $switch 0.5] w] 1.1 1e-9]}

# whole netlists: every switch and cascode, or every last inverter, and nothing else
set array [units::read_text [file join $root spice hustel_array.spice]]
set scaled [units::scale_array $array 1.2]
check array_total {[near [tcl::mathop::+ {*}[lmap line [split $scaled "\n"] {expr {[string match XS* $line] ? [value $line w] : 0}}]] [expr {2 * 63 * 2.64}] 1e-6]}
set drive [units::read_text [file join $root spice hustel_drive.spice]]
set scaled [units::scale_drive $drive 1.3]
check drive_last {[near [value [lindex [regexp -all -inline -line {^XDP3N .*$} $scaled] 0] w] [expr {1.3 * [value [lindex [regexp -all -inline -line {^XDP3N .*$} $drive] 0] w]}] 0.011]}
check drive_nand_kept {[lindex [regexp -all -inline -line {^XAP3N1 .*$} $scaled] 0] eq [lindex [regexp -all -inline -line {^XAP3N1 .*$} $drive] 0]}

# bad input
check scale_range {[raises {units::scale_array $array 3.0}]}
check scale_word {[raises {units::scale_array $array big}]}
check array_short {[raises {units::scale_array [regsub -line {^XCN9 .*$} $array {}] 1.2}]}
check drive_short {[raises {units::scale_drive [regsub -line {^XDN9P .*$} $drive {}] 1.2}]}
check device_no_area {[raises {units::scale_device "XSP0 P0 SP0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.2 nf=1 as=0.638 pd=4.98 ps=4.98" 1.2}]}
check device_odd_area {[raises {units::scale_device "XSP0 P0 SP0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.2 nf=1 ad=0.01 as=0.638 pd=4.98 ps=4.98" 1.2}]}
check missing_file {[raises {units::read_text [file join $root spice none.spice]}]}

report
