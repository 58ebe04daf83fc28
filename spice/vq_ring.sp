* Banded ring oscillator
.subckt vq_ring vdd vss vctrl iref en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n

* reference mirrors
* Every matched device is a line of unit instances (m=), so that each unit draws its
* own offset. A single wide mirror device carries a whole 10 mV into every tail.
Nin iref iref vss vss nmos_lvt l=40n nfin=1 m=8 $ 2.5 uA a fin from the 20 uA of vq_bias
Npsink pref iref vss vss nmos_lvt l=40n nfin=1 m=8 $ matches Nin
Nprefdiode pref pref vdd vdd pmos_lvt l=80n nfin=1 m=8 $ 80 nm: output resistance for the tail reference
* Filter the tail reference below the loop's bandwidth. The reference chain's noise reaches
* every tail at once; the loop suppresses what is left under the corner of about 0.8 MHz.
* The 0.2 us time constant settles within BIAS_WAIT.
Rpref pref preff {50k*rspread} $ 50 kOhm with 4 pF: corner 0.8 MHz, and its own noise filtered above it
Cpref preff vdd {4p*cspread} $ to vdd, the PMOS sources, so a supply step moves no tail current
Nmainref vbm preff vdd vdd pmos_lvt l=80n nfin=1 m=38 $ 95 uA, four units of main tail current

* tail references
* The diodes carry four units, so vbm and vbf settle in well under a nanosecond after a band step.
* Both sit on Nrundiode, which copies the drop of the run switches under the tails.
Nmaindiode vbm vbm sd vss nmos_lvt l=40n nfin=8 m=4 $ four Nmaintail units
Nfeeddiode vbf vbf sd vss nmos_lvt l=40n nfin=2 m=4 $ four Nfeedtail units
Nrundiode sd vdd vss vss nmos_lvt l=20n nfin=6 m=4 $ four Nrun units
* Ground both references in park. Stage 2 sees one high input on each side, and with its
* tails running the parked outputs would be joined through the shared run switch node.
Nmainoff vbm park vss vss nmos_lvt l=20n nfin=4 $ 4 fins: sinks the 95 uA of Nmainref
Nfeedoff vbf park vss vss nmos_lvt l=20n nfin=2 $ 2 fins: sinks the feed current

* control voltage to current
* A rail-to-rail amplifier holds vr at vctrl across Rvi, so the feed current is vctrl / Rvi
* whatever the corner. The pairs and their summing mirrors follow the pump's dummy buffer.
Nntail ntail iref vss vss nmos_lvt l=40n nfin=1 m=2 $ 5 uA
Nnplus nleft vctrl ntail vss nmos_slvt l=40n nfin=1 m=4 $ slvt: works from 0.30 V up at 0.665 V
Nnminus nright vr ntail vss nmos_slvt l=40n nfin=1 m=4 $ matches Nnplus
Nptail ptail preff vdd vdd pmos_lvt l=80n nfin=1 m=4 $ 10 uA
Npplus pleft vctrl ptail vdd pmos_slvt l=40n nfin=1 m=4 $ slvt: works up to 0.40 V at 0.665 V
Npminus pright vr ptail vdd pmos_slvt l=40n nfin=1 m=4 $ matches Npplus
Nnleft nleft nleft vdd vdd pmos_slvt l=40n nfin=1 m=4 $ summing mirrors at unit ratio
Nnright nright nright vdd vdd pmos_slvt l=40n nfin=1 m=4
Npleft pleft pleft vss vss nmos_slvt l=40n nfin=1 m=4
Npright pright pright vss vss nmos_slvt l=40n nfin=1 m=4
Npcross pleft nright vdd vdd pmos_slvt l=40n nfin=1 m=4
Nncross nleft pright vss vss nmos_slvt l=40n nfin=1 m=4
Nup vx nleft vdd vdd pmos_slvt l=40n nfin=1 m=4
Ndown vx pleft vss vss nmos_slvt l=40n nfin=1 m=4
Cvx vx vss {135f*cspread} $ dominant pole: 135 fF gives the feed current the step response it had at a quarter of the current
* Run Rvi and its devices at four times the current and copy a quarter as much.
* Their noise then falls by half against the feed current. Every current density
* is kept, so the feed current follows vctrl as at the lower current.
Ndrive vdrive vx vss vss nmos_lvt l=80n nfin=16 $ keeps vx near 0.35 V, inside both pairs' output range
Nvidiode vdrive vdrive vdd vdd pmos_lvt l=80n nfin=48 $ saturated with 0.2 V to spare at vctrl = vdd - 0.20 V
Nviout vr vdrive vdd vdd pmos_lvt l=80n nfin=4 m=12 $ matches Nvidiode
Rvi vr vss {10.75k*rspread} $ sets Kvco/f near 0.7 /V: 19 to 50 uA over the window
Nvibase vr iref vss vss nmos_lvt l=40n nfin=1 m=12 $ 30 uA keeps Nviout conducting at the low end of the window
Nvicopy vbf vdrive vdd vdd pmos_lvt l=80n nfin=4 m=7 $ 7/12 of Nviout, for the four feed units of Nfeeddiode
Nvitrim vbf iref vss vss nmos_lvt l=40n nfin=1 m=7 $ 7/12 of Nvibase, so vbf carries only the vctrl part

* band and enable logic
* A bit runs when it is set and en is high. sel is low then, ge drives the run switches
* and gb the top switches, each inverter sized for a fan-out of about four and scaled
* with the bit, so all bits switch together within 30 ps and the ring crosses a band
* step without a glitch. The pins see one small inverter each. The lifts hold the pair
* sources of a bit at vdd only while the ring runs and that bit is clear (lg); in park
* the pairs must float, or a lift would feed the parked low outputs.
Nenp enb en vdd vdd pmos_lvt l=20n nfin=2 $ small load on the pin
Nenn enb en vss vss nmos_lvt l=20n nfin=1
Nrundrivep run enb vdd vdd pmos_lvt l=20n nfin=12 $ drives the NAND inputs and the park PMOS gates
Nrundriven run enb vss vss nmos_lvt l=20n nfin=6
Nparkdrivep park run vdd vdd pmos_lvt l=20n nfin=8 $ drives the park NMOS gates and the reference switches
Nparkdriven park run vss vss nmos_lvt l=20n nfin=4

