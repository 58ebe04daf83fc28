# Closed-loop lock bench
source benches/lib/spice.tcl
source benches/lib/ring.tcl
source benches/lib/loop.tcl

set vdd $::env(SIGNOFF_VDD)
set folder $::env(SIGNOFF_DIR)
set ratio 12
set target [expr {$ratio * 250e6}]

# Run a measurement and return its figures, passing progress lines on
proc measured {arguments {module measure.waveform}} {
    set figures [dict create]
    foreach line [split [exec python3 -m $module {*}$arguments] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            puts $line
        }
    }
    return $figures
}

# Pick the band and preset for the target
lassign [loop::preset $target $vdd] band vstart curve
set points [loop::window $vdd]
puts [format "loop: band %d, preset %.4f V for %.2f GHz" $band $vstart [expr {$target / 1e9}]]
spice::figure band $band

# Report Kvco times Icp with the fold and with a fixed pump current
set kvco [loop::slopes $points $curve]
foreach source {fold fixed} {
    set currents [loop::pump_currents $vdd $source]
    set pump($source) $currents
    set products {}
    foreach volts $points gain $kvco current $currents {
        set product [expr {$gain * $current * 1e6}]
        lappend products $product
        puts [format "loop: %s, vctrl %.3f V, Kvco %.3f GHz/V, Icp %.2f uA, product %.3f GHz*uA/V" \
            $source $volts $gain [expr {$current * 1e6}] $product]
    }
    set least [tcl::mathfunc::min {*}$products]
    if {$least <= 0} {
        error "loop: Kvco times Icp is not positive across the window ($source)"
    }
    spice::figure kicp_spread_$source [expr {[tcl::mathfunc::max {*}$products] / $least}]
}

# Time the first divided edge on transistors (run 'transistor_start')
set request 1e-9
lassign [loop::first_edge $band $ratio $vstart $target] first measured
set predicted [loop::value_at $points $curve $vstart]
puts [format "loop: first divided edge %.4f ns after the request, divider clock %.4f GHz in the loop against %.4f GHz from the ring bench" \
    [expr {($first - $request) * 1e9}] $measured $predicted]

# Shift the ring's curve to the loop's own frequency, and move the preset to match
set shifted {}
foreach frequency $curve {
    lappend shifted [expr {$frequency + $measured - $predicted}]
}
set curve $shifted
set vstart [loop::interpolate $points $curve [expr {$target / 1e9}]]
set latency [expr {($first - $request) * $measured * 1e9}]
set first [expr {$request + $latency / ($target / 1e9) * 1e-9}]
puts [format "loop: preset moved to %.4f V, release latency %.3f clock cycles" $vstart $latency]
spice::figure vctrl_preset_v $vstart

# Settle on the fitted oscillator and divider (run 'settle')
set stop 400e-9
set wave [file join $folder settle.txt]
spice::run settle [loop::settle_deck $points $curve $ratio $latency $vstart $stop $wave]
set settle [measured [list lock $wave --vdd $vdd --stop $stop --cycles 20 --run settle]]
puts "loop: lock_error_ps, static_offset_ps and start_error_ps come from run 'settle' (fitted oscillator and divider, transistor detector, pump, fold, bias and filter)"
spice::figure lock_error_ps [dict get $settle lock_error_ps]
spice::figure static_offset_ps [dict get $settle static_offset_ps]
spice::figure start_error_ps [dict get $settle start_error_ps]

# Hold ten cycles on transistors, started in lock (run 'transistor_hold')
set offset 60e-12
set cycles 10
set period $loop::reference_period
set reference [format "0 {vdd} %.6e 20p 20p %.6e %.6e" [expr {$first - $offset}] [expr {$period / 2 - 20e-12}] $period]
set enable [expr {$first + 0.5e-9}]
set stop [expr {$first + ($cycles + 0.5) * $period}]
set wave [file join $folder hold.txt]
spice::run transistor_hold [loop::transistor_deck $band $ratio $vstart $stop $enable $reference $wave {}]
set hold [measured [list hold $wave --vdd $vdd --stop $stop --cycles $cycles --ratio $ratio --run transistor_hold]]
puts "loop: the figures below come from run 'transistor_hold' (transistors in every block, started $offset s from lock)"
foreach name {count_errors hold_first_error_ps hold_last_error_ps hold_vctrl_step_mv hold_first_drift_ps hold_last_drift_ps correction_right power_analog_mw} {
    spice::figure $name [dict get $hold $name]
}

# Compare the model with run transistor_hold, cycle by cycle, on this bench's own curve, pump currents, filter
# and the static offset that run settle ends on
spice::run_deck model_filter.sp ""
set passives [measured [list filter $folder] measure.blocks]
set filter [format "%g,%g,%g" [dict get $passives filter_r_ohm] [expr {[dict get $passives filter_c1_pf] * 1e-12}] \
    [expr {[dict get $passives filter_c2_pf] * 1e-12}]]
set offset 0
if {[dict exists $settle static_offset_ps]} {
    set offset [expr {[dict get $settle static_offset_ps] * 1e-12}]
} else {
    puts "loop: run settle printed no static offset, so the model takes none"
}
set agreement [measured [list $wave --vdd $vdd --stop $stop --band $band --ratio $ratio --vstart $vstart \
    --volts [join $points ,] --ghz [join $curve ,] --icp [join $pump(fold) ,] --filter $filter --offset=$offset] model.step]
puts "loop: step_mismatch_pct compares the model with run 'transistor_hold' from its first cycle with the pump on"
spice::figure step_mismatch_pct [dict get $agreement step_mismatch_pct]
