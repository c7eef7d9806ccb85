# Deck set-up shared by the Tcl benches: corners, headers and leaf cells

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {
        tt          {process tt temp 27  vdd 1.8  vdrain 2.5   res nom  cap nom}
        ss_hot      {process ss temp 85  vdd 1.71 vdrain 2.375 res high cap high}
        ff_cold     {process ff temp -40 vdd 1.89 vdrain 2.625 res low  cap low}
        ss_cold     {process ss temp -40 vdd 1.71 vdrain 2.375 res nom  cap nom}
        ff_hot_low  {process ff temp 85  vdd 1.71 vdrain 2.375 res nom  cap nom}
        ss_rc_low   {process ss temp 27  vdd 1.8  vdrain 2.5   res low  cap low}
        ff_rc_high  {process ff temp 27  vdd 1.8  vdrain 2.5   res high cap high}
        ss_cold_rc_high {process ss temp -40 vdd 1.71 vdrain 2.375 res high cap high}
        ff_hot_rc_low   {process ff temp 85  vdd 1.89 vdrain 2.625 res low  cap low}
        ff_hot_low_rc_low   {process ff temp 85  vdd 1.71 vdrain 2.375 res low  cap low}
        ss_cold_high_rc_high {process ss temp -40 vdd 1.89 vdrain 2.625 res high cap high}
    }
    variable leaves {
        hustel_carrier hustel_drive hustel_array hustel_bias hustel_ref
        hustel_detector hustel_replica hustel_mux hustel_combiner
    }
    variable levels {hustel hustel_pa hustel_way}
    # drawn blocks run as their merged extraction from make layout
    variable drawn {hustel_array hustel_detector}
    # netlists that stand in for cells, by cell, for sweeps on copies
    variable replaced {}
}

proc deck::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A]
}

# Models, temperature and supplies for a run outside sign-off. The model files
# are included one by one, as sign-off does, because the kit's .lib call takes
# 12 s and gives resistors and capacitors only at their typical corner.
proc deck::standalone_header {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner"
    }
    set setting [dict get $corners $corner]
    set models [file join [kit] libs.tech combined]
    set process [dict get $setting process]
    set res [dict get $setting res]
    set cap [dict get $setting cap]
    set lines {
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    }
    foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $models/continuous/$file.spice"
    }
    set rescap [format "res_%s__cap_%s" [string map {nom typical} $res] [string map {nom typical} $cap]]
    lappend lines \
        ".include $models/corners/$process.spice" \
        ".include $models/corners/$process/specialized_cells.spice" \
        ".include $models/rescap/$rescap.spice" \
        ".include $models/rescap/${rescap}__lin.spice" \
        ".temp [dict get $setting temp]" \
        ".param vdd=[dict get $setting vdd] vdrain=[dict get $setting vdrain]"
    return $lines
}

proc deck::corner_value {corner name} {
    variable corners
    return [dict get $corners $corner $name]
}

