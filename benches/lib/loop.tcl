# Closed-loop decks

namespace eval loop {
    variable reference_period 4e-9
    variable cells {vq_bias vq_fold vq_pump vq_pfd vq_ring vq_cml2cmos}
}

# Return the text of vq_pll with the named blocks swapped for their
# behavioural stand-ins (spice/behav), for the step-by-step closing runs
proc loop::top {behavioural} {
    set text [spice::slurp [file join $spice::root spice vq_pll.sp]]
    foreach cell $behavioural {
        if {$cell ni {vq_bias vq_fold vq_pump vq_pfd vq_ring vq_cml2cmos vq_divchain}} {
            error "loop: no behavioural stand-in for $cell"
        }
        set text [regsub -all -line -- "^(X\\S+ .*) $cell\$" $text "\\1 ${cell}_behav"]
    }
    return $text
}

# Band bits and divider pins as supply levels
proc loop::pins {band ratio} {
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}]
        append text "Vb$bit b$bit 0 $level\n"
    }
    set code [expr {$ratio - 8}]
    for {set bit 0} {$bit < 3} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        append text "Vp$bit p$bit 0 $level\n"
    }
    return $text
}

# Drive a pin from a pulse source through a transistor inverter pair,
# so the pin sees real edges and a real source impedance
proc loop::driver {name node pulse} {
    return [string map [list @N $name @O $node @P $pulse] {
V@N @N_src 0 pulse(@P)
R@N @N_src @N_a 200
N@N_n1 @N_b @N_a 0 0 nmos_lvt l=20n nfin=4
N@N_p1 @N_b @N_a vdrive vdrive pmos_lvt l=20n nfin=4
N@N_n2 @O @N_b 0 0 nmos_lvt l=20n nfin=4
N@N_p2 @O @N_b vdrive vdrive pmos_lvt l=20n nfin=4
}]
}

# Load a phase output like the user's clock input: 10 fF and an INVx2 gate
proc loop::load {node} {
    return [string map [list @O $node] {
Cl_@O @O 0 10f
Nl_@O_n1 @O_x @O 0 0 nmos_rvt l=20n nfin=3
Nl_@O_n2 @O_x @O 0 0 nmos_rvt l=20n nfin=3
Nl_@O_p1 @O_x @O vload vload pmos_rvt l=20n nfin=3
Nl_@O_p2 @O_x @O vload vload pmos_rvt l=20n nfin=3
}]
}

# The whole loop from a preset band and control voltage. The divider is
# released one reference period after the first reference edge, as the
# sequencer's request follows a ref edge.
proc loop::body {band ratio vstart stop behavioural wave} {
    variable reference_period
    set period $reference_period
    set half [expr {$period / 2 - 20e-12}]
    set release [expr {$period + 0.3e-9}]

    set text "[loop::top $behavioural]\n"
    foreach cell $behavioural {
        append text ".include [file join $spice::root spice behav ${cell}_behav.sp]\n"
    }
    if {"vq_divchain" ni $behavioural} {
        append text ".include [file join $spice::root spice vq_divchain.sp]\n"
    }
    set kick ""
    if {"vq_ring" ni $behavioural} {
        set low [expr {$::env(SIGNOFF_VDD) - 0.3}]
        set kick "v(xpll.o1p)=$::env(SIGNOFF_VDD) v(xpll.o1n)=$low"
    }
    append text "
.options method=trap
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vload vload 0 {vdd}
Ven en 0 {vdd}
Voff off 0 0
[loop::pins $band $ratio]
[loop::driver refin ref "0 {vdd} 0.5n 20p 20p $half $period"]
[loop::driver release div_rst_n "0 {vdd} $release 20p 20p 1 2"]
Xpll vdd 0 ref b0 b1 b2 b3 b4 p0 p1 p2 en en en div_rst_n off off off fb ck0 ck90 ck180 ck270 vq_pll
[loop::load ck0][loop::load ck90][loop::load ck180][loop::load ck270]
.ic v(xpll.vctrl)=$vstart v(xpll.xlpf.nz)=$vstart $kick
.control
save v(ref) v(fb) i(vdd) v(xpll.vctrl)
tran 1p $stop 0 2p
let supply = -i(vdd)
wrdata $wave v(ref) v(fb) supply
wrdata ${wave}.vctrl v(xpll.vctrl)
.endc
"
    return $text
}

