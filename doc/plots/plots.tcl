#!/usr/bin/env tclsh
# make plots: datasheet plots in doc/ from the records in doc/sweeps/

namespace eval plots {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable band_columns {corner fcarrier pout_dbm drain_eff_pct balance_pct drain_peak_v drain_trough_v rfout_h2_dbc rfout_h3_dbc}
    variable band_corners {tt ss_hot ff_cold}
    variable model_columns {code amplitude_v output_dbm phase_deg drain_eff_pct}
    variable model_frequencies {1.2 1.6 2.0}
    variable codes_columns {code amplitude_v output_dbm phase_deg}
    variable codes_sections {{ff_cold 1.2} {ff_cold 2.0}}
    variable last_code 63
    variable width 640
    variable height 420
    variable largest_png 60000
}

# Lines of a record
proc plots::read_record {path} {
    if {![file readable $path]} {
        error "no record $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq {}} {
        error "record $path is empty"
    }
    return [split $text "\n"]
}

proc plots::words {line} {
    return [regexp -all -inline {\S+} $line]
}

proc plots::is_column_line {line columns} {
    return [expr {[join [words $line]] eq "# [join $columns]"}]
}

# Index of the one line that reads "# COLUMN COLUMN ..."
proc plots::find_header {lines columns} {
    set found {}
    set index 0
    foreach line $lines {
        if {[is_column_line $line $columns]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "[llength $found] column lines '# [join $columns]', not one"
    }
    return [lindex $found 0]
}

# Rows under a column line, up to a blank line or the end. Every column except
# the text ones holds a number.
proc plots::rows {lines start columns {text {}}} {
    set rows {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string trim $line] eq {}} {
            break
        }
        set row [words $line]
        if {[llength $row] != [llength $columns]} {
            error "line '$line' has [llength $row] fields, not [llength $columns]"
        }
        foreach value $row column $columns {
            if {$column ni $text && ![string is double -strict $value]} {
                error "line '$line' has '$value' for $column, not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "no rows under '# [join $columns]'"
    }
    return $rows
}

# Sections headed "# CORNER, F.F GHz: ..." with their column line: {corner frequency} -> rows
proc plots::read_sections {lines columns} {
    set sections [dict create]
    set index 0
    foreach line $lines {
        if {[regexp {^# (\w+), (\d+\.\d) GHz:} $line -> corner frequency]} {
            if {[dict exists $sections [list $corner $frequency]]} {
                error "section $corner, $frequency GHz appears twice"
            }
            if {![is_column_line [lindex $lines [expr {$index + 1}]] $columns]} {
                error "section $corner, $frequency GHz has no column line '# [join $columns]'"
            }
            dict set sections [list $corner $frequency] [rows $lines [expr {$index + 1}] $columns]
        }
        incr index
    }
    if {[dict size $sections] == 0} {
        error "no section headed '# CORNER, F.F GHz:'"
    }
    return $sections
}

proc plots::section {sections corner frequency} {
    if {![dict exists $sections [list $corner $frequency]]} {
        error "no section $corner, $frequency GHz"
    }
    return [dict get $sections [list $corner $frequency]]
}

# Rows must hold the codes 0 to LAST in order
proc plots::every_code {rows last} {
    set code 0
    foreach row $rows {
        if {[lindex $row 0] != $code} {
            error "code [lindex $row 0] where code $code belongs"
        }
        incr code
    }
    if {$code != $last + 1} {
        error "codes end at [expr {$code - 1}], not $last"
    }
    return $rows
}

# Band record: corner -> rows by rising frequency
proc plots::read_band {lines corners} {
    variable band_columns
    set rows [rows $lines [find_header $lines $band_columns] $band_columns corner]
    set result [dict create]
    foreach corner $corners {
        set points [lsearch -all -inline -exact -index 0 $rows $corner]
        if {[llength $points] < 2} {
            error "band record has [llength $points] points at $corner"
        }
        dict set result $corner [lsort -real -index 1 $points]
    }
    return $result
}

# Detector law record as {law gain runs errors}, with law rows {point amplitude difference}
# and error rows {point amplitude error ...} in the order of runs
proc plots::read_law {lines} {
    set law [rows $lines [find_header $lines {point amplitude_v difference_v}] {point amplitude_v difference_v} point]
    set gains [lsearch -all -inline -regexp $lines {^# One gain }]
    if {[llength $gains] != 1 || ![regexp {: (\S+)$} [lindex $gains 0] -> gain]
        || ![string is double -strict $gain] || $gain <= 0.0} {
        error "no single gain line '# One gain ...: GAIN'"
    }

    set headers [lsearch -all -regexp $lines {^#\s+point\s+amplitude_v\s}]
    set runs {}
    foreach index $headers {
        set names [lrange [words [lindex $lines $index]] 3 end]
        if {$names ne {difference_v}} {
            set start $index
            set runs $names
        }
    }
    if {[llength $runs] == 0} {
        error "no error table '# point amplitude_v RUN ...'"
    }
    set errors [rows $lines $start [concat point amplitude_v $runs] point]
    if {[lmap row $errors {lrange $row 0 1}] ne [lmap row $law {lrange $row 0 1}]} {
        error "error table points differ from the law points"
    }
    foreach previous [lrange $law 0 end-1] row [lrange $law 1 end] {
        if {[lindex $row 1] <= [lindex $previous 1] || [lindex $row 2] <= [lindex $previous 2]} {
            error "detector law does not rise at [lindex $row 0]"
        }
    }
    return [list $law $gain $runs $errors]
}

# Reading of a run, recovered from its error after the nominal law and the gain.
# The test pin's law is piecewise linear and runs on past its end points, so we
# invert it the same way.
proc plots::difference {law gain amplitude error} {
    set swing [expr {$amplitude * pow(10.0, $error / 20.0) / $gain}]
    set index 1
    while {$index < [llength $law] - 1 && $swing > [lindex $law $index 1]} {
        incr index
    }
    lassign [lindex $law [expr {$index - 1}]] -> x0 y0
    lassign [lindex $law $index] -> x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "detector law does not rise at $x1 V"
    }
    return [expr {$y0 + ($swing - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
}

# Phase of every code but 0 from the phase of the last code, within +-180 degrees
proc plots::relative_phase {rows} {
    set reference [lindex $rows end 3]
    set result {}
    foreach row [lrange $rows 1 end] {
        set phase [expr {fmod([lindex $row 3] - $reference, 360.0)}]
        if {$phase > 180.0} {
            set phase [expr {$phase - 360.0}]
        } elseif {$phase <= -180.0} {
            set phase [expr {$phase + 360.0}]
        }
        lappend result [list [lindex $row 0] $phase]
    }
    return $result
}

# Width and height of a PNG no larger than LIMIT bytes
proc plots::png_size {path limit} {
    if {![file exists $path] || [file size $path] == 0} {
        error "no picture $path"
    }
    if {[file size $path] > $limit} {
        error "$path is [file size $path] bytes, over $limit"
    }
    set handle [open $path rb]
    set head [read $handle 24]
    close $handle
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $head 12 15] ne "IHDR"} {
        error "$path is not a PNG"
    }
    binary scan [string range $head 16 23] II width height
    return [list $width $height]
}

# Gnuplot data: one block per list of rows, two blank lines apart
proc plots::write_blocks {path blocks} {
    set handle [open $path w]
    set first 1
    foreach block $blocks {
        if {!$first} {
            puts $handle "\n"
        }
        set first 0
        foreach row $block {
            puts $handle [join $row " "]
        }
    }
    close $handle
}

proc plots::gnuplot {script data output settings} {
    variable root
    variable width
    variable height
    variable largest_png
    if {[auto_execok gnuplot] eq {}} {
        error "gnuplot is not installed"
    }
    set picture [file join $data [file tail $output]]
    file delete $picture
    set commands [list "data='$data'" "output='$picture'"]
    dict for {name value} $settings {
        lappend commands "$name='$value'"
    }
    exec gnuplot -e [join $commands "; "] [file join $root doc plots $script]
    if {[png_size $picture $largest_png] ne [list $width $height]} {
        error "$picture is [join [png_size $picture $largest_png] x], not ${width}x$height"
    }
    file copy -force $picture $output
}

proc plots::band_data {records data} {
    variable band_corners
    set band [read_band [read_record [file join $records band.txt]] $band_corners]
    set blocks [lmap corner $band_corners {
        lmap row [dict get $band $corner] {
            list [format %.3f [expr {[lindex $row 1] / 1e9}]] [lindex $row 2] [lindex $row 3]
        }
    }]
    write_blocks [file join $data band.dat] $blocks
    return [dict create corners $band_corners]
}

proc plots::codes_data {records data} {
    variable model_columns
    variable model_frequencies
    variable codes_columns
    variable codes_sections
    variable last_code
    set model [read_sections [read_record [file join $records model.txt]] $model_columns]
    set corners {}
    foreach key [dict keys $model] {
        if {[lindex $key 0] ni $corners} {
            lappend corners [lindex $key 0]
        }
    }
    set amplitudes {}
    set phases {}
    foreach corner $corners {
        foreach frequency $model_frequencies {
            set rows [every_code [section $model $corner $frequency] $last_code]
            lappend amplitudes [lmap row $rows {lrange $row 0 1}]
            lappend phases [relative_phase $rows]
        }
    }
    write_blocks [file join $data model_amplitude.dat] $amplitudes
    write_blocks [file join $data model_phase.dat] $phases

    set transistor [read_sections [read_record [file join $records codes.txt]] $codes_columns]
    set amplitudes {}
    set phases {}
    foreach key $codes_sections {
        if {[lindex $key 1] ni $model_frequencies} {
            error "transistor sweep at [lindex $key 1] GHz has no model frequency"
        }
        set rows [every_code [section $transistor {*}$key] $last_code]
        lappend amplitudes [lmap row $rows {lrange $row 0 1}]
        lappend phases [relative_phase $rows]
    }
    write_blocks [file join $data codes_amplitude.dat] $amplitudes
    write_blocks [file join $data codes_phase.dat] $phases
    return [dict create corners $corners frequencies $model_frequencies \
        transistor [lmap key $codes_sections {expr {[lsearch -exact $model_frequencies [lindex $key 1]] + 1}}]]
}

# Run name as a title: tt_m40 is tt at -40 C
proc plots::run_title {run} {
    if {[regexp {^(\w+?)_(m?)(\d+)$} $run -> corner minus degrees]} {
        return "$corner, [expr {$minus eq {m} ? {-} : {}}]$degrees C"
    }
    return $run
}

proc plots::testpin_data {records data} {
    lassign [read_law [read_record [file join $records detector_law.txt]]] law gain runs errors
    set blocks [list [lmap row $law {lrange $row 1 2}]]
    set reference law
    set titles {}
    set column 2
    foreach run $runs {
        set values [lmap row $errors {lindex $row $column}]
        incr column

        # the law's own run reads back with no error
        if {[lsearch -exact [lmap value $values {expr {$value != 0.0}}] 1] < 0} {
            set reference "[run_title $run] (law)"
            continue
        }
        lappend titles "\"[run_title $run]\""
        lappend blocks [lmap row $errors value $values {
            list [lindex $row 1] [format %.5f [difference $law $gain [lindex $row 1] $value]]
        }]
    }
    write_blocks [file join $data testpin.dat] $blocks
    return [dict create runs [join $titles] law $reference]
}

proc plots::main {arguments} {
    variable root
    set records [file join $root doc sweeps]
    set data [file join $root build plots]
    set output [file join $root doc]
    set chosen {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -records - -data - -output {
                if {[llength $arguments] == 0} {
                    error "$word needs a folder"
                }
                set arguments [lassign $arguments [string range $word 1 end]]
            }
            band - codes - testpin {
                lappend chosen $word
            }
            default {
                error "usage: tclsh doc/plots/plots.tcl ?-records DIR? ?-data DIR? ?-output DIR? ?band? ?codes? ?testpin?"
            }
        }
    }
    if {$chosen eq {}} {
        set chosen {band codes testpin}
    }
    file mkdir $data

    # every record is read before any picture is drawn
    set settings [dict create]
    foreach plot $chosen {
        dict set settings $plot [${plot}_data $records $data]
    }
    foreach plot $chosen {
        gnuplot $plot.gp $data [file join $output plot_$plot.png] [dict get $settings $plot]
        puts "plots: [file join $output plot_$plot.png]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
