* Quadrature: bias, ring and the eight buffers as in vq_pll, one mismatch sample
*
* params.spice holds the sample's cell copies (vq_bias_quad, vq_ring_quad and one
* vq_cml2cmos copy a buffer, named after its output), the band, control and enable
* sources, the clock loads and the run's control variables (quad_step, quad_stop,
* quad_wave). To run it by hand, put header.spice and cells.spice of a quad run
* folder beside params.spice (or a seed's copy, quad_seed<N>.params.spice, renamed),
* change to that folder and run, with SPICE_USERINIT_DIR set to the spice folder
* that signoff writes beside the run folders:
*   ngspice -b <project>/benches/quad.sp
.include header.spice
.include cells.spice
.include params.spice

.options method=trap
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vbias bias_en 0 {vdd}

* bias, with the fold's input diode on the pump reference
Xbias vdd 0 bias_en iref_pump iref_ring vref vlo vhi vq_bias_quad
Nfold iref_pump iref_pump 0 0 nmos_lvt l=80n nfin=16

* ring and buffers, two buffer inputs on every ring node
Xring vdd 0 vctrl iref_ring en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n vq_ring_quad
Xck0 vdd 0 en o1p o1n ck0 vq_cml2cmos_ck0
Xck180 vdd 0 en o1n o1p ck180 vq_cml2cmos_ck180
Xck90 vdd 0 en o3p o3n ck90 vq_cml2cmos_ck90
Xck270 vdd 0 en o3n o3p ck270 vq_cml2cmos_ck270
Xckd vdd 0 en o2p o2n ckd vq_cml2cmos_ckd
Xdummy2 vdd 0 en o2n o2p dummy2 vq_cml2cmos_dummy2
Xdummy4p vdd 0 en o4p o4n dummy4p vq_cml2cmos_dummy4p
Xdummy4n vdd 0 en o4n o4p dummy4n vq_cml2cmos_dummy4n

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
Cw16 ckd 0 {cwire}
Cw17 dummy2 0 {cwire}
Cw18 dummy4p 0 {cwire}
Cw19 dummy4n 0 {cwire}
Cw20 en 0 {cwire}

.control
save v(ck0) v(ck90) v(ck180) v(ck270)
tran $quad_step $quad_stop 0 $quad_step
wrdata $quad_wave v(ck0) v(ck90) v(ck180) v(ck270)
.endc
.end
