* Detector reset pulse and edge noise
*
* The detector fed with aligned ref and fb edges through driver inverters and loaded
* by the pump's switches, for the reset pulse and the slope of its output inverter,
* and a copy of that inverter, settled before its edge, for its noise. To run it by
* hand, cd to a model bench run folder (it holds header.spice, cells.spice and
* params.spice) and type, with SPICE_USERINIT_DIR set to the spice folder that signoff
* writes beside the run folders,
*   ngspice -b <project>/benches/model_pfd.sp
.include header.spice
.include cells.spice
.include params.spice
.options method=trap

Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Xbias vdd 0 vdd iref_pump iref_ring vref vlo vhi vq_bias
Nring iref_ring iref_ring 0 0 nmos_lvt l=40n nfin=8
Xfold vdd 0 vctrl vref iref_pump t0 t1 t2 icp_ctl vq_fold
Xpump vdd 0 up upb dn dnb en icp_ctl off off off vlo vref vhi vctrl vq_pump
Xpfd vdd 0 ref fb up upb dn dnb vq_pfd
Ven en 0 {vdd}
Voff off 0 0
Vhold vctrl 0 {vlock}

* copy of the detector's output inverter with its load: the next inverter and a pass gate
Nrep_p rep_out rep_in vdd vdd pmos_lvt l=20n nfin=2
Nrep_n rep_out rep_in 0 0 nmos_lvt l=20n nfin=2
Nrep_load_p rep_next rep_out vdd vdd pmos_lvt l=20n nfin=2
Nrep_load_n rep_next rep_out 0 0 nmos_lvt l=20n nfin=2
Nrep_pass_n rep_out vdd rep_pass 0 nmos_lvt l=20n nfin=1
Nrep_pass_p rep_out 0 rep_pass vdd pmos_lvt l=20n nfin=1
Vrep rep_in 0 dc 0 ac 1

Cw1 iref_pump 0 {cwire}
Cw2 iref_ring 0 {cwire}
Cw4 vref 0 {cwire}
Cw5 vlo 0 {cwire}
Cw6 vhi 0 {cwire}
Cw7 icp_ctl 0 {cwire}
Cw8 rep_out 0 {cwire}
Cw9 rep_next 0 {cwire}
Cw10 rep_pass 0 {cwire}

.control
tran 1p $stop 0 2p
meas tran up_rise when v(up)=$half rise=1 td=$settle
meas tran up_fall when v(up)=$half fall=1 td=$settle
meas tran state_low when v(xpfd.up_state)=$low rise=1 td=$settle
meas tran state_high when v(xpfd.up_state)=$high rise=1 td=$settle
let reset_ps = (up_fall - up_rise) * 1e12
let slope_v_per_ps = ($high - $low) / (state_high - state_low) * 1e-12
echo pfd_reset_ps = $&reset_ps
echo pfd_slope_v_per_ps = $&slope_v_per_ps

* noise on the settled output just before its edge, input low
alter Vrep dc = 0
noise v(rep_out) Vrep dec 10 1k 100g
let stage_noise_uv = onoise_total * 1e6
echo pfd_stage_noise_uv = $&stage_noise_uv
.endc
.end
