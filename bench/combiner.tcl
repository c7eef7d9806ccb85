#!/usr/bin/env tclsh
# make combiner: linear AC deck of hustel_combiner over the band, written to doc/sweeps/combiner.txt
#
# usage: tclsh bench/combiner.tcl record ?cdrain=FARAD?
#        tclsh bench/combiner.tcl tune cdrain=FARAD ?write? ?netlist=PATH? ?into=PATH? ?hold=cin|midpoint?
#        tclsh bench/combiner.tcl summary ?cdrain=FARAD? ?netlist=PATH?
# netlist= runs a copy of the combiner in place of spice/hustel_combiner.spice,
# and into= writes the tuned lines into a copy of it, leaving the deck alone.

source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] .. model cbc.tcl]

namespace eval combiner {
    variable here [file dirname [file normalize [info script]]]
    variable deckfile [file join $here combiner.sp]
    variable netlist [file join $deck::root spice hustel_combiner.spice]
    # the combiner as centred at typical before the corner tuning: bounds and record reference
    variable reference [file join $here combiner_typical.spice]
    variable record [file join $deck::root doc sweeps combiner.txt]
    variable build [file join $deck::root build combiner]

    variable band {1.2e9 1.3e9 1.4e9 1.5e9 1.6e9 1.7e9 1.8e9 1.9e9 2.0e9}
    variable common_carriers {
        1.2e9 1.25e9 1.3e9 1.35e9 1.4e9 1.45e9 1.5e9 1.55e9 1.6e9
        1.65e9 1.7e9 1.75e9 1.8e9 1.85e9 1.9e9 1.95e9 2.0e9
    }
    variable harmonics {2 4 6}
    variable scales {1.0 1.15 0.85}
    variable cbc_carriers {1.2e9 1.6e9 2.0e9}
    variable cbc_values {1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12 8e-12 10e-12 14e-12 20e-12 40e-12 1e-9}
    variable gradings {0.0 0.5 1.0 1.5}
    variable drains {dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3}
    variable commons {cp0 cn0 cp1 cn1 cp2 cn2 cp3 cn3}

    # kit MIM density and edge growth at nominal (sw_cap_mim_ca, sw_cap_mim_dw),
    # and the side limits of the kit's MIM generator
    variable mim_area 2.0e-15
    variable mim_grow 0.15
    variable mim_side_min 2.0
    variable mim_side_max 30.0

    # res_generic_po sheet resistance and width loss at nominal (sw_rp1,
    # sw_polycd), res_high_po body sheet and head resistance (rhead_ps), both
    # for widths of 0.69 um and more
    variable poly_sheet 48.2
    variable poly_loss 0.056
    variable high_sheet 325.0
    variable high_head 345.8312

    variable limits {
        balance 6.0 balance_corner 8.0 efficiency 72.0 load_ratio 1.6 common 100.0
    }

    # midpoint damping MIMs in farad while tuning, or empty to keep them as drawn
    variable midpoint {}

    # Capacitor corners of the kit's continuous MIM model (the one every
    # whole-chip run uses, libs.tech/combined/continuous/parameters_cap_*.spice):
    # area density sw_cap_mim_ca and edge growth sw_cap_mim_dw in um. The
    # linear files give 2.231, 2.0 and 1.778 fF/um2 for the same corners.
    variable mim_corners {
        tt      {2.0e-15  0.15}
        ss_hot  {2.23e-15 0.245}
        ff_cold {1.78e-15 0.055}
    }
    # The corners that bind, each with its MIM corner; the drain capacitance
    # of each comes from the deck's cdrain_<corner> parameter (make combiner-drains)
    variable binding_corners {tt ss_hot ff_cold}
    # band of the corner figures: 50 MHz steps, so the ff_cold peak is not missed
    variable corner_band {
        1.2e9 1.25e9 1.3e9 1.35e9 1.4e9 1.45e9 1.5e9 1.55e9 1.6e9
        1.65e9 1.7e9 1.75e9 1.8e9 1.85e9 1.9e9 1.95e9 2.0e9
    }
    # winding of the tuning copy, {lhalf lseg} in henry, or empty for the netlist's own
    variable winding {}
    # parallel ngspice runs of a corner evaluation
    variable processes 5
    # corner tuning: ff_cold peak margin over the drawn design, the grid
    # (winding factors {lhalf lseg}, midpoint MIM factors, C_bc) and the
    # rounds of the coordinate search
    variable peak_margin 0.03
    variable tune_windings {{1.0 1.0} {0.96 1.0} {0.92 1.0} {0.96 0.96} {0.92 0.92}}
    variable tune_midpoints {0.85 0.95 1.05}
    variable tune_cbcs {15e-12 23e-12}
    variable tune_rounds 8
}

# complex helpers on {real imaginary}
proc combiner::sub {x y} {
    return [list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]]
}
proc combiner::magnitude {x} {
    return [expr {hypot([lindex $x 0], [lindex $x 1])}]
}

# wrdata file of one AC run: header of names, then frequency and a real and
# imaginary column per vector. Returns a list of rows {frequency {name {re im} ...}}.
proc combiner::read_points {path} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        error "no data rows in $path"
    }
    set header [lindex $lines 0]
    if {[lindex $header 0] ne "frequency"} {
        error "unexpected header in $path: $header"
    }
    set names {}
    foreach {real imaginary} [lrange $header 1 end] {
        if {$real ne $imaginary} {
            error "unpaired column $real in $path"
        }
        lappend names [string range $real 2 end-1]
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2 * [llength $names] + 1} {
            error "garbled row in $path: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "garbled value $value in $path"
            }
        }
        set values [dict create]
        foreach name $names {real imaginary} [lrange $line 1 end] {
            dict set values $name [list $real $imaginary]
        }
        lappend rows [list [lindex $line 0] $values]
    }
    return $rows
}

# row of a run at a frequency, checked against the frequency asked for
proc combiner::row_at {rows frequency} {
    foreach row $rows {
        if {abs([lindex $row 0] - $frequency) <= 1e-6 * $frequency} {
            return [lindex $row 1]
        }
    }
    error "no row at [expr {$frequency / 1e9}] GHz"
}

# DP minus DN of each way
proc combiner::way_phasors {values} {
    set phasors {}
    foreach way {0 1 2 3} {
        lappend phasors [sub [dict get $values dp$way] [dict get $values dn$way]]
    }
    return $phasors
}

# largest distance of a phasor from the mean, in % of the mean
proc combiner::balance {phasors} {
    set count [llength $phasors]
    if {$count < 2} {
        error "balance needs two or more phasors"
    }
    set mean {0.0 0.0}
    foreach phasor $phasors {
        set mean [cbc::add $mean $phasor]
    }
    set mean [list [expr {[lindex $mean 0] / $count}] [expr {[lindex $mean 1] / $count}]]
    set size [magnitude $mean]
    if {$size == 0.0} {
        error "balance of phasors with a zero mean"
    }
    set worst 0.0
    foreach phasor $phasors {
        set worst [expr {max($worst, [magnitude [sub $phasor $mean]])}]
    }
    return [expr {100.0 * $worst / $size}]
}

# power into 50 ohm over the power that equal drive currents deliver
proc combiner::efficiency {phasors output current {load 50.0}} {
    set input 0.0
    foreach phasor $phasors {
        set input [expr {$input + 0.5 * [lindex $phasor 0] * $current}]
    }
    if {$input <= 0.0} {
        error "drives deliver no power"
    }
    set delivered [expr {0.5 * [magnitude $output] ** 2 / $load}]
    return [expr {100.0 * $delivered / $input}]
}

# each way's load as {magnitude real}
proc combiner::loads {phasors current} {
    set result {}
    foreach phasor $phasors {
        lappend result [list [expr {[magnitude $phasor] / double($current)}] [expr {[lindex $phasor 0] / double($current)}]]
    }
    return $result
}

proc combiner::ratio {values} {
    set low [tcl::mathfunc::min {*}$values]
    if {$low <= 0.0} {
        error "ratio of a non-positive value"
    }
    return [expr {double([tcl::mathfunc::max {*}$values]) / $low}]
}

# common-mode impedance at each drain of the common-mode copy
proc combiner::common_impedances {values current} {
    variable commons
    set result {}
    foreach node $commons {
        lappend result [expr {[magnitude [dict get $values $node]] / double($current)}]
    }
    return $result
}

# MIM capacitance and the square side that gives it
proc combiner::mim_capacitance {width length} {
    variable mim_area
    variable mim_grow
    return [expr {$mim_area * ($width + $mim_grow) * ($length + $mim_grow)}]
}
proc combiner::mim_side {farad} {
    variable mim_area
    variable mim_grow
    variable mim_side_min
    variable mim_side_max
    set side [expr {round(100.0 * (sqrt($farad / $mim_area) - $mim_grow)) / 100.0}]
    if {$side < $mim_side_min || $side > $mim_side_max} {
        error [format "%.1f fF needs a %.2f um MIM side, outside %.1f to %.1f um" \
            [expr {$farad * 1e15}] $side $mim_side_min $mim_side_max]
    }
    return $side
}

