# Buffers behind a gated ring under threshold mismatch
source benches/lib/spice.tcl
source benches/lib/mismatch.tcl

set vdd [spice::env SIGNOFF_VDD]
set folder [spice::env SIGNOFF_DIR]
set seeds 20
set sigma 0.010
set stop 2e-9
set step 20e-12
set vctrl [expr {$vdd / 2}]
set outputs {ck0 ck90 ck180 ck270 ckd dummy2 dummy4p dummy4n}
set limit [expr {0.1 * $vdd}]

# Take the form of the unit groups from STANDBY_UNITS
set form instances
if {[info exists ::env(STANDBY_UNITS)]} {
    set form $::env(STANDBY_UNITS)
    if {$form ni {mean instances}} {
        error "standby: STANDBY_UNITS holds '$form', not mean or instances"
    }
}
mismatch::form $form
if {$form eq "mean"} {
    puts "standby: a line with m=N takes the mean of its N unit offsets (STANDBY_UNITS=mean)"
}

# Copy the bias, the ring and the eight buffers in the order the draws were made
proc copies {deviation} {
    mismatch::spread vq_bias bias $deviation
    mismatch::spread vq_ring ring $deviation
    foreach name {ck0 ck180 ck90 ck270 ckd dummy2 dummy4p dummy4n} {
        mismatch::spread vq_cml2cmos $name $deviation
    }
}

# Check the offsets, then read the listed cells
mismatch::check standby_check
mismatch::read_cells [spice::env SIGNOFF_NETLIST]

# Solve one operating point and return its node levels as nodesets
proc levels {name params} {
    set nodeset {}
    foreach line [split [spice::run_deck standby_park.sp $params $name] "\n"] {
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
copies 0.0
set path [file join $folder standby_cells_nominal.sp]
mismatch::write $path
set nominal [levels standby_nominal_25c "Vctrl vctrl 0 $vctrl\n.include $path\n"]
puts "standby: [llength [split [string trim $nominal] \n]] parked levels found without offsets"

# Run every seed
set unparked 0
set worst 0.0
set current 0.0
for {set seed 1} {$seed <= $seeds} {incr seed} {
    expr {srand($seed)}
    mismatch::clear
    copies $sigma
    set devices [mismatch::counts]
    foreach cell {vq_bias vq_ring vq_cml2cmos} {
        if {![dict exists $devices $cell]} {
            error "standby: no transistor of $cell received an offset"
        }
    }
    set path [file join $folder standby_cells_$seed.sp]
    mismatch::write $path
    set params "Vctrl vctrl 0 $vctrl\n.include $path\n"

    # Solve the seed at 25 C, then start the corner from there
    set nodeset [levels standby_${seed}_25c "$params$nominal"]
    append params $nodeset

    # Bound the step at 20 ps, not 2 ps, because every node of a parked seed is static.
    # A ring that starts to run stops such a run with "timestep too small", so the seed
    # is then run again at 2 ps and judged from that run.
    set transient [format ".tran 2p %g 0 %gp\n" $stop [expr {$step * 1e12}]]
    if {[catch {spice::run_deck standby.sp $params$transient standby_$seed} log]} {
        if {![string match "*Timestep too small*" $log]} {
            error $log
        }
        puts [format "standby: seed %d stopped at a %g ps step, rerun at 2 ps" $seed [expr {$step * 1e12}]]
        set log [spice::run_deck standby.sp "$params.tran 2p $stop\n" standby_${seed}_fine]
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
