# Ring oscillator decks

if {![namespace exists ::loop]} {
    source [file join [file dirname [info script]] loop.tcl]
}

namespace eval ring {
    # The ring wakes from park when en rises at 0.1 ns. A point is timed over the
    # last intervals crossings of its window, which come an eighth of a period
    # apart and open settle periods after a band step; a wake or a control step
    # adds its own settling time. The dwell of a point is sized from the slowest
    # frequency expected for it, unit GHz per band code. A caller that needs
    # more accuracy raises settle and intervals.
    variable enable 0.1e-9
    variable wake 1.1e-9
    variable control_settle 1.0e-9
    variable settle 0.5
    variable intervals 4
    variable edge 20e-12
    variable unit 0.12
    # Maximum steps tried in turn. At ff_0p735v_m40c a 2 ps run stops with
    # "timestep too small" at a clock output resting at vss while another clock
    # switches, wherever the run starts, while 1.5 ps runs through.
    variable steps {2p 1.5p 1p}
}

# Band bits as supply levels
proc ring::bits {band} {
    ring::check_band $band
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}]
        append text "Vb$bit b$bit 0 $level\n"
    }
    return $text
}

proc ring::check_band {band} {
    if {![string is integer -strict $band] || $band < 0 || $band > 31} {
        error "ring: band '$band' is not a code from 0 to 31"
    }
}

# A piecewise-linear source that takes each value at its start time
proc ring::pwl {name node starts values} {
    variable edge
    set text "$name $node 0 pwl(0 [lindex $values 0]"
    for {set index 1} {$index < [llength $starts]} {incr index} {
        set time [lindex $starts $index]
        append text [format " %.6e %s %.6e %s" $time [lindex $values [expr {$index - 1}]] \
            [expr {$time + $edge}] [lindex $values $index]]
    }
    return "$text)\n"
}

# Slowest GHz per band code expected at a control voltage, from a single
# figure or from {vctrl unit} pairs, linear between them
proc ring::unit_at {unit vctrl} {
    if {[llength $unit] == 1} {
        return $unit
    }
    set pairs [lsort -real -index 0 $unit]
    lassign [lindex $pairs 0] low_volts low_unit
    if {$vctrl <= $low_volts} {
        return $low_unit
    }
    foreach pair [lrange $pairs 1 end] {
        lassign $pair volts value
        if {$vctrl <= $volts} {
            return [expr {$low_unit + ($value - $low_unit) * ($vctrl - $low_volts) / ($volts - $low_volts)}]
        }
        lassign $pair low_volts low_unit
    }
    return $low_unit
}

# Start of each point, start of its timing window, and the run's stop time
proc ring::schedule {points unit} {
    variable enable
    variable wake
    variable control_settle
    variable settle
    variable intervals
    variable edge
    set time 0.0
    set starts {}
    set windows {}
    set previous {}
    foreach point $points {
        lassign $point band vctrl
        set period [expr {1e-9 / ([ring::unit_at $unit $vctrl] * $band)}]
        set delay [expr {$edge + $settle * $period}]
        if {$previous eq {}} {
            set delay [expr {$enable + $wake}]
        } elseif {$vctrl != $previous} {
            set delay [expr {$delay + $control_settle}]
        }
        lappend starts $time
        set open [expr {$time + $delay}]
        set close [expr {$open + ($intervals + 1.5) * $period / 8}]
        lappend windows [expr {$time + $edge}] $open $close
        set time $close
        set previous $vctrl
    }
    return [list $starts $windows $time]
}

# Run one transient of the bias, the ring and the eight buffers as wired in
# vq_pll, loaded like the loop decks, started from park by en and walked through
# the points ({band vctrl} pairs) in order. Returns one {frequency_ghz swing_v}
# pair a point, and prints each point. unit is the slowest GHz per band code
# expected, one figure or {vctrl unit} pairs, which sizes each point's dwell;
# a point that does not oscillate
# fails the run unless dead points are allowed, and then reads 0 GHz.
proc ring::walk {name points {unit {}} {allow_dead false}} {
    set loads ""
    foreach clock {ck0 ck90 ck180 ck270 ckd} {
        append loads [loop::load $clock]
    }
    return [ring::run ring_walk.sp ck0,o1p,o1n,o2p,o2n,o3p,o3n,o4p,o4n,supply $loads $name $points $unit $allow_dead]
}

# The same walk with only ck0's buffer whole and the other seven as input
# copies (model::input_stage), at about half the cost. The copies load the
# ring as the whole buffers do, and nothing reads their outputs.
proc ring::cover {name points {unit {}}} {
    set params "[model::input_stage [spice::env SIGNOFF_NETLIST]][loop::load ck0]"
    return [ring::run ring_cover.sp ck0,o1p,o1n,o2p,o2n,o3p,o3n,o4p,o4n $params $name $points $unit false]
}

# The same walk on the bias and ring alone, a third of the cost, to choose the
# points of a full walk; its figures are never reported
proc ring::probe {name points {unit {}}} {
    return [ring::run ring_probe.sp o1p,o1n,o2p,o2n,o3p,o3n,o4p,o4n "" $name $points $unit false]
}

