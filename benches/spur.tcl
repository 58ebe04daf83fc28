# Reference spur bench
source benches/lib/spice.tcl
source benches/lib/ring.tcl
source benches/lib/loop.tcl
source benches/lib/gain.tcl

set vdd [spice::env SIGNOFF_VDD]
set folder [spice::env SIGNOFF_DIR]
set corner [spice::env SIGNOFF_CORNER]
set ratio 12
set fref 250e6
set target [expr {$ratio * $fref}]
set period $loop::reference_period
set started [clock milliseconds]

# Band nearest 3 GHz at vref for each corner, as the loop's search picks it;
# the walk below checks the choice and moves it when a neighbour lies nearer
set guesses {tt_0p70v_25c 15 ss_0p665v_125c 19 ff_0p735v_m40c 11}

# Half the spacing of the two control points that give Kvco. The nearest band
# at vref reaches 3 GHz within about 35 mV of vref, so the pair brackets the lock.
set spread 0.04

# Lock search: fb's delay starts at the loop's static offset at ss and is
# moved by secant steps until the filter's charge stops drifting. The charge
# voltage (C1 v(nz) + C2 v(vctrl)) / (C1 + C2) steps by the pump's net charge
# alone, while vctrl's own drift dies away over several cycles as C2 and C1
# share the charge that the pump's start leaves.
set delay_start -2.3e-12
set delay_tolerance 0.05e-12
set searches 5

# Cycles of the held runs, counted from the first pumped reference edge. The
# filter's charge drifts steadily from the second cycle, so the first two
# runs, which only place the secant, measure cycles 2 and 3. vctrl's ripple
# holds within 1 % of its settled value from the third cycle, so the runs
# after them measure cycles 3 to 5 and the last of these gives the spur.
set search_cycles {2 2}
set lock_cycles {3 3}
set harmonics 5

# Read the window from the bias
lassign [loop::references] vlo vref vhi
puts [format "spur: vlo %.4f V, vref %.4f V, vhi %.4f V at %s" $vlo $vref $vhi $corner]

# Walk the band at two points around vref in one transient (run 'spur_ring_N')
if {![dict exists $guesses $corner]} {
    error "spur: no starting band for corner $corner"
}
set goal [expr {$target / 1e9}]
set point [gain::lock_point spur [dict get $guesses $corner] $goal $vref $spread $vlo $vhi]
dict with point {}

# Trim the pump current by the loop's rule, with the band's frequencies at vlo
# and vhi taken on the line through the two points
set low_ghz [expr {$goal + $kvco * ($vlo - $vlock) / 1e9}]
set high_ghz [expr {$goal + $kvco * ($vhi - $vlock) / 1e9}]
lassign [loop::trim_code $low_ghz $high_ghz $ratio] count_spread trim
puts [format "spur: %.4f and %.4f GHz at vlo and vhi on that line, count spread %d, trim code %d" \
    $low_ghz $high_ghz $count_spread $trim]

# Read the filter's capacitors from vq_lpf as netlisted
lassign [gain::filter_capacitors] c1 c2

# Pump current at the lock voltage, for the first secant step
set icp [lindex [loop::pump_currents $vdd fold [list $vlock] $trim] 0]
set capacitance [expr {$c1 + $c2}]
puts [format "spur: Icp %.2f uA at %.4f V, filter capacitance %.2f pF" [expr {$icp * 1e6}] $vlock [expr {$capacitance * 1e12}]]

# Write a held run's parameters: ref and fb through equal drivers, fb later by delay
set first 0.5e-9
set enable [expr {$first + 0.5 * $period + 20e-12}]
proc window {cycles} {
    global first period
    lassign $cycles from count
    set start [expr {$first + $from * $period - 0.25 * $period}]
    return [list $start [expr {$start + $count * $period + 0.1e-9}] $count]
}
set control [gain::ring_control]
proc held {delay wave stop} {
    global vdd period first enable band trim vlock control
    set half [expr {$period / 2 - 20e-12}]
    set text $control
    append text [loop::driver refin ref [format "0 {vdd} %.6e 20p 20p %.6e %.6e" $first $half $period]]
    append text [loop::driver fbin fb [format "0 {vdd} %.6e 20p 20p %.6e %.6e" [expr {$first + $delay}] $half $period]]
    append text [loop::driver pumpon pump_en [format "0 {vdd} %.6e 20p 20p 1 2" $enable]]
    append text [loop::trim $trim]
    append text ".ic v(up)=0 v(dn)=0 v(upb)=$vdd v(dnb)=$vdd v(vctrl)=$vlock v(xlpf.nz)=$vlock\n"
    append text ".control\nset spur_stop = [format %.6e $stop]\nset spur_wave = $wave\n.endc\n"
    return $text
}

# Levels of a held deck from its own 2 ps start at 25 C, which keeps the deck's
# .ic. A plain op would drop the lock preset and leave vctrl near ground.
proc start_levels {name params} {
    global folder
    set file [file join $folder ${name}_levels.txt]
    file delete $file
    spice::run_deck spur.sp "$params.temp 25\n.control\nset spur_step = 1p\nset spur_stop = 2p\nset spur_levels = $file\nset spur_wave = [file join $folder ${name}_levels_wave.txt]\n.endc\n" ${name}_levels
    if {![file readable $file]} {
        error "spur: run ${name}_levels wrote no levels to $file"
    }
    set levels [dict create]
    foreach {node volts} [spice::written_levels [spice::slurp $file]] {
        if {![regexp {^(up|dn|upb|dnb|vctrl)$|^xpfd\.|^xlpf\.nz$} $node] && [string is double -strict $volts]} {
            dict set levels $node $volts
        }
    }
    if {![dict exists $levels vref]} {
        error "spur: run ${name}_levels wrote no level of vref"
    }
    return $levels
}

