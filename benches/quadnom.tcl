# Quadrature at 3.75 GHz without mismatch
source benches/lib/quad.tcl

set vdd [spice::env SIGNOFF_VDD]
set target $quad::target
set window [list 0.20 [expr {$vdd - 0.20}]]
set settle 2.0e-9
set cycles 4
set phases {ck0 ck90 ck180 ck270}
set nodes {o1p o1n o2p o2n o3p o3n o4p o4n}
set run_limit 12
set runs 0
set results [dict create]

# Control and band sources, which the decks take in the ring's own place
proc sources {band vctrl} {
    set text "Vctrl vctrl 0 $vctrl\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "Vb$bit b$bit 0 [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}]\n"
    }
    return $text
}

# Solve the parked circuit at 25 C once for each band. Its levels are the first
# guess of every transient in that band, because from an all-zero guess the
# transient's operating point fails at -40 C (ss and ff). The deck's .save keeps
# only the clocks, so a control block of its own saves every node first.
set levels [dict create]
proc parked {band vctrl} {
    global levels
    if {![dict exists $levels $band]} {
        dict set levels $band [ring::levels quadnom.sp "[sources $band $vctrl].control\nsave all\n.endc\n" quadnom_b$band]
    }
    return [dict get $levels $band]
}

# Run one transient and return the edge times of the four phases
proc transient {band vctrl {period 0.5e-9}} {
    global vdd settle cycles phases runs results
    incr runs
    set half [expr {$vdd / 2}]
    set body [sources $band $vctrl]
    append body [parked $band $vctrl]
    set stop [expr {$settle + ($cycles + 2) * $period}]
    append body ".tran 1p $stop 0 1p\n"
    foreach clock $phases {
        for {set k 1} {$k <= $cycles + 1} {incr k} {
            append body ".meas tran rise_${clock}_$k when v($clock)=$half rise=$k td=$settle\n"
            append body ".meas tran fall_${clock}_$k when v($clock)=$half fall=$k td=$settle\n"
        }
    }
    append body ".meas tran buffer_current avg i(Vbuffers) from=$settle to=$stop\n"
    set log [spice::run_deck quadnom.sp $body quadnom_$runs]

    set result [dict create]
    foreach clock $phases {
        foreach edge {rise fall} {
            set times {}
            for {set k 1} {$k <= $cycles + 1} {incr k} {
                lappend times [spice::value $log ${edge}_${clock}_$k]
            }
            dict set result $edge $clock $times
        }
    }
    set rises [dict get $result rise ck0]
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / $cycles}]
    dict set result period $period
    dict set result power [expr {-[spice::value $log buffer_current] * $vdd}]
    puts [format "quadnom: run %d, band %d, vctrl %.4f V, %.4f GHz" $runs $band $vctrl [expr {1e-9 / $period}]]
    dict set results [list $band $vctrl] $result
    return [expr {1.0 / $period}]
}

# Find the band and vctrl of the target
lassign [quad::search transient $window $run_limit 16] band vctrl
set result [dict get $results [list $band $vctrl]]

# Phase of each clock against ck0, averaged over the cycles
set period [dict get $result period]
set angles {}
foreach clock $phases {
    set sum 0.0
    foreach edge [dict get $result rise $clock] reference [dict get $result rise ck0] {
        set sum [expr {$sum + fmod(fmod($edge - $reference, $period) + $period, $period)}]
    }
    set angle [expr {360.0 * $sum / ($cycles + 1) / $period}]
    lappend angles $angle
    puts [format "quadnom: %s rises at %.3f deg" $clock $angle]
}

# Fail on phases out of their named order, because the spacing alone passes a swapped ck90 and ck270
set order {}
foreach index [lsort -real -indices $angles] {
    lappend order [lindex $phases $index]
}
if {$order ne $phases} {
    error "quadnom: phases rise in the order $order, not $phases"
}

# Compare the spacing of the sorted phases with 90 degrees
set sorted [lsort -real $angles]
set phase_error 0.0
for {set index 0} {$index < 4} {incr index} {
    set next [expr {$index == 3 ? [lindex $sorted 0] + 360.0 : [lindex $sorted [expr {$index + 1}]]}]
    set phase_error [expr {max($phase_error, abs($next - [lindex $sorted $index] - 90.0))}]
}

# Take the duty cycle of each clock over the same cycles
set duty_error 0.0
foreach clock $phases {
    set sum 0.0
    foreach rise [dict get $result rise $clock] fall [dict get $result fall $clock] {
        set sum [expr {$sum + fmod($fall - $rise + 2 * $period, $period)}]
    }
    set duty [expr {100.0 * $sum / ($cycles + 1) / $period}]
    puts [format "quadnom: %s duty %.3f %%" $clock $duty]
    set duty_error [expr {max($duty_error, abs($duty - 50.0))}]
}

# Tie every ring node to its probe through 1 uF and drive one at a time. The
# operating point is then the running circuit's own, because probes that held
# the nodes at its levels failed gmin and source stepping at ff with high
# passives. At the target the coupling adds about 1e-7 of the node's reactance.
set body ".lib sources\n[sources $band $vctrl].endl sources\n.lib probes\n"
foreach node $nodes {
    append body "Cprobe_$node $node probe_$node 1u\nVprobe_$node probe_$node 0 dc 0 ac 0\n"
}
append body ".control\nlet omega = 2 * pi * $target\n"
foreach node $nodes {
    append body "alter Vprobe_$node acmag=1\nac lin 1 $target $target\n"
    append body "let cap_$node = -imag(i(Vprobe_$node)) / omega\necho cap_$node = \$&cap_$node\n"
    append body "alter Vprobe_$node acmag=0\n"
}
append body ".endc\n.endl probes\n"
set log [spice::run_deck quadnom_cap.sp $body]
set caps {}
foreach node $nodes {
    set cap [spice::value $log cap_$node]
    if {$cap <= 0} {
        error "quadnom: $node shows no capacitance"
    }
    lappend caps $cap
    puts [format "quadnom: %s sees %.3f fF" $node [expr {$cap * 1e15}]]
}
set mean [expr {[tcl::mathop::+ {*}$caps] / [llength $caps]}]
set spread [expr {100.0 * ([tcl::mathfunc::max {*}$caps] - [tcl::mathfunc::min {*}$caps]) / $mean}]

spice::figure band $band
spice::figure vctrl_v $vctrl
spice::figure freq_ghz [expr {1e-9 / $period}]
spice::figure phase_err_deg $phase_error
spice::figure duty_err_pct $duty_error
spice::figure node_cap_ff [expr {$mean * 1e15}]
spice::figure node_cap_spread_pct $spread
spice::figure buffer_power_mw [expr {[dict get $result power] * 1e3}]