# The netlist as this tool reads it. Each midpoint MIM drawn as two in series
# (XDPAk from the drain to the tap junction, XDPBk from the junction to the
# midpoint, and the same for DN) becomes one MIM of their series value, named
# XDPMk, and the junctions leave the port list. A plain capacitor on a junction
# is dropped: the drain sees it through the square of the tap ratio, a few
# tenths of a fF against half a pF. Any other device on a junction is refused.
proc combiner::fold_text {text} {
    regsub -all {\n\+} $text { } text
    set pattern {^(XD[PN])([AB])(\d)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)(?:\s+m=(\d+))?}
    set halves [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase $pattern $line -> stem half way first second width length units]} {
            if {$units eq ""} {
                set units 1
            }
            dict set halves [string toupper $stem$way] [string toupper $half] \
                [list [string toupper $first] [string toupper $second] [expr {$units * [mim_capacitance $width $length]}]]
        }
    }
    set taps {}
    set folded [dict create]
    dict for {key pair} $halves {
        if {![dict exists $pair A] || ![dict exists $pair B]} {
            error "split midpoint MIM $key has one half only"
        }
        lassign [dict get $pair A] drain tap upper
        lassign [dict get $pair B] junction midpoint lower
        if {$junction ne $tap} {
            error "the halves of $key do not meet: $tap and $junction"
        }
        lappend taps $tap
        set series [expr {$upper * $lower / ($upper + $lower)}]
        set side [format %.2f [mim_side $series]]
        set stem [string range $key 0 end-1]
        dict set folded $key "${stem}M[string index $key end] $drain $midpoint sky130_fd_pr__cap_mim_m3_1 w=$side l=$side \$ [format %.3f [expr {$series * 1e12}]] pF, folded from ${stem}A[string index $key end] and ${stem}B[string index $key end]"
    }
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase $pattern $line -> stem half way]} {
            if {[string toupper $half] eq "A"} {
                lappend lines [dict get $folded [string toupper $stem$way]]
            }
            continue
        }
        if {[regexp -nocase {^\.subckt\s} $line]} {
            lappend lines [join [lmap word $line {expr {[string toupper $word] in $taps ? [continue] : $word}}] " "]
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set touches [expr {[llength $taps] && [llength $words] >= 3
            && ([string toupper [lindex $words 1]] in $taps || [string toupper [lindex $words 2]] in $taps)}]
        if {$touches} {
            if {[regexp -nocase {^c} [lindex $words 0]]} {
                continue
            }
            error "[lindex $words 0] sits on a tap junction and cannot be folded"
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# path of the folded netlist, made again whenever its source changes
proc combiner::view {} {
    variable netlist
    variable build
    variable views
    if {![info exists views]} {
        set views [dict create]
    }
    set key [list $netlist [file mtime $netlist]]
    if {[dict exists $views $key]} {
        return [dict get $views $key]
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set path [file join $build view [format "%s_%d.spice" [file rootname [file tail $netlist]] [dict size $views]]]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "* generated by bench/combiner.tcl from $netlist, split midpoint MIMs folded: do not edit"
    puts -nonewline $handle [fold_text $text]
    close $handle
    dict set views $key $path
    return $path
}

# Lines of a split midpoint in the source netlist for a folded midpoint line:
# both halves scaled to the new series value at the source's tap ratio, each
# keeping its units. Empty where the source has the midpoint MIM unsplit.
proc combiner::unfold_lines {text line} {
    if {![regexp -nocase {^(XD[PN])M(\d)\s.*\sw=(\S+)\s+l=(\S+)} $line -> stem way width length]} {
        return {}
    }
    set pattern {^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)(?:\s+m=(\d+))?}
    set parts {}
    foreach half {A B} {
        if {![regexp -line -nocase "^${stem}${half}${way}\\s.*\$" $text source]} {
            return {}
        }
        regexp -nocase $pattern $source -> name first second w l units
        if {$units eq ""} {
            set units 1
        }
        lappend parts [list $name $first $second $units [expr {$units * [mim_capacitance $w $l]}]]
    }
    lassign $parts upper lower
    set ratio [expr {[lindex $upper 4] / ([lindex $upper 4] + [lindex $lower 4])}]
    set series [mim_capacitance $width $length]
    set lines {}
    foreach part $parts farad [list [expr {$series / (1.0 - $ratio)}] [expr {$series / $ratio}]] {
        lassign $part name first second units
        set side [format %.2f [mim_side [expr {$farad / $units}]]]
        set out "$name $first $second sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
        if {$units > 1} {
            append out " m=$units"
        }
        lappend lines $out
    }
    return $lines
}

# lines of the netlist inside the hustel_combiner subcircuit
proc combiner::subckt_lines {} {
    variable netlist
    set handle [open [view] r]
    set text [read $handle]
    close $handle
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+hustel_combiner\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
        if {$inside} {
            lappend lines $line
        }
    }
    return $lines
}

# Capacitor devices of the deck as ngspice names: plain capacitors, the C
# element of each MIM instance and the two parasitic caps of each res_high_po.
# The run checks this list against ngspice's own.
proc combiner::capacitors {} {
    variable deckfile
    set inside {}
    foreach line [subckt_lines] {
        set name [string tolower [lindex $line 0]]
        if {[string match c* $name]} {
            lappend inside $name
        } elseif {[string match x* $name] && [string match -nocase *cap_mim_m3_1* $line]} {
            lappend inside $name.c1
        } elseif {[string match x* $name] && [string match -nocase *res_high_po* $line]} {
            lappend inside $name.xc0.c0 $name.xc1.c0
        }
    }
    set devices {}
    foreach instance {xdiff xcommon} {
        foreach name $inside {
            lappend devices c.$instance.$name
        }
    }
    set handle [open $deckfile r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp -nocase {^(c\S+)\s} $line -> name]} {
            lappend devices [string tolower $name]
        }
    }
    close $handle
    return $devices
}

# damping resistors (midpoint and drain RC) as ngspice names of the kit's R element
proc combiner::damping_resistors {} {
    set devices {}
    foreach name [damping_names] {
        foreach instance {xdiff xcommon} {
            lappend devices r.$instance.[string tolower $name].rsky130_fd_pr__res_generic_po
        }
    }
    return $devices
}
proc combiner::damping_names {} {
    variable netlist
    set names {}
    set handle [open [view] r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp -nocase {^(xr(mid|d[pn])\d)\s.*res_generic_po\s} $line -> name]} {
            lappend names [string toupper $name]
        }
    }
    close $handle
    return $names
}

# Each kit poly resistor of the combiner with one end on VDRAIN, as {node ohms
# kind} in the differential copy. The kind is midpoint where capacitors from
# both drains of a way meet at the node, else drain_rc. Nominal ohms follow the
# kit models (res_high_po: head plus body, over m).
proc combiner::damping_nodes {} {
    variable netlist
    variable damping_cache
    set key [list [view] [file mtime [view]]]
    if {![info exists damping_cache] || [lindex $damping_cache 0] ne $key} {
        set damping_cache [list $key [read_damping_nodes]]
    }
    return [lindex $damping_cache 1]
}
proc combiner::read_damping_nodes {} {
    variable netlist
    variable poly_sheet
    variable poly_loss
    variable high_sheet
    variable high_head
    set nodes {}
    set handle [open [view] r]
    set lines [split [read $handle] "\n"]
    close $handle
    set elements [element_capacitors]
    foreach line $lines {
        if {![regexp -nocase {^x\S+\s+(\S+)\s+(\S+)\s+(?:\S+\s+)?sky130_fd_pr__res_(generic|high)_po\s+w=(\S+)\s+l=(\S+)(?:\s+m=(\d+))?} \
                $line -> first second type width length units]} {
            continue
        }
        if {[string equal -nocase $first VDRAIN]} {
            set node [string toupper $second]
        } elseif {[string equal -nocase $second VDRAIN]} {
            set node [string toupper $first]
        } else {
            continue
        }
        if {$units eq ""} {
            set units 1
        }
        if {[string equal -nocase $type generic]} {
            set ohms [expr {$poly_sheet * $length / ($width - $poly_loss) / $units}]
        } else {
            set body [expr {$width - 0.001}]
            set ohms [expr {($high_head / ($body + 0.1558) + $high_sheet * ($length + 0.247) / $body) / $units}]
        }
        set drains {}
        foreach element $elements {
            lassign $element name one two farad
            foreach pair [list [list $one $two] [list $two $one]] {
                if {[lindex $pair 1] eq $node && [regexp {^D[PN]\d$} [lindex $pair 0]]} {
                    lappend drains [lindex $pair 0]
                }
            }
        }
        set kind [expr {[llength [lsort -unique $drains]] >= 2 ? "midpoint" : "drain_rc"}]
        lappend nodes [list xdiff.[string tolower $node] $ohms $kind]
    }
    return $nodes
}

# power in the damping resistors, in % of the power the drives deliver
proc combiner::damping_loss {values phasors nodes current} {
    set input 0.0
    foreach phasor $phasors {
        set input [expr {$input + 0.5 * [lindex $phasor 0] * $current}]
    }
    if {$input <= 0.0} {
        error "drives deliver no power"
    }
    set loss 0.0
    foreach item $nodes {
        lassign $item node ohms
        set loss [expr {$loss + 0.5 * [magnitude [dict get $values $node]] ** 2 / $ohms}]
    }
    return [expr {100.0 * $loss / $input}]
}

# devices in the tables of 'show c'
proc combiner::listed_capacitors {log} {
    set devices {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s+device\s+(.*)$} $line -> names]} {
            foreach name $names {
                if {[string match c.* $name] || [string match -nocase {c[a-z0-9]*} $name]} {
                    lappend devices $name
                }
            }
        }
    }
    return $devices
}

# Deck body with a given drain capacitance, without its own analysis. With a
# winding copy the netlist is included from that copy, whose lhalf and lseg
# follow the global parameters wind_lhalf and wind_lseg.
proc combiner::deck_body {cdrain {copy {}}} {
    variable deckfile
    variable netlist
    variable winding
    set handle [open $deckfile r]
    set lines [split [read $handle] "\n"]
    close $handle
    set body {}
    set found 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.(ac|print|end)\M} $line]} {
            continue
        }
        if {[regexp {^\.include spice/hustel_combiner\.spice} $line]} {
            if {$copy ne {}} {
                lassign $winding lhalf lseg
                lappend body ".param wind_lhalf=$lhalf wind_lseg=$lseg"
                set line ".include $copy"
            } else {
                set line ".include [view]"
            }
        }
        regsub {^\.include spice/} $line ".include $deck::root/spice/" line
        if {[regsub {^\.param cdrain=\S+} $line ".param cdrain=$cdrain" line]} {
            set found 1
        }
        lappend body $line
    }
    if {!$found} {
        error "no cdrain parameter in $deckfile"
    }
    return [concat [list [lindex $lines 0]] [list ".lib [deck::kit]/libs.tech/combined/sky130.lib.spice tt"] $body]
}

