* Pump sweep: bias, fold and pump around a held vctrl, switches held by sources
*
* params.spice holds the control block, the sweeps of Vhold in each switch
* state and trim code, and the files they write. To run it by hand, put
* header.spice and cells.spice of a pump run folder beside params.spice (or a
* run's own copy, pump_sweep.params.spice, renamed), change to that folder and
* run, with SPICE_USERINIT_DIR set to the spice folder that signoff writes
* beside the run folders:
*   ngspice -b <project>/benches/pump_sweep.sp
.include header.spice
.include cells.spice
.include params.spice
.options method=trap

* supplies and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd iref_pump iref_ring vref vlo vhi vq_bias
Vring_sink iref_ring 0 0
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 0
Xfold vdd 0 vctrl vref iref_pump t0 t1 t2 icp_ctl vq_fold
Vpreset_lo vc_lo 0 0
Vpreset_mid vc_mid 0 0
Vpreset_hi vc_hi 0 0

Xpump vdd 0 up upb dn dnb en icp_ctl vc_lo vc_mid vc_hi vlo vref vhi vctrl vq_pump

Vhold vctrl 0 0.35
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 {vdd}
.end