* bit 0
Nbbp0 bb0 b0 vdd vdd pmos_lvt l=20n nfin=2 $ small load on the pin
Nbbn0 bb0 b0 vss vss nmos_lvt l=20n nfin=1
Nbip0 bi0 bb0 vdd vdd pmos_lvt l=20n nfin=1 $ drives the NAND
Nbin0 bi0 bb0 vss vss nmos_lvt l=20n nfin=1
Nselp0 sel0 bi0 vdd vdd pmos_lvt l=20n nfin=1 $ NAND of b0 and run
Nselq0 sel0 run vdd vdd pmos_lvt l=20n nfin=1
Nseln0 sel0 bi0 selm0 vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series
Nselm0 selm0 run vss vss nmos_lvt l=20n nfin=2
Ngep0 ge0 sel0 vdd vdd pmos_lvt l=20n nfin=6 $ drives 24 fins of run switch and the gb inverter
Ngen0 ge0 sel0 vss vss nmos_lvt l=20n nfin=3
Ngbp0 gb0 ge0 vdd vdd pmos_lvt l=20n nfin=8 $ drives 48 fins of top switch
Ngbn0 gb0 ge0 vss vss nmos_lvt l=20n nfin=4
Nlgp0 lg0 run vdd vdd pmos_lvt l=20n nfin=1 $ NAND of run and gb0, drives two 1-fin lifts a stage
Nlgq0 lg0 gb0 vdd vdd pmos_lvt l=20n nfin=1
Nlgn0 lg0 run lgm0 vss nmos_lvt l=20n nfin=2
Nlgm0 lgm0 gb0 vss vss nmos_lvt l=20n nfin=2

* bit 1, every width 2 times bit 0 past the input inverter
Nbbp1 bb1 b1 vdd vdd pmos_lvt l=20n nfin=2
Nbbn1 bb1 b1 vss vss nmos_lvt l=20n nfin=1
Nbip1 bi1 bb1 vdd vdd pmos_lvt l=20n nfin=2
Nbin1 bi1 bb1 vss vss nmos_lvt l=20n nfin=1
Nselp1 sel1 bi1 vdd vdd pmos_lvt l=20n nfin=2
Nselq1 sel1 run vdd vdd pmos_lvt l=20n nfin=2
Nseln1 sel1 bi1 selm1 vss nmos_lvt l=20n nfin=4
Nselm1 selm1 run vss vss nmos_lvt l=20n nfin=4
Ngep1 ge1 sel1 vdd vdd pmos_lvt l=20n nfin=12
Ngen1 ge1 sel1 vss vss nmos_lvt l=20n nfin=6
Ngbp1 gb1 ge1 vdd vdd pmos_lvt l=20n nfin=16
Ngbn1 gb1 ge1 vss vss nmos_lvt l=20n nfin=8
Nlgp1 lg1 run vdd vdd pmos_lvt l=20n nfin=1
Nlgq1 lg1 gb1 vdd vdd pmos_lvt l=20n nfin=1
Nlgn1 lg1 run lgm1 vss nmos_lvt l=20n nfin=2
Nlgm1 lgm1 gb1 vss vss nmos_lvt l=20n nfin=2

* bit 2, every width 4 times bit 0 past the input inverter
Nbbp2 bb2 b2 vdd vdd pmos_lvt l=20n nfin=2
Nbbn2 bb2 b2 vss vss nmos_lvt l=20n nfin=1
Nbip2 bi2 bb2 vdd vdd pmos_lvt l=20n nfin=4
Nbin2 bi2 bb2 vss vss nmos_lvt l=20n nfin=2
Nselp2 sel2 bi2 vdd vdd pmos_lvt l=20n nfin=4
Nselq2 sel2 run vdd vdd pmos_lvt l=20n nfin=4
Nseln2 sel2 bi2 selm2 vss nmos_lvt l=20n nfin=8
Nselm2 selm2 run vss vss nmos_lvt l=20n nfin=8
Ngep2 ge2 sel2 vdd vdd pmos_lvt l=20n nfin=24
Ngen2 ge2 sel2 vss vss nmos_lvt l=20n nfin=12
Ngbp2 gb2 ge2 vdd vdd pmos_lvt l=20n nfin=32
Ngbn2 gb2 ge2 vss vss nmos_lvt l=20n nfin=16
Nlgp2 lg2 run vdd vdd pmos_lvt l=20n nfin=1
Nlgq2 lg2 gb2 vdd vdd pmos_lvt l=20n nfin=1
Nlgn2 lg2 run lgm2 vss nmos_lvt l=20n nfin=2
Nlgm2 lgm2 gb2 vss vss nmos_lvt l=20n nfin=2

* bit 3, every width 8 times bit 0 past the input inverter
Nbbp3 bb3 b3 vdd vdd pmos_lvt l=20n nfin=2
Nbbn3 bb3 b3 vss vss nmos_lvt l=20n nfin=1
Nbip3 bi3 bb3 vdd vdd pmos_lvt l=20n nfin=8
Nbin3 bi3 bb3 vss vss nmos_lvt l=20n nfin=4
Nselp3 sel3 bi3 vdd vdd pmos_lvt l=20n nfin=8
Nselq3 sel3 run vdd vdd pmos_lvt l=20n nfin=8
Nseln3 sel3 bi3 selm3 vss nmos_lvt l=20n nfin=16
Nselm3 selm3 run vss vss nmos_lvt l=20n nfin=16
Ngep3 ge3 sel3 vdd vdd pmos_lvt l=20n nfin=48
Ngen3 ge3 sel3 vss vss nmos_lvt l=20n nfin=24
Ngbp3 gb3 ge3 vdd vdd pmos_lvt l=20n nfin=64
Ngbn3 gb3 ge3 vss vss nmos_lvt l=20n nfin=32
Nlgp3 lg3 run vdd vdd pmos_lvt l=20n nfin=1
Nlgq3 lg3 gb3 vdd vdd pmos_lvt l=20n nfin=1
Nlgn3 lg3 run lgm3 vss nmos_lvt l=20n nfin=2
Nlgm3 lgm3 gb3 vss vss nmos_lvt l=20n nfin=2