# One ngspice run over a list of points. A point is a dict with carrier,
# scale, overrides (device to farad, before scaling), file, and optionally a
# damping factor on every damping resistor. Points with the same carrier share
# one reset.
proc combiner::run {folder cdrain points} {
    run_many [list [list $folder $cdrain $points]]
}

# Several runs, each {folder cdrain points}, as parallel ngspice processes
proc combiner::run_many {jobs} {
    set folders {}
    set lists {}
    foreach job $jobs {
        lassign $job folder cdrain points
        lappend lists [prepare $folder $cdrain $points]
        lappend folders [file normalize $folder]
    }
    if {[llength $folders] == 1} {
        deck::run_ngspice [lindex $folders 0] run.sp
    } else {
        set script {}
        foreach folder $folders {
            append script "(cd '$folder' && ngspice -b run.sp > run.log 2>&1; echo \$? > run.status) & "
        }
        append script wait
        exec sh -c $script
        foreach folder $folders {
            set handle [open [file join $folder run.status] r]
            set status [string trim [read $handle]]
            close $handle
            if {$status ne "0"} {
                error "ngspice failed in $folder (status $status)"
            }
        }
    }
    foreach folder $folders devices $lists {
        check_run $folder $devices
    }
}

# the deck of one run written into its folder; returns the capacitors it scales
proc combiner::prepare {folder cdrain points} {
    variable winding
    variable drains
    variable commons
    file delete -force $folder
    file mkdir $folder
    deck::spiceinit $folder
    set devices [capacitors]
    set mims [mim_devices]
    set drainCaps [deck_drain_capacitors]
    set copy {}
    foreach point $points {
        if {[dict exists $point winding]} {
            set copy [winding_copy $folder]
            break
        }
    }
    set vectors {}
    foreach node [concat $drains rfout $commons [lmap item [damping_nodes] {lindex $item 0}]] {
        lappend vectors v($node)
    }

    set control [list ".control" "set wr_singlescale" "set wr_vecnames" "show c : capacitance"]
    # ngspice reads a capacitance with its m but writes one unit
    set index 0
    foreach device $devices {
        lappend control "let nominal$index = @$device\[capacitance\]" "let units$index = @$device\[m\]"
        incr index
    }
    set resistors {}
    foreach point $points {
        if {[dict exists $point damping]} {
            set resistors [damping_resistors]
        }
    }
    set index 0
    foreach device $resistors {
        lappend control "let resistance$index = @$device\[resistance\]"
        incr index
    }
    # an alter is written only where a value differs from the one in place;
    # a reset puts every device back to its nominal value
    set group {}
    foreach point $points {
        set wound [expr {[dict exists $point winding] ? [dict get $point winding] : $winding}]
        if {[list [dict get $point carrier] $wound] ne $group} {
            set group [list [dict get $point carrier] $wound]
            lappend control "alterparam fcarrier=[dict get $point carrier]"
            if {$copy ne {}} {
                lassign $wound lhalf lseg
                lappend control "alterparam wind_lhalf=$lhalf" "alterparam wind_lseg=$lseg"
            }
            lappend control "reset"
            set inPlace [dict create]
        }
        set carrier [dict get $point carrier]
        set scale [expr {[dict exists $point scale] ? [dict get $point scale] : 1.0}]
        set corner [expr {[dict exists $point corner] ? [dict get $point corner] : ""}]
        set overrides [dict get $point overrides]
        set index 0
        foreach device $devices {
            if {$corner ne "" && [dict exists $mims $device]} {
                # a MIM at the corner: drawn or candidate value at typical, moved
                # unit by unit through the kit's corner density and edge growth
                lassign [dict get $mims $device] drawn units
                set typical [expr {[dict exists $overrides $device] ? [dict get $overrides $device] : $drawn}]
                set value "[expr {$units * [mim_at $corner [expr {$typical / $units}]]}] / \$&units$index"
            } elseif {$corner ne "" && $device in $drainCaps} {
                set value "[corner_cdrain $corner $cdrain] / \$&units$index"
            } elseif {$corner ne "" && [dict exists $overrides $device]} {
                set value "[dict get $overrides $device] / \$&units$index"
            } elseif {$corner ne ""} {
                set value nominal
            } elseif {[dict exists $overrides $device]} {
                set value "[expr {[dict get $overrides $device] * $scale}] / \$&units$index"
            } elseif {$scale == 1.0} {
                set value nominal
            } else {
                set value "\$&nominal$index * $scale / \$&units$index"
            }
            if {$value ne ([dict exists $inPlace $device] ? [dict get $inPlace $device] : "nominal")} {
                if {$value eq "nominal"} {
                    lappend control "alter @$device\[capacitance\] = \$&nominal$index / \$&units$index"
                } else {
                    lappend control "alter @$device\[capacitance\] = $value"
                }
                dict set inPlace $device $value
            }
            incr index
        }
        set damping [expr {[dict exists $point damping] ? [dict get $point damping] : 1.0}]
        set index 0
        foreach device $resistors {
            set value [expr {$damping == 1.0 ? "nominal" : $damping}]
            if {$value ne ([dict exists $inPlace $device] ? [dict get $inPlace $device] : "nominal")} {
                lappend control "alter @$device\[resistance\] = \$&resistance$index * $damping"
                dict set inPlace $device $value
            }
            incr index
        }
        lappend control \
            "ac lin 6 $carrier [expr {6 * $carrier}]" \
            "wrdata [dict get $point file] [join $vectors { }]"
    }
    lappend control "quit" ".endc" ".end"

    deck::write [file join $folder run.sp] [concat [deck_body $cdrain $copy] $control]
    return $devices
}

# a finished run's log checked for errors and for capacitors left unscaled
proc combiner::check_run {folder devices} {
    set handle [open [file join $folder run.log] r]
    set log [read $handle]
    close $handle
    foreach pattern {{Error} {not found} {no such}} {
        if {[regexp -line -nocase "^.*$pattern.*\$" $log line]} {
            error "ngspice: $line"
        }
    }
    set missing {}
    foreach device [listed_capacitors $log] {
        if {$device ni $devices} {
            lappend missing $device
        }
    }
    if {[llength $missing]} {
        error "capacitors not scaled at the corners: $missing"
    }
}

# Every MIM element of both copies in the deck, as ngspice name to {farad units}
# at typical (farad with its m)
proc combiner::mim_devices {} {
    set result [dict create]
    foreach line [subckt_lines] {
        if {[regexp -nocase {^(x\S+)\s.*cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)(?:\s+m=(\d+))?} $line -> name width length units]} {
            if {$units eq ""} {
                set units 1
            }
            foreach instance {xdiff xcommon} {
                dict set result c.$instance.[string tolower $name].c1 \
                    [list [expr {$units * [mim_capacitance $width $length]}] $units]
            }
        }
    }
    return $result
}

# the deck's own capacitors (the drain capacitance of every drain), lower case
proc combiner::deck_drain_capacitors {} {
    variable deckfile
    set devices {}
    set handle [open $deckfile r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp -nocase {^(c\S+)\s+\S+\s+\S+\s+\{cdrain\}} $line -> name]} {
            lappend devices [string tolower $name]
        }
    }
    close $handle
    if {[llength $devices] != 16} {
        error "the deck has [llength $devices] drain capacitors, not 16"
    }
    return $devices
}

# One MIM unit drawn for a typical capacitance, at a capacitor corner: the
# side that gives the typical value, then the corner's density and edge growth
proc combiner::mim_at {corner farad} {
    variable mim_corners
    if {![dict exists $mim_corners $corner]} {
        error "no MIM corner for $corner"
    }
    if {![string is double -strict $farad] || $farad <= 0.0} {
        error "no MIM of $farad F"
    }
    lassign [dict get $mim_corners tt] area grow
    set side [expr {sqrt($farad / $area) - $grow}]
    lassign [dict get $mim_corners $corner] area grow
    return [expr {$area * ($side + $grow) ** 2}]
}

# Drain capacitance of a corner: the deck's cdrain_<corner>, or at tt the
# cdrain of the run
proc combiner::corner_cdrain {corner cdrain} {
    variable deckfile
    variable corner_drains
    if {$corner eq "tt"} {
        return $cdrain
    }
    if {[info exists corner_drains] && [dict exists $corner_drains $corner]} {
        return [dict get $corner_drains $corner]
    }
    set handle [open $deckfile r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.param\\s+(?:.*\\s)?cdrain_$corner=(\\S+)" $text -> value]} {
        error "no cdrain_$corner parameter in $deckfile (make combiner-drains)"
    }
    dict set corner_drains $corner [spice_number $value]
    return [dict get $corner_drains $corner]
}

# copy of the netlist whose half-winding and segment follow wind_lhalf and wind_lseg
proc combiner::winding_copy {folder} {
    variable netlist
    variable winding
    set handle [open [view] r]
    set text [read $handle]
    close $handle
    foreach name {lhalf lseg} {
        if {[regsub -line "^\\.param $name=\\S+\$" $text ".param $name={wind_$name}" text] != 1} {
            error "no single .param $name line in $netlist"
        }
    }
    if {$winding eq {}} {
        set winding [list [netlist_param lhalf] [netlist_param lseg]]
    }
    set path [file normalize [file join $folder combiner_winding.spice]]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Figures of one differential point: balance, efficiency and loads
proc combiner::differential {rows carrier} {
    set values [row_at $rows $carrier]
    set phasors [way_phasors $values]
    set figures [dict create \
        balance [balance $phasors] \
        efficiency [efficiency $phasors [dict get $values rfout] 1.0] \
        loads [loads $phasors 1.0]]

    # loss in each kind of damping, where the netlist has it
    set nodes [damping_nodes]
    foreach kind {midpoint drain_rc} {
        set group [lsearch -all -inline -index 2 $nodes $kind]
        dict set figures $kind [expr {[llength $group] ? [damping_loss $values $phasors $group 1.0] : ""}]
    }
    return $figures
}

# MIM instances of C_bc and of the C_in pairs, read from the netlist
proc combiner::mim_groups {} {
    variable netlist
    set groups [dict create]
    set handle [open [view] r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp -nocase {^(xcbc\d*)\s.*cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)(?:\s+m=(\d+))?} $line -> name width length units]} {
            if {$units eq ""} {
                set units 1
            }
            dict lappend groups cbc [list [string tolower $name] $width $length $units]
        } elseif {[regexp -nocase {^(xcin[pn]?(\d))\s.*cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)} $line -> name way width length]} {
            dict lappend groups cin$way [list [string tolower $name] $width $length]
        } elseif {[regexp -nocase {^(xd[pn]m\d)\s.*cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)} $line -> name width length]} {
            dict lappend groups midpoint [list [string tolower $name] $width $length]
        }
    }
    close $handle
    foreach key {cbc cin0 cin1 cin2 cin3} {
        if {![dict exists $groups $key]} {
            error "no $key capacitors in $netlist"
        }
    }
    return $groups
}

