# Bias block bench

source benches/lib/spice.tcl

set vdd [spice::env SIGNOFF_VDD]

# Load each output as its consumer does: one diode for the fold, one for the
# ring, eight 5 uA diodes for the buffers.
proc loads {suffix} {
    set text ""
    append text "Vmp$suffix ip$suffix lp$suffix 0\n"
    append text "Nlp$suffix lp$suffix lp$suffix 0 0 nmos_lvt l=80n nfin=16\n"
    append text "Vmr$suffix ir$suffix lr$suffix 0\n"
    append text "Nlr$suffix lr$suffix lr$suffix 0 0 nmos_lvt l=40n nfin=8\n"
    append text "Vmc$suffix ic$suffix lc$suffix 0\n"
    for {set buffer 0} {$buffer < 8} {incr buffer} {
        append text "Nlc$suffix$buffer lc$suffix lc$suffix 0 0 nmos_lvt l=40n nfin=2\n"
    }
    return $text
}

# Build the operating-point deck
set body "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
append body "X1 vdd 0 en ip1 ir1 ic1 vref vlo vhi vq_bias\n"
append body [loads 1]
append body "Vdc vddc 0 {vdd}\n"
append body "X2 vddc 0 vddc pc rc cc vrefc vloc vhic vq_bias\n"
append body "Vpc pc 0 0.25\nVrc rc 0 0.25\nVcc cc 0 0.25\n"
append body {
.control
op
let pump_ua = i(vmp1)*1e6
let ring_ua = i(vmr1)*1e6
let cml_ua = i(vmc1)*1e6
let vlo_v = v(vlo)
let vref_v = v(vref)
let vhi_v = v(vhi)
let power_uw = -i(vdd)*v(vdd)*1e6
print pump_ua ring_ua cml_ua vlo_v vref_v vhi_v power_uw
let pump_low_ua = i(vpc)*1e6
let ring_low_ua = i(vrc)*1e6
let cml_low_ua = i(vcc)*1e6
print pump_low_ua ring_low_ua cml_low_ua
alter vpc dc=0.45
alter vrc dc=0.45
alter vcc dc=0.45
alter ven dc=0
op
let pump_high_ua = i(vpc)*1e6
let ring_high_ua = i(vrc)*1e6
let cml_high_ua = i(vcc)*1e6
print pump_high_ua ring_high_ua cml_high_ua
let off_na = (i(vmp1)+i(vmr1)+i(vmc1))*1e9
print off_na
.endc
}

# Run the operating points
puts "bias: operating point, compliance and en low"
set log [spice::run bias_op $body]
set pump [spice::value $log pump_ua]
set ring [spice::value $log ring_ua]
set cml [spice::value $log cml_ua]
set vlo [expr {[spice::value $log vlo_v] * 1000.0}]
set vref [expr {[spice::value $log vref_v] * 1000.0}]
set vhi [expr {[spice::value $log vhi_v] * 1000.0}]
set power [spice::value $log power_uw]
set off [spice::value $log off_na]
puts [format "bias: outputs %.2f / %.2f / %.2f uA, ladder %.1f / %.1f / %.1f mV" \
    $pump $ring $cml $vlo $vref $vhi]

# Report compliance from 0.25 V to 0.45 V at the outputs
set worst 0.0
foreach name {pump ring cml} nominal [list $pump $ring $cml] {
    set low [spice::value $log ${name}_low_ua]
    set high [spice::value $log ${name}_high_ua]
    set spread [expr {100.0 * ($low - $high) / $nominal}]
    puts [format "bias: %s output %.2f uA at 0.25 V, %.2f uA at 0.45 V (%.1f %%)" \
        $name $low $high $spread]
    set worst [expr {max($worst, abs($spread))}]
}
puts [format "bias: worst compliance spread %.1f %% of the loaded current" $worst]
puts [format "bias: en low leaves %.2f nA in all outputs" $off]

# Start from a fast supply ramp
# Keep the step at 100 ps or less here, because coarser steps fail to converge on enb
# at the slow corner while the supply is still near 0.2 V.
set body "Vfast vdd 0 pwl(0 0 10n {vdd})\n"
append body "X1 vdd 0 vdd ip1 ir1 ic1 vr1 vl1 vh1 vq_bias\n"
append body [loads 1]
append body {
.options method=trap
.control
tran 1p 3u 0 100p
let last = length(time) - 1
let fast_pump_ua = i(vmp1)[last]*1e6
let fast_ring_ua = i(vmr1)[last]*1e6
let fast_cml_ua = i(vmc1)[last]*1e6
print fast_pump_ua fast_ring_ua fast_cml_ua
.endc
}

# Run the fast ramp
puts "bias: start-up from a 10 ns supply ramp"
set fast [spice::run bias_fast $body]