* bit 4, every width 16 times bit 0 past the input inverter
Nbbp4 bb4 b4 vdd vdd pmos_lvt l=20n nfin=2
Nbbn4 bb4 b4 vss vss nmos_lvt l=20n nfin=1
Nbip4 bi4 bb4 vdd vdd pmos_lvt l=20n nfin=16
Nbin4 bi4 bb4 vss vss nmos_lvt l=20n nfin=8
Nselp4 sel4 bi4 vdd vdd pmos_lvt l=20n nfin=16
Nselq4 sel4 run vdd vdd pmos_lvt l=20n nfin=16
Nseln4 sel4 bi4 selm4 vss nmos_lvt l=20n nfin=32
Nselm4 selm4 run vss vss nmos_lvt l=20n nfin=32
Ngep4 ge4 sel4 vdd vdd pmos_lvt l=20n nfin=96
Ngen4 ge4 sel4 vss vss nmos_lvt l=20n nfin=48
Ngbp4 gb4 ge4 vdd vdd pmos_lvt l=20n nfin=128
Ngbn4 gb4 ge4 vss vss nmos_lvt l=20n nfin=64
Nlgp4 lg4 run vdd vdd pmos_lvt l=20n nfin=1
Nlgq4 lg4 gb4 vdd vdd pmos_lvt l=20n nfin=1
Nlgn4 lg4 run lgm4 vss nmos_lvt l=20n nfin=2
Nlgm4 lgm4 gb4 vss vss nmos_lvt l=20n nfin=2

* stage 1
* Stage 1 takes o4 and o3 crossed, which closes the ring with one inversion.
* stage 1, bit 0: one unit
Nmainn1_0 o1n o4n tm1_0 vss nmos_slvt l=40n nfin=8 $ 8 fins: the pair swings its 26 uA share fully with 0.2 V of input
Nmainp1_0 o1p o4p tm1_0 vss nmos_slvt l=40n nfin=8 $ matches Nmainn
Nfeedn1_0 o1n o3n tf1_0 vss nmos_slvt l=40n nfin=2 $ 2 fins: the same current density as the main pair, so the gains keep the ratio of the tails
Nfeedp1_0 o1p o3p tf1_0 vss nmos_slvt l=40n nfin=2 $ matches Nfeedn
Nmaintail1_0 tm1_0 vbm s1_0 vss nmos_lvt l=40n nfin=8 $ 8 fins: a quarter of Nmaindiode
Nfeedtail1_0 tf1_0 vbf s1_0 vss nmos_lvt l=40n nfin=2 $ 2 fins: a quarter of Nfeeddiode
Nrun1_0 s1_0 ge0 vss vss nmos_lvt l=20n nfin=6 $ 6 fins: 20 mV at 30 uA, copied by Nrundiode
Nmainlift1_0 tm1_0 lg0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds an idle pair off, so it cannot join o1p to o1n
Nfeedlift1_0 tf1_0 lg0 vdd vdd pmos_lvt l=20n nfin=1 $ same as Nmainlift
Ntopn1_0 un1_0 gb0 vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: 15 mV at 30 uA, 4 % of the load
Ntopp1_0 up1_0 gb0 vdd vdd pmos_lvt l=20n nfin=6 $ matches Ntopn
Rloadn1_0 un1_0 o1n {13k*rspread} $ 0.39 V at 30 uA, the same ratio as the V/R bias, so the swing holds over corners
Rloadp1_0 up1_0 o1p {13k*rspread} $ matches Rloadn
Cwtm1_0 tm1_0 vss {cwire}
Cwtf1_0 tf1_0 vss {cwire}
Cws1_0 s1_0 vss {cwire}
Cwun1_0 un1_0 vss {cwire}
Cwup1_0 up1_0 vss {cwire}

* stage 1, bit 1: two units, pairs and tails as 2 unit instances, switches and loads 2 times the unit
Nmainn1_1 o1n o4n tm1_1 vss nmos_slvt l=40n nfin=8 m=2
Nmainp1_1 o1p o4p tm1_1 vss nmos_slvt l=40n nfin=8 m=2
Nfeedn1_1 o1n o3n tf1_1 vss nmos_slvt l=40n nfin=2 m=2
Nfeedp1_1 o1p o3p tf1_1 vss nmos_slvt l=40n nfin=2 m=2
Nmaintail1_1 tm1_1 vbm s1_1 vss nmos_lvt l=40n nfin=8 m=2
Nfeedtail1_1 tf1_1 vbf s1_1 vss nmos_lvt l=40n nfin=2 m=2
Nrun1_1 s1_1 ge1 vss vss nmos_lvt l=20n nfin=12
Nmainlift1_1 tm1_1 lg1 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift1_1 tf1_1 lg1 vdd vdd pmos_lvt l=20n nfin=1
Ntopn1_1 un1_1 gb1 vdd vdd pmos_lvt l=20n nfin=12
Ntopp1_1 up1_1 gb1 vdd vdd pmos_lvt l=20n nfin=12
Rloadn1_1 un1_1 o1n {6.5k*rspread}
Rloadp1_1 up1_1 o1p {6.5k*rspread}
Cwtm1_1 tm1_1 vss {cwire}
Cwtf1_1 tf1_1 vss {cwire}
Cws1_1 s1_1 vss {cwire}
Cwun1_1 un1_1 vss {cwire}
Cwup1_1 up1_1 vss {cwire}

* stage 1, bit 2: four units, pairs and tails as 4 unit instances, switches and loads 4 times the unit
Nmainn1_2 o1n o4n tm1_2 vss nmos_slvt l=40n nfin=8 m=4
Nmainp1_2 o1p o4p tm1_2 vss nmos_slvt l=40n nfin=8 m=4
Nfeedn1_2 o1n o3n tf1_2 vss nmos_slvt l=40n nfin=2 m=4
Nfeedp1_2 o1p o3p tf1_2 vss nmos_slvt l=40n nfin=2 m=4
Nmaintail1_2 tm1_2 vbm s1_2 vss nmos_lvt l=40n nfin=8 m=4
Nfeedtail1_2 tf1_2 vbf s1_2 vss nmos_lvt l=40n nfin=2 m=4
Nrun1_2 s1_2 ge2 vss vss nmos_lvt l=20n nfin=24
Nmainlift1_2 tm1_2 lg2 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift1_2 tf1_2 lg2 vdd vdd pmos_lvt l=20n nfin=1
Ntopn1_2 un1_2 gb2 vdd vdd pmos_lvt l=20n nfin=24
Ntopp1_2 up1_2 gb2 vdd vdd pmos_lvt l=20n nfin=24
Rloadn1_2 un1_2 o1n {3.25k*rspread}
Rloadp1_2 up1_2 o1p {3.25k*rspread}
Cwtm1_2 tm1_2 vss {cwire}
Cwtf1_2 tf1_2 vss {cwire}
Cws1_2 s1_2 vss {cwire}
Cwun1_2 un1_2 vss {cwire}
Cwup1_2 up1_2 vss {cwire}