# every capacitor of the combiner as {name node node farad}: plain capacitors
# with a literal value and MIM instances
proc combiner::element_capacitors {} {
    variable netlist
    set elements {}
    set handle [open [view] r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)(?:\s+m=(\d+))?} \
                $line -> name first second width length units]} {
            if {$units eq ""} {
                set units 1
            }
            lappend elements [list [string toupper $name] [string toupper $first] [string toupper $second] \
                [expr {$units * [mim_capacitance $width $length]}]]
        } elseif {[regexp -nocase {^(c\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name first second value]} {
            lappend elements [list [string toupper $name] [string toupper $first] [string toupper $second] \
                [spice_number $value]]
        }
    }
    close $handle
    return $elements
}

# Capacitance across primary k as the differential mode sees it: a capacitor
# from DP to DN counts whole, one from either drain to any other node counts a
# quarter (C/2 across when both drains carry it), and so does cdrain.
proc combiner::across {elements way cdrain} {
    set total [expr {0.5 * $cdrain}]
    foreach element $elements {
        lassign $element name first second farad
        set touches [expr {($first in [list DP$way DN$way]) + ($second in [list DP$way DN$way])}]
        if {$touches == 2} {
            set total [expr {$total + $farad}]
        } elseif {$touches == 1} {
            set total [expr {$total + 0.25 * $farad}]
        }
    }
    return $total
}

# capacitance of every MIM instance in the netlist, by upper-case name
proc combiner::mim_values {} {
    variable netlist
    set values [dict create]
    set handle [open [view] r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp -nocase {^(x\S+)\s.*cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)(?:\s+m=(\d+))?} $line -> name width length units]} {
            if {$units eq ""} {
                set units 1
            }
            dict set values [string toupper $name] [expr {$units * [mim_capacitance $width $length]}]
        }
    }
    close $handle
    return $values
}

# value of a .param in the netlist
proc combiner::netlist_param {name} {
    variable netlist
    set handle [open [view] r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.param\\s+(?:.*\\s)?$name=(\\S+)" $text -> value]} {
        error "no parameter $name in $netlist"
    }
    return [spice_number $value]
}

# overrides that set C_bc, spread over its units
proc combiner::cbc_overrides {groups farad} {
    set units [dict get $groups cbc]
    set overrides [dict create]
    foreach unit $units {
        foreach instance {xdiff xcommon} {
            dict set overrides c.$instance.[lindex $unit 0].c1 [expr {$farad / [llength $units]}]
        }
    }
    return $overrides
}

proc combiner::optional {pattern value} {
    if {$value eq ""} {
        return "-"
    }
    return [format $pattern $value]
}

proc combiner::verdict {met} {
    return [expr {$met ? "met" : "MISSED"}]
}

proc combiner::record_sweep {cdrain} {
    variable build
    variable band
    variable common_carriers
    variable harmonics
    variable scales
    variable cbc_carriers
    variable cbc_values
    variable gradings
    variable record
    variable limits

    # one run: band at three capacitor scales, C_in grading, C_bc sweep, common mode
    set groups [mim_groups]
    lassign [design_values $groups] pairs cbc
    set folder [file join $build record]
    set points {}
    set carriers [lsort -real -unique [concat $band $common_carriers]]
    foreach carrier $carriers {
        foreach scale $scales {
            if {$scale != 1.0 && $carrier ni $band} {
                continue
            }
            lappend points [dict create carrier $carrier scale $scale overrides {} \
                file [format "band_%s_%s.txt" $carrier $scale]]
        }
        if {$carrier in $band} {
            foreach grading $gradings {
                lappend points [dict create carrier $carrier scale 1.0 \
                    overrides [candidate_overrides $groups [graded $pairs $grading] $cbc] \
                    file [format "grading_%s_%s.txt" $carrier $grading]]
            }
        }
        if {$carrier in $cbc_carriers} {
            foreach value $cbc_values {
                lappend points [dict create carrier $carrier scale 1.0 \
                    overrides [cbc_overrides $groups $value] file [format "cbc_%s_%s.txt" $carrier $value]]
            }
        }
    }
    run $folder $cdrain $points

    set lines [list \
        "# Generated by bench/combiner.tcl (make combiner) from bench/combiner.sp: do not edit" \
        [format "# hustel_combiner schematic, linear AC, 1 A into each primary, cdrain %.3f pF, 50 ohm, Q 12 at each carrier" \
            [expr {$cdrain * 1e12}]] \
        "# balance: largest distance of a way's DP-DN phasor from the four-way mean, % of the mean" \
        "# efficiency: power in 50 ohm over the power the four drives deliver" \
        "# load: V/I of each way, magnitude and real part, ohm" \
        "# drain_rc, midpoint: power in those damping resistors, % of the drive power (- where none)" ""]

    # band at each capacitor scale
    set summary [dict create]
    foreach scale $scales {
        lappend lines [format "## band, every capacitor x%.2f" $scale] \
            "# f_ghz  balance_pct  efficiency_pct  drain_rc_pct  midpoint_pct  way0_mag way0_re  way1_mag way1_re  way2_mag way2_re  way3_mag way3_re"
        set balances {}
        set efficiencies {}
        set magnitudes {}
        foreach carrier $band {
            set rows [read_points [file join $folder [format "band_%s_%s.txt" $carrier $scale]]]
            set figures [differential $rows $carrier]
            set text [format "%5.2f  %7.2f  %7.2f  %7s  %8s " [expr {$carrier / 1e9}] \
                [dict get $figures balance] [dict get $figures efficiency] \
                [optional %.2f [dict get $figures drain_rc]] [optional %.4f [dict get $figures midpoint]]]
            foreach load [dict get $figures loads] {
                append text [format "  %6.1f %6.1f" {*}$load]
                lappend magnitudes [lindex $load 0]
            }
            lappend lines $text
            lappend balances [dict get $figures balance]
            lappend efficiencies [dict get $figures efficiency]
        }
        dict set summary $scale [dict create \
            balance [tcl::mathfunc::max {*}$balances] \
            efficiency [tcl::mathfunc::min {*}$efficiencies] \
            ratio [ratio $magnitudes] \
            low [tcl::mathfunc::min {*}$magnitudes] high [tcl::mathfunc::max {*}$magnitudes]]
        lappend lines ""
    }

    # balance against C_bc
    lappend lines "## balance against C_bc, nominal capacitors" \
        "# cbc_pf  [join [lmap carrier $cbc_carriers {format {bal_%.1fghz} [expr {$carrier / 1e9}]}] {  }]"
    foreach value $cbc_values {
        set text [format "%8.2f" [expr {$value * 1e12}]]
        foreach carrier $cbc_carriers {
            set rows [read_points [file join $folder [format "cbc_%s_%s.txt" $carrier $value]]]
            append text [format "  %9.2f" [dict get [differential $rows $carrier] balance]]
        }
        lappend lines $text
    }
    lappend lines ""

    # balance against the C_in grading
    lappend lines "## balance against the C_in grading, nominal capacitors" \
        "# pair MIMs at mean + g (drawn - mean), g = 0 is equal C_in on every way" \
        "# f_ghz  [join [lmap grading $gradings {format {bal_g%.1f} $grading}] {  }]"
    foreach carrier $band {
        set text [format "%5.2f " [expr {$carrier / 1e9}]]
        foreach grading $gradings {
            set rows [read_points [file join $folder [format "grading_%s_%s.txt" $carrier $grading]]]
            append text [format "  %7.2f" [dict get [differential $rows $carrier] balance]]
        }
        lappend lines $text
    }
    lappend lines ""

    # common mode at the even harmonics
    lappend lines "## common-mode impedance at each drain, ohm, nominal capacitors" \
        "# carrier_ghz  harmonic  f_ghz  dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3"
    set worst {0.0 0 0}
    foreach carrier $common_carriers {
        set rows [read_points [file join $folder [format "band_%s_1.0.txt" $carrier]]]
        foreach harmonic $harmonics {
            set impedances [common_impedances [row_at $rows [expr {$harmonic * $carrier}]] 1.0]
            set text [format "%6.2f  %2d  %6.2f " [expr {$carrier / 1e9}] $harmonic [expr {$harmonic * $carrier / 1e9}]]
            foreach value $impedances {
                append text [format " %6.1f" $value]
            }
            lappend lines $text
            set peak [tcl::mathfunc::max {*}$impedances]
            if {$peak > [lindex $worst 0]} {
                set worst [list $peak $carrier $harmonic]
            }
        }
    }
    lappend lines ""

    # common mode at the capacitor corners, for information
    set cornerCommon [dict create]
    foreach scale [lrange $scales 1 end] {
        set peak 0.0
        foreach carrier $band {
            set rows [read_points [file join $folder [format "band_%s_%s.txt" $carrier $scale]]]
            foreach harmonic $harmonics {
                set peak [expr {max($peak, [tcl::mathfunc::max {*}[common_impedances [row_at $rows [expr {$harmonic * $carrier}]] 1.0]])}]
            }
        }
        dict set cornerCommon $scale $peak
    }

    # budgets
    set nominal [dict get $summary 1.0]
    set checks [list \
        [list "imbalance, nominal capacitors" [dict get $nominal balance] "%" <= [dict get $limits balance]] \
        [list "imbalance, capacitors 15% high" [dict get $summary 1.15 balance] "%" <= [dict get $limits balance_corner]] \
        [list "imbalance, capacitors 15% low" [dict get $summary 0.85 balance] "%" <= [dict get $limits balance_corner]] \
        [list "passive efficiency, nominal" [dict get $nominal efficiency] "%" >= [dict get $limits efficiency]] \
        [list "per-way load ratio, nominal" [dict get $nominal ratio] "" <= [dict get $limits load_ratio]] \
        [list "common-mode impedance at 2f, 4f, 6f" [lindex $worst 0] "ohm" <= [dict get $limits common]]]
    lappend lines "## budgets, 1.2 to 2.0 GHz" "# figure  value  limit  verdict"
    set report {}
    foreach check $checks {
        lassign $check name value unit sense limit
        set met [expr "$value $sense $limit"]
        set text [format "%-40s %8.2f %-3s %s %6.2f  %s" $name $value $unit $sense $limit [verdict $met]]
        lappend lines $text
        lappend report $text
    }
    lappend lines \
        [format "# nominal load %.0f to %.0f ohm, efficiency at the corners %.2f%% (high) and %.2f%% (low)" \
            [dict get $nominal low] [dict get $nominal high] \
            [dict get $summary 1.15 efficiency] [dict get $summary 0.85 efficiency]] \
        [format "# worst common mode at %.2f GHz x%d; at the corners %.1f ohm (high) and %.1f ohm (low)" \
            [expr {[lindex $worst 1] / 1e9}] [lindex $worst 2] \
            [dict get $cornerCommon 1.15] [dict get $cornerCommon 0.85]]

    lappend lines ""
    set lines [concat $lines [corner_record_lines $cdrain]]
    file mkdir [file dirname $record]
    deck::write $record $lines
    puts [join $report "\n"]
}

