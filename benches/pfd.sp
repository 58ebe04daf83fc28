* Phase detector: detector and pump switches, clocks through inverter pairs
*
* The pump holds vctrl mid-window and Vhold senses its charge. The feedback
* clock lags the reference by the parameter shift. params.spice holds the
* control block, one transient a phase error. To run it by hand, put
* header.spice and cells.spice of a pfd run folder beside params.spice, change
* to that folder and run, with SPICE_USERINIT_DIR set to the spice folder that
* signoff writes beside the run folders:
*   ngspice -b <project>/benches/pfd.sp
.include header.spice
.include cells.spice
.include params.spice
.options method=trap
.param shift=0

* supplies and static inputs
Vdd vdd 0 {vdd}
Ien vdd icp_ctl 10u
Ven en 0 {vdd}
Vlo vlo 0 0.2
Vmid vref 0 {vdd/2}
Vhi vhi 0 {vdd-0.2}
Vpreset_lo vc_lo 0 0
Vpreset_mid vc_mid 0 0
Vpreset_hi vc_hi 0 0

* hold vctrl mid-window and sense the pump charge
Vhold vctrl 0 {vdd/2}

* reference and feedback clocks through inverter pairs
Vref_source ref_source 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vfb_source fb_source 0 pulse(0 {vdd} {1n+shift} 20p 20p 1.98n 4n)
Nref_p1 ref_inner ref_source vdd vdd pmos_lvt l=20n nfin=2
Nref_n1 ref_inner ref_source 0 0 nmos_lvt l=20n nfin=2
Nref_p2 ref ref_inner vdd vdd pmos_lvt l=20n nfin=2
Nref_n2 ref ref_inner 0 0 nmos_lvt l=20n nfin=2
Nfb_p1 fb_inner fb_source vdd vdd pmos_lvt l=20n nfin=2
Nfb_n1 fb_inner fb_source 0 0 nmos_lvt l=20n nfin=2
Nfb_p2 fb fb_inner vdd vdd pmos_lvt l=20n nfin=2
Nfb_n2 fb fb_inner 0 0 nmos_lvt l=20n nfin=2

* detector into the pump switches
Xpfd vdd 0 ref fb up upb dn dnb vq_pfd
Xpump vdd 0 up upb dn dnb en icp_ctl vc_lo vc_mid vc_hi vlo vref vhi vctrl vq_pump
.end
