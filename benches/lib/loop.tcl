# Closed-loop decks

if {![namespace exists ::model]} {
    source [file join [file dirname [info script]] model.tcl]
}

namespace eval loop {
    variable reference_period 4e-9

    # Clock cycles beyond N from the divider's reset request to its first
    # divided edge, as the transistor loop gave it at tt (13.65 at N = 12).
    # It places the hold's first reference edge; the hold measures its own.
    variable release_cycles 1.65
    variable cells {vq_bias vq_fold vq_pump vq_pfd vq_ring vq_cml2cmos}

    # The sequencer raises pump_en this many ref edges after edge e, the first
    # ref edge after the first divided edge: the fb count crosses into the ref
    # domain through a two-flop Gray synchroniser and the pin is registered once
    # more (model.sequence.PUMP_ENABLE_EDGES holds the same rule)
    variable enable_edges 2

    # First rising ref edge of benches/loop_settle.sp, and the logic's delay
    # from a ref edge to its registered pins
    variable settle_first_edge 0.5e-9
    variable pin_delay 50e-12
    variable settle_steps {4p 3p 2p}

    # Buffer outputs that a transistor run reads. Every other buffer runs on
    # the metered supply vcopies inside vq_pll, as an input copy in run
    # transistor_hold and whole in run buffer_power.
    variable read_outputs {ckd}

    # Solver settings of the transistor runs. A looser reltol saves about a
    # tenth of the Newton iterations at the 2 ps maximum step, which every
    # step of these runs takes. Their operating point needs source stepping at
    # every corner, so gmin stepping, which fails first, is left out. doc/timing.rst
    # has the runs that check both.
    variable transistor_options {reltol=1e-2 gminsteps=0}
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

# Put every buffer of vq_pll whose output no transistor run reads on the
# metered supply vcopies, whole or as an input copy (model::input_stage),
# and drop the wire load of a copy's own output net, which nothing drives.
# Returns the text, the input copy's cell when asked for, and the outputs.
proc loop::buffers {text form} {
    variable read_outputs
    if {$form ni {whole input}} {
        error "loop: buffers run whole or as input copies, not '$form'"
    }
    set netlist [spice::env SIGNOFF_NETLIST]
    if {![regexp -line -nocase {^\.subckt\s+vq_cml2cmos\s+(.*)$} [spice::slurp $netlist] -> ports]} {
        error "loop: no vq_cml2cmos in $netlist"
    }
    set supply [lsearch -exact $ports vdd]
    set output [lsearch -exact $ports out]
    if {$supply < 0 || $output < 0} {
        error "loop: vq_cml2cmos has no port vdd or out among '$ports'"
    }

    set lines {}
    set outputs {}
    foreach line [split $text "\n"] {
        if {[regexp {^(X\S+) (.*) vq_cml2cmos$} $line -> name nets]} {
            if {[llength $nets] != [llength $ports]} {
                error "loop: $name has [llength $nets] nets for the [llength $ports] ports of vq_cml2cmos"
            }
            set net [lindex $nets $output]
            if {$net ni $read_outputs} {
                if {[lindex $nets $supply] ne "vdd"} {
                    error "loop: $name runs from [lindex $nets $supply], not vdd"
                }
                lappend outputs $net
                set cell [expr {$form eq "input" ? "vq_cml2cmos_input" : "vq_cml2cmos"}]
                set line "$name [lreplace $nets $supply $supply vcopies] $cell"
            }
        }
        lappend lines $line
    }
    if {[llength $outputs] == 0} {
        error "loop: vq_pll has no buffer whose output goes unread"
    }

    # Meter the copies' supply, and unload the nets that a copy leaves open
    set kept {}
    foreach line $lines {
        if {$form eq "input" && [regexp {^C\S+ (\S+) vss \{cwire\}$} $line -> net] && $net in $outputs} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            lappend kept "Vcopies vdd vcopies 0"
        }
        lappend kept $line
    }
    set result [join $kept "\n"]
    if {$form eq "input"} {
        set result "[model::input_stage $netlist]$result"
    }
    return [list $result $outputs]
}

# Band bits, divider pins and Icp trim pins as supply levels
proc loop::pins {band ratio {trim 3}} {
    set text [ring::bits $band]
    set code [expr {$ratio - 8}]
    for {set bit 0} {$bit < 3} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        append text "Vp$bit p$bit 0 $level\n"
    }
    append text [loop::trim $trim]
    return $text
}

