# Drawn core of one way: hustel_array and hustel_detector, from the kit's device generators
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hustel_core.tcl
# Writes the GDS of both blocks and their merged extraction under build/layout.
# HUSTEL_UNIT_SCALE widens every switch and cascode finger by its factor, and
# HUSTEL_LAYOUT_DIR moves the output, both for the unit sweep.

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
if {[info exists env(HUSTEL_LAYOUT_DIR)]} {
    set build [file normalize $env(HUSTEL_LAYOUT_DIR)]
}
set unitScale 1.0
if {[info exists env(HUSTEL_UNIT_SCALE)]} {
    set unitScale $env(HUSTEL_UNIT_SCALE)
    if {![string is double -strict $unitScale] || $unitScale < 0.5 || $unitScale > 2.0} {
        error "unit scale $unitScale is not between 0.5 and 2"
    }
}
file delete -force $build
file mkdir $build
cd $build
units microns
snap internal
drc off

# finger pitch and strip extent of the generator's devices, as drawn by it
set pitch(nfet_01v8_l015) 0.48
set pitch(nfet_g5v0d10v5_l050) 0.79

# One device cell from the kit's generator, named after its parameters
proc device {type parameters} {
    set parameters [dict merge [sky130::${type}_defaults] $parameters]
    set parameters [sky130::${type}_check $parameters]
    set name ${type}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $name] == 0} {
        cellname create $name
        pushstack $name
        units internal
        sky130::${type}_draw $parameters
        units microns
        property library sky130
        property gencell $type
        property parameters $parameters
        popstack
    }
    return $name
}

