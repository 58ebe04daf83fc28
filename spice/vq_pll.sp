* vane-quad clock generator
.subckt vq_pll vdd vss ref b0 b1 b2 b3 b4 p0 p1 p2 t0 t1 t2 pump_en ring_en bias_en div_rst_n
+ vc_lo vc_mid vc_hi fb ck0 ck90 ck180 ck270

* bias and references
Xbias vdd vss bias_en iref_pump iref_ring vref vlo vhi vq_bias

* gain correction and charge pump
Xfold vdd vss vctrl vref iref_pump t0 t1 t2 icp_ctl vq_fold
Xpump vdd vss up upb dn dnb pump_en icp_ctl vc_lo vc_mid vc_hi vlo vref vhi vctrl vq_pump
Xlpf vctrl vss vq_lpf
Xpfd vdd vss ref fb up upb dn dnb vq_pfd

* oscillator
Xring vdd vss vctrl iref_ring ring_en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n vq_ring

* output buffers, two inputs on every ring node
Xck0 vdd vss ring_en o1p o1n ck0 vq_cml2cmos
Xck180 vdd vss ring_en o1n o1p ck180 vq_cml2cmos
Xck90 vdd vss ring_en o3p o3n ck90 vq_cml2cmos
Xck270 vdd vss ring_en o3n o3p ck270 vq_cml2cmos
Xckd vdd vss ring_en o2p o2n ckd vq_cml2cmos
Xdummy2 vdd vss ring_en o2n o2p dummy2 vq_cml2cmos
Xdummy4p vdd vss ring_en o4p o4n dummy4p vq_cml2cmos
Xdummy4n vdd vss ring_en o4n o4p dummy4n vq_cml2cmos

* feedback divider
Xdiv vdd vss ckd p0 p1 p2 div_rst_n fb vq_divchain

* wire load on every local net
Cw1 iref_pump vss {cwire}
Cw2 iref_ring vss {cwire}
Cw4 vref vss {cwire}
Cw5 vlo vss {cwire}
Cw6 vhi vss {cwire}
Cw7 vctrl vss {cwire}
Cw8 icp_ctl vss {cwire}
Cw9 up vss {cwire}
Cw10 upb vss {cwire}
Cw11 dn vss {cwire}
Cw12 dnb vss {cwire}
Cw13 o1p vss {cwire}
Cw14 o1n vss {cwire}
Cw15 o2p vss {cwire}
Cw16 o2n vss {cwire}
Cw17 o3p vss {cwire}
Cw18 o3n vss {cwire}
Cw19 o4p vss {cwire}
Cw20 o4n vss {cwire}
Cw21 ckd vss {cwire}
Cw22 dummy2 vss {cwire}
Cw23 dummy4p vss {cwire}
Cw24 dummy4n vss {cwire}
.ends vq_pll
