* Bias currents and window references
.subckt vq_bias vdd vss en iref_pump iref_ring vref vlo vhi

* enable inverter
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives two switch gates only
Nenn enb en vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives two switch gates only

* window ladder
R1 vdd vhi {2k*rspread} $ 2 of 7 units: vhi = vdd - 0.20 V
R2 vhi vref {1.5k*rspread} $ 7 kOhm in all: 100 uA, 1.75 kOhm at vref for the filter preset
R3 vref vlo {1.5k*rspread}
R4 vlo vss {2k*rspread} $ 2 of 7 units: vlo = 0.20 V

* current set point
R5 vdd set {160k*rspread} $ 3/7 of vdd at 2.5 uA
R6 set setlow {120k*rspread}
Nsetoff setlow en vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 3 mV drop at 2.5 uA, 1 % of the set point
C1 set vss {1p*cspread} $ 70 ns: keeps ladder and supply steps off the set point

* V/R core
* Every PMOS that carries a bias current sits on its own source resistor with 0.15 V
* across it, and each one is repeated as eight instances. A 10 mV threshold offset then
* moves a current by about 0.6 % instead of 14 %, and the resistors carry no mismatch.
Rmain1 vdd main1 {120k*rspread} $ 0.15 V at 1.25 uA
Nmain1 x pbias main1 vdd pmos_lvt l=80n nfin=2 $ 2 fins, 80 nm: 1.25 uA, weak inversion under 0.15 V of degeneration
Rmain2 vdd main2 {120k*rspread}
Nmain2 x pbias main2 vdd pmos_lvt l=80n nfin=2
Rmain3 vdd main3 {120k*rspread}
Nmain3 x pbias main3 vdd pmos_lvt l=80n nfin=2
Rmain4 vdd main4 {120k*rspread}
Nmain4 x pbias main4 vdd pmos_lvt l=80n nfin=2
Rmain5 vdd main5 {120k*rspread}
Nmain5 x pbias main5 vdd pmos_lvt l=80n nfin=2
Rmain6 vdd main6 {120k*rspread}
Nmain6 x pbias main6 vdd pmos_lvt l=80n nfin=2
Rmain7 vdd main7 {120k*rspread}
Nmain7 x pbias main7 vdd pmos_lvt l=80n nfin=2
Rmain8 vdd main8 {120k*rspread}
Nmain8 x pbias main8 vdd pmos_lvt l=80n nfin=2
Rset x vss {30k*rspread} $ 0.30 V over 30 kOhm: 10 uA, so every output follows 1/R

* error amplifier
Rtail vdd tailsource {30k*rspread} $ 0.15 V at 5 uA, as the core
Ntail amp pbias tailsource vdd pmos_lvt l=80n nfin=8 $ 8 fins: 5 uA at the core's density
Ninx1 load x amp vdd pmos_slvt l=40n nfin=1 $ slvt, eight 1-fin instances a side: the pair's offset averages to 5 mV
Ninx2 load x amp vdd pmos_slvt l=40n nfin=1
Ninx3 load x amp vdd pmos_slvt l=40n nfin=1
Ninx4 load x amp vdd pmos_slvt l=40n nfin=1
Ninx5 load x amp vdd pmos_slvt l=40n nfin=1
Ninx6 load x amp vdd pmos_slvt l=40n nfin=1
Ninx7 load x amp vdd pmos_slvt l=40n nfin=1
Ninx8 load x amp vdd pmos_slvt l=40n nfin=1
Ninset1 pbias set amp vdd pmos_slvt l=40n nfin=1 $ matches Ninx
Ninset2 pbias set amp vdd pmos_slvt l=40n nfin=1
Ninset3 pbias set amp vdd pmos_slvt l=40n nfin=1
Ninset4 pbias set amp vdd pmos_slvt l=40n nfin=1
Ninset5 pbias set amp vdd pmos_slvt l=40n nfin=1
Ninset6 pbias set amp vdd pmos_slvt l=40n nfin=1
Ninset7 pbias set amp vdd pmos_slvt l=40n nfin=1
Ninset8 pbias set amp vdd pmos_slvt l=40n nfin=1
Nload1 load load vss vss nmos_lvt l=80n nfin=1 $ eight 1-fin instances: 2.5 uA with the mirror offset averaged
Nload2 load load vss vss nmos_lvt l=80n nfin=1
Nload3 load load vss vss nmos_lvt l=80n nfin=1
Nload4 load load vss vss nmos_lvt l=80n nfin=1
Nload5 load load vss vss nmos_lvt l=80n nfin=1
Nload6 load load vss vss nmos_lvt l=80n nfin=1
Nload7 load load vss vss nmos_lvt l=80n nfin=1
Nload8 load load vss vss nmos_lvt l=80n nfin=1
Nloadout1 pbias load vss vss nmos_lvt l=80n nfin=1 $ matches Nload
Nloadout2 pbias load vss vss nmos_lvt l=80n nfin=1
Nloadout3 pbias load vss vss nmos_lvt l=80n nfin=1
Nloadout4 pbias load vss vss nmos_lvt l=80n nfin=1
Nloadout5 pbias load vss vss nmos_lvt l=80n nfin=1
Nloadout6 pbias load vss vss nmos_lvt l=80n nfin=1
Nloadout7 pbias load vss vss nmos_lvt l=80n nfin=1
Nloadout8 pbias load vss vss nmos_lvt l=80n nfin=1
C2 pbias vdd {1p*cspread} $ dominant pole of the loop, tied to vdd so pbias follows supply steps

