* Folding pump-current control
.subckt vq_fold vdd vss vctrl vref iref icp_ctl

* Dip depth: fins of the two vref-side devices against 32 on the vctrl side.
* 56 sets I_ctl(vref) to about 0.65 of the ends, matched to the ring's Kvco
* peak, and more fins deepen the dip.
.param vref_fins=56

* reference and tails
Nref iref iref vss vss nmos_rvt l=80n nfin=64 $ rvt, 64 fins: gate near 0.30 V at 10 uA, low density for the tails
Ntailn tailn iref vss vss nmos_rvt l=80n nfin=32 $ half of Nref: 5 uA tail, Vdsat 0.08 to 0.13 V over the corners
Nmirror pgate iref vss vss nmos_rvt l=80n nfin=32 $ half of Nref: 5 uA into the PMOS tail diode
Npdiode pgate pgate vdd vdd pmos_lvt l=80n nfin=32 $ 32 fins: same density as the PMOS tail
Ntailp tailp pgate vdd vdd pmos_lvt l=80n nfin=32 $ 1:1 with Npdiode: 5 uA tail, Vdsat 0.08 to 0.13 V over the corners

* upper side
Nupper sum vctrl tailn vss nmos_slvt l=20n nfin=32 $ 32 fins: weak inversion at 5 uA keeps the fold steep
Nupperref vdd vref tailn vss nmos_slvt l=20n nfin={vref_fins} $ wider than Nupper: offset puts the turn above vref

* lower side
Nlower low vctrl tailp vdd pmos_slvt l=20n nfin=32 $ 32 fins: weak inversion at 5 uA keeps the fold steep
Nlowerref vss vref tailp vdd pmos_slvt l=20n nfin={vref_fins} $ wider than Nlower: offset puts the turn below vref

* lower current folded up
Nlowdiode low low vss vss nmos_slvt l=80n nfin=28 $ slvt, 28 fins: low at 0.15 to 0.21 V keeps Nlower saturated
Nlowmirror sum low vss vss nmos_slvt l=80n nfin=25 $ 25 of 28 fins: cancels the gain of its 0.25 V higher drain

* summing diode and output
Nsumdiode sum sum vdd vdd pmos_lvt l=80n nfin=8 $ 8 fins: sum near 0.40 V leaves Nupper its drain headroom
Nout icp_ctl sum vdd vdd pmos_lvt l=80n nfin=16 $ twice Nsumdiode: 5 uA per side becomes 10 uA

Cw1 tailn vss {cwire}
Cw2 tailp vss {cwire}
Cw3 pgate vss {cwire}
Cw4 low vss {cwire}
Cw5 sum vss {cwire}
.ends vq_fold