# Worst budget figure of a candidate, each over its limit (1 or less meets all)
proc combiner::score {folder tag} {
    variable band
    variable scales
    variable harmonics
    variable limits
    set worst [dict create]
    foreach scale $scales {
        set balances {}
        set efficiencies {}
        set magnitudes {}
        set reals {}
        foreach carrier $band {
            set rows [read_points [file join $folder [format "%s_%s_%s.txt" $tag $carrier $scale]]]
            set figures [differential $rows $carrier]
            lappend balances [dict get $figures balance]
            lappend efficiencies [dict get $figures efficiency]
            foreach load [dict get $figures loads] {
                lappend magnitudes [lindex $load 0]
                lappend reals [lindex $load 1]
            }
            if {$scale == 1.0} {
                foreach harmonic $harmonics {
                    set peak [tcl::mathfunc::max {*}[common_impedances [row_at $rows [expr {$harmonic * $carrier}]] 1.0]]
                    if {![dict exists $worst common] || $peak > [dict get $worst common]} {
                        dict set worst common $peak
                    }
                    if {![dict exists $worst common$harmonic] || $peak > [dict get $worst common$harmonic]} {
                        dict set worst common$harmonic $peak
                    }
                }
                # across each primary at 3f, all four ways driven
                set across [tcl::mathfunc::max {*}[lmap phasor [way_phasors [row_at $rows [expr {3 * $carrier}]]] {magnitude $phasor}]]
                if {![dict exists $worst across3] || $across > [dict get $worst across3]} {
                    dict set worst across3 $across
                }
            }
        }
        dict set worst balance$scale [tcl::mathfunc::max {*}$balances]
        if {$scale == 1.0} {
            dict set worst efficiency [tcl::mathfunc::min {*}$efficiencies]
            dict set worst ratio [ratio $magnitudes]
            dict set worst real_ratio [ratio $reals]
            dict set worst real_low [tcl::mathfunc::min {*}$reals]
            dict set worst real_high [tcl::mathfunc::max {*}$reals]
        }
    }
    set terms [list \
        [expr {[dict get $worst balance1.0] / [dict get $limits balance]}] \
        [expr {[dict get $worst balance1.15] / [dict get $limits balance_corner]}] \
        [expr {[dict get $worst balance0.85] / [dict get $limits balance_corner]}] \
        [expr {[dict get $limits efficiency] / [dict get $worst efficiency]}] \
        [expr {[dict get $worst ratio] / [dict get $limits load_ratio]}] \
        [expr {[dict get $worst common] / [dict get $limits common]}]]
    dict set worst score [tcl::mathfunc::max {*}$terms]
    return $worst
}

# drawn C_in pair MIMs (one value per way) and C_bc, in farad
proc combiner::design_values {groups} {
    set pairs {}
    foreach way {0 1 2 3} {
        lassign [lindex [dict get $groups cin$way] 0] name width length
        lappend pairs [mim_capacitance $width $length]
    }
    lassign [lindex [dict get $groups cbc] 0] name width length units
    return [list $pairs [expr {$units * [mim_capacitance $width $length]}]]
}

# pair values with their spread about the mean scaled by a grading factor
proc combiner::graded {pairs grading} {
    set mean [expr {[tcl::mathop::+ {*}$pairs] / double([llength $pairs])}]
    return [lmap pair $pairs {expr {$mean + $grading * ($pair - $mean)}}]
}

# overrides for a candidate: each C_in pair MIM and C_bc in farad
proc combiner::candidate_overrides {groups pairs cbc} {
    variable midpoint
    set overrides [cbc_overrides $groups $cbc]
    if {$midpoint ne {}} {
        foreach unit [dict get $groups midpoint] {
            foreach instance {xdiff xcommon} {
                dict set overrides c.$instance.[lindex $unit 0].c1 $midpoint
            }
        }
    }
    foreach way {0 1 2 3} {
        foreach unit [dict get $groups cin$way] {
            foreach instance {xdiff xcommon} {
                dict set overrides c.$instance.[lindex $unit 0].c1 [lindex $pairs $way]
            }
        }
    }
    return $overrides
}

# one ngspice run over candidates, each {pairs cbc damping}; returns their scores
proc combiner::evaluate {folder cdrain groups candidates} {
    variable band
    variable scales
    set points {}
    foreach carrier $band {
        foreach scale $scales {
            set index 0
            foreach candidate $candidates {
                lassign $candidate pairs cbc damping
                lappend points [dict create carrier $carrier scale $scale damping $damping \
                    overrides [candidate_overrides $groups $pairs $cbc] \
                    file [format "c%d_%s_%s.txt" $index $carrier $scale]]
                incr index
            }
        }
    }
    run $folder $cdrain $points
    set scores {}
    set index 0
    foreach candidate $candidates {
        lappend scores [score $folder c$index]
        incr index
    }
    return $scores
}

# Re-tune for a new drain capacitance. The C_in MIMs first move so that each
# way keeps its differential capacitance. A coordinate search then trims three
# knobs: a common offset on the C_in MIMs, C_bc, and one factor on every
# res_generic_po damping resistor. Windings and other capacitors stay as drawn.
proc combiner::tune {cdrain write {into {}} {hold cin}} {
    variable build
    variable mim_side_min
    variable midpoint
    set groups [mim_groups]
    set reference [deck_cdrain]
    lassign [design_values $groups] pairs cbc
    set smallest [mim_capacitance $mim_side_min $mim_side_min]
    set folder [file join $build tune]
    if {$into ne {}} {
        set folder [file rootname $into]_tune
    }

    # knobs: offset on the C_in MIMs (F), C_bc factor, damping factor. A pair
    # MIM moves by the whole change in cdrain, one MIM across the primary by half.
    set share [expr {[llength [dict get $groups cin0]] == 2 ? 1.0 : 0.5}]
    set knobs [list [expr {$share * ($reference - $cdrain)}] 1.0 1.0]

    # With hold=midpoint the midpoint MIMs take up the change instead, each by
    # the whole of it, so the C_in grading stays as drawn. C_in alone cannot
    # hold a drain that grows by more than the smallest C_in.
    if {$hold eq "midpoint"} {
        if {![dict exists $groups midpoint]} {
            error "no midpoint damping capacitors to hold the drain with"
        }
        lassign [lindex [dict get $groups midpoint] 0] name width length
        set midpoint [expr {[mim_capacitance $width $length] + $reference - $cdrain}]
        set knobs [list 0.0 1.0 1.0]
    } elseif {$hold ne "cin"} {
        error "hold is cin or midpoint, not $hold"
    }
    set steps {20e-15 0.1 0.1}
    set current {}
    for {set round 0} {$round < 8} {incr round} {
        set settings [list $knobs]
        foreach index [expr {[llength [damping_names]] ? {0 1 2} : {0 1}}] {
            foreach sign {-1 1} {
                set trial $knobs
                lset trial $index [expr {[lindex $knobs $index] + $sign * [lindex $steps $index]}]
                lappend settings $trial
            }
        }
        set candidates {}
        foreach setting $settings {
            lassign $setting offset factor damping
            set trial {}
            foreach pair $pairs {
                lappend trial [expr {max($smallest, $pair + $offset)}]
            }
            lappend candidates [list $trial [expr {$cbc * $factor}] $damping]
        }
        set scores [evaluate $folder $cdrain $groups $candidates]
        set best 0
        for {set index 1} {$index < [llength $scores]} {incr index} {
            if {[dict get [lindex $scores $index] score] < [dict get [lindex $scores $best] score]} {
                set best $index
            }
        }
        set current [lindex $scores $best]
        puts [format "round %d: offset %+.1f fF, C_bc x%.3f, damping x%.3f, worst over limit %.4f" $round \
            [expr {[lindex $settings $best 0] * 1e15}] [lindex $settings $best 1] [lindex $settings $best 2] \
            [dict get $current score]]
        if {$best == 0} {
            set steps [lmap step $steps {expr {$step / 2.0}}]
        }
        set knobs [lindex $settings $best]
    }

    lassign $knobs offset factor damping
    set tuned {}
    foreach pair $pairs {
        lappend tuned [expr {max($smallest, $pair + $offset)}]
    }
    puts [format "cdrain %.3f pF (deck tuned for %.3f pF): C_in offset %+.1f fF, C_bc x%.3f, damping x%.3f" \
        [expr {$cdrain * 1e12}] [expr {$reference * 1e12}] [expr {$offset * 1e15}] $factor $damping]
    puts [format "imbalance %.2f%% (corners %.2f%%, %.2f%%), efficiency %.2f%%, load ratio %.3f, common mode %.1f ohm, worst over limit %.3f" \
        [dict get $current balance1.0] [dict get $current balance1.15] [dict get $current balance0.85] \
        [dict get $current efficiency] [dict get $current ratio] [dict get $current common] \
        [dict get $current score]]
    set lines [concat [instance_lines $groups $tuned [expr {$cbc * $factor}]] [resistor_lines $damping]]
    puts [join $lines "\n"]
    if {$into ne {}} {
        write_copy $lines $cdrain $into
        print_summary $current
    } elseif {$write} {
        write_tuning $lines $cdrain
    }
}

