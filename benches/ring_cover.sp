* Ring walk of the ring bench: bias, ring, ck0's buffer whole and seven input copies
*
* ck0's buffer runs whole, because the bench checks that ck0 swings rail to
* rail. The other seven buffers load the ring as input copies
* (vq_cml2cmos_input, cut from vq_cml2cmos by the bench), since nothing reads
* their outputs. params.spice holds that cell, the band, control and enable
* sources, ck0's load and the run's control variables (walk_step, walk_stop,
* walk_wave). To run it by hand, put header.spice and cells.spice of a ring
* run folder beside params.spice, change to that folder and run, with
* SPICE_USERINIT_DIR set to the spice folder that signoff writes beside the
* run folders:
*   ngspice -b <project>/benches/ring_cover.sp
.include header.spice
.include cells.spice
.include params.spice

.options method=trap
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vbias bias_en 0 {vdd}

* bias, with the fold's input diode on the pump reference
Xbias vdd 0 bias_en iref_pump iref_ring vref vlo vhi vq_bias
Nfold iref_pump iref_pump 0 0 nmos_lvt l=80n nfin=16

* ring and buffers, two buffer inputs on every ring node
Xring vdd 0 vctrl iref_ring en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n vq_ring
Xck0 vdd 0 en o1p o1n ck0 vq_cml2cmos
Xck180 vdd 0 en o1n o1p ck180 vq_cml2cmos_input
Xck90 vdd 0 en o3p o3n ck90 vq_cml2cmos_input
Xck270 vdd 0 en o3n o3p ck270 vq_cml2cmos_input
Xckd vdd 0 en o2p o2n ckd vq_cml2cmos_input
Xdummy2 vdd 0 en o2n o2p dummy2 vq_cml2cmos_input
Xdummy4p vdd 0 en o4p o4n dummy4p vq_cml2cmos_input
Xdummy4n vdd 0 en o4n o4p dummy4n vq_cml2cmos_input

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
save v(ck0) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n)
tran $walk_step $walk_stop 0 $walk_step
wrdata $walk_wave v(ck0) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n)
.endc
.end
