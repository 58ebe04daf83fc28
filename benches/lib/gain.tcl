# Detector-pump gain near lock

if {![namespace exists ::loop]} {
    source [file join [file dirname [info script]] loop.tcl]
}
if {![namespace exists ::ring]} {
    source [file join [file dirname [info script]] ring.tcl]
}

namespace eval gain {
    # fb's delay from the lock point, one reference cycle a point, out and back
    # so that the pump's short memory of the last point falls on both sides
    # alike. At tt a walk of three cycles a point gave a first cycle within
    # 0.6 % of the next two and a gain within 0.4 % of theirs.
    variable offsets {0 -8e-12 -4e-12 4e-12 8e-12 0}
    variable cycles 1
    variable drop 0
    # Cycles before the first point, while C2 and C1 share the pump's start charge
    variable warmup 2
    variable first 0.5e-9
}

# Cut the ring's own reference and control amplifier out of vq_ring as signoff
# netlists it: the instances ahead of the enable logic, with their wire loads.
# The control amplifier's inputs load vctrl as in lock, while the whole ring,
# even parked, would double the cost of every held run.
proc gain::ring_control {} {
    set inside false
    set kept {}
    set nodes [dict create]
    set loads {}
    foreach line [split [spice::slurp [spice::env SIGNOFF_NETLIST]] "\n"] {
        if {[regexp {^\.subckt vq_ring } $line]} {
            set inside true
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        if {[regexp {^(\*|$)} $line]} {
            continue
        }
        if {![regexp {^[NRC]\S*\s} $line]} {
            if {![info exists cut]} {
                error "gain: '$line' of vq_ring is no device, resistor or capacitor the cut can keep"
            }
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[string match "Cw*" [lindex $fields 0]]} {
            lappend loads $fields
            continue
        }
        set pins [lrange $fields 1 [expr {[string match N* [lindex $fields 0]] ? 4 : 2}]]
        if {"en" in $pins} {
            set cut true
        }
        if {[info exists cut]} {
            continue
        }
        lappend kept $line
        foreach pin $pins {
            dict set nodes $pin 1
        }
    }
    if {![info exists cut] || ![dict exists $nodes vctrl] || ![dict exists $nodes park]} {
        error "gain: no control amplifier ahead of the enable logic in vq_ring of [spice::env SIGNOFF_NETLIST]"
    }
    foreach fields $loads {
        if {[dict exists $nodes [lindex $fields 1]] && [lindex $fields 1] ni {vctrl park}} {
            lappend kept [join $fields]
        }
    }
    return ".subckt vq_ring_control vdd vss vctrl iref park\n[join $kept \n]\n.ends vq_ring_control\n"
}

# Band nearest the goal (GHz) at vref, walked at vref +- spread in one transient
# (runs 'NAME_ring_N'), starting at the guessed band and moving once to a
# neighbour that lies nearer. Returns a dict of band, kvco (Hz/V), vlock and
# the walk's count, or fails with a line that names the bench.
proc gain::lock_point {bench guess goal vref spread vlo vhi} {
    set band $guess
    set below [expr {$vref - $spread}]
    set above [expr {$vref + $spread}]
    for {set walk 1} {$walk <= 2} {incr walk} {
        set curve [lmap result [ring::walk ${bench}_ring_$walk [list [list $band $below] [list $band $above]]] {lindex $result 0}]
        lassign $curve below_ghz above_ghz
        set middle [expr {($below_ghz + $above_ghz) / 2}]
        set next [expr {$band + ($middle < $goal ? 1 : -1)}]
        if {abs($middle * $next / $band - $goal) >= abs($middle - $goal)} {
            break
        }
        puts [format "%s: band %d gives %.4f GHz near vref, so band %d lies nearer %.2f GHz" $bench $band $middle $next $goal]
        set band $next
    }
    if {$walk > 2} {
        error "$bench: no band settled within two walks"
    }

    # Find the lock voltage and Kvco between the two points
    set kvco [expr {($above_ghz - $below_ghz) * 1e9 / ($above - $below)}]
    if {$kvco <= 0} {
        error "$bench: band $band does not tune between [format %.3f $below] and [format %.3f $above] V"
    }
    set vlock [expr {$below + ($goal - $below_ghz) * 1e9 / $kvco}]
    if {$vlock < $vlo || $vlock > $vhi} {
        error [format "%s: band %d reaches %.2f GHz at %.4f V, outside the window" $bench $band $goal $vlock]
    }
    puts [format "%s: band %d, Kvco %.4f GHz/V between %.3f and %.3f V, lock at %.4f V" \
        $bench $band [expr {$kvco / 1e9}] $below $above $vlock]
    return [dict create band $band kvco $kvco vlock $vlock walk $walk]
}

# C1 and C2 of vq_lpf as netlisted, in farads
proc gain::filter_capacitors {} {
    set text [spice::slurp [spice::env SIGNOFF_NETLIST]]
    set begin [string first "\n.subckt vq_lpf " $text]
    set end [string first "\n.ends" $text [expr {$begin + 1}]]
    if {$begin < 0 || $end < 0} {
        error "gain: no vq_lpf in [spice::env SIGNOFF_NETLIST]"
    }
    set cell [string range $text $begin $end]
    set spread [spice::env SIGNOFF_CSPREAD]
    set values {}
    foreach name {C1 C2} {
        if {![regexp -line "^$name \\S+ \\S+ \\{(\[0-9.\]+)p\\*cspread\\}" $cell -> picofarads]} {
            error "gain: no $name of the form {Np*cspread} in vq_lpf"
        }
        lappend values [expr {$picofarads * 1e-12 * $spread}]
    }
    return $values
}

# fb's delay in every reference cycle of the walk, warm-up first
proc gain::schedule {center} {
    variable offsets
    variable cycles
    variable warmup
    set delays {}
    for {set cycle 0} {$cycle < $warmup} {incr cycle} {
        lappend delays $center
    }
    foreach offset $offsets {
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            lappend delays [expr {$center + $offset}]
        }
    }
    return $delays
}