# Start from a slow supply ramp
set body "Vslow vdd 0 pwl(0 0 100u {vdd})\n"
append body "X1 vdd 0 vdd ip1 ir1 ic1 vr1 vl1 vh1 vq_bias\n"
append body [loads 1]
append body {
.options method=trap
.control
tran 2n 102u 0 10n
let last = length(time) - 1
let slow_pump_ua = i(vmp1)[last]*1e6
let slow_ring_ua = i(vmr1)[last]*1e6
let slow_cml_ua = i(vmc1)[last]*1e6
print slow_pump_ua slow_ring_ua slow_cml_ua
.endc
}

# Run the slow ramp
puts "bias: start-up from a 100 us supply ramp"
set slow [spice::run bias_slow $body]

# Start from en rising through an inverter pair with the supply up
set body "Vdd vdd 0 {vdd}\n"
append body "Vstep step 0 pulse(0 {vdd} 1u 20p 20p 1 2)\n"
append body "Nstepp stepb step vdd vdd pmos_lvt l=20n nfin=2\n"
append body "Nstepn stepb step 0 0 nmos_lvt l=20n nfin=2\n"
append body "Nenp en stepb vdd vdd pmos_lvt l=20n nfin=2\n"
append body "Nenn en stepb 0 0 nmos_lvt l=20n nfin=2\n"
append body "X1 vdd 0 en ip1 ir1 ic1 vr1 vl1 vh1 vq_bias\n"
append body [loads 1]
append body {
.options method=trap
.control
tran 1p 2u 0 STEP
let last = length(time) - 1
let late_pump_ua = i(vmp1)[last]*1e6
let late_ring_ua = i(vmr1)[last]*1e6
let late_cml_ua = i(vmc1)[last]*1e6
print late_pump_ua late_ring_ua late_cml_ua
.endc
}

# Run the enable step. With ff_0p735v_m40c and high passives the 100 ps step stops
# with "timestep too small" on the driver at the edge, where a 20 ps step runs
# through, so a run that stops is run once more at 20 ps.
puts "bias: start-up from en rising at 1 us"
if {[catch {spice::run bias_enable [string map {STEP 100p} $body]} late]} {
    if {![string match "*Timestep too small*" $late]} {
        error $late
    }
    puts "bias: bias_enable stopped with its step too small at 100 ps, running it again at 20 ps"
    set late [spice::run bias_enable_20p [string map {STEP 20p} $body]]
}

# Preset a loop filter charged to 0.50 V onto vlo through a pump-sized transmission gate
set body "Vdd vdd 0 {vdd}\n"
append body "X1 vdd 0 vdd ip1 ir1 ic1 vref vlo vhi vq_bias\n"
append body [loads 1]
append body "Vgate gate 0 pulse(0 {vdd} 1n 20p 20p 1 2)\n"
append body "Ngatep gateb gate vdd vdd pmos_lvt l=20n nfin=2\n"
append body "Ngaten gateb gate 0 0 nmos_lvt l=20n nfin=2\n"
append body "Npassn vctrl gate vlo 0 nmos_rvt l=20n nfin=2\n"
append body "Npassp vctrl gateb vlo vdd pmos_rvt l=20n nfin=2\n"
append body "Xfilter vctrl 0 vq_lpf\n"
append body {
.ic v(vctrl)=0.5 v(xfilter.nz)=0.5
.options method=trap
.control
tran 1p 1.5u 0 100p
let last = length(time) - 1
let vlo_final = v(vlo)[last]
meas tran preset_ns when v(vctrl)=vlo_final+0.005 fall=last
let vlo_rise_mv = (vecmax(v(vlo)) - vlo_final)*1000
print vlo_final vlo_rise_mv
let preset_ns_value = preset_ns*1e9
print preset_ns_value
.endc
}

# Run the preset
puts "bias: loop filter preset from 0.50 V onto vlo"
set preset [spice::run bias_preset $body vq_lpf]
set settle [spice::value $preset preset_ns_value]
set rise [spice::value $preset vlo_rise_mv]
puts [format "bias: preset settles within 5 mV of vlo %.0f ns after the gate opens, vlo rises %.1f mV at first" \
    [expr {$settle - 1.0}] $rise]

# Compare every start with the operating point
set startup 1
foreach start {fast slow late} log [list $fast $slow $late] {
    set line "bias: $start start"
    foreach name {pump ring cml} nominal [list $pump $ring $cml] {
        set final [spice::value $log ${start}_${name}_ua]
        set error [expr {100.0 * abs($final - $nominal) / $nominal}]
        append line [format ", %s %.2f uA" $name $final]
        if {$error > 2.0} {
            set startup 0
        }
    }
    puts $line
}

# Report the figures
spice::figure iref_pump_ua $pump
spice::figure iref_ring_ua $ring
spice::figure iref_cml_ua $cml
spice::figure vlo_mv $vlo
spice::figure vref_mv $vref
spice::figure vhi_mv $vhi
spice::figure vlo_err_mv [expr {abs($vlo - 200.0)}]
spice::figure vhi_err_mv [expr {abs($vhi - ($vdd * 1000.0 - 200.0))}]
spice::figure bias_power_uw $power
spice::figure startup_ok $startup
