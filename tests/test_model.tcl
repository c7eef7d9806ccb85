#!/usr/bin/env tclsh
# Known-answer tests of the model bench: block-run readers and the model's figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench model_runs.tcl]
source [file join $root tests check.tcl]

proc rows_from {amplitudes phases dbms efficiencies} {
    set rows {}
    set code 0
    foreach amplitude $amplitudes phase $phases dbm $dbms efficiency $efficiencies {
        lappend rows [list $code $amplitude $phase $dbm $efficiency]
        incr code
    }
    return $rows
}

# a model sweep: amplitude 0.1 V a code, phase from 10 down to -10, 20 log power
set amplitudes {}
set phases {}
set dbms {}
set efficiencies {}
for {set code 0} {$code < 64} {incr code} {
    set amplitude [expr {0.1 * $code}]
    lappend amplitudes $amplitude
    lappend phases [expr {10.0 - 20.0 * $code / 63.0}]
    lappend dbms [expr {$code ? 10.0 * log10($amplitude ** 2 / 100.0 / 1e-3) : -999.0}]
    lappend efficiencies [expr {0.5 * $code}]
}
set rows [rows_from $amplitudes $phases $dbms $efficiencies]

# dynamic range: code 63 over code 1, and none without code 1
check dynamic_range {[near [modelruns::dynamic_range_db $rows] [expr {20.0 * log10(63.0)}] 1e-9]}
check dynamic_range_no_code_1 {[raises {modelruns::dynamic_range_db [lreplace $rows 1 1 {1 0.0 0.0 -999.0 0.0}]}]}

# falling steps: an equal step and a fall both count
check rising_steps {[modelruns::falling_steps $rows] == 0}
set flat [lreplace $rows 20 20 [lreplace [lindex $rows 20] 1 1 1.9]]
check flat_step {[modelruns::falling_steps $flat] == 1}
set fall [lreplace $flat 40 40 [lreplace [lindex $flat 40] 1 1 3.85]]
check falling_step {[modelruns::falling_steps $fall] == 2}

# phase spread over codes 8 to 63, and across the wrap at 180 degrees in either order
check phase_spread {[near [modelruns::phase_spread_deg $rows 8 63] [expr {20.0 * 55 / 63.0}] 1e-9]}
set wrapped [lreplace $rows 63 63 [lreplace [lindex $rows 63] 2 2 -179.0]]
set wrapped [lreplace $wrapped 30 30 [lreplace [lindex $wrapped 30] 2 2 179.0]]
for {set code 8} {$code < 63} {incr code} {
    if {$code != 30} {
        set wrapped [lreplace $wrapped $code $code [lreplace [lindex $wrapped $code] 2 2 -178.0]]
    }
}
check phase_spread_wrap {[near [modelruns::phase_spread_deg $wrapped 8 63] 3.0 1e-9]}
set swapped [lreplace $wrapped 63 63 [lreplace [lindex $wrapped 63] 2 2 179.0]]
set swapped [lreplace $swapped 30 30 [lreplace [lindex $swapped 30] 2 2 -179.0]]
check phase_spread_wrap_swapped {[near [modelruns::phase_spread_deg $swapped 8 63] 3.0 1e-9]}

# back-off: 6 dB below code 63 is half its amplitude, code 31.5, so efficiency 15.75 %
check backoff {[near [modelruns::backoff_efficiency_pct $rows] 15.75 0.2]}
set low [lreplace $rows 0 end]
foreach row $rows {
    lappend low [lreplace $row 3 3 10.0]
}
check backoff_never_reached {[raises {modelruns::backoff_efficiency_pct $low}]}

