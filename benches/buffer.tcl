# CML-to-CMOS buffers on the running ring
source benches/lib/quad.tcl

set vdd [spice::env SIGNOFF_VDD]
set folder [spice::env SIGNOFF_DIR]
set mode [lindex $argv 0]
if {$mode ni {"" sensitivity}} {
    error "buffer: '$mode' is not a mode (none, or sensitivity)"
}
set sigma 0.010
set seeds {101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120}
set window [list 0.20 [expr {$vdd - 0.20}]]
set run_limit 8
set guesses {tt 18 ss 24 ff 14}
set process [spice::env SIGNOFF_PROCESS]
set start_band [expr {[dict exists $guesses $process] ? [dict get $guesses $process] : 16}]
set period [expr {1.0 / $quad::target}]

# Measure the quad bench's window
set cycles $quad::cycles
lassign [quad::window] start stop

# Run the nominal circuit for 3.5 ns, long enough to see the wake settle
set long_stop [expr {$quad::enable + 3.5e-9}]

# Check the offsets, then read the listed cells
mismatch::check buffer_check
mismatch::read_cells [spice::env SIGNOFF_NETLIST]
set nominal [quad::copies 0.0]

# Solve the parked circuit at 25 C once for each band, as the first guess of every run
set levels [dict create]
proc nodeset {band vctrl} {
    global levels nominal
    if {![dict exists $levels $band]} {
        dict set levels $band [ring::levels quad.sp [quad::params $band $vctrl $nominal] buffer_b$band]
    }
    return [dict get $levels $band]
}

# Time the nominal circuit at one point
set runs 0
proc point {band vctrl} {
    global nominal start stop runs
    incr runs
    set output [quad::run buffer_point$runs [quad::params $band $vctrl $nominal] [nodeset $band $vctrl] $start $stop 1]
    set frequency [expr {[spice::value $output frequency_ghz] * 1e9}]
    puts [format "buffer: point run %d, band %d, vctrl %.4f V, %.4f GHz" $runs $band $vctrl [expr {$frequency * 1e-9}]]
    return $frequency
}

# Find the band and control voltage of 3.75 GHz without mismatch
lassign [quad::search point $window $run_limit $start_band] band vctrl frequency
puts [format "buffer: band %d at vctrl %.4f V gives %.4f GHz" $band $vctrl [expr {$frequency * 1e-9}]]

# Run one sample and return its spacings and duty cycles
proc sample {name copies} {
    global band vctrl start stop cycles
    set output [quad::run $name [quad::params $band $vctrl $copies] [nodeset $band $vctrl] $start $stop $cycles]
    set spacings {}
    foreach pair {ck0_ck90 ck90_ck180 ck180_ck270 ck270_ck0} {
        lappend spacings [spice::value $output spacing_${pair}_deg]
    }
    set duties {}
    foreach clock {ck0 ck90 ck180 ck270} {
        lappend duties [spice::value $output duty_${clock}_pct]
    }
    return [list $output $spacings $duties]
}

proc listed {values} {
    return [join [lmap value $values {format %.3f $value}] " / "]
}

# Sensitivity of the ck0 buffer, one device group at a time
if {$mode eq "sensitivity"} {
    lassign [sample buffer_base $nominal] - base_spacings base_duties
    puts "buffer: nominal spacings [listed $base_spacings] deg, duty [listed $base_duties] %"
    set groups {
        inverter_p_nmos Ninvpn inverter_p_pmos Ninvpp inverter_n_nmos Ninvnn inverter_n_pmos Ninvnp
        cross_p_nmos Nxpn cross_p_pmos Nxpp cross_n_nmos Nxnn cross_n_pmos Nxnp
        second_nmos Nmidn second_pmos Nmidp spare_nmos Nsparen spare_pmos Nsparep
        driver_nmos Noutn driver_pmos Noutp park_p_nmos Nparkpn enable_nmos Nenbn
    }
    foreach {group prefix} $groups {
        lassign [mismatch::shift $nominal vq_cml2cmos_ck0 [list $prefix ${prefix}_*] 0.010] copies hits
        lassign [sample buffer_$group $copies] - spacings duties
        set spacing_change [lmap value $spacings base $base_spacings {expr {$value - $base}}]
        set duty_change [lmap value $duties base $base_duties {expr {$value - $base}}]
        puts "buffer: +10 mV on $group ($hits instances), spacing change [listed $spacing_change] deg, duty change [listed $duty_change] %"
        spice::figure ${group}_spacing_deg [tcl::mathfunc::max {*}[lmap value $spacing_change {expr {abs($value)}}]]
        spice::figure ${group}_duty_pct [tcl::mathfunc::max {*}[lmap value $duty_change {expr {abs($value)}}]]
    }
    exit 0
}