# Leaf cells not already given: the drawn ones extracted, the rest schematic
proc deck::leaf_includes {{given {}}} {
    variable root
    variable leaves
    variable drawn
    variable replaced
    set lines {}
    foreach cell $leaves {
        if {$cell in $given} {
            continue
        }
        set path [file join $root spice $cell.spice]
        if {[dict exists $replaced $cell]} {
            set path [file normalize [dict get $replaced $cell]]
            if {![file readable $path]} {
                error "no netlist $path for $cell"
            }
        } elseif {$cell in $drawn} {
            set path [file join $root build layout $cell.spice]
            if {![file readable $path]} {
                error "no extracted $cell (run make layout)"
            }
        }
        lappend lines ".include $path"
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
    variable replaced
    set lines [list ".include [kit]/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
    foreach cell $levels {
        set path $root/spice/$cell.spice
        if {[dict exists $replaced $cell]} {
            set path [file normalize [dict get $replaced $cell]]
        }
        lappend lines ".include $path"
    }
    return $lines
}

proc deck::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Any XSPICE device (the sequencer) makes ngspice cut trtol from 7 to 1; xtrtol
# sets 3 instead, which moves no row's figure beyond its resolution at a sixth less CPU.
proc deck::spiceinit {folder} {
    write [file join $folder .spiceinit] {
        "set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1" "set xtrtol=3"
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
    return $log
}

# A bench template run in its folder with header lines after its title; returns the log
proc deck::run_template {folder template header} {
    set handle [open [file join $deck::root bench $template] r]
    set lines [split [read $handle] "\n"]
    close $handle
    file mkdir $folder
    write [file join $folder run.sp] [concat [lrange $lines 0 0] $header [lrange $lines 1 end]]
    spiceinit $folder
    return [run_ngspice $folder run.sp]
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

# Models and leaf cells: sign-off's header and netlist, or the standalone ones
proc deck::cells_header {setting} {
    if {[dict get $setting signoff]} {
        # an analog configuration gives only its drawn block
        set lines [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
        return [concat $lines [leaf_includes [defined_cells $::env(SIGNOFF_NETLIST)]]]
    }
    return [concat [standalone_header [dict get $setting corner]] [leaf_includes]]
}

# Whole chip in a deck: models and cells, supplies, carrier, inputs and loads.
# test and strobe are the source values of TEST and STROBE. options may give
# amp, a source value for each AMP bit from bit 0 up, and carp and carn, the
# carrier sources, in place of code 63 and a running carrier.
proc deck::chip {title setting top fcarrier test strobe {extra {}} {options {}}} {
    variable root
    set vdd [dict get $setting vdd]
    set cycle [expr {1.0 / $fcarrier}]
    set edge 60e-12
    set lines [concat [list "* $title"] [cells_header $setting] [level_includes] $extra]
    lappend lines \
        ".options klu" \
        ".model hustel_seq_model d_cosim delay=10p simulation=\"ivlng\" sim_args=\[\"$root/build/rtl/hustel_seq.vvp\"\]" \
        "VVDD vdd 0 $vdd" \
        "VVDRAIN vdrain 0 [dict get $setting vdrain]" \
        "VCARP carp_s 0 [expr {[dict exists $options carp] ? [dict get $options carp] : "pulse(0 $vdd 0 $edge $edge [expr {$cycle / 2 - $edge}] $cycle)"}]" \
        "VCARN carn_s 0 [expr {[dict exists $options carn] ? [dict get $options carn] : "pulse($vdd 0 0 $edge $edge [expr {$cycle / 2 - $edge}] $cycle)"}]" \
        "RCARP carp_s carp 50" \
        "RCARN carn_s carn 50" \
        "VTEST test_s 0 $test" \
        "VSTROBE strobe_s 0 $strobe" \
        "RTEST test_s test 50" \
        "RSTROBE strobe_s strobe 50"
    if {[dict exists $options amp]} {
        if {[llength [dict get $options amp]] != 6} {
            error "amp needs one source for each of the six bits"
        }
        foreach bit {0 1 2 3 4 5} value [dict get $options amp] {
            lappend lines "VAMP$bit amp_s$bit 0 $value" "RAMP$bit amp_s$bit amp$bit 50"
        }
    } else {
        lappend lines "VAMP amp_s 0 $vdd"
        foreach bit {0 1 2 3 4 5} {
            lappend lines "RAMP$bit amp_s amp$bit 50"
        }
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

# A record made of section files, each after a blank line when spaced
proc deck::join_record {path header sections {spaced 1}} {
    set lines $header
    foreach section $sections {
        set handle [open $section r]
        if {$spaced} {
            lappend lines ""
        }
        lappend lines [string trimright [read $handle]]
        close $handle
    }
    write $path $lines
}

# AMP bits as PWL sources for a list of {time code} steps, with 60 ps edges
proc deck::code_sources {vdd steps} {
    set sources {}
    foreach bit {0 1 2 3 4 5} {
        set points {}
        set level {}
        foreach step $steps {
            lassign $step time code
            set next [expr {($code >> $bit) & 1 ? $vdd : 0.0}]
            if {$level eq {}} {
                lappend points 0 $next
            } elseif {$next != $level} {
                lappend points $time $level [expr {$time + 60e-12}] $next
            }
            set level $next
        }
        lappend sources "pwl([join $points { }])"
    }
    return $sources
}