* stage 1, bit 3: eight units, pairs and tails as 8 unit instances, switches and loads 8 times the unit
Nmainn1_3 o1n o4n tm1_3 vss nmos_slvt l=40n nfin=8 m=8
Nmainp1_3 o1p o4p tm1_3 vss nmos_slvt l=40n nfin=8 m=8
Nfeedn1_3 o1n o3n tf1_3 vss nmos_slvt l=40n nfin=2 m=8
Nfeedp1_3 o1p o3p tf1_3 vss nmos_slvt l=40n nfin=2 m=8
Nmaintail1_3 tm1_3 vbm s1_3 vss nmos_lvt l=40n nfin=8 m=8
Nfeedtail1_3 tf1_3 vbf s1_3 vss nmos_lvt l=40n nfin=2 m=8
Nrun1_3 s1_3 ge3 vss vss nmos_lvt l=20n nfin=48
Nmainlift1_3 tm1_3 lg3 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift1_3 tf1_3 lg3 vdd vdd pmos_lvt l=20n nfin=1
Ntopn1_3 un1_3 gb3 vdd vdd pmos_lvt l=20n nfin=48
Ntopp1_3 up1_3 gb3 vdd vdd pmos_lvt l=20n nfin=48
Rloadn1_3 un1_3 o1n {1.625k*rspread}
Rloadp1_3 up1_3 o1p {1.625k*rspread}
Cwtm1_3 tm1_3 vss {cwire}
Cwtf1_3 tf1_3 vss {cwire}
Cws1_3 s1_3 vss {cwire}
Cwun1_3 un1_3 vss {cwire}
Cwup1_3 up1_3 vss {cwire}

* stage 1, bit 4: sixteen units, pairs and tails as 16 unit instances, switches and loads 16 times the unit
Nmainn1_4 o1n o4n tm1_4 vss nmos_slvt l=40n nfin=8 m=16
Nmainp1_4 o1p o4p tm1_4 vss nmos_slvt l=40n nfin=8 m=16
Nfeedn1_4 o1n o3n tf1_4 vss nmos_slvt l=40n nfin=2 m=16
Nfeedp1_4 o1p o3p tf1_4 vss nmos_slvt l=40n nfin=2 m=16
Nmaintail1_4 tm1_4 vbm s1_4 vss nmos_lvt l=40n nfin=8 m=16
Nfeedtail1_4 tf1_4 vbf s1_4 vss nmos_lvt l=40n nfin=2 m=16
Nrun1_4 s1_4 ge4 vss vss nmos_lvt l=20n nfin=96
Nmainlift1_4 tm1_4 lg4 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift1_4 tf1_4 lg4 vdd vdd pmos_lvt l=20n nfin=1
Ntopn1_4 un1_4 gb4 vdd vdd pmos_lvt l=20n nfin=96
Ntopp1_4 up1_4 gb4 vdd vdd pmos_lvt l=20n nfin=96
Rloadn1_4 un1_4 o1n {812.5*rspread}
Rloadp1_4 up1_4 o1p {812.5*rspread}
Cwtm1_4 tm1_4 vss {cwire}
Cwtf1_4 tf1_4 vss {cwire}
Cws1_4 s1_4 vss {cwire}
Cwun1_4 un1_4 vss {cwire}
Cwup1_4 up1_4 vss {cwire}

* stage 1 park and node capacitors
Nparkp1 o1p park vss vss nmos_lvt l=20n nfin=8 $ 8 fins: holds o1p at vss against leakage over corners
Nparkn1 o1n run vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: holds o1n at vdd
Nbalancen1 o1n vss vss vss nmos_lvt l=20n nfin=8 $ off, gives o1n the drain of Nparkp1
Nbalancep1 o1p vdd vdd vdd pmos_lvt l=20n nfin=8 $ off, gives o1p the drain of Nparkn1
Cn1 o1n vss {70f*cspread} $ sets the unit at about 0.2 GHz, so 2.0 to 3.75 GHz falls within bands 8 to 22 at every corner
Cp1 o1p vss {70f*cspread} $ matches Cn1

* stage 2
* stage 2, bit 0: one unit
Nmainn2_0 o2n o1p tm2_0 vss nmos_slvt l=40n nfin=8
Nmainp2_0 o2p o1n tm2_0 vss nmos_slvt l=40n nfin=8
Nfeedn2_0 o2n o4n tf2_0 vss nmos_slvt l=40n nfin=2
Nfeedp2_0 o2p o4p tf2_0 vss nmos_slvt l=40n nfin=2
Nmaintail2_0 tm2_0 vbm s2_0 vss nmos_lvt l=40n nfin=8
Nfeedtail2_0 tf2_0 vbf s2_0 vss nmos_lvt l=40n nfin=2
Nrun2_0 s2_0 ge0 vss vss nmos_lvt l=20n nfin=6
Nmainlift2_0 tm2_0 lg0 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift2_0 tf2_0 lg0 vdd vdd pmos_lvt l=20n nfin=1
Ntopn2_0 un2_0 gb0 vdd vdd pmos_lvt l=20n nfin=6
Ntopp2_0 up2_0 gb0 vdd vdd pmos_lvt l=20n nfin=6
Rloadn2_0 un2_0 o2n {13k*rspread}
Rloadp2_0 up2_0 o2p {13k*rspread}
Cwtm2_0 tm2_0 vss {cwire}
Cwtf2_0 tf2_0 vss {cwire}
Cws2_0 s2_0 vss {cwire}
Cwun2_0 un2_0 vss {cwire}
Cwup2_0 up2_0 vss {cwire}

* stage 2, bit 1: two units, pairs and tails as 2 unit instances, switches and loads 2 times the unit
Nmainn2_1 o2n o1p tm2_1 vss nmos_slvt l=40n nfin=8 m=2
Nmainp2_1 o2p o1n tm2_1 vss nmos_slvt l=40n nfin=8 m=2
Nfeedn2_1 o2n o4n tf2_1 vss nmos_slvt l=40n nfin=2 m=2
Nfeedp2_1 o2p o4p tf2_1 vss nmos_slvt l=40n nfin=2 m=2
Nmaintail2_1 tm2_1 vbm s2_1 vss nmos_lvt l=40n nfin=8 m=2
Nfeedtail2_1 tf2_1 vbf s2_1 vss nmos_lvt l=40n nfin=2 m=2
Nrun2_1 s2_1 ge1 vss vss nmos_lvt l=20n nfin=12
Nmainlift2_1 tm2_1 lg1 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift2_1 tf2_1 lg1 vdd vdd pmos_lvt l=20n nfin=1
Ntopn2_1 un2_1 gb1 vdd vdd pmos_lvt l=20n nfin=12
Ntopp2_1 up2_1 gb1 vdd vdd pmos_lvt l=20n nfin=12
Rloadn2_1 un2_1 o2n {6.5k*rspread}
Rloadp2_1 up2_1 o2p {6.5k*rspread}
Cwtm2_1 tm2_1 vss {cwire}
Cwtf2_1 tf2_1 vss {cwire}
Cws2_1 s2_1 vss {cwire}
Cwun2_1 un2_1 vss {cwire}
Cwup2_1 up2_1 vss {cwire}

