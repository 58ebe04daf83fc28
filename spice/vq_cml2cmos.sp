* CML to CMOS buffer
.subckt vq_cml2cmos vdd vss en inp inn out

* enable
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives only the four park gates
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1

* park switches
* 1 fin: they pass the parked ring's rails and only their junctions load the ring when open
Nparkpn inp enb ap vss nmos_lvt l=20n nfin=1
Nparkpp inp en ap vdd pmos_lvt l=20n nfin=1
Nparknn inn enb an vss nmos_lvt l=20n nfin=1
Nparknp inn en an vdd pmos_lvt l=20n nfin=1

* coupling capacitors
* 8 fF: four times the inverters' input, so ap and an keep 0.8 of the ring swing
Ccp inp ap {8f*cspread}
Ccn inn an {8f*cspread}

* feedback resistors
* 100 kOhm: with 8 fF the rail-to-rail feedback current cancels the input only well below 2 GHz,
* and the 0.17 V step of the ring's common mode at the wake is taken up within about 1.5 ns
Rfp ap bp {100k*rspread}
Rfn an bn {100k*rspread}

* self-biased inverters
Ninvpn bp ap vss vss nmos_lvt l=20n nfin=1 m=8 $ 8 x 1 fin: what is left of their offsets moves the edges, so they average most
Ninvpp bp ap vdd vdd pmos_lvt l=20n nfin=1 m=8 $ equal fins put the switching point near 0.34 V
Ninvnn bn an vss vss nmos_lvt l=20n nfin=1 m=8
Ninvnp bn an vdd vdd pmos_lvt l=20n nfin=1 m=8

* cross-coupled pair
* 2 x 1 fin, a quarter of the inverters: ties bp and bn to switch together without holding a state
Nxpn bp bn vss vss nmos_lvt l=20n nfin=1 m=2
Nxpp bp bn vdd vdd pmos_lvt l=20n nfin=1 m=2
Nxnn bn bp vss vss nmos_lvt l=20n nfin=1 m=2
Nxnp bn bp vdd vdd pmos_lvt l=20n nfin=1 m=2

* second inverters
* NMOS 3 x 1 fin over PMOS 2 x 1 fin: a lower switching point on bn centres the duty cycle
Nmidn mid bn vss vss nmos_lvt l=20n nfin=1 m=3
Nmidp mid bn vdd vdd pmos_lvt l=20n nfin=1 m=2
* the same on bp, so that bp and bn carry equal loads
Nsparen spare bp vss vss nmos_lvt l=20n nfin=1 m=3
Nsparep spare bp vdd vdd pmos_lvt l=20n nfin=1 m=2

* output driver
* 8 x 1 fin: 11 fF load with edges under 10 ps, and units because the PMOS makes out's rising edge
Noutn out mid vss vss nmos_lvt l=20n nfin=1 m=8
Noutp out mid vdd vdd pmos_lvt l=20n nfin=1 m=8

* wire loads
Cw1 enb vss {cwire}
Cw2 ap vss {cwire}
Cw3 an vss {cwire}
Cw4 bp vss {cwire}
Cw5 bn vss {cwire}
Cw6 mid vss {cwire}
Cw7 spare vss {cwire}
.ends vq_cml2cmos