# ---- tuning against the binding corners ----

# Drain capacitance of the extracted array and detector at each binding corner,
# from the model's drain run (bench/model_runs.tcl) at 1.6 GHz with the
# corner's models and supplies, as the units sweep takes it at tt. Needs make
# layout. With write, the corner values go into the deck's cdrain_<corner>.
proc combiner::drains {write} {
    variable build
    variable deckfile
    variable binding_corners
    source [file join $deck::root bench model_runs.tcl]
    set values [dict create]
    foreach corner $binding_corners {
        set setting [dict create signoff 0 corner $corner \
            vdd [deck::corner_value $corner vdd] vdrain [deck::corner_value $corner vdrain]]
        lassign [modelruns::drain_run $setting 1.6e9 [file join $build drains $corner]] capacitance conductance
        dict set values $corner $capacitance
        puts [format "cdrain_%s = %.4f pF (off-drain conductance %.3g S)" $corner [expr {$capacitance * 1e12}] $conductance]
    }
    if {$write} {
        set handle [open $deckfile r]
        set text [read $handle]
        close $handle
        set line [join [lmap corner [lrange $binding_corners 1 end] {
            format "cdrain_%s=%.3fp" $corner [expr {[dict get $values $corner] * 1e12}]}] " "]
        if {[regsub -line {^\.param cdrain_\S+=.*$} $text ".param $line" text] != 1} {
            error "no cdrain_<corner> parameter line in $deckfile"
        }
        set handle [open $deckfile w]
        puts -nonewline $handle $text
        close $handle
        puts "written: $deckfile"
    }
    return $values
}

# The drawn design as a candidate: C_in pair MIMs, midpoint MIM, C_bc and C_out
# in farad at typical, half-winding and segment in henry
proc combiner::drawn_candidate {groups} {
    lassign [design_values $groups] pairs cbc
    set values [mim_values]
    set midpoint {}
    if {[dict exists $groups midpoint]} {
        set midpoint [dict get $values [string toupper [lindex [dict get $groups midpoint] 0 0]]]
    }
    if {![dict exists $values XCOUT]} {
        error "no XCOUT capacitor in the netlist"
    }
    return [dict create pairs $pairs midpoint $midpoint cbc $cbc cout [dict get $values XCOUT] \
        lhalf [netlist_param lhalf] lseg [netlist_param lseg]]
}

# overrides of a candidate, device to farad at typical
proc combiner::corner_overrides {groups candidate} {
    set overrides [cbc_overrides $groups [dict get $candidate cbc]]
    foreach way {0 1 2 3} {
        foreach unit [dict get $groups cin$way] {
            foreach instance {xdiff xcommon} {
                dict set overrides c.$instance.[lindex $unit 0].c1 [lindex [dict get $candidate pairs] $way]
            }
        }
    }
    if {[dict get $candidate midpoint] ne {}} {
        foreach unit [dict get $groups midpoint] {
            foreach instance {xdiff xcommon} {
                dict set overrides c.$instance.[lindex $unit 0].c1 [dict get $candidate midpoint]
            }
        }
    }
    foreach instance {xdiff xcommon} {
        dict set overrides c.$instance.xcout.c1 [dict get $candidate cout]
    }
    return $overrides
}

# One ngspice run over candidates at every binding corner across the band;
# returns the corner figures of each
proc combiner::corner_evaluate {folder cdrain groups candidates} {
    variable corner_band
    variable binding_corners
    set points {}
    # candidates of one winding together, so each carrier and winding resets once
    set order [lsort -indices -command {apply {{a b} {
        string compare [list [dict get $a lhalf] [dict get $a lseg]] [list [dict get $b lhalf] [dict get $b lseg]]
    }}} $candidates]
    set windings [lsort -unique [lmap candidate $candidates {list [dict get $candidate lhalf] [dict get $candidate lseg]}]]
    set overrides [lmap candidate $candidates {corner_overrides $groups $candidate}]
    foreach carrier $corner_band {
        foreach wound $windings {
            foreach corner $binding_corners {
                set index 0
                foreach candidate $candidates {
                    if {[list [dict get $candidate lhalf] [dict get $candidate lseg]] eq $wound} {
                        lappend points [dict create carrier $carrier corner $corner \
                            overrides [lindex $overrides $index] winding $wound \
                            file [format "c%d_%s_%s.txt" $index $corner $carrier]]
                    }
                    incr index
                }
            }
        }
    }
    # split over parallel runs by candidate
    variable processes
    set jobs {}
    set count [expr {min($processes, [llength $candidates])}]
    for {set job 0} {$job < $count} {incr job} {
        set share {}
        foreach point $points {
            regexp {^c(\d+)_} [dict get $point file] -> index
            if {$index % $count == $job} {
                lappend share [dict set point file [file normalize [file join $folder [dict get $point file]]]]
            }
        }
        lappend jobs [list [file join $folder job$job] $cdrain $share]
    }
    file delete -force $folder
    run_many $jobs
    set results {}
    set index 0
    foreach candidate $candidates {
        lappend results [corner_figures $folder c$index]
        incr index
    }
    return $results
}

# Figures of one candidate at each binding corner, as corner.name keys:
# re_low and mag_high (per-way load over the band), ratio (load magnitude over
# the band), balance (in band), balance_2g (at 2.0 GHz), efficiency (lowest in
# band), across3 (largest differential impedance across a primary at 3f, all
# four driven), common (largest common-mode impedance at 2f, 4f, 6f)
proc combiner::corner_figures {folder tag} {
    variable corner_band
    variable binding_corners
    variable harmonics
    set figures [dict create]
    foreach corner $binding_corners {
        set reals {}
        set magnitudes {}
        set balances {}
        set efficiencies {}
        set across {}
        set common {}
        foreach carrier $corner_band {
            set rows [read_points [file join $folder [format "%s_%s_%s.txt" $tag $corner $carrier]]]
            set point [differential $rows $carrier]
            foreach load [dict get $point loads] {
                lappend magnitudes [lindex $load 0]
                lappend reals [lindex $load 1]
            }
            lappend balances [dict get $point balance]
            lappend efficiencies [dict get $point efficiency]
            lappend across [tcl::mathfunc::max {*}[lmap phasor [way_phasors [row_at $rows [expr {3 * $carrier}]]] {magnitude $phasor}]]
            foreach harmonic $harmonics {
                lappend common [tcl::mathfunc::max {*}[common_impedances [row_at $rows [expr {$harmonic * $carrier}]] 1.0]]
            }
        }
        dict set figures $corner.re_low [tcl::mathfunc::min {*}$reals]
        dict set figures $corner.re_high [tcl::mathfunc::max {*}$reals]
        dict set figures $corner.mag_low [tcl::mathfunc::min {*}$magnitudes]
        dict set figures $corner.mag_high [tcl::mathfunc::max {*}$magnitudes]
        dict set figures $corner.ratio [ratio $magnitudes]
        dict set figures $corner.balance [tcl::mathfunc::max {*}$balances]
        dict set figures $corner.balance_2g [lindex $balances end]
        dict set figures $corner.efficiency [tcl::mathfunc::min {*}$efficiencies]
        dict set figures $corner.across3 [tcl::mathfunc::max {*}$across]
        dict set figures $corner.common [tcl::mathfunc::max {*}$common]
    }
    return $figures
}

# Bounds of the corner tuning from the drawn design's figures: the ff_cold
# load peak may rise by peak_margin, and balance at 2.0 GHz (every corner) and
# the 3f impedance at cap low may not rise; efficiency and common mode keep
# their budgets at tt
proc combiner::corner_bounds {drawn} {
    variable limits
    variable peak_margin
    set balance 0.0
    foreach corner {tt ss_hot ff_cold} {
        set balance [expr {max($balance, [dict get $drawn $corner.balance_2g])}]
    }
    return [dict create \
        ff_cold.mag_high [expr {(1.0 + $peak_margin) * [dict get $drawn ff_cold.mag_high]}] \
        tt.balance_2g $balance ss_hot.balance_2g $balance ff_cold.balance_2g $balance \
        ff_cold.across3 [dict get $drawn ff_cold.across3] \
        tt.common [dict get $limits common]]
}

# Merit of a candidate: its smallest ss_hot real load, less 1000 ohm for each
# unit of relative excess over a bound (and under the efficiency budget)
proc combiner::corner_merit {figures bounds} {
    variable limits
    set excess 0.0
    dict for {name bound} $bounds {
        set excess [expr {$excess + max(0.0, [dict get $figures $name] / $bound - 1.0)}]
    }
    set excess [expr {$excess + max(0.0, 1.0 - [dict get $figures tt.efficiency] / [dict get $limits efficiency])}]
    return [expr {[dict get $figures ss_hot.re_low] - 1000.0 * $excess}]
}

