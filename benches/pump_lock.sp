* Pump lock: bias, fold, pump and detector at zero phase error, vctrl held
*
* params.spice holds the control block, one transient a lock point. To run it
* by hand, put header.spice and cells.spice of a pump run folder beside
* params.spice (or a run's own copy, pump_lock.params.spice, renamed), change
* to that folder and run, with SPICE_USERINIT_DIR set to the spice folder that
* signoff writes beside the run folders:
*   ngspice -b <project>/benches/pump_lock.sp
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

Vref_source ref_source 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vfb_source fb_source 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Nref_p1 ref_inner ref_source vdd vdd pmos_lvt l=20n nfin=2
Nref_n1 ref_inner ref_source 0 0 nmos_lvt l=20n nfin=2
Nref_p2 ref ref_inner vdd vdd pmos_lvt l=20n nfin=2
Nref_n2 ref ref_inner 0 0 nmos_lvt l=20n nfin=2
Nfb_p1 fb_inner fb_source vdd vdd pmos_lvt l=20n nfin=2
Nfb_n1 fb_inner fb_source 0 0 nmos_lvt l=20n nfin=2
Nfb_p2 fb fb_inner vdd vdd pmos_lvt l=20n nfin=2
Nfb_n2 fb fb_inner 0 0 nmos_lvt l=20n nfin=2
Xpfd vdd 0 ref fb up upb dn dnb vq_pfd
Ven en 0 {vdd}
Vhold vctrl 0 0.35
.end
