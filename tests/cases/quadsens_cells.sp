* Cells for the quadsens bench tests, one device of each group

.subckt vq_bias vdd vss en ip ir ic vref vlo vhi
N1 ip en vss vss nmos_lvt l=40n nfin=2
.ends vq_bias

.subckt vq_ring vdd vss vctrl iref en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n
Nin iref iref vss vss nmos_lvt l=40n nfin=1 m=8
Npsink pref iref vss vss nmos_lvt l=40n nfin=8
Nprefdiode pref pref vdd vdd pmos_lvt l=80n nfin=8
Nmainref vbm pref vdd vdd pmos_lvt l=80n nfin=38
Nmaindiode vbm vbm sd vss nmos_lvt l=40n nfin=32
Nfeeddiode vbf vbf sd vss nmos_lvt l=40n nfin=8
Nmainn1_0 o1n o4n tm1_0 vss nmos_slvt l=40n nfin=8
Nmainp1_0 o1p o4p tm1_0 vss nmos_slvt l=40n nfin=8
Nmainp1_4 o1p o4p tm1_4 vss nmos_slvt l=40n nfin=8 m=16
Nfeedp1_0 o1p o3p tf1_0 vss nmos_slvt l=40n nfin=2
Nmaintail1_0 tm1_0 vbm s1_0 vss nmos_lvt l=40n nfin=8
Nfeedtail1_0 tf1_0 vbf s1_0 vss nmos_lvt l=40n nfin=2
Nrun1_0 s1_0 vdd vss vss nmos_lvt l=20n nfin=6
Ntopp1_0 up1_0 vss vdd vdd pmos_lvt l=20n nfin=6
Nmainp3_0 o3p o2n tm3_0 vss nmos_slvt l=40n nfin=8
.ends vq_ring

.subckt vq_cml2cmos vdd vss en inp inn out
Nenbn enb en vss vss nmos_lvt l=20n nfin=1
Ccp inp ap 8f
Rfp ap bp 100k
Ninvpn bp ap vss vss nmos_lvt l=20n nfin=1
Ninvpp bp ap vdd vdd pmos_lvt l=20n nfin=1
Ninvnn bn an vss vss nmos_lvt l=20n nfin=1
Nxpn bp bn vss vss nmos_lvt l=20n nfin=1
Nmidn mid bn vss vss nmos_lvt l=20n nfin=1
Noutn out mid vss vss nmos_lvt l=20n nfin=4
.ends vq_cml2cmos
