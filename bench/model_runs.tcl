# Block runs that set the real-number model's parameters at one corner, and the model itself

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval modelruns {
    # codes of the way run: each adds one cell, binary cells first, then unary ones
    variable steps {1 2 4 8 16 24 32 40 48 56}
    variable lead 2
    variable dwell 6
    variable knee_points 40
}

# A finite number as ngspice or Icarus prints it; nan and inf are not
proc modelruns::finite {value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        return 0
    }
    return [expr {abs($value) < 1e300}]
}

# One deck in its own folder; returns the ngspice log
proc modelruns::simulate {folder name lines} {
    file mkdir $folder
    deck::write [file join $folder $name.sp] $lines
    deck::spiceinit $folder
    set log [deck::run_ngspice $folder $name.sp]
    return $log
}

proc modelruns::code_lines {vdd cycle} {
    variable steps
    variable lead
    variable dwell
    set names {g0 g1 g2 u1 u2 u3 u4 u5 u6 u7}
    set lines {}
    foreach name $names index {0 1 2 3 4 5 6 7 8 9} {
        set points [list 0 0]
        set level 0
        foreach code $steps number [lrange {0 1 2 3 4 5 6 7 8 9} 0 [expr {[llength $steps] - 1}]] {
            set on [expr {$index < 3 ? ($code >> $index) & 1 : ($code >> 3) >= $index - 2}]
            if {$on != $level} {
                set time [expr {($lead + $dwell * $number) * $cycle}]
                lappend points $time [expr {$level * $vdd}] [expr {$time + 60e-12}] [expr {$on * $vdd}]
                set level $on
            }
        }
        lappend lines "V[string toupper $name] $name 0 pwl([join $points { }])"
    }
    return $lines
}

# Drive, array and bias of one way
proc modelruns::way_cells {} {
    return {
        "XDRIVE kp kn g0 g1 g2 u1 u2 u3 u4 u5 u6 u7"
        "+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 vdd 0 hustel_drive"
        "XARRAY sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9"
        "+ vcas dp dn 0 hustel_array"
        "XBIAS vdrain iref vcas vdd 0 hustel_bias"
        "XREF iref iref1 iref2 iref3 vdd 0 hustel_ref"
    }
}

# Way run: the carrier from 50 ohm switches the cells one code after another
# while both drains are held at VDRAIN, which gives each cell's fundamental
# and mean current in current mode.
proc modelruns::way_run {setting fcarrier folder} {
    variable steps
    variable lead
    variable dwell
    set vdd [dict get $setting vdd]
    set cycle [expr {1.0 / $fcarrier}]
    set edge 60e-12
    set stop [expr {($lead + $dwell * [llength $steps]) * $cycle}]
    set lines [concat [list "* way run at $fcarrier Hz"] [deck::cells_header $setting] [list \
        ".options klu" \
        "VVDD vdd 0 $vdd" \
        "VVDRAIN vdrain 0 [dict get $setting vdrain]" \
        "VDP vdrain dp 0" \
        "VDN vdrain dn 0" \
        "VKP kp_s 0 pulse(0 $vdd 0 $edge $edge [expr {$cycle / 2 - $edge}] $cycle)" \
        "VKN kn_s 0 pulse($vdd 0 0 $edge $edge [expr {$cycle / 2 - $edge}] $cycle)" \
        "RKP kp_s kp 50" \
        "RKN kn_s kn 50"] \
        [code_lines $vdd $cycle] [way_cells] [list \
        ".save i(vdp) i(vdn)" \
        ".tran [expr {$cycle / 64}] $stop [expr {($lead - 1) * $cycle}]" \
        ".control" "run" "set wr_singlescale" "set wr_vecnames" "wrdata way.dat i(vdp) i(vdn)" ".endc" ".end"]]
    simulate $folder way $lines
    set table [measure::read_table [file join $folder way.dat]]
    deck::write [file join $folder settling.txt] [list [format "way_settling_pct %.6f" [way_settling_pct $table $fcarrier]]]
    return [way_cells_from $table $fcarrier]
}

