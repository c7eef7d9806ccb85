#!/usr/bin/env tclsh
# loading: output power at code 63 with and without the detector taps
#
# Three runs of the whole chip: no detectors (TEST low), detectors with TEST low,
# and detectors with TEST high after fast STROBEs to code 63. The chip without
# detectors is made from the level netlists at run time, with each way's detector
# line dropped and its hold node tied down through 1 Gohm. The split midpoint
# MIMs stay, so each drain still reaches its midpoint through the same series
# value, and each tap junction gets 1 Gohm to VSS for its DC level.
# Under sign-off the corner, run folder and any fcarrier come from the
# environment; the carrier is 1.6 GHz unless a row sets it.
# Standalone: tclsh bench/loading.tcl RUNDIR CORNER [FCARRIER]

set here [file dirname [info script]]
source [file join $here deck.tcl]
source [file join $here measure.tcl]

set fcarrier 1.6e9
if {[info exists ::env(SIGNOFF_FCARRIER)]} {
    set fcarrier $::env(SIGNOFF_FCARRIER)
} elseif {![info exists ::env(SIGNOFF_DIR)] && [llength $::argv] == 3} {
    set fcarrier [lindex $::argv 2]
    set ::argv [lrange $::argv 0 1]
}
if {![string is double -strict $fcarrier] || $fcarrier < 1.0e9 || $fcarrier > 2.1e9} {
    puts stderr "loading: carrier '$fcarrier' is not a frequency in the band"
    exit 1
}
set setting [deck::setup "tclsh bench/loading.tcl RUNDIR CORNER \[FCARRIER\]" {rundir corner}]
set vdd [dict get $setting vdd]
set cycle [expr {1.0 / $fcarrier}]
set edge 60e-12

# levels without detectors, renamed so that both sets can be read
proc levels_without_detectors {} {
    set lines {}
    foreach level $deck::levels {
        set handle [open [file join $deck::root spice $level.spice] r]
        set text [read $handle]
        close $handle
        foreach line [split $text "\n"] {
            if {[regexp {^XDET\s} $line]} {
                lappend lines "RNOTAP HOLD VSS 1e9" "RNOTAPP TP VSS 1e9" "RNOTAPN TN VSS 1e9"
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

# one chip run: output power and the code it ran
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
        ".tran [expr {$cycle / 64}] $t1 [expr {$t0 - $cycle}]" \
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

if {[catch {
    lassign [chip_run bare hustel_notap 0] bare bareCode
    lassign [chip_run tapped_low hustel 0] low lowCode
    lassign [chip_run tapped_high hustel 1] high highCode
} message]} {
    puts stderr "loading: $message"
    exit 1
}
set delta [expr {max(abs($low - $bare), abs($high - $bare))}]
puts [format "pout_bare_dbm = %.4f" $bare]
puts [format "delta_low_db = %.4f" [expr {$low - $bare}]]
puts [format "delta_high_db = %.4f" [expr {$high - $bare}]]
puts [format "delta_db = %.4f" $delta]
puts "code_seen = $highCode"
if {$highCode != 63 || $lowCode != 63 || $bareCode != 63} {
    puts stderr "loading: the chip ran codes $bareCode, $lowCode and $highCode, not 63"
    exit 1
}
