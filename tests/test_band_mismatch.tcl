#!/usr/bin/env tclsh
# Tests of the band balance record with mismatch

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sweep_band_mismatch.tcl]
source [file join $root tests check.tcl]

set cases [file join $root tests cases band_mismatch]

# known figures, and the worst sample in either order
set values [bandmm::balances [list [file join $cases nominal] [file join $cases sample_1] [file join $cases sample_2]]]
check balances {$values eq {6.566 7.492 5.361}}
check row_worst {[bandmm::row 1.4e9 $values] eq "1.4  6.566  7.492  5.361  7.492"}
check row_worst_swapped {[lindex [bandmm::row 1.4e9 {6.566 5.361 7.492}] end] eq "7.492"}
check row_nominal_not_worst {[lindex [bandmm::row 1.4e9 {9.0 5.361 7.492}] end] eq "7.492"}
check row_no_sample {[raises {bandmm::row 1.4e9 {6.566}}]}

# folder names as sign-off writes them
check folder_nominal {[bandmm::folder_name ss_hot 1.4e9 0] eq "ss_hot_fcarrier_1400000000.0"}
check folder_sample {[bandmm::folder_name ss_hot 2.0e9 3] eq "ss_hot_fcarrier_2000000000.0_sample_3"}

# missing and garbled runs fail
check missing_run {[raises {bandmm::balances [list [file join $cases nominal] [file join $cases no_such_run]]}]}
check garbled_run {[raises {bandmm::balances [list [file join $cases garbled]]}]}
check no_balance {[raises {bandmm::balances [list [file join $cases no_balance]]}]}

report
