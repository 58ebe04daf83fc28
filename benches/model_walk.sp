* Ring walk for the loop model
*
* Bias and ring as wired in vq_pll, every ring node loaded by the input stages of
* two output buffers, started from park by en and walked through band and control
* points by the sources in params.spice, which also sets the maximum step (walk_step).
* To run it by hand, cd to a model bench run
* folder (it holds header.spice, cells.spice and params.spice) and type, with SPICE_USERINIT_DIR set to the spice folder that signoff
* writes beside the run folders,
*   ngspice -b <project>/benches/model_walk.sp
.include header.spice
.include cells.spice
.include params.spice
* abstol=1e-9 lets the walks run at a 2 ps step. With the default 1e-12, 2 ps walks
* stopped with "timestep too small" on the branch current of vdrive, a static source of
* about 1 nA, right after a step of the control or band sources.
.options method=trap abstol=1e-9

Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Xbias vdd 0 vdd iref_pump iref_ring vref vlo vhi vq_bias
Nfold iref_pump iref_pump 0 0 nmos_lvt l=80n nfin=16
Xring vdd 0 vctrl iref_ring en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n vq_ring

* buffer input stages, two on every ring node
Xck0 vdd 0 en o1p o1n ck0 vq_cml2cmos_input
Xck180 vdd 0 en o1n o1p ck180 vq_cml2cmos_input
Xck90 vdd 0 en o3p o3n ck90 vq_cml2cmos_input
Xck270 vdd 0 en o3n o3p ck270 vq_cml2cmos_input
Xckd vdd 0 en o2p o2n ckd vq_cml2cmos_input
Xdummy2 vdd 0 en o2n o2p dummy2 vq_cml2cmos_input
Xdummy4p vdd 0 en o4p o4n dummy4p vq_cml2cmos_input
Xdummy4n vdd 0 en o4n o4p dummy4n vq_cml2cmos_input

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
tran $walk_step $stop 0 $walk_step
wrdata $wave v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n)
.endc
.end
