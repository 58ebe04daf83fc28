# Divider chain speed at every ratio

source benches/lib/spice.tcl
source benches/lib/div.tcl

set corner [spice::env SIGNOFF_CORNER]
set started [clock milliseconds]
set counted 3

# Every ratio at its output frequency, then the top two 30 % fast
set cases {}
foreach ratio {8 9 10 11 12 13 14 15} {
    lappend cases [list $ratio 1.0]
}
lappend cases {14 1.3} {15 1.3}

# Plan one transient for every case
# The request rises at 2.25 periods, so the chain is released on the ckd edge at 4 periods.
# Each later case takes over the clock period and the ratio pins on the ckd edge that launches
# the last counted fb edge of the case before, which is also its own first counted edge. The
# chain samples the ratio pins only after an fb edge, so no count mixes two ratios.
set first [lindex $cases 0 0]
set period [div::period [expr {$first * 250e6}]]
set release [expr {2.25 * $period}]
set launch [expr {4 * $period}]
set cycles {}
set switches {}
set plan {}
set shortest $period
foreach case $cases {
    lassign $case ratio speed
    set period [div::period [expr {$ratio * 250e6 * $speed}]]
    set shortest [expr {min($shortest, $period)}]
    if {$switches eq {}} {
        set start 0.0
        set edges [expr {4 + ($counted + 1) * $ratio}]
    } else {
        set start $launch
        set edges [expr {$counted * $ratio}]
    }
    for {set edge 0} {$edge < $edges} {incr edge} {
        lappend cycles [list [expr {$start + $edge * $period}] $period]
    }
    lappend switches [list $start $ratio]
    set end [expr {$start + $edges * $period}]
    lappend plan [list $ratio $speed $period $launch $end]
    set launch $end
}

# Leave room after the last case for counts one too long
for {set edge 0} {$edge < $counted + 2} {incr edge} {
    lappend cycles [list [expr {$end + $edge * $period}] $period]
}
set stop [expr {$end + ($counted + 2) * $period}]

# Write the walk
set pins {}
for {set bit 0} {$bit < 3} {incr bit} {
    lappend pins p$bit [div::pin $bit $switches]
}
set body [div::drive [div::clock $cycles] $pins [div::request [list 0 $release]]]
set total [expr {1 + $counted * [llength $cases]}]
for {set edge 1} {$edge <= $total} {incr edge} {
    append body [div::when fb$edge fb rise $edge $release]
}
foreach entry $plan {
    lassign $entry ratio speed period from to
    if {$ratio == 12 && $speed == 1.0} {
        append body [format ".meas tran chain_current avg i(vchain) from=%.6gn to=%.6gn\n" \
            [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
}

# Run the walk at 4 ps, 50 steps in the fastest period. Steps of 4.5 ps and more stopped
# some corners at the clock drive with "timestep too small", so a walk that stops is run
# again at 3 ps, the step of divreset.
if {[catch {div::run divspeed_walk "$body[div::transient $shortest $stop 4e-12]"} log]} {
    if {![string match "*Timestep too small*" $log]} {
        error $log
    }
    puts "divspeed: the walk stopped at a 4 ps step, rerun at 3 ps"
    set log [div::run divspeed_walk_fine "$body[div::transient $shortest $stop 3e-12]"]
}

# Count ckd periods between successive fb edges of each case
set wrong 0
set index 1
foreach entry $plan {
    lassign $entry ratio speed period
    set counts {}
    set previous [spice::value $log fb$index]
    for {set edge 1} {$edge <= $counted} {incr edge} {
        set now [spice::value $log fb[expr {$index + $edge}]]
        lappend counts [div::periods [expr {$now - $previous}] $period]
        set previous $now
    }
    incr index $counted
    set bad 0
    foreach count $counts {
        if {$count != $ratio} {
            set bad 1
        }
    }
    incr wrong $bad
    puts [format "divspeed: N %d at %.0f MHz counts %s%s" $ratio [expr {1e-6 / $period}] \
        $counts [expr {$bad ? " WRONG" : ""}]]
}

# Keep the chain power at 3 GHz
set power [expr {-[spice::value $log chain_current] * [div::vdd] * 1e6}]
puts [format "divspeed: chain draws %.1f uW at 3 GHz" $power]

set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "divspeed: %d cases walked at %s in %.0f s" [llength $cases] $corner $seconds]
spice::figure wrong_counts $wrong
spice::figure div_runs [llength $cases]
spice::figure chain_power_uw $power
