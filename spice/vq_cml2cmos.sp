* CML to CMOS buffer
.subckt vq_cml2cmos vdd vss iref inp inn out

* tail mirror
* 1 fin at l=40n: takes its 5 uA share of iref at 0.37 V gate
Nbias iref iref vss vss nmos_lvt l=40n nfin=1
* 4 x 5 fins at l=40n: 20:1 mirror, about 90 uA with 0.15 V on the tail
Ntail1 tail iref vss vss nmos_lvt l=40n nfin=5
Ntail2 tail iref vss vss nmos_lvt l=40n nfin=5
Ntail3 tail iref vss vss nmos_lvt l=40n nfin=5
Ntail4 tail iref vss vss nmos_lvt l=40n nfin=5

* input pair
* 8 x 1 fin each side: 8 instances bring 10 mV to 3.5 mV a side, 1 fin keeps the ring load small
Ninp1 diffn inp tail vss nmos_lvt l=20n nfin=1
Ninp2 diffn inp tail vss nmos_lvt l=20n nfin=1
Ninp3 diffn inp tail vss nmos_lvt l=20n nfin=1
Ninp4 diffn inp tail vss nmos_lvt l=20n nfin=1
Ninp5 diffn inp tail vss nmos_lvt l=20n nfin=1
Ninp6 diffn inp tail vss nmos_lvt l=20n nfin=1
Ninp7 diffn inp tail vss nmos_lvt l=20n nfin=1
Ninp8 diffn inp tail vss nmos_lvt l=20n nfin=1
Ninn1 diffp inn tail vss nmos_lvt l=20n nfin=1
Ninn2 diffp inn tail vss nmos_lvt l=20n nfin=1
Ninn3 diffp inn tail vss nmos_lvt l=20n nfin=1
Ninn4 diffp inn tail vss nmos_lvt l=20n nfin=1
Ninn5 diffp inn tail vss nmos_lvt l=20n nfin=1
Ninn6 diffp inn tail vss nmos_lvt l=20n nfin=1
Ninn7 diffp inn tail vss nmos_lvt l=20n nfin=1
Ninn8 diffp inn tail vss nmos_lvt l=20n nfin=1

* resistor loads
* 6 kOhm: about 0.5 V swing, crossing near 0.44 V
Rloadp vdd diffp {6k*rspread}
Rloadn vdd diffn {6k*rspread}

* first inverters
* NMOS 4 x 2 fins over PMOS 4 x 1 fin: the crossing sits above the 0.31 V threshold, so the pull-down must overpower the keeper
Nlatchpn1 latchp diffn vss vss nmos_lvt l=20n nfin=2
Nlatchpn2 latchp diffn vss vss nmos_lvt l=20n nfin=2
Nlatchpn3 latchp diffn vss vss nmos_lvt l=20n nfin=2
Nlatchpn4 latchp diffn vss vss nmos_lvt l=20n nfin=2
Nlatchpp1 latchp diffn vdd vdd pmos_lvt l=20n nfin=1
Nlatchpp2 latchp diffn vdd vdd pmos_lvt l=20n nfin=1
Nlatchpp3 latchp diffn vdd vdd pmos_lvt l=20n nfin=1
Nlatchpp4 latchp diffn vdd vdd pmos_lvt l=20n nfin=1
Nlatchnn1 latchn diffp vss vss nmos_lvt l=20n nfin=2
Nlatchnn2 latchn diffp vss vss nmos_lvt l=20n nfin=2
Nlatchnn3 latchn diffp vss vss nmos_lvt l=20n nfin=2
Nlatchnn4 latchn diffp vss vss nmos_lvt l=20n nfin=2
Nlatchnp1 latchn diffp vdd vdd pmos_lvt l=20n nfin=1
Nlatchnp2 latchn diffp vdd vdd pmos_lvt l=20n nfin=1
Nlatchnp3 latchn diffp vdd vdd pmos_lvt l=20n nfin=1
Nlatchnp4 latchn diffp vdd vdd pmos_lvt l=20n nfin=1

