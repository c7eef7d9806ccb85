#!/usr/bin/env tclsh
# Known-answer tests of the bench measurements

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure.tcl]

source [file join $root tests check.tcl]

# uneven time steps, as ngspice writes them
proc sampled {frequency cycles expression} {
    set times {}
    set values {}
    set t 0.0
    set end [expr {$cycles / $frequency}]
    set i 0
    while {$t <= $end} {
        lappend times $t
        lappend values [expr $expression]
        set t [expr {$t + (0.6 + 0.8 * (($i * 7919) % 13) / 13.0) / ($frequency * 200.0)}]
        incr i
    }
    return [list $times $values]
}

set pi [expr {acos(-1)}]
set f 1.6e9
set t0 [expr {30.0 / $f}]
set t1 [expr {40.0 / $f}]

# phasor of a known sine: amplitude and sign of the phase
lassign [sampled $f 41 {2.0 * cos(2*$::pi*$::f*$t + $::pi/6)}] times values
set p [measure::phasor $times $values $f $t0 $t1]
check phasor_amplitude {[near [measure::magnitude $p] 2.0 0.002]}
check phasor_phase {[near [expr {atan2([lindex $p 1], [lindex $p 0]) * 180 / $pi}] 30.0 0.3]}
lassign [sampled $f 41 {2.0 * cos(2*$::pi*$::f*$t - $::pi/6)}] times values
set p [measure::phasor $times $values $f $t0 $t1]
check phasor_negative_phase {[near [expr {atan2([lindex $p 1], [lindex $p 0]) * 180 / $pi}] -30.0 0.3]}

# second harmonic picked out beside a large fundamental and DC
lassign [sampled $f 41 {2.5 + 2.0 * cos(2*$::pi*$::f*$t) + 0.3 * sin(4*$::pi*$::f*$t)}] times values
check second_harmonic {[near [measure::magnitude [measure::phasor $times $values $f $t0 $t1 2]] 0.3 0.001]}
check fundamental_beside_dc {[near [measure::magnitude [measure::phasor $times $values $f $t0 $t1]] 2.0 0.002]}
check mean_of_offset_sine {[near [measure::mean $times $values $t0 $t1] 2.5 0.001]}
lassign [sampled $f 41 {1.0 + 0.5 * cos(2*$::pi*$::f*$t)}] times values
check peak_of_offset_sine {[near [measure::peak $times $values $t0 $t1] 1.5 0.001]}

# envelope delay: amplitude stepped 0.7 ns after tstep, down and up
set tstep [expr {20.0 / $f}]
lassign [sampled $f 41 {($t < $::tstep + 0.7e-9 ? 2.0 : 0.4) * cos(2*$::pi*$::f*$t)}] times values
lassign [measure::envelope_delay $times $values $f $tstep 10e-9] half most
check envelope_falling_half {[near $half 0.7e-9 0.03e-9]}
check envelope_falling_most {$most > $half && $most < 0.7e-9 + 0.5 / $f}
lassign [sampled $f 41 {($t < $::tstep + 1.4e-9 ? 0.4 : 2.0) * cos(2*$::pi*$::f*$t)}] times values
check envelope_rising_half {[near [lindex [measure::envelope_delay $times $values $f $tstep 10e-9] 0] 1.4e-9 0.03e-9]}
lassign [sampled $f 41 {2.0 * cos(2*$::pi*$::f*$t)}] times values
check envelope_no_step {[raises {measure::envelope_delay $times $values $f $tstep 10e-9}]}
check envelope_past_waveform {[raises {measure::envelope_delay $times $values $f $tstep 20e-9}]}

# harmonics in dBc: 0.1 of the fundamental is -20 dBc, 0.5 is -6.02 dBc
lassign [sampled $f 41 {2.0 * cos(2*$::pi*$::f*$t) + 0.2 * cos(4*$::pi*$::f*$t) + 1.0 * sin(6*$::pi*$::f*$t)}] times values
check harmonic_second_dbc {[near [measure::harmonic_dbc $times $values $f $t0 $t1 2] -20.0 0.05]}
check harmonic_third_dbc {[near [measure::harmonic_dbc $times $values $f $t0 $t1 3] -6.02 0.05]}
lassign [sampled $f 41 {0.0 * $t}] times flat
check harmonic_no_fundamental {[raises {measure::harmonic_dbc $times $flat $f $t0 $t1 2}]}

