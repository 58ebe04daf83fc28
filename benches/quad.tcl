# Quadrature at 3.75 GHz under threshold mismatch
source benches/lib/quad.tcl

set vdd [spice::env SIGNOFF_VDD]
set folder [spice::env SIGNOFF_DIR]
set sigma 0.010
set seeds {101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120}
set window [list 0.20 [expr {$vdd - 0.20}]]
set run_limit 8

# Start the band search where it ended on the current ring, which saves a run and a
# levels solve at ss and ff; the search still measures its way from there
set guesses {tt 18 ss 24 ff 14}
set process [spice::env SIGNOFF_PROCESS]
set start_band [expr {[dict exists $guesses $process] ? [dict get $guesses $process] : 16}]
set cycles $quad::cycles
set period [expr {1.0 / $quad::target}]
lassign [quad::window] start stop

# Run every seed on to QUAD_STOP_NS, for a settling study on the kept waves
if {[info exists ::env(QUAD_STOP_NS)]} {
    if {![string is double -strict $::env(QUAD_STOP_NS)] || $::env(QUAD_STOP_NS) * 1e-9 <= $stop} {
        error "quad: QUAD_STOP_NS holds '$::env(QUAD_STOP_NS)', not a stop after [format %.3f [expr {$stop * 1e9}]] ns"
    }
    set stop [expr {$::env(QUAD_STOP_NS) * 1e-9}]
}

# Take another seed list from QUAD_SEEDS, to rerun a seed alone or to spread many over runs
if {[info exists ::env(QUAD_SEEDS)]} {
    set seeds [split [string trim [regsub -all {[\s,]+} $::env(QUAD_SEEDS) " "]] " "]
    foreach seed $seeds {
        if {![string is integer -strict $seed] || $seed < 0} {
            error "quad: QUAD_SEEDS holds '$seed', not a seed number"
        }
    }
}
if {[llength $seeds] == 0} {
    error "quad: no seed to run"
}

# Take the cells that receive offsets from QUAD_CELLS, to find one block's share
set cells {vq_bias vq_ring vq_cml2cmos}
if {[info exists ::env(QUAD_CELLS)]} {
    set cells [split [string trim [regsub -all {[\s,]+} $::env(QUAD_CELLS) " "]] " "]
}

# Take the form of the unit groups from QUAD_UNITS
set form instances
if {[info exists ::env(QUAD_UNITS)]} {
    set form $::env(QUAD_UNITS)
    if {$form ni {mean instances}} {
        error "quad: QUAD_UNITS holds '$form', not mean or instances"
    }
}
mismatch::form $form
puts "quad: [llength $seeds] seeds ([join $seeds {, }]), sigma [expr {$sigma * 1e3}] mV on every transistor of [join $cells {, }]"
puts [expr {$form eq "mean" ? "quad: a line with m=N takes the mean of its N unit offsets (QUAD_UNITS=mean)"
    : "quad: a line with m=N is written out as N instances with an offset each"}]
puts [format "quad: each run wakes the ring at %.3f ns and measures %s of ck0 from %.3f ns, stopping at %.3f ns" \
    [expr {$quad::enable * 1e9}] [expr {$cycles == 1 ? "one period" : "$cycles periods"}] \
    [expr {$start * 1e9}] [expr {$stop * 1e9}]]

# Check the offsets, then read the listed cells
mismatch::check quad_check
mismatch::read_cells [spice::env SIGNOFF_NETLIST]
set nominal [quad::copies 0.0]

# Solve the parked circuit at 25 C once for each band, as the first guess of every run
set levels [dict create]
proc nodeset {band vctrl} {
    global levels nominal
    if {![dict exists $levels $band]} {
        dict set levels $band [ring::levels quad.sp [quad::params $band $vctrl $nominal] quad_b$band]
    }
    return [dict get $levels $band]
}

# Run the nominal circuit at one point, keeping its output. A point is timed over one
# cycle, which leaves room for a band 40 % slower than the target.
set runs 0
set points [dict create]
proc nominal {band vctrl} {
    global nominal start stop runs points
    incr runs
    set output [quad::run quad_point$runs [quad::params $band $vctrl $nominal] [nodeset $band $vctrl] $start $stop 1]
    dict set points [list $band $vctrl] $output
    set frequency [expr {[spice::value $output frequency_ghz] * 1e9}]
    puts [format "quad: point run %d, band %d, vctrl %.4f V, %.4f GHz" $runs $band $vctrl [expr {$frequency * 1e-9}]]
    return $frequency
}

