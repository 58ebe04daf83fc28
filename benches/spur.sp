* Reference spur: detector, pump, fold, bias and filter held at lock
*
* params.spice holds vq_ring_control (the reference and control amplifier of
* vq_ring, cut from the netlisted cell), the reference and feedback drivers,
* the pump enable, the trim pins, the lock preset (.ic) and the run's control
* variables (spur_step, spur_stop, spur_wave, and spur_levels and spur_uic where
* a run writes its end levels or starts from given levels). To run it by hand, cd to a spur bench run
* folder (it holds header.spice, cells.spice and params.spice) and type, with
* SPICE_USERINIT_DIR set to the spice folder that signoff writes beside the run
* folders,
*   ngspice -b <project>/benches/spur.sp
.include header.spice
.include cells.spice
.include params.spice

.options method=trap
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vbias bias_en 0 {vdd}
Voff off 0 0

* bias, pump current and loop filter as in vq_pll
Xbias vdd 0 bias_en iref_pump iref_ring vref vlo vhi vq_bias
Xfold vdd 0 vctrl vref iref_pump t0 t1 t2 icp_ctl vq_fold
Xpump vdd 0 up upb dn dnb pump_en icp_ctl off off off vlo vref vhi vctrl vq_pump
Xlpf vctrl 0 vq_lpf
Xpfd vdd 0 ref fb up upb dn dnb vq_pfd

* ring's control input and references, running as in lock
Xring vdd 0 vctrl iref_ring 0 vq_ring_control
* wire load
Cw1 iref_pump 0 {cwire}
Cw2 iref_ring 0 {cwire}
Cw4 vref 0 {cwire}
Cw5 vlo 0 {cwire}
Cw6 vhi 0 {cwire}
Cw7 vctrl 0 {cwire}
Cw8 icp_ctl 0 {cwire}
Cw9 up 0 {cwire}
Cw10 upb 0 {cwire}
Cw11 dn 0 {cwire}
Cw12 dnb 0 {cwire}
Cw13 ref 0 {cwire}
Cw14 fb 0 {cwire}

.control
save v(ref) v(fb) v(vctrl) v(xlpf.nz)
if $?spur_uic
  tran 1p $spur_stop 0 $spur_step uic
else
  tran 1p $spur_stop 0 $spur_step
end
if $?spur_levels
  wrnodev $spur_levels
end
wrdata $spur_wave v(ref) v(fb) v(vctrl) v(xlpf.nz)
.endc
.end