# Crest parts: one way peaks at 2.5 + 2.0 + 0.3 + 0.2 + 0.1, with every
# harmonic in phase at the crest, the other way at 2.5 + 1.5. The differential
# third is 0.3 and the common-mode second 0.2, fourth 0.1.
proc crest_pair {a third second fourth} {
    global f
    set dp {}
    set dn {}
    lassign [sampled $f 41 {$t}] times
    foreach t $times {
        set w [expr {2*$::pi*$f*$t}]
        set difference [expr {$a*cos($w) + $third*cos(3*$w)}]
        set common [expr {$second*cos(2*$w) + $fourth*cos(4*$w)}]
        lappend dp [expr {2.5 - $difference + $common}]
        lappend dn [expr {2.5 + $difference + $common}]
    }
    return [list $times [list $dp $dn]]
}
lassign [crest_pair 2.0 0.3 0.2 0.1] times high
lassign [crest_pair 1.5 0.0 0.0 0.0] times low
foreach order {forward backward} pairs [list [list $low $high] [list $high $low]] way {1 0} {
    set parts [measure::crest_parts $times $pairs $f $t0 $t1]
    check crest_way_$order {[dict get $parts way] == $way}
    check crest_peak_$order {[near [dict get $parts peak] [expr {2.5 + 2.0 + 0.3 + 0.2 + 0.1}] 0.01]}
    check crest_mean_$order {[near [dict get $parts mean] 2.5 0.002]}
    check crest_fundamental_$order {[near [dict get $parts h1] 2.0 0.002]}
    check crest_third_$order {[near [dict get $parts dm3] 0.3 0.002]}
    check crest_second_$order {[near [dict get $parts cm2] 0.2 0.002]}
    check crest_fourth_$order {[near [dict get $parts cm4] 0.1 0.002]}
}
check crest_no_drains {[raises {measure::crest_parts $times {} $f $t0 $t1}]}
check crest_single_drain {[raises {measure::crest_parts $times [list [list [lindex $high 0]]] $f $t0 $t1}]}

# balance: one way 6% high, in either order
check balance_last {[near [measure::balance_pct {{1 0} {1 0} {1 0} {1.06 0}}] [expr {100*0.045/1.015}] 0.01]}
check balance_first {[near [measure::balance_pct {{1.06 0} {1 0} {1 0} {1 0}}] [expr {100*0.045/1.015}] 0.01]}
check balance_phase {[near [measure::balance_pct {{1 0} {1 0} {1 0} {0 1}}] [expr {100*hypot(0.75,0.75)/hypot(0.75,0.25)}] 0.01]}
check balance_equal {[near [measure::balance_pct {{0.5 0.5} {0.5 0.5}}] 0.0 1e-9]}
check balance_zero_mean {[raises {measure::balance_pct {{1 0} {-1 0}}}]}

# power
check dbm_one_volt {[near [measure::dbm 1.0 50.0] 10.0 1e-9]}
check dbm_no_signal {[raises {measure::dbm 0.0 50.0}]}

# bad input
set scratch [file join [pwd] build tests measure]
file mkdir $scratch
check missing_file {[raises {measure::read_table [file join $scratch none.dat]}]}
set handle [open [file join $scratch garbled.dat] w]
puts $handle "time v(a)\n0 1\n1e-9 x\n2e-9 3"
close $handle
check garbled_value {[raises {measure::read_table [file join $scratch garbled.dat]}]}
set handle [open [file join $scratch short.dat] w]
puts $handle "time v(a) v(b)\n0 1 2\n1e-9 3"
close $handle
check short_line {[raises {measure::read_table [file join $scratch short.dat]}]}
check window_not_covered {[raises {measure::window {0 1e-9} {0 1} 0 2e-9}]}
check missing_vector {[raises {measure::column [dict create time {0}] v(x)}]}

# code bus: code 40 is lines 3 and 5 high, read at half the supply
set bus [dict create time {0 1e-9 2e-9}]
foreach bit {0 1 2 3 4 5} {
    set level [expr {(40 >> $bit) & 1 ? 1.7 : 0.1}]
    dict set bus v(xdut.code$bit) [list $level $level $level]
}
check code_seen_40 {[measure::code_seen $bus 0 2e-9 1.8] == 40}
check code_seen_low_supply {[measure::code_seen $bus 0 2e-9 3.6] == 0}
dict unset bus v(xdut.code5)
check code_seen_missing_line {[raises {measure::code_seen $bus 0 2e-9 1.8}]}

