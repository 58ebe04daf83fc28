# Loop model bench parts

namespace eval model {
    variable edge 20e-12
    # Index of the maximum step in ring::steps that the rest of a stopped walk starts at
    variable first_step [dict create]
    variable measured {}
    # Parked levels at 25 C, the first guess of a walk at another temperature
    variable parked {}
}

# Print a measured line and keep it for the model
proc model::note {line} {
    variable measured
    puts $line
    lappend measured $line
}

# Input stage of the output buffer, cut from vq_cml2cmos in the bench's netlist:
# the devices and passives on the inputs, the nets they reach and the nets tied
# to those by passives, every device or passive on those nets or gated by them,
# the devices that drive their gates, and the wire loads of what they drive.
proc model::input_stage {netlist} {
    set lines {}
    set inside 0
    foreach line [split [spice::slurp $netlist] "\n"] {
        set line [string trim [regsub {\s\$.*$} $line {}]]
        if {[regexp -nocase {^\.subckt\s+vq_cml2cmos\s+(.*)$} $line -> ports]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
        if {$inside && $line ne "" && ![string match "\\**" $line]} {
            lappend lines $line
        }
    }
    if {![info exists ports] || [llength $ports] != 6} {
        error "model: no vq_cml2cmos with six ports in $netlist"
    }
    lassign $ports supply ground - positive negative
    set rails [list $supply $ground]

    # Devices and passives on the inputs, and the nets they reach
    set inputs [list $positive $negative]
    set kept {}
    set core {}
    set bias {}
    foreach line $lines {
        lassign $line name first second third
        if {[string match -nocase N* $name]} {
            if {$second in $inputs} {
                set reached [list $first $third]
            } elseif {$first in $inputs || $third in $inputs} {
                set reached [list $first $third]
                lappend bias $second
            } else {
                continue
            }
        } elseif {[string match -nocase {[RC]*} $name] && ($first in $inputs || $second in $inputs)} {
            set reached [list $first $second]
        } else {
            continue
        }
        lappend kept $line
        foreach net $reached {
            if {$net ni $rails && $net ni $inputs && $net ni $core} {
                lappend core $net
            }
        }
    }

    # Nets tied to those through a resistor or capacitor. A coupled buffer feeds
    # its first inverters' outputs back to their inputs through a resistor, so
    # the loads on those outputs set what the ring sees.
    set grown 1
    while {$grown} {
        set grown 0
        foreach line $lines {
            lassign $line name first second
            if {![string match -nocase {[RC]*} $name]} {
                continue
            }
            foreach {here there} [list $first $second $second $first] {
                if {$here in $core && $there ni $rails && $there ni $inputs && $there ni $core} {
                    lappend core $there
                    set grown 1
                }
            }
        }
    }

    # Everything on those nets or gated by them, and the gates that bias it
    foreach line $lines {
        if {$line in $kept} {
            continue
        }
        lassign $line name first second third
        if {[string match -nocase N* $name]} {
            if {$first in $core || $third in $core} {
                lappend kept $line
                lappend bias $second
            } elseif {$second in $core} {
                lappend kept $line
            }
        } elseif {$first in $core || $second in $core} {
            lappend kept $line
        }
    }

    # Devices that drive the bias nets
    foreach line $lines {
        lassign $line name drain
        if {$line ni $kept && [string match -nocase N* $name] && $drain in $bias} {
            lappend kept $line
        }
    }
    if {[llength $core] == 0} {
        error "model: no device of vq_cml2cmos is on $positive or $negative"
    }

    # Wire loads on every net the copy drives. Without them the second inverters'
    # outputs of a coupled buffer switch into bare drains, and the hold at
    # ff_0p735v_m40c stopped with its step too small at 2, 1.5 and 1 ps.
    set nets {}
    foreach line $kept {
        lassign $line name first second third
        if {[string match -nocase N* $name]} {
            lappend nets $first $third
        }
    }
    foreach line $lines {
        lassign $line name first second
        if {$line ni $kept && [string match -nocase C* $name]
                && (($first in $nets && $second in $rails) || ($second in $nets && $first in $rails))} {
            lappend kept $line
        }
    }

    # Merge repeated instances into one device of their summed fins, which
    # is the same circuit without the instances' separate mismatch
    set text ".subckt vq_cml2cmos_input $ports\n"
    set merged [dict create]
    foreach line $lines {
        if {$line ni $kept} {
            continue
        }
        if {[string match -nocase N* [lindex $line 0]] && [regexp {^(\S+)\s+(.*)\s+nfin=(\d+)(.*)$} $line -> name body fins rest]} {
            dict set merged "$body nfin=@$rest" [expr {[dict exists $merged "$body nfin=@$rest"] ? [dict get $merged "$body nfin=@$rest"] + $fins : $fins}]
            dict set names "$body nfin=@$rest" $name
        } else {
            append text "$line\n"
        }
    }
    dict for {key fins} $merged {
        append text "[dict get $names $key] [string map [list @ $fins] $key]\n"
    }
    return "$text.ends vq_cml2cmos_input\n"
}

# Piecewise-linear source text for levels that change at the given times
proc model::pwl {times levels} {
    variable edge
    set points [list 0 [lindex $levels 0]]
    set previous [lindex $levels 0]
    foreach time [lrange $times 1 end] level [lrange $levels 1 end] {
        if {$level != $previous} {
            lappend points [format %.6g $time] $previous [format %.6g [expr {$time + $edge}]] $level
            set previous $level
        }
    }
    return "pwl([join $points { }])"
}

# Walk the ring through points of {band vctrl dwell} in one transient from
# park. Each point is timed over its last periods. A point list may carry
# kicks: charge pulses into o1p at the given times, for the impulse
# sensitivity. A partial walk that stops with its step too small keeps the
# points it finished. Returns a dict with the frequencies (Hz) of the points
# kept, the wave file and the end time of every point kept.
proc model::walk {name points {temperature {}} {kicks {}} {charge 0} {partial 0}} {
    set vdd [spice::env SIGNOFF_VDD]
    set enable 0.2e-9
    set times {}
    set ends {}
    set bands {}
    set volts {}
    set time 0
    foreach point $points {
        lassign $point band vctrl dwell
        lappend times $time
        lappend bands $band
        lappend volts $vctrl
        set time [expr {$time + $dwell}]
        lappend ends $time
    }
    set stop $time

    set params ""
    if {$temperature ne {}} {
        append params ".temp $temperature\n"
    }
    append params [model::input_stage [spice::env SIGNOFF_NETLIST]]
    append params "Vctrl vctrl 0 [model::pwl $times $volts]\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        set levels {}
        foreach band $bands {
            lappend levels [expr {($band >> $bit) & 1 ? $vdd : 0}]
        }
        append params "Vb$bit b$bit 0 [model::pwl $times $levels]\n"
    }
    append params [loop::driver ringon en "0 {vdd} $enable 20p 20p 1 2"]
    if {[llength $kicks] > 0} {
        # Each kick is a 20 ps triangle of current into o1p
        set peak [expr {$charge / 10e-12}]
        set wave "0 0"
        foreach kick $kicks {
            append wave [format " %.6g 0 %.6g %.6g %.6g 0" [expr {$kick - 10e-12}] $kick $peak [expr {$kick + 10e-12}]]
        }
        append params "Ikick 0 o1p pwl($wave)\n"
    }

    # Start every walk from the parked levels at 25 C. From an all-zero guess the
    # operating point of a walk at -40 C can fail, as in the ring bench, and one
    # at the corner's temperature takes about 1,700 iterations of gmin stepping.
    variable parked
    if {$parked eq {}} {
        set parked [ring::levels model_walk.sp [regsub {^\.temp \S+\n} $params {}] walk]
    }
    append params $parked
    append params ".control\nset stop = [format %.6g $stop]\nset wave = $name.txt\n.endc\n"

    # Rerun a walk that stops with its step too small at the next smaller maximum
    # step, or keep the points a partial walk finished, whose wave is written up to
    # the stop. The walk that takes the rest (the same name before its request
    # number) starts at the smaller step.
    variable first_step
    set kind [regsub {_\d+$} $name {}]
    set first [expr {[dict exists $first_step $kind] ? [dict get $first_step $kind] : 0}]

    # Start a corner walk with a band step that flips more than one bit at 1.5 ps. At 2 ps
    # such a walk reads its points up to 1.6e-4 low and moves kicp_spread at ss by 0.001.
    # A walk at another temperature feeds drift_margin alone and runs at 2 ps.
    if {$temperature eq {}} {
        foreach before [lrange $bands 0 end-1] after [lrange $bands 1 end] {
            set flipped [expr {$before ^ $after}]
            if {$flipped & ($flipped - 1)} {
                set first [expr {max($first, 1)}]
                break
            }
        }
    }
    set steps [lrange $ring::steps $first end]
    set folder [spice::env SIGNOFF_DIR]
    set wave [file join $folder $name.txt]
    foreach step $steps {
        file delete -force $wave
        set started [clock milliseconds]
        set failed [catch {spice::run_deck model_walk.sp "$params.control\nset walk_step = $step\n.endc\n" $name} message]
        set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
        if {!$failed} {
            break
        }
        if {![string match -nocase "*timestep too small*" $message] || $step eq [lindex $steps end]} {
            error $message
        }
        dict set first_step $kind [expr {[lsearch -exact $ring::steps $step] + 1}]
        set kept 0
        if {$partial && [file exists $wave]} {
            set reached [lindex [split [string trim [spice::slurp $wave]] "\n"] end 0]
            while {$kept < [llength $ends] && [lindex $ends $kept] < $reached} {
                incr kept
            }
        }
        if {$kept > 0} {
            puts "model: $name stopped with its step too small at a $step maximum step at [format %.4g [expr {$reached * 1e9}]] ns after $seconds s, keeping the $kept points finished before"
            set points [lrange $points 0 [expr {$kept - 1}]]
            set ends [lrange $ends 0 [expr {$kept - 1}]]
            set stop [lindex $ends end]
            break
        }
        puts "model: $name stopped with its step too small at a $step maximum step after $seconds s, running it again at a smaller one"
    }
    # Time each point over its last period, as the model plans the dwells
    set output [exec python3 -m measure.walk points $wave --stop $stop --ends [join $ends ,] --periods 1]
    set frequencies {}
    foreach line [split $output "\n"] {
        if {[regexp {^point (\d+): (\S+) Hz, swing (\S+) V$} $line -> index frequency swing]} {
            lappend frequencies $frequency
        }
    }
    if {[llength $frequencies] != [llength $points]} {
        error "model: $name gave [llength $frequencies] frequencies for [llength $points] points"
    }
    foreach point $points frequency $frequencies {
        lassign $point band vctrl
        if {[llength $kicks] > 0} {
            # A kicked point is not a point of the curve
            puts [format "model: after the kicks, band %d at %.3f V runs %.4f GHz" $band $vctrl [expr {$frequency / 1e9}]]
        } elseif {$temperature eq {}} {
            model::note [format "ring: band %2d at %.3f V: %.4f GHz" $band $vctrl [expr {$frequency / 1e9}]]
        } else {
            model::note [format "ring: band %2d at %.3f V: %.4f GHz at %g C" $band $vctrl [expr {$frequency / 1e9}] $temperature]
        }
    }
    return [dict create frequencies $frequencies wave $wave ends $ends stop $stop enable $enable]
}