# way run: steps of 1, 2, 4, 8, 16 ... 56 with known currents per cell
set pi [expr {acos(-1)}]
set f 1.6e9
set cycle [expr {1.0 / $f}]
set weights {1 2 4 8 8 8 8 8 8 8}
set codes $modelruns::steps
set times {}
set idp {}
set idn {}
set step [expr {$cycle / 128}]
for {set t 0.0} {$t <= ($modelruns::lead + $modelruns::dwell * [llength $codes] + 0.1) * $cycle} {set t [expr {$t + $step}]} {
    set number [expr {int(floor(($t / $cycle - $modelruns::lead) / $modelruns::dwell))}]
    set code [expr {$number < 0 ? 0 : [lindex $codes [expr {min($number, [llength $codes] - 1)}]]}]
    # 1 mA of fundamental and 1.5 mA mean a unit, the phase 30 degrees late
    set fundamental [expr {1e-3 * $code * cos(2 * $pi * $f * $t - $pi / 6)}]
    lappend times $t
    lappend idp [expr {0.75e-3 * $code + $fundamental}]
    lappend idn [expr {0.75e-3 * $code - $fundamental}]
}
set cells [modelruns::way_cells_from [dict create time $times i(vdp) $idp i(vdn) $idn] $f]
set good 1
foreach cell $cells weight $weights {
    lassign $cell re im dc
    if {![near $re [expr {1e-3 * $weight * cos($pi / 6)}] [expr {2e-5 * $weight}]]
        || ![near $im [expr {-1e-3 * $weight * sin($pi / 6)}] [expr {2e-5 * $weight}]]
        || ![near $dc [expr {1.5e-3 * $weight}] [expr {2e-5 * $weight}]]} {
        set good 0
        puts "cell $weight: $cell"
    }
}
check way_cells {$good && [llength $cells] == 10}

# knee: sunk current relative to its value at VDRAIN, and none at VDRAIN fails
set knee [modelruns::knee_from [dict create time {0.0 0.5 2.5} i(vdp) {0.0 -0.02 -0.04}]]
check knee_curve {[near [lindex $knee 1 1] 0.5 1e-12] && [near [lindex $knee 2 1] 1.0 1e-12] && [near [lindex $knee 2 0] 2.5 1e-12]}
check knee_no_current {[raises {modelruns::knee_from [dict create time {0.0 2.5} i(vdp) {0.0 0.0}]}]}

# drain run: mean capacitance of the two states, conductance of the off drain
set omega [expr {2 * $pi * $f}]
set log "ydp = 2.0e-03,[expr {$omega * 0.5e-12}]\nydn = 4.0e-05,[expr {$omega * 0.3e-12}]\n"
lassign [modelruns::drain_from $log $f] capacitance conductance
check drain_capacitance {[near $capacitance 0.4e-12 1e-16]}
check drain_conductance {[near $conductance 4.0e-05 1e-12]}
check drain_missing {[raises {modelruns::drain_from "ydp = 2.0e-03,1e-3\n" $f}]}
check drain_garbled {[raises {modelruns::drain_from "ydp = 2.0e-03,1e-3\nydn = nan,1e-3\n" $f}]}

# the split midpoint MIMs of way 0 that the drain run copies, without their comment
set folder [file join $root build tests model_taps]
file mkdir $folder
deck::write [file join $folder split.spice] [list \
    "XDPA0 DP0 TP0 sky130_fd_pr__cap_mim_m3_1 w=28.50 l=28.50 \$ drain half" \
    "XDPB0 TP0 M0 sky130_fd_pr__cap_mim_m3_1 w=24.66 l=24.66 m=2"]
lassign [modelruns::tap_mims [file join $folder split.spice]] upper lower
check taps_upper {$upper eq "sky130_fd_pr__cap_mim_m3_1 w=28.50 l=28.50"}
check taps_lower {$lower eq "sky130_fd_pr__cap_mim_m3_1 w=24.66 l=24.66 m=2"}
check taps_product {[llength [modelruns::tap_mims]] == 2}
deck::write [file join $folder swapped.spice] [list \
    "XDPA0 TP0 DP0 sky130_fd_pr__cap_mim_m3_1 w=28.50 l=28.50" \
    "XDPB0 TP0 M0 sky130_fd_pr__cap_mim_m3_1 w=24.66 l=24.66 m=2"]
check taps_swapped {[raises {modelruns::tap_mims [file join $folder swapped.spice]}]}
deck::write [file join $folder unsplit.spice] [list "XDPM0 DP0 M0 sky130_fd_pr__cap_mim_m3_1 w=22.04 l=22.04"]
check taps_unsplit {[raises {modelruns::tap_mims [file join $folder unsplit.spice]}]}

