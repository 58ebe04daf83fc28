# Bias block bench

source benches/lib/spice.tcl

set vdd [spice::env SIGNOFF_VDD]

# Run the operating points
puts "bias: operating point, compliance and en low"
set log [spice::run_deck bias_op.sp ""]
set pump [spice::value $log pump_ua]
set ring [spice::value $log ring_ua]
set vlo [expr {[spice::value $log vlo_v] * 1000.0}]
set vref [expr {[spice::value $log vref_v] * 1000.0}]
set vhi [expr {[spice::value $log vhi_v] * 1000.0}]
set power [spice::value $log power_uw]
set off [spice::value $log off_na]
puts [format "bias: outputs %.2f / %.2f uA, ladder %.1f / %.1f / %.1f mV" \
    $pump $ring $vlo $vref $vhi]

# Report compliance from 0.25 V to 0.45 V at the outputs
set worst 0.0
foreach name {pump ring} nominal [list $pump $ring] {
    set low [spice::value $log ${name}_low_ua]
    set high [spice::value $log ${name}_high_ua]
    set spread [expr {100.0 * ($low - $high) / $nominal}]
    puts [format "bias: %s output %.2f uA at 0.25 V, %.2f uA at 0.45 V (%.1f %%)" \
        $name $low $high $spread]
    set worst [expr {max($worst, abs($spread))}]
}
puts [format "bias: worst compliance spread %.1f %% of the loaded current" $worst]
puts [format "bias: en low leaves %.2f nA in all outputs" $off]

# Run the fast ramp
puts "bias: start-up from a 10 ns supply ramp"
set fast [spice::run_deck bias_fast.sp ""]

# Run the slow ramp
puts "bias: start-up from a 100 us supply ramp"
set slow [spice::run_deck bias_slow.sp ""]

# Run the enable step. With ff_0p735v_m40c and high passives the 100 ps step stops
# with "timestep too small" on the driver at the edge, where a 20 ps step runs
# through, so a run that stops is run once more at 20 ps.
puts "bias: start-up from en rising at 1 us"
if {[catch {spice::run_deck bias_enable.sp ".control\nset bias_step = 100p\n.endc\n"} late]} {
    if {![string match "*Timestep too small*" $late]} {
        error $late
    }
    puts "bias: bias_enable stopped with its step too small at 100 ps, running it again at 20 ps"
    set late [spice::run_deck bias_enable.sp ".control\nset bias_step = 20p\n.endc\n" bias_enable_20p]
}

# Run the preset
puts "bias: loop filter preset from 0.50 V onto vlo"
set preset [spice::run_deck bias_preset.sp "" bias_preset vq_lpf]
set settle [spice::value $preset preset_ns_value]
set rise [spice::value $preset vlo_rise_mv]
puts [format "bias: preset settles within 5 mV of vlo %.0f ns after the gate opens, vlo rises %.1f mV at first" \
    [expr {$settle - 1.0}] $rise]

# Compare every start with the operating point
set startup 1
foreach start {fast slow late} log [list $fast $slow $late] {
    set line "bias: $start start"
    foreach name {pump ring} nominal [list $pump $ring] {
        set final [spice::value $log ${start}_${name}_ua]
        set error [expr {100.0 * abs($final - $nominal) / $nominal}]
        append line [format ", %s %.2f uA" $name $final]
        if {$error > 2.0} {
            set startup 0
        }
    }
    puts $line
}

# Report the figures
spice::figure iref_pump_ua $pump
spice::figure iref_ring_ua $ring
spice::figure vlo_mv $vlo
spice::figure vref_mv $vref
spice::figure vhi_mv $vhi
spice::figure vlo_err_mv [expr {abs($vlo - 200.0)}]
spice::figure vhi_err_mv [expr {abs($vhi - ($vdd * 1000.0 - 200.0))}]
spice::figure bias_power_uw $power
spice::figure startup_ok $startup