# Instance with its own origin at x y
proc place {cell x y {orientation 0}} {
    box position $x $y
    return [getcell $cell $orientation child 0 0]
}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# via1 down a met1 strip at x, from y1 to y2, with the strip widened for the cut
proc strip_via1 {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect m2contact [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
}

# via2 array over a met2 area into met3
proc via2_area {x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect m3contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# ---------------------------------------------------------------- array

# switch 2.2/0.15 a finger, cascode 7/0.5 a finger, as in the schematic
set switchWidth [expr {round(2.2 * $unitScale * 100.0) / 100.0}]
set cascodeWidth [expr {round(7.0 * $unitScale * 100.0) / 100.0}]
set switchHalf [expr {$switchWidth / 2.0}]
set cascodeHalf [expr {$cascodeWidth / 2.0}]
set cascodeY [expr {6.655 + ($switchHalf - 1.1) + ($cascodeHalf - 3.5)}]
set switchPitch $pitch(nfet_01v8_l015)
set cascodePitch $pitch(nfet_g5v0d10v5_l050)

# Unary cells in common-centroid order along the drain strap, from the outer
# end of a side to the centre line. U3 turns on first and sits mid-row, and
# each further unary cell lands on alternate sides of it.
set cellOrder {9 7 5 2 3 0 1 4 6 8}
set cellUnits {1 2 4 8 8 8 8 8 8 8}

# One cell: switch at x, 0 and cascode above it. Strips of even index are the
# switch source and the cascode source. side is 1 for DP (gate tie on the
# left) and -1 for DN (gate tie on the right).
proc array_cell {index x side} {
    global switchWidth cascodeWidth cascodeY cascodeHalf switchPitch cascodePitch cellUnits
    set units [lindex $cellUnits $index]
    set switch [device sky130_fd_pr__nfet_01v8 [list w $switchWidth l 0.15 nf $units guard 0 topc 0 botc 1 full_metal 1]]
    set cascode [device sky130_fd_pr__nfet_g5v0d10v5 [list w $cascodeWidth l 0.5 nf [expr {2 * $units}] guard 0 topc 1 botc 0 full_metal 1]]
    place $switch $x 0
    place $cascode $x $cascodeY

    # Switch strips: source to VSS bar, drain to the middle node. Each strip
    # carries two units, so it takes three via1 cuts to stay inside the kit's
    # average current per cut at the ff_cold peak. The one-finger device has
    # its gate pad under the source strip, which then keeps to two cuts.
    set half [expr {$switchWidth / 2.0}]
    set sourceEnd [expr {$units == 1 ? -0.93 : -1.11}]
    for {set i 0} {$i <= $units} {incr i} {
        set strip [expr {$x + ($i - $units / 2.0) * $switchPitch}]
        if {$i % 2 == 0} {
            strip_via1 $strip $sourceEnd -0.09
        } else {
            strip_via1 $strip 0.09 1.11
        }
    }
    set switchLeft [expr {$x - $units / 2.0 * $switchPitch - 0.16}]
    set switchRight [expr {$x + $units / 2.0 * $switchPitch + 0.16}]
    rect metal2 $switchLeft 0.09 $switchRight 1.11

    # switch gate: pads alternate top and bottom, tied by a met1 loop
    set tie [expr {$side > 0 ? $switchLeft - 0.17 - 0.3 : $switchRight + 0.17}]
    set tieOuter [expr {$tie + 0.3}]
    rect metal1 $tie [expr {-$half - 0.39}] $tieOuter [expr {$half + 0.39}]
    set padLeft [expr {$x - $units / 2.0 * $switchPitch + 0.095}]
    set padRight [expr {$x + $units / 2.0 * $switchPitch - 0.095}]
    if {$units > 1} {
        rect metal1 [expr {min($tie, $padLeft)}] [expr {$half + 0.2}] [expr {max($tieOuter, $padRight)}] [expr {$half + 0.39}]
    }
    rect metal1 [expr {min($tie, $padLeft)}] [expr {-$half - 0.39}] [expr {max($tieOuter, $padRight)}] [expr {-$half - 0.2}]

    # cascode strips: source to the middle node, drain to the drain bar
    set fingers [expr {2 * $units}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set strip [expr {$x + ($i - $fingers / 2.0) * $cascodePitch}]
        if {$i % 2 == 0} {
            strip_via1 $strip [expr {$cascodeY - $cascodeHalf}] [expr {$cascodeY - $cascodeHalf + 0.9}]
        } else {
            strip_via1 $strip [expr {$cascodeY + $cascodeHalf - 2.5}] [expr {$cascodeY + $cascodeHalf - 0.3}]
        }
    }
    set cascodeLeft [expr {$x - $fingers / 2.0 * $cascodePitch - 0.16}]
    set cascodeRight [expr {$x + $fingers / 2.0 * $cascodePitch + 0.16}]
    rect metal2 $cascodeLeft [expr {$cascodeY - $cascodeHalf}] $cascodeRight [expr {$cascodeY - $cascodeHalf + 0.9}]
    rect metal2 [expr {$x - 0.3}] 0.3 [expr {$x + 0.3}] [expr {$cascodeY - $cascodeHalf + 0.9}]
    box [expr {$x - 0.3}] 1.5 [expr {$x + 0.3}] 2.0
    label [expr {$side > 0 ? "P" : "N"}]$index c metal2
    return [list $tie $tieOuter [expr {-$half - 0.39}] [expr {$half + 0.39}]]
}

# Whole array: DP cells left of the centre line, DN cells mirrored to the right
proc draw_array {} {
    global cellOrder cellUnits cascodeY cascodeHalf switchHalf cascodePitch switchWidth cascodeWidth

    # device cells first, because making one moves the box out of the edit cell
    foreach units [lsort -unique -integer $cellUnits] {
        device sky130_fd_pr__nfet_01v8 [list w $switchWidth l 0.15 nf $units guard 0 topc 0 botc 1 full_metal 1]
        device sky130_fd_pr__nfet_g5v0d10v5 [list w $cascodeWidth l 0.5 nf [expr {2 * $units}] guard 0 topc 1 botc 0 full_metal 1]
    }
    load hustel_array
    select top cell
    box 0 0 0 0
    set gap 2.2
    set widths {}
    foreach index $cellOrder {
        lappend widths [expr {2 * [lindex $cellUnits $index] * $cascodePitch + $gap}]
    }
    set sideWidth [tcl::mathop::+ {*}$widths]
    set ties {}
    set allSpans {}
    foreach side {1 -1} drain {DP DN} prefix {SP SN} {
        # cells from the outer end inwards
        set edge [expr {-$side * ($sideWidth + 1.0)}]
        set spans {}
        foreach index $cellOrder width $widths {
            set x [expr {$edge + $side * $width / 2.0}]
            set tie [array_cell $index $x $side]
            lassign $tie x1 x2 y1 y2
            port_label $prefix$index metal1 $x1 $y1 $x2 $y2
            lappend spans [list [expr {$x - ($width - $gap) / 2.0}] [expr {$x + ($width - $gap) / 2.0}]]
            set edge [expr {$edge + $side * $width}]
        }
        lappend allSpans {*}$spans

        # Drain strap: 2.2 um of met2 to met5 stacked over the strip ends, about
        # 0.65 ohm end to end. The feed to the primary leaves at the inner end,
        # so the outer cell sees about half of that under a side's whole current.
        # A wider strap would only add drain capacitance.
        set outer [expr {-$side * ($sideWidth + 1.0)}]
        set inner [expr {-$side * 1.0}]
        set low [expr {$cascodeY + $cascodeHalf - 2.5}]
        set high [expr {$cascodeY + $cascodeHalf - 0.3}]
        foreach layer {metal2 metal3 metal4 metal5} {
            rect $layer $outer $low $inner $high
        }
        strap_vias $spans $low $high {m3contact via3 via4}
        port_label $drain metal5 $inner $low [expr {$inner - $side * 4.0}] $high
    }
    set left [expr {-$sideWidth - 1.0}]
    set right [expr {$sideWidth + 1.0}]

    # VSS: met2 on the switch sources, and 2.9 um of met3 and met4 beneath the
    # switches, about 2 ohm end to end. It is reached at both ends and at the
    # centre line, so no cell sits more than a quarter of the row from a feed.
    rect metal2 $left -1.11 $right -0.09
    rect metal3 $left -3.2 $right -0.3
    rect metal4 $left -3.2 $right -0.3
    strap_vias $allSpans -0.95 -0.3 {m3contact}
    strap_vias $allSpans -3.2 -0.3 {via3}

    # VCAS bar on the cascode gate pads
    set barLow [expr {$cascodeY + $cascodeHalf + 0.005}]
    set barHigh [expr {$cascodeY + $cascodeHalf + 0.8}]
    rect metal1 $left $barLow $right $barHigh
    port_label VCAS metal1 -1.0 $barLow 1.0 $barHigh

    # substrate ring, tied to the VSS bar at both ends
    set ring [list [expr {$left - 2.0}] [expr {-4.2 - ($switchHalf - 1.1)}] [expr {$right + 2.0}] [expr {$cascodeY + $cascodeHalf + 2.0}]]
    substrate_ring {*}$ring
    lassign $ring rx1 ry1 rx2 ry2
    foreach x [list [expr {$rx1 + 0.3}] [expr {$rx2 - 0.3}]] {
        rect metal2 [expr {min($x, 0) == $x ? $x - 0.3 : $left}] -0.95 [expr {min($x, 0) == $x ? $left : $x + 0.3}] -0.3
        rect m2contact [expr {$x - 0.13}] -0.9 [expr {$x + 0.13}] -0.35
    }
    port_label VSS metal2 -1.0 -0.95 1.0 -0.3
    port_label VSS metal4 $left -3.2 [expr {$left + 4.0}] -0.3
    port_label VSS metal4 [expr {$right - 4.0}] -3.2 $right -0.3
}

# Via arrays of a strap over each cell's span only, each layer with its own
# inset. Breaking the arrays between cells lets an extraction with resistance
# place a node at every cell.
proc strap_vias {spans y1 y2 layers} {
    set insets {m3contact 0.1 via3 0.15 via4 0.2}
    foreach span $spans {
        lassign $span a b
        foreach layer $layers {
            set inset [dict get $insets $layer]
            rect $layer [expr {$a + $inset}] [expr {$y1 + $inset}] [expr {$b - $inset}] [expr {$y2 - $inset}]
        }
    }
}

# p+ tap ring with li and met1, 0.6 um wide, outer box x1 y1 x2 y2
proc substrate_ring {x1 y1 x2 y2} {
    set width 0.6
    foreach box [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]] {
        lassign $box a b c d
        rect psd $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach box [list \
        [list [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y1 + 0.3}]] \
        [list [expr {$x1 + 0.3}] [expr {$y2 - 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]] \
        [list [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x1 + 0.3}] [expr {$y2 - 0.3}]] \
        [list [expr {$x2 - 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]]] {
        lassign $box a b c d
        rect psc [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect viali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

# ---------------------------------------------------------------- detector

# Finger pitch of the generator's MOS devices: 0.48 at 0.15 um, l + 0.29 from 0.5 um
proc finger_pitch {length} {
    return [expr {$length < 0.5 ? 0.48 : $length + 0.29}]
}

# MIM of side s placed with its capm centre at x y; flip puts the bottom-plate
# contact on the left. Returns the met4 boxes of the top and bottom plates.
proc mim {cell s x y flip} {
    set offset [expr {$flip ? 0.73 : -0.73}]
    place $cell [expr {$x - $offset}] $y [expr {$flip ? "h" : 0}]
    set half [expr {$s / 2.0}]
    set top [list [expr {$x - $half + 0.195}] [expr {$y - $half + 0.195}] [expr {$x + $half - 0.195}] [expr {$y + $half - 0.195}]]
    set strip [expr {$flip ? -1 : 1}]
    set near [expr {$x + $strip * ($half + 1.16)}]
    set far [expr {$x + $strip * ($half + 1.64)}]
    set bottom [list [expr {min($near, $far)}] [expr {$y - $half - 0.14}] [expr {max($near, $far)}] [expr {$y + $half + 0.14}]]
    return [list $top $bottom]
}

# stacked vias from met2 up to met4 over a box
proc via_stack {x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect m3contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect via3 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# Multi-finger MOS strips: even ones to bar A, odd ones to bar B, each a met2
# bar over the strip band y1..y2 (relative to the device centre y)
proc strap_strips {x y fingers pitch bandA bandB} {
    for {set i 0} {$i <= $fingers} {incr i} {
        set strip [expr {$x + ($i - $fingers / 2.0) * $pitch}]
        lassign [expr {$i % 2 == 0 ? $bandA : $bandB}] y1 y2
        strip_via1 $strip [expr {$y + $y1}] [expr {$y + $y2}]
    }
    set left [expr {$x - $fingers / 2.0 * $pitch - 0.16}]
    set right [expr {$x + $fingers / 2.0 * $pitch + 0.16}]
    foreach band [list $bandA $bandB] {
        lassign $band y1 y2
        rect metal2 $left [expr {$y + $y1}] $right [expr {$y + $y2}]
    }
    return [list $left $right]
}

# Gate loop of a thin device with pads on both ends, tied on one side
proc gate_loop {x y fingers pitch width side} {
    set half [expr {$width / 2.0}]
    set left [expr {$x - $fingers / 2.0 * $pitch - 0.16}]
    set right [expr {$x + $fingers / 2.0 * $pitch + 0.16}]
    set tie [expr {$side < 0 ? $left - 0.47 : $right + 0.17}]
    set padLeft [expr {$x - $fingers / 2.0 * $pitch + 0.095}]
    set padRight [expr {$x + $fingers / 2.0 * $pitch - 0.095}]
    rect metal1 $tie [expr {$y - $half - 0.39}] [expr {$tie + 0.3}] [expr {$y + $half + 0.39}]
    rect metal1 [expr {min($tie, $padLeft)}] [expr {$y + $half + 0.2}] [expr {max($tie + 0.3, $padRight)}] [expr {$y + $half + 0.39}]
    rect metal1 [expr {min($tie, $padLeft)}] [expr {$y - $half - 0.39}] [expr {max($tie + 0.3, $padRight)}] [expr {$y - $half - 0.2}]
    return [list $tie [expr {$y - $half - 0.39}] [expr {$tie + 0.3}] [expr {$y + $half + 0.39}]]
}

# Devices of the detector in one row, left to right, as in the schematic:
# name, generator, finger width, length, fingers, nets of even strips, odd
# strips and gate. The follower pair is drawn on its own, and the bias
# resistors (VDB end, tap end) flank it to keep the taps short.
set detectorRow {
    xdin  nfet_01v8 2.0  0.15 1  VSS  DISCHB DISCH
    xdip  pfet_01v8 2.0  0.15 2  VDD  DISCHB DISCH
    xdln  nfet_01v8 5.0  0.15 2  VSS  DISCHL DISCHB
    xdlp  pfet_01v8 5.0  0.15 4  VDD  DISCHL DISCHB
    xsw   pfet_01v8 5.0  0.15 8  VDD  FD     DISCHL
    rbp   res       0    4.0  0  VDB  TAPP   {}
    pair  {}        7.0  0.5  8  PEAK FD     {}
    rbn   res       0    4.0  0  VDB  TAPN   {}
    rkp   res       0    10.0 0  DISCHL KP   {}
    rkn   res       0    10.0 0  DISCHL KN   {}
    xsink nfet_01v8 9.0  1.0  9  VSS  PEAK   NB
    xrst  nfet_01v8 4.0  0.15 8  VSS  PEAK   DISCHL
    xbuf  nfet_03v3_nvt 5.0 0.5 40 HOLD BD   PEAK
    xbsw  pfet_01v8 5.0  0.15 16 VDD  BD     DISCHL
    xbsink nfet_01v8 9.0 0.5  12 VSS  HOLD   NB
    xbrst nfet_01v8 4.0  0.15 8  VSS  HOLD   DISCHL
}

# routing tracks in met4 over the row, bottom up
set detectorTracks {VSS VDD DISCH DISCHB DISCHL FD PEAK BD HOLD NB TAPN VDB TAPP KP KN}
set holdCap 15.66
set kickCap 2.68
set biasLength 4.0

# met3 riser from a met2 box at x up to the track of net, with via2 below and via3 above
proc riser {net x y1 y2} {
    global trackY
    set ty [dict get $trackY $net]
    via2_area $x $y1 [expr {$x + 0.6}] $y2
    rect metal3 $x $y1 [expr {$x + 0.6}] [expr {$ty + 0.4}]
    rect via3 [expr {$x + 0.1}] [expr {$ty - 0.2}] [expr {$x + 0.5}] [expr {$ty + 0.2}]
    track_reach $net $x [expr {$x + 0.6}]
}

# met5 drop from a met4 tab at x down to the track of net
proc drop {net x y} {
    global trackY
    set ty [dict get $trackY $net]
    rect metal4 $x [expr {$y - 0.8}] [expr {$x + 1.6}] [expr {$y + 0.8}]
    rect metal5 $x [expr {$ty - 0.8}] [expr {$x + 1.6}] [expr {$y + 0.8}]
    rect via4 [expr {$x + 0.2}] [expr {$y - 0.6}] [expr {$x + 1.4}] [expr {$y + 0.6}]
    rect via4 [expr {$x + 0.2}] [expr {$ty - 0.6}] [expr {$x + 1.4}] [expr {$ty + 0.6}]
    track_reach $net $x [expr {$x + 1.6}]
}

proc track_reach {net x1 x2} {
    global trackSpan
    if {[dict exists $trackSpan $net]} {
        lassign [dict get $trackSpan $net] a b
        set x1 [expr {min($a, $x1)}]
        set x2 [expr {max($b, $x2)}]
    }
    dict set trackSpan $net [list $x1 $x2]
}

# One MOS of the row with its x at the left edge of its footprint. Even strips
# go to the lower band, odd ones to the upper band, the gate to a tie on the
# right; bars run left to their risers. Returns the right edge.
proc row_device {left type width length fingers even odd gate} {
    global pitch
    set p [finger_pitch $length]
    set pfet [string match pfet* $type]
    set cell [device sky130_fd_pr__$type [list w $width l $length nf $fingers guard $pfet full_metal 1]]
    set x [expr {$left + 3.4 + $fingers / 2.0 * $p}]
    place $cell $x 0
    set half [expr {$width / 2.0}]
    set lower [list [expr {0.2 - $half}] -0.3]
    set upper [list 0.3 [expr {$half - 0.2}]]
    lassign [strap_strips $x 0 $fingers $p $lower $upper] barLeft barRight
    rect metal2 [expr {$left + 0.4}] [lindex $lower 0] $barLeft [lindex $lower 1]
    rect metal2 [expr {$left + 1.6}] [lindex $upper 0] $barLeft [lindex $upper 1]
    riser $even [expr {$left + 0.4}] {*}$lower
    riser $odd [expr {$left + 1.6}] {*}$upper
    lassign [gate_loop $x 0 $fingers $p $width 1] t1 ty1 t2 ty2
    set top [expr {$half + ($pfet ? 1.3 : 0.6)}]
    rect metal1 $t1 $ty1 $t2 [expr {$top + 0.8}]
    rect m2contact [expr {$t1 + 0.02}] [expr {$top + 0.1}] [expr {$t2 - 0.02}] [expr {$top + 0.7}]
    rect metal2 $t1 $top [expr {$t1 + 0.6}] [expr {$top + 0.8}]
    riser $gate $t1 $top [expr {$top + 0.8}]
    if {$pfet} {
        # n-well ring to VDD where the lower bar crosses its left side
        set ring [expr {$x - $fingers / 2.0 * $p - 0.655}]
        rect viali $ring [lindex $lower 0] [expr {$ring + 0.17}] [lindex $lower 1]
        rect metal1 [expr {$ring - 0.45}] [expr {[lindex $lower 0] - 0.06}] [expr {$ring + 0.2}] [expr {[lindex $lower 1] + 0.06}]
        rect m2contact [expr {$ring - 0.45}] [lindex $lower 0] [expr {$ring - 0.09}] [lindex $lower 1]
        if {$even ne "VDD"} {
            error "pfet ring of $type needs VDD on its lower bar"
        }
    }
    return [expr {$x + $fingers / 2.0 * $p + 1.2 + ($pfet ? 0.8 : 0.0)}]
}

# Follower pair, ABBA along the row with a dummy at each end
proc follower_pair {left width length fingers} {
    set p [finger_pitch $length]
    set pair [device sky130_fd_pr__nfet_03v3_nvt [list w $width l $length nf $fingers guard 0 full_metal 1]]
    set dummy [device sky130_fd_pr__nfet_03v3_nvt [list w $width l $length nf 1 guard 0 full_metal 1]]
    set half [expr {$width / 2.0}]
    set x [expr {$left + 4.4 + $fingers / 2.0 * $p}]
    place $pair $x 0
    set lower [list [expr {0.2 - $half}] -0.3]
    set upper [list 0.3 [expr {$half - 0.2}]]
    lassign [strap_strips $x 0 $fingers $p $lower $upper] barLeft barRight
    rect metal2 [expr {$left + 0.4}] [lindex $lower 0] $barLeft [lindex $lower 1]
    rect metal2 [expr {$left + 1.6}] [lindex $upper 0] $barLeft [lindex $upper 1]
    riser PEAK [expr {$left + 0.4}] {*}$lower
    riser FD [expr {$left + 1.6}] {*}$upper
    for {set j 0} {$j < $fingers} {incr j} {
        set centre [expr {$x + ($j + 0.5 - $fingers / 2.0) * $p}]
        if {$j % 4 == 0 || $j % 4 == 3} {
            set y1 [expr {$half + 0.16}]
            set y2 [expr {$half + 0.7}]
        } else {
            set y1 [expr {-$half - 0.7}]
            set y2 [expr {-$half - 0.16}]
        }
        rect metal1 [expr {$centre - 0.23}] $y1 [expr {$centre + 0.23}] $y2
        rect m2contact [expr {$centre - 0.13}] [expr {$y1 + 0.14}] [expr {$centre + 0.13}] [expr {$y2 - 0.14}]
    }
    rect metal2 $barLeft [expr {$half + 0.2}] [expr {$barRight + 1.5}] [expr {$half + 0.7}]
    box $barLeft [expr {$half + 0.2}] $barRight [expr {$half + 0.7}]
    label TAPP c metal2
    rect metal2 $barLeft [expr {-$half - 0.7}] [expr {$barRight + 2.7}] [expr {-$half - 0.2}]
    box $barLeft [expr {-$half - 0.7}] $barRight [expr {-$half - 0.2}]
    label TAPN c metal2
    riser TAPP [expr {$barRight + 0.9}] [expr {$half + 0.2}] [expr {$half + 0.7}]
    riser TAPN [expr {$barRight + 2.1}] [expr {-$half - 0.7}] [expr {-$half - 0.2}]

    # dummies with every terminal on the substrate beside them
    foreach dx [list [expr {-$fingers / 2.0 * $p - 1.4}] [expr {$fingers / 2.0 * $p + 1.4}]] {
        set d [expr {$x + $dx}]
        place $dummy $d 0
        rect metal1 [expr {$d - 0.62}] [expr {-$half - 0.39}] [expr {$d + 0.62}] [expr {$half + 1.25}]
        set y1 [expr {$half + 0.75}]
        rect psd [expr {$d - 0.4}] $y1 [expr {$d + 0.4}] [expr {$y1 + 0.6}]
        rect psc [expr {$d - 0.085}] [expr {$y1 + 0.215}] [expr {$d + 0.085}] [expr {$y1 + 0.385}]
        rect locali [expr {$d - 0.3}] [expr {$y1 + 0.1}] [expr {$d + 0.3}] [expr {$y1 + 0.5}]
        rect viali [expr {$d - 0.085}] [expr {$y1 + 0.215}] [expr {$d + 0.085}] [expr {$y1 + 0.385}]
    }
    return [expr {$x + $fingers / 2.0 * $p + 3.6}]
}

# Resistor standing in the row: tap end up, the other end (VDB for the tap
# bias) down
proc bias_resistor {left length tap {lowNet VDB}} {
    set cell [device sky130_fd_pr__res_high_po_0p35 [list l $length]]
    set x [expr {$left + 3.0}]
    place $cell $x 0
    set low [expr {$length / 2.0 - 0.055}]
    set high [expr {$length / 2.0 + 2.05}]
    strip_via1 $x [expr {$low + 0.2}] [expr {$high - 0.2}]
    rect metal2 [expr {$x - 0.16}] [expr {$low + 0.2}] [expr {$x + 0.16}] [expr {$high - 0.2}]
    riser $tap [expr {$x - 0.3}] [expr {$high - 0.8}] [expr {$high - 0.2}]
    strip_via1 $x [expr {0.2 - $high}] [expr {-$low - 0.2}]
    rect metal2 [expr {$left + 0.4}] [expr {0.2 - $high}] [expr {$x + 0.16}] [expr {-$low - 0.2}]
    riser $lowNet [expr {$left + 0.4}] [expr {0.2 - $high}] [expr {-$low - 0.2}]
    return [expr {$x + 2.4}]
}

proc draw_detector {} {
    global detectorRow detectorTracks trackY trackSpan holdCap kickCap biasLength
    set trackSpan [dict create]

    # device cells first, because making one moves the box out of the edit cell
    foreach {name type width length fingers even odd gate} $detectorRow {
        if {$name eq "pair"} {
            device sky130_fd_pr__nfet_03v3_nvt [list w $width l $length nf $fingers guard 0 full_metal 1]
            device sky130_fd_pr__nfet_03v3_nvt [list w $width l $length nf 1 guard 0 full_metal 1]
        } elseif {$type eq "res"} {
            device sky130_fd_pr__res_high_po_0p35 [list l $length]
        } else {
            device sky130_fd_pr__$type [list w $width l $length nf $fingers guard [string match pfet* $type] full_metal 1]
        }
    }
    set hold [device sky130_fd_pr__cap_mim_m3_1 [list w $holdCap l $holdCap]]
    set kick [device sky130_fd_pr__cap_mim_m3_1 [list w $kickCap l $kickCap]]
    load hustel_detector
    select top cell
    box 0 0 0 0

    # tracks over the tallest device
    set trackY [dict create]
    set y 9.0
    foreach net $detectorTracks {
        dict set trackY $net $y
        set y [expr {$y + 1.7}]
    }
    set channelTop [expr {$y - 1.7 + 0.65}]

    # device row
    set left 0.0
    foreach {name type width length fingers even odd gate} $detectorRow {
        if {$name eq "pair"} {
            set pairLeft $left
            set left [follower_pair $left $width $length $fingers]
            set pairCentre [expr {($pairLeft + $left) / 2.0}]
        } elseif {$type eq "res"} {
            set left [bias_resistor $left $length $odd $even]
        } else {
            set left [row_device $left $type $width $length $fingers $even $odd $gate]
        }
    }
    set rowRight $left

    # hold capacitor over the channel, centred on the follower pair
    set capY [expr {$channelTop + 3.0 + $holdCap / 2.0}]
    set x [expr {$pairCentre - $holdCap / 2.0 - 0.5}]
    lassign [mim $hold $holdCap [expr {$x + $holdCap / 2.0 + 0.5}] $capY 0] topBox bottomBox
    lassign $topBox tx1 ty1 tx2 ty2
    rect metal4 $tx1 $ty1 [expr {$tx1 + 1.6}] [expr {$ty1 - 2.4}]
    drop PEAK $tx1 [expr {$ty1 - 1.6}]
    lassign $bottomBox bx1 by1 bx2 by2
    rect metal3 [expr {$bx2 - 0.5}] $by1 [expr {$bx2 + 2.6}] [expr {$by1 + 1.2}]
    rect metal4 [expr {$bx2 + 1.0}] [expr {$by1 - 0.4}] [expr {$bx2 + 2.6}] [expr {$by1 + 1.2}]
    rect via3 [expr {$bx2 + 1.15}] [expr {$by1 + 0.15}] [expr {$bx2 + 2.45}] [expr {$by1 + 1.05}]
    drop VSS [expr {$bx2 + 1.0}] [expr {$by1 + 0.4}]

    # kick compensation MIMs beside the hold, tap on top, resistor below
    set x [expr {$bx2 + 5.0}]
    foreach net {TAPP TAPN} bottom {KP KN} {
        lassign [mim $kick $kickCap [expr {$x + $kickCap / 2.0 + 0.5}] [expr {$channelTop + 3.0 + $kickCap / 2.0}] 0] topBox bottomBox
        lassign $topBox tx1 ty1 tx2 ty2
        rect metal4 $tx1 $ty1 [expr {$tx1 + 1.6}] [expr {$ty1 - 2.4}]
        drop $net $tx1 [expr {$ty1 - 1.6}]
        lassign $bottomBox bx1 by1 bx2 by2
        rect metal3 [expr {$bx2 - 0.5}] $by1 [expr {$bx2 + 2.6}] [expr {$by1 + 1.2}]
        rect metal4 [expr {$bx2 + 1.0}] [expr {$by1 - 0.4}] [expr {$bx2 + 2.6}] [expr {$by1 + 1.2}]
        rect via3 [expr {$bx2 + 1.15}] [expr {$by1 + 0.15}] [expr {$bx2 + 2.45}] [expr {$by1 + 1.05}]
        drop $bottom [expr {$bx2 + 1.0}] [expr {$by1 + 0.4}]
        set x [expr {$bx2 + 5.0}]
    }
    set right [expr {max($rowRight, $x)}]
    set top [expr {$capY + $holdCap / 2.0 + 2.0}]

    # tracks and their port labels
    dict for {net span} $trackSpan {
        lassign $span x1 x2
        set ty [dict get $trackY $net]
        rect metal4 [expr {$x1 - 0.2}] [expr {$ty - 0.65}] [expr {$x2 + 0.2}] [expr {$ty + 0.65}]
        if {$net in {TAPP TAPN VDB NB DISCH HOLD VDD}} {
            port_label $net metal4 $x1 [expr {$ty - 0.65}] [expr {$x1 + 0.6}] [expr {$ty + 0.65}]
        } else {
            box $x1 [expr {$ty - 0.65}] [expr {$x1 + 0.6}] [expr {$ty + 0.65}]
            label $net c metal4
        }
    }

    # substrate ring, joined to the VSS track at its left end, clear of the
    # longest resistor's lower head
    set longest 0.0
    foreach {name type width length fingers even odd gate} $detectorRow {
        if {$type eq "res"} {
            set longest [expr {max($longest, $length)}]
        }
    }
    set bottom [expr {min(-8.0, -$longest / 2.0 - 4.5)}]
    substrate_ring -3.0 $bottom [expr {$right + 3.0}] $top
    set vss [dict get $trackY VSS]
    lassign [dict get $trackSpan VSS] vx1 vx2
    rect metal4 -2.7 [expr {$vss - 0.65}] $vx1 [expr {$vss + 0.65}]
    via_stack -2.95 [expr {$vss - 0.65}] -1.7 [expr {$vss + 0.65}]
    rect m2contact -2.85 [expr {$vss - 0.5}] -2.55 [expr {$vss + 0.5}]
    port_label VSS metal1 -3.0 [expr {$vss - 0.65}] -2.4 [expr {$vss + 0.65}]
}
# Flat extraction with parallel fingers merged, capacitance only, ports in the
# schematic's order. Merging keeps the whole-chip runs near the schematic's
# device count, about a tenth of the fingers that Magic finds.
proc extract_merged {cell} {
    global build root
    set handle [open [file join $root spice $cell.spice] r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports

    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice -o [file join $build ${cell}_raw.spice]

    set handle [open [file join $build ${cell}_raw.spice] r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set line ".subckt $cell $ports"
        }
        # k merged fingers become one device of k fingers, so that its
        # mismatch follows the whole gate area as in the schematic
        if {[regexp {^X.* M=(\d+)$} $line -> count]} {
            regsub { M=\d+$} $line {} line
            foreach name {w ad as pd ps} {
                if {[regexp " $name=(\\S+)" $line -> value]} {
                    regsub " $name=\\S+" $line " $name=[expr {$count * $value}]" line
                }
            }
            append line " nf=$count"
        }
        lappend lines $line
    }
    set handle [open [file join $build $cell.spice] w]
    puts $handle "* $cell, extracted by Magic from layout/hustel_core.tcl with parallel fingers merged"
    puts $handle [join $lines "\n"]
    close $handle
}

draw_array
gds write hustel_array
extract_merged hustel_array
draw_detector
gds write hustel_detector
extract_merged hustel_detector
quit -noprompt
