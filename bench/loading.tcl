#!/usr/bin/env tclsh
# loading: output power at 1.6 GHz, code 63, with and without the detector taps
#
# Four runs of the whole chip, with and without detectors, each with TEST low
# and with TEST high after fast STROBEs to code 63. The STROBEs select way 0
# and leave the other detectors idle. Each tapped run is compared with the bare
# run of the same inputs, because the chip is still settling by a few hundredths
# of a dB over cycles 30 to 40. The chip without detectors is made from the
# level netlists at run time, with each way's detector line dropped and its
# hold node tied down through 1 Gohm.
# Under sign-off the corner and run folder come from the environment.
# Standalone: tclsh bench/loading.tcl RUNDIR CORNER

set here [file dirname [info script]]
source [file join $here deck.tcl]
source [file join $here measure.tcl]

namespace eval loading {}

# Figures from {pout_dbm code} of the bare chip in each TEST state and of the
# tapped chip in each: each state against the bare chip with the same inputs,
# and the worse of the two as delta_db
proc loading::figures {bareLow bareHigh low high} {
    foreach name {bare_low bare_high low high} run [list $bareLow $bareHigh $low $high] {
        if {[llength $run] != 2} {
            error "$name run gave '$run', not a power and a code"
        }
        lassign $run power code
        if {![string is double -strict $power]} {
            error "$name run gave power '$power'"
        }
        if {![string is integer -strict $code] || $code != 63} {
            error "$name run ran code '$code', not 63"
        }
    }
    set deltaLow [expr {[lindex $low 0] - [lindex $bareLow 0]}]
    set deltaHigh [expr {[lindex $high 0] - [lindex $bareHigh 0]}]
    set figures [dict create]
    dict set figures pout_bare_dbm [format %.4f [lindex $bareLow 0]]
    dict set figures pout_bare_high_dbm [format %.4f [lindex $bareHigh 0]]
    dict set figures delta_low_db [format %.4f $deltaLow]
    dict set figures delta_high_db [format %.4f $deltaHigh]
    dict set figures delta_db [format %.4f [expr {max(abs($deltaLow), abs($deltaHigh))}]]
    dict set figures code_seen [lindex $high 1]
    return $figures
}

# levels without detectors, renamed so that both sets can be read
proc levels_without_detectors {} {
    set lines {}
    foreach level $deck::levels {
        set handle [open [file join $deck::root spice $level.spice] r]
        set text [read $handle]
        close $handle
        foreach line [split $text "\n"] {
            if {[regexp {^XDET\s} $line]} {
                lappend lines "RNOTAP HOLD VSS 1e9"
                continue
            }
            foreach name {hustel_way hustel_pa} {
                regsub -all "\\m$name\\M" $line ${name}_notap line
            }
            regsub -all {\mhustel\M} $line hustel_notap line
            lappend lines $line
        }
    }
    return $lines
}

# One chip run: output power and the code it ran over cycles 30 to 40 at code
# 63, which TEST high reaches through fast STROBEs
proc chip_run {name top testHigh} {
    global setting vdd fcarrier cycle edge
    set testRise 2.0e-9
    if {$testHigh} {
        set pulses {}
        set t [expr {$testRise + 1.0e-9}]
        for {set i 0} {$i < 10} {incr i} {
            lappend pulses [list $t 1.0e-9]
            set t [expr {$t + 2.0e-9}]
        }
        set reference [expr {$t - 1.0e-9 + $edge}]
        set test "pwl(0 0 $testRise 0 [expr {$testRise + $edge}] $vdd)"
        set strobe [deck::pulses $vdd $pulses]
    } else {
        set reference 0.0
        set test 0
        set strobe 0
    }
    set t0 [expr {$reference + 30 * $cycle}]
    set t1 [expr {$reference + 40 * $cycle}]

    set extra [expr {$top eq "hustel_notap" ? [levels_without_detectors] : {}}]
    set lines [deck::chip "loading: $name" $setting $top $fcarrier $test $strobe $extra]
    set vectors {v(rfout)}
    foreach bit {0 1 2 3 4 5} {
        lappend vectors v(xdut.code$bit)
    }
    lappend lines \
        ".save [join $vectors { }]" \
        ".tran [expr {$cycle / 64}] [expr {$t1 + 0.25 * $cycle}] [expr {$t0 - $cycle}]" \
        ".control" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.dat [join $vectors { }]" \
        ".endc" \
        ".end"
    set folder [file join [dict get $setting rundir] $name]
    file mkdir $folder
    deck::write [file join $folder $name.sp] $lines
    deck::spiceinit $folder
    deck::run_ngspice $folder $name.sp

    set table [measure::read_table [file join $folder $name.dat]]
    set times [measure::column $table time]
    set output [measure::phasor $times [measure::column $table v(rfout)] $fcarrier $t0 $t1]
    return [list [measure::dbm [measure::magnitude $output] 50.0] [measure::code_seen $table $t0 $t1 $vdd]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set setting [deck::setup "tclsh bench/loading.tcl RUNDIR CORNER" {rundir corner}]
    set vdd [dict get $setting vdd]
    set fcarrier 1.6e9
    set cycle [expr {1.0 / $fcarrier}]
    set edge 60e-12
    if {[catch {
        set figures [loading::figures [chip_run bare_low hustel_notap 0] [chip_run bare_high hustel_notap 1] \
            [chip_run tapped_low hustel 0] [chip_run tapped_high hustel 1]]
    } message]} {
        puts stderr "loading: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
