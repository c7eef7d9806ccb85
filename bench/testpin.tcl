#!/usr/bin/env tclsh
# testpin: whole chip in test mode, fast STROBEs to the code, then five readings
#
# Under sign-off the corner, code and run folder come from the environment.
# Standalone: tclsh bench/testpin.tcl CODE RUNDIR CORNER

set here [file dirname [info script]]
source [file join $here deck.tcl]
source [file join $here measure.tcl]
source [file join $here testpin_law.tcl]

set signoff [info exists ::env(SIGNOFF_DIR)]
if {$signoff} {
    set code $::env(SIGNOFF_CODE)
    set rundir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set vdrain $::env(SIGNOFF_VDRAIN)
} else {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh bench/testpin.tcl CODE RUNDIR CORNER"
        exit 1
    }
    lassign $argv code rundir corner
    set vdd [deck::corner_value $corner vdd]
    set vdrain [deck::corner_value $corner vdrain]
}

# STROBEs from TEST rising to the code's first reading
set strobes [dict create 16 0 40 5 63 10]
if {![dict exists $strobes $code]} {
    puts stderr "testpin: code $code is not in the sequencer list"
    exit 1
}

# timeline, in seconds
set fcarrier 1.6e9
set cycle [expr {1.0 / $fcarrier}]
set edge 60e-12
set testRise [expr {30 * $cycle}]
set fastHigh 1.0e-9
set fastLow 1.0e-9
set readHigh 2.0e-9
set stepped {}
set t [expr {$testRise + 1.0e-9}]
set strobe [list 0 0]
for {set i 0} {$i < [dict get $strobes $code]} {incr i} {
    lappend strobe $t 0 [expr {$t + $edge}] $vdd [expr {$t + $fastHigh}] $vdd [expr {$t + $fastHigh + $edge}] 0
    set t [expr {$t + $fastHigh + $fastLow}]
}
set reference [expr {[dict get $strobes $code] == 0 ? $testRise : $t - $fastLow + $edge}]
set windows {}
set disch {}
for {set reading 0} {$reading < 5} {incr reading} {
    lappend windows [list [expr {$reference + 30 * $cycle}] [expr {$reference + 40 * $cycle}]]
    if {$reading == 4} {
        break
    }
    set rise [expr {$reference + 40 * $cycle}]
    lappend strobe $rise 0 [expr {$rise + $edge}] $vdd [expr {$rise + $readHigh}] $vdd [expr {$rise + $readHigh + $edge}] 0
    lappend disch [list [expr {$rise + $edge}] [expr {$rise + $readHigh}]]
    set reference [expr {$rise + $readHigh + $edge}]
}
set stop [lindex $windows end 1]

# deck
set lines [list "* testpin: whole chip in test mode, code $code"]
if {$signoff} {
    lappend lines ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
} else {
    set lines [concat $lines [deck::standalone_header $corner] [deck::leaf_includes]]
}
set lines [concat $lines [deck::level_includes]]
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
    "VTEST test_s 0 pwl(0 0 $testRise 0 [expr {$testRise + $edge}] $vdd)" \
    "VSTROBE strobe_s 0 pwl([join $strobe { }])" \
    "RTEST test_s test 50" \
    "RSTROBE strobe_s strobe 50"
foreach bit {0 1 2 3 4 5} {
    lappend lines "RAMP$bit amp_s amp$bit 50"
}
lappend lines \
    "XDUT carp carn amp0 amp1 amp2 amp3 amp4 amp5 test strobe rfout atest vdd vdrain 0 hustel fcarrier=$fcarrier" \
    "RLOAD rfout 0 50" \
    "CATEST atest 0 5p" \
    "RATEST atest 0 1meg"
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
    ".tran [expr {$cycle / 64}] $stop" \
    ".control" \
    "run" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata testpin.dat [join $vectors { }]" \
    "rusage totaltime" \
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
