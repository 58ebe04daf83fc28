# Band coverage of the ring
source benches/lib/spice.tcl
source benches/lib/loop.tcl
source benches/lib/ring.tcl

set bottom 2.0
set top 3.75
set probe_bands {12 20}
set repair_limit 2

# Band at which a curve f = f1 (band / band1) ^ exponent, fitted through two
# probed bands, reaches a frequency
proc reach {band1 frequency1 band2 frequency2 target} {
    set exponent [expr {log($frequency2 / $frequency1) / log(double($band2) / $band1)}]
    return [expr {$band1 * pow($target / $frequency1, 1.0 / $exponent)}]
}

# Bands from the highest that reaches down to the bottom of the range at the
# window's low end to the lowest that reaches the top at its high end, from
# the probed frequencies. The walk checks the prediction.
proc predict {probed} {
    global bottom top low_volts high_volts probe_bands
    lassign $probe_bands first second
    set ends {}
    foreach volts [list $low_volts $high_volts] target [list $bottom $top] {
        lappend ends [reach $first [dict get $probed [list $first $volts]] \
            $second [dict get $probed [list $second $volts]] $target]
    }
    lassign $ends lowest highest
    set lowest [expr {int(floor($lowest + 1e-9))}]
    set highest [expr {int(ceil($highest - 1e-9))}]
    return [list [expr {max(1, min(31, $lowest))}] [expr {max(1, min(31, $highest))}]]
}

# Points that the rows need: every covering band at both window ends, the band
# below at the low end and the band above at the high end. The control steps
# once, from the low end going up the bands to the high end coming down.
proc plan {lowest highest} {
    global low_volts high_volts
    set points {}
    for {set band [expr {max(1, $lowest - 1)}]} {$band <= $highest} {incr band} {
        lappend points [list $band $low_volts]
    }
    for {set band [expr {min(31, $highest + 1)}]} {$band >= $lowest} {incr band -1} {
        lappend points [list $band $high_volts]
    }
    return $points
}

# Highest band whose low end is at or below the bottom, and lowest band whose
# high end is at or above the top, among those measured
proc covering {measured} {
    global low_volts high_volts bottom top
    set lowest {}
    set highest {}
    foreach key [lsort -dictionary [dict keys $measured]] {
        lassign $key band volts
        set frequency [dict get $measured $key]
        if {$volts == $low_volts && $frequency <= $bottom && ($lowest eq {} || $band > $lowest)} {
            set lowest $band
        }
        if {$volts == $high_volts && $frequency >= $top && ($highest eq {} || $band < $highest)} {
            set highest $band
        }
    }
    return [list $lowest $highest]
}

# Points of a plan not measured yet
proc missing {measured points} {
    set left {}
    foreach point $points {
        if {![dict exists $measured $point]} {
            lappend left $point
        }
    }
    return $left
}

proc record {name points unit} {
    global measured
    foreach point $points result [ring::cover $name $points $unit] {
        dict set measured $point [lindex $result 0]
    }
}

# Start fast-process runs at a 1.5 ps step: at 2 ps the walk stops with its
# step too small at ff_0p735v_m40c, with the buffers whole or as input copies
if {[spice::env SIGNOFF_PROCESS] eq "ff"} {
    set ring::steps {1.5p 1p}
}

# Take the window from the bias at the corner, rounded inward to the millivolt
lassign [loop::references] vlo vref vhi
set low_volts [format %.3f [expr {ceil($vlo * 1000.0 - 0.01) / 1000.0}]]
set high_volts [format %.3f [expr {floor($vhi * 1000.0 + 0.01) / 1000.0}]]
puts [format "ring: bias window vlo %.4f V, vhi %.4f V" $vlo $vhi]
puts "ring: corner $::env(SIGNOFF_CORNER) at $::env(SIGNOFF_TEMP) C, window $low_volts to $high_volts V"
set started [clock seconds]
set measured [dict create]

# Probe two bands at both window ends on the bias and ring alone
set points {}
foreach band $probe_bands {
    lappend points [list $band $low_volts]
}
foreach band [lreverse $probe_bands] {
    lappend points [list $band $high_volts]
}
set probed [dict create]
foreach point $points result [ring::probe ring_probe $points] {
    dict set probed $point [lindex $result 0]
}

# Walk the predicted bands, then any the walk shows to be missing. Frequency
# per band code falls slowly with the code, so the dwells are sized from the
# fitted curve two bands above the highest predicted.
lassign [predict $probed] lowest highest
puts "ring: bands $lowest to $highest predicted to cover $bottom to $top GHz"
lassign $probe_bands first second
set unit {}
foreach volts [list $low_volts $high_volts] {
    set slowest [expr {min(31, $highest + 2)}]
    set frequency1 [dict get $probed [list $first $volts]]
    set exponent [expr {log([dict get $probed [list $second $volts]] / $frequency1) / log(double($second) / $first)}]
    lappend unit [list $volts [expr {0.95 * $frequency1 * pow(double($slowest) / $first, $exponent) / $slowest}]]
}
set points [missing $measured [plan $lowest $highest]]
record ring_walk $points $unit
for {set repair 1} {1} {incr repair} {
    lassign [covering $measured] found_low found_high
    if {$found_low eq {} || $found_high eq {}} {
        error "ring: no measured band reaches $bottom GHz at $low_volts V or $top GHz at $high_volts V"
    }
    set points [missing $measured [plan $found_low $found_high]]
    if {[llength $points] == 0} {
        break
    }
    if {$repair > $repair_limit} {
        error "ring: the covering bands still move after $repair_limit further walks"
    }
    puts "ring: bands $found_low to $found_high cover the range; walking [llength $points] more points"
    record ring_walk_$repair $points $unit
}
set lowest $found_low
set highest $found_high
puts "ring: bands $lowest to $highest cover $bottom to $top GHz"

# Tuning of each covering band and the overlap of each adjacent pair, as a
# share of the narrower band's width
set overlap_least {}
set span [expr {$high_volts - $low_volts}]
for {set band $lowest} {$band <= $highest} {incr band} {
    set low [dict get $measured [list $band $low_volts]]
    set high [dict get $measured [list $band $high_volts]]
    if {$high <= $low} {
        error "ring: band $band falls from $low to $high GHz across the window"
    }
    puts [format "ring: band %2d spans %.4f to %.4f GHz, mean Kvco/f %.3f /V" $band $low $high \
        [expr {log($high / $low) / $span}]]
    if {$band == $highest} {
        continue
    }
    set next_low [dict get $measured [list [expr {$band + 1}] $low_volts]]
    set next_high [dict get $measured [list [expr {$band + 1}] $high_volts]]
    set narrower [expr {min($high - $low, $next_high - $next_low)}]
    set overlap [expr {100.0 * ($high - $next_low) / $narrower}]
    puts [format "ring: bands %2d and %2d overlap %.1f %%" $band [expr {$band + 1}] $overlap]
    if {$overlap_least eq {} || $overlap < $overlap_least} {
        set overlap_least $overlap
    }
}
if {$overlap_least eq {}} {
    error "ring: a single band covers the range, so no overlap was measured"
}
puts "ring: [dict size $measured] points measured in [expr {[clock seconds] - $started}] s"

# The range reaches as far as the neighbours outside the covering bands
set reach_low [dict get $measured [list [expr {max(1, $lowest - 1)}] $low_volts]]
set reach_high [dict get $measured [list [expr {min(31, $highest + 1)}] $high_volts]]
spice::figure f_low_ghz $reach_low
spice::figure f_high_ghz $reach_high
spice::figure overlap_min_pct $overlap_least