# Icp trim code k as supply levels on t0 t1 t2; k = 3 keeps the untrimmed current
proc loop::trim {{code 3}} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "loop: trim '$code' is not a code from 0 to 7"
    }
    set text ""
    for {set bit 0} {$bit < 3} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        append text "Vt$bit t$bit 0 $level\n"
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

# Sections of benches/loop_transistor.sp for one transistor run. The deck
# enables the ring at 0.2 ns from its parked state, so it starts the same way
# in every run, and requests the divider reset at 1 ns. The pump is enabled at
# the given time, or never when it is empty, after the detector has seen its
# first pair of edges: the detector's power-up state is undefined. The buffers
# whose outputs go unread run in the given form (loop::buffers), and only
# whole ones drive the user's clock loads. The wave carries the given vectors,
# by default those of run transistor_hold: the filter capacitor's voltage,
# which integrates the pump's charge without the ripple that the zero resistor
# puts on vctrl, and the supply current without the metered buffers.
proc loop::transistor_deck {band ratio vstart stop enable reference wave behavioural {trim 3} {form input}
        {vectors {v(ref) v(fb) v(xpll.ckd) v(xpll.xlpf.nz) supply}}} {
    set vdd $::env(SIGNOFF_VDD)
    set top [loop::top $behavioural]
    set copies {}
    if {"vq_cml2cmos" in $behavioural} {
        set top [regsub -line -nocase {^\.ends vq_pll$} $top "Vcopies vdd vcopies 0\n&"]
    } else {
        lassign [loop::buffers $top $form] top outputs
        if {$form eq "input"} {
            set copies $outputs
        }
    }
    set text ".lib run\n$top\n"
    foreach cell $behavioural {
        append text ".include [file join $spice::root spice behav ${cell}_behav.sp]\n"
    }
    if {"vq_divchain" ni $behavioural} {
        append text ".include [file join $spice::root spice vq_divchain.sp]\n"
    }
    append text ".ic v(xpll.up)=0 v(xpll.dn)=0 v(xpll.upb)=$vdd v(xpll.dnb)=$vdd v(xpll.vctrl)=$vstart v(xpll.xlpf.nz)=$vstart
.options $loop::transistor_options
.control
save v(ref) v(fb) v(xpll.ckd) v(xpll.xlpf.nz) i(vdd) i(v.xpll.vcopies)
tran 1p $stop 0 2p
let supply = -i(vdd) - i(v.xpll.vcopies)
let metered = i(v.xpll.vcopies)
wrdata $wave $vectors
.endc
.endl run
"
    append text ".lib enable\n"
    append text [expr {$enable eq {} ? "Vpump pump_en 0 0\n" : [loop::driver pumpon pump_en "0 {vdd} $enable 20p 20p 1 2"]}]
    append text ".endl enable\n"
    append text ".lib pins\n[loop::pins $band $ratio $trim].endl pins\n"
    append text ".lib reference\nVrefin refin_src 0 pulse($reference)\n.endl reference\n"
    append text ".lib loads\n"
    foreach clock {ck0 ck90 ck180 ck270} {
        if {$clock ni $copies} {
            append text [string trimleft [loop::load $clock] "\n"]
        }
    }
    append text ".endl loads\n"
    return $text
}

# Run 'buffer_power': the whole loop on transistors with every buffer whole,
# the pump off and no reference, at the hold's band and preset. Returns the
# power (mW) of the buffers that run transistor_hold keeps as input copies,
# over whole periods of the divider clock once the ring and the coupled
# buffers' feedback have settled from the wake (about 1.5 ns).
proc loop::buffer_power {band ratio vstart ghz first_step {trim 3}} {
    set after 1.5e-9
    set periods 2
    set stop [format %.6e [expr {$after + ($periods + 1.5) / ($ghz * 1e9)}]]
    set wave [file join $::env(SIGNOFF_DIR) buffer_power.txt]
    set deck [loop::transistor_deck $band $ratio $vstart $stop {} "0 0 0 20p 20p 1 2" $wave {} $trim whole \
        {v(xpll.ckd) metered}]
    # The whole buffers leave the operating point unsolved from zero at ff_0p735v_m40c
    set stand_in [loop::transistor_deck $band $ratio $vstart $stop {} "0 0 0 20p 20p 1 2" $wave {vq_cml2cmos vq_divchain} $trim]
    loop::run_solved buffer_power $deck $first_step $stand_in buffer_levels all
    set power [spice::measured measure.waveform [list power $wave --columns ckd,metered --clock ckd --supply metered \
        --after $after --periods $periods --vdd $::env(SIGNOFF_VDD) --stop $stop]]
    return [dict get $power power_mw]
}

