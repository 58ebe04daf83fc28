# Quadrature decks

foreach library {spice ring loop mismatch} {
    if {![namespace exists ::$library]} {
        source [file join [file dirname [info script]] $library.tcl]
    }
}

namespace eval quad {
    variable buffers {ck0 ck180 ck90 ck270 ckd dummy2 dummy4p dummy4n}
    variable target 3.75e9
    variable tolerance 0.002
    variable enable 20e-12
    variable steps $ring::steps

    # Measure one cycle from 1.5 ns after the enable. The ring's third cycle after the wake
    # has settled (doc/quad.rst, settling study), but the buffers' coupling capacitors take
    # up the step of the ring's common mode at the wake through their feedback resistors,
    # and the cycle opening 1.29 ns after the enable is still 0.5 deg and 0.2 % from the
    # settled values without mismatch (buffer bench). A run holds exactly one cycle because
    # the offsets are static and the settled cycles repeat within 0.05 deg.
    variable settle 1.5e-9
    variable cycles 1

    # Stop 1.75 periods after the measured cycle. The cycle opens up to a period after its
    # start and ck270 falls 1.3 periods after that, so seeds down to 3.14 GHz fit.
    variable tail 1.75
}

# Start of the measured cycles and the stop time of a run
proc quad::window {} {
    variable enable
    variable settle
    variable cycles
    variable tail
    variable target
    set start [expr {$enable + $settle}]
    return [list $start [expr {$start + ($cycles + $tail) / $target}]]
}

# Copies of the bias, the ring and every buffer for one sample, named as
# benches/quad.sp instances them. Only the listed cells take the deviation and
# the rest get zero offsets from the same draws, so one block's share of a seed
# can be run alone; a deviation of 0 gives the nominal circuit.
proc quad::copies {deviation {cells {vq_bias vq_ring vq_cml2cmos}}} {
    variable buffers
    foreach cell $cells {
        if {$cell ni {vq_bias vq_ring vq_cml2cmos}} {
            error "quad: $cell is not vq_bias, vq_ring or vq_cml2cmos"
        }
    }
    mismatch::clear
    foreach {cell tag} [concat {vq_bias quad vq_ring quad} [concat {*}[lmap buffer $buffers {list vq_cml2cmos $buffer}]]] {
        mismatch::spread $cell $tag [expr {$cell in $cells ? $deviation : 0.0}]
    }
    set devices [mismatch::counts]
    foreach cell {vq_bias vq_ring vq_cml2cmos} {
        if {![dict exists $devices $cell] || [dict get $devices $cell] == 0} {
            error "quad: no transistor of $cell in the netlist"
        }
    }
    return [mismatch::text]
}

# Sources, loads and cell copies of one run at a band and control voltage
proc quad::params {band vctrl copies} {
    set text $copies
    append text [ring::bits $band]
    append text [format "Vc vctrl 0 %.5f\n" $vctrl]
    append text [format "Ven en 0 pwl(0 0 %.4e 0 %.4e {vdd})\n" $quad::enable [expr {$quad::enable + $ring::edge}]]
    foreach clock {ck0 ck90 ck180 ck270 ckd} {
        append text [loop::load $clock]
    }
    return $text
}

# Run one sample from park to stop and return the spacing and duty output of
# measure.quad over cycles periods of ck0 from start. A run that stops with its
# step too small at 2 ps is run again at the ring decks' smaller steps, and later
# runs start from the step that worked, since the 2 ps runs stop at ff_0p735v_m40c.
proc quad::run {name params nodeset start stop cycles} {
    set vdd [spice::env SIGNOFF_VDD]
    set wave [file join [spice::env SIGNOFF_DIR] $name.txt]
    set stop [format %.4e $stop]
    append params $nodeset
    append params ".control\nset quad_stop = $stop\nset quad_wave = $wave\n.endc\n"
    variable steps
    while 1 {
        set step [lindex $steps 0]
        set failed [catch {spice::run_deck quad.sp "$params.control\nset quad_step = $step\n.endc\n" $name} message]
        if {!$failed} {
            break
        }
        if {![string match "*Timestep too small*" $message] || [llength $steps] == 1} {
            error $message
        }
        puts "quad: $name stopped with its step too small at a $step maximum step, running it again at a smaller one"
        set steps [lrange $steps 1 end]
    }
    return [exec python3 -m measure.quad wave $wave --vdd $vdd --stop $stop --start $start --cycles $cycles]
}

proc quad::clamp {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

# Find the band and control voltage that give the target frequency. measure is
# a command prefix called with a band and a control voltage that returns the
# frequency in Hz; the search makes at most limit calls. The band is searched
# at the centre of the window, then the control voltage by secant steps from a
# gain of 0.67 f per volt. Returns {band vctrl frequency}.
proc quad::search {measure window limit {start_band 16}} {
    variable target
    variable tolerance
    set calls 0
    set centre [expr {([lindex $window 0] + [lindex $window 1]) / 2}]

    # Step the band code at the centre of the window
    set band $start_band
    set frequency [quad::call $measure $band $centre calls $limit]
    set found [dict create $band $frequency]
    set next [quad::clamp [expr {round($band * $target / $frequency)}] 1 31]
    while {![dict exists $found $next]} {
        set last $band
        set band $next
        set frequency [quad::call $measure $band $centre calls $limit]
        dict set found $band $frequency
        set slope [expr {($frequency - [dict get $found $last]) / ($band - $last)}]
        if {$slope <= 0} {
            error "quad: frequency does not rise with the band code"
        }

        # Take the shorter of the secant and the proportional step, since f saturates in the top bands
        set secant [expr {round($band + ($target - $frequency) / $slope)}]
        set proportional [expr {round($band * $target / $frequency)}]
        set next [quad::clamp [expr {abs($secant - $band) < abs($proportional - $band) ? $secant : $proportional}] 1 31]
    }
    set band $next
    set frequency [dict get $found $band]

    # Tune the control voltage
    set vctrl $centre
    set slope [expr {0.67 * $frequency}]
    while {abs($frequency / $target - 1) > $tolerance} {
        set wanted [expr {$vctrl + ($target - $frequency) / $slope}]
        if {$wanted < [lindex $window 0] || $wanted > [lindex $window 1]} {
            error [format "quad: band %d needs vctrl %.3f V, outside the window" $band $wanted]
        }
        set last $frequency
        set frequency [quad::call $measure $band $wanted calls $limit]
        set slope [expr {($frequency - $last) / ($wanted - $vctrl)}]
        set vctrl $wanted
        if {$slope <= 0} {
            error "quad: frequency does not rise with vctrl in band $band"
        }
    }
    return [list $band $vctrl $frequency]
}

proc quad::call {measure band vctrl counter limit} {
    upvar 1 $counter calls
    incr calls
    if {$calls > $limit} {
        error "quad: no band and vctrl within $limit runs"
    }
    return [{*}$measure $band $vctrl]
}