* stage 2, bit 2: four units, pairs and tails as 4 unit instances, switches and loads 4 times the unit
Nmainn2_2 o2n o1p tm2_2 vss nmos_slvt l=40n nfin=8 m=4
Nmainp2_2 o2p o1n tm2_2 vss nmos_slvt l=40n nfin=8 m=4
Nfeedn2_2 o2n o4n tf2_2 vss nmos_slvt l=40n nfin=2 m=4
Nfeedp2_2 o2p o4p tf2_2 vss nmos_slvt l=40n nfin=2 m=4
Nmaintail2_2 tm2_2 vbm s2_2 vss nmos_lvt l=40n nfin=8 m=4
Nfeedtail2_2 tf2_2 vbf s2_2 vss nmos_lvt l=40n nfin=2 m=4
Nrun2_2 s2_2 ge2 vss vss nmos_lvt l=20n nfin=24
Nmainlift2_2 tm2_2 lg2 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift2_2 tf2_2 lg2 vdd vdd pmos_lvt l=20n nfin=1
Ntopn2_2 un2_2 gb2 vdd vdd pmos_lvt l=20n nfin=24
Ntopp2_2 up2_2 gb2 vdd vdd pmos_lvt l=20n nfin=24
Rloadn2_2 un2_2 o2n {3.25k*rspread}
Rloadp2_2 up2_2 o2p {3.25k*rspread}
Cwtm2_2 tm2_2 vss {cwire}
Cwtf2_2 tf2_2 vss {cwire}
Cws2_2 s2_2 vss {cwire}
Cwun2_2 un2_2 vss {cwire}
Cwup2_2 up2_2 vss {cwire}

* stage 2, bit 3: eight units, pairs and tails as 8 unit instances, switches and loads 8 times the unit
Nmainn2_3 o2n o1p tm2_3 vss nmos_slvt l=40n nfin=8 m=8
Nmainp2_3 o2p o1n tm2_3 vss nmos_slvt l=40n nfin=8 m=8
Nfeedn2_3 o2n o4n tf2_3 vss nmos_slvt l=40n nfin=2 m=8
Nfeedp2_3 o2p o4p tf2_3 vss nmos_slvt l=40n nfin=2 m=8
Nmaintail2_3 tm2_3 vbm s2_3 vss nmos_lvt l=40n nfin=8 m=8
Nfeedtail2_3 tf2_3 vbf s2_3 vss nmos_lvt l=40n nfin=2 m=8
Nrun2_3 s2_3 ge3 vss vss nmos_lvt l=20n nfin=48
Nmainlift2_3 tm2_3 lg3 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift2_3 tf2_3 lg3 vdd vdd pmos_lvt l=20n nfin=1
Ntopn2_3 un2_3 gb3 vdd vdd pmos_lvt l=20n nfin=48
Ntopp2_3 up2_3 gb3 vdd vdd pmos_lvt l=20n nfin=48
Rloadn2_3 un2_3 o2n {1.625k*rspread}
Rloadp2_3 up2_3 o2p {1.625k*rspread}
Cwtm2_3 tm2_3 vss {cwire}
Cwtf2_3 tf2_3 vss {cwire}
Cws2_3 s2_3 vss {cwire}
Cwun2_3 un2_3 vss {cwire}
Cwup2_3 up2_3 vss {cwire}

* stage 2, bit 4: sixteen units, pairs and tails as 16 unit instances, switches and loads 16 times the unit
Nmainn2_4 o2n o1p tm2_4 vss nmos_slvt l=40n nfin=8 m=16
Nmainp2_4 o2p o1n tm2_4 vss nmos_slvt l=40n nfin=8 m=16
Nfeedn2_4 o2n o4n tf2_4 vss nmos_slvt l=40n nfin=2 m=16
Nfeedp2_4 o2p o4p tf2_4 vss nmos_slvt l=40n nfin=2 m=16
Nmaintail2_4 tm2_4 vbm s2_4 vss nmos_lvt l=40n nfin=8 m=16
Nfeedtail2_4 tf2_4 vbf s2_4 vss nmos_lvt l=40n nfin=2 m=16
Nrun2_4 s2_4 ge4 vss vss nmos_lvt l=20n nfin=96
Nmainlift2_4 tm2_4 lg4 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift2_4 tf2_4 lg4 vdd vdd pmos_lvt l=20n nfin=1
Ntopn2_4 un2_4 gb4 vdd vdd pmos_lvt l=20n nfin=96
Ntopp2_4 up2_4 gb4 vdd vdd pmos_lvt l=20n nfin=96
Rloadn2_4 un2_4 o2n {812.5*rspread}
Rloadp2_4 up2_4 o2p {812.5*rspread}
Cwtm2_4 tm2_4 vss {cwire}
Cwtf2_4 tf2_4 vss {cwire}
Cws2_4 s2_4 vss {cwire}
Cwun2_4 un2_4 vss {cwire}
Cwup2_4 up2_4 vss {cwire}

* stage 2 park and node capacitors
Nparkp2 o2p park vss vss nmos_lvt l=20n nfin=8
Nparkn2 o2n run vdd vdd pmos_lvt l=20n nfin=8
Nbalancen2 o2n vss vss vss nmos_lvt l=20n nfin=8
Nbalancep2 o2p vdd vdd vdd pmos_lvt l=20n nfin=8
Cn2 o2n vss {70f*cspread}
Cp2 o2p vss {70f*cspread}

