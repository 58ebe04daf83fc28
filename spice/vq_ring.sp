* Banded ring oscillator
.subckt vq_ring vdd vss vctrl iref en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n

* tail bias
Ndiode iref iref vss vss nmos_lvt l=40n nfin=8 $ 8 fins: gate near 0.31 V at 20 uA, inside the bias compliance
Npbias pbias iref vss vss nmos_lvt l=40n nfin=2 $ 2 fins: a quarter of the diode current for the PMOS tails
Npbiasd pbias pbias vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: same density as the tails it feeds

* tuning pairs
* The NMOS pair steals current from the diode and the PMOS pair adds to it, so each
* pair works on the side of vrefi where its tails keep headroom and the sum peaks there.
Ntunen vdd vctrl sna vss nmos_slvt l=40n nfin=8 $ 8 fins: weak inversion keeps sna above 0.05 V at vctrl = 0.2 V
Ntunenr iref vrefi snb vss nmos_slvt l=40n nfin=8 $ matches Ntunen
Rtunen sna snb {50k*rspread} $ spreads the steering over the window
Ntailn sna iref vss vss nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the diode current, sets the tuning range
Ntailnr snb iref vss vss nmos_lvt l=40n nfin=1 $ matches Ntailn
Ntunep vss vctrl spa vdd pmos_slvt l=40n nfin=8 $ 8 fins: weak inversion keeps spa below vdd - 0.05 V at vctrl = 0.5 V
Ntunepr iref vrefi spb vdd pmos_slvt l=40n nfin=8 $ matches Ntunep
Rtunep spa spb {50k*rspread} $ same spread as Rtunen
Ntailp spa pbias vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: about the current of Ntailn
Ntailpr spb pbias vdd vdd pmos_lvt l=40n nfin=1 $ matches Ntailp

* tuning centre and swing references
Rtop vdd vrefi {65k*rspread} $ vrefi = 15/28 vdd: the tuning pairs' offset then puts the Kvco peak at vdd/2
Rmid vrefi vsw {15k*rspread}
Rbot vsw vss {60k*rspread} $ vsw = 3/7 vdd, a 0.4 V drop at 0.7 V, 5 uA in the ladder

* enable inverter
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static, drives the four park gates
Nenn enb en vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static, drives the four park gates

* band switches
Nbp0 bb0 b0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static inverter
Nbn0 bb0 b0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static inverter
Npass0 g0 b0 iref vss nmos_lvt l=20n nfin=2 $ 2 fins: no dc current, settles the gate line in under 1 ns
Noff0 g0 bb0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds an unused gate line at vss
Nbp1 bb1 b1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static inverter
Nbn1 bb1 b1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static inverter
Npass1 g1 b1 iref vss nmos_lvt l=20n nfin=2 $ 2 fins: no dc current, settles the gate line in under 1 ns
Noff1 g1 bb1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds an unused gate line at vss
Nbp2 bb2 b2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static inverter
Nbn2 bb2 b2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static inverter
Npass2 g2 b2 iref vss nmos_lvt l=20n nfin=2 $ 2 fins: no dc current, settles the gate line in under 1 ns
Noff2 g2 bb2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds an unused gate line at vss
Nbp3 bb3 b3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static inverter
Nbn3 bb3 b3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static inverter
Npass3 g3 b3 iref vss nmos_lvt l=20n nfin=2 $ 2 fins: no dc current, settles the gate line in under 1 ns
Noff3 g3 bb3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds an unused gate line at vss
Nbp4 bb4 b4 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static inverter
Nbn4 bb4 b4 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static inverter
Npass4 g4 b4 iref vss nmos_lvt l=20n nfin=2 $ 2 fins: no dc current, settles the gate line in under 1 ns
Noff4 g4 bb4 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds an unused gate line at vss

