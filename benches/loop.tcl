# Closed-loop lock bench
source benches/lib/spice.tcl
source benches/lib/ring.tcl
source benches/lib/loop.tcl
source benches/lib/model.tcl
source benches/lib/gain.tcl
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

# Choose the band and walk its curve. Walks at the fast process start at 1.5
# ps, as in the ring bench, because at 2 ps they stop with their step too
# small at ff_0p735v_m40c.
set walk_steps [expr {[spice::env SIGNOFF_PROCESS] eq "ff" ? {1.5p 1p} : {}}]
lassign [loop::band_curve $target $points $walk_steps] band curve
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

# Hold on transistors from the divider's release (run 'transistor_hold'). Ref
# edge 0 is placed step ahead of the predicted first divided edge, and the pump
# is enabled after both. The reference starts one period earlier, because fb
# lifts as the divider settles into its reset and leaves the detector in DN,
# and a late fb edge 0 would then start a new DN pulse instead of ending UP.
# When the whole loop's operating point fails, it is solved again with the
# analog core's levels of run hold_levels as nodesets, and where that fails
# too, the run starts from those levels. The buffers whose outputs no figure reads run as
# input copies (loop::buffers), and run buffer_power gives their power.
set step 150e-12
set cycles 10
set period $loop::reference_period
set held $vstart
set expected [expr {[loop::value_at $points $curve $held] * 1e9}]
set wave [file join $folder hold.txt]
set request 1e-9
set guess [expr {$request + ($ratio + $loop::release_cycles) / $expected}]
set reference [format "0 {vdd} %.6e 20p 20p %.6e %.6e" [expr {$guess - $step - $period}] [expr {$period / 2 - 20e-12}] $period]
set enable [expr {$guess + 0.5e-9}]
set stop [expr {$guess - $step + $cycles * $period + 0.5e-9}]
set deck [loop::transistor_deck $band $ratio $held $stop $enable $reference $wave {} $trim]
set first_step [loop::walked_step]
if {$first_step ne [lindex $ring::steps 0]} {
    puts "loop: the band walk ran at a $first_step maximum step, so transistor_hold and buffer_power start there"
}
set stand_in [loop::transistor_deck $band $ratio $held $stop $enable $reference $wave {vq_cml2cmos vq_divchain} $trim]
set path [loop::run_solved transistor_hold $deck $first_step $stand_in hold_levels core]
spice::figure hold_nodesets [expr {$path ne "solved"}]
spice::figure hold_handover [expr {$path eq "started"}]

# Time the first divided edge and the loop's own clock before the pump starts
lassign [loop::divided_start $wave $stop $enable $request] first measured
set predicted [expr {$expected / 1e9}]
set latency [expr {($first - $request) * $measured * 1e9}]
puts [format "loop: first divided edge %.4f ns after the request (%.3f clock cycles), %.1f ps after the reference edge; divider clock %.4f GHz in the loop against %.4f GHz from the walk" \
    [expr {($first - $request) * 1e9}] $latency [expr {($first - $guess + $step) * 1e12}] $measured $predicted]
if {$first > $enable - 0.1e-9} {
    error "loop: the first divided edge came less than 0.1 ns before the pump was enabled, so the hold did not start in lock"
}

# Report the hold
set hold [spice::measured measure.waveform [list hold $wave --vdd $vdd --stop $stop --cycles $cycles --ratio $ratio --release $request --run transistor_hold]]
puts "loop: the figures below come from run 'transistor_hold' (transistors in every block, pump on from the first pair of edges)"
foreach name {count_errors divided_periods hold_first_error_ps hold_last_error_ps hold_vctrl_step_mv hold_first_drift_ps hold_last_drift_ps correction_right} {
    spice::figure $name [dict get $hold $name]
}
puts "loop: run transistor_hold held [dict get $hold hold_cycles] reference cycles on transistors from a [format %.0f [expr {$step * 1e12}]] ps step, fb late"
spice::figure hold_cycles [dict get $hold hold_cycles]

# Take the power of the buffers that the hold keeps as input copies from the
# whole loop with them whole (run 'buffer_power')
set buffers [loop::buffer_power $band $ratio $held $measured $first_step $trim]
set core [dict get $hold power_supply_mw]
puts [format "loop: run transistor_hold draws %.4f mW without the metered buffers, which draw %.4f mW whole in run buffer_power" $core $buffers]
spice::figure power_core_mw $core
spice::figure power_buffers_mw $buffers
spice::figure power_analog_mw [expr {$core + $buffers}]

# Shift the walked curve to the loop's own frequency
set shifted {}
foreach frequency $curve {
    lappend shifted [expr {$frequency + $measured - $predicted}]
}
set curve $shifted
spice::figure vctrl_preset_v $vref

# Measure the detector-pump gain over Icp near lock at the hold's control voltage (run 'loop_gain')
set detector [gain::detector $vdd $held $trim 0 loop_gain]
set gain_ratio [dict get $detector gain_ratio]
puts [format "loop: the model takes a detector-pump gain of %.4f times Icp from run 'loop_gain'" $gain_ratio]
spice::figure gain_ratio $gain_ratio

# Measure the filter, and model the cold start from vref on the shifted curve
spice::run_deck model_filter.sp ""
set passives [spice::measured measure.blocks [list filter $folder]]
set filter [format "%g,%g,%g" [dict get $passives filter_r_ohm] [expr {[dict get $passives filter_c1_pf] * 1e-12}] \
    [expr {[dict get $passives filter_c2_pf] * 1e-12}]]
