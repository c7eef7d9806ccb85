# Combiner input impedance and the balance-compensation capacitor
#
# Equations (1) to (3) of "1.2-2.8-GHz 32.4-dBm Digital Power Amplifier With
# Balance-Compensated Matching Network", Section II-A:
#   Zin = a || 1/(jwCin)
#   a   = (b || jwk^2Lp) + jw(1-k^2)Lp
#   b   = k^2/(n^2 N) * (RL || 1/(jwCout) + 1/(jwCbc))
# with n^2 = Ls/Lp the segment-to-primary inductance ratio. C_bc is the value
# that makes Zin real at the design frequency.

namespace eval cbc {}

# complex numbers as {real imaginary}
proc cbc::add {x y} {
    return [list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]]
}
proc cbc::mul {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}
proc cbc::div {x y} {
    lassign $x a b
    lassign $y c d
    set size [expr {$c * $c + $d * $d}]
    if {$size == 0.0} {
        error "division by zero impedance"
    }
    return [list [expr {($a * $c + $b * $d) / $size}] [expr {($b * $c - $a * $d) / $size}]]
}
proc cbc::parallel {x y} {
    return [div [mul $x $y] [add $x $y]]
}
proc cbc::inductor {omega henry} {
    return [list 0.0 [expr {$omega * $henry}]]
}
proc cbc::capacitor {omega farad} {
    return [list 0.0 [expr {-1.0 / ($omega * $farad)}]]
}

# design: dict with lp ls k ways rl cin cout cbc (SI units)
proc cbc::zin {design frequency} {
    dict with design {}
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set n2 [expr {$ls / $lp}]
    set load [add [parallel [list $rl 0.0] [capacitor $omega $cout]] [capacitor $omega $cbc]]
    set b [mul [list [expr {$k * $k / ($n2 * $ways)}] 0.0] $load]
    set a [add [parallel $b [inductor $omega [expr {$k * $k * $lp}]]] [inductor $omega [expr {(1.0 - $k * $k) * $lp}]]]
    return [parallel $a [capacitor $omega $cin]]
}

# C_bc for a real Zin at the frequency, by bisection on the sign of Im(Zin)
proc cbc::size {design frequency {low 0.5e-12} {high 200e-12}} {
    set sign [list]
    foreach value [list $low $high] {
        dict set design cbc $value
        lappend sign [expr {[lindex [zin $design $frequency] 1] > 0.0}]
    }
    if {[lindex $sign 0] == [lindex $sign 1]} {
        error "Im(Zin) does not change sign between [expr {$low * 1e12}] and [expr {$high * 1e12}] pF"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        dict set design cbc $middle
        if {([lindex [zin $design $frequency] 1] > 0.0) == [lindex $sign 0]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# C_bc for a real Zin, the largest one below high: scanned down in steps of
# ratio, because the new windings give two roots in the band
proc cbc::size_from_top {design frequency {low 0.5e-12} {high 200e-12} {ratio 1.05}} {
    dict set design cbc $high
    set sign [expr {[lindex [zin $design $frequency] 1] > 0.0}]
    for {set value [expr {$high / $ratio}]} {$value >= $low} {set value [expr {$value / $ratio}]} {
        dict set design cbc $value
        if {([lindex [zin $design $frequency] 1] > 0.0) != $sign} {
            return [size $design $frequency $value [expr {$value * $ratio}]]
        }
    }
    error "Im(Zin) does not change sign between [expr {$low * 1e12}] and [expr {$high * 1e12}] pF"
}
