#!/usr/bin/env tclsh
# Figures of the band bench from its waveform file, cycles 30 to 40

source [file join [file dirname [info script]] measure.tcl]

set rundir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [lindex $argv 0]}]
if {$rundir eq {}} {
    puts stderr "band_post: no run folder"
    exit 1
}

if {[catch {
    set table [measure::read_table [file join $rundir band.dat]]
    set parameters [measure::read_parameters [file join $rundir band.par]]
    set frequency [dict get $parameters fcarrier]
    set vdd [dict get $parameters vdd]
    set vdrain [dict get $parameters vdrain]
    set t0 [expr {30.0 / $frequency}]
    set t1 [expr {40.0 / $frequency}]
    set times [measure::column $table time]

    # output and supplies
    set output [measure::phasor $times [measure::column $table v(rfout)] $frequency $t0 $t1]
    set pout_dbm [measure::dbm [measure::magnitude $output] 50.0]
    set pout_mw [expr {pow(10.0, $pout_dbm / 10.0)}]
    set drain_mw [expr {-1000.0 * $vdrain * [measure::mean $times [measure::column $table i(vvdrain)] $t0 $t1]}]
    set logic_mw [expr {-1000.0 * $vdd * [measure::mean $times [measure::column $table i(vvdd)] $t0 $t1]}]
    if {$drain_mw <= 0.0} {
        error "drain supply delivers no power"
    }

    # drains of every way
    set phasors {}
    set drain_peak 0.0
    set drain_trough $vdrain
    set cm_peak -$vdrain
    set cm_2f 0.0
    set cm_4f 0.0
    foreach way {0 1 2 3} {
        set dp [measure::column $table v(xdut.xpa.dp$way)]
        set dn [measure::column $table v(xdut.xpa.dn$way)]
        lappend phasors [measure::phasor $times [measure::difference $dp $dn] $frequency $t0 $t1]
        set drain_peak [expr {max($drain_peak, [measure::peak $times $dp $t0 $t1], [measure::peak $times $dn $t0 $t1])}]
        set drain_trough [expr {min($drain_trough, [measure::trough $times $dp $t0 $t1], [measure::trough $times $dn $t0 $t1])}]
        set average [measure::average $dp $dn]
        set cm_peak [expr {max($cm_peak, [measure::peak $times $average $t0 $t1] - $vdrain)}]
        set cm_2f [expr {max($cm_2f, [measure::magnitude [measure::phasor $times $average $frequency $t0 $t1 2]])}]
        set cm_4f [expr {max($cm_4f, [measure::magnitude [measure::phasor $times $average $frequency $t0 $t1 4]])}]
    }

    # crest of the drain that peaks, and harmonics at the output
    set pairs {}
    foreach way {0 1 2 3} {
        lappend pairs [list [measure::column $table v(xdut.xpa.dp$way)] [measure::column $table v(xdut.xpa.dn$way)]]
    }
    set crest [measure::crest_parts $times $pairs $frequency $t0 $t1]
    set rfout [measure::column $table v(rfout)]
    set rfout_h2 [measure::harmonic_dbc $times $rfout $frequency $t0 $t1 2]
    set rfout_h3 [measure::harmonic_dbc $times $rfout $frequency $t0 $t1 3]

    # follower gates of the detectors, on the tap junctions of ways 0 and 3
    set gate_peak 0.0
    foreach name [dict keys $table] {
        if {[regexp {^v\(xdut\.xpa\.t[pn]\d\)$} $name]} {
            set gate_peak [expr {max($gate_peak, [measure::peak $times [dict get $table $name] $t0 $t1])}]
        }
    }
    if {$gate_peak == 0.0} {
        error "waveform has no detector tap"
    }

    # thin-oxide switch drains
    set switch_peak 0.0
    foreach name [dict keys $table] {
        if {[string match *xarray.* $name]} {
            set switch_peak [expr {max($switch_peak, [measure::peak $times [dict get $table $name] $t0 $t1])}]
        }
    }
    if {$switch_peak == 0.0} {
        error "waveform has no switch drain"
    }
} message]} {
    puts stderr "band_post: $message"
    exit 1
}

puts [format "pout_dbm = %.4f" $pout_dbm]
puts [format "drain_eff_pct = %.3f" [expr {100.0 * $pout_mw / $drain_mw}]]
puts [format "supply_mw = %.3f" [expr {$drain_mw + $logic_mw}]]
puts [format "vdd_mw = %.3f" $logic_mw]
puts [format "drain_peak_v = %.4f" $drain_peak]
puts [format "drain_trough_v = %.4f" $drain_trough]
puts [format "cm_peak_v = %.4f" $cm_peak]
puts [format "gate_peak_v = %.4f" $gate_peak]
puts [format "switch_peak_v = %.4f" $switch_peak]
puts [format "balance_pct = %.3f" [measure::balance_pct $phasors]]
puts [format "cm_2f_v = %.4f" $cm_2f]
puts [format "cm_4f_v = %.4f" $cm_4f]
puts [format "drain_peak_way = %d" [dict get $crest way]]
puts [format "drain_mean_v = %.4f" [dict get $crest mean]]
puts [format "drain_h1_v = %.4f" [dict get $crest h1]]
puts [format "dm_3f_v = %.4f" [dict get $crest dm3]]
puts [format "crest_cm_2f_v = %.4f" [dict get $crest cm2]]
puts [format "crest_cm_4f_v = %.4f" [dict get $crest cm4]]
puts [format "rfout_h2_dbc = %.2f" $rfout_h2]
puts [format "rfout_h3_dbc = %.2f" $rfout_h3]
foreach way {0 1 2 3} phasor $phasors {
    puts [format "way%d_amplitude_v = %.4f" $way [measure::magnitude $phasor]]
}