set start [spice::measured model.sequence [list --vdd $vdd --band $band --ratio $ratio --trim $trim --vref $vref \
    --volts [join $points ,] --ghz [join $curve ,] --icp [join $untrimmed ,] --filter $filter --gain-ratio $gain_ratio]]
set modelled [dict get $start cold_lock_us]
set quiet [dict get $start cold_settled_us]
spice::figure cold_lock_us $modelled

# Settle on the fitted oscillator and divider from the sequencer's preset
# (run 'settle'): vctrl and the filter at vref, the divider released on ref
# edge 0, and the pump enabled on edge e + 2, e predicted from the fitted
# divider at vref. The run lasts until the model's cold start stays within
# 5 ps, with a quarter to spare, and then the 20 cycles that lock_error reads.
# The model's time to 20 ps alone left run settle at ss on the filter zero's
# slow tail (18.4 ps in its last 20 cycles, falling to 7.5 ps).
set at_vref [loop::value_at $points $curve $vref]
lassign [loop::settle_times $latency $at_vref] release predicted_first sampled pump_on
set acquire [expr {$loop::settle_first_edge}]
set settle_cycles [expr {int(ceil(1.25 * $quiet * 1e-6 / $period)) + 20}]
set settle_stop [expr {$acquire + $settle_cycles * $period + $period / 2}]
puts [format "loop: run settle releases the divider at %.3f ns, expects its first divided edge at %.3f ns (e = ref edge %d), enables the pump at %.3f ns and stops at %.1f ns" \
    [expr {$release * 1e9}] [expr {$predicted_first * 1e9}] $sampled [expr {$pump_on * 1e9}] [expr {$settle_stop * 1e9}]]
set settle_wave [file join $folder settle.txt]
set deck [loop::settle_deck [loop::halves $points] [loop::halves $curve] $ratio $latency $vref $settle_stop \
    $settle_wave $trim $release $pump_on]

# Start run settle at 3 ps at the typical and fast processes, where 4 ps stops
# in its first reference cycles (at 13 ns at tt_0p70v_25c, 0.56 ns at
# ff_0p735v_m40c) and the run is repeated at 3 ps
set settle_first [expr {[spice::env SIGNOFF_PROCESS] eq "ss" ? "4p" : "3p"}]
set settle_step [loop::run_settle $deck $settle_first]
set divided [loop::check_first_edge $settle_wave $settle_stop $sampled]
puts [format "loop: run settle ran at a %s maximum step, its first divided edge at %.3f ns, %.1f ps from the prediction" $settle_step [expr {$divided * 1e9}] \
    [expr {($divided - $predicted_first) * 1e12}]]
set settle [spice::measured measure.waveform [list lock $settle_wave --vdd $vdd --stop $settle_stop --cycles 20 --run settle \
    --start $acquire --tolerance 20e-12]]
puts "loop: lock_error_ps, static_offset_ps, start_error_ps and settle_us come from run 'settle' (fitted oscillator and divider, transistor detector, pump, fold, bias and filter)"
spice::figure static_offset_ps [dict get $settle static_offset_ps]
spice::figure start_error_ps [dict get $settle start_error_ps]
if {[dict exists $settle settle_us]} {
    puts [format "loop: run settle stays within 20 ps from %.3f us after ACQUIRE, the model from %.3f us" [dict get $settle settle_us] $modelled]
    spice::figure settle_us [dict get $settle settle_us]
}

# Compare the model with run transistor_hold, cycle by cycle, on the shifted curve from the hold's own preset,
# with the untrimmed pump currents, the filter and the static offset that run settle ends on
set static [expr {[dict get $settle static_offset_ps] * 1e-12}]
set agreement [spice::measured model.step [list $wave --vdd $vdd --stop $stop --band $band --ratio $ratio --trim $trim --vstart $held \
    --volts [join $points ,] --ghz [join $curve ,] --icp [join $untrimmed ,] --filter $filter --gain-ratio $gain_ratio --release $request --offset=$static]]
puts "loop: step_mismatch_pct compares the model with run 'transistor_hold' over its $cycles cycles from the first with the pump on"
spice::figure step_mismatch_pct [dict get $agreement step_mismatch_pct]

# Add the logic's power to the analog power of run transistor_hold
set logic [logic::power_mw [file join $folder logic]]
puts "loop: power_mw is power_core_mw of run 'transistor_hold' and power_buffers_mw of run 'buffer_power', plus the logic synthesised on the typical Liberty at $logic::activity toggles a net a cycle"
spice::figure power_logic_mw $logic
spice::figure power_mw [expr {$core + $buffers + $logic}]

# Report lock only with every divided period at N and the correction's sign right
set wrong [dict get $hold count_errors]
set periods [dict get $hold divided_periods]
set right [dict get $hold correction_right]
puts [format "loop: bench done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
if {$wrong != 0 || $periods < $cycles || [dict get $hold hold_cycles] < $cycles || $right != 1} {
    error "loop: run transistor_hold counts $wrong of $periods divided periods off N = $ratio and corrects with the [expr {$right == 1 ? {right} : {wrong}}] sign, so no lock error is reported"
}
spice::figure lock_error_ps [dict get $settle lock_error_ps]
