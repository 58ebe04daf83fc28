* Bias: start-up from a 100 us supply ramp
*
* Nothing in it varies, so params.spice holds only its title. To run it by
* hand, put header.spice and cells.spice of a bias run folder beside params.spice
* (or a run's own copy, bias_slow.params.spice, renamed), change to that
* folder and run, with SPICE_USERINIT_DIR set to the spice folder that signoff
* writes beside the run folders:
*   ngspice -b <project>/benches/bias_slow.sp
.include header.spice
.include cells.spice
.include params.spice
Vslow vdd 0 pwl(0 0 100u {vdd})
X1 vdd 0 vdd ip1 ir1 vr1 vl1 vh1 vq_bias

* outputs loaded as the fold and the ring load them
Vmp1 ip1 lp1 0
Nlp1 lp1 lp1 0 0 nmos_lvt l=80n nfin=16
Vmr1 ir1 lr1 0
Nlr1 lr1 lr1 0 0 nmos_lvt l=40n nfin=8

.options method=trap
.control
tran 2n 102u 0 10n
let last = length(time) - 1
let slow_pump_ua = i(vmp1)[last]*1e6
let slow_ring_ua = i(vmr1)[last]*1e6
print slow_pump_ua slow_ring_ua
.endc
.end