* output mirrors
Rpump1 vdd pump1 {120k*rspread}
Npump1 iref_pump pbias pump1 vdd pmos_lvt l=80n nfin=2 $ 2 fins: 1/8 of 10 uA at the core's density
Rpump2 vdd pump2 {120k*rspread}
Npump2 iref_pump pbias pump2 vdd pmos_lvt l=80n nfin=2
Rpump3 vdd pump3 {120k*rspread}
Npump3 iref_pump pbias pump3 vdd pmos_lvt l=80n nfin=2
Rpump4 vdd pump4 {120k*rspread}
Npump4 iref_pump pbias pump4 vdd pmos_lvt l=80n nfin=2
Rpump5 vdd pump5 {120k*rspread}
Npump5 iref_pump pbias pump5 vdd pmos_lvt l=80n nfin=2
Rpump6 vdd pump6 {120k*rspread}
Npump6 iref_pump pbias pump6 vdd pmos_lvt l=80n nfin=2
Rpump7 vdd pump7 {120k*rspread}
Npump7 iref_pump pbias pump7 vdd pmos_lvt l=80n nfin=2
Rpump8 vdd pump8 {120k*rspread}
Npump8 iref_pump pbias pump8 vdd pmos_lvt l=80n nfin=2
Rring1 vdd ring1 {60k*rspread}
Nring1 iref_ring pbias ring1 vdd pmos_lvt l=80n nfin=4 $ 4 fins: 1/8 of 20 uA at the core's density
Rring2 vdd ring2 {60k*rspread}
Nring2 iref_ring pbias ring2 vdd pmos_lvt l=80n nfin=4
Rring3 vdd ring3 {60k*rspread}
Nring3 iref_ring pbias ring3 vdd pmos_lvt l=80n nfin=4
Rring4 vdd ring4 {60k*rspread}
Nring4 iref_ring pbias ring4 vdd pmos_lvt l=80n nfin=4
Rring5 vdd ring5 {60k*rspread}
Nring5 iref_ring pbias ring5 vdd pmos_lvt l=80n nfin=4
Rring6 vdd ring6 {60k*rspread}
Nring6 iref_ring pbias ring6 vdd pmos_lvt l=80n nfin=4
Rring7 vdd ring7 {60k*rspread}
Nring7 iref_ring pbias ring7 vdd pmos_lvt l=80n nfin=4
Rring8 vdd ring8 {60k*rspread}
Nring8 iref_ring pbias ring8 vdd pmos_lvt l=80n nfin=4

* start-up
R7 vdd kick {400k*rspread} $ 1.75 uA: the sense device wins easily once x passes 0.2 V
Nsense kick x vss vss nmos_slvt l=20n nfin=2 $ slvt: releases the kick near 6 uA in the core
Nkick pbias kick vss vss nmos_rvt l=20n nfin=1 $ rvt, 1 fin: strong enough to start, no leak once released

* power-down
* Note that set rises to vdd with en low, which turns Ninset off. Otherwise Ninset conducts
* backwards from pbias into the idle amplifier, so pbias stays near 0.6 V and the outputs leak.
Nkickoff kick enb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: holds kick low against R7
Noff pbias en vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: pulls pbias to vdd against the amplifier
Nampoff amp enb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: only defines the idle amplifier

Cw1 enb vss {cwire}
Cw2 set vss {cwire}
Cw3 x vss {cwire}
Cw4 pbias vss {cwire}
Cw5 amp vss {cwire}
Cw6 load vss {cwire}
Cw7 kick vss {cwire}
Cw8 setlow vss {cwire}
Cw9 tailsource vss {cwire}
Cw10 main1 vss {cwire}
Cw11 main2 vss {cwire}
Cw12 main3 vss {cwire}
Cw13 main4 vss {cwire}
Cw14 main5 vss {cwire}
Cw15 main6 vss {cwire}
Cw16 main7 vss {cwire}
Cw17 main8 vss {cwire}
Cw18 pump1 vss {cwire}
Cw19 pump2 vss {cwire}
Cw20 pump3 vss {cwire}
Cw21 pump4 vss {cwire}
Cw22 pump5 vss {cwire}
Cw23 pump6 vss {cwire}
Cw24 pump7 vss {cwire}
Cw25 pump8 vss {cwire}
Cw26 ring1 vss {cwire}
Cw27 ring2 vss {cwire}
Cw28 ring3 vss {cwire}
Cw29 ring4 vss {cwire}
Cw30 ring5 vss {cwire}
Cw31 ring6 vss {cwire}
Cw32 ring7 vss {cwire}
Cw33 ring8 vss {cwire}
.ends vq_bias
