# Divider chain speed at every ratio

source benches/lib/spice.tcl
source benches/lib/div.tcl

set corner [spice::env SIGNOFF_CORNER]
set started [clock milliseconds]
set counted 3

# Run every ratio at its output frequency, then the top two 30 % fast
set runs {}
foreach ratio {8 9 10 11 12 13 14 15} {
    lappend runs [list $ratio 1.0]
}
lappend runs {14 1.3} {15 1.3}

set wrong 0
foreach run $runs {
    lassign $run ratio speed
    set frequency [expr {$ratio * 250e6 * $speed}]
    set period [expr {1.0 / $frequency}]
    set name [format "divspeed_n%d_%s" $ratio [expr {$speed > 1.0 ? "fast" : "nominal"}]]

    # Release a quarter period after the second ckd edge and leave room for counts one too long
    set release [expr {2.25 * $period}]
    set stop [expr {$release + (4 + ($counted + 1) * ($ratio + 1)) * $period}]
    set body [div::circuit $period $ratio [div::request [list 0 $release]]]
    append body [div::transient $period $stop]
    for {set edge 1} {$edge <= $counted + 1} {incr edge} {
        append body [div::when fb$edge fb rise $edge $release]
    }
    set settled [expr {$release + ($ratio + 4) * $period}]
    append body [format ".meas tran chain_current avg i(vchain) from=%.6gn to=%.6gn\n" \
        [expr {$settled * 1e9}] [expr {$stop * 1e9}]]
    set log [spice::run $name $body {vq_divchain}]

    # Count ckd periods between successive fb edges
    set counts {}
    set previous [spice::value $log fb1]
    for {set edge 2} {$edge <= $counted + 1} {incr edge} {
        set now [spice::value $log fb$edge]
        lappend counts [div::periods [expr {$now - $previous}] $period]
        set previous $now
    }
    set bad 0
    foreach count $counts {
        if {$count != $ratio} {
            set bad 1
        }
    }
    incr wrong $bad
    puts [format "divspeed: N %d at %.0f MHz counts %s%s" $ratio [expr {$frequency / 1e6}] \
        $counts [expr {$bad ? " WRONG" : ""}]]

    # Keep the chain power at 3 GHz
    if {$ratio == 12 && $speed == 1.0} {
        set power [expr {-[spice::value $log chain_current] * [div::vdd] * 1e6}]
        puts [format "divspeed: chain draws %.1f uW at 3 GHz" $power]
    }
}

set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "divspeed: %d runs at %s in %.0f s" [llength $runs] $corner $seconds]
spice::figure wrong_counts $wrong
spice::figure div_runs [llength $runs]
spice::figure chain_power_uw $power
