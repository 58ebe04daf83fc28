# Divider release at 16 phases of ckd

source benches/lib/spice.tcl
source benches/lib/div.tcl

set corner [spice::env SIGNOFF_CORNER]
set started [clock milliseconds]
set period [expr {1.0 / 3e9}]
set phases 16

# The release edge is the ckd rising edge that clocks rst_sync high out of the
# second synchroniser flip-flop. The first fb rising edge must fall within the
# ckd period that starts N periods after that edge, and the next one N periods
# after the first.
set wrong 0
set cases 0
set latest 0.0
foreach ratio {12 8 15} {
    set length [expr {(2 * $ratio + 5) * $period}]

    # Hold the request low for two periods, then release it one sixteenth of a period later each case
    set schedule {}
    for {set phase 0} {$phase < $phases} {incr phase} {
        set low [expr {$phase * $length}]
        set release [expr {$low + (2.0 + double($phase) / $phases) * $period}]
        lappend schedule $low $release
    }
    set stop [expr {$phases * $length}]
    set body [div::circuit $period $ratio [div::request $schedule]]
    append body [div::transient $period $stop]
    set phase 0
    foreach {low release} $schedule {
        append body [div::when edge$phase ckd rise 1 [expr {$low + 0.5 * $period}]]
        append body [div::when sync$phase xchain.rst_sync rise 1 $release]
        append body [div::when first$phase fb rise 1 $release]
        append body [div::when second$phase fb rise 2 $release]
        incr phase
    }
    set log [div::run divreset_n$ratio $body]

    # Find the release edge on the ckd grid and count from it
    set phase 0
    foreach {low release} $schedule {
        set edge [spice::value $log edge$phase]
        set sync [spice::value $log sync$phase]
        set first [spice::value $log first$phase]
        set second [spice::value $log second$phase]
        set released [expr {$edge + floor(($sync - $edge) / $period) * $period}]
        set after [expr {int(ceil(($released - $release) / $period))}]
        set latency [expr {($first - $released) / $period}]
        set delay [expr {($first - $released - $ratio * $period) * 1e12}]
        set repeat [div::periods [expr {$second - $first}] $period]
        set bad [expr {floor($latency) != $ratio || $repeat != $ratio}]
        incr wrong $bad
        incr cases
        set latest [expr {max($latest, $delay)}]
        puts [format "divreset: N %d phase %2d/%d released on ckd edge %d after the request, first fb %.3f periods later, then %d%s" \
            $ratio $phase $phases $after $latency $repeat [expr {$bad ? " WRONG" : ""}]]
        incr phase
    }
}

set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "divreset: %d cases at %s in %.0f s" $cases $corner $seconds]
spice::figure release_wrong $wrong
spice::figure release_cases $cases
spice::figure release_fb_delay_ps $latest