* cross-coupled keeper
* 4 x 1 fin: pulls both edges to the crossing, weaker than the first inverters to avoid hysteresis
Nkeeppn1 latchp latchn vss vss nmos_lvt l=20n nfin=1
Nkeeppn2 latchp latchn vss vss nmos_lvt l=20n nfin=1
Nkeeppn3 latchp latchn vss vss nmos_lvt l=20n nfin=1
Nkeeppn4 latchp latchn vss vss nmos_lvt l=20n nfin=1
Nkeeppp1 latchp latchn vdd vdd pmos_lvt l=20n nfin=1
Nkeeppp2 latchp latchn vdd vdd pmos_lvt l=20n nfin=1
Nkeeppp3 latchp latchn vdd vdd pmos_lvt l=20n nfin=1
Nkeeppp4 latchp latchn vdd vdd pmos_lvt l=20n nfin=1
Nkeepnn1 latchn latchp vss vss nmos_lvt l=20n nfin=1
Nkeepnn2 latchn latchp vss vss nmos_lvt l=20n nfin=1
Nkeepnn3 latchn latchp vss vss nmos_lvt l=20n nfin=1
Nkeepnn4 latchn latchp vss vss nmos_lvt l=20n nfin=1
Nkeepnp1 latchn latchp vdd vdd pmos_lvt l=20n nfin=1
Nkeepnp2 latchn latchp vdd vdd pmos_lvt l=20n nfin=1
Nkeepnp3 latchn latchp vdd vdd pmos_lvt l=20n nfin=1
Nkeepnp4 latchn latchp vdd vdd pmos_lvt l=20n nfin=1

* second inverters
* NMOS 4 x 2 fins over PMOS 4 x 1 fin: a faster rise on out centres the duty cycle on the ring waveform
Ndriven1 drive latchp vss vss nmos_lvt l=20n nfin=2
Ndriven2 drive latchp vss vss nmos_lvt l=20n nfin=2
Ndriven3 drive latchp vss vss nmos_lvt l=20n nfin=2
Ndriven4 drive latchp vss vss nmos_lvt l=20n nfin=2
Ndrivep1 drive latchp vdd vdd pmos_lvt l=20n nfin=1
Ndrivep2 drive latchp vdd vdd pmos_lvt l=20n nfin=1
Ndrivep3 drive latchp vdd vdd pmos_lvt l=20n nfin=1
Ndrivep4 drive latchp vdd vdd pmos_lvt l=20n nfin=1
* same as the drive inverter, so latchn carries the load of latchp
Nsparen1 spare latchn vss vss nmos_lvt l=20n nfin=2
Nsparen2 spare latchn vss vss nmos_lvt l=20n nfin=2
Nsparen3 spare latchn vss vss nmos_lvt l=20n nfin=2
Nsparen4 spare latchn vss vss nmos_lvt l=20n nfin=2
Nsparep1 spare latchn vdd vdd pmos_lvt l=20n nfin=1
Nsparep2 spare latchn vdd vdd pmos_lvt l=20n nfin=1
Nsparep3 spare latchn vdd vdd pmos_lvt l=20n nfin=1
Nsparep4 spare latchn vdd vdd pmos_lvt l=20n nfin=1

* output driver
* 4 x 4 fins: 11 fF load, under 10 ps from 20 % to 80 %
Noutn1 out drive vss vss nmos_lvt l=20n nfin=4
Noutn2 out drive vss vss nmos_lvt l=20n nfin=4
Noutn3 out drive vss vss nmos_lvt l=20n nfin=4
Noutn4 out drive vss vss nmos_lvt l=20n nfin=4
* 4 x 6 fins: 3:2 over the NMOS for equal rise and fall
Noutp1 out drive vdd vdd pmos_lvt l=20n nfin=6
Noutp2 out drive vdd vdd pmos_lvt l=20n nfin=6
Noutp3 out drive vdd vdd pmos_lvt l=20n nfin=6
Noutp4 out drive vdd vdd pmos_lvt l=20n nfin=6

* wire loads
Cw1 tail vss {cwire}
Cw2 diffp vss {cwire}
Cw3 diffn vss {cwire}
Cw4 latchp vss {cwire}
Cw5 latchn vss {cwire}
Cw6 drive vss {cwire}
Cw7 spare vss {cwire}
.ends vq_cml2cmos
