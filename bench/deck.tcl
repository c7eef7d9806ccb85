# Deck set-up shared by the Tcl benches: corners, headers and leaf cells

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {
        tt      {process tt temp 27  vdd 1.8  vdrain 2.5}
        ss_hot  {process ss temp 85  vdd 1.71 vdrain 2.375}
        ff_cold {process ff temp -40 vdd 1.89 vdrain 2.625}
    }
    variable leaves {
        hustel_carrier hustel_drive hustel_array hustel_bias
        hustel_detector hustel_replica hustel_mux hustel_combiner
    }
    variable levels {hustel hustel_pa hustel_way}
}

proc deck::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A]
}

# Models, temperature and supplies for a run outside sign-off
proc deck::standalone_header {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner"
    }
    set setting [dict get $corners $corner]
    set kit [kit]
    return [list \
        ".lib $kit/libs.tech/combined/sky130.lib.spice [dict get $setting process]" \
        ".temp [dict get $setting temp]" \
        ".param vdd=[dict get $setting vdd] vdrain=[dict get $setting vdrain]"]
}

proc deck::corner_value {corner name} {
    variable corners
    return [dict get $corners $corner $name]
}

# Leaf cells not already given, as schematic includes
proc deck::leaf_includes {{given {}}} {
    variable root
    variable leaves
    set lines {}
    foreach cell $leaves {
        if {$cell ni $given} {
            lappend lines ".include $root/spice/$cell.spice"
        }
    }
    return $lines
}

# Subcircuits that a netlist defines, in lower case
proc deck::defined_cells {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set cells {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend cells [string tolower $name]
    }
    return $cells
}

proc deck::level_includes {} {
    variable root
    variable levels
    set lines [list ".include [kit]/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
    foreach cell $levels {
        lappend lines ".include $root/spice/$cell.spice"
    }
    return $lines
}

proc deck::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

proc deck::spiceinit {folder} {
    write [file join $folder .spiceinit] {
        "set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1"
    }
}

proc deck::run_ngspice {folder deckname} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deckname > run.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    set handle [open [file join $folder run.log] r]
    set log [read $handle]
    close $handle
    foreach pattern {{^Error} {Fatal} {simulation\(s\) aborted} {Timestep too small}} {
        if {[regexp -line -nocase $pattern $log line]} {
            error "ngspice reported a failure in $folder: $line"
        }
    }
}

# Run folder, corner and supplies: from sign-off's environment, or from the
# command line after the standalone arguments that the bench names
proc deck::setup {usage names} {
    set setting [dict create signoff [info exists ::env(SIGNOFF_DIR)]]
    if {[dict get $setting signoff]} {
        foreach name $names {
            if {$name ni {rundir corner}} {
                dict set setting $name $::env(SIGNOFF_[string toupper $name])
            }
        }
        dict set setting rundir $::env(SIGNOFF_DIR)
        dict set setting corner $::env(SIGNOFF_CORNER)
        dict set setting vdd $::env(SIGNOFF_VDD)
        dict set setting vdrain $::env(SIGNOFF_VDRAIN)
        return $setting
    }
    if {[llength $::argv] != [llength $names]} {
        puts stderr "usage: $usage"
        exit 1
    }
    foreach name $names value $::argv {
        dict set setting $name $value
    }
    dict set setting vdd [corner_value [dict get $setting corner] vdd]
    dict set setting vdrain [corner_value [dict get $setting corner] vdrain]
    return $setting
}

# Whole chip in a deck: models and cells, supplies, carrier, inputs and loads.
# test and strobe are the source values of TEST and STROBE.
proc deck::chip {title setting top fcarrier test strobe {extra {}}} {
    variable root
    set vdd [dict get $setting vdd]
    set cycle [expr {1.0 / $fcarrier}]
    set edge 60e-12
    set lines [list "* $title"]
    if {[dict get $setting signoff]} {
        # an analog configuration gives only its drawn block
        lappend lines ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
        set lines [concat $lines [leaf_includes [defined_cells $::env(SIGNOFF_NETLIST)]]]
    } else {
        set lines [concat $lines [standalone_header [dict get $setting corner]] [leaf_includes]]
    }
    set lines [concat $lines [level_includes] $extra]
    lappend lines \
        ".options klu" \
        ".model hustel_seq_model d_cosim delay=10p simulation=\"ivlng\" sim_args=\[\"$root/build/rtl/hustel_seq.vvp\"\]" \
        "VVDD vdd 0 $vdd" \
        "VVDRAIN vdrain 0 [dict get $setting vdrain]" \
        "VCARP carp_s 0 pulse(0 $vdd 0 $edge $edge [expr {$cycle / 2 - $edge}] $cycle)" \
        "VCARN carn_s 0 pulse($vdd 0 0 $edge $edge [expr {$cycle / 2 - $edge}] $cycle)" \
        "RCARP carp_s carp 50" \
        "RCARN carn_s carn 50" \
        "VAMP amp_s 0 $vdd" \
        "VTEST test_s 0 $test" \
        "VSTROBE strobe_s 0 $strobe" \
        "RTEST test_s test 50" \
        "RSTROBE strobe_s strobe 50"
    foreach bit {0 1 2 3 4 5} {
        lappend lines "RAMP$bit amp_s amp$bit 50"
    }
    lappend lines \
        "XDUT carp carn amp0 amp1 amp2 amp3 amp4 amp5 test strobe rfout atest vdd vdrain 0 $top fcarrier=$fcarrier" \
        "RLOAD rfout 0 50" \
        "CATEST atest 0 5p" \
        "RATEST atest 0 1meg"
    return $lines
}

# STROBE pulses as PWL points, each {start high}, with 60 ps edges
proc deck::pulses {vdd pulses} {
    set points [list 0 0]
    foreach pulse $pulses {
        lassign $pulse start high
        lappend points $start 0 [expr {$start + 60e-12}] $vdd [expr {$start + $high}] $vdd [expr {$start + $high + 60e-12}] 0
    }
    return "pwl([join $points { }])"
}
