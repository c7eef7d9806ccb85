#!/usr/bin/env tclsh
# loading: output power at 1.6 GHz, code 63, with and without the detector taps
#
# Three runs of the whole chip: no detectors (TEST low), detectors with TEST low,
# and detectors with TEST high after fast STROBEs to code 63. The chip without
# detectors is made from the level netlists at run time, with each way's detector
# line dropped and its hold node tied down through 1 Gohm.
# Under sign-off the corner and run folder come from the environment.
# Standalone: tclsh bench/loading.tcl RUNDIR CORNER

set here [file dirname [info script]]
source [file join $here deck.tcl]
source [file join $here measure.tcl]

set signoff [info exists ::env(SIGNOFF_DIR)]
if {$signoff} {
    set rundir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set vdrain $::env(SIGNOFF_VDRAIN)
} else {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh bench/loading.tcl RUNDIR CORNER"
        exit 1
    }
    lassign $argv rundir corner
    set vdd [deck::corner_value $corner vdd]
    set vdrain [deck::corner_value $corner vdrain]
}

set fcarrier 1.6e9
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

# one chip run: top cell, TEST high or low; returns the run folder
proc chip_run {name top testHigh} {
    global rundir signoff corner vdd vdrain cycle edge
    set strobes 10
    set testRise [expr {2.0e-9}]
    set strobe [list 0 0]
    set t [expr {$testRise + 1.0e-9}]
    if {$testHigh} {
        for {set i 0} {$i < $strobes} {incr i} {
            lappend strobe $t 0 [expr {$t + $edge}] $vdd [expr {$t + 1.0e-9}] $vdd [expr {$t + 1.0e-9 + $edge}] 0
            set t [expr {$t + 2.0e-9}]
        }
        set reference [expr {$t - 1.0e-9 + $edge}]
        set test "pwl(0 0 $testRise 0 [expr {$testRise + $edge}] $vdd)"
    } else {
        set reference 0.0
        set test "0"
    }
    set t0 [expr {$reference + 30 * $cycle}]
    set t1 [expr {$reference + 40 * $cycle}]

    set lines [list "* loading: $name"]
    if {$signoff} {
        lappend lines ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
    } else {
        set lines [concat $lines [deck::standalone_header $corner] [deck::leaf_includes]]
    }
    set lines [concat $lines [deck::level_includes]]
    if {$top eq "hustel_notap"} {
        set lines [concat $lines [levels_without_detectors]]
    }
    lappend lines \
        ".options klu" \
        ".model hustel_seq_model d_cosim delay=10p simulation=\"ivlng\" sim_args=\[\"$deck::root/build/rtl/hustel_seq.vvp\"\]" \
        "VVDD vdd 0 $vdd" \
        "VVDRAIN vdrain 0 $vdrain" \
        "VCARP carp_s 0 pulse(0 $vdd 0 $edge $edge [expr {$cycle / 2 - $edge}] $cycle)" \
        "VCARN carn_s 0 pulse($vdd 0 0 $edge $edge [expr {$cycle / 2 - $edge}] $cycle)" \
        "RCARP carp_s carp 50" \
        "RCARN carn_s carn 50" \
        "VAMP amp_s 0 $vdd" \
        "VTEST test_s 0 $test" \
        "VSTROBE strobe_s 0 pwl([join $strobe { }])" \
        "RTEST test_s test 50" \
        "RSTROBE strobe_s strobe 50"
    foreach bit {0 1 2 3 4 5} {
        lappend lines "RAMP$bit amp_s amp$bit 50"
    }
    set vectors {v(rfout)}
    foreach bit {0 1 2 3 4 5} {
        lappend vectors v(xdut.code$bit)
    }
    lappend lines \
        "XDUT carp carn amp0 amp1 amp2 amp3 amp4 amp5 test strobe rfout atest vdd vdrain 0 $top fcarrier=$::fcarrier" \
        "RLOAD rfout 0 50" \
        "CATEST atest 0 5p" \
        "RATEST atest 0 1meg" \
        ".save [join $vectors { }]" \
        ".tran [expr {$cycle / 64}] $t1 [expr {$t0 - $cycle}]" \
        ".control" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.dat [join $vectors { }]" \
        ".endc" \
        ".end"
    set folder [file join $rundir $name]
    file mkdir $folder
    deck::write [file join $folder $name.sp] $lines
    deck::spiceinit $folder
    deck::run_ngspice $folder $name.sp

    set table [measure::read_table [file join $folder $name.dat]]
    set times [measure::column $table time]
    set output [measure::phasor $times [measure::column $table v(rfout)] $::fcarrier $t0 $t1]
    set seen 0
    foreach bit {0 1 2 3 4 5} {
        if {[measure::mean $times [measure::column $table v(xdut.code$bit)] $t0 $t1] > 0.5 * $vdd} {
            set seen [expr {$seen | (1 << $bit)}]
        }
    }
    return [list [measure::dbm [measure::magnitude $output] 50.0] $seen]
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
