#!/usr/bin/env tclsh
# Record readers of the datasheet plots, without gnuplot

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plots plots.tcl]
source [file join $root tests check.tcl]
set cases [file join $root tests cases]

# band table read back exactly, by rising frequency
set band [plots::read_band [plots::read_record [file join $cases plots_band.txt]] {tt ss_hot ff_cold}]
check band_corners {[dict keys $band] eq {tt ss_hot ff_cold}}
check band_sorted {[lmap row [dict get $band tt] {lindex $row 1}] eq {1200e6 2000e6}}
check band_row {[lindex [dict get $band tt] 1] eq {tt 2000e6 19.1100 30.100 3.510 4.6900 0.3500 -50.00 -20.00}}
check band_other_order {[lindex [dict get $band ss_hot] 0] eq {ss_hot 1200e6 18.0000 33.000 2.000 3.9000 0.7000 -50.00 -20.00}}
check band_missing_corner {[raises {plots::read_band [plots::read_record [file join $cases plots_band.txt]] {tt ss_cold}}]}
check band_garbled {[raises {plots::read_band [plots::read_record [file join $cases plots_band_garbled.txt]] {tt}}]}
check band_no_column_line {[raises {plots::read_band [lrange [plots::read_record [file join $cases plots_band.txt]] 2 end] {tt}}]}
check record_missing {[raises {plots::read_record [file join $cases plots_nothing.txt]}]}
check band_data_missing {[raises {plots::band_data [file join $cases plots_nothing] [file join $cases plots_nothing]}]}

# sections of an every-code record
set codes_lines [plots::read_record [file join $cases plots_codes.txt]]
set codes [plots::read_sections $codes_lines {code amplitude_v output_dbm phase_deg}]
check sections_found {[dict keys $codes] eq {{ff_cold 1.2} {ff_cold 2.0}}}
check section_row {[lindex [plots::section $codes ff_cold 2.0] 2] eq {2 0.18000 -4.895 -170.00}}
check section_missing {[raises {plots::section $codes tt 1.6}]}
check section_columns_differ {[raises {plots::read_sections $codes_lines {code amplitude_v output_dbm phase_deg drain_eff_pct}}]}
check section_twice {[raises {plots::read_sections [concat $codes_lines $codes_lines] {code amplitude_v output_dbm phase_deg}}]}
check section_garbled {[raises {plots::read_sections [plots::read_record [file join $cases plots_codes_garbled.txt]] {code amplitude_v output_dbm phase_deg}}]}
check section_none {[raises {plots::read_sections [plots::read_record [file join $cases plots_band.txt]] {code amplitude_v output_dbm phase_deg}}]}

# every code from 0, in order
set rows [plots::section $codes ff_cold 1.2]
check every_code {[llength [plots::every_code $rows 3]] == 4}
check every_code_short {[raises {plots::every_code $rows 63}]}
check every_code_swapped {[raises {plots::every_code [list [lindex $rows 0] [lindex $rows 2] [lindex $rows 1] [lindex $rows 3]] 3}]}

# phase from the last code, wrapped, in both directions
set phases [plots::relative_phase [plots::section $codes ff_cold 2.0]]
check phase_skips_code_0 {[lindex $phases 0 0] == 1 && [llength $phases] == 3}
check phase_positive {[near [lindex $phases 0 1] 14.09 1e-9]}
check phase_wrapped {[near [lindex $phases 1 1] 26.03 1e-9]}
check phase_last {[near [lindex $phases 2 1] 0.0 1e-9]}
check phase_negative {[near [lindex [plots::relative_phase {{0 0 0 0} {1 0 0 -170.0} {2 0 0 170.0}}] 0 1] 20.0 1e-9]}
check phase_sign {[near [lindex [plots::relative_phase {{0 0 0 0} {1 0 0 10.0} {2 0 0 30.0}}] 0 1] -20.0 1e-9]}

# detector law, gain and error table
set law_lines [plots::read_record [file join $cases plots_law.txt]]
lassign [plots::read_law $law_lines] law gain runs errors
check law_rows {$law eq {{a0400 0.4000 0.15000} {c30 1.0000 0.45000} {a2000 2.0000 0.95000}}}
check law_gain {$gain == 1.0}
check law_runs {$runs eq {tt_m40 tt_27 ff_cold}}
check law_errors {[lindex $errors 1] eq {c30 1.0000 +6.021 +0.000 -6.021}}
check law_no_gain {[raises {plots::read_law [lsearch -all -inline -not -glob $law_lines {# One gain*}]}]}
check law_points_differ {[raises {plots::read_law [lreplace $law_lines 12 12 {c30           1.1000     +6.021     +0.000     -6.021}]}]}
check law_falls {[raises {plots::read_law [lreplace $law_lines 4 4 {c30        1.0000       0.10000}]}]}
check law_garbled {[raises {plots::read_law [lreplace $law_lines 13 13 {a2000         2.0000     +6.021     +0.000}]}]}

# readings recovered from the errors: 6.021 dB is twice the swing
check difference_none {[near [plots::difference $law 1.0 1.0 0.0] 0.45 1e-9]}
check difference_double {[near [plots::difference $law 1.0 1.0 6.021] 0.95 1e-4]}
check difference_half {[near [plots::difference $law 1.0 1.0 -6.021] 0.20 1e-4]}
check difference_above_law {[near [plots::difference $law 1.0 2.0 6.021] 1.95 1e-4]}
check difference_below_law {[near [plots::difference $law 1.0 0.4 -6.021] 0.05 1e-4]}
check difference_gain {[near [plots::difference $law 2.0 2.0 0.0] 0.45 1e-9]}
check run_title_cold {[plots::run_title tt_m40] eq "tt, -40 C"}
check run_title_hot {[plots::run_title tt_85] eq "tt, 85 C"}
check run_title_corner {[plots::run_title ff_cold] eq "ff_cold"}

# committed records
set committed [plots::read_sections [plots::read_record [file join $root doc sweeps codes.txt]] {code amplitude_v output_dbm phase_deg}]
check codes_record {[llength [plots::every_code [plots::section $committed ff_cold 1.2] 63]] == 64
    && [llength [plots::every_code [plots::section $committed ff_cold 2.0] 63]] == 64}
check law_record {[llength [lindex [plots::read_law [plots::read_record [file join $root doc sweeps detector_law.txt]]] 2]] == 5}

# picture header
set folder [file join $root build tests plots]
file mkdir $folder
set picture [file join $folder header.png]
set handle [open $picture wb]
puts -nonewline $handle [binary format a8Ia4II "\x89PNG\r\n\x1a\n" 13 IHDR 640 420]
close $handle
check png_size {[plots::png_size $picture 1000] eq {640 420}}
check png_too_large {[raises {plots::png_size $picture 10}]}
check png_missing {[raises {plots::png_size [file join $folder none.png] 1000]}]}
check png_not_png {[raises {plots::png_size [file join $cases plots_band.txt] 1000]}]}

report
