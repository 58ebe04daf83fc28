* Loop settling: transistor bias, fold, pump, filter and detector around the fitted oscillator and divider
*
* The reference runs at 250 MHz through an inverter pair from 0.5 ns.
* params.spice holds five sections: the fitted oscillator and divider, the
* start levels and the control block (run), the divider release (release), the
* pump enable (enable), the trim pins (trim) and the oscillator instance with
* its fit (oscillator). To run it by hand, put header.spice and cells.spice of
* a loop run folder beside params.spice (or the run's own copy,
* settle.params.spice, renamed), change to that folder and run, with
* SPICE_USERINIT_DIR set to the spice folder that signoff writes beside the run
* folders:
*   ngspice -b <project>/benches/loop_settle.sp
*
* Each section comes in where its devices stand, because the order of the
* devices sets the solver's matrix order and with it the low digits of every
* result.
.include header.spice
.include cells.spice
.lib params.spice run

.options method=trap klu
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Ven en 0 {vdd}
Voff off 0 0

Vrefin refin_src 0 pulse(0 {vdd} 0.5n 20p 20p 1.98e-9 4e-9)
Rrefin refin_src refin_a 200
Nrefin_n1 refin_b refin_a 0 0 nmos_lvt l=20n nfin=4
Nrefin_p1 refin_b refin_a vdrive vdrive pmos_lvt l=20n nfin=4
Nrefin_n2 ref refin_b 0 0 nmos_lvt l=20n nfin=4
Nrefin_p2 ref refin_b vdrive vdrive pmos_lvt l=20n nfin=4

.lib params.spice release
Rrelease release_src release_a 200
Nrelease_n1 release_b release_a 0 0 nmos_lvt l=20n nfin=4
Nrelease_p1 release_b release_a vdrive vdrive pmos_lvt l=20n nfin=4
Nrelease_n2 div_rst_n release_b 0 0 nmos_lvt l=20n nfin=4
Nrelease_p2 div_rst_n release_b vdrive vdrive pmos_lvt l=20n nfin=4

.lib params.spice enable
Rpumpon pumpon_src pumpon_a 200
Npumpon_n1 pumpon_b pumpon_a 0 0 nmos_lvt l=20n nfin=4
Npumpon_p1 pumpon_b pumpon_a vdrive vdrive pmos_lvt l=20n nfin=4
Npumpon_n2 pump_en pumpon_b 0 0 nmos_lvt l=20n nfin=4
Npumpon_p2 pump_en pumpon_b vdrive vdrive pmos_lvt l=20n nfin=4

Xbias vdd 0 en iref_pump iref_ring vref vlo vhi vq_bias
.lib params.spice trim
Xfold vdd 0 vctrl vref iref_pump t0 t1 t2 icp_ctl vq_fold
Xpump vdd 0 up upb dn dnb pump_en icp_ctl off off off vlo vref vhi vctrl vq_pump
Xlpf vctrl 0 vq_lpf
Xpfd vdd 0 ref fb up upb dn dnb vq_pfd
.lib params.spice oscillator
Nring iref_ring iref_ring 0 0 nmos_lvt l=40n nfin=8
.end