# Each cell's fundamental phasor of (iDP - iDN)/2 and mean of iDP + iDN, read
# over the last two cycles of every step. A binary step is its cell alone, and
# a unary step less the code eight below it is the unary cell it adds.
proc modelruns::way_cells_from {table fcarrier} {
    variable steps
    variable lead
    variable dwell
    set cycle [expr {1.0 / $fcarrier}]
    set times [measure::column $table time]
    set difference {}
    set sum {}
    foreach a [measure::column $table i(vdp)] b [measure::column $table i(vdn)] {
        lappend difference [expr {($a - $b) / 2.0}]
        lappend sum [expr {$a + $b}]
    }
    set currents [dict create 0 {0.0 0.0 0.0}]
    set cells {}
    set number 0
    foreach code $steps {
        set t1 [expr {($lead + $dwell * ($number + 1)) * $cycle}]
        set t0 [expr {$t1 - 2 * $cycle}]
        lassign [measure::phasor $times $difference $fcarrier $t0 $t1] re im
        set dc [measure::mean $times $sum $t0 $t1]
        dict set currents $code [list $re $im $dc]
        set below [expr {$code < 8 ? 0 : $code - 8}]
        if {![dict exists $currents $below]} {
            error "way run has no code $below below code $code"
        }
        lassign [dict get $currents $below] re0 im0 dc0
        lappend cells [list [expr {$re - $re0}] [expr {$im - $im0}] [expr {$dc - $dc0}]]
        incr number
    }
    return $cells
}

# Largest change of the way's fundamental from the second last to the last
# cycle of any step, in percent of that step's fundamental. Each cell is the
# difference of two steps, so a step still drifting would land on the next cell.
proc modelruns::way_settling_pct {table fcarrier} {
    variable steps
    variable lead
    variable dwell
    set cycle [expr {1.0 / $fcarrier}]
    set times [measure::column $table time]
    set difference [lmap value [measure::difference [measure::column $table i(vdp)] [measure::column $table i(vdn)]] {
        expr {$value / 2.0}
    }]
    set worst 0.0
    set number 0
    foreach code $steps {
        # a quarter cycle short of the next code line's edge
        set t1 [expr {($lead + $dwell * ($number + 1) - 0.25) * $cycle}]
        lassign [measure::phasor $times $difference $fcarrier [expr {$t1 - $cycle}] $t1] re1 im1
        lassign [measure::phasor $times $difference $fcarrier [expr {$t1 - 2 * $cycle}] [expr {$t1 - $cycle}]] re0 im0
        set size [expr {hypot($re1, $im1)}]
        if {$size <= 0.0} {
            error "way run has no fundamental at code $code"
        }
        set worst [expr {max($worst, 100.0 * hypot($re1 - $re0, $im1 - $im0) / $size)}]
        incr number
    }
    return $worst
}

# Array and bias with every P-side cell on and every N-side cell off
proc modelruns::conducting_array {vdd} {
    set lines {}
    foreach index {0 1 2 3 4 5 6 7 8 9} {
        lappend lines "VSP$index sp$index 0 $vdd" "VSN$index sn$index 0 0"
    }
    lappend lines \
        "XARRAY sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9" \
        "+ vcas dp dn 0 hustel_array" \
        "XBIAS vdrain iref vcas vdd 0 hustel_bias" \
        "XREF iref iref1 iref2 iref3 vdd 0 hustel_ref"
    return $lines
}

# Knee run: DC current of every conducting cell against its drain voltage
proc modelruns::knee_run {setting folder} {
    variable knee_points
    set vdd [dict get $setting vdd]
    set vdrain [dict get $setting vdrain]
    set lines [concat [list "* knee run"] [deck::cells_header $setting] [list \
        "VVDD vdd 0 $vdd" \
        "VVDRAIN vdrain 0 $vdrain" \
        "VDP dp 0 $vdrain" \
        "VDN vdrain dn 0"]]
    set lines [concat $lines [conducting_array $vdd]]
    lappend lines \
        ".dc VDP 0 $vdrain [expr {$vdrain / $knee_points}]" \
        ".control" "run" "set wr_singlescale" "set wr_vecnames" "wrdata knee.dat i(vdp)" ".endc" ".end"
    simulate $folder knee $lines
    return [knee_from [measure::read_table [file join $folder knee.dat]]]
}