proc ring::run {deck columns loads name points unit allow_dead} {
    variable intervals
    if {$unit eq {}} {
        set unit $ring::unit
    }
    if {[llength $points] == 0} {
        error "ring: no point to walk"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "ring: point '$point' is not a band and a control voltage"
        }
        lassign $point band vctrl
        ring::check_band $band
        if {$band == 0} {
            error "ring: band 0 does not oscillate"
        }
        if {![string is double -strict $vctrl] || $vctrl < 0 || $vctrl > 1} {
            error "ring: control voltage '$vctrl' is not a level in volts"
        }
    }
    foreach value [expr {[llength $unit] == 1 ? $unit : [lmap pair $unit {lindex $pair 1}]}] {
        if {![string is double -strict $value] || $value <= 0} {
            error "ring: unit '$unit' is not a frequency per band code"
        }
    }

    # Write the sources, loads and run settings
    set vdd [spice::env SIGNOFF_VDD]
    lassign [ring::schedule $points $unit] starts windows stop
    set stop [format %.4e [expr {$stop + 10e-12}]]
    set bands {}
    set controls {}
    foreach point $points {
        lappend bands [lindex $point 0]
        lappend controls [lindex $point 1]
    }
    set params [ring::pwl Vc vctrl $starts $controls]
    for {set bit 0} {$bit < 5} {incr bit} {
        set levels {}
        foreach band $bands {
            lappend levels [expr {($band >> $bit) & 1 ? $vdd : 0}]
        }
        append params [ring::pwl Vb$bit b$bit $starts $levels]
    }
    append params [format "Ven en 0 pwl(0 0 %.4e 0 %.4e {vdd})\n" $ring::enable [expr {$ring::enable + $ring::edge}]]
    append params $loads
    append params [ring::levels $deck $params $name]
    set wave [file join [spice::env SIGNOFF_DIR] $name.txt]
    append params ".control\nset walk_stop = $stop\nset walk_wave = $wave\n.endc\n"
    foreach step $ring::steps {
        set failed [catch {spice::run_deck $deck "$params.control\nset walk_step = $step\n.endc\n" $name} message]
        if {!$failed} {
            break
        }
        if {![string match "*Timestep too small*" $message] || $step eq [lindex $ring::steps end]} {
            error $message
        }
        puts "ring: $name stopped with its step too small at a $step maximum step, running it again at a smaller one"
    }

    # Time each window and check every point
    set output [exec python3 -m measure.waveform walk $wave --columns $columns --vdd $vdd --stop $stop \
        --intervals $intervals --windows [join [lmap value $windows {format %.6e $value}] ,]]
    set frequencies [spice::values $output frequency_ghz]
    set swings [spice::values $output swing_v]
    if {[llength $frequencies] != [llength $points] || [llength $swings] != [llength $points]} {
        error "ring: $name gave [llength $frequencies] frequencies for [llength $points] points"
    }
    set results {}
    foreach point $points frequency $frequencies swing $swings {
        lassign $point band vctrl
        if {![string is double -strict $frequency] || ![string is double -strict $swing]
                || [regexp -nocase {nan|inf} "$frequency $swing"]} {
            error "ring: band $band at $vctrl V reads frequency '$frequency', swing '$swing'"
        }
        if {$frequency <= 0} {
            if {!$allow_dead} {
                error "ring: band $band did not oscillate at $vctrl V"
            }
            puts [format "ring: band %2d at %.3f V: does not oscillate" $band $vctrl]
        } elseif {$deck ne "ring_probe.sp"} {
            puts [format "ring: band %2d at %.3f V: %.4f GHz" $band $vctrl $frequency]
        } else {
            puts [format "ring: probe, band %2d at %.3f V, %.4f GHz" $band $vctrl $frequency]
        }
        lappend results [list $frequency $swing]
    }
    return $results
}

# Solve the parked circuit at 25 C and return its node levels as nodesets. From
# an all-zero guess the operating point fails at -40 C at some corners, while
# from these levels it converges; a nodeset only sets the first guess. The
# named node must be among the levels.
proc ring::levels {deck params name {node o1p}} {
    set log [spice::run_deck $deck "$params.temp 25\n.control\nop\nprint all\nquit\n.endc\n" ${name}_levels]
    set nodeset [spice::nodesets $log]
    if {![string match "*v($node)=*" $nodeset]} {
        error "ring: no parked levels in the log of ${name}_levels"
    }
    return $nodeset
}

# Frequencies (GHz) and swings (V) of one band at each control voltage, as a
# flat list, from one walk
proc ring::measure {band vctrls {name ""} {allow_dead false}} {
    if {$name eq ""} {
        set name "ring_b$band"
    }
    if {[llength $vctrls] == 0} {
        error "ring: no control voltage given"
    }
    set points {}
    foreach vctrl $vctrls {
        lappend points [list $band $vctrl]
    }
    return [concat {*}[ring::walk $name $points {} $allow_dead]]
}

# Frequency in GHz of one band at one control voltage
proc ring::frequency {band vctrl} {
    return [lindex [ring::measure $band [list $vctrl]] 0]
}
