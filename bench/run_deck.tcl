#!/usr/bin/env tclsh
# Standalone ngspice run of a bench deck at one corner, outside sign-off
#
# usage: tclsh bench/run_deck.tcl DECK RUNDIR CORNER ?NAME=VALUE ...?

set corners {
    tt      {process tt temp 27  vdd 1.8  vdrain 2.5}
    ss_hot  {process ss temp 85  vdd 1.71 vdrain 2.375}
    ff_cold {process ff temp -40 vdd 1.89 vdrain 2.625}
}

proc fail {message} {
    puts stderr "run_deck: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: tclsh bench/run_deck.tcl DECK RUNDIR CORNER ?NAME=VALUE ...?"
}
lassign $argv deck rundir corner
set overrides [lrange $argv 3 end]
if {![dict exists $corners $corner]} {
    fail "unknown corner $corner"
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set root [file normalize [file dirname [file dirname [info script]]]]
set kit [file join $::env(PDK_ROOT) sky130A]
set setting [dict get $corners $corner]

set handle [open $deck r]
set lines [split [read $handle] "\n"]
close $handle

# title line first, then the corner header
set header [list \
    ".lib $kit/libs.tech/combined/sky130.lib.spice [dict get $setting process]" \
    ".include $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
    ".temp [dict get $setting temp]" \
    ".param vdd=[dict get $setting vdd] vdrain=[dict get $setting vdrain]"]
set body {}
foreach line [lrange $lines 1 end] {
    regsub -all {\$ROOT} $line $root line
    regsub {^\.include spice/} $line ".include $root/spice/" line
    # a bench parameter named on the command line replaces the deck's value
    foreach assignment $overrides {
        lassign [split $assignment =] name value
        regsub "^\\.param $name=\\S+" $line ".param $name=$value" line
    }
    lappend body $line
}

file mkdir $rundir
set handle [open [file join $rundir run.sp] w]
puts $handle [join [concat [list [lindex $lines 0]] $header $body] "\n"]
close $handle
set handle [open [file join $rundir .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $handle

cd $rundir
if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
    fail "ngspice failed in $rundir: $message"
}