# a script run with another combiner netlist in place
proc combiner::with_netlist {path script} {
    variable netlist
    set saved $netlist
    set netlist [file normalize $path]
    set status [catch {uplevel 1 $script} result options]
    set netlist $saved
    return -options $options $result
}

# corner figures of the reference (typical-centred) netlist
proc combiner::reference_figures {cdrain} {
    variable reference
    variable build
    return [with_netlist $reference {
        set groups [mim_groups]
        lindex [corner_evaluate [file join $build reference] $cdrain $groups [list [drawn_candidate $groups]]] 0
    }]
}

# Lines of the record's corner section: each binding corner across the band
# for the product, then the binding figures beside the typical-centred design
proc combiner::corner_record_lines {cdrain} {
    variable build
    variable corner_band
    variable binding_corners
    variable limits
    set groups [mim_groups]
    set folder [file join $build record_corners]
    set product [lindex [corner_evaluate $folder $cdrain $groups [list [drawn_candidate $groups]]] 0]
    set before [reference_figures $cdrain]
    set bounds [corner_bounds $before]
    set lines [list "## binding corners: every MIM at the kit's corner (continuous model), drains at the corner" \
        [format "# drain capacitance of the extracted array and detector at 1.6 GHz: tt %.3f, ss_hot %.3f, ff_cold %.3f pF (make combiner-drains)" \
            [expr {$cdrain * 1e12}] [expr {[corner_cdrain ss_hot $cdrain] * 1e12}] [expr {[corner_cdrain ff_cold $cdrain] * 1e12}]] \
        "# MIM corners: tt 2.0 fF/um2 and 0.15 um edge growth, ss_hot (cap high) 2.23 and 0.245, ff_cold (cap low) 1.78 and 0.055" \
        "# 3f: differential impedance across each primary, all four driven, at three times each carrier" ""]
    foreach corner $binding_corners {
        lappend lines "## $corner, 1.2 to 2.0 GHz" \
            "# f_ghz  balance_pct  efficiency_pct  z3f_ohm  way0_mag way0_re  way1_mag way1_re  way2_mag way2_re  way3_mag way3_re"
        foreach carrier $corner_band {
            set rows [read_points [file join $folder [format "c0_%s_%s.txt" $corner $carrier]]]
            set figures [differential $rows $carrier]
            set across [tcl::mathfunc::max {*}[lmap phasor [way_phasors [row_at $rows [expr {3 * $carrier}]]] {magnitude $phasor}]]
            set text [format "%5.2f  %7.2f  %7.2f  %7.1f " [expr {$carrier / 1e9}] \
                [dict get $figures balance] [dict get $figures efficiency] $across]
            foreach load [dict get $figures loads] {
                append text [format "  %6.1f %6.1f" {*}$load]
            }
            lappend lines $text
        }
        lappend lines ""
    }
    lappend lines "## binding figures: typical-centred design (bench/combiner_typical.spice) and product" \
        "# figure  typical_centred  product  bound  verdict (bound - where recorded only)"
    set rows [list \
        [list "smallest ss_hot real load, ohm" ss_hot.re_low >= {}] \
        [list "largest ff_cold load magnitude, ohm" ff_cold.mag_high <= ff_cold.mag_high] \
        [list "balance at 2.0 GHz, tt, %" tt.balance_2g <= tt.balance_2g] \
        [list "balance at 2.0 GHz, ss_hot (cap high), %" ss_hot.balance_2g <= ss_hot.balance_2g] \
        [list "balance at 2.0 GHz, ff_cold (cap low), %" ff_cold.balance_2g <= ff_cold.balance_2g] \
        [list "3f impedance, cap low, 3.6 to 6.0 GHz, ohm" ff_cold.across3 <= ff_cold.across3]]
    foreach corner $binding_corners {
        lappend rows [list "load ratio over the band, $corner" $corner.ratio <= load_ratio] \
            [list "passive efficiency, $corner, %" $corner.efficiency >= efficiency] \
            [list "in-band balance, $corner, %" $corner.balance <= {}] \
            [list "common mode at 2f, 4f, 6f, $corner, ohm" $corner.common <= common] \
            [list "smallest real load, $corner, ohm" $corner.re_low >= {}] \
            [list "largest load magnitude, $corner, ohm" $corner.mag_high <= {}]
    }
    foreach row $rows {
        lassign $row name key sense bound
        if {$bound eq {}} {
            set limit {}
        } elseif {[dict exists $bounds $bound]} {
            set limit [dict get $bounds $bound]
        } else {
            set limit [dict get $limits $bound]
        }
        set value [dict get $product $key]
        set text [format "%-46s %9.2f %9.2f" $name [dict get $before $key] $value]
        if {$limit eq {}} {
            append text "        -"
        } else {
            append text [format " %s%7.2f  %s" $sense $limit [verdict [expr "$value $sense $limit"]]]
        }
        lappend lines $text
    }
    lappend lines [format "# bounds: ff_cold peak %.0f%% over the typical-centred design, balance at 2.0 GHz at its worst corner, 3f at cap low at its value; budgets as above" \
        [expr {100.0 * $::combiner::peak_margin}]]
    return $lines
}

# a candidate with every MIM inside the kit generator's sides
proc combiner::clamp_candidate {candidate} {
    variable mim_side_min
    variable mim_side_max
    set smallest [mim_capacitance $mim_side_min $mim_side_min]
    set largest [mim_capacitance $mim_side_max $mim_side_max]
    dict set candidate pairs [lmap pair [dict get $candidate pairs] {expr {min($largest, max($smallest, $pair))}}]
    foreach key {midpoint cout} {
        dict set candidate $key [expr {min($largest, max($smallest, [dict get $candidate $key]))}]
    }
    dict set candidate cbc [expr {max($smallest, [dict get $candidate cbc])}]
    # windings to 1 pH, so equal windings share their resets
    foreach key {lhalf lseg} {
        dict set candidate $key [expr {round([dict get $candidate $key] * 1e12) * 1e-12}]
    }
    return $candidate
}

proc combiner::describe {candidate} {
    return [format "L %.3f/%.3f nH, C_in %s fF, mid %.3f pF, C_bc %.2f pF, C_out %.3f pF" \
        [expr {[dict get $candidate lhalf] * 1e9}] [expr {[dict get $candidate lseg] * 1e9}] \
        [join [lmap pair [dict get $candidate pairs] {format %.1f [expr {$pair * 1e15}]}] /] \
        [expr {[dict get $candidate midpoint] * 1e12}] [expr {[dict get $candidate cbc] * 1e12}] \
        [expr {[dict get $candidate cout] * 1e12}]]
}

# Tuning against the binding corners (make combiner-tune). A fixed grid about
# the drawn design (windings, midpoint MIMs, C_bc), then a fixed number of
# rounds of a coordinate search on every knob (windings, each C_in, midpoint
# MIMs, C_bc, C_out), each knob up and down by its step. Returns {candidate figures bounds drawn}.
proc combiner::corner_tune {cdrain} {
    variable build
    variable tune_windings
    variable tune_midpoints
    variable tune_cbcs
    variable tune_rounds
    set groups [mim_groups]
    if {![dict exists $groups midpoint]} {
        error "no midpoint MIMs to tune"
    }
    set start [drawn_candidate $groups]
    set folder [file join $build corners]
    set drawnFigures [lindex [corner_evaluate $folder $cdrain $groups [list $start]] 0]
    set bounds [corner_bounds [reference_figures $cdrain]]
    puts "drawn: [describe $start]"
    puts [format "  ss_hot real low %.1f ohm, ff_cold peak %.1f ohm, bounds: %s" \
        [dict get $drawnFigures ss_hot.re_low] [dict get $drawnFigures ff_cold.mag_high] \
        [join [lmap {name value} $bounds {format "%s %.2f" $name $value}] ", "]]
    set best $start
    set bestFigures $drawnFigures
    set bestMerit [corner_merit $drawnFigures $bounds]

    # grid stage: the half-winding (and the segment with it, or alone), the
    # midpoint MIMs and C_bc, with the C_in grading as drawn
    set grid {}
    foreach winding $tune_windings {
        lassign $winding lhalfFactor lsegFactor
        foreach midFactor $tune_midpoints {
            foreach cbc $tune_cbcs {
                lappend grid [clamp_candidate [dict replace $start \
                    lhalf [expr {[dict get $start lhalf] * $lhalfFactor}] \
                    lseg [expr {[dict get $start lseg] * $lsegFactor}] \
                    midpoint [expr {[dict get $start midpoint] * $midFactor}] cbc $cbc]]
            }
        }
    }
    set results [corner_evaluate $folder $cdrain $groups $grid]
    foreach candidate $grid figures $results {
        set merit [corner_merit $figures $bounds]
        if {$merit > $bestMerit} {
            set best $candidate
            set bestFigures $figures
            set bestMerit $merit
        }
    }
    puts [format "grid of %d: merit %.2f, %s" [llength $grid] $bestMerit [describe $best]]

    # coordinate stage: each knob up and down by its step, steps halve when
    # no trial improves
    set steps [dict create lhalf 0.04 lseg 0.04 cin0 0.1 cin1 0.1 cin2 0.1 cin3 0.1 midpoint 0.04 cbc 0.1 cout 0.1]
    for {set round 0} {$round < $tune_rounds} {incr round} {
        set candidates {}
        dict for {knob step} $steps {
            foreach sign {-1 1} {
                set factor [expr {1.0 + $sign * $step}]
                set trial $best
                if {[regexp {^cin(\d)$} $knob -> way]} {
                    set trialPairs [dict get $trial pairs]
                    lset trialPairs $way [expr {[lindex $trialPairs $way] * $factor}]
                    dict set trial pairs $trialPairs
                } else {
                    dict set trial $knob [expr {[dict get $trial $knob] * $factor}]
                }
                lappend candidates [clamp_candidate $trial]
            }
        }
        set results [corner_evaluate $folder $cdrain $groups $candidates]
        set improved 0
        foreach candidate $candidates figures $results {
            set merit [corner_merit $figures $bounds]
            if {$merit > $bestMerit + 1e-6} {
                set best $candidate
                set bestFigures $figures
                set bestMerit $merit
                set improved 1
            }
        }
        if {!$improved} {
            dict for {knob step} $steps {
                dict set steps $knob [expr {$step / 2.0}]
            }
        }
        puts [format "round %d: merit %.2f, %s" $round $bestMerit [describe $best]]
    }
    return [list $best $bestFigures $bounds $drawnFigures]
}

