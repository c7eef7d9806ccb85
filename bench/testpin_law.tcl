# Test-pin conversion: reading to drain swing through the nominal detector law and one gain

namespace eval testpin {
    variable trimfile [file normalize [file join [file dirname [info script]] .. model testpin_trim.tcl]]
}

# Swing for a reading above the replica, by linear interpolation in the law
# {{difference swing} ...}, extended along the end segments
proc testpin::law_swing {law difference} {
    if {[llength $law] < 2} {
        error "detector law needs at least two points"
    }
    set previous {}
    foreach point $law {
        if {[llength $point] != 2} {
            error "detector law point '$point' is not a pair"
        }
        if {$previous ne {} && [lindex $point 0] <= [lindex $previous 0]} {
            error "detector law does not rise at [lindex $point 0]"
        }
        set previous $point
    }
    set index 1
    while {$index < [llength $law] - 1 && $difference > [lindex $law $index 0]} {
        incr index
    }
    lassign [lindex $law [expr {$index - 1}]] x0 y0
    lassign [lindex $law $index] x1 y1
    return [expr {$y0 + ($difference - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
}

proc testpin::error_db {estimate swing} {
    if {$estimate <= 0.0 || $swing <= 0.0} {
        error "no swing to compare ($estimate against $swing)"
    }
    return [expr {20.0 * log10($estimate / $swing)}]
}

proc testpin::load_trim {} {
    variable trimfile
    if {![file readable $trimfile]} {
        error "no test-pin trim $trimfile (run make trim)"
    }
    namespace eval ::testpin::trim {}
    source $trimfile
    foreach name {law gain} {
        if {![info exists ::testpin::trim::$name]} {
            error "test-pin trim has no $name"
        }
    }
    return [list $::testpin::trim::law $::testpin::trim::gain]
}

# Every window must read its own source at the requested code: the bus shows
# the code, and SEL picks way k in window k and the replica in the last one.
proc testpin::check_windows {table windows code vdd} {
    set times [measure::column $table time]
    set threshold [expr {0.5 * $vdd}]
    foreach window $windows source {0 1 2 3 4} {
        lassign $window t0 t1
        set seen [measure::code_seen $table $t0 $t1 $vdd]
        if {$seen != $code} {
            error "window $source read code $seen, not $code"
        }
        foreach line {0 1 2 3 4} {
            set values [measure::column $table v(xdut.sel$line)]
            if {$line == $source} {
                set low [measure::trough $times $values $t0 $t1]
                if {$low < $threshold} {
                    error "SEL$line falls to [format %.3f $low] V in the window of source $source"
                }
            } else {
                set high [measure::peak $times $values $t0 $t1]
                if {$high > $threshold} {
                    error "SEL$line rises to [format %.3f $high] V in the window of source $source"
                }
            }
        }
    }
}

# Readings, swings and errors of one run at one code. Windows are the five
# reading windows (ways 0 to 3, then the replica); disch holds the DISCH pulses.
proc testpin::figures {table windows disch fcarrier vdd code {law {}} {gain {}}} {
    if {$law eq {}} {
        lassign [load_trim] law gain
    }
    if {[llength $windows] != 5} {
        error "testpin needs five reading windows"
    }
    check_windows $table $windows $code $vdd
    set times [measure::column $table time]
    set atest [measure::column $table v(atest)]

    set readings {}
    foreach window $windows {
        lappend readings [measure::mean $times $atest {*}$window]
    }
    set replica [lindex $readings 4]

    set worst 0.0
    set worstUntrimmed 0.0
    set figures [dict create]
    foreach way {0 1 2 3} {
        lassign [lindex $windows $way] t0 t1
        set dp [measure::column $table v(xdut.xpa.dp$way)]
        set dn [measure::column $table v(xdut.xpa.dn$way)]
        set swing [expr {0.5 * [measure::magnitude [measure::phasor $times [measure::difference $dp $dn] $fcarrier $t0 $t1]]}]
        set untrimmed [law_swing $law [expr {[lindex $readings $way] - $replica}]]
        set error [error_db [expr {$gain * $untrimmed}] $swing]
        set errorUntrimmed [error_db $untrimmed $swing]
        set worst [expr {max($worst, abs($error))}]
        set worstUntrimmed [expr {max($worstUntrimmed, abs($errorUntrimmed))}]
        dict set figures way${way}_reading_mv [format %.2f [expr {1000.0 * [lindex $readings $way]}]]
        dict set figures way${way}_swing_v [format %.4f $swing]
        dict set figures way${way}_error_db [format %.3f $error]
    }
    dict set figures replica_mv [format %.2f [expr {1000.0 * $replica}]]

    # how far the pin still moves across each window, first half against second
    set settling 0.0
    foreach way {0 1 2 3} {
        lassign [lindex $windows $way] t0 t1
        set middle [expr {0.5 * ($t0 + $t1)}]
        set early [law_swing $law [expr {[measure::mean $times $atest $t0 $middle] - $replica}]]
        set late [law_swing $law [expr {[measure::mean $times $atest $middle $t1] - $replica}]]
        set settling [expr {max($settling, abs([error_db $late $early]))}]
    }
    lassign [lindex $windows 4] t0 t1
    set middle [expr {0.5 * ($t0 + $t1)}]
    dict set figures settling_db [format %.4f $settling]
    dict set figures replica_settling_mv [format %.2f [expr {1000.0 * abs([measure::mean $times $atest $middle $t1] - [measure::mean $times $atest $t0 $middle])}]]

    # drain peak over the whole run
    set start [lindex $times 0]
    set end [lindex $times end]
    set drainPeak 0.0
    foreach way {0 1 2 3} {
        foreach name [list v(xdut.xpa.dp$way) v(xdut.xpa.dn$way)] {
            set drainPeak [expr {max($drainPeak, [measure::peak $times [measure::column $table $name] $start $end])}]
        }
    }
    dict set figures drain_peak_v [format %.4f $drainPeak]
    dict set figures error_db [format %.3f $worst]
    dict set figures untrimmed_error_db [format %.3f $worstUntrimmed]
    dict set figures law_gain [format %.4f $gain]

    # code on the bus during the readings
    dict set figures code_seen [measure::code_seen $table {*}[lindex $windows 0] $vdd]

    # hold and pin at the end of DISCH, supply current during it
    set holdEnd 0.0
    set atestEnd 0.0
    set dischCurrent 0.0
    foreach pulse $disch {
        lassign $pulse start end
        set tail [expr {$end - 0.3e-9}]
        foreach name {v(xdut.xpa.hold0) v(xdut.xpa.hold1) v(xdut.xpa.hold2) v(xdut.xpa.hold3) v(xdut.xpa.rhold)} {
            set holdEnd [expr {max($holdEnd, [measure::peak $times [measure::column $table $name] $tail $end])}]
        }
        set atestEnd [expr {max($atestEnd, [measure::peak $times $atest $tail $end])}]
        set dischCurrent [expr {max($dischCurrent, -[measure::mean $times [measure::column $table i(vvdd)] $start $end])}]
    }
    dict set figures hold_end_disch_mv [format %.2f [expr {1000.0 * $holdEnd}]]
    dict set figures atest_end_disch_mv [format %.2f [expr {1000.0 * $atestEnd}]]
    dict set figures vdd_disch_ma [format %.3f [expr {1000.0 * $dischCurrent}]]
    return $figures
}
