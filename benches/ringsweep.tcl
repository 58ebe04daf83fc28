# Tuning curves of the ring across the window
source benches/lib/spice.tcl
source benches/lib/ring.tcl

set vdd $::env(SIGNOFF_VDD)
set low_volts 0.20
set high_volts [expr {$vdd - 0.20}]
set middle [expr {$vdd / 2}]
set exponent 0.9
set reference_band 10

# Thirteen points across the window, 25 mV apart at 0.70 V
set points {}
for {set index 0} {$index <= 12} {incr index} {
    lappend points [expr {$low_volts + $index * ($high_volts - $low_volts) / 12.0}]
}

# Band whose frequency at one control voltage lands nearest a target
proc predict {band frequency target} {
    global exponent
    set guess [expr {int(round($band * pow($target / $frequency, 1.0 / $exponent)))}]
    return [expr {max(1, min(31, $guess))}]
}

# Locate the bands from one reference band
puts "ring: corner $::env(SIGNOFF_CORNER) at $::env(SIGNOFF_TEMP) C, reference band $reference_band"
set ring::slowest 1.6
set reference [ring::measure $reference_band [list $low_volts $middle $high_volts] ring_reference]
lassign $reference reference_low - reference_middle - reference_high -
set lowest [predict $reference_band $reference_low 2.0]
set central [predict $reference_band $reference_middle 3.0]
set highest [predict $reference_band $reference_high 3.75]
puts "ring: lowest band $lowest, middle band $central, highest band $highest"

set dead 0
set nonmonotonic 0
set swing_least {}
set means {}
foreach band [lsort -integer -unique [list $lowest $central $highest]] {
    set expected [expr {$reference_low * pow(double($band) / $reference_band, $exponent)}]
    set ring::slowest [expr {max(1.0, 0.9 * $expected)}]
    set results [ring::measure $band $points ring_sweep_b$band true]

    # Count dead points and falling steps
    set frequencies {}
    foreach {frequency swing} $results vctrl $points {
        if {$frequency <= 0} {
            incr dead
            puts [format "ring: band %2d does not oscillate at %.3f V" $band $vctrl]
        } else {
            puts [format "ring: band %2d at %.3f V: %.4f GHz, swing %.0f mV" $band $vctrl $frequency [expr {$swing * 1000}]]
        }
        lappend frequencies $frequency
        if {$swing_least eq {} || $swing < $swing_least} {
            set swing_least $swing
        }
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        if {[lindex $frequencies $index] <= [lindex $frequencies [expr {$index - 1}]]} {
            incr nonmonotonic
        }
    }

    # Mean Kvco/f over the window is the slope of ln f
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$first > 0 && $last > 0} {
        set mean [expr {log($last / $first) / ($high_volts - $low_volts)}]
        lappend means $mean
        puts [format "ring: band %2d covers %.3f to %.3f GHz, mean Kvco/f %.3f /V" $band $first $last $mean]
    }
    dict set curves $band $frequencies
}

# Kvco shape at the band nearest 3 GHz, from the differences between points;
# the window ends use the one-sided difference over their 25 mV step
set frequencies [dict get $curves $central]
set shape {}
set last_index [expr {[llength $points] - 1}]
foreach index {0 3 6 9 12} {
    set before [expr {max(0, $index - 1)}]
    set after [expr {min($last_index, $index + 1)}]
    set slope [expr {([lindex $frequencies $after] - [lindex $frequencies $before]) / ([lindex $points $after] - [lindex $points $before])}]
    set frequency [lindex $frequencies $index]
    set ratio [expr {$frequency > 0 ? $slope / $frequency : 0}]
    lappend shape $ratio
    puts [format "ring: band %2d Kvco at %.3f V: %.3f GHz/V, Kvco/f %.3f /V" $central [lindex $points $index] $slope $ratio]
}
set peak [lindex $shape 2]
if {$peak > 0} {
    puts [format "ring: Kvco/f at the window ends over Kvco/f at %.3f V: %.3f low, %.3f high" $middle \
        [expr {[lindex $shape 0] / $peak}] [expr {[lindex $shape 4] / $peak}]]
    spice::figure kvco_shape_low [expr {[lindex $shape 0] / $peak}]
    spice::figure kvco_shape_high [expr {[lindex $shape 4] / $peak}]
}

if {[llength $means] == 0} {
    error "ring: no band oscillated at both window ends"
}
spice::figure sweep_min_kvco_over_f [tcl::mathfunc::min {*}$means]
spice::figure sweep_max_kvco_over_f [tcl::mathfunc::max {*}$means]
spice::figure sweep_nonmonotonic $nonmonotonic
spice::figure sweep_dead_points $dead
spice::figure swing_min_mv [expr {$swing_least * 1000}]