# Noise currents of the ring at 6 points of the first half of its cycle, taken
# from a walk's wave before end; returns the points' positions in the cycle
proc model::ring_noise {wave stop end band vctrl grid} {
    set folder [spice::env SIGNOFF_DIR]
    set levels [exec python3 -m measure.walk levels $wave --stop $stop --start 0 --ends $end --count 12]
    set positions {}
    set columns {{} {} {} {} {} {} {} {}}
    foreach line [split $levels "\n"] {
        if {![regexp {^level: at (\S+) of the cycle: (.*)$} $line -> position values] || [llength $values] != 8} {
            error "model: garbled level line '$line'"
        }
        lappend positions $position
        set index 0
        foreach value $values {
            lset columns $index [concat [lindex $columns $index] $value]
            incr index
        }
    }
    # Hold the first half of the cycle only. Half a cycle on, every node holds its
    # complement's level, so the second half's spectra are the first half's.
    set half [expr {[llength $positions] / 2}]
    set positions [lrange $positions 0 [expr {$half - 1}]]
    set params "[model::input_stage [spice::env SIGNOFF_NETLIST]]Vctrl vctrl 0 $vctrl\n[ring::bits $band]"
    append params ".control\n$grid"
    foreach node {o1p o1n o2p o2n o3p o3n o4p o4n} column $columns {
        append params "compose level_$node values [lrange $column 0 [expr {$half - 1}]]\n"
    }
    append params ".endc\n"
    file delete -force [file join $folder ringnoise_common.txt] [file join $folder ringnoise_differential.txt]
    spice::run_deck model_ringnoise.sp $params
    return $positions
}

# Noise current of the pump with both switches on, at a control voltage and trim code
proc model::pump_noise {vctrl code grid} {
    spice::run_deck model_pumpnoise.sp ".param vlock=$vctrl\n[loop::trim $code].control\n$grid.endc\n"
}

# Reset pulse, output edge slope and settled output noise of the detector
proc model::detector {vctrl code} {
    set vdd [spice::env SIGNOFF_VDD]
    set period 4e-9
    set reference [format "0 {vdd} %.4g 20p 20p %.4g %.4g" 1e-9 [expr {$period / 2 - 20e-12}] $period]
    set params ".param vlock=$vctrl\n[loop::trim $code][loop::driver refin ref $reference][loop::driver fbin fb $reference]"
    append params ".control\nset stop = 13e-9\nset settle = 8.5e-9\nset vdd = $vdd\nset half = [expr {$vdd / 2}]\n"
    append params "set low = [expr {0.3 * $vdd}]\nset high = [expr {0.7 * $vdd}]\n.endc\n"
    set log [spice::run_deck model_pfd.sp $params]
    foreach name {pfd_reset_ps pfd_slope_v_per_ps pfd_stage_noise_uv} {
        model::note "$name = [spice::value $log $name]"
    }
}
