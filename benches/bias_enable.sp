* Bias: start-up from en rising with the supply up
*
* params.spice sets the control variable bias_step, the largest time step. To
* run it by hand, put header.spice and cells.spice of a bias run folder beside params.spice
* (or a run's own copy, bias_enable.params.spice, renamed), change to that
* folder and run, with SPICE_USERINIT_DIR set to the spice folder that signoff
* writes beside the run folders:
*   ngspice -b <project>/benches/bias_enable.sp
.include header.spice
.include cells.spice
.include params.spice
Vdd vdd 0 {vdd}

* en rising through an inverter pair at 1 us
Vstep step 0 pulse(0 {vdd} 1u 20p 20p 1 2)
Nstepp stepb step vdd vdd pmos_lvt l=20n nfin=2
Nstepn stepb step 0 0 nmos_lvt l=20n nfin=2
Nenp en stepb vdd vdd pmos_lvt l=20n nfin=2
Nenn en stepb 0 0 nmos_lvt l=20n nfin=2
X1 vdd 0 en ip1 ir1 vr1 vl1 vh1 vq_bias

* outputs loaded as the fold and the ring load them
Vmp1 ip1 lp1 0
Nlp1 lp1 lp1 0 0 nmos_lvt l=80n nfin=16
Vmr1 ir1 lr1 0
Nlr1 lr1 lr1 0 0 nmos_lvt l=40n nfin=8

.options method=trap
.control
tran 1p 2u 0 $bias_step
let last = length(time) - 1
let late_pump_ua = i(vmp1)[last]*1e6
let late_ring_ua = i(vmr1)[last]*1e6
print late_pump_ua late_ring_ua
.endc
.end
