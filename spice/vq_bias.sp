* Bias currents and window references
.subckt vq_bias vdd vss en iref_pump iref_ring iref_cml vref vlo vhi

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
Nmain x pbias vdd vdd pmos_lvt l=80n nfin=8 $ 8 fins, 4x length: 10 uA, length for output resistance
Rset x vss {30k*rspread} $ 0.30 V over 30 kOhm: 10 uA, so every output follows 1/R

* error amplifier
Ntail amp pbias vdd vdd pmos_lvt l=80n nfin=4 $ half of Nmain: 5 uA tail
Ninx load x amp vdd pmos_slvt l=40n nfin=4 $ slvt, 4 fins: 0.2 V gate drive leaves the tail 0.2 V at 0.30 V input
Ninset pbias set amp vdd pmos_slvt l=40n nfin=4 $ matches Ninx
Nload load load vss vss nmos_lvt l=80n nfin=2 $ 2 fins: 2.5 uA with 0.25 V at the mirror gate
Nloadout pbias load vss vss nmos_lvt l=80n nfin=2 $ matches Nload
C2 pbias vdd {1p*cspread} $ dominant pole of the loop, tied to vdd so pbias follows supply steps

* output mirrors
Npump iref_pump pbias vdd vdd pmos_lvt l=80n nfin=8 $ 1:1 with Nmain: 10 uA
Nring iref_ring pbias vdd vdd pmos_lvt l=80n nfin=16 $ 2:1 with Nmain: 20 uA
Ncml iref_cml pbias vdd vdd pmos_lvt l=80n nfin=32 $ 4:1 with Nmain: 40 uA for eight buffers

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
.ends vq_bias
