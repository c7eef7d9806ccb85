# Waveform measurements for the Hustel benches
#
# Every figure is taken over a window of whole carrier cycles from ngspice
# wrdata output (one time column, then one column per vector).

namespace eval measure {}

proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "waveform file $path holds no data"
    }
    set names [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end]
    set columns [dict create time {}]
    foreach name $names {
        dict set columns $name {}
    }
    set width [expr {[llength $names] + 1}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "line $row of $path has [llength $values] fields, not $width"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "line $row of $path holds '$value', not a number"
            }
        }
        dict lappend columns time [lindex $values 0]
        set index 1
        foreach name $names {
            dict lappend columns $name [lindex $values $index]
            incr index
        }
    }
    return $columns
}

proc measure::read_parameters {path} {
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set handle [open $path r]
    set parameters [dict create]
    foreach line [split [string trim [read $handle]] "\n"] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $handle
            error "parameter file $path has a bad line '$line'"
        }
        dict set parameters {*}$line
    }
    close $handle
    return $parameters
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform has no vector $name"
    }
    return [dict get $table $name]
}

# Samples of one vector between t0 and t1, with both ends interpolated in
proc measure::window {times values t0 t1} {
    if {$t1 <= $t0} {
        error "empty window $t0 to $t1"
    }
    # wrdata rounds times to 11 digits, so the ends may fall short by a hair
    set slack [expr {1e-9 * abs($t1)}]
    if {[lindex $times 0] > $t0 + $slack || [lindex $times end] < $t1 - $slack} {
        error "waveform from [lindex $times 0] to [lindex $times end] does not cover $t0 to $t1"
    }
    set outTimes {}
    set outValues {}
    set previousTime {}
    set previousValue {}
    foreach time $times value $values {
        if {$previousTime ne {}} {
            foreach edge [list $t0 $t1] {
                if {$previousTime < $edge && $time > $edge} {
                    set share [expr {($edge - $previousTime) / ($time - $previousTime)}]
                    lappend outTimes $edge
                    lappend outValues [expr {$previousValue + $share * ($value - $previousValue)}]
                }
            }
        }
        if {$time >= $t0 - $slack && $time <= $t1 + $slack} {
            lappend outTimes $time
            lappend outValues $value
        }
        set previousTime $time
        set previousValue $value
    }
    return [list $outTimes $outValues]
}

# Trapezoidal integral of the samples times cos and sin of the harmonic,
# returned as the complex amplitude {real imaginary} of x(t) = A cos(wt + phi)
proc measure::phasor {times values frequency t0 t1 {harmonic 1}} {
    lassign [window $times $values $t0 $t1] ts xs
    set omega [expr {2.0 * acos(-1) * $frequency * $harmonic}]
    set real 0.0
    set imaginary 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set ta [lindex $ts [expr {$i - 1}]]
        set tb [lindex $ts $i]
        set xa [lindex $xs [expr {$i - 1}]]
        set xb [lindex $xs $i]
        set step [expr {$tb - $ta}]
        set real [expr {$real + 0.5 * $step * ($xa * cos($omega * $ta) + $xb * cos($omega * $tb))}]
        set imaginary [expr {$imaginary - 0.5 * $step * ($xa * sin($omega * $ta) + $xb * sin($omega * $tb))}]
    }
    set span [expr {$t1 - $t0}]
    return [list [expr {2.0 * $real / $span}] [expr {2.0 * $imaginary / $span}]]
}