# combiner run: each way's active impedance is the sum over driven ways, with
# the sign turned because the source sinks from DP
set log ""
foreach way {0 1 2 3} {
    append log "way $way\n"
    foreach other {0 1 2 3} {
        set value [expr {$other == $way ? -100.0 : -10.0 * ($other + 1)}]
        append log "v(dp$other)-v(dn$other) = $value,[expr {$way == 3 ? -1.0 : 0.0}]\n"
    }
    append log "v(rfout) = [expr {-20.0 - $way}],5.0\n"
}
lassign [modelruns::combiner_from $log] zway tway
check combiner_way0 {[near [lindex $zway 0 0] [expr {100.0 + 3 * 10.0}] 1e-9] && [near [lindex $zway 0 1] 1.0 1e-9]}
check combiner_way3 {[near [lindex $zway 3 0] [expr {100.0 + 3 * 40.0}] 1e-9]}
check combiner_transfer {[near [lindex $tway 2 0] -22.0 1e-9] && [near [lindex $tway 2 1] 5.0 1e-9]}
check combiner_missing_way {[raises {modelruns::combiner_from [string range $log 0 [string first "way 3" $log]-1]}]}

# model output: 64 codes in order, or a failure
set output ""
for {set code 0} {$code < 64} {incr code} {
    append output "code $code 1.0e-01 -5.0 1.0 2.0 30.0 0.5\n"
}
check sweep_rows {[llength [modelruns::sweep_from $output]] == 64}
check sweep_short {[raises {modelruns::sweep_from [string range $output 0 [string last "code 63" $output]-1]}]}
check sweep_garbled {[raises {modelruns::sweep_from [string map {"code 5 1.0e-01" "code 5 nan"} $output]}]}

# way settling: a step still rising by 1% a cycle shows, a settled run shows none
check way_settled {[near [modelruns::way_settling_pct [dict create time $times i(vdp) $idp i(vdn) $idn] $f] 0.0 1e-3]}
# (iDP drifting by 1% a cycle moves (iDP - iDN)/2 by half that, largest at the first step)
set drifting {}
foreach t $times value $idp {
    lappend drifting [expr {$value * (1.0 + 0.01 * $t / $cycle)}]
}
set drift [modelruns::way_settling_pct [dict create time $times i(vdp) $drifting i(vdn) $idn] $f]
check way_drifting {[near $drift [expr {0.5 / (1.0 + 0.01 * 6.75)}] 0.03]}
check way_settling_missing {[raises {modelruns::way_settling_pct [dict create time $times i(vdp) $idp] $f}]}

# smallest step: a linear ramp's smallest rise is its last, a flat step gives 0 dB
check smallest_step {[near [modelruns::smallest_step_db $rows] [expr {20.0 * log10(63.0 / 62.0)}] 1e-9]}
check smallest_step_flat {[near [modelruns::smallest_step_db $flat] 0.0 1e-9]}
check smallest_step_no_output {[raises {modelruns::smallest_step_db [lreplace $rows 5 5 {5 0.0 0.0 -999.0 0.0}]}]}

# unary boundaries, model against chip, from record sections in either order
set record [file join $root tests cases model_boundaries.txt]
set model [modelruns::record_amplitudes $record ff_cold 1.2e9]
set chip [modelruns::record_amplitudes $record ff_cold 2.0e9]
check record_codes {[llength $model] == 64 && [near [lindex $model 8] 0.8 1e-9] && [near [lindex $chip 8] 0.9 1e-9]}
set boundaries [modelruns::boundary_steps $model $chip]
check boundary_codes {[lsort -integer [lmap row $boundaries {lindex $row 0}]] eq {8 16 24 32 40 48 56}}
check boundary_model {[near [lindex $boundaries 0 1] [expr {20.0 * log10(0.8 / 0.7)}] 1e-9]}
check boundary_chip {[near [lindex $boundaries 0 2] [expr {20.0 * log10(0.9 / 0.7)}] 1e-9]}
set swapped [modelruns::boundary_steps $chip $model]
check boundary_swapped {[near [lindex $swapped 0 1] [lindex $boundaries 0 2] 1e-12] && [near [lindex $swapped 0 2] [lindex $boundaries 0 1] 1e-12]}
check record_missing_section {[raises {modelruns::record_amplitudes $record tt 1.2e9}]}
check record_short {[raises {modelruns::record_amplitudes [file join $root tests cases model_boundaries_short.txt] ff_cold 1.2e9}]}
check record_garbled {[raises {modelruns::record_amplitudes [file join $root tests cases model_boundaries_garbled.txt] ff_cold 1.2e9}]}
check record_no_file {[raises {modelruns::record_amplitudes [file join $root tests cases no_such_record.txt] ff_cold 1.2e9}]}

report