# Find the band and control voltage of 3.75 GHz without mismatch
lassign [quad::search nominal $window $run_limit $start_band] band vctrl frequency
set output [dict get $points [list $band $vctrl]]
set nominal_phase [spice::value $output phase_err_deg]
set nominal_duty [spice::value $output duty_err_pct]
puts [format "quad: band %d at vctrl %.4f V gives %.4f GHz; without mismatch the spacing error is %.4f deg, the duty error %.4f %%" \
    $band $vctrl [expr {$frequency * 1e-9}] $nominal_phase $nominal_duty]

# Run every seed
set table [file join $folder quad_seeds.txt]
set channel [open $table w]
puts $channel "# seed phase_err_deg duty_err_pct"
set failed {}
foreach seed $seeds {
    expr {srand($seed)}
    set params [quad::params $band $vctrl [quad::copies $sigma $cells]]

    # Run a seed that fails again once, from its own 25 C levels and with two more periods
    # of tail, which covers an operating point that fails and a seed too slow for the window.
    # A clock that misses its edges within a period of ck0 has lost its phase, so it is not retried.
    if {[catch {quad::run quad_seed$seed $params [nodeset $band $vctrl] $start $stop $cycles} output]} {
        if {[regexp {rises \d+ times} $output]} {
            puts "quad: seed $seed failed: $output"
            lappend failed $seed
            continue
        }
        puts "quad: seed $seed stopped ($output), running it again from its own levels with a longer tail"
        set own [ring::levels quad.sp $params quad_seed$seed]
        if {[catch {quad::run quad_seed$seed $params $own $start [expr {$stop + 2 * $period}] $cycles} output]} {
            puts "quad: seed $seed failed: $output"
            lappend failed $seed
            continue
        }
    }

    set spacings {}
    foreach pair {ck0_ck90 ck90_ck180 ck180_ck270 ck270_ck0} {
        lappend spacings [format %.3f [spice::value $output spacing_${pair}_deg]]
    }
    set duties {}
    foreach clock {ck0 ck90 ck180 ck270} {
        lappend duties [format %.3f [spice::value $output duty_${clock}_pct]]
    }
    set phase_error [spice::value $output phase_err_deg]
    set duty_error [spice::value $output duty_err_pct]
    puts [format "quad: seed %d, %.4f GHz, spacings %s deg, duty %s %%, errors %.3f deg and %.3f %%" $seed \
        [spice::value $output frequency_ghz] [join $spacings " / "] [join $duties " / "] $phase_error $duty_error]
    puts $channel "$seed $phase_error $duty_error"
    flush $channel
}
close $channel

# A seed that could not be measured fails the bench, after the worst of the others is shown
if {[llength $failed] > 0} {
    if {[llength $failed] < [llength $seeds]} {
        set worst [exec python3 -m measure.quad worst $table]
        puts [format "quad: over the %d seeds measured, the worst errors are %.3f deg (seed %d) and %.3f %% (seed %d)" \
            [expr {[llength $seeds] - [llength $failed]}] [spice::value $worst phase_err_deg] \
            [spice::value $worst phase_err_seed] [spice::value $worst duty_err_pct] [spice::value $worst duty_err_seed]]
    }
    error "quad: seeds [join $failed {, }] failed"
}

# Take the worst over seeds and phases
set worst [exec python3 -m measure.quad worst $table]
set phase_seed [spice::value $worst phase_err_seed]
set duty_seed [spice::value $worst duty_err_seed]
puts "quad: worst spacing at seed $phase_seed, worst duty at seed $duty_seed (rerun alone with QUAD_SEEDS=$phase_seed)"

spice::figure phase_err_deg [spice::value $worst phase_err_deg]
spice::figure duty_err_pct [spice::value $worst duty_err_pct]
spice::figure phase_err_seed $phase_seed
spice::figure duty_err_seed $duty_seed
spice::figure seeds [llength $seeds]
spice::figure sigma_mv [expr {$sigma * 1e3}]
spice::figure band $band
spice::figure vctrl_v $vctrl
spice::figure freq_ghz [expr {$frequency * 1e-9}]
spice::figure nominal_phase_err_deg $nominal_phase
spice::figure nominal_duty_err_pct $nominal_duty