proc measure::magnitude {phasor} {
    lassign $phasor real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc measure::mean {times values t0 t1} {
    lassign [window $times $values $t0 $t1] ts xs
    set sum 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set step [expr {[lindex $ts $i] - [lindex $ts [expr {$i - 1}]]}]
        set sum [expr {$sum + 0.5 * $step * ([lindex $xs $i] + [lindex $xs [expr {$i - 1}]])}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

proc measure::peak {times values t0 t1} {
    lassign [window $times $values $t0 $t1] ts xs
    return [tcl::mathfunc::max {*}$xs]
}

proc measure::trough {times values t0 t1} {
    lassign [window $times $values $t0 $t1] ts xs
    return [tcl::mathfunc::min {*}$xs]
}

proc measure::difference {a b} {
    set out {}
    foreach x $a y $b {
        lappend out [expr {$x - $y}]
    }
    return $out
}

proc measure::average {a b} {
    set out {}
    foreach x $a y $b {
        lappend out [expr {0.5 * ($x + $y)}]
    }
    return $out
}

# Code on the chip's CODE bus (vectors v(xdut.code0) to v(xdut.code5)), each
# line read as its mean over the window against half the supply
proc measure::code_seen {table t0 t1 vdd} {
    set times [column $table time]
    set code 0
    foreach bit {0 1 2 3 4 5} {
        if {[mean $times [column $table v(xdut.code$bit)] $t0 $t1] > 0.5 * $vdd} {
            set code [expr {$code | (1 << $bit)}]
        }
    }
    return $code
}

# Largest distance of a phasor from the mean of all, in percent of the mean
proc measure::balance_pct {phasors} {
    if {[llength $phasors] < 2} {
        error "balance needs at least two phasors"
    }
    set real 0.0
    set imaginary 0.0
    foreach phasor $phasors {
        lassign $phasor a b
        set real [expr {$real + $a}]
        set imaginary [expr {$imaginary + $b}]
    }
    set count [llength $phasors]
    set real [expr {$real / $count}]
    set imaginary [expr {$imaginary / $count}]
    set size [expr {hypot($real, $imaginary)}]
    if {$size == 0.0} {
        error "balance of phasors whose mean is zero"
    }
    set worst 0.0
    foreach phasor $phasors {
        lassign $phasor a b
        set worst [expr {max($worst, hypot($a - $real, $b - $imaginary))}]
    }
    return [expr {100.0 * $worst / $size}]
}

# Power of a sine of the given amplitude into a resistor, in dBm
proc measure::dbm {amplitude resistance} {
    if {$amplitude <= 0.0} {
        error "no output amplitude"
    }
    return [expr {10.0 * log10(1000.0 * $amplitude * $amplitude / (2.0 * $resistance))}]
}

# Delay from a code step at tstep to the envelope of a carrier, as the time
# from tstep to 50% and to 90% of the change. The envelope is the fundamental
# over a one-cycle window, dated at the window's centre. The old level is read
# over the two cycles before tstep and the new over the two cycles ending at
# tstep + settle.
proc measure::envelope_delay {times values frequency tstep settle} {
    set cycle [expr {1.0 / $frequency}]
    set before [magnitude [phasor $times $values $frequency [expr {$tstep - 2 * $cycle}] $tstep]]
    set after [magnitude [phasor $times $values $frequency [expr {$tstep + $settle - 2 * $cycle}] [expr {$tstep + $settle}]]]
    set change [expr {$after - $before}]
    if {abs($change) < 0.1 * max(abs($before), abs($after))} {
        error "envelope moves from $before to $after, no step"
    }
    set delays {}
    foreach share {0.5 0.9} {
        set level [expr {$before + $share * $change}]
        set previous {}
        set found {}
        for {set i 0} {$i <= 32 * $settle / $cycle} {incr i} {
            set centre [expr {$tstep - $cycle / 2 + $i * $cycle / 32}]
            set size [magnitude [phasor $times $values $frequency [expr {$centre - $cycle / 2}] [expr {$centre + $cycle / 2}]]]
            set beyond [expr {($size - $level) * $change >= 0.0}]
            if {$beyond && $previous ne {}} {
                lassign $previous earlier earlierSize
                set share [expr {($level - $earlierSize) / ($size - $earlierSize)}]
                set found [expr {$earlier + $share * ($centre - $earlier) - $tstep}]
                break
            } elseif {$beyond} {
                set found [expr {$centre - $tstep}]
                break
            }
            set previous [list $centre $size]
        }
        if {$found eq {}} {
            error "envelope never reaches [expr {int(100 * $share)}]% of its step"
        }
        lappend delays $found
    }
    return $delays
}

# Harmonic over the fundamental of one vector, in dBc
proc measure::harmonic_dbc {times values frequency t0 t1 harmonic} {
    set fundamental [magnitude [phasor $times $values $frequency $t0 $t1]]
    if {$fundamental <= 0.0} {
        error "no fundamental to refer harmonic $harmonic to"
    }
    set level [magnitude [phasor $times $values $frequency $t0 $t1 $harmonic]]
    if {$level <= 0.0} {
        error "no harmonic $harmonic at all"
    }
    return [expr {20.0 * log10($level / $fundamental)}]
}

# Parts of the crest of the drain that peaks highest, over pairs {dp dn} of
# one way each: that drain's mean and fundamental, the differential third
# harmonic of (dp-dn)/2 and the common-mode second and fourth of (dp+dn)/2 of
# its way. Returns a dict with way, side (p or n) and the peak as well.
proc measure::crest_parts {times pairs frequency t0 t1} {
    if {[llength $pairs] == 0} {
        error "crest of no drains"
    }
    set best {}
    set way 0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "way $way is not a pair of drains"
        }
        foreach side {p n} values $pair {
            set top [peak $times $values $t0 $t1]
            if {$best eq {} || $top > [dict get $best peak]} {
                set best [dict create way $way side $side peak $top values $values pair $pair]
            }
        }
        incr way
    }
    lassign [dict get $best pair] dp dn
    set values [dict get $best values]
    set half [lmap x [difference $dp $dn] {expr {0.5 * $x}}]
    set common [average $dp $dn]
    set parts [dict create way [dict get $best way] side [dict get $best side] peak [dict get $best peak] \
        mean [mean $times $values $t0 $t1] \
        h1 [magnitude [phasor $times $values $frequency $t0 $t1]] \
        dm3 [magnitude [phasor $times $half $frequency $t0 $t1 3]] \
        cm2 [magnitude [phasor $times $common $frequency $t0 $t1 2]] \
        cm4 [magnitude [phasor $times $common $frequency $t0 $t1 4]]]
    return $parts
}
