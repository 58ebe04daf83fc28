* Bias: operating point, output compliance and en low
*
* Nothing in it varies, so params.spice holds only its title. To run it by
* hand, put header.spice and cells.spice of a bias run folder beside params.spice
* (or a run's own copy, bias_op.params.spice, renamed), change to that folder
* and run, with SPICE_USERINIT_DIR set to the spice folder that signoff writes
* beside the run folders:
*   ngspice -b <project>/benches/bias_op.sp
.include header.spice
.include cells.spice
.include params.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
X1 vdd 0 en ip1 ir1 vref vlo vhi vq_bias

* outputs loaded as the fold and the ring load them
Vmp1 ip1 lp1 0
Nlp1 lp1 lp1 0 0 nmos_lvt l=80n nfin=16
Vmr1 ir1 lr1 0
Nlr1 lr1 lr1 0 0 nmos_lvt l=40n nfin=8

* second bias with its outputs held by sources, for compliance
Vdc vddc 0 {vdd}
X2 vddc 0 vddc pc rc vrefc vloc vhic vq_bias
Vpc pc 0 0.25
Vrc rc 0 0.25

.control
op
let pump_ua = i(vmp1)*1e6
let ring_ua = i(vmr1)*1e6
let vlo_v = v(vlo)
let vref_v = v(vref)
let vhi_v = v(vhi)
let power_uw = -i(vdd)*v(vdd)*1e6
print pump_ua ring_ua vlo_v vref_v vhi_v power_uw
let pump_low_ua = i(vpc)*1e6
let ring_low_ua = i(vrc)*1e6
print pump_low_ua ring_low_ua
alter vpc dc=0.45
alter vrc dc=0.45
alter ven dc=0
op
let pump_high_ua = i(vpc)*1e6
let ring_high_ua = i(vrc)*1e6
print pump_high_ua ring_high_ua
let off_na = (i(vmp1)+i(vmr1))*1e9
print off_na
.endc
.end
