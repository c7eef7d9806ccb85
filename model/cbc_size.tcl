#!/usr/bin/env tclsh
# Sizes C_bc for the Hustel combiner from equations (1) to (3) and prints Zin over the band

source [file join [file dirname [info script]] cbc.tcl]

# windings and capacitors of hustel_combiner; the array and detector drains add
# about 0.95 pF to VSS on each side, 0.475 pF across the primary
set lhalf 6.3e-9
set design [dict create \
    lp [expr {2.0 * $lhalf * (1.0 + 0.75)}] \
    ls 1.5e-9 \
    k 0.75 \
    ways 4 \
    rl 50.0 \
    cin [expr {0.05e-12 + 0.475e-12}] \
    cout 0.16e-12 \
    cbc 0.0]

set cbc [cbc::size $design 1.6e9]
dict set design cbc $cbc
puts [format "cbc_pf = %.2f" [expr {$cbc * 1e12}]]
foreach frequency {1.2e9 1.6e9 2.0e9} {
    lassign [cbc::zin $design $frequency] real imaginary
    puts [format "zin_%s = %.1f %+.1fj ohm" [expr {$frequency / 1e9}] $real $imaginary]
}
