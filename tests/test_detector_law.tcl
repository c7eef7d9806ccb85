#!/usr/bin/env tclsh
# Known-answer tests of the detector law sweep's figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sweep_detector_law.tcl]
source [file join $root tests check.tcl]

# point labels
check amplitude_code16 {[near [detector_law::amplitude c16] [expr {2.1 * 16 / 63.0}] 1e-12]}
check amplitude_code63 {[near [detector_law::amplitude c63] 2.1 1e-12]}
check amplitude_millivolts {[near [detector_law::amplitude a2700] 2.7 1e-12]}
check amplitude_leading_zero {[near [detector_law::amplitude a0350] 0.35 1e-12]}
check amplitude_short_label {[raises {detector_law::amplitude a27}]}
check amplitude_garbled_label {[raises {detector_law::amplitude x16}]}

# log lines
set log "Circuit: * detector_law\nway_mv_c16 = 612.5\ndiff_mv_c16 = 203.9\ntone                =  7.56e-09\ngate_peak_v = 1.82"
set parsed [detector_law::figures $log]
check figures_read {[dict size $parsed] == 3 && [near [dict get $parsed diff_mv_c16] 203.9 1e-9]}
check figures_skip_meas {![dict exists $parsed tone]}
check figures_twice {[raises {detector_law::figures "diff_mv_c16 = 1\ndiff_mv_c16 = 2"}]}
check figures_garbled {[raises {detector_law::figures "diff_mv_c16 = 1.2.3"}]}

# a made-up law: difference = 0.5 * amplitude - 0.05
proc made_up {scale} {
    set figures [dict create]
    foreach label {a2700 c16 c40 a0350} {
        set amplitude [expr {$scale * [detector_law::amplitude $label]}]
        dict set figures diff_mv_$label [expr {1000.0 * (0.5 * $amplitude - 0.05)}]
    }
    return $figures
}
set reference [detector_law::points [made_up 1.0]]
check points_sorted {[lsort -real [lmap point $reference {lindex $point 1}]] eq [lmap point $reference {lindex $point 1}]}
check points_first {[lindex $reference 0 0] eq "a0350" && [near [lindex $reference 0 2] 0.125 1e-12]}
check points_too_few {[raises {detector_law::points [dict create diff_mv_c16 100]}]}
set law [detector_law::law $reference]
set gain [detector_law::gain $law $reference c40]
check gain_at_reference {[near $gain 1.0 1e-9]}
check gain_missing_point {[raises {detector_law::gain $law $reference c48}]}

# readings as if every drain were 10% larger read 0.828 dB high, twice as large 6.02 dB
set high [detector_law::errors $law $gain [detector_law::points [made_up 1.1]]]
check error_ten_percent {[near [lindex $high 1 2] [expr {20 * log10(1.1)}] 1e-6]}
set double [detector_law::errors $law $gain [detector_law::points [made_up 2.0]]]
check error_factor_two {[near [lindex $double 2 2] 6.0206 1e-3]}
set low [detector_law::errors $law $gain [detector_law::points [made_up 0.9]]]
check error_sign {[lindex $low 1 2] < 0}
check error_no_swing {[raises {detector_law::errors $law $gain {{c16 0.0 0.2}}}]}

# worst from a lower amplitude up, in both orders
set errors {{a0350 0.35 -0.9} {c16 0.533 0.3} {c40 1.333 -0.4}}
check worst_skips_low {[lindex [detector_law::worst $errors 0.45] 0] eq "c40"}
check worst_reversed {[lindex [detector_law::worst [lreverse $errors] 0.45] 0] eq "c40"}
check worst_positive {[lindex [detector_law::worst {{c16 0.533 0.5} {c40 1.333 -0.4}} 0.45] 0] eq "c16"}
check worst_all {[near [lindex [detector_law::worst $errors 0.3] 2] -0.9 1e-12]}
check worst_nothing {[raises {detector_law::worst $errors 3.0}]}

report
