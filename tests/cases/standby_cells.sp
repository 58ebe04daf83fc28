* Cells for the standby bench tests

.subckt vq_bias vdd vss en ip ir vref vlo vhi
N1 ip en vss vss nmos_lvt l=40n nfin=2 $ bias mirror
N2 ir en vss vss nmos_lvt
+l=40n nfin=2
R1 vref vss 1k
.ends vq_bias

.subckt vq_stage vdd vss inp inn outp outn
N1 outp inp vss vss nmos_lvt l=20n nfin=2
N2 outn inn vss vss nmos_lvt l=20n nfin=2
.ends vq_stage

.subckt vq_ring vdd vss vctrl iref en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n
Ndiode iref iref vss vss nmos_lvt l=40n nfin=8
Xs1 vdd vss o4n o4p o1p o1n vq_stage
Xs2 vdd vss o1p o1n o2p o2n vq_stage m=1
.ends vq_ring

.subckt vq_cml2cmos vdd vss en inp inn out
N1 out inp vss vss nmos_lvt l=20n nfin=2
.ends vq_cml2cmos
