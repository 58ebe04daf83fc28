* Folding pump-current control
.subckt vq_fold vdd vss vctrl vref iref t0 t1 t2 icp_ctl

* reference and tails
* Every diode's Vgs falls with temperature while the copies' drains stay put or rise, so
* a plain mirror here gains 3 to 6 % from -40 to 125 C, and Icp would gain 20 %.
* Nrefcasc and Nmirrorcasc hold Nref's and Nmirror's drains where the pairs hold their
* tails (vref less an slvt Vgs at the same density), and Rbleed adds a current to the
* PMOS diode that grows with temperature, which takes the output mirrors' and the
* pump's rise off the upper level.
Nrefcasc iref vref refd vss nmos_slvt l=20n nfin=64 $ 64 fins: Nupperref's density, so Nref's drain sits at tailn
Nref refd iref vss vss nmos_rvt l=80n nfin=64 $ rvt, 64 fins: gate near 0.30 V at 10 uA, low density for the tails
Ntailn tailn iref vss vss nmos_rvt l=80n nfin=96 $ 96 of 64 fins: 15 uA, the upper level plus Noffset's current
Nmirrorcasc pgate vref mirrord vss nmos_slvt l=20n nfin=32 $ as Nrefcasc at 5 uA
Nmirror mirrord iref vss vss nmos_rvt l=80n nfin=32 $ half of Nref: 5 uA into the PMOS diode
Npdiode pgate pgate vdd vdd pmos_lvt l=80n nfin=32 $ 32 fins: same density as the PMOS copies
Rbleed pgate vss {400k*rspread} $ 1.1 uA at 25 C, 0.2 uA more at 125 C than at -40 C: the upper level's fall cancels the rest
Ntailp tailp pgate vdd vdd pmos_lvt l=80n nfin=3 $ 3 of 32 fins: 0.58 uA, the extra level below vref
Noffset uppers pgate vdd vdd pmos_lvt l=80n nfin=55 $ 55 of 32 fins: 10.8 uA through Rupper

* upper side
* Nupperref carries the level to the output until Nupper takes it over. Noffset's current
* holds Nupper's source 160 mV above the tail, so the takeover starts about 30 mV above
* vref and grows exponentially towards the top of the window, where Kvco rises. The
* offset is a bias current over a resistor, so it follows vdd as the window does.
Nupper vdd vctrl uppers vss nmos_slvt l=20n nfin=32 $ 32 fins: weak inversion, so the takeover starts exponentially
Rupper uppers tailn {14.8k*rspread} $ 160 mV at 10.8 uA: sets where the takeover starts and how fast it grows
Nupperref sum vref tailn vss nmos_slvt l=20n nfin=32 $ 32 fins: weak inversion at 4.3 uA leaves the tail 0.15 V

* lower side
Nlower low vctrl tailp vdd pmos_slvt l=20n nfin=32 $ 32 fins: weak inversion at 0.58 uA, hands over at vref
Nlowerref vss vref tailp vdd pmos_slvt l=20n nfin=32 $ as Nlower: the handover sits at vref, well clear of the window's low end

* lower current folded up
Nlowdiode low low vss vss nmos_lvt l=80n nfin=28 $ lvt, 28 fins: low at 0.1 to 0.22 V, where an slvt diode fell to 43 mV at 125 C and its mirror gained 40 %
Nlowmirror sum low vss vss nmos_lvt l=80n nfin=25 $ 25 of 28 fins: cancels the gain of its 0.25 V higher drain

* summing diode behind an always-on switch
* Every mirror device below sits behind a source switch at the same current density
* as this one, so the switch drop cancels and the output ratio is set by unit count.
Nsumswitch sumsource vss vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: four unit switches, drop near 10 mV
Nsumdiode sum sum sumsource vdd pmos_lvt l=80n nfin=8 $ 8 fins: sum near 0.40 V leaves Nupper its drain headroom

* trim bit drives
Nt0p t0b t0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static
Nt0n t0b t0 vss vss nmos_lvt l=20n nfin=1
Nt1p t1b t1 vdd vdd pmos_lvt l=20n nfin=1
Nt1n t1b t1 vss vss nmos_lvt l=20n nfin=1
Nt2p t2b t2 vdd vdd pmos_lvt l=20n nfin=1
Nt2n t2b t2 vss vss nmos_lvt l=20n nfin=1

