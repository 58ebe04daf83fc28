# Phase detector bench
source benches/lib/spice.tcl
source benches/lib/ring.tcl

set errors_ps {0 1 -1 2 -2 5 -5 10 -10 50 -50}
set small_ps 2
set large_ps 50

# Transient and measures of every phase error, as the deck's control block
proc control {errors_ps} {
    set half [expr {[spice::env SIGNOFF_VDD] / 2.0}]
    set body ".control\n"
    set index 0
    foreach error $errors_ps {
        set shift [expr {$error * 1e-12}]
        append body "alterparam shift=$shift\nreset\n"
        append body "tran 1p 9.5n 0 1p\n"
        append body "meas tran charge_$index integ i(Vhold) from=4.5n to=8.5n\n"
        append body "meas tran up_rise_$index when v(up)=$half rise=1 td=4.5n\n"
        append body "meas tran dn_rise_$index when v(dn)=$half rise=1 td=4.5n\n"
        append body "meas tran up_fall_$index when v(up)=$half fall=1 td=4.5n\n"
        append body "meas tran dn_fall_$index when v(dn)=$half fall=1 td=4.5n\n"
        append body "meas tran upb_fall_$index when v(upb)=$half fall=1 td=4.5n\n"
        append body "meas tran dnb_fall_$index when v(dnb)=$half fall=1 td=4.5n\n"
        incr index
    }
    append body ".endc\n"
    return $body
}

# Read every phase error's charge and edges
proc read_runs {log errors_ps} {
    set runs {}
    set index 0
    foreach error $errors_ps {
        set run [dict create error $error]
        foreach name {charge up_rise dn_rise up_fall dn_fall upb_fall dnb_fall} {
            dict set run $name [spice::value $log ${name}_$index]
        }
        lappend runs $run
        incr index
    }
    return $runs
}

proc run_at {runs error} {
    foreach run $runs {
        if {[dict get $run error] == $error} {
            return $run
        }
    }
    error "pfd: no run at $error ps"
}

# Width of the both-high pulse
proc overlap_ps {run} {
    set start [expr {max([dict get $run up_rise], [dict get $run dn_rise])}]
    set end [expr {min([dict get $run up_fall], [dict get $run dn_fall])}]
    return [expr {($end - $start) * 1e12}]
}

# Charge gain in fC per ps from a pair of opposite errors
proc gain {runs error} {
    set plus [dict get [run_at $runs $error] charge]
    set minus [dict get [run_at $runs [expr {-$error}]] charge]
    return [expr {($plus - $minus) * 1e15 / (2.0 * $error)}]
}

# Count runs whose first edge or charge sign disagrees with the error
proc ordering_errors {runs} {
    set count 0
    foreach run $runs {
        set error [dict get $run error]
        if {abs($error) < 5} {
            continue
        }
        set lead [expr {[dict get $run dn_rise] - [dict get $run up_rise]}]
        set charge [dict get $run charge]
        if {$lead * $error <= 0 || $charge * $error <= 0} {
            puts "pfd: wrong order at $error ps (dn after up by [format %.1f [expr {$lead * 1e12}]] ps)"
            incr count
        }
    }
    return $count
}

# Smallest error from which every charge has the right sign and at least half the linear size
proc dead_zone_ps {runs large_ps} {
    set slope [gain $runs $large_ps]
    set magnitudes {}
    foreach run $runs {
        lappend magnitudes [expr {abs([dict get $run error])}]
    }
    set magnitudes [lsort -real -unique $magnitudes]
    set dead 0
    foreach magnitude $magnitudes {
        if {$magnitude == 0} {
            continue
        }
        set good 1
        foreach sign {1 -1} {
            set error [expr {$sign * $magnitude}]
            set offset [dict get [run_at $runs 0] charge]
            set charge [expr {([dict get [run_at $runs $error] charge] - $offset) * 1e15}]
            if {$charge * $sign < 0.5 * $slope * $magnitude} {
                set good 0
            }
        }
        if {!$good} {
            set dead $magnitude
        }
    }
    return $dead
}

puts "pfd: [llength $errors_ps] phase errors at $::env(SIGNOFF_CORNER)"

# Start every run from the levels solved at 25 C where the initial point fails from an all-zero guess
# (ff_0p735v_m40c with the 116-fin sink, where gmin stepping stops on a singular matrix at the off preset gates)
if {[catch {spice::run_deck pfd.sp [control $errors_ps]} log]} {
    if {![string match "*Transient op failed*" $log]} {
        error $log
    }
    puts "pfd: no initial point, so every run starts again from the levels solved at 25 C"
    set log [spice::run_deck pfd.sp "[ring::levels pfd.sp {} pfd icp_ctl][control $errors_ps]"]
}
set runs [read_runs $log $errors_ps]

# Report the reset pulse and output alignment at zero error
set zero [run_at $runs 0]
spice::figure reset_pulse_ps [overlap_ps $zero]
spice::figure up_skew_ps [expr {([dict get $zero upb_fall] - [dict get $zero up_rise]) * 1e12}]
spice::figure dn_skew_ps [expr {([dict get $zero dnb_fall] - [dict get $zero dn_rise]) * 1e12}]
spice::figure zero_charge_fc [expr {[dict get $zero charge] * 1e15}]

# Report the gain near zero and the dead zone
set gain_small [gain $runs $small_ps]
set gain_large [gain $runs $large_ps]
puts [format "pfd: gain %.4f fC/ps at 2 ps, %.4f fC/ps at 50 ps" $gain_small $gain_large]
spice::figure gain_ratio_2ps [expr {$gain_small / $gain_large}]
spice::figure dead_zone_ps [dead_zone_ps $runs $large_ps]

# Fail on a swapped edge
set wrong [ordering_errors $runs]
spice::figure order_errors $wrong
if {$wrong > 0} {
    puts stderr "pfd: $wrong runs with up and dn in the wrong order"
    exit 1
}