* stage 1
* Stage 1 takes o4 crossed, which closes the ring with one inversion.
Ninp1 o1n o4n t1 vss nmos_slvt l=40n nfin=120 $ 120 fins: stays in weak inversion up to the top band, so it steers fully
Ninn1 o1p o4p t1 vss nmos_slvt l=40n nfin=120 $ matches Ninp1
Nloadn1 o1n vbp vdd vdd pmos_lvt l=40n nfin=60 $ 60 fins: carries the band 31 current at ss with vbp above 0.05 V
Nloadp1 o1p vbp vdd vdd pmos_lvt l=40n nfin=60 $ matches Nloadn1
Rloadn1 vdd o1n {4.7k*rspread} $ linear part of the load, the PMOS carries what is above 85 uA
Rloadp1 vdd o1p {4.7k*rspread} $ matches Rloadn1
Cn1 o1n vss {60f*cspread} $ sets the stage delay, so 3 GHz falls near band 10
Cp1 o1p vss {60f*cspread} $ matches Cn1
Nrun1 t1 en s1 vss nmos_lvt l=20n nfin=30 $ 30 fins: under 20 mV drop at the top band
Npark1 o1p enb s1 vss nmos_lvt l=20n nfin=30 $ same as Nrun1: takes the tail to o1p when en is low
Ndummy1 o1n vss s1 vss nmos_lvt l=20n nfin=30 $ off, gives o1n the drain load of Npark1
Nbit10 s1 g0 vss vss nmos_lvt l=40n nfin=15 $ 15 fins: 1 unit slice of 15 fins
Nbit11 s1 g1 vss vss nmos_lvt l=40n nfin=30 $ 30 fins: 2 unit slices of 15 fins
Nbit12 s1 g2 vss vss nmos_lvt l=40n nfin=60 $ 60 fins: 4 unit slices of 15 fins
Nbit13 s1 g3 vss vss nmos_lvt l=40n nfin=120 $ 120 fins: 8 unit slices of 15 fins
Nbit14 s1 g4 vss vss nmos_lvt l=40n nfin=240 $ 240 fins: 16 unit slices of 15 fins
Cw1t t1 vss {cwire}
Cw1s s1 vss {cwire}

* stage 2
Ninp2 o2n o1p t2 vss nmos_slvt l=40n nfin=120 $ 120 fins: stays in weak inversion up to the top band, so it steers fully
Ninn2 o2p o1n t2 vss nmos_slvt l=40n nfin=120 $ matches Ninp2
Nloadn2 o2n vbp vdd vdd pmos_lvt l=40n nfin=60 $ 60 fins: carries the band 31 current at ss with vbp above 0.05 V
Nloadp2 o2p vbp vdd vdd pmos_lvt l=40n nfin=60 $ matches Nloadn2
Rloadn2 vdd o2n {4.7k*rspread} $ linear part of the load, the PMOS carries what is above 85 uA
Rloadp2 vdd o2p {4.7k*rspread} $ matches Rloadn2
Cn2 o2n vss {60f*cspread} $ sets the stage delay, so 3 GHz falls near band 10
Cp2 o2p vss {60f*cspread} $ matches Cn2
Nrun2 t2 en s2 vss nmos_lvt l=20n nfin=30 $ 30 fins: under 20 mV drop at the top band
Npark2 o2p enb s2 vss nmos_lvt l=20n nfin=30 $ same as Nrun2: takes the tail to o2p when en is low
Ndummy2 o2n vss s2 vss nmos_lvt l=20n nfin=30 $ off, gives o2n the drain load of Npark2
Nbit20 s2 g0 vss vss nmos_lvt l=40n nfin=15 $ 15 fins: 1 unit slice of 15 fins
Nbit21 s2 g1 vss vss nmos_lvt l=40n nfin=30 $ 30 fins: 2 unit slices of 15 fins
Nbit22 s2 g2 vss vss nmos_lvt l=40n nfin=60 $ 60 fins: 4 unit slices of 15 fins
Nbit23 s2 g3 vss vss nmos_lvt l=40n nfin=120 $ 120 fins: 8 unit slices of 15 fins
Nbit24 s2 g4 vss vss nmos_lvt l=40n nfin=240 $ 240 fins: 16 unit slices of 15 fins
Cw2t t2 vss {cwire}
Cw2s s2 vss {cwire}

