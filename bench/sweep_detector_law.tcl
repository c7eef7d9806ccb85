#!/usr/bin/env tclsh
# make sweep-detector-law: the detector law at -40, 27 and 85 C, and at ss_hot and ff_cold

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here testpin_law.tcl]

namespace eval detector_law {
    # tt at three temperatures, then the two corners at their own temperatures
    variable runs {
        tt_m40  {corner tt temp -40}
        tt_27   {corner tt temp 27}
        tt_85   {corner tt temp 85}
        ss_hot  {corner ss_hot temp {}}
        ff_cold {corner ff_cold temp {}}
    }
    variable reference tt_27
    variable gain_label c40
    # errors count from code 16 at ss_hot upwards
    variable lowest 0.45
}

# Figures printed as "name = value", each name once
proc detector_law::figures {log} {
    set result [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is '$value', not a number"
            }
            if {[dict exists $result $name]} {
                error "figure $name printed twice"
            }
            dict set result $name $value
        }
    }
    return $result
}

# Drain amplitude of a law point: cNN is a trim code at 2.1 V * NN / 63, aNNNN is in mV
proc detector_law::amplitude {label} {
    if {[regexp {^c(\d+)$} $label -> code]} {
        return [expr {2.1 * [scan $code %d] / 63.0}]
    }
    if {[regexp {^a(\d{4})$} $label -> millivolts]} {
        return [expr {[scan $millivolts %d] / 1000.0}]
    }
    error "law point label '$label' is neither cNN nor aNNNN"
}

# Law points {label amplitude difference}, by rising amplitude
proc detector_law::points {figures} {
    set points {}
    dict for {name value} $figures {
        if {[regexp {^diff_mv_(\w+)$} $name -> label]} {
            lappend points [list $label [amplitude $label] [expr {$value / 1000.0}]]
        }
    }
    if {[llength $points] < 2} {
        error "fewer than two law points"
    }
    return [lsort -real -index 1 $points]
}

# Law in the form that the test-pin conversion takes: {{difference swing} ...}
proc detector_law::law {points} {
    set law {}
    foreach point $points {
        lassign $point label amplitude difference
        lappend law [list $difference $amplitude]
    }
    return $law
}

# One gain that makes the reference law read the gain point exactly
proc detector_law::gain {law points label} {
    foreach point $points {
        if {[lindex $point 0] eq $label} {
            return [expr {[lindex $point 1] / [testpin::law_swing $law [lindex $point 2]]}]
        }
    }
    error "no law point $label for the gain"
}

# Error in dB of every point of a run after the reference law and the gain
proc detector_law::errors {law gain points} {
    set result {}
    foreach point $points {
        lassign $point label amplitude difference
        set estimate [expr {$gain * [testpin::law_swing $law $difference]}]
        lappend result [list $label $amplitude [testpin::error_db $estimate $amplitude]]
    }
    return $result
}

# Largest absolute error at or above an amplitude, and where it is
proc detector_law::worst {errors lowest} {
    set worst {}
    foreach entry $errors {
        lassign $entry label amplitude error
        if {$amplitude < $lowest} {
            continue
        }
        if {$worst eq {} || abs($error) > abs([lindex $worst 2])} {
            set worst $entry
        }
    }
    if {$worst eq {}} {
        error "no law point at or above $lowest V"
    }
    return $worst
}

proc detector_law::run {name setting build deckText} {
    set folder [file join $build $name]
    file mkdir $folder
    set text $deckText
    if {[dict get $setting temp] ne {}} {
        # the header sets the corner's own temperature first, so a later line wins
        if {![regsub -line {^\.control$} $text ".temp [dict get $setting temp]\n.control" text]} {
            error "detector law deck has no .control line"
        }
    }
    deck::write [file join $folder law.sp] [list $text]
    return [open "|tclsh [file join $::here run_deck.tcl] [file join $folder law.sp] [file join $folder run] [dict get $setting corner] 2>@1" r]
}

proc detector_law::main {} {
    variable runs
    variable reference
    variable gain_label
    variable lowest
    set build [file join $deck::root build sweep_detector_law]
    set record [file join $deck::root doc sweeps detector_law.txt]
    set handle [open [file join $::here detector_law.sp] r]
    set deckText [read $handle]
    close $handle

    # two runs at a time
    set names [dict keys $runs]
    set results [dict create]
    for {set i 0} {$i < [llength $names]} {incr i 2} {
        set pipes {}
        foreach name [lrange $names $i [expr {$i + 1}]] {
            lappend pipes $name [run $name [dict get $runs $name] $build $deckText]
        }
        foreach {name pipe} $pipes {
            set output [read $pipe]
            if {[catch {close $pipe} message]} {
                error "run $name failed: $output $message"
            }
            set handle [open [file join $build $name run run.log] r]
            dict set results $name [figures [read $handle]]
            close $handle
        }
    }

    set referencePoints [points [dict get $results $reference]]
    set law [law $referencePoints]
    set gain [gain $law $referencePoints $gain_label]

    set lines [list \
        "# Generated by bench/sweep_detector_law.tcl (make sweep-detector-law): do not edit" \
        "# Detector law of one way, drawn detector extracted, bench/detector_law.sp on the combiner's tap junctions with all four ways on the references" \
        "# Nominal law at tt and 27 C, drain amplitude against the reading above the replica" \
        "# point  amplitude_v  difference_v"]
    foreach point $referencePoints {
        lassign $point label amplitude difference
        lappend lines [format "%-6s  %9.4f  %12.5f" $label $amplitude $difference]
    }
    lappend lines "" "# One gain at code 40 from the tt 27 C run: [format %.5f $gain]" ""

    set header "# point  amplitude_v"
    foreach name $names {
        append header [format "  %9s" $name]
    }
    lappend lines "# Error in dB after the nominal law and the gain" $header
    set table [dict create]
    foreach name $names {
        dict set table $name [errors $law $gain [points [dict get $results $name]]]
    }
    set row 0
    foreach point $referencePoints {
        lassign $point label amplitude
        set line [format "%-7s  %11.4f" $label $amplitude]
        foreach name $names {
            set entry [lindex [dict get $table $name] $row]
            if {[lindex $entry 0] ne $label} {
                error "run $name has no point $label in place"
            }
            append line [format "  %+9.3f" [lindex $entry 2]]
        }
        lappend lines $line
        incr row
    }

    lappend lines "" "# Per run: worst error from $lowest V up, and the figures the deck prints over all points"
    set columns {gate_peak_v gate_trough_v hold_end_disch_mv atest_end_disch_mv settling_db tap_mv_c16 tap_load_read_ff_c63 tap_load_disch_ff_c63 vdd_run_ua_c40}
    lappend lines "# run      worst_error_db  at_v  [join $columns {  }]"
    foreach name $names {
        lassign [worst [dict get $table $name] $lowest] label amplitude error
        set line [format "%-8s  %+14.3f  %4.2f" $name $error $amplitude]
        foreach column $columns {
            if {![dict exists [dict get $results $name] $column]} {
                error "run $name printed no $column"
            }
            append line [format "  %[string length $column].4g" [dict get $results $name $column]]
        }
        lappend lines $line
    }

    file mkdir [file dirname $record]
    deck::write $record $lines
    puts [join $lines "\n"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {detector_law::main} message]} {
        puts stderr "sweep_detector_law: $message"
        exit 1
    }
}