# Run 'transistor_start': the whole loop on transistors with the pump off
# and no reference, to time the first divided edge after the reset request
# and the divider clock's frequency (GHz) in the loop
proc loop::first_edge {band ratio vstart target {trim 3}} {
    set stop [expr {1e-9 + ($ratio + 4) / $target + 0.3e-9}]
    set wave [file join $::env(SIGNOFF_DIR) start.txt]
    loop::run_stepped transistor_start [loop::transistor_deck $band $ratio $vstart $stop {} "0 0 0 20p 20p 1 2" $wave {} $trim]
    return [loop::divided_start $wave $stop $stop]
}

# First divided edge after the reset request in a transistor run's wave, and
# the divider clock's frequency (GHz) over the 3 ns before the given time,
# while the pump is off. An edge of fb before the request is no divided edge:
# a start from given levels lifts fb as the divider settles into its reset.
proc loop::divided_start {wave stop until {request 0}} {
    set vdd $::env(SIGNOFF_VDD)
    set edges {}
    foreach edge [exec python3 -m measure.waveform edges $wave --vdd $vdd --stop $stop --column fb] {
        if {$edge > $request} {
            lappend edges $edge
        }
    }
    if {[llength $edges] == 0} {
        error "loop: no divided edge within [format %.2f [expr {$stop * 1e9}]] ns of the reset request"
    }
    set clock {}
    foreach edge [exec python3 -m measure.waveform edges $wave --vdd $vdd --stop $stop --column ckd] {
        if {$edge > $until - 3e-9 && $edge <= $until} {
            lappend clock $edge
        }
    }
    if {[llength $clock] < 3} {
        error "loop: the divider clock did not run in the 3 ns before [format %.2f [expr {$until * 1e9}]] ns"
    }
    set frequency [expr {([llength $clock] - 1) / ([lindex $clock end] - [lindex $clock 0]) / 1e9}]
    return [list [lindex $edges 0] $frequency]
}

# Times of the sequencer's start in run settle: the divider released on ref
# edge 0 and the pump enabled on edge e + enable_edges, e predicted from the
# fitted divider's first edge with vctrl held at the preset. Returns the
# release, the predicted first divided edge, e and the pump's enable.
proc loop::settle_times {latency ghz} {
    variable reference_period
    variable settle_first_edge
    variable pin_delay
    variable enable_edges
    set release [expr {$settle_first_edge + $pin_delay}]
    set first [expr {$release + $latency / ($ghz * 1e9)}]
    set sampled [expr {int(floor(($first - $settle_first_edge) / $reference_period)) + 1}]
    set enable [expr {$settle_first_edge + ($sampled + $enable_edges) * $reference_period + $pin_delay}]
    return [list $release $first $sampled $enable]
}

# Fail unless the run's first divided edge falls between ref edges e - 1 and
# e, where the settle's enable was placed from
proc loop::check_first_edge {wave stop sampled} {
    variable reference_period
    variable settle_first_edge
    set found {}
    foreach edge [exec python3 -m measure.waveform edges $wave --vdd $::env(SIGNOFF_VDD) --stop $stop \
            --column fb --columns ref,fb] {
        if {$edge > $settle_first_edge} {
            lappend found $edge
        }
    }
    if {[llength $found] == 0} {
        error "loop: run settle has no divided edge"
    }
    set first [lindex $found 0]
    set low [expr {$settle_first_edge + ($sampled - 1) * $reference_period}]
    set high [expr {$low + $reference_period}]
    if {$first <= $low || $first >= $high} {
        error [format "loop: run settle's first divided edge at %.3f ns falls outside ref edges %d and %d (%.3f to %.3f ns), so its pump was not enabled on edge e + %d" \
            [expr {$first * 1e9}] [expr {$sampled - 1}] $sampled [expr {$low * 1e9}] [expr {$high * 1e9}] $loop::enable_edges]
    }
    return $first
}

