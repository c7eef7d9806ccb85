#!/usr/bin/env tclsh
# seqbench: sequencer through the chip model in Icarus, with its reset test

namespace eval seqbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {failures reset_unknowns}
    variable sources {rtl/hustel_seq.sv model/hustel_model.sv bench/seqbench.sv}
}

# both counts from the vvp output, each on exactly one line
proc seqbench::figures {output} {
    variable names
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {![regexp {^\s*(\w+)\s*=} $line -> name] || $name ni $names} {
            continue
        }
        if {![regexp "^$name = (\\d+)\$" [string trim $line] -> value]} {
            error "unreadable line: $line"
        }
        if {[dict exists $figures $name]} {
            error "$name printed twice"
        }
        dict set figures $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name line"
        }
    }
    return $figures
}

proc seqbench::run {folder} {
    variable root
    variable sources
    variable names
    file mkdir $folder
    set image [file join $folder seqbench.vvp]
    set log [file join $folder seqbench.log]
    set files [lmap file $sources {file join $root $file}]

    if {[catch {exec iverilog -g2012 -s seqbench -o $image {*}$files 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status} {
        error "vvp failed, see $log"
    }

    foreach line [split $output "\n"] {
        if {[regexp {^(FAIL|UNKNOWN) } $line]} {
            puts stderr $line
        }
    }
    set figures [figures $output]
    foreach name $names {
        puts "$name = [dict get $figures $name]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        puts stderr "usage: tclsh bench/seqbench.tcl"
        exit 1
    }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $seqbench::root build seqbench]
    }
    if {[catch {seqbench::run $folder} message]} {
        puts stderr "seqbench: $message"
        exit 1
    }
}