# Sunk current relative to its value at the sweep's top, which is VDRAIN
proc modelruns::knee_from {table} {
    # the table's first column is the swept drain voltage
    set volts [measure::column $table time]
    set currents [measure::column $table i(vdp)]
    set top [expr {-[lindex $currents end]}]
    if {$top <= 0.0} {
        error "knee run carries no current at VDRAIN"
    }
    set curve {}
    foreach volt $volts current $currents {
        lappend curve [list $volt [expr {-$current / $top}]]
    }
    return $curve
}

# The MIMs of way 0's split midpoint, drain side and midpoint side, as the
# part of their instance lines after the two nodes
proc modelruns::tap_mims {{path {}}} {
    if {$path eq {}} {
        set path [file join $deck::root spice hustel_combiner.spice]
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set parts {}
    foreach {name from to} {XDPA0 DP0 TP0 XDPB0 TP0 M0} {
        if {![regexp -line -nocase "^$name\\s+$from\\s+$to\\s+(sky130_fd_pr__cap_mim_m3_1\\s.*)\$" $text -> rest]} {
            error "no $name from $from to $to in $path"
        }
        regsub {\s*\$.*$} $rest {} rest
        lappend parts $rest
    }
    return $parts
}

# Drain run: small-signal admittance of each drain of the extracted array and
# detector at the carrier, with the P side conducting and the N side off. The
# detector sits on the junction of a split midpoint MIM as in the combiner,
# with the midpoint on VDRAIN, and a bare split on a second source is taken
# off, so the admittance holds the detector's share and not the MIMs'. Their
# mean stands for a drain that conducts half of every cycle.
proc modelruns::drain_run {setting fcarrier folder} {
    set vdd [dict get $setting vdd]
    set vdrain [dict get $setting vdrain]
    lassign [tap_mims] upper lower
    set lines [concat [list "* drain run at $fcarrier Hz"] [deck::cells_header $setting] [list \
        "VVDD vdd 0 $vdd" \
        "VVDRAIN vdrain 0 $vdrain" \
        "VDISCH disch 0 $vdd" \
        "VDP dp vdrain dc 0 ac 1" \
        "VDN dn vdrain dc 0 ac 0" \
        "VRP rp vdrain dc 0 ac 1" \
        "VRN rn vdrain dc 0 ac 0"]]
    set lines [concat $lines [conducting_array $vdd]]
    foreach side {p n} {
        lappend lines \
            "XTAPA$side d$side t$side $upper" "XTAPB$side t$side vdrain $lower" \
            "XBAREA$side r$side b$side $upper" "XBAREB$side b$side vdrain $lower" \
            "RBARE$side b$side 0 1e9"
    }
    lappend lines \
        "XDET tp tn vdb nb disch hold vdd 0 hustel_detector" \
        "XREPLICA disch vdb nb rhold vdd 0 hustel_replica" \
        ".ac lin 1 $fcarrier $fcarrier" \
        ".control" "run" \
        "let ydp = -i(vdp) + i(vrp)" "print ydp" \
        "alter @vdp\[acmag\]=0" "alter @vrp\[acmag\]=0" "alter @vdn\[acmag\]=1" "alter @vrn\[acmag\]=1" "run" \
        "let ydn = -i(vdn) + i(vrn)" "print ydn" ".endc" ".end"
    return [drain_from [simulate $folder drain $lines] $fcarrier]
}

# Mean drain capacitance of the two states, and the conductance of the drain
# that is off. The conducting drain's output conductance is left out here
# because the knee run's I-V curve already holds it.
proc modelruns::drain_from {log fcarrier} {
    set admittances {}
    foreach side {p n} {
        if {![regexp -line "^yd$side = (\\S+),(\\S+)\$" $log line re im]} {
            error "drain run printed no admittance of D[string toupper $side]"
        }
        if {![finite $re] || ![finite $im]} {
            error "drain run printed '$line'"
        }
        lappend admittances [list $re $im]
    }
    lassign $admittances on off
    set capacitance [expr {([lindex $on 1] + [lindex $off 1]) / 2.0 / (2.0 * acos(-1) * $fcarrier)}]
    set conductance [lindex $off 0]
    if {$capacitance <= 0.0 || $conductance < 0.0} {
        error "drain run gives $capacitance F and $conductance S"
    }
    return [list $capacitance $conductance]
}

# Combiner run: each way alone driven with 1 A of (iDP - iDN)/2 at the carrier,
# every drain loaded as the drain run found. Gives each way's drain voltage
# with all four driven alike, and each way's share of RFOUT.
proc modelruns::combiner_run {setting fcarrier drain folder} {
    lassign $drain capacitance conductance
    set lines [concat [list "* combiner run at $fcarrier Hz"] [deck::cells_header $setting] [list \
        "VVDRAIN vdrain 0 [dict get $setting vdrain]" \
        "XCOMBINER dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 vdrain rfout 0 hustel_combiner" \
        "+ fcarrier=$fcarrier" \
        "RLOAD rfout 0 50"]]
    # the detectors are in the drain run's figures, so the tap junctions only get a DC level
    foreach tap {tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3} {
        lappend lines "R$tap $tap 0 1e9"
    }
    foreach way {0 1 2 3} {
        foreach side {dp dn} {
            lappend lines "C$side$way $side$way 0 $capacitance"
            if {$conductance > 0.0} {
                lappend lines "R$side$way $side$way 0 [expr {1.0 / $conductance}]"
            }
        }
        lappend lines "I$way dp$way dn$way dc 0 ac 0"
    }
    lappend lines ".ac lin 1 $fcarrier $fcarrier" ".control"
    foreach way {0 1 2 3} {
        foreach other {0 1 2 3} {
            lappend lines "alter @i$other\[acmag\]=[expr {$other == $way}]"
        }
        lappend lines "run" "echo way $way" "print v(dp0)-v(dn0) v(dp1)-v(dn1) v(dp2)-v(dn2) v(dp3)-v(dn3) v(rfout)"
    }
    lappend lines ".endc" ".end"
    return [combiner_from [simulate $folder combiner $lines]]
}

# Active drain impedance of each way (all four driven) and each way's transfer to RFOUT
proc modelruns::combiner_from {log} {
    set blocks [regexp -all -inline {way (\d)\s+((?:\S+ = \S+,\S+\s+){5})} $log]
    if {[llength $blocks] != 12} {
        error "combiner run printed [expr {[llength $blocks] / 3}] ways, not 4"
    }
    set zway {{0 0} {0 0} {0 0} {0 0}}
    set tway {}
    foreach {block driven values} $blocks {
        set pairs [regexp -all -inline {= (\S+),(\S+)} $values]
        set index 0
        foreach {pair re im} $pairs {
            if {![finite $re] || ![finite $im]} {
                error "combiner run printed '$pair'"
            }
            if {$index < 4} {
                # sinking current from DP lowers DP, so DP - DN is minus the impedance
                lassign [lindex $zway $index] zre zim
                lset zway $index [list [expr {$zre - $re}] [expr {$zim - $im}]]
            } else {
                lappend tway [list $re $im]
            }
            incr index
        }
    }
    return [list $zway $tway]
}

# Parameter file of the model, one "name index value" a line
proc modelruns::write_parameters {path fcarrier vdrain cells knee zway tway} {
    set lines [list "fcarrier 0 $fcarrier" "vdrain 0 $vdrain" "rload 0 50"]
    set index 0
    foreach cell $cells {
        lassign $cell re im dc
        lappend lines "cell_re $index $re" "cell_im $index $im" "cell_dc $index $dc"
        incr index
    }
    set index 0
    foreach point $knee {
        lappend lines "knee_v $index [lindex $point 0]" "knee_i $index [lindex $point 1]"
        incr index
    }
    foreach way {0 1 2 3} {
        lappend lines "zway_re $way [lindex $zway $way 0]" "zway_im $way [lindex $zway $way 1]" \
            "tway_re $way [lindex $tway $way 0]" "tway_im $way [lindex $tway $way 1]"
    }
    deck::write $path $lines
}

# Every block run at one carrier, written as a parameter file
proc modelruns::parameters {setting fcarrier knee folder} {
    set name [format "%.0f" [expr {$fcarrier / 1e6}]]
    set cells [way_run $setting $fcarrier [file join $folder way_$name]]
    set drain [drain_run $setting $fcarrier [file join $folder drain_$name]]
    lassign [combiner_run $setting $fcarrier $drain [file join $folder combiner_$name]] zway tway
    set path [file join $folder model_$name.par]
    write_parameters $path $fcarrier [dict get $setting vdrain] $cells $knee $zway $tway
    return $path
}

# The model over every code in Icarus: one row {code amplitude phase dbm efficiency} a code,
# with the drain current and way 0's drain amplitude read but not kept
proc modelruns::sweep {parameters folder} {
    set image [file join $folder model_sweep.vvp]
    if {![file exists $image]} {
        exec iverilog -g2012 -o $image -s hustel_model_sweep \
            [file join $deck::root bench model_sweep.sv] \
            [file join $deck::root model hustel_model.sv] \
            [file join $deck::root rtl hustel_seq.sv] 2>@1
    }
    set output [exec vvp -n $image +params=$parameters]
    return [sweep_from $output]
}

proc modelruns::sweep_from {output} {
    set rows {}
    foreach line [split $output "\n"] {
        if {![regexp {^code (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> code amplitude phase dbm efficiency current swing]} {
            continue
        }
        foreach value [list $amplitude $phase $dbm $efficiency $current $swing] {
            if {![finite $value]} {
                error "model printed '$line'"
            }
        }
        if {$code != [llength $rows]} {
            error "model printed code $code out of order"
        }
        lappend rows [list $code $amplitude $phase $dbm $efficiency]
    }
    if {[llength $rows] != 64} {
        error "model printed [llength $rows] codes, not 64"
    }
    return $rows
}

# Whole chip at one code in normal mode: output power over cycles 30 to 40
proc modelruns::chip_run {setting fcarrier code folder} {
    set vdd [dict get $setting vdd]
    set cycle [expr {1.0 / $fcarrier}]
    set amp {}
    foreach bit {0 1 2 3 4 5} {
        lappend amp [expr {($code >> $bit) & 1 ? $vdd : 0}]
    }
    set lines [deck::chip "whole chip at code $code, $fcarrier Hz" $setting hustel $fcarrier 0 0 {} \
        [dict create amp $amp]]
    lappend lines \
        ".save v(rfout)" \
        ".tran [expr {$cycle / 64}] [expr {40 * $cycle}] [expr {29 * $cycle}]" \
        ".control" "run" "set wr_singlescale" "set wr_vecnames" "wrdata chip.dat v(rfout)" ".endc" ".end"
    simulate $folder chip $lines
    set table [measure::read_table [file join $folder chip.dat]]
    set phasor [measure::phasor [measure::column $table time] [measure::column $table v(rfout)] \
        $fcarrier [expr {30 * $cycle}] [expr {40 * $cycle}]]
    return [measure::dbm [measure::magnitude $phasor] 50.0]
}

# Figures of the model's sweep, each row {code amplitude phase dbm efficiency}

proc modelruns::amplitude {rows code} {
    return [lindex $rows $code 1]
}

# Code 63 over code 1
proc modelruns::dynamic_range_db {rows} {
    set low [amplitude $rows 1]
    if {$low <= 0.0} {
        error "code 1 gives no output"
    }
    return [expr {20.0 * log10([amplitude $rows 63] / $low)}]
}

# Steps up the code where the amplitude does not rise
proc modelruns::falling_steps {rows} {
    set count 0
    for {set code 1} {$code < [llength $rows]} {incr code} {
        if {[amplitude $rows $code] <= [amplitude $rows [expr {$code - 1}]]} {
            incr count
        }
    }
    return $count
}

# Smallest rise in dB from one code to the next over codes 1 to 63
proc modelruns::smallest_step_db {rows} {
    set smallest {}
    for {set code 2} {$code < [llength $rows]} {incr code} {
        set below [amplitude $rows [expr {$code - 1}]]
        set above [amplitude $rows $code]
        if {$below <= 0.0 || $above <= 0.0} {
            error "code [expr {$code - 1}] or $code gives no output"
        }
        set step [expr {20.0 * log10($above / $below)}]
        if {$smallest eq {} || $step < $smallest} {
            set smallest $step
        }
    }
    if {$smallest eq {}} {
        error "no code steps to compare"
    }
    return $smallest
}

# Amplitude of every code from one section of a model or every-code record,
# the section headed "# CORNER, F GHz:"
proc modelruns::record_amplitudes {path corner fcarrier} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set heading [format "# %s, %.1f GHz:" $corner [expr {$fcarrier / 1e9}]]
    set inside 0
    set amplitudes {}
    foreach line $lines {
        if {[string first $heading $line] == 0} {
            set inside 1
            continue
        }
        if {!$inside || [string match "#*" $line]} {
            continue
        }
        if {[string trim $line] eq {}} {
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields code amplitude
        if {[llength $fields] < 2 || ![string is integer -strict $code] || ![finite $amplitude]
                || $code != [llength $amplitudes]} {
            error "$path: line '$line' of $corner at $fcarrier Hz is not a code and amplitude"
        }
        lappend amplitudes $amplitude
    }
    if {[llength $amplitudes] != 64} {
        error "$path has [llength $amplitudes] codes of $corner at $fcarrier Hz, not 64"
    }
    return $amplitudes
}

# Rise in dB into each unary boundary code (8, 16 ... 56), model against chip,
# as rows {code model_db chip_db}
proc modelruns::boundary_steps {model chip} {
    set rows {}
    foreach code {8 16 24 32 40 48 56} {
        set steps {}
        foreach amplitudes [list $model $chip] {
            set below [lindex $amplitudes [expr {$code - 1}]]
            set above [lindex $amplitudes $code]
            if {$below <= 0.0 || $above <= 0.0} {
                error "no output at code [expr {$code - 1}] or $code"
            }
            lappend steps [expr {20.0 * log10($above / $below)}]
        }
        lappend rows [concat $code $steps]
    }
    return $rows
}

# Widest spread of output phase over a span of codes, each taken about the
# last code's phase so that no wrap at 180 degrees counts
proc modelruns::phase_spread_deg {rows first last} {
    set reference [lindex $rows $last 2]
    set low 0.0
    set high 0.0
    for {set code $first} {$code <= $last} {incr code} {
        set offset [expr {[lindex $rows $code 2] - $reference}]
        set offset [expr {$offset - 360.0 * round($offset / 360.0)}]
        set low [expr {min($low, $offset)}]
        set high [expr {max($high, $offset)}]
    }
    return [expr {$high - $low}]
}

# Drain efficiency where output power first comes within 6 dB of code 63's,
# interpolated in dBm between the two codes either side
proc modelruns::backoff_efficiency_pct {rows} {
    set target [expr {[lindex $rows 63 3] - 6.0}]
    for {set code 1} {$code < [llength $rows]} {incr code} {
        lassign [lrange [lindex $rows [expr {$code - 1}]] 3 4] below_dbm below_efficiency
        lassign [lrange [lindex $rows $code] 3 4] above_dbm above_efficiency
        if {$below_dbm < $target && $above_dbm >= $target} {
            set share [expr {($target - $below_dbm) / ($above_dbm - $below_dbm)}]
            return [expr {$below_efficiency + $share * ($above_efficiency - $below_efficiency)}]
        }
    }
    error "output power never comes within 6 dB of code 63's"
}

# Section of the model record for one corner and carrier
proc modelruns::section {corner fcarrier rows} {
    set lines [list [format "# %s, %.1f GHz: dynamic range %.2f dB, falling steps %d" \
        $corner [expr {$fcarrier / 1e9}] [dynamic_range_db $rows] [falling_steps $rows]] \
        "# code  amplitude_v  output_dbm  phase_deg  drain_eff_pct"]
    foreach row $rows {
        lassign $row code amplitude phase dbm efficiency
        lappend lines [format "%4d  %10.5f  %9.3f  %8.2f  %8.2f" $code $amplitude $dbm $phase $efficiency]
    }
    return $lines
}
