# Closed-loop lock bench
source benches/lib/spice.tcl
source benches/lib/ring.tcl
source benches/lib/loop.tcl
source benches/lib/logic.tcl

set vdd [spice::env SIGNOFF_VDD]
set folder [spice::env SIGNOFF_DIR]
set ratio 12
set target [expr {$ratio * 250e6}]
set started [clock milliseconds]

# Read the window from the bias
lassign [loop::references] vlo vref vhi
set points [list $vlo $vref $vhi]
puts [format "loop: vlo %.4f V, vref %.4f V, vhi %.4f V" $vlo $vref $vhi]

# Choose the band and walk its curve
lassign [loop::band_curve $target $points] band curve
set vstart [loop::interpolate $points $curve [expr {$target / 1e9}]]
puts [format "loop: band %d, preset %.4f V for %.2f GHz" $band $vstart [expr {$target / 1e9}]]
spice::figure band $band

# Trim the pump current from the counts at vlo and vhi
lassign [loop::trim_code [lindex $curve 0] [lindex $curve end] $ratio] spread trim
puts "loop: count spread $spread over the window, trim code $trim on t0 t1 t2 in every run"
spice::figure trim $trim
spice::figure count_spread $spread

# Report Kvco times Icp over the window at the trim code
set kvco [loop::slopes $points $curve]
set untrimmed [loop::pump_currents $vdd fold $points 3]
set trimmed [expr {$trim == 3 ? $untrimmed : [loop::pump_currents $vdd fold $points $trim]}]
set products {}
foreach volts $points gain $kvco current $trimmed {
    set product [expr {$gain * $current * 1e6}]
    lappend products $product
    puts [format "loop: vctrl %.3f V, Kvco %.3f GHz/V, Icp %.2f uA, product %.3f GHz*uA/V" \
        $volts $gain [expr {$current * 1e6}] $product]
}
set least [tcl::mathfunc::min {*}$products]
if {$least <= 0} {
    error "loop: Kvco times Icp is not positive across the window"
}
spice::figure kicp_spread [expr {[tcl::mathfunc::max {*}$products] / $least}]

# Hold on transistors from the divider's release (run 'transistor_hold'). The
# first reference edge is placed offset ahead of the predicted first divided
# edge, and the pump is enabled after both. When the whole loop's operating
# point fails, the run starts from the levels of run hold_levels instead.
set offset 60e-12
set cycles 3
set period $loop::reference_period
set held $vstart
set expected [expr {[loop::value_at $points $curve $held] * 1e9}]
set wave [file join $folder hold.txt]
set request 1e-9
set guess [expr {$request + ($ratio + $loop::release_cycles) / $expected}]
set reference [format "0 {vdd} %.6e 20p 20p %.6e %.6e" [expr {$guess - $offset}] [expr {$period / 2 - 20e-12}] $period]
set enable [expr {$guess + 0.5e-9}]
set stop [expr {$guess + $cycles * $period + 0.5e-9}]
set deck [loop::transistor_deck $band $ratio $held $stop $enable $reference $wave {} $trim]
set handover 0
if {[catch {loop::run_stepped transistor_hold $deck} message]} {
    if {![string match "*Transient op failed*" $message]} {
        error $message
    }
    puts "loop: transistor_hold found no operating point, so it starts from the levels of run hold_levels (buffers and divider as stand-ins)"
    set levels [loop::start_levels [loop::transistor_deck $band $ratio $held $stop $enable $reference $wave {vq_cml2cmos vq_divchain} $trim]]
    loop::run_stepped transistor_hold [loop::handover $deck $levels]
    set handover 1
}
spice::figure hold_handover $handover

# Time the first divided edge and the loop's own clock before the pump starts
lassign [loop::divided_start $wave $stop $enable $request] first measured
set predicted [expr {$expected / 1e9}]
set latency [expr {($first - $request) * $measured * 1e9}]
puts [format "loop: first divided edge %.4f ns after the request (%.3f clock cycles), %.1f ps after the reference edge; divider clock %.4f GHz in the loop against %.4f GHz from the walk" \
    [expr {($first - $request) * 1e9}] $latency [expr {($first - $guess + $offset) * 1e12}] $measured $predicted]
if {$first > $enable - 0.1e-9} {
    error "loop: the first divided edge came less than 0.1 ns before the pump was enabled, so the hold did not start in lock"
}

