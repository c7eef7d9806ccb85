# Small check helpers shared by the Tcl tests

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc raises {script} {
    return [catch {uplevel 1 $script}]
}

proc report {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
