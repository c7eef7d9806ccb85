#!/usr/bin/env tclsh
# agreement: the model's output power against the whole chip's at codes 16 and 63, 1.6 GHz
#
# usage: tclsh bench/agreement.tcl RUNDIR CORNER (sign-off gives both itself)

source [file join [file dirname [info script]] model_runs.tcl]

set setting [deck::setup "tclsh bench/agreement.tcl RUNDIR CORNER" {rundir corner}]
set folder [dict get $setting rundir]
set fcarrier 1.6e9

if {[catch {
    file mkdir $folder
    set knee [modelruns::knee_run $setting [file join $folder knee]]
    set rows [modelruns::sweep [modelruns::parameters $setting $fcarrier $knee $folder] $folder]
    set errors {}
    foreach code {16 63} {
        set model [lindex $rows $code 3]
        set chip [modelruns::chip_run $setting $fcarrier $code [file join $folder chip_$code]]
        puts [format "model_%d_dbm = %.3f" $code $model]
        puts [format "chip_%d_dbm = %.3f" $code $chip]
        lappend errors [expr {abs($model - $chip)}]
    }
    puts [format "error_db = %.3f" [tcl::mathfunc::max {*}$errors]]
} message]} {
    puts stderr "agreement: $message"
    exit 1
}
