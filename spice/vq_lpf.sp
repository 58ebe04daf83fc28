* Loop filter
.subckt vq_lpf vctrl vss
* series zero at 2.0 MHz with C1
R1 vctrl nz {8k*rspread}
C1 nz vss {10p*cspread}
* ripple pole at 40 MHz, C1/20
C2 vctrl vss {0.5p*cspread}
Cw nz vss {cwire}
.ends vq_lpf
