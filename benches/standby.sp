* Standby: buffers behind a gated ring, one mismatch sample
*
* params.spice holds the control source, the sample's cell copies, the
* nodesets from its operating point at 25 C and the transient. To run it by
* hand, put header.spice and cells.spice of a standby run folder beside
* params.spice (or a run's own copy, standby_1.params.spice, renamed), change
* to that folder and run, with SPICE_USERINIT_DIR set to the spice folder that
* signoff writes beside the run folders:
*   ngspice -b <project>/benches/standby.sp
*
* params.spice comes in where the control source stands, because the order
* of the devices sets the solver's matrix order and with it the low digits of
* every result.
.include header.spice
.include cells.spice
Vsupply vdd 0 {vdd}
Vbuffers vddb 0 {vdd}
Vload vload 0 {vdd}
Vbias bias_en 0 {vdd}
Vring ring_en 0 0
.include params.spice

* band 16
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {vdd}

* bias on, ring gated, buffers as in vq_pll
Xbias vdd 0 bias_en iref_pump iref_ring vref vlo vhi vq_bias_bias
Nfold iref_pump iref_pump 0 0 nmos_lvt l=40n nfin=2
Xring vdd 0 vctrl iref_ring ring_en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n vq_ring_ring
Xck0 vddb 0 ring_en o1p o1n ck0 vq_cml2cmos_ck0
Xck180 vddb 0 ring_en o1n o1p ck180 vq_cml2cmos_ck180
Xck90 vddb 0 ring_en o3p o3n ck90 vq_cml2cmos_ck90
Xck270 vddb 0 ring_en o3n o3p ck270 vq_cml2cmos_ck270
Xckd vddb 0 ring_en o2p o2n ckd vq_cml2cmos_ckd
Xdummy2 vddb 0 ring_en o2n o2p dummy2 vq_cml2cmos_dummy2
Xdummy4p vddb 0 ring_en o4p o4n dummy4p vq_cml2cmos_dummy4p
Xdummy4n vddb 0 ring_en o4n o4p dummy4n vq_cml2cmos_dummy4n


* clock loads as in the loop decks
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

* wire loads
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

* levels of the outputs and the parked ring, buffer supply
.meas tran high_ck0 max v(ck0)
.meas tran low_ck0 min v(ck0)
.meas tran high_ck90 max v(ck90)
.meas tran low_ck90 min v(ck90)
.meas tran high_ck180 max v(ck180)
.meas tran low_ck180 min v(ck180)
.meas tran high_ck270 max v(ck270)
.meas tran low_ck270 min v(ck270)
.meas tran high_ckd max v(ckd)
.meas tran low_ckd min v(ckd)
.meas tran high_dummy2 max v(dummy2)
.meas tran low_dummy2 min v(dummy2)
.meas tran high_dummy4p max v(dummy4p)
.meas tran low_dummy4p min v(dummy4p)
.meas tran high_dummy4n max v(dummy4n)
.meas tran low_dummy4n min v(dummy4n)
.meas tran park_o1p max v(o1p)
.meas tran park_o1n min v(o1n)
.meas tran park_o2p max v(o2p)
.meas tran park_o2n min v(o2n)
.meas tran park_o3p max v(o3p)
.meas tran park_o3n min v(o3n)
.meas tran park_o4p max v(o4p)
.meas tran park_o4n min v(o4n)
.meas tran buffer_current avg i(Vbuffers)
.end
