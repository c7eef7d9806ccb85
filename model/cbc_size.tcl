#!/usr/bin/env tclsh
# Sizes C_bc for the Hustel combiner from equations (1) to (3) and prints Zin over the band

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench combiner.tcl]

# Windings and capacitors as drawn in hustel_combiner, drain capacitance from
# its linear deck. The equations take one capacitor across the primary, so each
# way gets the capacitance its differential mode sees, C_in included.
set lhalf [combiner::netlist_param lhalf]
set mims [combiner::mim_values]
set elements [combiner::element_capacitors]
set cdrain [combiner::deck_cdrain]
set design [dict create \
    lp [expr {2.0 * $lhalf * (1.0 + [combiner::netlist_param kpp])}] \
    ls [combiner::netlist_param lseg] \
    k 0.75 \
    ways 4 \
    rl 50.0 \
    cout [dict get $mims XCOUT] \
    cbc 0.0]
set tuned [dict get $mims XCBC]

# C_bc for a real Zin at the highest frequency in the band that has one, where
# the segment capacitances unbalance the chain most
set mean 0.0
set across {}
foreach way {0 1 2 3} {
    lappend across [combiner::across $elements $way $cdrain]
    set mean [expr {$mean + [lindex $across end] / 4.0}]
}
dict set design cin $mean
set cbc {}
foreach frequency {2.0e9 1.9e9 1.8e9 1.7e9 1.6e9 1.5e9 1.4e9 1.3e9 1.2e9} {
    if {![catch {cbc::size_from_top $design $frequency} cbc]} {
        break
    }
    set cbc {}
}
if {$cbc eq ""} {
    puts stderr [format "cbc_size: no C_bc gives a real Zin from 1.2 to 2.0 GHz with %.0f fF across each primary" [expr {$mean * 1e15}]]
    exit 1
}
foreach way {0 1 2 3} value $across {
    dict set design cin $value
    if {[catch {cbc::size_from_top $design $frequency} single]} {
        puts [format "way %d: %.0f fF across the primary, no real Zin" $way [expr {$value * 1e15}]]
    } else {
        puts [format "way %d: %.0f fF across the primary, cbc_pf = %.2f" $way [expr {$value * 1e15}] [expr {$single * 1e12}]]
    }
}
dict set design cin $mean
puts [format "cbc_pf = %.2f (mean %.0f fF across each primary, real Zin at %.1f GHz); tuned in the linear deck: %.2f" \
    [expr {$cbc * 1e12}] [expr {$mean * 1e15}] [expr {$frequency / 1e9}] [expr {$tuned * 1e12}]]
foreach value [list $cbc $tuned] label {equation tuned} {
    dict set design cbc $value
    foreach point {1.2e9 1.6e9 2.0e9} {
        lassign [cbc::zin $design $point] real imaginary
        puts [format "%s zin_%s = %.1f %+.1fj ohm" $label [expr {$point / 1e9}] $real $imaginary]
    }
}
