# Ring oscillator decks

namespace eval ring {
    # The ring starts from a kick at time zero, runs past its start-up and
    # is timed over a few ck0 periods. The run is long enough for the slowest
    # frequency expected (GHz), and the step is about a hundredth of a period.
    variable settle 0.4e-9
    variable periods 2
    variable slowest 1.5
    variable step 2e-12
}

# Band bits as supply levels
proc ring::bits {band} {
    if {![string is integer -strict $band] || $band < 0 || $band > 31} {
        error "ring: band '$band' is not a code from 0 to 31"
    }
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}]
        append text "Vb$bit b$bit 0 $level\n"
    }
    return $text
}

# Load a phase output like the user's clock input: 10 fF and an INVx2 gate
proc ring::load {node} {
    return [string map [list @O $node] {
Cl_@O @O 0 10f
Nl_@O_n @O_x @O 0 0 nmos_rvt l=20n nfin=3
Nl_@O_p @O_x @O vdd vdd pmos_rvt l=20n nfin=3
Cw_@O_x @O_x 0 {cwire}
}]
}

# Bias, ring and the eight buffers as wired in vq_pll, with the control
# voltage from a bench source. Each control voltage in the list is run in
# turn in the same deck, and each run prints freq (Hz) and swing (V, the
# peak-to-peak of o1p over the timed periods).
proc ring::body {band vctrls} {
    variable settle
    variable periods
    variable slowest
    variable step
    if {[llength $vctrls] == 0} {
        error "ring: no control voltage given"
    }
    foreach vctrl $vctrls {
        if {![string is double -strict $vctrl] || $vctrl < 0 || $vctrl > 1} {
            error "ring: control voltage '$vctrl' is not a level in volts"
        }
    }
    set vdd [spice::env SIGNOFF_VDD]
    set half [expr {$vdd / 2}]
    set low [expr {$vdd - 0.4}]
    set last [expr {$periods + 1}]
    set stop [format %.3g [expr {$settle + ($periods + 1.5) / ($slowest * 1e9)}]]

    set text "
.options method=trap
.param vcset=[lindex $vctrls 0]
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vc vctrl 0 {vcset}
[ring::bits $band]
Xbias vdd 0 en iref_pump iref_ring iref_cml vref vlo vhi vq_bias
Nfold iref_pump iref_pump 0 0 nmos_lvt l=80n nfin=16
Xring vdd 0 vctrl iref_ring en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n vq_ring
Xck0 vdd 0 iref_cml o1p o1n ck0 vq_cml2cmos
Xck180 vdd 0 iref_cml o1n o1p ck180 vq_cml2cmos
Xck90 vdd 0 iref_cml o3p o3n ck90 vq_cml2cmos
Xck270 vdd 0 iref_cml o3n o3p ck270 vq_cml2cmos
Xckd vdd 0 iref_cml o2p o2n ckd vq_cml2cmos
Xdummy2 vdd 0 iref_cml o2n o2p dummy2 vq_cml2cmos
Xdummy4p vdd 0 iref_cml o4p o4n dummy4p vq_cml2cmos
Xdummy4n vdd 0 iref_cml o4n o4p dummy4n vq_cml2cmos
[ring::load ck0][ring::load ck90][ring::load ck180][ring::load ck270][ring::load ckd]"
    foreach net {iref_pump iref_ring iref_cml vref vlo vhi vctrl o1p o1n o2p o2n o3p o3n o4p o4n dummy2 dummy4p dummy4n} {
        append text "Cw_$net $net 0 {cwire}\n"
    }
    append text "
.ic v(o1p)=$vdd v(o1n)=$low
.control
save v(ck0) v(o1p)
"
    set first 1
    foreach vctrl $vctrls {
        if {!$first} {
            append text "alterparam vcset=$vctrl\nreset\n"
        }
        set first 0
        append text "tran $step $stop 0 $step
meas tran clocktop max v(ck0) from=$settle to=$stop
meas tran clockbottom min v(ck0) from=$settle to=$stop
meas tran ringtop max v(o1p) from=$settle to=$stop
meas tran ringbottom min v(o1p) from=$settle to=$stop
let freq = 0
if clocktop - clockbottom > $half
  meas tran ringstart when v(ck0)=$half rise=1 from=$settle
  meas tran ringend when v(ck0)=$half rise=$last from=$settle
  let freq = $periods / (ringend - ringstart)
end
let swing = ringtop - ringbottom
print freq
print swing
destroy all
"
    }
    append text ".endc\n"
    return $text
}

# Frequencies (GHz) and swings (V) of one band at each control voltage, from
# one deck. A point where the ring is dead fails the run, or reads 0 GHz when
# dead points are allowed.
proc ring::measure {band vctrls {name ""} {allow_dead false}} {
    if {$name eq ""} {
        set name "ring_b$band"
    }
    set log [spice::run $name [ring::body $band $vctrls]]
    set frequencies [spice::values $log freq]
    set swings [spice::values $log swing]
    if {[llength $frequencies] != [llength $vctrls] || [llength $swings] != [llength $vctrls]} {
        error "ring: band $band gave [llength $frequencies] frequencies for [llength $vctrls] control voltages"
    }
    set results {}
    foreach frequency $frequencies swing $swings vctrl $vctrls {
        if {![string is double -strict $frequency] || ![string is double -strict $swing]} {
            error "ring: band $band at $vctrl V reads freq '$frequency', swing '$swing'"
        }
        if {$frequency <= 0} {
            if {!$allow_dead} {
                error "ring: band $band did not oscillate at $vctrl V"
            }
            set frequency 0
        }
        lappend results [expr {$frequency / 1e9}] $swing
    }
    return $results
}

# Frequency in GHz of one band at one control voltage
proc ring::frequency {band vctrl} {
    return [lindex [ring::measure $band [list $vctrl]] 0]
}
