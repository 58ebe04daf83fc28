* Pump, fold and bias for the loop model
*
* Window levels, pump current over the control window at trim code 3 and its
* ratio at code 7, the preset switch's resistance and the hold leakage at 125 C.
* The trim sources come from params.spice. To run it by hand,
* cd to a model bench run folder (it holds header.spice, cells.spice and
* params.spice) and type, with SPICE_USERINIT_DIR set to the spice folder that signoff
* writes beside the run folders,
*   ngspice -b <project>/benches/model_pump.sp
.include header.spice
.include cells.spice
.include params.spice
.options method=trap

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd iref_pump iref_ring vref vlo vhi vq_bias
Nring iref_ring iref_ring 0 0 nmos_lvt l=40n nfin=8
Xfold vdd 0 vctrl vref iref_pump t0 t1 t2 icp_ctl vq_fold
Xpump vdd 0 up upb dn dnb en icp_ctl vc_lo vc_mid vc_hi vlo vref vhi vctrl vq_pump
Vhold vctrl 0 0.35
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 {vdd}
Vlo vc_lo 0 0
Vmid vc_mid 0 0
Vhi vc_hi 0 0

Cw1 iref_pump 0 {cwire}
Cw2 iref_ring 0 {cwire}
Cw4 vref 0 {cwire}
Cw5 vlo 0 {cwire}
Cw6 vhi 0 {cwire}
Cw7 icp_ctl 0 {cwire}

.control
op
echo vlo_v = $&v(vlo)
echo vref_v = $&v(vref)
echo vhi_v = $&v(vhi)
let below = v(vref) - $delta
let above = v(vref) + $delta
set below = $&below
set above = $&above

* up and down currents into vctrl over the window, trim code 3
alter Vup dc=$vdd
alter Vupb dc=0
dc Vhold $low $high $step
let current = i(Vhold)
wrdata pump_up.txt current

* up current at vref with every trim unit on, against code 3
alter Vhold dc=$above
op
let untrimmed = i(Vhold)
set untrimmed = $&untrimmed
alter Vt2 dc=$vdd
op
let ratio = i(Vhold) / $untrimmed
echo trim_ratio_7 = $&ratio
alter Vt2 dc=0
alter Vup dc=0
alter Vupb dc=$vdd
alter Vdn dc=$vdd
alter Vdnb dc=0
dc Vhold $low $high $step
let current = -i(Vhold)
wrdata pump_down.txt current
alter Vdn dc=0
alter Vdnb dc=$vdd

* preset switch to vref, pump off
alter Ven dc=0
alter Vmid dc=$vdd
dc Vhold $below $above $delta
let current = -i(Vhold)
wrdata preset.txt current
alter Vmid dc=0

* hold leakage into vctrl at 125 C, pump off and every preset open
option temp=125
dc Vhold $low $high $step
let current = i(Vhold)
wrdata leak.txt current
.endc
.end
