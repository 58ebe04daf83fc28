# Divider chain testbench parts

namespace eval div {}

# Supply level from the corner, with the half-supply threshold
proc div::vdd {} {
    return [spice::env SIGNOFF_VDD]
}

proc div::threshold {} {
    return [expr {[div::vdd] / 2.0}]
}

# Ratio pins p0 to p2 for a divide ratio N
proc div::code {ratio} {
    if {$ratio < 8 || $ratio > 15 || $ratio != int($ratio)} {
        error "div: ratio $ratio is outside 8 to 15"
    }
    set code [expr {$ratio - 8}]
    return [list [expr {$code & 1}] [expr {($code >> 1) & 1}] [expr {($code >> 2) & 1}]]
}

# Sources of a chain run with a pulse clock at the period and the ratio pins at N
proc div::circuit {period ratio request} {
    set half [expr {$period / 2.0}]
    set clock [format "pulse(0 {vdd} 0 15p 15p %.6gp %.6gp)" \
        [expr {($half - 15e-12) * 1e12}] [expr {$period * 1e12}]]
    set pins {}
    foreach pin {p0 p1 p2} bit [div::code $ratio] {
        lappend pins $pin [expr {$bit ? {{vdd}} : 0}]
    }
    return [div::drive $clock $pins $request]
}

# Sections of benches/div.sp with the clock source, ratio pin sources and request
# given. The run section is left open for the transient and its measures.
proc div::drive {clock pins request} {
    set body ".lib clock\nVclock source 0 $clock\n.endl clock\n"

    append body ".lib pins\n"
    foreach {pin level} $pins {
        append body "V$pin $pin 0 $level\n"
    }
    append body "Vrequest request 0 pwl($request)\n.endl pins\n"

    append body ".lib run\n.include [file join $spice::root spice vq_divchain.sp]\n"
    return $body
}

# Run benches/div.sp on sections from div::drive, closing the run section
proc div::run {name body} {
    return [spice::run_deck div.sp "$body.endl run\n" $name]
}

# Transient from power-up with the chain held in reset
#
# Steps of 4.5 ps or more stop the solver at the clock drive's first inverter
# at some corners, so the step is held at 3 ps, or 1/50 of a ckd period where
# that is shorter, unless a step is given.
proc div::transient {period stop {step {}}} {
    if {$step eq {}} {
        set step [expr {min($period / 50.0, 3e-12)}]
    }
    return [format ".tran %.4gp %.6gn 0 %.4gp uic\n" \
        [expr {$step * 1e12}] [expr {$stop * 1e9}] [expr {$step * 1e12}]]
}

# Request waveform, low from power-up to the first release and again in each later case
proc div::request {cases} {
    set level [div::vdd]
    set points [list 0 0]
    foreach {low release} $cases {
        if {$low > 0} {
            lappend points [format %.6g $low] $level [format %.6g [expr {$low + 5e-12}]] 0
        }
        lappend points [format %.6g $release] 0 [format %.6g [expr {$release + 15e-12}]] $level
    }
    return [join $points " "]
}

# Crossing of a node at half supply after a delay
proc div::when {name node edge count delay} {
    return [format ".meas tran %s when v(%s)=%.6g %s=%d td=%.6gn\n" \
        $name $node [div::threshold] $edge $count [expr {$delay * 1e9}]]
}

# Whole ckd periods in an interval, or -1 when it is not close to whole
proc div::periods {interval period} {
    set ratio [expr {$interval / $period}]
    set whole [expr {round($ratio)}]
    if {abs($ratio - $whole) > 0.25} {
        return -1
    }
    return $whole
}

# Period of a frequency in whole picoseconds, rounded down so the clock is never slower
proc div::period {frequency} {
    return [expr {floor(1e12 / $frequency) * 1e-12}]
}

# PWL clock with 15 ps edges, from a list of {start period} cycles
#
# Every corner of the wave falls on a whole picosecond, because a PWL corner
# at an odd fraction of one stopped a walk with "timestep too small".
proc div::clock {cycles} {
    set high [div::vdd]
    set points {}
    foreach cycle $cycles {
        lassign $cycle start period
        set fall [expr {$start + floor($period * 1e12 / 2.0) * 1e-12}]
        foreach {time level} [list $start 0 [expr {$start + 15e-12}] $high $fall $high \
                                  [expr {$fall + 15e-12}] 0] {
            lappend points [format "%.0fp %s" [expr {$time * 1e12}] $level]
        }
    }
    return "pwl([join $points " "])"
}

# PWL level of one ratio pin, from a list of {time ratio} switches, each a 15 ps ramp
proc div::pin {bit switches} {
    set high [div::vdd]
    set points {}
    set previous {}
    foreach switch $switches {
        lassign $switch time ratio
        set level [expr {[lindex [div::code $ratio] $bit] ? $high : 0}]
        if {$previous eq {}} {
            lappend points 0 $level
        } elseif {$level != $previous} {
            lappend points [format %.0fp [expr {$time * 1e12}]] $previous \
                [format %.0fp [expr {($time + 15e-12) * 1e12}]] $level
        }
        set previous $level
    }
    return "pwl([join $points " "])"
}
