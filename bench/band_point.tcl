#!/usr/bin/env tclsh
# One band run outside sign-off, for the recorded sweeps
#
# usage: tclsh bench/band_point.tcl CORNER FCARRIER KPP OUT
# Runs bench/band.sp with the drawn core extracted and the halves of every
# primary coupled at KPP, and writes the post's figures to OUT.

source [file join [file dirname [info script]] deck.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh bench/band_point.tcl CORNER FCARRIER KPP OUT"
    exit 1
}
lassign $argv corner fcarrier coupling out

if {[catch {
    if {![string is double -strict $coupling] || $coupling <= 0.0 || $coupling >= 1.0} {
        error "coupling $coupling is not between 0 and 1"
    }
    set folder [file join $deck::root build points [file rootname [file tail $out]]]
    file mkdir $folder

    # combiner copy with its own half-to-half coupling
    set handle [open [file join $deck::root spice hustel_combiner.spice] r]
    set combiner [read $handle]
    close $handle
    if {![regsub -line {^(\.param\s+kpp=)[0-9.]+} $combiner "\\1$coupling" combiner]} {
        error "hustel_combiner has no kpp parameter line"
    }
    deck::write [file join $folder hustel_combiner.spice] [list $combiner]

    # band deck with its cells from the extraction and the copy
    set handle [open [file join $deck::root bench band.sp] r]
    set lines [split [read $handle] "\n"]
    close $handle
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include spice/} $line]} {
            continue
        }
        regsub -all {\$ROOT} $line $deck::root line
        regsub {^\.param fcarrier=\S+} $line ".param fcarrier=$fcarrier" line
        lappend body $line
    }
    set header [concat [deck::standalone_header $corner] [deck::leaf_includes hustel_combiner] \
        [list ".include [file join $folder hustel_combiner.spice]"] [deck::level_includes]]
    deck::write [file join $folder run.sp] [concat [list [lindex $lines 0]] $header $body]
    deck::spiceinit $folder
    deck::run_ngspice $folder run.sp
    set figures [exec tclsh [file join $deck::root bench band_post.tcl] $folder]
    deck::write $out [list "corner = $corner" "fcarrier = $fcarrier" "kpp = $coupling" $figures]
} message]} {
    puts stderr "band_point: $message"
    exit 1
}
