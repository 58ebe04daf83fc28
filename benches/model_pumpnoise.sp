* Pump noise while both switches conduct
*
* Bias, fold and pump with up and dn held high, as during the detector's reset pulse,
* and vctrl held at the lock voltage by a source whose current noise is read through a
* 1 Ohm transresistance. To run it by hand, cd to a model bench run folder (it holds
* header.spice, cells.spice and params.spice) and type, with SPICE_USERINIT_DIR set to the spice folder that signoff
* writes beside the run folders,
*   ngspice -b <project>/benches/model_pumpnoise.sp
.include header.spice
.include cells.spice
.include params.spice

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd iref_pump iref_ring vref vlo vhi vq_bias
Nring iref_ring iref_ring 0 0 nmos_lvt l=40n nfin=8
Xfold vdd 0 vctrl vref iref_pump t0 t1 t2 icp_ctl vq_fold
Xpump vdd 0 up upb dn dnb en icp_ctl off off off vlo vref vhi vctrl vq_pump
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Ven en 0 {vdd}
Voff off 0 0
Vhold vctrl 0 {vlock}
Hsense sense 0 Vhold 1

* noise analyses need an input source with an ac value; this one drives nothing else
Vinput quiet 0 dc 0 ac 1
Rquiet quiet 0 1 noisy=0

Cw1 iref_pump 0 {cwire}
Cw2 iref_ring 0 {cwire}
Cw4 vref 0 {cwire}
Cw5 vlo 0 {cwire}
Cw6 vhi 0 {cwire}
Cw7 icp_ctl 0 {cwire}

.control
noise v(sense) Vinput dec $decade $fmin $fmax
setplot previous
wrdata pumpnoise.txt onoise_spectrum
.endc
.end
