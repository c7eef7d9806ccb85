#!/usr/bin/env tclsh
# make stopped-carrier: the whole chip with the carrier stopped high and low, restarted, and a code step from 63 to 0
#
# usage: tclsh bench/stopped_carrier.tcl run CORNER SECTION | join RECORD SECTION ...

set here [file dirname [info script]]
source [file join $here deck.tcl]
source [file join $here measure.tcl]

# Timeline at 1.6 GHz, code 63: 20 cycles running, 10 ns stopped high, 20
# cycles running, 10 ns stopped low, 20 cycles running, AMP to 0 for 10
# cycles, AMP back to 63 for 10 cycles.
set fcarrier 1.6e9
set cycle [expr {1.0 / $fcarrier}]
set edge 60e-12
set stopTime 10e-9

# Carrier PWL for a list of {running cycles} or {stopped level seconds}
proc carrier {vdd segments inverted} {
    global cycle edge
    set points {}
    set t 0.0
    set level [expr {$inverted ? $vdd : 0.0}]
    lappend points 0 $level
    foreach segment $segments {
        if {[lindex $segment 0] eq "running"} {
            for {set i 0} {$i < 2 * [lindex $segment 1]} {incr i} {
                set next [expr {$level > 0.0 ? 0.0 : $vdd}]
                lappend points $t $level [expr {$t + $edge}] $next
                set level $next
                set t [expr {$t + $cycle / 2.0}]
            }
        } else {
            lassign $segment kind high seconds
            set next [expr {($high != $inverted) ? $vdd : 0.0}]
            if {$next != $level} {
                lappend points $t $level [expr {$t + $edge}] $next
                set level $next
            }
            set t [expr {$t + $seconds}]
        }
    }
    return [list "pwl([join $points { }])" $t]
}

# Highest drain of the four ways between t0 and t1
proc drain_peak {table times t0 t1} {
    set peak 0.0
    foreach way {0 1 2 3} {
        foreach side {dp dn} {
            set peak [expr {max($peak, [measure::peak $times [measure::column $table v(xdut.xpa.$side$way)] $t0 $t1])}]
        }
    }
    return $peak
}

proc run_case {corner section} {
    global fcarrier cycle stopTime
    set setting [dict create signoff 0 corner $corner \
        vdd [deck::corner_value $corner vdd] vdrain [deck::corner_value $corner vdrain]]
    set vdd [dict get $setting vdd]
    set segments [list {running 20} [list stopped 1 $stopTime] {running 20} [list stopped 0 $stopTime] {running 40}]
    lassign [carrier $vdd $segments 0] carp stop
    lassign [carrier $vdd $segments 1] carn
    set marks {}
    set t 0.0
    foreach segment $segments {
        set length [expr {[lindex $segment 0] eq "running" ? [lindex $segment 1] * $cycle : [lindex $segment 2]}]
        lappend marks [list [lindex $segment 0] $t [expr {$t + $length}]]
        set t [expr {$t + $length}]
    }
    set step [expr {$stop - 20 * $cycle}]
    set stepUp [expr {$stop - 10 * $cycle}]
    set amp [deck::code_sources $vdd [list [list 0 63] [list $step 0] [list $stepUp 63]]]
    set lines [deck::chip "stopped carrier, $corner" $setting hustel $fcarrier 0 0 {} \
        [dict create carp $carp carn $carn amp $amp]]
    set vectors {i(vvdrain) i(vvdd) v(rfout)}
    foreach way {0 1 2 3} {
        lappend vectors v(xdut.xpa.dp$way) v(xdut.xpa.dn$way)
    }
    lappend lines \
        ".save [join $vectors { }]" \
        ".tran [expr {$cycle / 64}] $stop" \
        ".control" "run" "set wr_singlescale" "set wr_vecnames" "wrdata stopped.dat [join $vectors { }]" ".endc" ".end"
    set folder [file join $deck::root build stopped_carrier $corner]
    file mkdir $folder
    deck::write [file join $folder stopped.sp] $lines
    deck::spiceinit $folder
    deck::run_ngspice $folder stopped.sp

    set table [measure::read_table [file join $folder stopped.dat]]
    set times [measure::column $table time]
    set names {start stop_high restart_1 stop_low restart_2}
    set rows {}
    foreach mark $marks name $names {
        lassign $mark kind t0 t1
        if {$name eq "restart_2"} {
            set t1 $step
        }
        set peak [drain_peak $table $times $t0 $t1]
        # static current over the last 3 ns of a stop
        set current [expr {-1000.0 * [measure::mean $times [measure::column $table i(vvdrain)] [expr {$t1 - 3e-9}] $t1]}]
        lappend rows [format "%-10s %-8s %7.2f  %8.3f  %9.3f" $name $kind [expr {$t0 * 1e9}] $peak $current]
    }
    set current [expr {-1000.0 * [measure::mean $times [measure::column $table i(vvdrain)] [expr {$stepUp - 3 * $cycle}] $stepUp]}]
    lappend rows [format "%-10s %-8s %7.2f  %8.3f  %9.3f" code_0 running [expr {$step * 1e9}] [drain_peak $table $times $step $stepUp] $current]
    set current [expr {-1000.0 * [measure::mean $times [measure::column $table i(vvdrain)] [expr {$stop - 3 * $cycle}] $stop]}]
    lappend rows [format "%-10s %-8s %7.2f  %8.3f  %9.3f" code_63 running [expr {$stepUp * 1e9}] [drain_peak $table $times $stepUp $stop] $current]

    # AMP edges are 60 ps long, so each step is dated at the middle of its edge
    lappend rows "# code step   delay_50_ns  delay_90_ns (AMP edge to RFOUT envelope)"
    set rfout [measure::column $table v(rfout)]
    foreach {label at} [list 63_to_0 $step 0_to_63 $stepUp] {
        lassign [measure::envelope_delay $times $rfout $fcarrier [expr {$at + 30e-12}] [expr {8 * $cycle}]] half most
        lappend rows [format "%-12s %10.3f  %11.3f" $label [expr {$half * 1e9}] [expr {$most * 1e9}]]
    }
    deck::write $section [concat [list "# $corner" "# segment   carrier  from_ns  drain_peak_v  vdrain_ma"] $rows]
}

if {[catch {
    switch -- [lindex $argv 0] {
        run {
            run_case [lindex $argv 1] [lindex $argv 2]
        }
        join {
            deck::join_record [lindex $argv 1] [list \
                "# Whole chip at code 63 with the carrier stopped and restarted, then AMP stepped to 0 and back to 63; drawn core extracted" \
                "# Each segment's drain peak runs to the next event; restart_2 ends at the step to code 0" \
                "# vdrain_ma is the mean VDRAIN current over the last 3 ns of each stop, and of the last 3 cycles at each code" \
                "# Generated by bench/stopped_carrier.tcl (make stopped-carrier): do not edit"] [lrange $argv 2 end]
        }
        default {
            error "usage: stopped_carrier.tcl run CORNER SECTION | join RECORD SECTION ..."
        }
    }
} message]} {
    puts stderr "stopped_carrier: $message"
    exit 1
}
