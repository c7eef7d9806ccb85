#!/usr/bin/env tclsh
# testpin: whole chip in test mode, fast STROBEs to the code, then five readings
#
# Under sign-off the corner, code and run folder come from the environment.
# Standalone: tclsh bench/testpin.tcl CODE RUNDIR CORNER

set here [file dirname [info script]]
source [file join $here deck.tcl]
source [file join $here measure.tcl]
source [file join $here testpin_law.tcl]

set setting [deck::setup "tclsh bench/testpin.tcl CODE RUNDIR CORNER" {code rundir corner}]
set code [dict get $setting code]
set rundir [dict get $setting rundir]
set vdd [dict get $setting vdd]

# STROBEs from TEST rising to the code's first reading
set strobes [dict create 16 0 40 5 63 10]
if {![dict exists $strobes $code]} {
    puts stderr "testpin: code $code is not in the sequencer list"
    exit 1
}

# timeline, in seconds: 30 cycles at TEST low, fast STROBEs of 1 ns, then a
# reading window at cycles 30 to 40 after each DISCH and a 2 ns STROBE after it
set fcarrier 1.6e9
set cycle [expr {1.0 / $fcarrier}]
set edge 60e-12
set testRise [expr {30 * $cycle}]
set pulses {}
set t [expr {$testRise + 1.0e-9}]
for {set i 0} {$i < [dict get $strobes $code]} {incr i} {
    lappend pulses [list $t 1.0e-9]
    set t [expr {$t + 2.0e-9}]
}
set reference [expr {[dict get $strobes $code] == 0 ? $testRise + $edge : $t - 1.0e-9 + $edge}]
set windows {}
set disch {}
for {set reading 0} {$reading < 5} {incr reading} {
    lappend windows [list [expr {$reference + 30 * $cycle}] [expr {$reference + 40 * $cycle}]]
    if {$reading == 4} {
        break
    }
    set rise [expr {$reference + 40 * $cycle}]
    lappend pulses [list $rise 2.0e-9]
    lappend disch [list [expr {$rise + $edge}] [expr {$rise + 2.0e-9}]]
    set reference [expr {$rise + 2.0e-9 + $edge}]
}
set stop [lindex $windows end 1]

set lines [deck::chip "testpin: whole chip in test mode, code $code" $setting hustel $fcarrier \
    "pwl(0 0 $testRise 0 [expr {$testRise + $edge}] $vdd)" [deck::pulses $vdd $pulses]]
set vectors {v(atest) i(vvdd)}
foreach way {0 1 2 3} {
    lappend vectors v(xdut.xpa.dp$way) v(xdut.xpa.dn$way) v(xdut.xpa.hold$way)
}
lappend vectors v(xdut.xpa.rhold)
foreach bit {0 1 2 3 4 5} {
    lappend vectors v(xdut.code$bit)
}
lappend lines \
    ".save [join $vectors { }]" \
    ".tran [expr {$cycle / 64}] [expr {$stop + 0.25 * $cycle}]" \
    ".control" \
    "run" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata testpin.dat [join $vectors { }]" \
    ".endc" \
    ".end"

if {[catch {
    file mkdir $rundir
    deck::write [file join $rundir testpin.sp] $lines
    deck::spiceinit $rundir
    deck::run_ngspice $rundir testpin.sp
    set table [measure::read_table [file join $rundir testpin.dat]]
    set figures [testpin::figures $table $windows $disch $fcarrier $vdd]
} message]} {
    puts stderr "testpin: $message"
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
