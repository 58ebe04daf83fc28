# Band coverage of the ring
source benches/lib/spice.tcl
source benches/lib/loop.tcl
source benches/lib/ring.tcl

set vdd [spice::env SIGNOFF_VDD]
set low_volts 0.20
set high_volts [format %.3f [expr {$vdd - 0.20}]]
set bottom 2.0
set top 3.75
set probe_band 15
set repair_limit 2

# Bands from the lowest that reaches down to the bottom of the range at the
# window's low end to the lowest that reaches the top at its high end, found
# from the frequency per band code at each end. Frequency follows the band
# code within a few percent, so a prediction is checked against the walk.
proc predict {unit_low unit_high} {
    global bottom top
    set lowest [expr {int(floor($bottom / $unit_low))}]
    set highest [expr {int(ceil($top / $unit_high))}]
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
    foreach point $points result [ring::walk $name $points $unit] {
        dict set measured $point [lindex $result 0]
    }
}

puts "ring: corner $::env(SIGNOFF_CORNER) at $::env(SIGNOFF_TEMP) C, window $low_volts to [format %.3f $high_volts] V"
set started [clock seconds]
set measured [dict create]

# Probe one band at both window ends on the bias and ring alone
lassign [ring::probe ring_probe [list [list $probe_band $low_volts] [list $probe_band $high_volts]]] low high
set unit_low [expr {[lindex $low 0] / $probe_band}]
set unit_high [expr {[lindex $high 0] / $probe_band}]
puts [format "ring: %.4f GHz per band code at %.2f V, %.4f at %.3f V" $unit_low $low_volts $unit_high $high_volts]

# Walk the predicted bands, then any the walk shows to be missing
lassign [predict $unit_low $unit_high] lowest highest
puts "ring: bands $lowest to $highest predicted to cover $bottom to $top GHz"
set unit [list [list $low_volts [expr {0.95 * $unit_low}]] [list $high_volts [expr {0.95 * $unit_high}]]]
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