# Five control voltages evenly across the window
proc loop::window {vdd} {
    set low 0.20
    set high [expr {$vdd - 0.20}]
    set points {}
    for {set index 0} {$index < 5} {incr index} {
        lappend points [expr {$low + $index * ($high - $low) / 4.0}]
    }
    return $points
}

# Pick the band whose mid-window frequency lies nearest the target, then
# measure it across the window. Returns band, the control voltage that
# gives the target, and the frequencies in GHz at the window points.
proc loop::preset {target vdd} {
    set middle [expr {$vdd / 2}]
    set goal [expr {$target / 1e9}]
    set band 16
    set measured [dict create]
    for {set step 0} {$step < 5} {incr step} {
        if {![dict exists $measured $band]} {
            dict set measured $band [ring::frequency $band $middle]
            puts [format "loop: band %d gives %.4f GHz at %.3f V" $band [dict get $measured $band] $middle]
        }
        set next [expr {int(round($band * $goal / [dict get $measured $band]))}]
        set next [expr {max(1, min(31, $next))}]
        if {$next == $band} {
            break
        }
        set band $next
    }
    set best {}
    dict for {code frequency} $measured {
        if {$best eq {} || abs($frequency - $goal) < abs([dict get $measured $best] - $goal)} {
            set best $code
        }
    }

    set curve {}
    foreach vctrl [loop::window $vdd] {
        lappend curve [ring::frequency $best $vctrl]
    }
    set vstart [loop::interpolate [loop::window $vdd] $curve $goal]
    return [list $best $vstart $curve]
}

# The control voltage at which a rising curve reaches the goal, clamped to the window
proc loop::interpolate {volts values goal} {
    if {$goal <= [lindex $values 0]} {
        return [lindex $volts 0]
    }
    for {set index 1} {$index < [llength $volts]} {incr index} {
        set low [lindex $values [expr {$index - 1}]]
        set high [lindex $values $index]
        if {$goal <= $high && $high > $low} {
            set fraction [expr {($goal - $low) / ($high - $low)}]
            set start [lindex $volts [expr {$index - 1}]]
            return [expr {$start + $fraction * ([lindex $volts $index] - $start)}]
        }
    }
    return [lindex $volts end]
}

# Pump current into the control node at each window point, from the fold
# or, in the bench variant, from the bias's fixed reference current
proc loop::pump_currents {vdd source} {
    set points [loop::window $vdd]
    if {$source eq "fold"} {
        set feed "Xfold vdd 0 vctrl vref iref_pump icp_ctl vq_fold"
    } else {
        set feed "Vfeed iref_pump icp_ctl 0"
    }
    set body "
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Voff off 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vctrl vctrl 0 [lindex $points 0]
Xbias vdd 0 en iref_pump iref_ring iref_cml vref vlo vhi vq_bias
$feed
Xpump vdd 0 up upb dn dnb en icp_ctl off off off vlo vref vhi vctrl vq_pump
Nring iref_ring iref_ring 0 0 nmos_lvt l=40n nfin=8
Ncml iref_cml iref_cml 0 0 nmos_lvt l=40n nfin=16
.control
foreach volts $points
  alter vctrl dc = \$volts
  op
  let source = i(vctrl)
  print source
  alter vup dc = 0
  alter vupb dc = $vdd
  alter vdn dc = $vdd
  alter vdnb dc = 0
  op
  let sink = -i(vctrl)
  print sink
  alter vup dc = $vdd
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vdd
end
.endc
"
    set log [spice::run pump_$source $body]
    set sources [spice::values $log source]
    set sinks [spice::values $log sink]
    if {[llength $sources] != 5 || [llength $sinks] != 5} {
        error "loop: pump_$source printed [llength $sources] source and [llength $sinks] sink currents, not 5"
    }
    set currents {}
    foreach up $sources down $sinks {
        lappend currents [expr {($up + $down) / 2}]
    }
    return $currents
}

# Slope of a curve at each of its points
proc loop::slopes {volts values} {
    set count [llength $volts]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set low [expr {max(0, $index - 1)}]
        set high [expr {min($count - 1, $index + 1)}]
        set rise [expr {[lindex $values $high] - [lindex $values $low]}]
        lappend result [expr {$rise / ([lindex $volts $high] - [lindex $volts $low])}]
    }
    return $result
}