# damping resistor lines with every length scaled by a factor
proc combiner::resistor_lines {factor} {
    variable netlist
    variable poly_sheet
    variable poly_loss
    set handle [open [view] r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach name [damping_names] {
        if {![regexp -line "^($name\\s+\\S+\\s+\\S+\\s+sky130_fd_pr__res_generic_po\\s+w=(\\S+))\\s+l=(\\S+)(.*)\$" $text -> head width length rest]} {
            error "no $name line in $netlist"
        }
        set length [format %.2f [expr {$length * $factor}]]
        set line "$head l=$length"
        if {[regexp {\$} $rest]} {
            append line [format " \$ %.0f ohm" [expr {$poly_sheet * $length / ($width - $poly_loss)}]]
        }
        lappend lines $line
    }
    return $lines
}

# instance lines for tuned pairs and C_bc, with their comments
proc combiner::instance_lines {groups pairs cbc} {
    variable netlist
    variable mim_side_max
    variable midpoint
    set handle [open [view] r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach way {0 1 2 3} pair $pairs {
        set side [format %.2f [mim_side $pair]]
        foreach unit [dict get $groups cin$way] {
            set name [string toupper [lindex $unit 0]]
            if {![regexp -line "^$name\\s+(\\S+)\\s+(\\S+)\\s" $text -> first second]} {
                error "no $name line in $netlist"
            }
            set line "$name $first $second sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
            if {[string match XCINP* $name]} {
                append line [format " \$ %.0f fF, C_in %.0f fF" [expr {$pair * 1e15}] [expr {$pair * 0.5e15}]]
            } elseif {[llength [dict get $groups cin$way]] == 1} {
                append line [format " \$ %.0f fF" [expr {$pair * 1e15}]]
            }
            lappend lines $line
        }
    }
    if {$midpoint ne {}} {
        set side [format %.2f [mim_side $midpoint]]
        foreach unit [dict get $groups midpoint] {
            set name [string toupper [lindex $unit 0]]
            if {![regexp -line "^$name\\s+(\\S+)\\s+(\\S+)\\s" $text -> first second]} {
                error "no $name line in $netlist"
            }
            set line "$name $first $second sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
            if {[string match XDPM* $name]} {
                append line [format " \$ %.3f pF" [expr {$midpoint * 1e12}]]
            }
            lappend lines $line
        }
    }

    # more units where one would pass the generator's largest side
    lassign [lindex [dict get $groups cbc] 0] name width length units
    set units [expr {max($units, int(ceil($cbc / [mim_capacitance $mim_side_max $mim_side_max])))}]
    set side [format %.2f [mim_side [expr {$cbc / $units}]]]
    lappend lines [format "XCBC S4 VSS sky130_fd_pr__cap_mim_m3_1 w=%s l=%s m=%d \$ %.2f pF, tuned with the C_in grading" \
        $side $side $units [expr {$cbc * 1e12}]]
    return $lines
}

# text of the netlist with each tuned line in place of its namesake
proc combiner::tuned_text {lines} {
    variable netlist
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    foreach line $lines {
        set halves [unfold_lines $text $line]
        if {[llength $halves]} {
            set line [join $halves "\n"]
            set names [lmap half $halves {lindex $half 0}]
        } else {
            set names [list [lindex $line 0]]
        }
        foreach name $names replacement [split $line "\n"] {
            if {[regsub -line "^$name\\s.*\$" $text [string map {\\ \\\\ & \\&} $replacement] text] != 1} {
                error "no single $name line in $netlist"
            }
        }
    }
    return $text
}

# put tuned lines into the netlist and the new cdrain into the deck
proc combiner::write_tuning {lines cdrain} {
    variable netlist
    variable deckfile
    set text [tuned_text $lines]
    set handle [open $netlist w]
    puts -nonewline $handle $text
    close $handle

    set handle [open $deckfile r]
    set text [read $handle]
    close $handle
    if {[regsub -line {^\.param cdrain=\S+} $text [format ".param cdrain=%.4gp" [expr {$cdrain * 1e12}]] text] != 1} {
        error "no cdrain parameter in $deckfile"
    }
    set handle [open $deckfile w]
    puts -nonewline $handle $text
    close $handle
    puts "written: $netlist, $deckfile"
}

# a corner-tuned candidate into the netlist: C_in, midpoint, C_bc and C_out
# instances, and the half-winding and segment parameters
proc combiner::write_corner_tuning {candidate} {
    variable netlist
    variable midpoint
    set groups [mim_groups]
    set midpoint [dict get $candidate midpoint]
    set cout [dict get $candidate cout]
    set side [format %.2f [mim_side $cout]]
    set lines [instance_lines $groups [dict get $candidate pairs] [dict get $candidate cbc]]
    lappend lines [format "XCOUT RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=%s l=%s \$ %.3f pF" $side $side [expr {$cout * 1e12}]]
    set text [tuned_text $lines]
    foreach name {lhalf lseg} {
        set value [format %.4gn [expr {[dict get $candidate $name] * 1e9}]]
        if {[regsub -line "^\\.param $name=\\S+\$" $text ".param $name=$value" text] != 1} {
            error "no single .param $name line in $netlist"
        }
    }
    set handle [open $netlist w]
    puts -nonewline $handle $text
    close $handle
    puts "written: $netlist"
}

# tuned lines into a copy of the netlist, whose first line names the drain
proc combiner::write_copy {lines cdrain path} {
    variable netlist
    set text [tuned_text $lines]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [format "* tuned for %.4g pF drains from %s" [expr {$cdrain * 1e12}] $netlist]
    puts -nonewline $handle $text
    close $handle
    puts "written: $path"
}

# figures of one scored design as name = value lines
proc combiner::print_summary {figures} {
    foreach {name key pattern} {
        balance_pct balance1.0 %.3f
        balance_high_pct balance1.15 %.3f
        balance_low_pct balance0.85 %.3f
        efficiency_pct efficiency %.3f
        load_ratio ratio %.4f
        load_real_ratio real_ratio %.4f
        load_real_low_ohm real_low %.2f
        load_real_high_ohm real_high %.2f
        common_ohm common %.2f
        common_2f_ohm common2 %.2f
        common_4f_ohm common4 %.2f
        across_3f_ohm across3 %.2f
    } {
        puts [format "%s = $pattern" $name [dict get $figures $key]]
    }
}

# band figures of the netlist as drawn
proc combiner::summary {cdrain} {
    variable build
    variable netlist
    set groups [mim_groups]
    lassign [design_values $groups] pairs cbc
    set folder [file join $build summary]
    if {$netlist ne [file join $deck::root spice hustel_combiner.spice]} {
        set folder [file rootname $netlist]_summary
    }
    print_summary [lindex [evaluate $folder $cdrain $groups [list [list $pairs $cbc 1.0]]] 0]
}

# SPICE number with an optional scale suffix
proc combiner::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9}
    if {[regexp -nocase {^([-+0-9.eE]+?)([fpnumkg]?)$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        if {$suffix eq ""} {
            return [expr {double($mantissa)}]
        }
        return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    }
    error "not a number: $text"
}

proc combiner::deck_cdrain {} {
    variable deckfile
    set handle [open $deckfile r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param cdrain=(\S+)} $text -> value]} {
        error "no cdrain parameter in $deckfile"
    }
    return [spice_number $value]
}

proc combiner::main {arguments} {
    variable netlist
    variable build
    set mode [lindex $arguments 0]
    set cdrain [deck_cdrain]
    set write 0
    set into {}
    set hold cin
    foreach argument [lrange $arguments 1 end] {
        if {[regexp {^cdrain=(.+)$} $argument -> value]} {
            set cdrain [spice_number $value]
        } elseif {$argument eq "write"} {
            set write 1
        } elseif {[regexp {^netlist=(.+)$} $argument -> value]} {
            if {![file readable $value]} {
                error "no combiner netlist $value"
            }
            set netlist [file normalize $value]
        } elseif {[regexp {^into=(.+)$} $argument -> value]} {
            set into [file normalize $value]
        } elseif {[regexp {^hold=(.+)$} $argument -> value]} {
            set hold $value
        } else {
            error "unknown argument $argument"
        }
    }
    if {$into ne {} && ($mode ne "tune" || $write)} {
        error "into= goes with tune alone, never with write"
    }
    switch -- $mode {
        record {
            if {$netlist ne [file join $deck::root spice hustel_combiner.spice]} {
                error "the record is made of spice/hustel_combiner.spice alone"
            }
            record_sweep $cdrain
        }
        tune {
            tune $cdrain $write $into $hold
        }
        summary {
            summary $cdrain
        }
        corners {
            lassign [corner_tune $cdrain] best figures bounds drawn
            puts "chosen: [describe $best]"
            foreach name [lsort [dict keys $figures]] {
                puts [format "%-22s drawn %8.2f  tuned %8.2f" $name [dict get $drawn $name] [dict get $figures $name]]
            }
            if {$write} {
                write_corner_tuning $best
            }
        }
        drains {
            drains $write
        }
        corner-summary {
            set groups [mim_groups]
            set figures [lindex [corner_evaluate [file join $build corner_summary] $cdrain $groups \
                [list [drawn_candidate $groups]]] 0]
            dict for {name value} $figures {
                puts [format "%s = %.3f" $name $value]
            }
        }
        default {
            error "usage: tclsh bench/combiner.tcl record|tune|summary ?cdrain=FARAD? ?write? ?netlist=PATH? ?into=PATH?"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {combiner::main $argv} message]} {
        puts stderr "combiner: $message"
        exit 1
    }
}