# Sections of benches/loop_settle.sp for run 'settle': behavioural oscillator
# and divider fitted at the corner, transistors in the bias, fold, pump, filter
# and detector. vctrl and the filter start at the preset level, and the divider
# release and pump enable come at the given times.
proc loop::settle_deck {points curve ratio latency vstart stop wave trim release enable} {
    variable reference_period
    variable settle_first_edge
    set vdd $::env(SIGNOFF_VDD)
    if {$reference_period != 4e-9 || $settle_first_edge != 0.5e-9} {
        error "loop: benches/loop_settle.sp runs the reference at 4 ns from 0.5 ns, not $reference_period s from $settle_first_edge s"
    }
    set fit ""
    foreach volts $points frequency $curve index {0 1 2 3 4} {
        append fit " v$index=$volts f$index=[expr {$frequency * 1e9}]"
    }
    return ".lib run
.include [file join $spice::root spice behav vq_oscdiv_fitted.sp]
.ic v(up)=0 v(dn)=0 v(upb)=$vdd v(dnb)=$vdd v(vctrl)=$vstart v(xlpf.nz)=$vstart
.control
save v(ref) v(fb) v(vctrl)
tran 1p $stop 0 4p
wrdata $wave v(ref) v(fb)
.endc
.endl run
.lib release
Vrelease release_src 0 pulse(0 {vdd} $release 20p 20p 1 2)
.endl release
.lib enable
Vpumpon pumpon_src 0 pulse(0 {vdd} $enable 20p 20p 1 2)
.endl enable
.lib trim
[loop::trim $trim].endl trim
.lib oscillator
Xosc vdd 0 vctrl div_rst_n fb vq_oscdiv_fitted$fit ratio=$ratio latency=$latency
.endl oscillator
"
}

# Run 'settle' from the given deck. Where its operating point fails with the
# detector's outputs forced, as at ff_0p735v_m40c, it runs with them as
# nodesets. Where it stops with "timestep too small" it runs again at the next
# maximum step: at ff_0p735v_m40c the start from vref stopped at 4 ps on the
# inputs of the reference's and the release's drivers, and ran at 3 ps. With
# the self-biased buffer's fitted oscillator it stopped at 4 ps (refin_b,
# 12.7 ns) and at 3 ps (refin_a, 65 ps), and ran at 2 ps. The run starts at
# the given step, 4 ps by default.
proc loop::run_settle {text {first 4p}} {
    variable settle_steps
    set pattern {^(tran \S+ \S+ 0) 4p$}
    if {![regexp -line $pattern $text]} {
        error "loop: the settle deck has no 4 ps transient to step down"
    }
    set index [lsearch -exact $settle_steps $first]
    if {$index < 0} {
        error "loop: $first is not one of the settle's maximum steps $settle_steps"
    }
    set deck [regsub -line $pattern $text "\\1 $first"]
    set freed 0
    set leveled 0
    while {[catch {spice::run_deck loop_settle.sp $deck settle} message]} {
        if {!$freed && [string match "*Transient op failed*" $message]} {
            puts "loop: settle found no operating point with the detector's outputs forced, so it runs with them as nodesets"
            set deck [loop::detector_free $deck]
            set freed 1
        } elseif {!$leveled && [string match "*Transient op failed*" $message]} {
            puts "loop: settle found no operating point at the corner, so it starts from the levels solved at 25 C (run settle_levels)"
            set deck [loop::settle_levels $deck]
            set leveled 1
        } elseif {[string match "*Timestep too small*" $message] && $index < [llength $settle_steps] - 1} {
            incr index
            set step [lindex $settle_steps $index]
            puts "loop: settle stopped with its step too small, running it again at a $step maximum step"
            set deck [regsub -line {^(tran \S+ \S+ 0) \S+$} $deck "\\1 $step"]
        } else {
            error $message
        }
    }
    return [lindex $settle_steps $index]
}

