#!/usr/bin/env tclsh
# usage: tclsh layout/check_extraction.tcl SCHEMATIC CELL EXTRACTED ...
#
# Fails unless every port of CELL in the schematic is on the subcircuit line of
# each extracted netlist and on a device in its body, and no VSUBS is left.

# Netlist text with continuation lines joined and comments dropped
proc netlist_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set lines {}
    foreach line [split $text "\n"] {
        if {[string trim $line] ne {} && ![string match {\**} [string trimleft $line]]} {
            lappend lines $line
        }
    }
    return $lines
}

proc schematic_ports {path cell} {
    foreach line [netlist_lines $path] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [lsearch -all -inline -not [regexp -all -inline {\S+} [string toupper $ports]] {*=*}]
        }
    }
    error "$path has no subcircuit $cell"
}

# Problems of one extracted netlist against the schematic's ports
proc extraction_problems {path ports} {
    set lines [netlist_lines $path]
    set header [lsearch -inline -regexp -nocase $lines {^\.subckt\s}]
    if {$header eq {}} {
        return [list "$path has no subcircuit line"]
    }
    set named [lrange [regexp -all -inline {\S+} [string toupper $header]] 2 end]
    set nodes [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\.(subckt|ends|end)} $line]} {
            continue
        }
        foreach token [regexp -all -inline {[^\s=]+} [string toupper $line]] {
            dict set nodes $token 1
        }
    }
    set problems {}
    foreach port $ports {
        if {$port ni $named} {
            lappend problems "$path: port $port is missing from the subcircuit line"
        }
        if {![dict exists $nodes $port]} {
            lappend problems "$path: port $port reaches no device"
        }
    }
    if {"VSUBS" in $named || [dict exists $nodes VSUBS]} {
        lappend problems "$path: VSUBS is left, so the substrate floats"
    }
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh layout/check_extraction.tcl SCHEMATIC CELL EXTRACTED ..."
        exit 1
    }
    set problems {}
    if {[catch {
        set ports [schematic_ports [lindex $argv 0] [lindex $argv 1]]
        foreach path [lrange $argv 2 end] {
            lappend problems {*}[extraction_problems $path $ports]
        }
    } message]} {
        lappend problems $message
    }
    if {[llength $problems] > 0} {
        puts stderr "extraction check of [lindex $argv 1] failed:"
        foreach problem $problems {
            puts stderr "  $problem"
        }
        exit 1
    }
    puts "extraction check of [lindex $argv 1]: [llength $ports] ports present, no VSUBS"
}