* stage 3
* stage 3, bit 0: one unit
Nmainn3_0 o3n o2p tm3_0 vss nmos_slvt l=40n nfin=8
Nmainp3_0 o3p o2n tm3_0 vss nmos_slvt l=40n nfin=8
Nfeedn3_0 o3n o1p tf3_0 vss nmos_slvt l=40n nfin=2
Nfeedp3_0 o3p o1n tf3_0 vss nmos_slvt l=40n nfin=2
Nmaintail3_0 tm3_0 vbm s3_0 vss nmos_lvt l=40n nfin=8
Nfeedtail3_0 tf3_0 vbf s3_0 vss nmos_lvt l=40n nfin=2
Nrun3_0 s3_0 ge0 vss vss nmos_lvt l=20n nfin=6
Nmainlift3_0 tm3_0 lg0 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift3_0 tf3_0 lg0 vdd vdd pmos_lvt l=20n nfin=1
Ntopn3_0 un3_0 gb0 vdd vdd pmos_lvt l=20n nfin=6
Ntopp3_0 up3_0 gb0 vdd vdd pmos_lvt l=20n nfin=6
Rloadn3_0 un3_0 o3n {13k*rspread}
Rloadp3_0 up3_0 o3p {13k*rspread}
Cwtm3_0 tm3_0 vss {cwire}
Cwtf3_0 tf3_0 vss {cwire}
Cws3_0 s3_0 vss {cwire}
Cwun3_0 un3_0 vss {cwire}
Cwup3_0 up3_0 vss {cwire}

* stage 3, bit 1: two units, pairs and tails as 2 unit instances, switches and loads 2 times the unit
Nmainn3_1 o3n o2p tm3_1 vss nmos_slvt l=40n nfin=8 m=2
Nmainp3_1 o3p o2n tm3_1 vss nmos_slvt l=40n nfin=8 m=2
Nfeedn3_1 o3n o1p tf3_1 vss nmos_slvt l=40n nfin=2 m=2
Nfeedp3_1 o3p o1n tf3_1 vss nmos_slvt l=40n nfin=2 m=2
Nmaintail3_1 tm3_1 vbm s3_1 vss nmos_lvt l=40n nfin=8 m=2
Nfeedtail3_1 tf3_1 vbf s3_1 vss nmos_lvt l=40n nfin=2 m=2
Nrun3_1 s3_1 ge1 vss vss nmos_lvt l=20n nfin=12
Nmainlift3_1 tm3_1 lg1 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift3_1 tf3_1 lg1 vdd vdd pmos_lvt l=20n nfin=1
Ntopn3_1 un3_1 gb1 vdd vdd pmos_lvt l=20n nfin=12
Ntopp3_1 up3_1 gb1 vdd vdd pmos_lvt l=20n nfin=12
Rloadn3_1 un3_1 o3n {6.5k*rspread}
Rloadp3_1 up3_1 o3p {6.5k*rspread}
Cwtm3_1 tm3_1 vss {cwire}
Cwtf3_1 tf3_1 vss {cwire}
Cws3_1 s3_1 vss {cwire}
Cwun3_1 un3_1 vss {cwire}
Cwup3_1 up3_1 vss {cwire}

* stage 3, bit 2: four units, pairs and tails as 4 unit instances, switches and loads 4 times the unit
Nmainn3_2 o3n o2p tm3_2 vss nmos_slvt l=40n nfin=8 m=4
Nmainp3_2 o3p o2n tm3_2 vss nmos_slvt l=40n nfin=8 m=4
Nfeedn3_2 o3n o1p tf3_2 vss nmos_slvt l=40n nfin=2 m=4
Nfeedp3_2 o3p o1n tf3_2 vss nmos_slvt l=40n nfin=2 m=4
Nmaintail3_2 tm3_2 vbm s3_2 vss nmos_lvt l=40n nfin=8 m=4
Nfeedtail3_2 tf3_2 vbf s3_2 vss nmos_lvt l=40n nfin=2 m=4
Nrun3_2 s3_2 ge2 vss vss nmos_lvt l=20n nfin=24
Nmainlift3_2 tm3_2 lg2 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift3_2 tf3_2 lg2 vdd vdd pmos_lvt l=20n nfin=1
Ntopn3_2 un3_2 gb2 vdd vdd pmos_lvt l=20n nfin=24
Ntopp3_2 up3_2 gb2 vdd vdd pmos_lvt l=20n nfin=24
Rloadn3_2 un3_2 o3n {3.25k*rspread}
Rloadp3_2 up3_2 o3p {3.25k*rspread}
Cwtm3_2 tm3_2 vss {cwire}
Cwtf3_2 tf3_2 vss {cwire}
Cws3_2 s3_2 vss {cwire}
Cwun3_2 un3_2 vss {cwire}
Cwup3_2 up3_2 vss {cwire}

* stage 3, bit 3: eight units, pairs and tails as 8 unit instances, switches and loads 8 times the unit
Nmainn3_3 o3n o2p tm3_3 vss nmos_slvt l=40n nfin=8 m=8
Nmainp3_3 o3p o2n tm3_3 vss nmos_slvt l=40n nfin=8 m=8
Nfeedn3_3 o3n o1p tf3_3 vss nmos_slvt l=40n nfin=2 m=8
Nfeedp3_3 o3p o1n tf3_3 vss nmos_slvt l=40n nfin=2 m=8
Nmaintail3_3 tm3_3 vbm s3_3 vss nmos_lvt l=40n nfin=8 m=8
Nfeedtail3_3 tf3_3 vbf s3_3 vss nmos_lvt l=40n nfin=2 m=8
Nrun3_3 s3_3 ge3 vss vss nmos_lvt l=20n nfin=48
Nmainlift3_3 tm3_3 lg3 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift3_3 tf3_3 lg3 vdd vdd pmos_lvt l=20n nfin=1
Ntopn3_3 un3_3 gb3 vdd vdd pmos_lvt l=20n nfin=48
Ntopp3_3 up3_3 gb3 vdd vdd pmos_lvt l=20n nfin=48
Rloadn3_3 un3_3 o3n {1.625k*rspread}
Rloadp3_3 up3_3 o3p {1.625k*rspread}
Cwtm3_3 tm3_3 vss {cwire}
Cwtf3_3 tf3_3 vss {cwire}
Cws3_3 s3_3 vss {cwire}
Cwun3_3 un3_3 vss {cwire}
Cwup3_3 up3_3 vss {cwire}