# Run a held deck at the first maximum step that runs through. At
# ff_0p735v_m40c the initial point fails from an all-zero guess. On that
# failure every held run takes the levels of the deck's own start at 25 C as
# nodesets, and where that fails too, starts from them (uic).
set held_start ""
proc run_held {name params} {
    global held_start
    set steps $ring::steps
    for {set attempt 0} {$attempt <= [llength $ring::steps] + 1} {incr attempt} {
        set step [lindex $steps 0]
        set failed [catch {spice::run_deck spur.sp "$held_start$params.control\nset spur_step = $step\n.endc\n" $name} message]
        if {!$failed} {
            return
        }
        if {[string match "*Transient op failed*" $message] && $held_start eq ""} {
            puts "spur: $name found no initial point, so it starts again with the levels of its start at 25 C as nodesets"
            set levels [start_levels $name $params]
            dict for {node volts} $levels {
                append held_start ".nodeset v($node)=$volts\n"
            }
        } elseif {[string match "*Transient op failed*" $message] && [string match ".nodeset*" $held_start]} {
            puts "spur: $name found no initial point from those nodesets either, so it starts from the levels themselves (uic)"
            set held_start [regsub -all -line {^\.nodeset } $held_start ".ic "]
            append held_start ".control\nset spur_uic\n.endc\n"
        } elseif {![string match "*Transient op failed*" $message] && [string match "*Timestep too small*" $message]
                && [llength $steps] > 1} {
            puts "spur: $name stopped with its step too small at a $step maximum step, running it again at a smaller one"
            set steps [lrange $steps 1 end]
        } else {
            error $message
        }
    }
    error "spur: $name did not run at any maximum step"
}

# Hold the loop at lock (runs 'spur_hold_N'), moving fb's delay until the filter's charge stops drifting
set delay $delay_start
set tried {}
for {set search 1} {$search <= $searches} {incr search} {
    lassign [window [expr {$search <= 2 ? $search_cycles : $lock_cycles}]] start stop cycles
    set wave [file join $folder spur_hold_$search.txt]
    run_held spur_hold_$search [held $delay $wave $stop]
    set figures [spice::measured measure.spur [list drift $wave --vdd $vdd --stop $stop --start $start --cycles $cycles \
        --c1 $c1 --c2 $c2]]
    set drift [expr {[dict get $figures charge_drift_uv] * 1e-6}]
    lappend tried [list $delay $drift]
    puts [format "spur: run spur_hold_%d, fb %+.3f ps after ref (%+.3f ps at the pins), the filter's charge drifts %+.4f uV a cycle" \
        $search [expr {$delay * 1e12}] [dict get $figures fb_delay_ps] [expr {$drift * 1e6}]]

    # Step by the secant of the last two runs, or by Icp over the filter for the first
    if {[llength $tried] == 1} {
        set slope [expr {$icp / $capacitance}]
    } else {
        lassign [lindex $tried end-1] last_delay last_drift
        if {$delay == $last_delay || $drift == $last_drift} {
            error "spur: the secant has no slope between runs [expr {$search - 1}] and $search"
        }
        set slope [expr {($drift - $last_drift) / ($delay - $last_delay)}]
    }
    if {[llength $tried] == 2} {
        set gain_ratio [expr {$slope * $capacitance / $icp}]
        puts [format "spur: near lock the net charge moves %.4f fC a picosecond of delay, %.3f times Icp" \
            [expr {$slope * $capacitance * 1e3}] $gain_ratio]
    }
    set step [expr {-$drift / $slope}]
    if {$search > 2 && abs($step) < $delay_tolerance} {
        break
    }
    set delay [expr {$delay + $step}]
}
if {$search > $searches} {
    error "spur: the filter's charge still drifts after $searches runs (last step [format %.3f [expr {$step * 1e12}]] ps)"
}
puts [format "spur: lock held with fb %+.3f ps after ref, the next step would be %.4f ps" \
    [expr {$delay * 1e12}] [expr {$step * 1e12}]]

# Take the ripple's harmonics and their sidebands from the last run
set figures [spice::measured measure.spur [list spur $wave --vdd $vdd --stop $stop --start $start --cycles $cycles \
    --kvco $kvco --harmonics $harmonics]]
puts "spur: the figures below come from run 'spur_hold_$search' (transistor detector, pump, fold, bias and filter, with the ring's control amplifier on vctrl) and Kvco from run 'spur_ring_$walk'"
spice::figure band $band
spice::figure trim $trim
spice::figure vctrl_lock_v $vlock
spice::figure kvco_ghz_per_v [expr {$kvco / 1e9}]
spice::figure fref_mhz [expr {$fref / 1e6}]
spice::figure fb_delay_ps [expr {$delay * 1e12}]
spice::figure fb_delay_pins_ps [dict get $figures fb_delay_ps]
spice::figure charge_drift_uv [expr {$drift * 1e6}]
spice::figure vctrl_drift_removed_uv [dict get $figures drift_uv]
spice::figure lock_runs $search
spice::figure charge_gain_ratio $gain_ratio
for {set harmonic 1} {$harmonic <= $harmonics} {incr harmonic} {
    spice::figure ripple_${harmonic}_uv [dict get $figures ripple_${harmonic}_uv]
    spice::figure spur_${harmonic}_dbc [dict get $figures spur_${harmonic}_dbc]
}
spice::figure worst_harmonic [dict get $figures worst_harmonic]
puts [format "spur: bench done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
spice::figure ref_spur_dbc [dict get $figures ref_spur_dbc]
