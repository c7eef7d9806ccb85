#!/usr/bin/env tclsh
# Extraction check on good and garbled extracted netlists

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests check.tcl]

set script [file join $root layout check_extraction.tcl]
set schematic [file join $root tests cases extraction_schematic.spice]

# exit status and messages of one check
proc extraction {args} {
    global script schematic
    set status [catch {exec tclsh $script $schematic {*}$args 2>@1} output]
    return [list $status $output]
}
proc case {name} {
    global root
    return [file join $root tests cases extraction_$name.spice]
}

lassign [extraction follower [case good]] status output
check good_passes {$status == 0 && [string match "*5 ports present*" $output]}
lassign [extraction follower [case missing_port]] status output
check missing_port_fails {$status != 0}
check missing_port_named {[string match "*port BIAS is missing from the subcircuit line*" $output]}
lassign [extraction follower [case vsubs]] status output
check vsubs_fails {$status != 0 && [string match "*VSUBS is left*" $output]}
lassign [extraction follower [case unwired_port]] status output
check unwired_port_fails {$status != 0 && [string match "*port BIAS reaches no device*" $output]}
lassign [extraction follower [case good] [case vsubs]] status output
check any_bad_netlist_fails {$status != 0}
lassign [extraction follower [case none]] status output
check missing_netlist_fails {$status != 0}
lassign [extraction amplifier [case good]] status output
check unknown_cell_fails {$status != 0 && [string match "*no subcircuit amplifier*" $output]}
lassign [extraction follower] status output
check no_netlist_fails {$status != 0}
report
