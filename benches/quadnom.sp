* Quadrature without mismatch: bias, ring and the eight buffers as in vq_pll
*
* The ring is woken from park at 0.1 ns.
* params.spice holds the control and band sources, the transient and its
* measures. To run it by hand, put header.spice and cells.spice of a quadnom
* run folder beside params.spice (or a run's own copy, quadnom_1.params.spice,
* renamed), change to that folder and run, with SPICE_USERINIT_DIR set to the
* spice folder that signoff writes beside the run folders:
*   ngspice -b <project>/benches/quadnom.sp
*
* params.spice comes in where the control and band sources stand, because the
* order of the devices sets the solver's matrix order and with it the low
* digits of every result.
.include header.spice
.include cells.spice
Vsupply vdd 0 {vdd}
Vbuffers vddb 0 {vdd}
Vload vload 0 {vdd}
Vbias bias_en 0 {vdd}
Venable en 0 pwl(0 0 0.1n 0 0.12n {vdd})
.include params.spice

Xbias vdd 0 bias_en iref_pump iref_ring vref vlo vhi vq_bias
* stands in for the input diode of vq_fold
Nfold iref_pump iref_pump 0 0 nmos_lvt l=40n nfin=2
Xring vdd 0 vctrl iref_ring en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n vq_ring

Xck0 vddb 0 en o1p o1n ck0 vq_cml2cmos
Xck180 vddb 0 en o1n o1p ck180 vq_cml2cmos
Xck90 vddb 0 en o3p o3n ck90 vq_cml2cmos
Xck270 vddb 0 en o3n o3p ck270 vq_cml2cmos
Xckd vddb 0 en o2p o2n ckd vq_cml2cmos
Xdummy2 vddb 0 en o2n o2p dummy2 vq_cml2cmos
Xdummy4p vddb 0 en o4p o4n dummy4p vq_cml2cmos
Xdummy4n vddb 0 en o4n o4p dummy4n vq_cml2cmos

Cl_ck0 ck0 0 10f
Nl_ck0_n1 ck0_x ck0 0 0 nmos_rvt l=20n nfin=3
Nl_ck0_n2 ck0_x ck0 0 0 nmos_rvt l=20n nfin=3
Nl_ck0_p1 ck0_x ck0 vload vload pmos_rvt l=20n nfin=3
Nl_ck0_p2 ck0_x ck0 vload vload pmos_rvt l=20n nfin=3

Cl_ck90 ck90 0 10f
Nl_ck90_n1 ck90_x ck90 0 0 nmos_rvt l=20n nfin=3
Nl_ck90_n2 ck90_x ck90 0 0 nmos_rvt l=20n nfin=3
Nl_ck90_p1 ck90_x ck90 vload vload pmos_rvt l=20n nfin=3
Nl_ck90_p2 ck90_x ck90 vload vload pmos_rvt l=20n nfin=3

Cl_ck180 ck180 0 10f
Nl_ck180_n1 ck180_x ck180 0 0 nmos_rvt l=20n nfin=3
Nl_ck180_n2 ck180_x ck180 0 0 nmos_rvt l=20n nfin=3
Nl_ck180_p1 ck180_x ck180 vload vload pmos_rvt l=20n nfin=3
Nl_ck180_p2 ck180_x ck180 vload vload pmos_rvt l=20n nfin=3

Cl_ck270 ck270 0 10f
Nl_ck270_n1 ck270_x ck270 0 0 nmos_rvt l=20n nfin=3
Nl_ck270_n2 ck270_x ck270 0 0 nmos_rvt l=20n nfin=3
Nl_ck270_p1 ck270_x ck270 vload vload pmos_rvt l=20n nfin=3
Nl_ck270_p2 ck270_x ck270 vload vload pmos_rvt l=20n nfin=3

Cl_ckd ckd 0 10f
Nl_ckd_n1 ckd_x ckd 0 0 nmos_rvt l=20n nfin=3
Nl_ckd_n2 ckd_x ckd 0 0 nmos_rvt l=20n nfin=3
Nl_ckd_p1 ckd_x ckd vload vload pmos_rvt l=20n nfin=3
Nl_ckd_p2 ckd_x ckd vload vload pmos_rvt l=20n nfin=3
Cw_iref_pump iref_pump 0 {cwire}
Cw_iref_ring iref_ring 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_vlo vlo 0 {cwire}
Cw_vhi vhi 0 {cwire}
Cw_o1p o1p 0 {cwire}
Cw_o1n o1n 0 {cwire}
Cw_o2p o2p 0 {cwire}
Cw_o2n o2n 0 {cwire}
Cw_o3p o3p 0 {cwire}
Cw_o3n o3n 0 {cwire}
Cw_o4p o4p 0 {cwire}
Cw_o4n o4n 0 {cwire}
Cw_ckd ckd 0 {cwire}
Cw_dummy2 dummy2 0 {cwire}
Cw_dummy4p dummy4p 0 {cwire}
Cw_dummy4n dummy4n 0 {cwire}

.options method=trap
.save v(ck0) v(ck90) v(ck180) v(ck270) i(Vbuffers)
.end