# Source text of a clock whose rising edge in cycle k comes at first + k period
# + the cycle's delay, with 20 ps edges and a duty of one half
proc gain::clock {delays} {
    variable first
    set period $loop::reference_period
    set half [expr {$period / 2 - 20e-12}]
    set points "0 0"
    set index 0
    foreach delay $delays {
        set rise [expr {$first + $index * $period + $delay}]
        append points [format " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0" $rise [expr {$rise + 20e-12}] \
            [expr {$rise + 20e-12 + $half}] [expr {$rise + 40e-12 + $half}]]
        incr index
    }
    return $points
}

# Parameters of the walk's deck: ref through a driver, fb through an equal driver from the PWL
proc gain::params {vdd vlock trim delays wave stop} {
    variable first
    set period $loop::reference_period
    set half [expr {$period / 2 - 20e-12}]
    set enable [expr {$first + 0.5 * $period + 20e-12}]
    set text [gain::ring_control]
    append text [loop::driver refin ref [format "0 {vdd} %.6e 20p 20p %.6e %.6e" $first $half $period]]
    set feedback [loop::driver fbin fb PWL]
    if {![string match "*pulse(PWL)*" $feedback]} {
        error "gain: the clock driver has no pulse source to turn into a walk"
    }
    append text [string map [list "pulse(PWL)" "pwl([gain::clock $delays])"] $feedback]
    append text [loop::driver pumpon pump_en [format "0 {vdd} %.6e 20p 20p 1 2" $enable]]
    append text [loop::trim $trim]
    append text ".ic v(up)=0 v(dn)=0 v(upb)=$vdd v(dnb)=$vdd v(vctrl)=$vlock v(xlpf.nz)=$vlock\n"
    append text ".control\nset gain_stop = [format %.6e $stop]\nset gain_wave = $wave\n.endc\n"
    return $text
}

# Run the walk at the first maximum step that runs through. Where the initial
# point fails from an all-zero guess (ff_0p735v_m40c), the run starts again
# from the levels solved at 25 C, with the detector's start as nodesets rather
# than .ic and its own levels left out. Forced, or started from its 25 C state
# with dn high, the detector's output inverters leave the solve singular there.
proc gain::run {name params} {
    set nodesets ""
    set steps $ring::steps
    while {[llength $steps] > 0} {
        set step [lindex $steps 0]
        set failed [catch {spice::run_deck model_gain.sp "$nodesets$params.control\nset gain_step = $step\n.endc\n" $name} message]
        if {!$failed} {
            return
        }
        if {[string match "*Transient op failed*" $message] && $nodesets eq ""} {
            puts "gain: $name found no initial point, so it starts again from the levels solved at 25 C"
            set nodesets [regsub -all -line {^\.nodeset v\((up|dn|upb|dnb|xpfd\.[^)]*)\)=\S+\n} \
                [ring::levels model_gain.sp $params $name vref] ""]
            set params [loop::detector_free $params]
        } elseif {![string match "*Transient op failed*" $message] && [string match "*Timestep too small*" $message]} {
            puts "gain: $name stopped with its step too small at a $step maximum step, running it again at a smaller one"
            set steps [lrange $steps 1 end]
        } else {
            error $message
        }
    }
    error "gain: $name did not run at any maximum step"
}

# Walk fb's delay around center (s) at the lock voltage and trim code in one
# transient (run NAME), and fit the net charge a cycle against the delay at the
# detector's pins. Returns a dict of gain_ratio, slope_fc_per_ps, lock_delay_ps
# and icp_ua, the pump current at the lock voltage and code.
proc gain::detector {vdd vlock trim {center 0} {name gain_walk}} {
    variable cycles
    variable drop
    variable warmup
    variable first
    set icp [lindex [loop::pump_currents $vdd fold [list $vlock] $trim] 0]
    if {![string is double -strict $icp] || $icp <= 0} {
        error "gain: the pump gives '$icp' A at [format %.4f $vlock] V"
    }
    lassign [gain::filter_capacitors] c1 c2
    set delays [gain::schedule $center]
    set period $loop::reference_period
    set stop [expr {$first + ([llength $delays] + 0.5) * $period}]
    set wave [file join [spice::env SIGNOFF_DIR] $name.txt]
    gain::run $name [gain::params $vdd $vlock $trim $delays $wave $stop]
    set figures [spice::measured measure.pumpgain [list $wave --vdd $vdd --stop $stop --first $first \
        --skip $warmup --cycles $cycles --drop $drop --points [llength $gain::offsets] --c1 $c1 --c2 $c2 --icp $icp]]
    foreach key {gain_ratio slope_fc_per_ps lock_delay_ps} {
        if {![dict exists $figures $key]} {
            error "gain: measure.pumpgain gave no $key"
        }
    }
    dict set figures icp_ua [expr {$icp * 1e6}]
    return $figures
}
