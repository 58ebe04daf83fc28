# Device noise of the running ring
source benches/lib/spice.tcl
source benches/lib/loop.tcl
source benches/lib/ring.tcl

set vdd [spice::env SIGNOFF_VDD]
set band 15
set vctrl [format %.4f [expr {$vdd / 2}]]
set count 4
set low 1e6
set high 1e8

# Hold the single point 3 ns after en, so the swing has settled before the
# cycle whose levels are taken
set ring::wake 3e-9
set ring::intervals 8

# Run the ring into a steady cycle
set points [list [list $band $vctrl]]
lassign [lindex [ring::walk ringnoise_walk $points] 0] frequency swing
lassign [ring::schedule $points $ring::unit] - windows stop
set end [lindex $windows end]
set stop [format %.4e [expr {$stop + 10e-12}]]
set wave [file join [spice::env SIGNOFF_DIR] ringnoise_walk.txt]
puts [format "ringnoise: band %d at %s V runs %.4f GHz with %.0f mV of swing" $band $vctrl $frequency [expr {$swing * 1000}]]

# Take the node levels at even steps through the last cycle, from o1's rising crossing
set output [exec python3 -m measure.ringnoise levels $wave --columns ck0,o1p,o1n,o2p,o2n,o3p,o3n,o4p,o4n,supply \
    --stop $stop --end $end --count $count]
set positions {}
set columns {{} {} {} {} {} {} {} {}}
foreach line [split [string trim $output] "\n"] {
    if {![regexp {^level: at (\S+) of the cycle: (.*)$} $line -> position values] || [llength $values] != 8} {
        error "ringnoise: garbled level line '$line'"
    }
    lappend positions $position
    set index 0
    foreach value $values {
        lset columns $index [concat [lindex $columns $index] $value]
        incr index
    }
}
if {[llength $positions] != $count} {
    error "ringnoise: [llength $positions] levels for $count points"
}

# Run .noise at each point with every device's part
set raw [file join [spice::env SIGNOFF_DIR] ring_noise.raw]
file delete -force $raw
set params "Vctrl vctrl 0 $vctrl\n[ring::bits $band].control\nset noise_low = $low\nset noise_high = $high\n"
append params "set noise_raw = $raw\n"
foreach node {o1p o1n o2p o2n o3p o3n o4p o4n} column $columns {
    append params "compose level_$node values $column\n"
}
append params ".endc\n"
spice::run_deck ring_noise.sp $params

# Sum the parts by device group
set names {}
foreach position $positions {
    lappend names "differential_$position" "common_$position"
}
set output [exec python3 -m measure.ringnoise groups $raw --plots [join $names ,] --devices 8]
puts $output

# Report the totals at the top frequency, and the share of the differential
# noise at o1's crossing that comes from sources every unit shares
set top [format %.4g $high]
set totals [dict create]
set shared 0.0
foreach line [split $output "\n"] {
    if {[regexp {^noise: (\w+)_(\S+) at (\S+) Hz: total (\S+) /rtHz$} $line -> kind position at density]
            && $at eq $top} {
        dict set totals ${kind}_$position $density
    } elseif {[regexp {^noise: differential_(\S+) at (\S+) Hz: ([^:]+): \S+ /rtHz, (\S+) %$} $line -> position at group share]
            && $position eq [lindex $positions 0] && $at eq $top
            && $group in {{tail references} {control amplifier and Rvi} vq_bias}} {
        set shared [expr {$shared + $share}]
    }
}
foreach position $positions {
    foreach kind {differential common} {
        if {![dict exists $totals ${kind}_$position]} {
            error "ringnoise: no $kind total at $position of the cycle"
        }
        spice::figure [format "%s_pa_%02.0f" $kind [expr {100 * $position}]] \
            [expr {[dict get $totals ${kind}_$position] * 1e12}]
    }
}
spice::figure crossing_shared_pct $shared
spice::figure frequency_ghz $frequency
