# Quadrature sensitivity to one device group
source benches/lib/quad.tcl

set vdd [spice::env SIGNOFF_VDD]
set folder [spice::env SIGNOFF_DIR]
set offset 0.010
set window [list 0.20 [expr {$vdd - 0.20}]]
set run_limit 8
set guesses {tt 18 ss 24 ff 14}
set process [spice::env SIGNOFF_PROCESS]
set start_band [expr {[dict exists $guesses $process] ? [dict get $guesses $process] : 16}]
set phases {ck0 ck90 ck180 ck270}
set pairs {ck0_ck90 ck90_ck180 ck180_ck270 ck270_ck0}

# Device groups: name, cell copy and instance patterns. A stage-1 group stands
# for its role in all four stages, and the stage-3 main pair checks that.
set groups {
    {ring_main_pair vq_ring_quad {Nmainp1_*}}
    {ring_feed_pair vq_ring_quad {Nfeedp1_*}}
    {ring_main_tail vq_ring_quad {Nmaintail1_*}}
    {ring_feed_tail vq_ring_quad {Nfeedtail1_*}}
    {ring_run_switch vq_ring_quad {Nrun1_*}}
    {ring_top_switch vq_ring_quad {Ntopp1_*}}
    {ring_references vq_ring_quad {Nin Nin_* Npsink* Nprefdiode* Nmainref* Nmaindiode* Nfeeddiode*}}
    {ring_main_pair_3 vq_ring_quad {Nmainp3_*}}
    {ck0_inverter_p vq_cml2cmos_ck0 {Ninvpn* Ninvpp*}}
    {ck0_inverter_n vq_cml2cmos_ck0 {Ninvnn* Ninvnp*}}
    {ck0_cross_pair vq_cml2cmos_ck0 {Nx*}}
    {ck0_second_inverter vq_cml2cmos_ck0 {Nmid* Nspare*}}
    {ck0_driver vq_cml2cmos_ck0 {Nout*}}
}

# Take a subset of the groups from QUADSENS_GROUPS
if {[info exists ::env(QUADSENS_GROUPS)]} {
    set subset {}
    foreach name [split [string trim [regsub -all {[\s,]+} $::env(QUADSENS_GROUPS) " "]] " "] {
        set index [lsearch -exact -index 0 $groups $name]
        if {$index < 0} {
            error "quadsens: no group '$name'"
        }
        lappend subset [lindex $groups $index]
    }
    set groups $subset
}

lassign [quad::window] start stop
set cycles $quad::cycles
puts [format "quadsens: %+.0f mV on one group at a time, %d groups, cycles measured from %.3f ns to %.3f ns" \
    [expr {$offset * 1e3}] [llength $groups] [expr {$start * 1e9}] [expr {$stop * 1e9}]]

# Read the cells and make the nominal copies
mismatch::check quadsens_check
mismatch::read_cells [spice::env SIGNOFF_NETLIST]
set nominal [quad::copies 0.0]

# Solve the parked circuit once for each band
set levels [dict create]
proc nodeset {band vctrl} {
    global levels nominal
    if {![dict exists $levels $band]} {
        dict set levels $band [ring::levels quad.sp [quad::params $band $vctrl $nominal] quadsens_b$band]
    }
    return [dict get $levels $band]
}

set runs 0
set points [dict create]
proc nominal {band vctrl} {
    global nominal start stop runs points cycles
    incr runs
    set output [quad::run quadsens_point$runs [quad::params $band $vctrl $nominal] [nodeset $band $vctrl] $start $stop $cycles]
    dict set points [list $band $vctrl] $output
    set frequency [expr {[spice::value $output frequency_ghz] * 1e9}]
    puts [format "quadsens: point run %d, band %d, vctrl %.4f V, %.4f GHz" $runs $band $vctrl [expr {$frequency * 1e-9}]]
    return $frequency
}

# Spacings and duty cycles of one run's output
proc readings {output} {
    global pairs phases
    set values {}
    foreach pair $pairs {
        lappend values [spice::value $output spacing_${pair}_deg]
    }
    foreach clock $phases {
        lappend values [spice::value $output duty_${clock}_pct]
    }
    return $values
}

# Find the nominal point
lassign [quad::search nominal $window $run_limit $start_band] band vctrl frequency
set base [readings [dict get $points [list $band $vctrl]]]
puts [format "quadsens: band %d, vctrl %.4f V, %.4f GHz, spacings %s deg, duty %s %%" $band $vctrl \
    [expr {$frequency * 1e-9}] [join [lmap value [lrange $base 0 3] {format %.3f $value}] " / "] \
    [join [lmap value [lrange $base 4 7] {format %.3f $value}] " / "]]

# Run each group
set table [file join $folder quadsens.txt]
set channel [open $table w]
puts $channel "# group units frequency_ghz d_ck0_ck90 d_ck90_ck180 d_ck180_ck270 d_ck270_ck0 d_duty_ck0 d_duty_ck90 d_duty_ck180 d_duty_ck270"
foreach group $groups {
    lassign $group name copy patterns
    lassign [mismatch::shift $nominal $copy $patterns $offset] copies units
    set output [quad::run quadsens_$name [quad::params $band $vctrl $copies] [nodeset $band $vctrl] $start $stop $cycles]
    set changes [lmap value [readings $output] reference $base {expr {$value - $reference}}]
    set spacing [tcl::mathfunc::max {*}[lmap change [lrange $changes 0 3] {expr {abs($change)}}]]
    set duty [tcl::mathfunc::max {*}[lmap change [lrange $changes 4 7] {expr {abs($change)}}]]
    set ghz [spice::value $output frequency_ghz]
    puts [format "quadsens: %s, %d units, %.4f GHz, spacing change %s deg, duty change %s %%" $name $units $ghz \
        [join [lmap change [lrange $changes 0 3] {format %+.3f $change}] " / "] \
        [join [lmap change [lrange $changes 4 7] {format %+.3f $change}] " / "]]
    puts $channel "$name $units $ghz [join [lmap change $changes {format %.4f $change}]]"
    flush $channel
    spice::figure ${name}_spacing_deg $spacing
    spice::figure ${name}_duty_pct $duty
    spice::figure ${name}_freq_ghz $ghz
}
close $channel

spice::figure band $band
spice::figure vctrl_v $vctrl
spice::figure freq_ghz [expr {$frequency * 1e-9}]
spice::figure offset_mv [expr {$offset * 1e3}]