* output units, an eighth of the untrimmed current each
* Five units are always on and t0, t1 and t2 add one, two and four, so the output is
* (5 + k)/8 of twice the sum. Each unit is a 2-fin copy of the diode at its density.
* An off unit's source is pulled to vss, because the leakage of its open switch
* would otherwise reach icp_ctl (about 27 nA a unit at ss and 125 C).
Nbaseswitch1 base1 vss vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: a quarter of Nsumswitch
Nbase1 icp_ctl sum base1 vdd pmos_lvt l=80n nfin=2 $ 2 fins: a quarter of Nsumdiode
Nbaseswitch2 base2 vss vdd vdd pmos_lvt l=20n nfin=2
Nbase2 icp_ctl sum base2 vdd pmos_lvt l=80n nfin=2
Nbaseswitch3 base3 vss vdd vdd pmos_lvt l=20n nfin=2
Nbase3 icp_ctl sum base3 vdd pmos_lvt l=80n nfin=2
Nbaseswitch4 base4 vss vdd vdd pmos_lvt l=20n nfin=2
Nbase4 icp_ctl sum base4 vdd pmos_lvt l=80n nfin=2
Nbaseswitch5 base5 vss vdd vdd pmos_lvt l=20n nfin=2
Nbase5 icp_ctl sum base5 vdd pmos_lvt l=80n nfin=2
Ntrimswitch0 trim0 t0b vdd vdd pmos_lvt l=20n nfin=2
Ntrim0 icp_ctl sum trim0 vdd pmos_lvt l=80n nfin=2
Ntrimdrain0 trim0 t0b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: takes the off switch's leakage to vss
Ntrimswitch1a trim1a t1b vdd vdd pmos_lvt l=20n nfin=2
Ntrim1a icp_ctl sum trim1a vdd pmos_lvt l=80n nfin=2
Ntrimdrain1a trim1a t1b vss vss nmos_lvt l=20n nfin=1
Ntrimswitch1b trim1b t1b vdd vdd pmos_lvt l=20n nfin=2
Ntrim1b icp_ctl sum trim1b vdd pmos_lvt l=80n nfin=2
Ntrimdrain1b trim1b t1b vss vss nmos_lvt l=20n nfin=1
Ntrimswitch2a trim2a t2b vdd vdd pmos_lvt l=20n nfin=2
Ntrim2a icp_ctl sum trim2a vdd pmos_lvt l=80n nfin=2
Ntrimdrain2a trim2a t2b vss vss nmos_lvt l=20n nfin=1
Ntrimswitch2b trim2b t2b vdd vdd pmos_lvt l=20n nfin=2
Ntrim2b icp_ctl sum trim2b vdd pmos_lvt l=80n nfin=2
Ntrimdrain2b trim2b t2b vss vss nmos_lvt l=20n nfin=1
Ntrimswitch2c trim2c t2b vdd vdd pmos_lvt l=20n nfin=2
Ntrim2c icp_ctl sum trim2c vdd pmos_lvt l=80n nfin=2
Ntrimdrain2c trim2c t2b vss vss nmos_lvt l=20n nfin=1
Ntrimswitch2d trim2d t2b vdd vdd pmos_lvt l=20n nfin=2
Ntrim2d icp_ctl sum trim2d vdd pmos_lvt l=80n nfin=2
Ntrimdrain2d trim2d t2b vss vss nmos_lvt l=20n nfin=1

Cw1 tailn vss {cwire}
Cw2 tailp vss {cwire}
Cw3 pgate vss {cwire}
Cw4 low vss {cwire}
Cw5 sum vss {cwire}
Cw6 sumsource vss {cwire}
Cw7 t0b vss {cwire}
Cw8 t1b vss {cwire}
Cw9 t2b vss {cwire}
Cw10 base1 vss {cwire}
Cw11 base2 vss {cwire}
Cw12 base3 vss {cwire}
Cw13 base4 vss {cwire}
Cw14 base5 vss {cwire}
Cw15 trim0 vss {cwire}
Cw16 trim1a vss {cwire}
Cw17 trim1b vss {cwire}
Cw18 trim2a vss {cwire}
Cw19 trim2b vss {cwire}
Cw20 trim2c vss {cwire}
Cw21 trim2d vss {cwire}
Cw22 uppers vss {cwire}
Cw23 refd vss {cwire}
Cw24 mirrord vss {cwire}
.ends vq_fold