# band figures from a made-up run: 2.5 V at the output, 80 mA from VDRAIN,
# way 3 swinging 10% wider and way 1 carrying 0.2 V of common mode at 2f
proc write_band {folder {corrupt 0}} {
    global f pi
    set handle [open [file join $folder band.dat] w]
    set names {v(rfout) i(vvdd) i(vvdrain)}
    foreach way {0 1 2 3} {
        lappend names v(xdut.xpa.dp$way) v(xdut.xpa.dn$way)
    }
    lappend names v(xdut.xpa.xway0.xarray.p0) v(xdut.xpa.tp0)
    puts $handle "time $names"
    set t [expr {29.0 / $f}]
    set end [expr {40.5 / $f}]
    while {$t <= $end} {
        set w [expr {2*$pi*$f*$t}]
        set row [list $t [expr {2.5*cos($w)}] -0.01 -0.08]
        foreach way {0 1 2 3} {
            set a [expr {$way == 3 ? 2.2 : 2.0}]
            set common [expr {$way == 1 ? 0.2*cos(2*$w) : 0.0}]
            lappend row [expr {2.5 + $a*cos($w) + $common}] [expr {2.5 - $a*cos($w) + $common}]
        }
        lappend row [expr {1.2 + 0.2*cos($w)}] [expr {0.9 + 0.6*cos($w)}]
        if {$corrupt && $t > 35.0 / $f} {
            lset row 1 nan?
        }
        puts $handle $row
        set t [expr {$t + 1.0 / ($f * 160.0)}]
    }
    close $handle
    set handle [open [file join $folder band.par] w]
    puts $handle "fcarrier $f\nvdd 1.8\nvdrain 2.5"
    close $handle
}
proc band_figures {folder} {
    global root
    set output [exec tclsh [file join $root bench band_post.tcl] $folder]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
set good [file join $scratch band_good]
file mkdir $good
write_band $good
set figures [band_figures $good]
check band_pout {[near [dict get $figures pout_dbm] [expr {10*log10(1000*2.5*2.5/100)}] 0.01]}
check band_efficiency {[near [dict get $figures drain_eff_pct] [expr {100*62.5/200.0}] 0.1]}
check band_supply {[near [dict get $figures supply_mw] [expr {200.0 + 18.0}] 0.1]}
check band_drain_peak {[near [dict get $figures drain_peak_v] 4.7 0.01]}
check band_switch_peak {[near [dict get $figures switch_peak_v] 1.4 0.01]}
check band_balance {[near [dict get $figures balance_pct] [expr {100*(4.4-4.1)/4.1}] 0.05]}
check band_common_mode_2f {[near [dict get $figures cm_2f_v] 0.2 0.002]}
check band_common_mode_peak {[near [dict get $figures cm_peak_v] 0.2 0.002]}
check band_drain_trough {[near [dict get $figures drain_trough_v] 0.3 0.01]}
check band_gate_peak {[near [dict get $figures gate_peak_v] 1.5 0.01]}
check band_way1_amplitude {[near [dict get $figures way1_amplitude_v] 4.0 0.01]}
# ways 1 and 3 both peak at 4.7 V, each with its own fundamental
check band_crest_fundamental {[near [dict get $figures drain_h1_v] [expr {[dict get $figures drain_peak_way] == 3 ? 2.2 : 2.0}] 0.01]}
check band_crest_mean {[near [dict get $figures drain_mean_v] 2.5 0.01]}
check band_crest_third {[near [dict get $figures dm_3f_v] 0.0 0.002]}
check band_common_mode_4f {[near [dict get $figures cm_4f_v] 0.0 0.002]}
check band_rfout_h2 {[dict get $figures rfout_h2_dbc] < -60.0}
check band_way3_amplitude {[near [dict get $figures way3_amplitude_v] 4.4 0.01]}
set bad [file join $scratch band_bad]
file mkdir $bad
write_band $bad 1
check band_garbled_fails {[raises {exec tclsh [file join $root bench band_post.tcl] $bad}]}
set empty [file join $scratch band_empty]
file mkdir $empty
check band_missing_fails {[raises {exec tclsh [file join $root bench band_post.tcl] $empty}]}

report
