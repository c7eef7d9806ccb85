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

proc deck::leaf_includes {} {
    variable root
    variable leaves
    set lines {}
    foreach cell $leaves {
        lappend lines ".include $root/spice/$cell.spice"
    }
    return $lines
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
