# Tuning curves of the ring across the window
source benches/lib/spice.tcl
source benches/lib/loop.tcl
source benches/lib/ring.tcl

set vdd [spice::env SIGNOFF_VDD]
set low_volts 0.20
set high_volts [expr {$vdd - 0.20}]
set ratios {8 9 10 11 12 13 14 15}
set reference 0.25
set probe_bands {12 20}
set count 5

# Kvco comes from differences of 5 % between points, so every point settles
# for a whole period and is timed over one period; the first point holds long
# enough to time the wake from park
set ring::settle 1.0
set ring::intervals 8
set ring::wake 2.5e-9
if {[spice::env SIGNOFF_PROCESS] eq "ff"} {
    set ring::steps {1.5p 1p}
}

# Five control voltages evenly across the window, the middle one at vdd/2
set volts {}
for {set index 0} {$index < $count} {incr index} {
    lappend volts [format %.4f [expr {$low_volts + $index * ($high_volts - $low_volts) / ($count - 1)}]]
}
set middle [lindex $volts 2]

# Band whose frequency at the middle of the window lands nearest a target,
# from f = f1 (band / band1) ^ exponent through two probed bands
proc nearest {probed target} {
    global probe_bands middle
    lassign $probe_bands first second
    set frequency1 [dict get $probed $first]
    set exponent [expr {log([dict get $probed $second] / $frequency1) / log(double($second) / $first)}]
    set best {}
    for {set band 1} {$band <= 31} {incr band} {
        set error [expr {abs($frequency1 * pow(double($band) / $first, $exponent) - $target)}]
        if {$best eq {} || $error < $best_error} {
            set best $band
            set best_error $error
        }
    }
    return $best
}

# Kvco (GHz/V) at each point from the neighbouring points, one-sided at the ends
proc slopes {volts frequencies} {
    set last [expr {[llength $volts] - 1}]
    set result {}
    for {set index 0} {$index <= $last} {incr index} {
        set before [expr {max(0, $index - 1)}]
        set after [expr {min($last, $index + 1)}]
        lappend result [expr {([lindex $frequencies $after] - [lindex $frequencies $before]) /
            ([lindex $volts $after] - [lindex $volts $before])}]
    }
    return $result
}

puts "ring: corner $::env(SIGNOFF_CORNER) at $::env(SIGNOFF_TEMP) C, control points $volts V"

# Find the band that the search would take for each ratio
set points [lmap band $probe_bands {list $band $middle}]
set probed [dict create]
foreach point $points result [ring::probe ring_probe $points] {
    dict set probed [lindex $point 0] [lindex $result 0]
}
set bands {}
foreach ratio $ratios {
    lappend bands [nearest $probed [expr {$ratio * $reference}]]
}
set bands [lsort -integer -unique $bands]
puts "ring: bands $bands are nearest 2.0 to 3.75 GHz at $middle V"

# Walk every band at each control voltage, stepping the control once per column
set points {}
set direction 1
foreach vctrl $volts {
    foreach band [expr {$direction > 0 ? $bands : [lreverse $bands]}] {
        lappend points [list $band $vctrl]
    }
    set direction [expr {-$direction}]
}
set unit [expr {0.9 * [dict get $probed [lindex $probe_bands end]] / [lindex $probe_bands end] / 1.15}]
set results [ring::walk ring_sweep $points $unit true]
set curves [dict create]
set swing_least {}
foreach point $points result $results {
    lassign $point band vctrl
    lassign $result frequency swing
    dict lappend curves $band $frequency
    if {$frequency > 0 && ($swing_least eq {} || $swing < $swing_least)} {
        set swing_least $swing
    }
}

# Time the wake from park: en rises at 0.1 ns, the first point is steady by the end of its window
lassign [ring::schedule $points $unit] - windows -
set wave [file join [spice::env SIGNOFF_DIR] ring_sweep.txt]
set output [exec python3 -m measure.waveform settle $wave --columns ck0,o1p,o1n,o2p,o2n,o3p,o3n,o4p,o4n,supply \
    --start $ring::enable --stop [lindex $windows 2]]
set wake [spice::value $output settle_ns]
puts [format "ring: band %d wakes from park to within 0.1 %% of its frequency in %.3f ns" [lindex $bands 0] $wake]

# Count dead points and falling steps, and table Kvco/f at each point
set dead 0
set nonmonotonic 0
set means {}
set shapes_low {}
set shapes_high {}
set span [expr {[lindex $volts end] - [lindex $volts 0]}]
foreach band $bands {
    set frequencies [dict get $curves $band]
    set alive 1
    foreach frequency $frequencies vctrl $volts {
        if {$frequency <= 0} {
            incr dead
            set alive 0
        }
    }
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $frequencies $index] <= [lindex $frequencies [expr {$index - 1}]]} {
            incr nonmonotonic
        }
    }
    if {!$alive} {
        continue
    }
    set mean [expr {log([lindex $frequencies end] / [lindex $frequencies 0]) / $span}]
    lappend means $mean
    set kvco [slopes $volts $frequencies]
    set ratios_to_f [lmap gain $kvco frequency $frequencies {expr {$gain / $frequency}}]
    set peak [lindex $kvco 2]
    set shape [lmap gain $kvco {expr {$gain / $peak}}]
    lappend shapes_low [lindex $shape 0]
    lappend shapes_high [lindex $shape end]
    puts [format "ring: band %2d Kvco/f %s /V, mean %.3f /V; Kvco over Kvco at %s V %s" $band \
        [join [lmap value $ratios_to_f {format %.3f $value}] " "] $mean $middle \
        [join [lmap value $shape {format %.3f $value}] " "]]
}
if {[llength $means] == 0} {
    error "ring: no band oscillated across the window"
}

spice::figure sweep_min_kvco_over_f [tcl::mathfunc::min {*}$means]
spice::figure sweep_max_kvco_over_f [tcl::mathfunc::max {*}$means]
spice::figure kvco_shape_low [expr {[tcl::mathop::+ {*}$shapes_low] / [llength $shapes_low]}]
spice::figure kvco_shape_high [expr {[tcl::mathop::+ {*}$shapes_high] / [llength $shapes_high]}]
spice::figure sweep_nonmonotonic $nonmonotonic
spice::figure sweep_dead_points $dead
spice::figure swing_min_mv [expr {$swing_least * 1000}]
spice::figure wake_ns $wake
