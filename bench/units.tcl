# Scaled copies of the array and the drive for the unit sweep

source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] model_runs.tcl]

namespace eval units {}

proc units::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc units::check_scale {scale} {
    if {![string is double -strict $scale] || $scale < 0.5 || $scale > 2.0} {
        error "unit scale $scale is not between 0.5 and 2"
    }
}

# One MOSFET line with its width and junctions grown for fingers of width
# w/nf times scale. The kit's areas are 0.29 um of diffusion a finger edge
# and its perimeters 2 w + 0.58 a diffusion strip, as in the netlists here.
proc units::scale_device {line scale} {
    foreach name {w nf ad as pd ps} {
        if {![regexp " $name=(\[0-9.\]+)" $line -> value]} {
            if {$name eq "nf"} {
                set value 1
            } else {
                error "device line has no $name: $line"
            }
        }
        set $name $value
    }
    set finger [expr {$w / $nf}]
    set grown [expr {round($finger * $scale * 100.0) / 100.0}]
    set values [dict create w [expr {$grown * $nf}]]
    foreach name {ad as} perimeter {pd ps} {
        set strips [expr {round([set $name] / (0.29 * $finger))}]
        if {$strips < 1} {
            error "device $name does not follow 0.29 um a finger edge: $line"
        }
        dict set values $name [expr {$strips * 0.29 * $grown}]
        dict set values $perimeter [expr {$strips * (2.0 * $grown + 0.58)}]
    }
    dict for {name value} $values {
        regsub " $name=\[0-9.\]+" $line [format " %s=%.6g" $name $value] line
    }
    return $line
}

# hustel_array with every switch and cascode finger widened by scale
proc units::scale_array {text scale} {
    check_scale $scale
    set lines {}
    set count 0
    foreach line [split $text "\n"] {
        if {[regexp {^XS[PN]\d |^XC[PN]\d } $line]} {
            regsub {\s*\$.*$} $line {} line
            set line [scale_device $line $scale]
            incr count
        }
        lappend lines $line
    }
    if {$count != 40} {
        error "hustel_array has $count switch and cascode lines, not 40"
    }
    return [join $lines "\n"]
}

# hustel_drive with the last inverter of every cell widened by scale, because
# the switch gate that it drives grows by the same factor
proc units::scale_drive {text scale} {
    check_scale $scale
    set lines {}
    set count 0
    foreach line [split $text "\n"] {
        if {[regexp {^XD[PN]\d[NP] } $line]} {
            regsub {\s*\$.*$} $line {} line
            set line [scale_device $line $scale]
            incr count
        }
        lappend lines $line
    }
    if {$count != 40} {
        error "hustel_drive has $count last-inverter lines, not 40"
    }
    return [join $lines "\n"]
}

# Scaled array schematic, scaled drive and the drawn array at that scale in
# folder: hustel_array.spice, hustel_drive.spice and layout/ with the merged
# extraction of both drawn blocks. drive names the drive netlist to scale.
proc units::prepare {folder scale drive} {
    file delete -force $folder
    file mkdir $folder
    set array [scale_array [read_text [file join $deck::root spice hustel_array.spice]] $scale]
    deck::write [file join $folder hustel_array.spice] [list "* hustel_array, fingers x$scale" $array]
    set driver [scale_drive [read_text $drive] $scale]
    deck::write [file join $folder hustel_drive.spice] [list "* hustel_drive, last inverters x$scale" $driver]

    set layout [file join $folder layout]
    set magic [list magic -dnull -noconsole -rcfile [file join [deck::kit] libs.tech magic sky130A.magicrc] \
        [file join $deck::root layout hustel_core.tcl]]
    set ::env(HUSTEL_UNIT_SCALE) $scale
    set ::env(HUSTEL_LAYOUT_DIR) $layout
    set status [catch {exec {*}$magic < /dev/null > [file join $folder layout.log] 2>@1} message]
    unset ::env(HUSTEL_UNIT_SCALE) ::env(HUSTEL_LAYOUT_DIR)
    foreach cell {hustel_array hustel_detector} {
        if {![file exists [file join $layout $cell.spice]] || [file size [file join $layout $cell.spice]] == 0} {
            error "layout at scale $scale gave no $cell extraction (see [file join $folder layout.log]): $message"
        }
    }
}

# Drain capacitance of the scaled array and the detector, from the model's
# drain run at tt (2.5 V on both drains) at the given carrier
proc units::drain_capacitance {folder {fcarrier 1.6e9}} {
    set ::deck::replaced [dict create \
        hustel_array [file join $folder layout hustel_array.spice] \
        hustel_detector [file join $folder layout hustel_detector.spice]]
    set setting [dict create signoff 0 corner tt vdd [deck::corner_value tt vdd] vdrain [deck::corner_value tt vdrain]]
    lassign [modelruns::drain_run $setting $fcarrier [file join $folder drain]] capacitance conductance
    set ::deck::replaced {}
    return $capacitance
}
