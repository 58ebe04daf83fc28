* Ring probe: bias and ring alone
*
* A cheap first look at the ring's frequency per band code, used to choose the
* points of the full walk (ring_walk.sp). params.spice holds the band, control
* and enable sources and the run's control variables (walk_step, walk_stop, walk_wave). To
* run it by hand, put header.spice and cells.spice of a ring run folder beside
* params.spice, change to that folder and run, with SPICE_USERINIT_DIR set to
* the spice folder that signoff writes beside the run folders:
*   ngspice -b <project>/benches/ring_probe.sp
.include header.spice
.include cells.spice
.include params.spice

.options method=trap
Vdd vdd 0 {vdd}
Vbias bias_en 0 {vdd}

Xbias vdd 0 bias_en iref_pump iref_ring vref vlo vhi vq_bias
Nfold iref_pump iref_pump 0 0 nmos_lvt l=80n nfin=16
Xring vdd 0 vctrl iref_ring en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n vq_ring

* wire load
Cw1 iref_pump 0 {cwire}
Cw2 iref_ring 0 {cwire}
Cw4 vref 0 {cwire}
Cw5 vlo 0 {cwire}
Cw6 vhi 0 {cwire}
Cw7 vctrl 0 {cwire}
Cw8 o1p 0 {cwire}
Cw9 o1n 0 {cwire}
Cw10 o2p 0 {cwire}
Cw11 o2n 0 {cwire}
Cw12 o3p 0 {cwire}
Cw13 o3n 0 {cwire}
Cw14 o4p 0 {cwire}
Cw15 o4n 0 {cwire}
Cw16 en 0 {cwire}

.control
save v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n)
tran $walk_step $walk_stop 0 $walk_step
wrdata $walk_wave v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n)
.endc
.end
