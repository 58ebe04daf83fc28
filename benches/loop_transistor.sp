* Loop on transistors: vq_pll with its pins driven, the clocks loaded as the user's
*
* The ring is enabled at 0.2 ns from its parked state and the divider reset is
* requested at 1 ns, each through an inverter pair. params.spice holds five
* sections: vq_pll (with stand-ins or input copies of the buffers where a run
* asks for them), vq_divchain, the start levels and the control block (run),
* the pump enable, held low or driven (enable), the band, ratio and trim pins
* (pins), the reference source (reference) and the user's clock loads on the
* whole buffers (loads). To run it by hand, put header.spice and cells.spice of a
* loop run folder beside params.spice (or a run's own copy, such as
* transistor_hold.params.spice, renamed), change to that folder and run, with
* SPICE_USERINIT_DIR set to the spice folder that signoff writes beside the run
* folders:
*   ngspice -b <project>/benches/loop_transistor.sp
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
Vload vload 0 {vdd}
Ven en 0 {vdd}

.lib params.spice enable

Voff off 0 0
.lib params.spice pins

Vringon ringon_src 0 pulse(0 {vdd} 2.000000e-10 20p 20p 1 2)
Rringon ringon_src ringon_a 200
Nringon_n1 ringon_b ringon_a 0 0 nmos_lvt l=20n nfin=4
Nringon_p1 ringon_b ringon_a vdrive vdrive pmos_lvt l=20n nfin=4
Nringon_n2 ring_en ringon_b 0 0 nmos_lvt l=20n nfin=4
Nringon_p2 ring_en ringon_b vdrive vdrive pmos_lvt l=20n nfin=4

Vrelease release_src 0 pulse(0 {vdd} 1.000000e-09 20p 20p 1 2)
Rrelease release_src release_a 200
Nrelease_n1 release_b release_a 0 0 nmos_lvt l=20n nfin=4
Nrelease_p1 release_b release_a vdrive vdrive pmos_lvt l=20n nfin=4
Nrelease_n2 div_rst_n release_b 0 0 nmos_lvt l=20n nfin=4
Nrelease_p2 div_rst_n release_b vdrive vdrive pmos_lvt l=20n nfin=4

.lib params.spice reference
Rrefin refin_src refin_a 200
Nrefin_n1 refin_b refin_a 0 0 nmos_lvt l=20n nfin=4
Nrefin_p1 refin_b refin_a vdrive vdrive pmos_lvt l=20n nfin=4
Nrefin_n2 ref refin_b 0 0 nmos_lvt l=20n nfin=4
Nrefin_p2 ref refin_b vdrive vdrive pmos_lvt l=20n nfin=4

Xpll vdd 0 ref b0 b1 b2 b3 b4 p0 p1 p2 t0 t1 t2 pump_en ring_en en div_rst_n off off off fb ck0 ck90 ck180 ck270 vq_pll

.lib params.spice loads
.end