* stage 3
Ninp3 o3n o2p t3 vss nmos_slvt l=40n nfin=120 $ 120 fins: stays in weak inversion up to the top band, so it steers fully
Ninn3 o3p o2n t3 vss nmos_slvt l=40n nfin=120 $ matches Ninp3
Nloadn3 o3n vbp vdd vdd pmos_lvt l=40n nfin=60 $ 60 fins: carries the band 31 current at ss with vbp above 0.05 V
Nloadp3 o3p vbp vdd vdd pmos_lvt l=40n nfin=60 $ matches Nloadn3
Rloadn3 vdd o3n {4.7k*rspread} $ linear part of the load, the PMOS carries what is above 85 uA
Rloadp3 vdd o3p {4.7k*rspread} $ matches Rloadn3
Cn3 o3n vss {60f*cspread} $ sets the stage delay, so 3 GHz falls near band 10
Cp3 o3p vss {60f*cspread} $ matches Cn3
Nrun3 t3 en s3 vss nmos_lvt l=20n nfin=30 $ 30 fins: under 20 mV drop at the top band
Npark3 o3p enb s3 vss nmos_lvt l=20n nfin=30 $ same as Nrun3: takes the tail to o3p when en is low
Ndummy3 o3n vss s3 vss nmos_lvt l=20n nfin=30 $ off, gives o3n the drain load of Npark3
Nbit30 s3 g0 vss vss nmos_lvt l=40n nfin=15 $ 15 fins: 1 unit slice of 15 fins
Nbit31 s3 g1 vss vss nmos_lvt l=40n nfin=30 $ 30 fins: 2 unit slices of 15 fins
Nbit32 s3 g2 vss vss nmos_lvt l=40n nfin=60 $ 60 fins: 4 unit slices of 15 fins
Nbit33 s3 g3 vss vss nmos_lvt l=40n nfin=120 $ 120 fins: 8 unit slices of 15 fins
Nbit34 s3 g4 vss vss nmos_lvt l=40n nfin=240 $ 240 fins: 16 unit slices of 15 fins
Cw3t t3 vss {cwire}
Cw3s s3 vss {cwire}

* stage 4
Ninp4 o4n o3p t4 vss nmos_slvt l=40n nfin=120 $ 120 fins: stays in weak inversion up to the top band, so it steers fully
Ninn4 o4p o3n t4 vss nmos_slvt l=40n nfin=120 $ matches Ninp4
Nloadn4 o4n vbp vdd vdd pmos_lvt l=40n nfin=60 $ 60 fins: carries the band 31 current at ss with vbp above 0.05 V
Nloadp4 o4p vbp vdd vdd pmos_lvt l=40n nfin=60 $ matches Nloadn4
Rloadn4 vdd o4n {4.7k*rspread} $ linear part of the load, the PMOS carries what is above 85 uA
Rloadp4 vdd o4p {4.7k*rspread} $ matches Rloadn4
Cn4 o4n vss {60f*cspread} $ sets the stage delay, so 3 GHz falls near band 10
Cp4 o4p vss {60f*cspread} $ matches Cn4
Nrun4 t4 en s4 vss nmos_lvt l=20n nfin=30 $ 30 fins: under 20 mV drop at the top band
Npark4 o4p enb s4 vss nmos_lvt l=20n nfin=30 $ same as Nrun4: takes the tail to o4p when en is low
Ndummy4 o4n vss s4 vss nmos_lvt l=20n nfin=30 $ off, gives o4n the drain load of Npark4
Nbit40 s4 g0 vss vss nmos_lvt l=40n nfin=15 $ 15 fins: 1 unit slice of 15 fins
Nbit41 s4 g1 vss vss nmos_lvt l=40n nfin=30 $ 30 fins: 2 unit slices of 15 fins
Nbit42 s4 g2 vss vss nmos_lvt l=40n nfin=60 $ 60 fins: 4 unit slices of 15 fins
Nbit43 s4 g3 vss vss nmos_lvt l=40n nfin=120 $ 120 fins: 8 unit slices of 15 fins
Nbit44 s4 g4 vss vss nmos_lvt l=40n nfin=240 $ 240 fins: 16 unit slices of 15 fins
Cw4t t4 vss {cwire}
Cw4s s4 vss {cwire}

