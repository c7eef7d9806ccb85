#!/usr/bin/env tclsh
# Known-answer tests of the real-number model in Icarus, on made-up parameters

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests check.tcl]

set build [file join $root build tests model]
file mkdir $build
set image [file join $build model_sweep.vvp]
if {[catch {exec iverilog -g2012 -o $image -s hustel_model_sweep [file join $root bench model_sweep.sv] \
        [file join $root model hustel_model.sv] [file join $root rtl hustel_seq.sv] 2>@1} message]} {
    puts "FAIL model testbench did not compile: $message"
    puts "0 passed, 1 failed"
    exit 1
}

# Parameters: cells of 1, 2, 4 and 8 mA of fundamental (1.5 times that mean),
# every way 100 ohm at the given angle and 10 V/A to RFOUT, VDRAIN 2.5 V
proc parameters {name knee {angle 0.0}} {
    global build
    set lines {"fcarrier 0 1.6e9" "vdrain 0 2.5" "rload 0 50"}
    foreach index {0 1 2 3 4 5 6 7 8 9} weight {1 2 4 8 8 8 8 8 8 8} {
        lappend lines "cell_re $index [expr {1e-3 * $weight}]" "cell_im $index 0" "cell_dc $index [expr {1.5e-3 * $weight}]"
    }
    set radians [expr {$angle * acos(-1) / 180.0}]
    foreach way {0 1 2 3} {
        lappend lines "zway_re $way [expr {100.0 * cos($radians)}]" "zway_im $way [expr {100.0 * sin($radians)}]" \
            "tway_re $way 10" "tway_im $way 0"
    }
    set index 0
    foreach point $knee {
        lappend lines "knee_v $index [lindex $point 0]" "knee_i $index [lindex $point 1]"
        incr index
    }
    set path [file join $build $name.par]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# rows {rfout deg drain_ma efficiency swing} by code, from one run
proc run {path} {
    global image
    set output [exec vvp -n $image +params=$path]
    set rows [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^code (\d+) (\S+) (\S+) \S+ (\S+) (\S+) (\S+)$} $line -> code rfout deg efficiency current swing]} {
            dict set rows $code [list $rfout $deg $current $efficiency $swing]
        }
    }
    return $rows
}

set flat {{0.0 1.0} {5.0 1.0}}
set hard {{0.0 0.0} {0.999 0.0} {1.001 1.0} {5.0 1.0}}

# flat knee: every way linear, 63 mA into 100 ohm, four ways of 10 V/A
set rows [run [parameters flat $flat]]
lassign [dict get $rows 63] rfout deg current efficiency swing
check flat_output {[near $rfout 2.52 1e-6]}
check flat_code_1 {[near [lindex [dict get $rows 1] 0] 0.04 1e-8]}
check flat_phase {[near $deg 0.0 1e-6]}
check flat_swing {[near $swing 3.15 1e-6]}
check flat_current {[near $current 378.0 1e-4]}
check flat_efficiency {[near $efficiency [expr {100.0 * 2.52 ** 2 / 100.0 / (2.5 * 0.378)}] 1e-4]}

# hard knee at 1 V: no current below it, so the drain settles where
# A = 3.15 (1 - sqrt(1 - (1.5/A)^2)), near 1.69 V
set low 1.5
set high 3.15
for {set i 0} {$i < 60} {incr i} {
    set middle [expr {($low + $high) / 2.0}]
    if {$middle < 3.15 * (1.0 - sqrt(1.0 - (1.5 / $middle) ** 2))} {
        set low $middle
    } else {
        set high $middle
    }
}
set rows [run [parameters hard $hard]]
lassign [dict get $rows 63] rfout deg current efficiency swing
check hard_swing {[near $swing $middle [expr {0.03 * $middle}]]}
check hard_output_follows {[near $rfout [expr {2.52 * $swing / 3.15}] 1e-6]}
set mean [expr {1.0 - 2.0 * acos(1.5 / $middle) / acos(-1)}]
check hard_current {[near $current [expr {378.0 * $mean}] [expr {0.05 * 378.0 * $mean}]]}
check hard_code_8_linear {[near [lindex [dict get $rows 8] 4] 0.4 1e-6]}

# a reactive load turns the clipped output one way, its opposite the other way
set leading [run [parameters leading $hard 45.0]]
set lagging [run [parameters lagging $hard -45.0]]
set turn [lindex [dict get $leading 63] 1]
check reactive_turn {abs($turn) > 1.0}
check reactive_mirror {[near [lindex [dict get $lagging 63] 1] [expr {-$turn}] 1e-6]}
check reactive_unclipped {[near [lindex [dict get $leading 8] 1] 0.0 1e-6]}

# a missing file, a garbled line or an unknown name stops the model
check missing_file {[catch {exec vvp -n $image +params=[file join $build none.par]}]}
set path [parameters garbled $flat]
set handle [open $path a]
puts $handle "zway_re 0"
close $handle
check garbled_line {[catch {exec vvp -n $image +params=$path}]}
set path [parameters unknown $flat]
set handle [open $path a]
puts $handle "zway_mag 0 100"
close $handle
check unknown_name {[catch {exec vvp -n $image +params=$path}]}
set path [parameters outside $flat]
set handle [open $path a]
puts $handle "cell_re 10 1e-3"
close $handle
check index_out_of_range {[catch {exec vvp -n $image +params=$path}]}
check knee_not_rising {[catch {exec vvp -n $image +params=[parameters falling {{0.0 1.0} {2.0 1.0} {1.0 1.0}}]}]}

report
