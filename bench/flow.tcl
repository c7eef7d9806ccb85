#!/usr/bin/env tclsh
# Test sequencer through the stock OpenROAD flow on sky130hd, timed at each library corner

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design hustel_seq
    variable corners {slow fast}
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Violations left by detailed routing, from the router's DRC report, which is empty
# after a clean route. A violation is a type line and indented lines, the last one its box.
proc flow::route_violations {path} {
    set count 0
    set open 0
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {$open} {
                error "violation without a box before line $number of $path"
            }
            set open 1
            incr count
        } elseif {[regexp {^\s+(srcs|comment|congestion information):} $line]} {
            if {!$open} {
                error "line $number of $path belongs to no violation"
            }
        } elseif {[regexp {^\s+bbox = \(.+\) - \(.+\) on Layer \S+$} $line]} {
            if {!$open} {
                error "line $number of $path belongs to no violation"
            }
            set open 0
        } else {
            error "unreadable line $number of $path: $line"
        }
    }
    if {$open} {
        error "last violation in $path has no box"
    }
    return $count
}

# Worst setup and hold slack of a full report_checks text, as a dict. Recovery, output
# and path delay checks are max paths too, so they count as setup, and removal as hold.
proc flow::worst_slacks {text} {
    set worst [dict create]
    set state none
    foreach line [split $text "\n"] {
        if {[string match "Startpoint: *" $line]} {
            if {$state ne "none"} {
                error "path without a slack before \"$line\""
            }
            set state untyped
        } elseif {[regexp {^Path Type: (\S+)$} $line -> type]} {
            if {$state ne "untyped"} {
                error "path type outside a path: $line"
            }
            switch -- $type {
                max {set state setup}
                min {set state hold}
                default {error "unknown path type $type"}
            }
        } elseif {[regexp {slack} $line]} {
            if {![regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$} $line -> slack verdict]} {
                error "unreadable slack line: $line"
            }
            if {$state ni {setup hold}} {
                error "slack outside a typed path: $line"
            }
            if {($verdict eq "MET" && $slack < 0) || ($verdict eq "VIOLATED" && $slack > 0)} {
                error "slack and verdict disagree: $line"
            }
            if {![dict exists $worst $state] || $slack < [dict get $worst $state]} {
                dict set worst $state $slack
            }
            set state none
        }
    }
    if {$state ne "none"} {
        error "last path has no slack"
    }
    foreach check {setup hold} {
        if {![dict exists $worst $check]} {
            error "no $check path in the report"
        }
    }
    return $worst
}

# make variables of the design as the flow sees them
proc flow::flow_variables {make names} {
    set output [exec {*}$make --no-print-directory {*}[lmap name $names {string cat print- $name}] 2>@1]
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+): ?(.*)$} $line -> name value]} {
            dict set values $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            error "the flow does not define $name"
        }
    }
    return $values
}

proc flow::sta_script {lib results sdc report} {
    variable design
    return [string map [list @LIB@ $lib @RESULTS@ $results @SDC@ $sdc @REPORT@ $report @DESIGN@ $design] {
read_liberty {@LIB@}
read_verilog {@RESULTS@/6_final.v}
link_design @DESIGN@
read_spef {@RESULTS@/6_final.spef}

# drivers without parasitics may only be outputs that drive nothing
with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
    error "partly annotated nets:\n$annotation"
}
foreach name [regexp -all -inline -line {^ \S+$} $annotation] {
    set pin [get_pins -quiet [string trim $name]]
    if {$pin eq ""} {
        error "unannotated driver [string trim $name]"
    }
    set net [$pin net]
    if {$net ne "NULL" && ([llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
                           || [llength [get_ports -quiet -of_objects $net]])} {
        error "net [get_full_name $net] has no parasitics"
    }
}

set ::clock_tree_built 1
source {@SDC@}
with_output_to_variable problems {check_setup -verbose}
if {[string trim $problems] ne ""} {
    error "constraints incomplete:\n$problems"
}
report_checks -path_delay min_max -format full -digits 4 > {@REPORT@}
}]
}

proc flow::main {} {
    variable root
    variable corners
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }

    # one thread, and everything the flow writes under the run folder
    set orfs [file join $work orfs]
    file delete -force $orfs
    file mkdir $orfs
    set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow hustel_seq config.mk] \
        WORK_HOME=$orfs NUM_CORES=1]
    set names {CORNERS LOG_DIR REPORTS_DIR RESULTS_DIR SDC_FILE}
    foreach corner $corners {
        lappend names [string toupper $corner]_LIB_FILES
    }
    set flow [flow_variables $make $names]
    foreach corner $corners {
        if {$corner ni [dict get $flow CORNERS]} {
            error "the flow does not repair the $corner corner"
        }
    }

    # synthesis to the final routed and extracted design
    set log [file join $work flow.log]
    if {[catch {exec {*}$make [file join [dict get $flow LOG_DIR] 6_report.log] >& $log}]} {
        error "flow failed, see $log:\n[join [lrange [split [read_text $log] "\n"] end-20 end] "\n"]"
    }
    set figures [list route_violations [route_violations [file join [dict get $flow REPORTS_DIR] 5_route_drc.rpt]]]

    # one corner loaded at a time
    foreach corner $corners {
        set lib [dict get $flow [string toupper $corner]_LIB_FILES]
        if {[llength $lib] != 1} {
            error "expected one Liberty file at the $corner corner: $lib"
        }
        set script [file join $work sta_$corner.tcl]
        set report [file join $work timing_$corner.rpt]
        file delete $report
        set channel [open $script w]
        puts $channel [sta_script [lindex $lib 0] [dict get $flow RESULTS_DIR] [dict get $flow SDC_FILE] $report]
        close $channel
        if {[catch {exec sta -no_init -no_splash -exit $script >& [file join $work sta_$corner.log]}]} {
            error "timing at the $corner corner failed, see [file join $work sta_$corner.log]"
        }
        set worst [worst_slacks [read_text $report]]
        lappend figures setup_slack_${corner}_ns [dict get $worst setup] hold_slack_${corner}_ns [dict get $worst hold]
    }

    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
