# Buffers behind a gated ring under threshold mismatch
source benches/lib/spice.tcl
source benches/lib/mismatch.tcl
source benches/lib/loop.tcl

set vdd [spice::env SIGNOFF_VDD]
set folder [spice::env SIGNOFF_DIR]
set seeds 20
set sigma 0.010
set stop 2e-9
set step 20e-12
set band 16
set vctrl [expr {$vdd / 2}]
set outputs {ck0 ck90 ck180 ck270 ckd dummy2 dummy4p dummy4n}
set limit [expr {0.1 * $vdd}]

# Gated ring, bias on, and the eight buffers as in vq_pll
proc circuit {deviation} {
    global band vctrl
    set text "Vsupply vdd 0 {vdd}\nVbuffers vddb 0 {vdd}\nVload vload 0 {vdd}\nVbias bias_en 0 {vdd}\nVring ring_en 0 0\n"
    append text "Vctrl vctrl 0 $vctrl\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "Vb$bit b$bit 0 [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}]\n"
    }
    append text "Xbias vdd 0 bias_en iref_pump iref_ring iref_cml vref vlo vhi [mismatch::spread vq_bias bias $deviation]\n"
    append text "Nfold iref_pump iref_pump 0 0 nmos_lvt l=40n nfin=2\n"
    append text "Xring vdd 0 vctrl iref_ring ring_en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n"
    append text " [mismatch::spread vq_ring ring $deviation]\n"
    foreach {name inputs} {ck0 {o1p o1n} ck180 {o1n o1p} ck90 {o3p o3n} ck270 {o3n o3p}
                           ckd {o2p o2n} dummy2 {o2n o2p} dummy4p {o4p o4n} dummy4n {o4n o4p}} {
        append text "X$name vddb 0 iref_cml $inputs $name [mismatch::spread vq_cml2cmos $name $deviation]\n"
    }

    # Load each clock as the loop decks do
    foreach clock {ck0 ck90 ck180 ck270 ckd} {
        append text [loop::load $clock]
    }
    foreach net {iref_pump iref_ring iref_cml vref vlo vhi o1p o1n o2p o2n o3p o3n o4p o4n
                 ckd dummy2 dummy4p dummy4n} {
        append text "Cw_$net $net 0 {cwire}\n"
    }
    return $text
}

# Check the offsets, then read the listed cells
mismatch::check standby_check
mismatch::read_cells [spice::env SIGNOFF_NETLIST]

# Solve one operating point and return its node levels as nodesets
proc levels {name body} {
    set nodeset {}
    foreach line [split [spice::run $name "$body.control\nop\nprint all\n.endc\n"] "\n"] {
        if {[regexp {^\s*([a-z][\w.]*)\s*=\s*(\S+)\s*$} $line -> node level] && ![string match n.* $node]
                && [string is double -strict $level]} {
            append nodeset [format ".nodeset v(%s)=%s\n" $node $level]
        }
    }
    if {![string match "*v(o4p)=*" $nodeset]} {
        error "standby: no parked levels in the log of $name"
    }
    return $nodeset
}

# Find the parked state without offsets at 25 C
# From an all-zero guess only source stepping reaches the parked state at tt_0p70v_25c,
# and at ff_0p735v_m40c it fails even without offsets. Each seed is therefore solved at
# 25 C from this state first, and its transient at the corner starts from those levels.
mismatch::clear
set body [circuit 0.0]
set path [file join $folder standby_cells_nominal.sp]
mismatch::write $path
set nominal [levels standby_nominal_25c "$body.include $path\n.temp 25\n"]
puts "standby: [llength [split [string trim $nominal] \n]] parked levels found without offsets"

# Run every seed
set unparked 0
set worst 0.0
set current 0.0
for {set seed 1} {$seed <= $seeds} {incr seed} {
    expr {srand($seed)}
    mismatch::clear
    set body [circuit $sigma]
    set devices [mismatch::counts]
    foreach cell {vq_bias vq_ring vq_cml2cmos} {
        if {![dict exists $devices $cell]} {
            error "standby: no transistor of $cell received an offset"
        }
    }
    set path [file join $folder standby_cells_$seed.sp]
    mismatch::write $path
    append body ".include $path\n"

    # Solve the seed at 25 C, then start the corner from there
    set nodeset [levels standby_${seed}_25c "$body$nominal.temp 25\n"]
    append body "$nodeset.options method=trap\n"
    foreach output $outputs {
        append body ".meas tran high_$output max v($output)\n.meas tran low_$output min v($output)\n"
    }
    for {set stage 1} {$stage <= 4} {incr stage} {
        append body ".meas tran park_o${stage}p max v(o${stage}p)\n.meas tran park_o${stage}n min v(o${stage}n)\n"
    }
    append body ".meas tran buffer_current avg i(Vbuffers)\n"

    # Bound the step at 20 ps, not 2 ps, because every node of a parked seed is static.
    # A ring that starts to run stops such a run with "timestep too small", so the seed
    # is then run again at 2 ps and judged from that run.
    set transient [format ".tran 2p %g 0 %gp\n" $stop [expr {$step * 1e12}]]
    if {[catch {spice::run standby_$seed $body$transient} log]} {
        if {![string match "*Timestep too small*" $log]} {
            error $log
        }
        puts [format "standby: seed %d stopped at a %g ps step, rerun at 2 ps" $seed [expr {$step * 1e12}]]
        set log [spice::run standby_${seed}_fine "$body.tran 2p $stop\n"]
    }

    set moved {}
    set seed_worst 0.0
    foreach output $outputs {
        set high [spice::value $log high_$output]
        set low [spice::value $log low_$output]
        set distance [expr {min($high, $vdd - $low)}]
        if {$distance > $limit} {
            incr unparked
            lappend moved $output
        }
        set seed_worst [expr {max($seed_worst, $distance)}]
    }
    set worst [expr {max($worst, $seed_worst)}]
    set supply [expr {-[spice::value $log buffer_current] * 1e6}]
    set current [expr {max($current, $supply)}]

    # Find the ring stage parked with the smallest split
    set split {}
    for {set stage 1} {$stage <= 4} {incr stage} {
        set gap [expr {[spice::value $log park_o${stage}n] - [spice::value $log park_o${stage}p]}]
        if {$split eq {} || $gap < $split} {
            set split $gap
            set weakest $stage
        }
    }
    puts [format "standby: seed %d, %d offsets, ring split %.0f mV (stage %d), worst output %.2f mV from its rail, buffers %.1f uA%s" \
        $seed [tcl::mathop::+ {*}[dict values $devices]] [expr {$split * 1e3}] $weakest \
        [expr {$seed_worst * 1e3}] $supply \
        [expr {[llength $moved] ? ", not parked: $moved" : ""}]]
}

spice::figure unparked_outputs $unparked
spice::figure parked_margin_mv [expr {($limit - $worst) * 1e3}]
spice::figure parked_worst_mv [expr {$worst * 1e3}]
spice::figure standby_current_ua $current