* replica half stage
* Every device is 1/15 of its stage counterpart, with the input held high.
Nrepin vrep vdd trep vss nmos_slvt l=40n nfin=8 $ 1/15 of Ninp
Nrepload vrep vbp vdd vdd pmos_lvt l=40n nfin=4 $ 1/15 of Nloadn
Rrep vdd vrep {70.5k*rspread} $ 15 times Rloadn
Nreprun trep vdd srep vss nmos_lvt l=20n nfin=2 $ 1/15 of Nrun
Nrepbit0 srep g0 vss vss nmos_lvt l=40n nfin=1 $ 1/15 of bit 0
Nrepbit1 srep g1 vss vss nmos_lvt l=40n nfin=2 $ 1/15 of bit 1
Nrepbit2 srep g2 vss vss nmos_lvt l=40n nfin=4 $ 1/15 of bit 2
Nrepbit3 srep g3 vss vss nmos_lvt l=40n nfin=8 $ 1/15 of bit 3
Nrepbit4 srep g4 vss vss nmos_lvt l=40n nfin=16 $ 1/15 of bit 4

* replica amplifier
* A symmetrical OTA with PMOS inputs: vsw sits near 0.3 V, and vbp must reach near
* either rail over the bands and corners.
Namptail ptail pbias vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: about 5 uA, 0.15 V headroom over the inputs
Nampinr da vrep ptail vdd pmos_slvt l=40n nfin=2 $ slvt: inputs near 0.3 V
Nampins db vsw ptail vdd pmos_slvt l=40n nfin=2 $ matches Nampinr
Nampda da da vss vss nmos_lvt l=40n nfin=2 $ mirror diode
Nampsink vbp da vss vss nmos_lvt l=40n nfin=2 $ 1:1, pulls vbp down
Nampdb db db vss vss nmos_lvt l=40n nfin=2 $ mirror diode
Nampmb dm db vss vss nmos_lvt l=40n nfin=2 $ 1:1, turns the branch up
Nampdm dm dm vdd vdd pmos_lvt l=40n nfin=2 $ mirror diode
Nampsrc vbp dm vdd vdd pmos_lvt l=40n nfin=2 $ 1:1, pulls vbp up
Cbp vbp vss {100f*cspread} $ dominant pole of the replica loop, and filters ring kickback on vbp

* wire load
Cw_pbias pbias vss {cwire}
Cw_sna sna vss {cwire}
Cw_snb snb vss {cwire}
Cw_spa spa vss {cwire}
Cw_spb spb vss {cwire}
Cw_vrefi vrefi vss {cwire}
Cw_vsw vsw vss {cwire}
Cw_enb enb vss {cwire}
Cw_bb0 bb0 vss {cwire}
Cw_bb1 bb1 vss {cwire}
Cw_bb2 bb2 vss {cwire}
Cw_bb3 bb3 vss {cwire}
Cw_bb4 bb4 vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_vrep vrep vss {cwire}
Cw_trep trep vss {cwire}
Cw_srep srep vss {cwire}
Cw_ptail ptail vss {cwire}
Cw_da da vss {cwire}
Cw_db db vss {cwire}
Cw_dm dm vss {cwire}
Cw_vbp vbp vss {cwire}
.ends vq_ring
