# Drawn core of one way: hustel_array and hustel_detector, from the kit's device generators
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hustel_core.tcl
# Writes build/layout/hustel_array.gds and build/layout/hustel_detector.gds.

set build [file normalize [file join [file dirname [info script]] .. build layout]]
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
set switchWidth 2.2
set cascodeWidth 7.0
set cascodeY 6.655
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
    global switchWidth cascodeWidth cascodeY switchPitch cascodePitch cellUnits
    set units [lindex $cellUnits $index]
    set switch [device sky130_fd_pr__nfet_01v8 [list w $switchWidth l 0.15 nf $units guard 0 topc 0 botc 1 full_metal 1]]
    set cascode [device sky130_fd_pr__nfet_g5v0d10v5 [list w $cascodeWidth l 0.5 nf [expr {2 * $units}] guard 0 topc 1 botc 0 full_metal 1]]
    place $switch $x 0
    place $cascode $x $cascodeY

    # switch strips: source to VSS bar, drain to the middle node
    set half [expr {$switchWidth / 2.0}]
    for {set i 0} {$i <= $units} {incr i} {
        set strip [expr {$x + ($i - $units / 2.0) * $switchPitch}]
        if {$i % 2 == 0} {
            strip_via1 $strip -0.95 -0.3
        } else {
            strip_via1 $strip 0.3 0.95
        }
    }
    set switchLeft [expr {$x - $units / 2.0 * $switchPitch - 0.16}]
    set switchRight [expr {$x + $units / 2.0 * $switchPitch + 0.16}]
    rect metal2 $switchLeft 0.3 $switchRight 0.95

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
            strip_via1 $strip [expr {$cascodeY - 3.5}] [expr {$cascodeY - 2.6}]
        } else {
            strip_via1 $strip [expr {$cascodeY + 1.0}] [expr {$cascodeY + 3.2}]
        }
    }
    set cascodeLeft [expr {$x - $fingers / 2.0 * $cascodePitch - 0.16}]
    set cascodeRight [expr {$x + $fingers / 2.0 * $cascodePitch + 0.16}]
    rect metal2 $cascodeLeft [expr {$cascodeY - 3.5}] $cascodeRight [expr {$cascodeY - 2.6}]
    rect metal2 [expr {$x - 0.3}] 0.3 [expr {$x + 0.3}] [expr {$cascodeY - 2.6}]
    box [expr {$x - 0.3}] 1.5 [expr {$x + 0.3}] 2.0
    label [expr {$side > 0 ? "P" : "N"}]$index c metal2
    return [list $tie $tieOuter [expr {-$half - 0.39}] [expr {$half + 0.39}]]
}