* stage 3, bit 4: sixteen units, pairs and tails as 16 unit instances, switches and loads 16 times the unit
Nmainn3_4 o3n o2p tm3_4 vss nmos_slvt l=40n nfin=8 m=16
Nmainp3_4 o3p o2n tm3_4 vss nmos_slvt l=40n nfin=8 m=16
Nfeedn3_4 o3n o1p tf3_4 vss nmos_slvt l=40n nfin=2 m=16
Nfeedp3_4 o3p o1n tf3_4 vss nmos_slvt l=40n nfin=2 m=16
Nmaintail3_4 tm3_4 vbm s3_4 vss nmos_lvt l=40n nfin=8 m=16
Nfeedtail3_4 tf3_4 vbf s3_4 vss nmos_lvt l=40n nfin=2 m=16
Nrun3_4 s3_4 ge4 vss vss nmos_lvt l=20n nfin=96
Nmainlift3_4 tm3_4 lg4 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift3_4 tf3_4 lg4 vdd vdd pmos_lvt l=20n nfin=1
Ntopn3_4 un3_4 gb4 vdd vdd pmos_lvt l=20n nfin=96
Ntopp3_4 up3_4 gb4 vdd vdd pmos_lvt l=20n nfin=96
Rloadn3_4 un3_4 o3n {812.5*rspread}
Rloadp3_4 up3_4 o3p {812.5*rspread}
Cwtm3_4 tm3_4 vss {cwire}
Cwtf3_4 tf3_4 vss {cwire}
Cws3_4 s3_4 vss {cwire}
Cwun3_4 un3_4 vss {cwire}
Cwup3_4 up3_4 vss {cwire}

* stage 3 park and node capacitors
Nparkp3 o3p park vss vss nmos_lvt l=20n nfin=8
Nparkn3 o3n run vdd vdd pmos_lvt l=20n nfin=8
Nbalancen3 o3n vss vss vss nmos_lvt l=20n nfin=8
Nbalancep3 o3p vdd vdd vdd pmos_lvt l=20n nfin=8
Cn3 o3n vss {70f*cspread}
Cp3 o3p vss {70f*cspread}

* stage 4
* stage 4, bit 0: one unit
Nmainn4_0 o4n o3p tm4_0 vss nmos_slvt l=40n nfin=8
Nmainp4_0 o4p o3n tm4_0 vss nmos_slvt l=40n nfin=8
Nfeedn4_0 o4n o2p tf4_0 vss nmos_slvt l=40n nfin=2
Nfeedp4_0 o4p o2n tf4_0 vss nmos_slvt l=40n nfin=2
Nmaintail4_0 tm4_0 vbm s4_0 vss nmos_lvt l=40n nfin=8
Nfeedtail4_0 tf4_0 vbf s4_0 vss nmos_lvt l=40n nfin=2
Nrun4_0 s4_0 ge0 vss vss nmos_lvt l=20n nfin=6
Nmainlift4_0 tm4_0 lg0 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift4_0 tf4_0 lg0 vdd vdd pmos_lvt l=20n nfin=1
Ntopn4_0 un4_0 gb0 vdd vdd pmos_lvt l=20n nfin=6
Ntopp4_0 up4_0 gb0 vdd vdd pmos_lvt l=20n nfin=6
Rloadn4_0 un4_0 o4n {13k*rspread}
Rloadp4_0 up4_0 o4p {13k*rspread}
Cwtm4_0 tm4_0 vss {cwire}
Cwtf4_0 tf4_0 vss {cwire}
Cws4_0 s4_0 vss {cwire}
Cwun4_0 un4_0 vss {cwire}
Cwup4_0 up4_0 vss {cwire}

* stage 4, bit 1: two units, pairs and tails as 2 unit instances, switches and loads 2 times the unit
Nmainn4_1 o4n o3p tm4_1 vss nmos_slvt l=40n nfin=8 m=2
Nmainp4_1 o4p o3n tm4_1 vss nmos_slvt l=40n nfin=8 m=2
Nfeedn4_1 o4n o2p tf4_1 vss nmos_slvt l=40n nfin=2 m=2
Nfeedp4_1 o4p o2n tf4_1 vss nmos_slvt l=40n nfin=2 m=2
Nmaintail4_1 tm4_1 vbm s4_1 vss nmos_lvt l=40n nfin=8 m=2
Nfeedtail4_1 tf4_1 vbf s4_1 vss nmos_lvt l=40n nfin=2 m=2
Nrun4_1 s4_1 ge1 vss vss nmos_lvt l=20n nfin=12
Nmainlift4_1 tm4_1 lg1 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift4_1 tf4_1 lg1 vdd vdd pmos_lvt l=20n nfin=1
Ntopn4_1 un4_1 gb1 vdd vdd pmos_lvt l=20n nfin=12
Ntopp4_1 up4_1 gb1 vdd vdd pmos_lvt l=20n nfin=12
Rloadn4_1 un4_1 o4n {6.5k*rspread}
Rloadp4_1 up4_1 o4p {6.5k*rspread}
Cwtm4_1 tm4_1 vss {cwire}
Cwtf4_1 tf4_1 vss {cwire}
Cws4_1 s4_1 vss {cwire}
Cwun4_1 un4_1 vss {cwire}
Cwup4_1 up4_1 vss {cwire}

* stage 4, bit 2: four units, pairs and tails as 4 unit instances, switches and loads 4 times the unit
Nmainn4_2 o4n o3p tm4_2 vss nmos_slvt l=40n nfin=8 m=4
Nmainp4_2 o4p o3n tm4_2 vss nmos_slvt l=40n nfin=8 m=4
Nfeedn4_2 o4n o2p tf4_2 vss nmos_slvt l=40n nfin=2 m=4
Nfeedp4_2 o4p o2n tf4_2 vss nmos_slvt l=40n nfin=2 m=4
Nmaintail4_2 tm4_2 vbm s4_2 vss nmos_lvt l=40n nfin=8 m=4
Nfeedtail4_2 tf4_2 vbf s4_2 vss nmos_lvt l=40n nfin=2 m=4
Nrun4_2 s4_2 ge2 vss vss nmos_lvt l=20n nfin=24
Nmainlift4_2 tm4_2 lg2 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift4_2 tf4_2 lg2 vdd vdd pmos_lvt l=20n nfin=1
Ntopn4_2 un4_2 gb2 vdd vdd pmos_lvt l=20n nfin=24
Ntopp4_2 up4_2 gb2 vdd vdd pmos_lvt l=20n nfin=24
Rloadn4_2 un4_2 o4n {3.25k*rspread}
Rloadp4_2 up4_2 o4p {3.25k*rspread}
Cwtm4_2 tm4_2 vss {cwire}
Cwtf4_2 tf4_2 vss {cwire}
Cws4_2 s4_2 vss {cwire}
Cwun4_2 un4_2 vss {cwire}
Cwup4_2 up4_2 vss {cwire}

