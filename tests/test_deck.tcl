#!/usr/bin/env tclsh
# Deck set-up: which leaf cells a sign-off netlist already gives

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench deck.tcl]
source [file join $root tests check.tcl]

set scratch [file join $root build tests deck]
file mkdir $scratch
set netlist [file join $scratch given.spice]
deck::write $netlist {
    "* extracted"
    ".SUBCKT hustel_detector DP DN VDB NB DISCH HOLD VDD VSS"
    ".ends"
    "  .subckt hustel_array SP0 VSS"
    ".ends"
}
set given [deck::defined_cells $netlist]
check both_cells_found {[lsort $given] eq {hustel_array hustel_detector}}
set includes [deck::leaf_includes $given]
check six_leaves_left {[llength $includes] == 6}
check detector_not_included {[lsearch -glob $includes *hustel_detector.spice] < 0}
check combiner_included {[lsearch -glob $includes *hustel_combiner.spice] >= 0}
check all_leaves_without_netlist {[llength [deck::leaf_includes]] == 8}
check missing_netlist_fails {[raises {deck::defined_cells [file join $scratch none.spice]}]}

report
