# Loop gain at the lock point
source benches/lib/spice.tcl
source benches/lib/ring.tcl
source benches/lib/loop.tcl
source benches/lib/gain.tcl

set vdd [spice::env SIGNOFF_VDD]
set folder [spice::env SIGNOFF_DIR]
set corner [spice::env SIGNOFF_CORNER]
set ratio 12
set target [expr {$ratio * 250e6}]
set goal [expr {$target / 1e9}]
set started [clock milliseconds]

# Band nearest 3 GHz at vref at each corner, as the search picks it; the walk
# checks the choice and moves to a neighbour that lies nearer
set guesses {tt_0p70v_25c 15 ss_0p665v_125c 19 ff_0p735v_m40c 11}
set spread 0.04

# Read the window from the bias
lassign [loop::references] vlo vref vhi
puts [format "loopgain: vlo %.4f V, vref %.4f V, vhi %.4f V at %s" $vlo $vref $vhi $corner]

# Fit the filter from its impedance
spice::run_deck model_filter.sp ""
set filter [spice::measured measure.blocks [list filter $folder]]
foreach name {filter_r_ohm filter_c1_pf filter_c2_pf} {
    if {![dict exists $filter $name]} {
        error "loopgain: the filter fit gave no $name"
    }
}
set resistance [dict get $filter filter_r_ohm]
set c1 [expr {[dict get $filter filter_c1_pf] * 1e-12}]
set c2 [expr {[dict get $filter filter_c2_pf] * 1e-12}]
puts [format "loopgain: filter R %.4g kOhm, C1 %.4g pF, C2 %.4g pF" [expr {$resistance / 1e3}] \
    [expr {$c1 * 1e12}] [expr {$c2 * 1e12}]]

# Walk the band at two points around vref in one transient (run
# 'loopgain_ring_N'), from 1.5 ps at the fast process as in the ring bench,
# because at 2 ps the walk stops with its step too small at ff_0p735v_m40c.
# The gain walk keeps ring::steps.
if {![dict exists $guesses $corner]} {
    error "loopgain: no starting band for corner $corner"
}
set steps $ring::steps
if {[spice::env SIGNOFF_PROCESS] eq "ff"} {
    set ring::steps {1.5p 1p}
}
set point [gain::lock_point loopgain [dict get $guesses $corner] $goal $vref $spread $vlo $vhi]
set ring::steps $steps
dict with point {}

# Take the trim code by the logic's rule from the line's ends at vlo and vhi
set low_ghz [expr {$goal + $kvco * ($vlo - $vlock) / 1e9}]
set high_ghz [expr {$goal + $kvco * ($vhi - $vlock) / 1e9}]
lassign [loop::trim_code $low_ghz $high_ghz $ratio] count_spread trim
puts [format "loopgain: count spread %d over the window, trim code %d" $count_spread $trim]

# Measure the detector-pump gain at the lock voltage (run 'loopgain_gain')
set detector [gain::detector $vdd $vlock $trim 0 loopgain_gain]
set icp [expr {[dict get $detector icp_ua] * 1e-6}]
set ratio_measured [dict get $detector gain_ratio]

# Ask the model for the loop at that point
set point [spice::measured model.lockpoint [list --icp $icp --gain-ratio $ratio_measured --kvco $kvco \
    --ratio $ratio --r $resistance --c1 $c1 --c2 $c2]]
foreach name {bandwidth_mhz pm_deg} {
    if {![dict exists $point $name]} {
        error "loopgain: the model gave no $name"
    }
}
set pump_run [expr {$trim == 3 ? "pump_fold" : "pump_fold_k$trim"}]
puts "loopgain: the figures below come from runs 'loopgain_ring_$walk' (Kvco), '$pump_run' (Icp), 'loopgain_gain' (gain) and 'model_filter' (filter), and the model's linear loop"
spice::figure band $band
spice::figure trim $trim
spice::figure vctrl_lock_v $vlock
spice::figure kvco_ghz_per_v [expr {$kvco / 1e9}]
spice::figure icp_ua [expr {$icp * 1e6}]
spice::figure filter_r_kohm [expr {$resistance / 1e3}]
spice::figure lock_delay_ps [dict get $detector lock_delay_ps]
spice::figure slope_fc_per_ps [dict get $detector slope_fc_per_ps]
spice::figure gain_ratio $ratio_measured
spice::figure bandwidth_mhz [dict get $point bandwidth_mhz]
puts [format "loopgain: bench done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
spice::figure pm_deg [dict get $point pm_deg]