* stage 4, bit 3: eight units, pairs and tails as 8 unit instances, switches and loads 8 times the unit
Nmainn4_3 o4n o3p tm4_3 vss nmos_slvt l=40n nfin=8 m=8
Nmainp4_3 o4p o3n tm4_3 vss nmos_slvt l=40n nfin=8 m=8
Nfeedn4_3 o4n o2p tf4_3 vss nmos_slvt l=40n nfin=2 m=8
Nfeedp4_3 o4p o2n tf4_3 vss nmos_slvt l=40n nfin=2 m=8
Nmaintail4_3 tm4_3 vbm s4_3 vss nmos_lvt l=40n nfin=8 m=8
Nfeedtail4_3 tf4_3 vbf s4_3 vss nmos_lvt l=40n nfin=2 m=8
Nrun4_3 s4_3 ge3 vss vss nmos_lvt l=20n nfin=48
Nmainlift4_3 tm4_3 lg3 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift4_3 tf4_3 lg3 vdd vdd pmos_lvt l=20n nfin=1
Ntopn4_3 un4_3 gb3 vdd vdd pmos_lvt l=20n nfin=48
Ntopp4_3 up4_3 gb3 vdd vdd pmos_lvt l=20n nfin=48
Rloadn4_3 un4_3 o4n {1.625k*rspread}
Rloadp4_3 up4_3 o4p {1.625k*rspread}
Cwtm4_3 tm4_3 vss {cwire}
Cwtf4_3 tf4_3 vss {cwire}
Cws4_3 s4_3 vss {cwire}
Cwun4_3 un4_3 vss {cwire}
Cwup4_3 up4_3 vss {cwire}

* stage 4, bit 4: sixteen units, pairs and tails as 16 unit instances, switches and loads 16 times the unit
Nmainn4_4 o4n o3p tm4_4 vss nmos_slvt l=40n nfin=8 m=16
Nmainp4_4 o4p o3n tm4_4 vss nmos_slvt l=40n nfin=8 m=16
Nfeedn4_4 o4n o2p tf4_4 vss nmos_slvt l=40n nfin=2 m=16
Nfeedp4_4 o4p o2n tf4_4 vss nmos_slvt l=40n nfin=2 m=16
Nmaintail4_4 tm4_4 vbm s4_4 vss nmos_lvt l=40n nfin=8 m=16
Nfeedtail4_4 tf4_4 vbf s4_4 vss nmos_lvt l=40n nfin=2 m=16
Nrun4_4 s4_4 ge4 vss vss nmos_lvt l=20n nfin=96
Nmainlift4_4 tm4_4 lg4 vdd vdd pmos_lvt l=20n nfin=1
Nfeedlift4_4 tf4_4 lg4 vdd vdd pmos_lvt l=20n nfin=1
Ntopn4_4 un4_4 gb4 vdd vdd pmos_lvt l=20n nfin=96
Ntopp4_4 up4_4 gb4 vdd vdd pmos_lvt l=20n nfin=96
Rloadn4_4 un4_4 o4n {812.5*rspread}
Rloadp4_4 up4_4 o4p {812.5*rspread}
Cwtm4_4 tm4_4 vss {cwire}
Cwtf4_4 tf4_4 vss {cwire}
Cws4_4 s4_4 vss {cwire}
Cwun4_4 un4_4 vss {cwire}
Cwup4_4 up4_4 vss {cwire}

* stage 4 park and node capacitors
Nparkp4 o4p park vss vss nmos_lvt l=20n nfin=8
Nparkn4 o4n run vdd vdd pmos_lvt l=20n nfin=8
Nbalancen4 o4n vss vss vss nmos_lvt l=20n nfin=8
Nbalancep4 o4p vdd vdd vdd pmos_lvt l=20n nfin=8
Cn4 o4n vss {70f*cspread}
Cp4 o4p vss {70f*cspread}

* wire load
Cw_pref pref vss {cwire}
Cw_preff preff vss {cwire}
Cw_vbm vbm vss {cwire}
Cw_vbf vbf vss {cwire}
Cw_sd sd vss {cwire}
Cw_ntail ntail vss {cwire}
Cw_ptail ptail vss {cwire}
Cw_nleft nleft vss {cwire}
Cw_nright nright vss {cwire}
Cw_pleft pleft vss {cwire}
Cw_pright pright vss {cwire}
Cw_vx vx vss {cwire}
Cw_vdrive vdrive vss {cwire}
Cw_vr vr vss {cwire}
Cw_enb enb vss {cwire}
Cw_run run vss {cwire}
Cw_park park vss {cwire}
Cw_gb0 gb0 vss {cwire}
Cw_bb0 bb0 vss {cwire}
Cw_bi0 bi0 vss {cwire}
Cw_sel0 sel0 vss {cwire}
Cw_selm0 selm0 vss {cwire}
Cw_ge0 ge0 vss {cwire}
Cw_lg0 lg0 vss {cwire}
Cw_lgm0 lgm0 vss {cwire}
Cw_gb1 gb1 vss {cwire}
Cw_bb1 bb1 vss {cwire}
Cw_bi1 bi1 vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_selm1 selm1 vss {cwire}
Cw_ge1 ge1 vss {cwire}
Cw_lg1 lg1 vss {cwire}
Cw_lgm1 lgm1 vss {cwire}
Cw_gb2 gb2 vss {cwire}
Cw_bb2 bb2 vss {cwire}
Cw_bi2 bi2 vss {cwire}
Cw_sel2 sel2 vss {cwire}
Cw_selm2 selm2 vss {cwire}
Cw_ge2 ge2 vss {cwire}
Cw_lg2 lg2 vss {cwire}
Cw_lgm2 lgm2 vss {cwire}
Cw_gb3 gb3 vss {cwire}
Cw_bb3 bb3 vss {cwire}
Cw_bi3 bi3 vss {cwire}
Cw_sel3 sel3 vss {cwire}
Cw_selm3 selm3 vss {cwire}
Cw_ge3 ge3 vss {cwire}
Cw_lg3 lg3 vss {cwire}
Cw_lgm3 lgm3 vss {cwire}
Cw_gb4 gb4 vss {cwire}
Cw_bb4 bb4 vss {cwire}
Cw_bi4 bi4 vss {cwire}
Cw_sel4 sel4 vss {cwire}
Cw_selm4 selm4 vss {cwire}
Cw_ge4 ge4 vss {cwire}
Cw_lg4 lg4 vss {cwire}
Cw_lgm4 lgm4 vss {cwire}
.ends vq_ring
