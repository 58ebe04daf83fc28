# Closed-loop lock bench
source benches/lib/spice.tcl
source benches/lib/loop.tcl

set vdd $::env(SIGNOFF_VDD)
set ratio 12
set target [expr {$ratio * 250e6}]
set folder $::env(SIGNOFF_DIR)

# Blocks swapped for behavioural stand-ins (closing runs only; empty in sign-off)
set behavioural {}
if {[info exists ::env(VQ_BEHAVIOURAL)]} {
    set behavioural $::env(VQ_BEHAVIOURAL)
}
set stop 240e-9
if {[info exists ::env(VQ_LOOP_STOP)]} {
    set stop $::env(VQ_LOOP_STOP)
}

# Pick the band and preset for the target
if {"vq_ring" in $behavioural} {
    set band 16
    set vstart [expr {$vdd / 2}]
    puts "loop: behavioural ring, band $band, preset [format %.3f $vstart] V"
} else {
    source benches/lib/ring.tcl
    lassign [loop::preset $target $vdd] band vstart curve
    puts "loop: band $band, preset [format %.3f $vstart] V for [expr {$target / 1e9}] GHz"

    # Report Kvco times Icp with the fold and with a fixed pump current
    set points [loop::window $vdd]
    set kvco [loop::slopes $points $curve]
    foreach source {fold fixed} {
        set currents [loop::pump_currents $vdd $source]
        set products {}
        foreach volts $points gain $kvco current $currents {
            set product [expr {$gain * $current * 1e6}]
            lappend products $product
            puts [format "loop: %s, vctrl %.3f V, Kvco %.3f GHz/V, Icp %.2f uA, product %.3f GHz*uA/V" \
                $source $volts $gain [expr {$current * 1e6}] $product]
        }
        set least [tcl::mathfunc::min {*}$products]
        if {$least <= 0} {
            error "loop: Kvco times Icp is not positive across the window ($source)"
        }
        spice::figure kicp_spread_$source [expr {[tcl::mathfunc::max {*}$products] / $least}]
    }
}

# Run the closed loop
set wave [file join $folder lock.txt]
spice::run loop [loop::body $band $ratio $vstart $stop $behavioural $wave]
puts "loop: run 'loop' on [expr {$behavioural eq {} ? {transistors in every analog block} : "behavioural $behavioural"}]"

# Measure phase error and power
set measured [exec python3 -m model.measure lock $wave --vdd $vdd --cycles 20]
foreach line [split $measured "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        set result($name) $value
    } else {
        puts $line
    }
}
spice::figure lock_error_ps $result(lock_error_ps)
spice::figure final_error_ps $result(final_error_ps)
spice::figure power_mw $result(power_analog_mw)
