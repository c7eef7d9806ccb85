#!/usr/bin/env tclsh
# Known-answer tests of the flow bench's report readers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench flow.tcl]
source [file join $root tests check.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build tests flow]
file mkdir $scratch

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# route: clean, three violations, cut short, foreign line, missing
set three [file join $cases flow_route_three.rpt]
check route_clean {[flow::route_violations [file join $cases flow_route_clean.rpt]] == 0}
check route_three {[flow::route_violations $three] == 3}
check route_truncated {[raises {flow::route_violations [file join $cases flow_route_truncated.rpt]}]}
set summary [scratch_file route_summary.rpt "Number of violations = 3\n[flow::read_text $three]"]
check route_foreign_line {[raises {flow::route_violations $summary}]}
set orphan [scratch_file route_orphan.rpt "\tsrcs: net7\n[flow::read_text $three]"]
check route_orphan_line {[raises {flow::route_violations $orphan}]}
check route_missing {[raises {flow::route_violations [file join $cases flow_route_absent.rpt]}]}

# slow report: hold worst first, setup worst last and negative
set slow [flow::read_text [file join $cases flow_timing_slow.rpt]]
set worst [flow::worst_slacks $slow]
check slow_setup {[dict get $worst setup] == -1.4292}
check slow_hold {[dict get $worst hold] == 0.7119}

# fast report: hold worst last, setup worst first
set fast [flow::read_text [file join $cases flow_timing_fast.rpt]]
set worst [flow::worst_slacks $fast]
check fast_setup {[dict get $worst setup] == 0.0441}
check fast_hold {[dict get $worst hold] == 0.2406}

# garbled reports
set cut [string first "slack (MET)" $fast [string last "Startpoint:" $fast]]
check timing_truncated {[raises {flow::worst_slacks [string range $fast 0 $cut-20]}]}
set first_max [string last "Startpoint:" $slow [string first "Path Type: max" $slow]]
check timing_min_only {[raises {flow::worst_slacks [string range $slow 0 $first_max-1]}]}
check timing_no_paths {[raises {flow::worst_slacks "No paths found.\n"}]}
check timing_empty {[raises {flow::worst_slacks ""}]}
check timing_verdict {[raises {flow::worst_slacks [string map {"0.0441   slack (MET)" "0.0441   slack (VIOLATED)"} $fast]}]}
check timing_unreadable_slack {[raises {flow::worst_slacks [string map {"-1.4292   slack" "-1.4e2x   slack"} $slow]}]}
check timing_unknown_type {[raises {flow::worst_slacks [string map {"Path Type: min" "Path Type: both"} $slow]}]}
check timing_missing {[raises {flow::read_text [file join $cases flow_timing_absent.rpt]}]}

report
