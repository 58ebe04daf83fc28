# Band coverage of the ring
source benches/lib/spice.tcl
source benches/lib/ring.tcl

set vdd $::env(SIGNOFF_VDD)
set low_volts 0.20
set high_volts [expr {$vdd - 0.20}]
set bottom 2.0
set top 3.75

# Frequency rises about as band^0.9 over the covering bands, which the search uses to guess the next band
set exponent 0.9
set first_guess 10

# Both window ends of one band, measured once
proc band_ends {band} {
    global measured low_volts high_volts
    if {[dict exists $measured $band]} {
        return [dict get $measured $band]
    }
    set ring::slowest [expr {max(1.0, 0.9 * [guess_low $band])}]
    lassign [ring::measure $band [list $low_volts $high_volts] ring_b$band] low low_swing high high_swing
    if {$high <= $low} {
        error "ring: band $band falls from $low to $high GHz across the window"
    }
    dict set measured $band [list $low $high]
    puts [format "ring: band %2d  %.3f GHz at %.3f V, %.3f GHz at %.3f V, swing %.0f to %.0f mV" \
        $band $low $low_volts $high $high_volts [expr {$low_swing * 1000}] [expr {$high_swing * 1000}]]
    return [list $low $high]
}

# Low-end frequency expected for a band from the nearest one measured
proc guess_low {band} {
    global measured exponent
    set nearest {}
    dict for {code ends} $measured {
        if {$nearest eq {} || abs($code - $band) < abs($nearest - $band)} {
            set nearest $code
        }
    }
    if {$nearest eq {}} {
        return 2.4
    }
    return [expr {[lindex [dict get $measured $nearest] 0] * pow(double($band) / $nearest, $exponent)}]
}

# Next band to try on the way to a target at one window end
proc step_toward {band value target} {
    global exponent
    set next [expr {int(round($band * pow($target / $value, 1.0 / $exponent)))}]
    if {$next == $band} {
        set next [expr {$value > $target ? $band - 1 : $band + 1}]
    }
    return [expr {max(1, min(31, $next))}]
}

# Highest band whose low end reaches down to the bottom of the range. The
# search keeps a bracket (below: reaches, above: does not) so it never revisits.
proc find_lowest {start} {
    global bottom
    set below 0
    set above 32
    set band $start
    while {$above - $below > 1} {
        set low [lindex [band_ends $band] 0]
        if {$low <= $bottom} {
            set below $band
        } else {
            set above $band
        }
        set band [expr {max($below + 1, min($above - 1, [step_toward $band $low $bottom]))}]
    }
    return [expr {max(1, min(31, $below))}]
}

# Lowest band whose high end reaches up to the top of the range
proc find_highest {start} {
    global top
    set below 0
    set above 32
    set band $start
    while {$above - $below > 1} {
        set high [lindex [band_ends $band] 1]
        if {$high >= $top} {
            set above $band
        } else {
            set below $band
        }
        set band [expr {max($below + 1, min($above - 1, [step_toward $band $high $top]))}]
    }
    return [expr {max(1, min(31, $above))}]
}

set measured [dict create]
puts "ring: corner $::env(SIGNOFF_CORNER) at $::env(SIGNOFF_TEMP) C, window $low_volts to [format %.3f $high_volts] V"
set started [clock seconds]

# Search both ends of the range
set lowest [find_lowest $first_guess]
set highest [find_highest [step_toward $lowest [lindex [band_ends $lowest] 1] $top]]
puts "ring: bands $lowest to $highest cover $bottom to $top GHz"

# Fill in the covering bands and one neighbour each side
for {set band [expr {max(1, $lowest - 1)}]} {$band <= min(31, $highest + 1)} {incr band} {
    band_ends $band
}

# Least overlap of adjacent covering bands, as a share of the narrower width
set overlap_least {}
for {set band $lowest} {$band < $highest} {incr band} {
    lassign [dict get $measured $band] low high
    lassign [dict get $measured [expr {$band + 1}]] next_low next_high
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

puts "ring: [dict size $measured] bands measured in [expr {[clock seconds] - $started}] s"

# The range reaches as far as the neighbours outside the covering bands
set reach_low [lindex [dict get $measured [expr {max(1, $lowest - 1)}]] 0]
set reach_high [lindex [dict get $measured [expr {min(31, $highest + 1)}]] 1]
spice::figure f_low_ghz $reach_low
spice::figure f_high_ghz $reach_high
spice::figure overlap_min_pct $overlap_least
