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

# Chain with its clock drive and its detector load
#
# ckd comes from an ideal pulse with 15 ps edges through two inverters. The
# second one copies the output stage of vq_cml2cmos, which drives ckd in the
# product. fb drives a 2-fin inverter, the size of the detector's fb input.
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

# The same chain and drive with the clock source, ratio pin sources and request given
proc div::drive {clock pins request} {
    set body "Vdd vdd 0 {vdd}\n"
    append body "Vchain vdd_chain 0 {vdd}\n"

    append body "\n* clock drive\n"
    append body "Vclock source 0 $clock\n"
    append body "Ndrive_a_n clock_pre source 0 0 nmos_lvt l=20n nfin=3\n"
    append body "Ndrive_a_p clock_pre source vdd vdd pmos_lvt l=20n nfin=4\n"
    append body "Ndrive_b_n ckd clock_pre 0 0 nmos_lvt l=20n nfin=12\n"
    append body "Ndrive_b_p ckd clock_pre vdd vdd pmos_lvt l=20n nfin=16\n"

    append body "\n* ratio pins and reset request\n"
    foreach {pin level} $pins {
        append body "V$pin $pin 0 $level\n"
    }
    append body "Vrequest request 0 pwl($request)\n"

    append body "\n* chain and detector load\n"
    append body "Xchain vdd_chain 0 ckd p0 p1 p2 request fb vq_divchain\n"
    append body "Nload_n fb_load fb 0 0 nmos_lvt l=20n nfin=2\n"
    append body "Nload_p fb_load fb vdd vdd pmos_lvt l=20n nfin=2\n"

    append body "\n* wire loads\n"
    foreach net {clock_pre ckd fb fb_load} {
        append body "Cw_$net $net 0 {cwire}\n"
    }
    return $body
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
    return [format ".options method=trap\n.tran %.4gp %.6gn 0 %.4gp uic\n" \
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
