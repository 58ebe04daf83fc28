# Bias block under threshold mismatch
source benches/lib/spice.tcl
source benches/lib/mismatch.tcl

set seeds 20
set sigma 0.010
set currents {pump ring}

# Check the offsets and copy the bias once for each seed
mismatch::check biasmc_check
mismatch::read_cells [spice::env SIGNOFF_NETLIST]
mismatch::clear
for {set seed 1} {$seed <= $seeds} {incr seed} {
    expr {srand($seed)}
    mismatch::spread vq_bias seed$seed $sigma
}
set offsets [dict get [mismatch::counts] vq_bias]
if {$offsets == 0} {
    error "biasmc: no transistor of vq_bias received an offset"
}
puts "biasmc: $seeds seeds, $offsets offsets of $sigma V sigma at $::env(SIGNOFF_CORNER)"

# Solve every seed and the nominal bias in one operating point
set log [spice::run_deck biasmc.sp [mismatch::text]]

# Read one case's outputs
proc outputs {log case} {
    set values [dict create]
    foreach name {pump_ua ring_ua vref_mv vlo_mv vhi_mv} {
        dict set values $name [spice::value $log ${name}_$case]
    }
    return $values
}

# Compare every seed with the nominal bias
set nominal [outputs $log 0]
foreach name $currents {
    if {[dict get $nominal ${name}_ua] <= 0} {
        error "biasmc: the nominal bias sources no $name current"
    }
}
puts [format "biasmc: nominal %.2f / %.2f uA, ladder %.1f / %.1f / %.1f mV" \
    {*}[dict values $nominal]]
set worst_current 0.0
set worst_vref 0.0
set worst_window 0.0
set worst_seed 0
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set values [outputs $log $seed]
    set line [format "biasmc: seed %2d," $seed]
    set seed_worst 0.0
    foreach name $currents {
        set error [expr {100.0 * ([dict get $values ${name}_ua] / [dict get $nominal ${name}_ua] - 1.0)}]
        append line [format " %s %+.1f %%" $name $error]
        set seed_worst [expr {max($seed_worst, abs($error))}]
    }
    set vref [expr {100.0 * ([dict get $values vref_mv] / [dict get $nominal vref_mv] - 1.0)}]
    set window [expr {max(abs([dict get $values vlo_mv] - [dict get $nominal vlo_mv]),
                          abs([dict get $values vhi_mv] - [dict get $nominal vhi_mv]))}]
    append line [format ", vref %+.2f %%, vlo and vhi within %.2f mV" $vref $window]
    puts $line
    if {$seed_worst > $worst_current} {
        set worst_current $seed_worst
        set worst_seed $seed
    }
    set worst_vref [expr {max($worst_vref, abs($vref))}]
    set worst_window [expr {max($worst_window, $window)}]
}

# Report the figures
spice::figure worst_current_err_pct $worst_current
spice::figure worst_current_seed $worst_seed
spice::figure worst_vref_err_pct $worst_vref
spice::figure worst_window_err_mv $worst_window
