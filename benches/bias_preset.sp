* Bias: loop filter preset onto vlo
*
* params.spice holds the level above the cells (vq_lpf). To run it by hand,
* put header.spice and cells.spice of a bias run folder beside params.spice
* (or a run's own copy, bias_preset.params.spice, renamed), change to that
* folder and run, with SPICE_USERINIT_DIR set to the spice folder that signoff
* writes beside the run folders:
*   ngspice -b <project>/benches/bias_preset.sp
.include header.spice
.include cells.spice
.include params.spice
Vdd vdd 0 {vdd}
X1 vdd 0 vdd ip1 ir1 vref vlo vhi vq_bias

* outputs loaded as the fold and the ring load them
Vmp1 ip1 lp1 0
Nlp1 lp1 lp1 0 0 nmos_lvt l=80n nfin=16
Vmr1 ir1 lr1 0
Nlr1 lr1 lr1 0 0 nmos_lvt l=40n nfin=8

* loop filter charged to 0.50 V, onto vlo through a pump-sized transmission gate
Vgate gate 0 pulse(0 {vdd} 1n 20p 20p 1 2)
Ngatep gateb gate vdd vdd pmos_lvt l=20n nfin=2
Ngaten gateb gate 0 0 nmos_lvt l=20n nfin=2
Npassn vctrl gate vlo 0 nmos_rvt l=20n nfin=2
Npassp vctrl gateb vlo vdd pmos_rvt l=20n nfin=2
Xfilter vctrl 0 vq_lpf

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
.end