# Report the hold
set hold [spice::measured measure.waveform [list hold $wave --vdd $vdd --stop $stop --cycles $cycles --ratio $ratio --release $request --run transistor_hold]]
puts "loop: the figures below come from run 'transistor_hold' (transistors in every block, pump on from the first pair of edges)"
foreach name {count_errors divided_periods hold_first_error_ps hold_last_error_ps hold_vctrl_step_mv hold_first_drift_ps hold_last_drift_ps correction_right power_analog_mw} {
    spice::figure $name [dict get $hold $name]
}

# Shift the walked curve to the loop's own frequency, and move the preset to match
set shifted {}
foreach frequency $curve {
    lappend shifted [expr {$frequency + $measured - $predicted}]
}
set curve $shifted
set vstart [loop::interpolate $points $curve [expr {$target / 1e9}]]
puts [format "loop: preset moved to %.4f V for run settle" $vstart]
spice::figure vctrl_preset_v $vstart

# Settle on the fitted oscillator and divider (run 'settle'). The divider is
# released so that its first edge comes offset after the third reference edge,
# as in the hold, and the pump is enabled 0.5 ns later. Released on a reference
# edge as the sequencer does, the loop starts near 600 ps off and needs 300 ns.
set settle_stop 240e-9
set settle_first [expr {0.5e-9 + 2 * $period + $offset}]
set release [expr {$settle_first - $latency / ($target / 1e9) * 1e-9}]
set settle_wave [file join $folder settle.txt]
set deck [loop::settle_deck [loop::halves $points] [loop::halves $curve] $ratio $latency $vstart $settle_stop \
    $settle_wave $trim $release [expr {$settle_first + 0.5e-9}]]
if {[catch {spice::run_deck loop_settle.sp $deck settle} message]} {
    if {![string match "*Transient op failed*" $message]} {
        error $message
    }
    puts "loop: settle found no operating point with the detector's outputs forced, so it runs with them as nodesets"
    spice::run_deck loop_settle.sp [loop::detector_free $deck] settle
}
set settle [spice::measured measure.waveform [list lock $settle_wave --vdd $vdd --stop $settle_stop --cycles 20 --run settle]]
puts "loop: lock_error_ps, static_offset_ps and start_error_ps come from run 'settle' (fitted oscillator and divider, transistor detector, pump, fold, bias and filter)"
spice::figure static_offset_ps [dict get $settle static_offset_ps]
spice::figure start_error_ps [dict get $settle start_error_ps]

# Compare the model with run transistor_hold, cycle by cycle, on the shifted curve from the hold's own preset,
# with the untrimmed pump currents, the filter and the static offset that run settle ends on
spice::run_deck model_filter.sp ""
set passives [spice::measured measure.blocks [list filter $folder]]
set filter [format "%g,%g,%g" [dict get $passives filter_r_ohm] [expr {[dict get $passives filter_c1_pf] * 1e-12}] \
    [expr {[dict get $passives filter_c2_pf] * 1e-12}]]
set static [expr {[dict get $settle static_offset_ps] * 1e-12}]
set agreement [spice::measured model.step [list $wave --vdd $vdd --stop $stop --band $band --ratio $ratio --trim $trim --vstart $held \
    --volts [join $points ,] --ghz [join $curve ,] --icp [join $untrimmed ,] --filter $filter --offset=$static]]
puts "loop: step_mismatch_pct compares the model with run 'transistor_hold' from its first cycle with the pump on"
spice::figure step_mismatch_pct [dict get $agreement step_mismatch_pct]

# Add the logic's power to the analog power of run transistor_hold
set logic [logic::power_mw [file join $folder logic]]
puts "loop: power_mw is power_analog_mw of run 'transistor_hold' plus the logic synthesised on the typical Liberty at $logic::activity toggles a net a cycle"
spice::figure power_logic_mw $logic
spice::figure power_mw [expr {[dict get $hold power_analog_mw] + $logic}]

# Report lock only with every divided period at N and the correction's sign right
set wrong [dict get $hold count_errors]
set periods [dict get $hold divided_periods]
set right [dict get $hold correction_right]
puts [format "loop: bench done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
if {$wrong != 0 || $periods < $cycles || $right != 1} {
    error "loop: run transistor_hold counts $wrong of $periods divided periods off N = $ratio and corrects with the [expr {$right == 1 ? {right} : {wrong}}] sign, so no lock error is reported"
}
spice::figure lock_error_ps [dict get $settle lock_error_ps]
