#!/usr/bin/env tclsh
# make crossed: each block's shortest bench at the crossed corners, against its budgets
#
# usage: tclsh bench/crossed.tcl run BLOCK CORNER SECTION | run chip CORNER MHZ SECTION
#            | join RECORD SECTION ...

set here [file dirname [info script]]
source [file join $here deck.tcl]

# block: deck, parameters, and budgets as {figure min max}; an empty bound is open
set blocks {
    carrier {
        deck tests/cases/carrier_activity.sp
        parameters {}
        budgets {
            {start_ns 0 2} {stop_high_ns 0 2} {restart_ns 0 2} {stop_low_ns 0 2}
            {grade_off_ns 0.15 0.5} {grade_on_ns 0.15 0.5} {first_off_ns 0.15 0.5} {first_on_ns 0.15 0.5}
            {gap_off_min_ns 0.15 {}} {gap_off_max_ns {} 0.5} {gap_on_min_ns 0.15 {}} {gap_on_max_ns {} 0.5}
            {duty_pct 47 53} {running_fraction 0.9 {}}
        }
    }
    detector {
        deck bench/detector_law.sp
        parameters {}
        budgets {
            {gate_peak_v {} 1.98} {hold_end_disch_mv {} 20} {atest_end_disch_mv {} 20} {settling_db {} 0.05}
        }
    }
    way {
        deck bench/one_way.sp
        parameters {}
        budgets {
            {amplitude_v 3.0 {}} {switch_peak_v {} 1.98} {drain_peak_v {} 5.5}
        }
    }
}

proc figures_of {log} {
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# whole chip, code 63, against the rows that the reference's corners bear on
set chip_budgets {{pout_dbm 17 {}} {drain_peak_v {} 5.5} {balance_pct {} 6}}

proc run_chip {corner megahertz section} {
    global chip_budgets here
    if {![string is integer -strict $megahertz]} {
        error "carrier $megahertz is not a whole number of MHz"
    }
    set point [file join $deck::root build crossed chip_${corner}_$megahertz.txt]
    exec tclsh [file join $here band_point.tcl] $corner ${megahertz}e6 $point
    set handle [open $point r]
    set figures [figures_of [read $handle]]
    close $handle
    set lines {}
    foreach budget $chip_budgets {
        lassign $budget name low high
        if {![dict exists $figures $name]} {
            error "chip at $corner printed no $name"
        }
        lappend lines [budget_line chip@$megahertz $corner $name [dict get $figures $name] $low $high]
    }
    deck::write $section $lines
}

proc budget_line {block corner name value low high} {
    set met [expr {($low eq {} || $value >= $low) && ($high eq {} || $value <= $high)}]
    return [format "%-8s %-11s %-18s %10.4g   %-6s %-6s %s" $block $corner $name $value \
        [expr {$low eq {} ? "-" : $low}] [expr {$high eq {} ? "-" : $high}] [expr {$met ? "met" : "MISSED"}]]
}

proc run_block {block corner section} {
    global blocks here
    if {![dict exists $blocks $block]} {
        error "unknown block $block"
    }
    set spec [dict get $blocks $block]
    set folder [file join $deck::root build crossed ${block}_$corner]
    exec tclsh [file join $here run_deck.tcl] [file join $deck::root [dict get $spec deck]] $folder $corner \
        {*}[dict get $spec parameters]
    set handle [open [file join $folder run.log] r]
    set figures [figures_of [read $handle]]
    close $handle

    # the carrier's running level is judged against the corner's own supply
    if {[dict exists $figures running_min_v]} {
        dict set figures running_fraction [expr {[dict get $figures running_min_v] / [deck::corner_value $corner vdd]}]
    }
    set lines {}
    foreach budget [dict get $spec budgets] {
        lassign $budget name low high
        if {![dict exists $figures $name]} {
            error "$block at $corner printed no $name"
        }
        lappend lines [budget_line $block $corner $name [dict get $figures $name] $low $high]
    }
    deck::write $section $lines
}

if {[catch {
    switch -- [lindex $argv 0] {
        run {
            if {[lindex $argv 1] eq "chip"} {
                run_chip {*}[lrange $argv 2 4]
            } else {
                run_block {*}[lrange $argv 1 3]
            }
        }
        join {
            deck::join_record [lindex $argv 1] [list \
                "# Crossed corners: each block's shortest bench once, schematic but for the detector, which is extracted; the combiner's capacitor corners are in combiner.txt" \
                "# ss_cold: ss, both supplies 5% low, -40 C; ff_hot_low: ff, both supplies 5% low, 85 C" \
                "# ss_rc_low: ss, resistors and capacitors low, 27 C; ff_rc_high: ff, resistors and capacitors high, 27 C" \
                "# chip: whole chip, code 63, drawn core extracted, at the carrier in MHz after the @" \
                "# ss_cold_rc_high: ss, both supplies 5% low, resistors and capacitors high, -40 C" \
                "# ff_hot_rc_low: ff, both supplies 5% high, resistors and capacitors low, 85 C" \
                "# Generated by bench/crossed.tcl (make crossed): do not edit" \
                "# block    corner      figure                  value   min    max    result"] [lrange $argv 2 end] 0
        }
        default {
            error "usage: crossed.tcl run BLOCK CORNER SECTION | run chip CORNER MHZ SECTION | join RECORD SECTION ..."
        }
    }
} message]} {
    puts stderr "crossed: $message"
    exit 1
}
