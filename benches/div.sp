* Divider chain: clock drive, ratio pins, reset request and the detector load
*
* ckd comes from a clock source through two inverters, the second a copy of the
* output stage of vq_cml2cmos, which drives ckd in the product. fb drives a
* 2-fin inverter, the size of the detector's fb input. params.spice holds three
* sections: the clock source (clock), the ratio pin and request sources (pins),
* and vq_divchain with the transient and its measures (run). To run it by
* hand, put header.spice and cells.spice of a divreset or divspeed run folder
* beside params.spice (or a run's own copy, such as divspeed_walk.params.spice,
* renamed), change to that folder and run, with SPICE_USERINIT_DIR set to the
* spice folder that signoff writes beside the run folders:
*   ngspice -b <project>/benches/div.sp
*
* Each section comes in where its devices stand, because the order of the
* devices sets the solver's matrix order and with it the low digits of every
* result.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vchain vdd_chain 0 {vdd}

* clock drive
.lib params.spice clock
Ndrive_a_n clock_pre source 0 0 nmos_lvt l=20n nfin=3
Ndrive_a_p clock_pre source vdd vdd pmos_lvt l=20n nfin=4
Ndrive_b_n ckd clock_pre 0 0 nmos_lvt l=20n nfin=12
Ndrive_b_p ckd clock_pre vdd vdd pmos_lvt l=20n nfin=16

* ratio pins and reset request
.lib params.spice pins

* chain and detector load
Xchain vdd_chain 0 ckd p0 p1 p2 request fb vq_divchain
Nload_n fb_load fb 0 0 nmos_lvt l=20n nfin=2
Nload_p fb_load fb vdd vdd pmos_lvt l=20n nfin=2

* wire loads
Cw_clock_pre clock_pre 0 {cwire}
Cw_ckd ckd 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_fb_load fb_load 0 {cwire}

.options method=trap
.lib params.spice run
.end
