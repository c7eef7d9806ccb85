#!/usr/bin/env tclsh
# Strap record: cell weights from the DC runs, on synthetic logs with known answers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench straps.tcl]
source [file join $root tests check.tcl]

proc log_of {name} {
    global root
    set handle [open [file join $root tests cases straps_$name.log] r]
    set text [read $handle]
    close $handle
    return $text
}

# 0.8 mA a unit, cell P9 5% low, source rise 1 mV per index step and drain drop 2 mV
set drawn [cells_of [log_of drawn] 2.625]
set ideal [cells_of [log_of ideal] 2.625]
set table [weights $drawn $ideal]
check side_current {[near [dict get $table side] [expr {0.8 * (55 + 8 * 0.95)}] 1e-6]}
check worst_is_p9 {[lindex [dict get $table worst] 0] eq "P9"}
check worst_weight {[near [lindex [dict get $table worst] 1] -5.0 1e-6]}
check spread_of_p9 {[near [lindex [dict get $table P9] 5] [expr {100.0 * (0.95 * 63 / (55 + 7.6) - 1)}] 1e-6]}
check spread_of_p3 {[near [lindex [dict get $table P3] 5] [expr {100.0 * (63 / 62.6 - 1)}] 1e-6]}
check largest_rise {[near [dict get $table rise] 10.0 1e-6]}
check largest_drop {[near [dict get $table drop] 20.0 1e-6]}
check p0_units {[lindex [dict get $table P0] 0] == 1}

# the worst cell found with the runs swapped, so the low cell is the reference
set table [weights $ideal $drawn]
check worst_either_order {[lindex [dict get $table worst] 0] eq "P9" && [near [lindex [dict get $table worst] 1] [expr {100.0 / 0.95 - 100.0}] 1e-6]}

check cut_short_fails {[raises {cells_of [log_of cut_short] 2.625}]}
check empty_log_fails {[raises {cells_of "" 2.625}]}
check cell_names {[cell_of SP5.t0] eq {P 5} && [cell_of N8.t12] eq {N 8} && [cell_of SN0] eq {N 0} && [cell_of VSS.t3] eq {}}
set emWorst 0.0
set emItem {}
em_line "via1, mA per cut" 0.58 0.29
check em_ratio {[near $emWorst 2.0 1e-9]}
report
