* Bias: start-up from a 10 ns supply ramp
*
* Nothing in it varies, so params.spice holds only its title. To run it by
* hand, put header.spice and cells.spice of a bias run folder beside params.spice
* (or a run's own copy, bias_fast.params.spice, renamed), change to that
* folder and run, with SPICE_USERINIT_DIR set to the spice folder that signoff
* writes beside the run folders:
*   ngspice -b <project>/benches/bias_fast.sp
.include header.spice
.include cells.spice
.include params.spice
Vfast vdd 0 pwl(0 0 10n {vdd})
X1 vdd 0 vdd ip1 ir1 vr1 vl1 vh1 vq_bias

* outputs loaded as the fold and the ring load them
Vmp1 ip1 lp1 0
Nlp1 lp1 lp1 0 0 nmos_lvt l=80n nfin=16
Vmr1 ir1 lr1 0
Nlr1 lr1 lr1 0 0 nmos_lvt l=40n nfin=8

.options method=trap
* Keep the step at 100 ps or less, because coarser steps fail to converge on enb
* at the slow corner while the supply is still near 0.2 V.
.control
tran 1p 3u 0 100p
let last = length(time) - 1
let fast_pump_ua = i(vmp1)[last]*1e6
let fast_ring_ua = i(vmr1)[last]*1e6
print fast_pump_ua fast_ring_ua
.endc
.end