# Run the nominal circuit long, for the delay, the power and the wake
set params [quad::params $band $vctrl $nominal]
set quad_wave [file join $folder buffer_quad.txt]
set taps_wave [file join $folder buffer_taps.txt]
set load_wave [file join $folder buffer_load.txt]
append params [nodeset $band $vctrl]
append params ".control\nset buffer_start = [format %.4e $start]\nset buffer_stop = [format %.4e $long_stop]\n"
append params "set buffer_quad = $quad_wave\nset buffer_taps = $taps_wave\nset buffer_load = $load_wave\nset buffer_step = [lindex $quad::steps 0]\n.endc\n"
set log [spice::run_deck buffer.sp $params buffer_nominal]
set current [expr {-[spice::value $log buffer_current]}]
set level [spice::value $log ring_mean]
set delay [exec python3 -m measure.buffer delay $taps_wave --vdd $vdd --stop $long_stop --start $start]
puts $delay
set settling [exec python3 -m measure.quad settle $quad_wave --vdd $vdd --stop $long_stop --enable $quad::enable]
puts $settling
set load [exec python3 -m measure.buffer load $load_wave --frequency $frequency --start $start --stop $long_stop]
puts $load
set capacitance [spice::value $load input_cap_ff]

# Measure the small-signal coupling corner of one buffer at the ring's mean level
mismatch::clear
set copy [mismatch::spread vq_cml2cmos ck0 0.0]
set input [spice::run_deck buffer_input.sp "[mismatch::text][loop::load ck0].param buffer_level=$level\n" buffer_input]
set corner [expr {[spice::value $input corner_hz] * 1e-6}]
puts [format "buffer: ring mean level %.3f V, input capacitance on the running ring %.3f fF a buffer input, coupling corner %.0f MHz" $level $capacitance $corner]

# Run every seed with offsets on the buffers only
set table [file join $folder buffer_seeds.txt]
set channel [open $table w]
puts $channel "# seed phase_err_deg duty_err_pct"
foreach seed $seeds {
    expr {srand($seed)}
    lassign [sample buffer_seed$seed [quad::copies $sigma vq_cml2cmos]] output spacings duties
    set phase_error [spice::value $output phase_err_deg]
    set duty_error [spice::value $output duty_err_pct]
    puts [format "buffer: seed %d, spacings %s deg, duty %s %%, errors %.3f deg and %.3f %%" $seed \
        [listed $spacings] [listed $duties] $phase_error $duty_error]
    puts $channel "$seed $phase_error $duty_error"
    flush $channel
}
close $channel
set worst [exec python3 -m measure.quad worst $table]

spice::figure band $band
spice::figure vctrl_v $vctrl
spice::figure freq_ghz [expr {$frequency * 1e-9}]
spice::figure input_cap_ff $capacitance
spice::figure input_conductance_us [spice::value $load input_conductance_us]
spice::figure coupling_corner_mhz $corner
spice::figure delay_ps [spice::value $delay delay_ps]
spice::figure settle_ns [spice::value $settling settle_ns]
spice::figure buffer_power_uw [expr {$current * $vdd * 1e6}]
spice::figure phase_err_deg [spice::value $worst phase_err_deg]
spice::figure duty_err_pct [spice::value $worst duty_err_pct]
spice::figure phase_err_seed [spice::value $worst phase_err_seed]
spice::figure duty_err_seed [spice::value $worst duty_err_seed]
