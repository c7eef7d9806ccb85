#!/usr/bin/env tclsh
# Known-answer tests of the test-pin conversion and its figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure.tcl]
source [file join $root bench testpin_law.tcl]
source [file join $root tests check.tcl]

# law interpolation and its ends
set law {{0.1 0.5} {0.5 1.5} {0.9 2.1}}
check law_inside {[near [testpin::law_swing $law 0.3] 1.0 1e-9]}
check law_point {[near [testpin::law_swing $law 0.5] 1.5 1e-9]}
check law_above {[near [testpin::law_swing $law 1.1] 2.4 1e-9]}
check law_below {[near [testpin::law_swing $law 0.0] 0.25 1e-9]}
check law_not_rising {[raises {testpin::law_swing {{0.1 0.5} {0.1 0.7}} 0.2}]}
check law_one_point {[raises {testpin::law_swing {{0.1 0.5}} 0.2}]}
check law_bad_point {[raises {testpin::law_swing {{0.1 0.5} {0.2}} 0.2}]}

# error sign and size
check error_high {[near [testpin::error_db 2.0 1.0] 6.0206 1e-3]}
check error_low {[near [testpin::error_db 1.0 2.0] -6.0206 1e-3]}
check error_no_swing {[raises {testpin::error_db 1.0 0.0}]}

# a made-up run: five windows of 10 cycles with known readings and drain swings
set f 1.6e9
set pi [expr {acos(-1)}]
proc made_up_run {order {garble {}}} {
    global f pi
    set windows {}
    for {set k 0} {$k < 5} {incr k} {
        lappend windows [list [expr {(50 * $k + 30) / $f}] [expr {(50 * $k + 40) / $f}]]
    }
    # reading above the replica, and the drain amplitude that the law and gain
    # turn it into; one way reads 1 dB high
    set replica 0.07
    set differences {0.20 0.25 0.30 0.35}
    set amplitudes {}
    foreach d $differences way {0 1 2 3} {
        set amplitude [expr {1.1 * 2.0 * $d}]
        if {$way == $order} {
            set amplitude [expr {$amplitude / pow(10.0, 1.0 / 20.0)}]
        }
        lappend amplitudes $amplitude
    }
    set table [dict create time {} v(atest) {} i(vvdd) {} v(xdut.xpa.rhold) {}]
    foreach way {0 1 2 3} {
        dict set table v(xdut.xpa.dp$way) {}
        dict set table v(xdut.xpa.dn$way) {}
        dict set table v(xdut.xpa.hold$way) {}
    }
    foreach bit {0 1 2 3 4 5} {
        dict set table v(xdut.code$bit) {}
    }
    foreach line {0 1 2 3 4} {
        dict set table v(xdut.sel$line) {}
    }
    set end [expr {250.0 / $f}]
    for {set i 0} {$i <= 250 * 64} {incr i} {
        set t [expr {$i / (64.0 * $f)}]
        set window [expr {int($t * $f) / 50}]
        set atest [expr {$window < 4 ? $replica + [lindex $differences $window] : $replica}]
        # way 1's reading still rises by 20 mV across its window
        if {$window == 1} {
            set atest [expr {$atest + 0.02 * ($t * $f - 80.0) / 10.0}]
        }
        dict lappend table time $t
        dict lappend table v(atest) $atest
        dict lappend table i(vvdd) -0.012
        dict lappend table v(xdut.xpa.rhold) 0.005
        foreach way {0 1 2 3} {
            set swing [expr {[lindex $amplitudes $way] * cos(2 * $pi * $f * $t)}]
            dict lappend table v(xdut.xpa.dp$way) [expr {2.5 + $swing}]
            dict lappend table v(xdut.xpa.dn$way) [expr {2.5 - $swing}]
            dict lappend table v(xdut.xpa.hold$way) 0.004
        }
        # SEL one-hot on the window's source, unless garbled
        set code 16
        set high [list $window]
        switch -- $garble {
            sel_wrong { if {$window == 2} { set high 3 } }
            sel_two { if {$window == 1} { set high {0 1} } }
            sel_none { if {$window == 4} { set high {} } }
            code_wrong { if {$window == 3} { set code 40 } }
        }
        foreach bit {0 1 2 3 4 5} {
            dict lappend table v(xdut.code$bit) [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
        }
        foreach line {0 1 2 3 4} {
            dict lappend table v(xdut.sel$line) [expr {$line in $high ? 1.8 : 0.0}]
        }
    }
    if {$garble eq "sel_missing"} {
        dict unset table v(xdut.sel2)
    }
    set disch [list [list [expr {45.0 / $f}] [expr {48.0 / $f}]]]
    return [testpin::figures $table $windows $disch $f 1.8 16 {{0.0 0.0} {1.0 2.0}} 1.1]
}
foreach order {3 0} {
    set figures [made_up_run $order]
    check worst_error_way$order {[near [dict get $figures error_db] 1.0 0.01]}
    check untrimmed_error_way$order {[near [dict get $figures untrimmed_error_db] [expr {20 * log10(1.1)}] 0.01]}
    check one_way_high_way$order {[near [dict get $figures way${order}_error_db] 1.0 0.01]}
}
check settling {[near [dict get $figures settling_db] [expr {20 * log10(0.265 / 0.255)}] 0.002]}
check replica_settled {[near [dict get $figures replica_settling_mv] 0.0 0.01]}
check drain_peak {[near [dict get $figures drain_peak_v] [expr {2.5 + 1.1 * 2.0 * 0.35}] 0.002]}
check code_seen {[dict get $figures code_seen] == 16}
check replica_reading {[near [dict get $figures replica_mv] 70.0 0.1]}
check hold_at_disch {[near [dict get $figures hold_end_disch_mv] 5.0 0.01]}
check vdd_during_disch {[near [dict get $figures vdd_disch_ma] 12.0 0.01]}
check four_windows_fail {[raises {testpin::figures [dict create] {{0 1} {1 2}} {} 1.6e9 1.8 16 {{0 0} {1 1}} 1.0}]}

# a reading tied to the wrong source or code fails the run
foreach garble {sel_wrong sel_two sel_none code_wrong sel_missing} {
    check window_$garble {[raises {made_up_run 3 $garble}]}
}

report
