#!/usr/bin/env tclsh
# Reading of the sequencer bench's vvp output

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench seqbench.tcl]
source [file join $root tests check.tcl]

proc case {name} {
    global root
    set handle [open [file join $root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# known answer, with the FAIL and UNKNOWN lines around the counts
set figures [seqbench::figures [case seqbench_counts.log]]
check counts_failures {[dict get $figures failures] == 3}
check counts_unknowns {[dict get $figures reset_unknowns] == 7}
check counts_only_two {[dict size $figures] == 2}
set figures [seqbench::figures "reset_unknowns = 12\nfailures = 0\n"]
check order_failures {[dict get $figures failures] == 0}
check order_unknowns {[dict get $figures reset_unknowns] == 12}
check leading_zero {[dict get [seqbench::figures "failures = 010\nreset_unknowns = 0"] failures] == 10}

# missing, garbled or repeated counts
check cut_short {[raises {seqbench::figures [case seqbench_cut_short.log]}]}
check unknown_count {[raises {seqbench::figures [case seqbench_unknown_count.log]}]}
check empty {[raises {seqbench::figures ""}]}
check negative {[raises {seqbench::figures "failures = -1\nreset_unknowns = 0"}]}
check fraction {[raises {seqbench::figures "failures = 0\nreset_unknowns = 0.5"}]}
check trailing_text {[raises {seqbench::figures "failures = 0 of 12\nreset_unknowns = 0"}]}
check no_spaces {[raises {seqbench::figures "failures=0\nreset_unknowns = 0"}]}
check twice {[raises {seqbench::figures "failures = 0\nreset_unknowns = 0\nfailures = 2"}]}

report