# The settle deck with nodesets from its own start at 25 C (run settle_levels),
# the detector's nodes left out. At ff_0p735v_m40c the solve from an all-zero
# guess fails with the detector's 4-fin state inverters. The levels come from
# the transient's first 2 ps, which holds vctrl and the filter at their .ic.
# A plain op lets them sink to about 0.03 V, and nodesets taken there contradict
# that .ic on every pump and fold node, so the solve at -40 C still failed.
proc loop::settle_levels {text} {
    set file [file join $::env(SIGNOFF_DIR) settle_levels.txt]
    set solve [regsub {\.control\n.*?\.endc\n} $text ".temp 25\n.control\ntran 1p 2p 0 1p\nwrnodev $file\nquit\n.endc\n"]
    set solve [regsub -all -line {^\.nodeset .*\n} $solve ""]
    if {$solve eq $text} {
        error "loop: the settle deck has no control block to solve its levels from"
    }
    file delete $file
    spice::run_deck loop_settle.sp $solve settle_levels
    if {![file readable $file]} {
        error "loop: run settle_levels wrote no levels to $file"
    }
    set nodesets ""
    foreach {node volts} [spice::written_levels [spice::slurp $file]] {
        if {![regexp {^(up|dn|upb|dnb)$|^xpfd\.} $node] && [string is double -strict $volts]} {
            append nodesets ".nodeset v($node)=$volts\n"
        }
    }
    if {![string match "*v(vref)=*" $nodesets]} {
        error "loop: run settle_levels wrote no level of vref"
    }
    return [regsub {\.control\n} $text "$nodesets.control\n"]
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

# Pump current into the control node at each window point, fed from the fold
proc loop::pump_currents {vdd source {points {}} {trim 3}} {
    if {$points eq {}} {
        set points [loop::window $vdd]
    }
    if {$source ne "fold"} {
        error "loop: benches/loop_pump.sp feeds the pump from the fold, not from $source"
    }
    set body ".lib control\nVctrl vctrl 0 [lindex $points 0]\n.endl control\n"
    append body ".lib trim\n[loop::trim $trim].endl trim\n"
    append body ".lib run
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
.endl run
"
    set name pump_$source[expr {$trim == 3 ? "" : "_k$trim"}]

    # At ff_0p735v_m40c with the 116-fin sink the operating point at vlo fails from the previous point's
    # solution, and converges from the levels solved at 25 C, given as nodesets in the control section
    if {[catch {spice::run_deck loop_pump.sp $body $name} log]} {
        if {![string match "*Transient op failed*" $log]} {
            error $log
        }
        puts "loop: $name found no operating point, so it starts again from the levels solved at 25 C"
        set levels [regsub {\.lib run\n.*\.endl run\n} $body ".lib run\n.temp 25\n.control\nop\nprint all\nquit\n.endc\n.endl run\n"]
        set nodesets [spice::nodesets [spice::run_deck loop_pump.sp $levels ${name}_levels] {^vctrl$}]
        if {![string match "*v(icp_ctl)=*" $nodesets]} {
            error "loop: no levels in the log of ${name}_levels"
        }
        set log [spice::run_deck loop_pump.sp [string map [list ".endl control\n" "$nodesets.endl control\n"] $body] $name]
    }
    set sources [spice::values $log source]
    set sinks [spice::values $log sink]
    set count [llength $points]
    if {[llength $sources] != $count || [llength $sinks] != $count} {
        error "loop: $name printed [llength $sources] source and [llength $sinks] sink currents, not $count"
    }
    set currents {}
    foreach up $sources down $sinks {
        lappend currents [expr {($up + $down) / 2}]
    }
    return $currents
}

# A curve's value at a point, linear between its samples
proc loop::value_at {volts values point} {
    for {set index 1} {$index < [llength $volts]} {incr index} {
        set high [lindex $volts $index]
        if {$point <= $high || $index == [llength $volts] - 1} {
            set low [lindex $volts [expr {$index - 1}]]
            set from [lindex $values [expr {$index - 1}]]
            set to [lindex $values $index]
            return [expr {$from + ($point - $low) * ($to - $from) / ($high - $low)}]
        }
    }
    error "loop: a curve needs two points or more"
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

# Run a transistor deck at the first maximum step that runs through, from the
# given one. Some corners stop a 2 ps run with "timestep too small" where a
# clock output rests at a rail while another switches, and a smaller step runs
# through.
proc loop::run_stepped {name text {first 2p}} {
    set pattern {^(tran \S+ \S+ 0) 2p( uic)?$}
    if {![regexp -line $pattern $text]} {
        error "loop: $name has no 2 ps transient to step down"
    }
    set start [lsearch -exact $ring::steps $first]
    if {$start < 0} {
        error "loop: $first is not one of the maximum steps $ring::steps"
    }
    foreach step [lrange $ring::steps $start end] {
        set deck [regsub -line $pattern $text "\\1 $step\\2"]
        if {![catch {spice::run_deck loop_transistor.sp $deck $name} message]} {
            return $message
        }
        if {[string match "*Transient op failed*" $message] || ![string match "*Timestep too small*" $message]
                || $step eq [lindex $ring::steps end]} {
            error $message
        }
        puts "loop: $name stopped with its step too small at a $step maximum step, running it again at a smaller one"
    }
}

# Run a transistor deck, and where its operating point fails, solve it again
# with nodesets from the levels of the stand-in deck (run levels_name), taking
# the bias, fold and pump levels alone (which = core) or all of them (all),
# and where that fails too, start it from all of those levels. Returns solved,
# guessed or started for the path taken.
proc loop::run_solved {name deck first_step stand_in levels_name which} {
    if {$which ni {core all}} {
        error "loop: nodesets from '$which' levels, not core or all"
    }
    if {![catch {loop::run_stepped $name $deck $first_step} message]} {
        return solved
    }
    if {![string match "*Transient op failed*" $message]} {
        error $message
    }
    set what [expr {$which eq "core" ? "the bias, fold and pump levels" : "the levels"}]
    puts "loop: $name found no operating point, so it solves again with $what of run $levels_name (buffers and divider as stand-ins) as nodesets"
    set levels [loop::start_levels $stand_in $levels_name]
    set guesses [expr {$which eq "core" ? [loop::core_levels $levels] : $levels}]
    if {![catch {loop::run_stepped $name [loop::guessed $deck $guesses] $first_step} message]} {
        return guessed
    }
    if {![string match "*Transient op failed*" $message]} {
        error $message
    }
    puts "loop: $name found no operating point from those nodesets either, so it starts from the levels themselves"
    loop::run_stepped $name [loop::handover $deck $levels] $first_step
    return started
}

# The smallest maximum step that the band walks of this bench ran at, from
# their parameter files. A corner whose walk stops at 2 ps stops the hold
# there too, so the hold starts at the walk's step.
proc loop::walked_step {} {
    set steps {}
    foreach path [glob -nocomplain -directory $::env(SIGNOFF_DIR) loop_walk_*.params.spice] {
        if {![regexp {^loop_walk_[0-9]+\.params\.spice$} [file tail $path]]} {
            continue
        }
        if {[regexp -line {^set walk_step = (\S+)$} [spice::slurp $path] -> step]} {
            lappend steps $step
        }
    }
    if {[llength $steps] == 0} {
        error "loop: no band walk of this run names its maximum step"
    }
    set least [lindex $ring::steps 0]
    foreach step $steps {
        set index [lsearch -exact $ring::steps $step]
        if {$index < 0} {
            error "loop: a band walk ran at $step, not one of the maximum steps $ring::steps"
        }
        if {$index > [lsearch -exact $ring::steps $least]} {
            set least $step
        }
    }
    return $least
}

# Levels of the whole loop at the start of a transistor deck, from its own
# operating point with the buffers and the divider swapped for their stand-ins.
# The latches and keepers of those blocks stop the full deck's solve at
# ff_0p735v_m40c, while the rest solves. The detector's outputs are left free,
# as forcing them stopped run settle's solve there. Returns the node levels.
proc loop::start_levels {text {name hold_levels}} {
    set file [file join $::env(SIGNOFF_DIR) $name.txt]
    set free [regsub -line {^\.ic v\(xpll\.up\)=\S+ v\(xpll\.dn\)=\S+ v\(xpll\.upb\)=\S+ v\(xpll\.dnb\)=\S+ } $text ".ic "]
    set deck [regsub -line {^tran \S+ \S+ 0 2p$} $free "tran 1p 2p 0 1p\nwrnodev $file"]
    set deck [regsub -line {^wrdata .*$} $deck ""]
    if {$free eq $text || ![string match "*\nwrnodev *" $deck]} {
        error "loop: the deck has no detector start or 2 ps transient to solve its levels from"
    }
    file delete $file
    spice::run_deck loop_transistor.sp $deck $name
    return [loop::node_levels [spice::slurp $file]]
}

# Node levels from the .ic lines that wrnodev writes, without the nodes inside
# the stand-ins, which the transistor deck does not have, and the detector's
# nodes, whose start the deck sets itself
proc loop::node_levels {text} {
    set levels [dict create]
    foreach {node volts} [spice::written_levels $text] {
        if {![regexp {^xpll\.(xck\w*|xdummy\w*|xdiv|xpfd)\.|^xpll\.(up|dn|upb|dnb)$} $node]} {
            dict set levels $node $volts
        }
    }
    if {![dict exists $levels xpll.xbias.pbias] || ![dict exists $levels xpll.xring.preff]} {
        error "loop: the start levels name no bias or ring node"
    }
    return $levels
}

# Nodes that loop_transistor.sp holds with a DC source of its own
proc loop::held_nodes {} {
    set nodes {}
    foreach line [split [spice::slurp [file join $spice::root benches loop_transistor.sp]] "\n"] {
        if {[regexp {^V\S+\s+(\S+)\s+0\s+(\{vdd\}|[-+0-9.eE]+)\s*$} $line -> node]} {
            lappend nodes $node
        }
    }
    if {"vdd" ni $nodes} {
        error "loop: loop_transistor.sp holds no vdd with a DC source"
    }
    return $nodes
}

# The same deck started at the given levels (uic). Nodes already in the deck's
# .ic keep their own levels. Every supply stands at its level from the start, so
# capacitors to vdd hold what the levels give them. The nodes that the deck's DC
# sources hold get no .ic, because KLU refuses an .ic on a node that only its
# source touches (vload, with every buffer as an input copy).
proc loop::handover {text levels} {
    set deck [regsub -line {^(tran \S+ \S+ 0 \S+)$} $text "\\1 uic"]
    if {![string match "* uic\n*" $deck]} {
        error "loop: the deck has no transient to start from given levels"
    }
    set held [loop::held_nodes]
    set lines ""
    dict for {node volts} $levels {
        if {$node ni $held && ![string match "*v($node)=*" $deck]} {
            append lines ".ic v($node)=$volts\n"
        }
    }
    return [regsub -line {^\.control$} $deck "$lines.control"]
}

# The levels of the bias, fold and pump alone. The whole loop's operating point
# turns on source stepping, which fails or passes with small changes anywhere in
# the deck, such as one device's fins; these levels guide it without
# holding the divider and detector, whose states the deck sets itself.
proc loop::core_levels {levels} {
    set core [dict filter $levels key xpll.xbias.* xpll.xfold.* xpll.xpump.*]
    if {[dict size $core] == 0} {
        error "loop: the levels name no bias, fold or pump node"
    }
    return $core
}

# The same deck with the given levels as nodesets, for nodes that its .ic
# leaves free and no source of the deck holds, so that its operating point is
# still solved
proc loop::guessed {text levels} {
    set held [loop::held_nodes]
    set lines ""
    dict for {node volts} $levels {
        if {$node ni $held && ![string match "*v($node)=*" $text]} {
            append lines ".nodeset v($node)=$volts\n"
        }
    }
    set deck [regsub -line {^\.control$} $text "$lines.control"]
    if {$deck eq $text} {
        error "loop: the deck has no control block to give nodesets to"
    }
    return $deck
}

# The same deck with the detector's start as nodesets instead of .ic. At
# ff_0p735v_m40c the solve fails with the detector's outputs forced.
proc loop::detector_free {text} {
    set deck [regsub -line {^\.ic (v\(\S*up\)=\S+ v\(\S*dn\)=\S+ v\(\S*upb\)=\S+ v\(\S*dnb\)=\S+) } $text ".nodeset \\1\n.ic "]
    if {$deck eq $text} {
        error "loop: the deck has no detector start to free"
    }
    return $deck
}

# Levels of vlo, vref and vhi from the bias at the corner, in volts
proc loop::references {} {
    set log [spice::run_deck loop_references.sp "" references]
    set levels {}
    foreach name {window_low window_middle window_high} {
        lappend levels [spice::value $log $name]
    }
    lassign $levels low middle high
    if {!($low < $middle && $middle < $high)} {
        error "loop: the bias gives vlo $low, vref $middle and vhi $high V, out of order"
    }
    return $levels
}

# Values with the midpoint of each pair put between them
proc loop::halves {values} {
    set result [list [lindex $values 0]]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [expr {($low + $high) / 2.0}] $high
    }
    return $result
}

# The trim code that the logic picks from the band's frequencies (GHz) at vlo
# and vhi, with its count spread, by the rule in model.trim
proc loop::trim_code {low_ghz high_ghz ratio} {
    set script "from model.trim import code_from_frequencies as pick
spread, code = pick($low_ghz * 1e9, $high_ghz * 1e9, $ratio)
print(spread, 'none' if code is None else code)"
    lassign [exec python3 -c $script] spread code
    if {$code eq "none"} {
        error "loop: a count spread of $spread over the window means the ring does not tune (CAL_FAIL)"
    }
    if {![string is integer -strict $spread] || ![string is integer -strict $code]} {
        error "loop: model.trim gave spread '$spread' and code '$code'"
    }
    return [list $spread $code]
}

# Choose the band as the search does, the one nearest the target at vref, and
# walk it at vlo, vref and vhi in one transient. A probe of bands 12 and 20 at
# vref, fitted by a power of the band code, names the two bands around the
# target, and the walk takes both at every point. The band beyond either end
# of the pair is placed by the same power law across the pair; when it would
# lie nearer the target, the pair moves one band and is walked again. Returns
# the band and its frequencies in GHz at the points. The walks try the given
# maximum steps, ring::steps by default, and the probe always takes ring::steps.
proc loop::band_curve {target points {steps {}}} {
    set goal [expr {$target / 1e9}]
    lassign $points low middle high
    set probe [ring::probe loop_probe [list [list 12 $middle] [list 20 $middle]]]
    set first [lindex $probe 0 0]
    set exponent [expr {log([lindex $probe 1 0] / $first) / log(20.0 / 12)}]

    # The probe runs without the buffers, whose load lowers the frequency 1.5 to 3 %
    set loaded [expr {0.98 * $first}]
    set estimate [expr {12 * pow($goal / $loaded, 1.0 / $exponent)}]
    set lower [expr {max(1, min(30, int(floor($estimate))))}]
    set unit [expr {0.8 * $loaded * pow($estimate / 12, $exponent) / $estimate}]
    puts [format "loop: probe gives %.4f and %.4f GHz for bands 12 and 20 at %.3f V, so the target lies near band %.2f" \
        $first [lindex $probe 1 0] $middle $estimate]

    for {set attempt 1} {$attempt <= 3} {incr attempt} {
        set upper [expr {$lower + 1}]
        set walk [list [list $lower $low] [list $upper $low] [list $upper $middle] [list $lower $middle] \
            [list $lower $high] [list $upper $high]]
        set kept $ring::steps
        if {$steps ne {}} {
            set ring::steps $steps
        }
        set failed [catch {ring::walk loop_walk_$attempt $walk $unit} walked]
        set ring::steps $kept
        if {$failed} {
            error $walked
        }
        set results [lmap result $walked {lindex $result 0}]
        set curve($lower) [lmap index {0 3 4} {lindex $results $index}]
        set curve($upper) [lmap index {1 2 5} {lindex $results $index}]
        set below [lindex $curve($lower) 1]
        set above [lindex $curve($upper) 1]
        if {$above <= $below} {
            error [format "loop: band %d gives %.4f GHz at vref, no more than band %d's %.4f GHz" $upper $above $lower $below]
        }

        # Place the bands beyond the pair, and pick the nearest, the lower on a tie
        set power [expr {log($above / $below) / log(double($upper) / $lower)}]
        set frequency [dict create $lower $below $upper $above]
        if {$lower > 1} {
            dict set frequency [expr {$lower - 1}] [expr {$below * pow(($lower - 1.0) / $lower, $power)}]
        }
        if {$upper < 31} {
            dict set frequency [expr {$upper + 1}] [expr {$above * pow(($upper + 1.0) / $upper, $power)}]
        }
        set band {}
        foreach code [lsort -integer [dict keys $frequency]] {
            set error [expr {abs([dict get $frequency $code] - $goal)}]
            if {$band eq {} || $error < $least} {
                set band $code
                set least $error
            }
        }
        if {$band == $lower || $band == $upper} {
            set chosen $curve($band)
            if {$goal < [lindex $chosen 0] || $goal > [lindex $chosen end]} {
                error [format "loop: band %d spans %.4f to %.4f GHz across the window and misses %.4f GHz" \
                    $band [lindex $chosen 0] [lindex $chosen end] $goal]
            }
            return [list $band $chosen]
        }
        set unit [expr {0.8 * min($below / $lower, $above / $upper)}]
        set lower [expr {$band < $lower ? $band : $band - 1}]
        puts [format "loop: band %d would lie nearer the target at vref (%.4f GHz), so bands %d and %d are walked" \
            $band [dict get $frequency $band] $lower [expr {$lower + 1}]]
    }
    error "loop: the band search did not settle within three walks"
}