# Whole array: DP cells left of the centre line, DN cells mirrored to the right
proc draw_array {} {
    global cellOrder cellUnits cascodeY cascodePitch switchWidth cascodeWidth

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
    foreach side {1 -1} drain {DP DN} prefix {SP SN} {
        # cells from the outer end inwards
        set edge [expr {-$side * ($sideWidth + 1.0)}]
        foreach index $cellOrder width $widths {
            set x [expr {$edge + $side * $width / 2.0}]
            set tie [array_cell $index $x $side]
            lassign $tie x1 x2 y1 y2
            port_label $prefix$index metal1 $x1 $y1 $x2 $y2
            set edge [expr {$edge + $side * $width}]
        }

        # drain strap, 2.2 um of met2 and met3 over the drain strip ends
        set outer [expr {-$side * ($sideWidth + 1.0)}]
        set inner [expr {-$side * 1.0}]
        via2_area $outer [expr {$cascodeY + 1.0}] $inner [expr {$cascodeY + 3.2}]
        port_label $drain metal3 [expr {min($outer, $inner)}] [expr {$cascodeY + 1.0}] [expr {max($outer, $inner)}] [expr {$cascodeY + 3.2}]
    }
    set left [expr {-$sideWidth - 1.0}]
    set right [expr {$sideWidth + 1.0}]

    # VSS: met2 on the switch sources, met3 beneath the switches
    via2_area $left -0.95 $right -0.3
    rect metal3 $left -3.2 $right -0.3

    # VCAS bar on the cascode gate pads
    rect metal1 $left [expr {$cascodeY + 3.505}] $right [expr {$cascodeY + 4.3}]
    port_label VCAS metal1 -1.0 [expr {$cascodeY + 3.505}] 1.0 [expr {$cascodeY + 4.3}]

    # substrate ring, tied to the VSS bar at both ends
    set ring [list [expr {$left - 2.0}] -4.2 [expr {$right + 2.0}] [expr {$cascodeY + 5.5}]]
    substrate_ring {*}$ring
    lassign $ring rx1 ry1 rx2 ry2
    foreach x [list [expr {$rx1 + 0.3}] [expr {$rx2 - 0.3}]] {
        rect metal2 [expr {min($x, 0) == $x ? $x - 0.3 : $left}] -0.95 [expr {min($x, 0) == $x ? $left : $x + 0.3}] -0.3
        rect m2contact [expr {$x - 0.13}] -0.9 [expr {$x + 0.13}] -0.35
    }
    port_label VSS metal2 -1.0 -0.95 1.0 -0.3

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

# sizes as in the schematic
set tapSeries 7.9
set tapShunt 2.6
set biasLength 10.5
set followerWidth 5.0
set followerLength 0.5
set followerFingers 8
set switchFingerWidth 5.0
set switchFingers 8
set sinkFingerWidth 10.0
set sinkFingers 4
set resetFingerWidth 4.0
set resetFingers 8
set holdSize 22.2
set pitch(nfet_01v8_l050) 0.79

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

proc draw_detector {} {
    global tapSeries tapShunt biasLength followerWidth followerLength followerFingers
    global switchFingerWidth switchFingers sinkFingerWidth sinkFingers resetFingerWidth resetFingers
    global holdSize pitch
    set series [device sky130_fd_pr__cap_mim_m3_1 [list w $tapSeries l $tapSeries]]
    set shunt [device sky130_fd_pr__cap_mim_m3_1 [list w $tapShunt l $tapShunt]]
    set hold [device sky130_fd_pr__cap_mim_m3_1 [list w $holdSize l $holdSize]]
    set bias [device sky130_fd_pr__res_high_po_0p35 [list l $biasLength]]
    set fingers [expr {2 * $followerFingers}]
    set follower [device sky130_fd_pr__nfet_01v8 [list w $followerWidth l $followerLength nf $fingers guard 0 full_metal 1]]
    set dummy [device sky130_fd_pr__nfet_01v8 [list w $followerWidth l $followerLength nf 1 guard 0 full_metal 1]]
    set switch [device sky130_fd_pr__pfet_01v8 [list w $switchFingerWidth l 0.15 nf $switchFingers guard 1 full_metal 1]]
    set sink [device sky130_fd_pr__nfet_01v8 [list w $sinkFingerWidth l 0.5 nf $sinkFingers guard 0 full_metal 1]]
    set reset [device sky130_fd_pr__nfet_01v8 [list w $resetFingerWidth l 0.15 nf $resetFingers guard 0 full_metal 1]]
    load hustel_detector
    select top cell
    box 0 0 0 0

    # follower pair, ABBA along the row, dummies at both ends
    set fpitch $pitch(nfet_01v8_l050)
    set half [expr {$followerWidth / 2.0}]
    place $follower 0 0
    lassign [strap_strips 0 0 $fingers $fpitch [list 0.5 [expr {$half - 0.2}]] [list [expr {0.2 - $half}] -0.5]] fleft fright
    for {set j 0} {$j < $fingers} {incr j} {
        set centre [expr {($j + 0.5 - $fingers / 2.0) * $fpitch}]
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
    set tappY [list [expr {$half + 0.2}] [expr {$half + 0.7}]]
    set tapnY [list [expr {-$half - 0.7}] [expr {-$half - 0.2}]]
    rect metal2 $fleft [lindex $tappY 0] $fright [lindex $tappY 1]
    label TAPP c metal2
    rect metal2 $fleft [lindex $tapnY 0] $fright [lindex $tapnY 1]
    label TAPN c metal2
    box -0.2 1.0 0.2 1.8
    label FD c metal2
    foreach side {-1 1} {
        set x [expr {$side * ($fingers / 2.0 * $fpitch + 1.4)}]
        place $dummy $x 0
        rect metal1 [expr {$x - 0.62}] [expr {-$half - 0.39}] [expr {$x + 0.62}] [expr {$half + 0.39}]
    }

    # tap capacitors side by side: shunt, series | series, shunt
    set capY [expr {$half + 3.6 + $tapSeries / 2.0}]
    set gap 3.0
    set seriesX [expr {$tapSeries / 2.0 + 1.64 + $gap / 2.0}]
    set shuntX [expr {$seriesX + $tapSeries / 2.0 + 1.0 + $tapShunt / 2.0 + 1.64 + 0.2}]
    lassign [mim $series $tapSeries -$seriesX $capY 0] seriesTopP seriesBottomP
    lassign [mim $series $tapSeries $seriesX $capY 1] seriesTopN seriesBottomN
    lassign [mim $shunt $tapShunt -$shuntX $capY 1] shuntTopP shuntBottomP
    lassign [mim $shunt $tapShunt $shuntX $capY 0] shuntTopN shuntBottomN
    port_label DP metal4 {*}$seriesBottomP
    port_label DN metal4 {*}$seriesBottomN

    # TAPP: left pair of top plates, down to the follower bar and the bias resistor
    set stack [list [expr {$half + 1.0}] [expr {$half + 1.8}]]
    foreach side {-1 1} top [list $seriesTopP $seriesTopN] shuntTop [list $shuntTopP $shuntTopN] {
        lassign $shuntTop sx1 sy1 sx2 sy2
        lassign $top tx1 ty1 tx2 ty2
        rect metal4 [expr {$side < 0 ? $sx2 - 0.5 : $tx2 - 0.5}] $sy1 [expr {$side < 0 ? $tx1 + 0.5 : $sx1 + 0.5}] $sy2
        set x1 [expr {$side * 3.5}]
        set x2 [expr {$side * 4.5}]
        via_stack $x1 {*}[lindex $stack 0] $x2 [lindex $stack 1]
        rect metal4 $x1 [lindex $stack 0] $x2 [expr {$ty1 + 0.5}]
    }
    rect metal2 -4.5 [lindex $tappY 0] -3.5 [lindex $stack 1]

    # TAPN continues in met4 past the followers to its bar underneath
    set under [list [expr {-$half - 1.8}] [expr {-$half - 1.0}]]
    via_stack 3.5 [lindex $under 0] 4.5 [lindex $under 1]
    rect metal4 3.5 [lindex $under 0] 4.5 [lindex $stack 1]
    rect metal2 3.5 [lindex $under 0] 4.5 [lindex $tapnY 1]

    # bias resistors, tap end up, VDB end down
    set padLow [expr {$biasLength / 2.0 - 0.055}]
    set padHigh [expr {$biasLength / 2.0 + 2.05}]
    set biasY [expr {$half + 1.4 - ($padLow + $padHigh) / 2.0}]
    set biasX [expr {$fingers / 2.0 * $fpitch + 4.4}]
    set vdbY [list [expr {$biasY - $padHigh + 0.35}] [expr {$biasY - $padLow - 0.35}]]
    foreach side {-1 1} {
        set x [expr {$side * $biasX}]
        place $bias $x $biasY
        strip_via1 $x {*}$stack
        rect metal2 [expr {$x + $side * 0.3}] [lindex $stack 0] [expr {$side * 3.5}] [lindex $stack 1]
        strip_via1 $x {*}$vdbY
    }
    rect metal2 [expr {-$biasX - 0.3}] [lindex $vdbY 0] [expr {$biasX + 0.3}] [lindex $vdbY 1]
    port_label VDB metal2 -1.0 [lindex $vdbY 0] 1.0 [lindex $vdbY 1]

    # dummies tied to the substrate beside them
    foreach side {-1 1} {
        set x [expr {$side * ($fingers / 2.0 * $fpitch + 1.4)}]
        set y1 [expr {$half + 0.75}]
        rect psd [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] [expr {$y1 + 0.6}]
        rect psc [expr {$x - 0.085}] [expr {$y1 + 0.215}] [expr {$x + 0.085}] [expr {$y1 + 0.385}]
        rect locali [expr {$x - 0.3}] [expr {$y1 + 0.1}] [expr {$x + 0.3}] [expr {$y1 + 0.5}]
        rect viali [expr {$x - 0.085}] [expr {$y1 + 0.215}] [expr {$x + 0.085}] [expr {$y1 + 0.385}]
        rect metal1 [expr {$x - 0.62}] [expr {$half + 0.39}] [expr {$x + 0.62}] [expr {$y1 + 0.5}]
    }

    # switch, sink and reset in a row under the resistors
    set rowY [expr {[lindex $vdbY 0] - 1.0 - $sinkFingerWidth / 2.0 - 0.6}]
    set switchX -6.0
    set sinkX 3.5
    set spitch $pitch(nfet_01v8_l050)
    set resetX [expr {$sinkX + $sinkFingers / 2.0 * $spitch + 1.2 + $resetFingers / 2.0 * 0.48 + 1.0}]
    place $switch $switchX $rowY
    place $sink $sinkX $rowY
    place $reset $resetX $rowY
    set swHalf [expr {$switchFingerWidth / 2.0}]
    set skHalf [expr {$sinkFingerWidth / 2.0}]
    set rsHalf [expr {$resetFingerWidth / 2.0}]
    lassign [strap_strips $switchX $rowY $switchFingers 0.48 [list [expr {0.2 - $swHalf}] -0.3] [list 0.3 [expr {$swHalf - 0.2}]]] swLeft swRight
    lassign [strap_strips $sinkX $rowY $sinkFingers $spitch [list [expr {0.2 - $skHalf}] -0.3] [list 0.3 [expr {$skHalf - 0.2}]]] skLeft skRight
    lassign [strap_strips $resetX $rowY $resetFingers 0.48 [list [expr {0.2 - $rsHalf}] -0.3] [list 0.3 [expr {$rsHalf - 0.2}]]] rsLeft rsRight
    set discharge [gate_loop $switchX $rowY $switchFingers 0.48 $switchFingerWidth 1]
    set nb [gate_loop $sinkX $rowY $sinkFingers $spitch $sinkFingerWidth 1]
    set discharge2 [gate_loop $resetX $rowY $resetFingers 0.48 $resetFingerWidth 1]
    port_label NB metal1 {*}$nb

    # n-well ring of the switch to VDD, on its left side
    set ringX [expr {$switchX - $switchFingers / 2.0 * 0.48 - 0.575}]
    rect viali [expr {$ringX}] [expr {$rowY - 1.0}] [expr {$ringX + 0.17}] [expr {$rowY + 1.0}]
    rect metal1 [expr {$ringX - 0.03}] [expr {$rowY - 1.2}] [expr {$ringX + 0.2}] [expr {$rowY + 1.2}]
    rect metal1 [expr {$ringX - 1.0}] [expr {$rowY - 1.2}] [expr {$ringX + 0.2}] [expr {$rowY - 0.4}]
    rect m2contact [expr {$ringX - 0.9}] [expr {$rowY - 1.1}] [expr {$ringX - 0.5}] [expr {$rowY - 0.5}]
    rect metal2 [expr {$ringX - 1.0}] [expr {$rowY - 1.2}] $swLeft [expr {$rowY - 0.3}]
    port_label VDD metal2 [expr {$ringX - 1.0}] [expr {$rowY - 1.2}] [expr {$ringX - 0.4}] [expr {$rowY - 0.3}]

    # DISCH: both gate ties down to one met2 bar
    set dischY [list [expr {$rowY - $skHalf - 2.2}] [expr {$rowY - $skHalf - 1.6}]]
    foreach tie [list $discharge $discharge2] {
        lassign $tie x1 y1 x2 y2
        rect metal1 $x1 [lindex $dischY 0] $x2 $y2
        rect m2contact [expr {$x1 + 0.02}] [expr {[lindex $dischY 0] + 0.17}] [expr {$x2 - 0.02}] [expr {[lindex $dischY 1] - 0.17}]
    }
    rect metal2 [lindex $discharge 0] [lindex $dischY 0] [lindex $discharge2 2] [lindex $dischY 1]
    port_label DISCH metal2 -1.0 [lindex $dischY 0] 1.0 [lindex $dischY 1]

    # FD: follower drain bar down to the switch drains in met3
    set swDrain [list [expr {$rowY + 0.3}] [expr {$rowY + $swHalf - 0.2}]]
    via2_area -1.0 0.6 0.0 [expr {$half - 0.3}]
    rect metal3 -1.0 [lindex $swDrain 0] 0.0 [expr {$half - 0.3}]
    via2_area $swLeft [lindex $swDrain 0] -1.0 [lindex $swDrain 1]
    rect metal3 $swLeft [lindex $swDrain 0] 0.0 [lindex $swDrain 1]

    # HOLD: follower source bar down to the sink and reset drains and the hold capacitor
    set holdBand [list [expr {$rowY + 0.3}] [expr {$rowY + $rsHalf - 0.2}]]
    rect metal2 $skRight [lindex $holdBand 0] $rsLeft [lindex $holdBand 1]
    via2_area 2.2 [expr {0.3 - $half}] 3.2 -0.6
    rect metal3 2.2 [expr {$rowY - $skHalf - 3.0}] 3.2 -0.6
    via2_area 2.2 [lindex $holdBand 0] 3.2 [lindex $holdBand 1]
    port_label HOLD metal2 2.2 [expr {0.3 - $half}] 3.2 -0.6

    # hold capacitor under the row
    set holdY [expr {$rowY - $skHalf - 6.1 - $holdSize / 2.0}]
    lassign [mim $hold $holdSize 0 $holdY 0] holdTop holdBottom
    lassign $holdTop hx1 hy1 hx2 hy2
    rect metal4 2.2 [expr {$hy2 - 1.0}] 3.2 [expr {$rowY - $skHalf - 2.4}]
    via_stack 2.2 [expr {$rowY - $skHalf - 3.4}] 3.2 [expr {$rowY - $skHalf - 2.4}]

    # VSS: sink and reset sources, shunt and hold bottom plates, substrate ring
    set left [expr {-$shuntX - $tapShunt / 2.0 - 4.0}]
    set right [expr {$shuntX + $tapShunt / 2.0 + 4.0}]
    set bottom [expr {$holdY - $holdSize / 2.0 - 2.0}]
    set top [expr {$capY + $tapSeries / 2.0 + 2.0}]
    substrate_ring $left $bottom $right $top
    set vssBand [list [expr {$rowY + 0.2 - $rsHalf}] [expr {$rowY - 0.3}]]
    rect metal2 $skLeft [lindex $vssBand 0] [expr {$right - 0.05}] [lindex $vssBand 1]
    rect m2contact [expr {$right - 0.43}] [expr {[lindex $vssBand 0] + 0.1}] [expr {$right - 0.17}] [expr {[lindex $vssBand 1] - 0.1}]
    port_label VSS metal2 [expr {$right - 2.0}] [lindex $vssBand 0] [expr {$right - 1.0}] [lindex $vssBand 1]
    foreach bottomPlate [list $shuntBottomP $shuntBottomN $holdBottom] side {-1 1 1} {
        lassign $bottomPlate x1 y1 x2 y2
        set edge [expr {$side < 0 ? $left + 0.3 : $right - 0.3}]
        set ym [expr {($y1 + $y2) / 2.0}]
        set plate [expr {$side < 0 ? $x1 + 0.2 : $x2 - 0.2}]
        rect metal3 $plate [expr {$ym - 0.5}] [expr {$plate + $side * 1.9}] [expr {$ym + 0.5}]
        via2_area [expr {$plate + $side * 0.9}] [expr {$ym - 0.5}] [expr {$plate + $side * 1.9}] [expr {$ym + 0.5}]
        rect metal2 [expr {$plate + $side * 0.9}] [expr {$ym - 0.5}] [expr {$edge + $side * 0.3}] [expr {$ym + 0.5}]
        rect m2contact [expr {$edge - 0.13}] [expr {$ym - 0.4}] [expr {$edge + 0.13}] [expr {$ym + 0.4}]
    }
}

# Flat extraction with parallel fingers merged, capacitance only, ports in the
# schematic's order. Merging keeps the whole-chip runs near the schematic's
# device count, about a tenth of the fingers that Magic finds.
proc extract_merged {cell} {
    global build
    set handle [open [file join $build .. .. spice $cell.spice] r]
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
