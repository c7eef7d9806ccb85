#!/usr/bin/env tclsh
# Standalone ngspice run of a bench deck at one corner, outside sign-off
#
# usage: tclsh bench/run_deck.tcl DECK RUNDIR CORNER ?NAME=VALUE ...?

source [file join [file dirname [info script]] deck.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh bench/run_deck.tcl DECK RUNDIR CORNER ?NAME=VALUE ...?"
    exit 1
}
lassign $argv deckpath rundir corner
set overrides [lrange $argv 3 end]

if {[catch {
    set handle [open $deckpath r]
    set lines [split [read $handle] "\n"]
    close $handle

    set body {}
    foreach line [lrange $lines 1 end] {
        regsub -all {\$ROOT} $line $deck::root line
        regsub {^\.include spice/} $line ".include $deck::root/spice/" line
        # a parameter named on the command line replaces the deck's own value
        foreach assignment $overrides {
            lassign [split $assignment =] name value
            regsub "^\\.param $name=\\S+" $line ".param $name=$value" line
        }
        lappend body $line
    }
    set header [deck::standalone_header $corner]
    lappend header ".include [deck::kit]/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    file mkdir $rundir
    deck::write [file join $rundir run.sp] [concat [list [lindex $lines 0]] $header $body]
    deck::spiceinit $rundir
    deck::run_ngspice $rundir run.sp
} message]} {
    puts stderr "run_deck: $message"
    exit 1
}
