* Pump step: a 1 ns lead of ref into the loop filter, then aligned cycles
*
* Nothing in it varies, so params.spice holds only its title. To run it by
* hand, put header.spice and cells.spice of a pump run folder beside
* params.spice (or a run's own copy, pump_step.params.spice, renamed), change
* to that folder and run, with SPICE_USERINIT_DIR set to the spice folder that
* signoff writes beside the run folders:
*   ngspice -b <project>/benches/pump_step.sp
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

Vref_source ref_source 0 pulse(0 {vdd} 1.99n 20p 20p 1.98n 4n)
Vfb_source fb_source 0 pwl(0 0 2.99n 0 3.01n {vdd} 4.5n {vdd} 4.52n 0 5.99n 0 6.01n {vdd} 7.98n {vdd} 8.0n 0 9.99n 0 10.01n {vdd} 11.98n {vdd} 12.0n 0 13.99n 0 14.01n {vdd} 15.98n {vdd} 16.0n 0 17.99n 0 18.01n {vdd} 19.98n {vdd} 20.0n 0 21.99n 0 22.01n {vdd} 23.98n {vdd} 24.0n 0 25.99n 0 26.01n {vdd} 27.98n {vdd} 28.0n 0)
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

Xlpf vctrl 0 vq_lpf
.ic v(vctrl)=0.35 v(xlpf.nz)=0.35
.tran 1p 30n 0 1p
.meas tran vctrl_before find v(vctrl) at=1.5n
.meas tran vctrl_after avg v(vctrl) from=26n to=30n
.end
