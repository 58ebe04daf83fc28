# Ring gain across the window
source benches/lib/spice.tcl
source benches/lib/loop.tcl
source benches/lib/ring.tcl

set vdd [spice::env SIGNOFF_VDD]
set corner [spice::env SIGNOFF_CORNER]
set count 9

# Settle and time each point as the ringsweep bench does
set ring::settle 1.0
set ring::intervals 8
if {[spice::env SIGNOFF_PROCESS] eq "ff"} {
    set ring::steps {1.5p 1p}
}

# Take a low and a high band of those the search picks at this corner
set picked [dict create tt_0p70v_25c {11 17} ss_0p665v_125c {14 22} ff_0p735v_m40c {8 13}]
if {![dict exists $picked $corner]} {
    error "kvcowalk: no bands chosen for corner $corner"
}
set bands [dict get $picked $corner]

# Space the points evenly from 0.20 V to vdd - 0.20 V
set volts {}
for {set index 0} {$index < $count} {incr index} {
    lappend volts [format %.4f [expr {0.2 + $index * ($vdd - 0.4) / ($count - 1)}]]
}
puts "ring: corner $corner at $::env(SIGNOFF_TEMP) C, control points $volts V"

# Walk both bands at each point, snaking so that vctrl steps once per column
set points {}
set direction 1
foreach vctrl $volts {
    foreach band [expr {$direction > 0 ? $bands : [lreverse $bands]}] {
        lappend points [list $band $vctrl]
    }
    set direction [expr {-$direction}]
}
set results [ring::walk kvcowalk $points]

# Report the least frequency step between neighbouring points
set least {}
foreach band $bands {
    set previous {}
    foreach point $points result $results {
        if {[lindex $point 0] != $band} {
            continue
        }
        set frequency [lindex $result 0]
        if {$frequency <= 0} {
            error "kvcowalk: band $band does not oscillate at [lindex $point 1] V"
        }
        if {$previous ne {}} {
            set step [expr {$frequency - $previous}]
            if {$least eq {} || $step < $least} {
                set least $step
            }
        }
        set previous $frequency
    }
}
spice::figure walk_step_min_mhz [expr {$least * 1e3}]
