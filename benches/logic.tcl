# Logic bench
source benches/lib/spice.tcl
source benches/lib/logic.tcl

# Take the ring run at tt and 25 C, or the band table given
set folder [spice::env SIGNOFF_DIR]
set bands [file join $logic::root tests cases bands_tt_0p70v_25c.json]
if {[llength $argv] > 0} {
    set bands [file normalize [lindex $argv 0]]
}
puts "logic: band table $bands"
set started [clock milliseconds]

# Reset test in Icarus
set unknown [logic::reset_test [file join $folder reset]]

# Cases around the loop model
lassign [logic::bench [file join $folder bench] $bands] failures names missed
foreach name $names {
    puts "logic: FAILED $name"
}
foreach name $missed {
    puts "logic: listed miss, not counted as a failure: $name"
}
puts [format "logic: whole bench took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

spice::figure reset_unknown_outputs $unknown
spice::figure listed_misses [llength $missed]
spice::figure failures $failures
