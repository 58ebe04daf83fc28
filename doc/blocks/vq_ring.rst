vq_ring: banded ring oscillator
===============================

Design
------

vq_ring is a ring of four differential stages. Stage 1 takes o4 crossed, which gives the
ring its one inversion, so each stage adds 45 degrees and o3 is o1 plus 90 degrees. Each
node carries a 70 fF capacitor, two buffer inputs and the devices of its stage, about
86 fF in all.

Every stage is built from 31 identical unit slices, grouped as the five bits of the band
code n = b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4. A unit contains its own input pairs, tails, run
switch and switched resistor loads, so a stage in band n is exactly n units in parallel.
Every node voltage of an enabled unit is then the same in every band, and the frequency
follows the band code at every corner and temperature. The fixed node capacitance does not
scale with n, which is what sets the frequency, about 0.2 GHz per band code at tt.

A unit has two pairs that steer into the same 13 kOhm loads. The main pair takes the
previous stage, and the feed pair takes the stage two back, 45 degrees earlier, with the
same polarity. Current in the feed pair advances each stage's switching, so the ring runs
faster as the feed share of the unit current rises. The feed pair has a quarter of the
main pair's fins, so both run at the same current density and their gains keep the ratio
of their tail currents.

The loads are resistors. Their swing is the unit current times 13 kOhm, and because
vq_bias sets that current as a voltage over a resistor of the same kind, the swing (0.39 V
static at tt) holds over corners without a replica loop. The ring runs at about 0.2 V peak
to peak on each output.

Tuning
~~~~~~

vctrl sets the feed current and leaves the main current alone. A rail-to-rail amplifier
(an NMOS and a PMOS pair with summing mirrors, as in the pump's dummy buffer) holds vr at
vctrl across Rvi (10.75 kOhm), and a mirror of the current in Rvi, less a fixed part, feeds
the feed-tail reference. Each unit then carries

* 24 uA in its main tails, from the 20 uA of iref, and
* 2.7 uA to 7.2 uA in its feed tails, 7/48 of vctrl / Rvi per unit,

both at tt, and both scaling with vdd / R. Kvco/f is the slope of the feed share times
the ring's sensitivity to it, so it is set by a resistor ratio and by the ring's structure
rather than by a threshold or a subthreshold slope. It stays within 0.63 to 0.82 /V over
every corner, temperature end and band that covers 2.0 to 3.75 GHz, and within about
5 % of its mean across the window.

References
~~~~~~~~~~

The 20 uA of iref enters the diode Nin. Npsink copies it into the PMOS diode Nprefdiode,
and Nmainref mirrors that through the RC filter (Rpref and Cpref, corner 0.8 MHz) into the
main-tail diode Nmaindiode. Nmainref has 38 fins and carries 95 uA, four units of main
tail current. Nmaindiode and Nfeeddiode each stand for four unit tails and Nrundiode for
four run switches, so the tails of a stage in band n copy them n/4 times. The mirrors have
no source degeneration.

The V-to-I runs at four times the current that it had with Rvi at 43 kOhm. Rvi
(10.75 kOhm) carries 19 to 50 uA over the window, Nvibase takes a fixed 30 uA, and
Nviout, Nvidiode and Ndrive are four times their earlier widths. Nvicopy copies 7/12 of
Nviout into the four feed units of Nfeeddiode, and Nvitrim takes away 7/12 of Nvibase, so
both copies keep their earlier 28 and 7 fins. Every current density in the path is kept,
and the feed current follows vctrl as it did with 43 kOhm. The noise of Rvi, Nviout and
Nvibase falls by half against the feed current.

Every matched device of the references and the amplifier is written as unit instances
(``nfin=1 m=8`` and so on), so that each unit carries its own offset under mismatch, as
it would in the layout. The sizes are in the device table below.

Bands, enable and park
~~~~~~~~~~~~~~~~~~~~~~

A bit runs when it is set and en is high. Its run switches then close under the tails and
its top switches connect the loads. Each bit's inverter chain is scaled with the bit, so
all bits switch within 30 ps of each other and a band step settles within one period. A
clear bit must not join the outputs: its top switches are split per side, and two 1-fin
lifts hold its pair sources at vdd, which turns its pairs off.

With en low every tail and load is off, both tail references are grounded, and strong
devices hold each o_p at vss and each o_n at vdd. The buffers then rest at a rail with
the full supply across their inputs. When en rises, stage 1 disagrees with its inputs and
the ring starts within its first period.

Ports
-----

======== ========= ===================================================================
Port     Direction Function
======== ========= ===================================================================
vdd      supply    0.70 V
vss      supply    ground
vctrl    input     control voltage, window 0.20 V to vdd - 0.20 V, gates only
iref     input     20 uA sourced by vq_bias into the input diode (gate about 0.33 V)
en       input     high runs the ring, low parks it; one 3-fin inverter
b0..b4   input     band code, CMOS levels; one 3-fin inverter each
o1p..o4n output    differential outputs, 0.39 V static swing, about 0.2 V at speed
======== ========= ===================================================================

Band code 0 has no current and does not oscillate.

Devices
-------

The cell has 351 transistor lines. The table gives one unit slice of one stage. A bit k has
2^k units. Its main pair, feed pair and both tails are written as one line each with m=2^k
of the unit device, so they stand for 2^k unit instances in the layout and each unit draws
its own threshold offset in the quad bench. The run and top switches are one instance a bit,
with the width scaled by 2^k, and the lifts are 1 fin in every bit. The sensitivity table in
doc/quad.rst gives the reason for the split: a +10 mV offset on every main pair device of
one side of a stage moves a spacing by 2.5 degrees, while the same offset on the run or top
switches moves it by under 0.1 degree.

========================== ============================== ==========================================
Devices                    Size                           Reason
========================== ============================== ==========================================
Nmainn, Nmainp             nmos_slvt, 8 fins, 40 nm       full steering with 0.2 V of input
Nfeedn, Nfeedp             nmos_slvt, 2 fins, 40 nm       the main pair's current density
Nmaintail, Nfeedtail       nmos_lvt, 8 and 2 fins, 40 nm  a quarter of the reference diodes
Nrun                       nmos_lvt, 6 fins, 20 nm        20 mV at 30 uA, copied by Nrundiode
Nmainlift, Nfeedlift       pmos_lvt, 1 fin                hold a clear bit's pairs off
Ntopn, Ntopp               pmos_lvt, 6 fins, 20 nm        15 mV at 30 uA
Rloadn, Rloadp             13 kOhm                        0.39 V at 30 uA
Cn, Cp (per node)          70 fF                          about 0.2 GHz per band code
========================== ============================== ==========================================

The references and the control amplifier are listed below, each as its unit and the
number of units (m).

========================== ================================== ======================================
Devices                    Unit and count                     Reason
========================== ================================== ======================================
Nin, Npsink                nmos_lvt, 1 fin, 40 nm, m=8        2.5 uA a fin from iref
Nprefdiode                 pmos_lvt, 1 fin, 80 nm, m=8        output resistance for the reference
Rpref, Cpref               50 kOhm, 4 pF to vdd               corner of 0.8 MHz, settles in 1 us
Nmainref                   pmos_lvt, 1 fin, 80 nm, m=38       95 uA, four units of main current
Nmaindiode                 nmos_lvt, 8 fins, 40 nm, m=4       four Nmaintail units
Nfeeddiode                 nmos_lvt, 2 fins, 40 nm, m=4       four Nfeedtail units
Nrundiode                  nmos_lvt, 6 fins, 20 nm, m=4       four Nrun units
Nmainoff, Nfeedoff         nmos_lvt, 4 and 2 fins, 20 nm      ground vbm and vbf in park
Nnplus, Nnminus            nmos_slvt, 1 fin, 40 nm, m=4       input from 0.30 V up at 0.665 V
Npplus, Npminus            pmos_slvt, 1 fin, 40 nm, m=4       input up to 0.40 V at 0.665 V
Nntail, Nptail             1 fin, m=2 (nmos), m=4 (pmos)      5 uA and 10 uA
mirrors, Nup, Ndown        slvt, 1 fin, 40 nm, m=4            summing at unit ratio
Ndrive, Nvidiode           nmos 16 fins, pmos 48 fins, 80 nm  output stage, not matched
Cvx                        135 fF                             dominant pole of the amplifier
Nviout, Nvicopy            pmos_lvt, 4 fins, 80 nm, m=12, 7   copy ratio 7/12
Nvibase, Nvitrim           nmos_lvt, 1 fin, 40 nm, m=12, 7    30 uA and its 7/12 copy
Rvi                        10.75 kOhm                         19 to 50 uA over the window
========================== ================================== ======================================

The reference diodes carry four units of current, so vbm and vbf settle in well under a
nanosecond after a band step. The control amplifier has Cvx (135 fF) as its dominant pole.
With band 0 and a 50 ps step of vctrl between the window ends, the feed current settles to
1 % of the step as below, without overshoot. The figures come from a transient of vq_bias
with the scaled references (below) and with Rvi at 43 kOhm, side by side (130 s of CPU at
tt, 122 s at ff). The scaled references had the amplifier, output stage and Cvx of the
circuit in spice/, with twice its copy device (Nvicopy at 56 fins) on vdrive.

=================== ============== ================ ==================================
Corner              step up (ns)   step down (ns)   with Rvi at 43 kOhm
=================== ============== ================ ==================================
tt, 25 C            1.33           0.88             1.33 and 0.87 ns
ff, 125 C           0.97           0.79             0.90 and 0.77 ns
=================== ============== ================ ==================================

With Cvx at 150 fF the larger output stage settled 13 % to 25 % more slowly, which moved the
model bench's walk readings (doc/model.rst), so Cvx was cut to restore the earlier response.

Results
-------

Every figure below is from schematic simulation in ngspice (ASAP7 BSIM-CMG), with vq_bias
feeding iref and the eight vq_cml2cmos buffers on the ring as in vq_pll. Each clock output
carries the loop decks' load (loop::load). CPU times are user seconds of one ``signoff sim``
command. Each command here runs one temperature end (``--at temp=-40`` or ``--at temp=125``),
so that no run passes 40 CPU-minutes.

Band coverage
~~~~~~~~~~~~~

``signoff sim signoff/vane_quad.toml ring --corner CORNER --at temp=T`` runs the ring bench at
one temperature end. The bench takes vlo and vhi from vq_bias at the run's corner and temperature
(benches/loop_references.sp), rounds them inward to the millivolt and walks both window ends
there, so the window that it judges is never wider than the one that the preset switches drive.
The ladder gives 0.200 and 0.500 V at tt, 0.190 and 0.475 V at ss and 0.210 and 0.525 V at ff,
at both temperature ends. f_low is the low end of the band below the covering bands and f_high
the high end of the band above them. The overlap is the least over adjacent covering bands, as a
share of the narrower band's width.

============== ======== ============== =========== ============ =========== =======
Corner         temp (C) covering bands f_low (GHz) f_high (GHz) overlap (%) run (s)
============== ======== ============== =========== ============ =========== =======
tt_0p70v_25c   -40      10 to 17       1.734       4.065        57.8        293
tt_0p70v_25c   125      10 to 17       1.745       4.065        63.2        285
ss_0p665v_125c -40      13 to 22       1.769       4.034        67.8        295
ss_0p665v_125c 125      14 to 23       1.865       4.000        66.5        288
ff_0p735v_m40c -40      7 to 13        1.566       4.177        45.4        323
ff_0p735v_m40c 125      7 to 13        1.616       4.106        58.1        304
============== ======== ============== =========== ============ =========== =======

The table comes from one ``signoff sim signoff/vane_quad.toml ring --corner CORNER -j 1`` run a
corner, which runs both temperature ends one after the other. The run time is the sum of the
ngspice runs in each end's log, on a machine shared with other work. The whole runs took 579 s
(tt), 584 s (ss) and 627 s (ff) of CPU. At tt the window is the one of the earlier fixed levels
(0.20 V to vdd − 0.20 V), and every figure is as before. At ss the bias window lies 10 mV
outside the fixed levels at each end, and at ff 10 mV inside them. At ss and 125 C the lower
window end now lets band 14 reach 2.0 GHz, so band 13 is the neighbour below and f_low reads
1.865 GHz (1.750 GHz from band 12 with the fixed levels). At ff the narrower window costs 3.8
points of the least overlap at -40 C (49.2 % with the fixed levels) and 32 to 36 MHz of f_high.

The least overlap is that of the two lowest covering bands, where a band step is largest,
except at tt and ss at 125 C, where it is that of bands 15 and 16, across which every bit
changes. At a fixed band and vctrl the frequency moves by up to 4 % at tt and ss and 7 % at ff
between -40 C and 125 C, which is inside half a band's tuning range (about 11 %).

The rows below were made on the scaled references, a version of the ring that was not kept
(see Design failures). It had reference diodes of eight units, a PMOS mirror with 90 mV of
source degeneration and Nvicopy at 7/6 of Nviout, with the V-to-I at four times the current.
Each corner is one ``signoff sim`` run at both temperature ends. The ff runs were made with
Cvx at 150 fF, which moves no operating point. The covering bands are those of the table
above, and every figure lies within 0.5 % of it (f_low and f_high) or 0.7 points (overlap).
The ring bench figures of the circuit in spice/ are those of the CI run, which the datasheet
carries.

============== ======== ============== =========== ============ =========== =======
Corner         temp (C) covering bands f_low (GHz) f_high (GHz) overlap (%) CPU (s)
============== ======== ============== =========== ============ =========== =======
tt_0p70v_25c   -40      10 to 17       1.738       4.064        57.6        576
tt_0p70v_25c   125      10 to 17       1.744       4.068        62.6        (both)
ss_0p665v_125c -40      13 to 22       1.772       4.034        67.7        654
ss_0p665v_125c 125      14 to 23       1.863       4.019        66.9        (both)
ff_0p735v_m40c -40      7 to 13        1.570       4.175        45.1        325
ff_0p735v_m40c 125      7 to 13        1.616       4.102        58.2        415
============== ======== ============== =========== ============ =========== =======

The CPU is user and system time of the whole run. The ff run at 125 C includes part of a run
at -40 C that was stopped, and the ff run at -40 C was made alone (``--at temp=-40``).

Tuning
~~~~~~

The ringsweep bench walks the bands that the band search takes for N = 8 to 15 over five
control voltages evenly spaced from vlo to vhi, in one transient for each temperature end
(``signoff sim signoff/vane_quad.toml ringsweep --corner CORNER --at temp=T``). Each point
settles for a period after a band step (1 ns more after a control step) and is timed over one
period. Kvco at the three inner points is the slope between their neighbours, and at vlo and
vhi it is the slope of the end interval. The table gives Kvco/f at the five points as the mean
over the bands, and the range of each band's mean Kvco/f (log of f(vhi)/f(vlo) over the
window).

============== ======== ======== ===== ===== ===== ===== ===== ============== =======
Corner         temp (C) bands    vlo   1/4   vdd/2 3/4   vhi   band means     CPU (s)
============== ======== ======== ===== ===== ===== ===== ===== ============== =======
tt_0p70v_25c   -40      9 to 18  0.750 0.712 0.691 0.712 0.715 0.686 to 0.755 283
tt_0p70v_25c   125      9 to 18  0.871 0.814 0.781 0.840 0.867 0.779 to 0.910 279
ss_0p665v_125c -40      12 to 23 0.778 0.741 0.718 0.734 0.737 0.719 to 0.770 273
ss_0p665v_125c 125      12 to 24 0.859 0.814 0.784 0.835 0.863 0.780 to 0.882 273
ff_0p735v_m40c -40      7 to 14  0.738 0.697 0.674 0.696 0.699 0.668 to 0.741 632
ff_0p735v_m40c 125      7 to 14  0.910 0.836 0.789 0.842 0.864 0.762 to 0.942 357
============== ======== ======== ===== ===== ===== ===== ===== ============== =======

Kvco/f is given in 1/V, from runs on the unit-instance ring and the self-biased buffer at commit 2f34885
(schematic, six runs at a time beside a CI run). It is least near vdd/2 and rises by 8 % to 15 % towards vlo,
and towards vhi by 2.6 % to 3.7 % at -40 C and by 9.5 % to 11 % at 125 C. Every band's mean Kvco/f lies
between 0.67 and 0.94 per volt. It falls with the band code, by 7 % to 10 % from the lowest band walked to the
highest at -40 C and by 12 % to 19 % at 125 C. No point fails to oscillate, and the
frequency rises at every step up the window. At ff and -40 C the walk stopped with its step too small at the
1.5 ps maximum step and ran again at a smaller one, and the CPU counts both attempts.

The tuning plot of the datasheet (doc/plots/tuning.png) comes from ``make ringsweep-corners``, which runs the
bench once at each corner's own temperature (``signoff sim signoff/vane_quad.toml ringsweep --corner CORNER``).
The table gives the ends of the window for the lowest and highest bands walked, and the range of the bands'
mean Kvco/f, from the runs on the unit-instance ring and the self-biased buffer at commit 2f34885 (schematic). The
CPU is user and system time of the whole ``signoff sim`` run, three runs at a time beside a CI run.

============== ======== ======== ================== ================== ============== =======
Corner         temp (C) bands    lowest band (GHz)  highest band (GHz) band means     CPU (s)
============== ======== ======== ================== ================== ============== =======
tt_0p70v_25c   25       9 to 18  1.756 to 2.236     3.362 to 4.170     0.718 to 0.804 266
ss_0p665v_125c 125      12 to 24 1.810 to 2.286     3.419 to 4.204     0.780 to 0.882 251
ff_0p735v_m40c -40      7 to 14  1.762 to 2.258     3.451 to 4.317     0.668 to 0.741 639
============== ======== ======== ================== ================== ============== =======

At ff the walk stopped with its step too small at the 1.5 ps maximum step and ran again at a smaller one, and
the CPU counts both attempts. The range table above comes from an earlier revision of the ring.

Wake from park
~~~~~~~~~~~~~~

The first point of each ringsweep walk is its lowest band at vlo, with en rising 0.1 ns into
the run. The wake time runs from en to the end of the last period whose frequency lies more
than 0.1 % from the point's settled frequency. The least swing is the smallest peak-to-peak
of o1p over the timed points.

============== ======== ==== ========= ================
Corner         temp (C) band wake (ns) least swing (mV)
============== ======== ==== ========= ================
tt_0p70v_25c   -40      9    1.296     211
tt_0p70v_25c   125      9    1.527     163
ss_0p665v_125c -40      12   1.263     210
ss_0p665v_125c 125      12   1.510     179
ff_0p735v_m40c -40      7    1.210     209
ff_0p735v_m40c 125      7    1.697     147
============== ======== ==== ========= ================

The ring wakes within 1.7 ns at every corner, far inside the sequencer's 16 reference cycles
between ring_en and the release of the divider.

Power
~~~~~

At tt and 3.06 GHz (band 15, vctrl 0.35 V) the ring and its references drew about 1.87 mA,
1.31 mW, with Rvi at 43 kOhm, from a lite run of vq_bias and vq_ring with the bias current
taken out. The V-to-I at four times the current raises its two branches (Nvidiode with
Ndrive, and Nviout) from 15.6 uA to 62.6 uA each at 0.35 V, which adds about 0.09 mA
(0.07 mW). That figure is calculated from the branch currents and was not simulated. The
scaled references added 0.23 mA (0.16 mW) in all, from an operating point of vq_bias and
vq_ring at band 15 and 0.35 V before and after that change. The buffers draw 0.87 mW more at
3.75 GHz (quadnom).

Noise
~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's
noise is taken from .noise at frozen points of its cycle and every jitter figure here is an
estimate. The ringnoise bench runs band 15 at vdd/2 (3.052 GHz at tt) into a steady cycle, holds
each ring node at its level at four points of the last cycle, and takes the noise current that
flows into o1p and o1n as its differential and common halves. Points 0 and 0.5 are o1's rising
and falling crossings, where stage 1's sensitivity peaks. The table gives the differential half
at the crossing, summed by device group. It was run on the scaled references, with Cvx still
at 150 fF. The run gave 3.0506 GHz and 223 mV of swing, and took 219 s of CPU (user and
system).

.. list-table:: Differential noise current of stage 1 at o1's crossing, band 15, tt, on the scaled references (``signoff sim signoff/vane_quad.toml ringnoise --corner tt_0p70v_25c``, schematic)
   :header-rows: 1

   * - group
     - at 100 MHz (pA/√Hz)
     - share
     - at 1 MHz (pA/√Hz)
     - share
   * - control amplifier, Rvi and the feed copy
     - 6.04
     - 39.9 %
     - 6.41
     - 7.0 %
   * - tail references, with Rpref and the degeneration resistors
     - 5.58
     - 34.0 %
     - 18.80
     - 60.1 %
   * - load resistors
     - 2.82
     - 8.7 %
     - 2.82
     - 1.4 %
   * - main tails
     - 2.43
     - 6.4 %
     - 2.77
     - 1.3 %
   * - run switches
     - 2.33
     - 5.9 %
     - 2.56
     - 1.1 %
   * - main pairs
     - 1.44
     - 2.3 %
     - 1.46
     - 0.4 %
   * - feed tails and feed pairs
     - 1.31
     - 1.9 %
     - 1.46
     - 0.3 %
   * - vq_bias (iref_ring)
     - 0.27
     - 0.1 %
     - 12.91
     - 28.3 %
   * - total
     - 9.57
     -
     - 24.25
     -

At 100 MHz the largest single devices of that run are Nmaindiode (10.6 % of the power),
Nviout (10.2 %), Nrundiode (10.0 %), Nvicopy (8.9 %), Rmainrefdeg (5.9 %), Nvibase (5.9 %),
Nvitrim (5.1 %) and Nmainref (4.3 %). At 1 MHz, below the loop's bandwidth, Rpref leads (29 %), then Npsink,
Nin and the resistors of vq_bias, all of which reach the tails through the filter.

The same bench on the references of four units, without degeneration and with Rvi at
43 kOhm, gave 13.91 pA/√Hz at 100 MHz and 36.81 pA/√Hz at 1 MHz (213 s of CPU). The control
amplifier with Rvi then gave 51.0 % of the power at 100 MHz, led by Nviout (19.4 %) and Nvibase
(11.2 %), and the tail references 36.6 %, led by Nmainref (14.3 %), Nmaindiode (10.0 %) and
Nrundiode (9.4 %). Each change took out the part that it aimed at: Nviout and Nvibase fell by
half in current, Nmaindiode, Nrundiode, Nvicopy and Nvitrim by 1/√2, and Nmainref with its
degeneration resistor by 42 %. The stage's own devices (about 26 % of the power on the scaled
references) set a floor of about 4.9 pA/√Hz, which only a scaled ring would lower.

In the run with Rvi at 43 kOhm, Rpref counted among the other ring devices. In the run on the
scaled references, Rpref, Rprefdeg and Rmainrefdeg counted as tail references, and Rptaildeg
with the control amplifier. measure/ringnoise.py now groups the devices of the circuit in spice/ alone.

The circuit in spice/ keeps the quieter V-to-I of the scaled references, while its tail
references and the copy into Nfeeddiode are those of the version with Rvi at 43 kOhm. Its noise
at the crossing is therefore expected to lie between the two runs above. The model bench at tt
gives the ring's share of the jitter on it as 4.509 ps, against 3.93 ps on the scaled
references and 5.41 ps with Rvi at 43 kOhm (doc/model.rst).

Scaling
~~~~~~~

The model bench (``signoff sim signoff/vane_quad.toml model --corner tt_0p70v_25c``) estimates
the jitter at tt as 11.77 ps, 11.74 ps of it from the ring, at a closed-loop bandwidth of
7.7 MHz at N = 12. It takes the ring's noise from the same held-node currents as above and
treats the four stages as uncorrelated. The shared reference noise is correlated between the
stages, which that estimate does not capture. Two scalings of the ring keep its frequency,
swing and Kvco/f, so the loop is unchanged.

* Every width, current and capacitor of the ring, its reference chain and iref_ring scaled
  by M, with every resistor divided by M. Each noise current power grows by M and the charge
  swung at each node by M, so the phase noise falls as 1/M and the jitter as 1/√M. The power
  grows by M.
* The unit slices alone scaled by M. The reference chain's gain then grows by M as well, so
  the noise power of the shared sources grows by M² like the squared charge, and the jitter
  from them does not fall. Only the stage's own 3 % falls, and the jitter barely moves.

The ring's phase noise falls as 1/f² above the loop's bandwidth and the loop high-passes
it, so the jitter it leaves falls as one over the square root of the bandwidth. At 13 MHz
the ring's share becomes 11.74 ps · √(7.7 / 13) = 9.0 ps. The other sources of the model's
budget add 0.85 ps in quadrature (zero resistor 0.71 ps, pump and fold 0.46 ps,
reference 0.10 ps, detector and divider 0.05 ps), taken as unchanged. The 5 ps row then
needs 4.93 ps from the ring, so M = (9.0 / 4.93)² = 3.4, and the ring draws about 4.4 mW at
tt instead of 1.31 mW. The stretch of 3.5 ps needs M = 7.1 and about 9.3 mW. The power row
allows 14 mW for the whole IP, against 2.13 mW for the analog blocks in lock at tt in the loop
bench (run transistor_hold).

A low-pass filter on the reference chain is the cheaper option, and vq_ring carries one. Rpref
(50 kΩ) and Cpref (4 pF to vdd) put a corner of 0.8 MHz on the gate line of Nmainref and Nptail,
which takes out the noise of Npsink and Nprefdiode above the corner and the part of Nin's and
vq_bias's noise that takes that path. Noise below the corner lies inside the loop's bandwidth
and is suppressed by the loop. pref carries no band or enable step, so the wake from park and
the band steps keep their timing, and the 0.2 µs time constant settles within the sequencer's
BIAS_WAIT of 1 µs. The filter changes no operating point, so the ring's frequencies are the
same. With it the ringnoise bench at tt gives 13.9 pA/√Hz at the crossing at 100 MHz, 27 % of
the power, and the control amplifier with Rvi gives half of what is left. The model bench at
tt then estimates 5.73 ps (ring 5.67 ps) at S_T 58 and 5.48 ps (ring 5.43 ps) at S_T 62, against
8.19 ps without the filter. The row's 5 ps needs the ring's share near 4.93 ps, which a scaling
of the ring and its references by about 1.2 would give. The circuit in spice/ meets the row
without a scaling, at 4.583 ps (doc/model.rst).

Benches
-------

The ring bench keeps its decks under benches/ (ring_cover.sp for the bias, the ring and the
eight buffers, ring_probe.sp for the bias and ring alone) and writes only params.spice. In
ring_cover.sp the buffer of ck0 is whole, because the bench checks that ck0 swings rail to
rail, and the other seven are input copies (model::input_stage), since no figure reads their
outputs. Every point reads within 4.3·10⁻⁴ of its frequency with whole buffers (one point
1.2·10⁻³ lower after a band step that flips two bits), and the walk takes about half the CPU
(doc/timing.rst). The other benches that walk the ring use ring_walk.sp, whose eight buffers
are whole. The bench runs in three steps, each of which starts the ring from park by en:

1. A probe on the bias and ring alone times bands 12 and 20 at both window ends. A power law
   through them predicts the covering bands; frequency per band code falls slowly with the
   code (about n^0.94).
2. One walk of ring_cover.sp steps the band bits and vctrl with PWL sources. It goes up
   the bands at vlo, steps vctrl once, and comes down the bands at vhi, timing every covering
   band at both ends and one neighbour each side. If the walk shows a covering band that it
   did not time, a second walk times it (at most two more).
3. The figures follow from the timed points.

A point is timed from the zero crossings of all four stages, which come an eighth of a
period apart. The window opens half a period after a band step (1 ns more after the
control step, 1.1 ns after en), and four crossing intervals, half a period, are timed at its
end. Each point prints as ``ring: band %2d at %.3f V: %.4f GHz``. ring::walk in
benches/lib/ring.tcl does the walk with whole buffers for any list of points (ring::cover
with the input copies), and its settle and intervals can
be raised for work that needs more accuracy than the coverage rows (ringsweep uses one
period of each).

The ringsweep bench uses the same probe to choose the bands of the search for N = 8 to 15,
and one walk of ring::walk over the five control voltages, stepping vctrl once for each column
and snaking through the bands. Its figures are sweep_min_kvco_over_f and
sweep_max_kvco_over_f (the least and greatest band mean), kvco_shape_low and kvco_shape_high
(Kvco at vlo and vhi over Kvco at vdd/2), sweep_nonmonotonic, sweep_dead_points, swing_min_mv
and wake_ns.

The ringnoise bench walks band 15 at vdd/2 for 3 ns after en, takes the ring's node levels at
four points of the last cycle with ``python3 -m measure.ringnoise levels``, and runs
benches/ring_noise.sp, which holds the nodes at those levels and runs .noise with each device's
part at 1 MHz and 100 MHz. ``python3 -m measure.ringnoise groups`` sums the parts by device
group and lists the largest devices. Its figures are the differential and common halves at
100 MHz at each point (differential_pa_00 and so on, in pA/√Hz) and crossing_shared_pct, the
share of the differential noise power at o1's crossing from the reference chain, the control
amplifier and vq_bias.

Before each run a 25 C operating point of the parked circuit gives the nodesets, because
from an all-zero guess the operating point fails at -40 C (tt). Runs at the ff corner use a
1.5 ps maximum step, and any run that stops with "timestep too small" is run again at the
next smaller step (1.5 ps, then 1 ps).

Known limits
------------

- Kvco rises across the window, by 14 % to 29 % from vdd/2 to vhi, while Kvco/f stays within
  8 % of its value at vdd/2 at -40 C and 14 % at 125 C. The loop gain follows Kvco/f.
- Kvco/f falls by up to 12 % from the lowest band of the search to the highest. The Icp trim,
  taken in the chosen band, removes it.
- Most of the stage's noise at 100 MHz comes from the references and the feed path, which
  all units share (about three quarters on the scaled references, see Noise).
- The 2 ps step fails at ff_0p735v_m40c where a clock output rests at vss while another
  clock switches, so ff runs take 1.5 ps steps and cost about a third more.
- A ringsweep run at ff takes about 28 CPU-minutes for one temperature end, so ringsweep is
  run one temperature end at a time.

Design failures
---------------

The first ring had unbanded PMOS loads set by a replica amplifier, tails of 15 to 240 fins
switched per bit, and a diode current tuned by complementary pairs. The failures met on the
way to this design follow, each with its cause and fix.

- The ring bench stopped at -40 C at every corner. The ``.ic`` kick on o1p and o1n broke the
  transient's initial point. The bench now starts the ring from park by en, and solves the
  parked circuit at 25 C first to give the nodesets, since from an all-zero guess the
  operating point of the new deck also fails at -40 C (tt).
- Frequency stopped following the band code above band 17 at ss. At band 31, 125 C and
  0.665 V an operating point of the first ring showed the tail bits' drains at 48 mV, in
  triode, and the replica amplifier at its output floor (vbp 0.17 V, the replica 13 mV short
  of its target), so neither the current nor the swing held. Banded units, each with its
  own loads, keep every node at the same voltages in every band.
- A clear bit joined o_p to o_n. With one top switch for both loads and its pair sources
  floating, the bit's loads and pairs formed a 1.75 kOhm path between the outputs, and the
  stage gain fell from 4.3 to 2.2. Split top switches and the lifts fixed it.
- Tuning the unit current with replica-set loads moved the frequency only 0.55 times as
  much as the current, because the dynamic swing grew with the current, and the frequency
  drifted 18 % to 24 % from -40 C to 125 C. Resistor loads with feed-forward tuning drift
  1 % to 4 %.
- The control amplifier's output could not leave the range between its pairs' sources, so
  vr missed vctrl by up to 110 mV at the window ends at 125 C. Summing mirrors and a current
  output stage bring the error under 7 mV over the window at every corner.
- The control loop rang for 2 ns after a step at ff, 125 C. Cvx (150 fF) as the dominant
  pole settles it in under 1 ns. With the V-to-I at four times the current, Cvx is 135 fF.
- A band step from 16 to 15 at vhi disturbed the ring for over 1 ns, because bit 4's gate
  line rose in 500 ps through a 2-fin driver while bits 0 to 3 switched at once. Drivers
  scaled with each bit fixed it.
- Parked, stage 2 held o2p at 50 mV and o2n at 0.63 V (tt), because its inputs hold one
  device on at each side and the feed and main tails share the run switch node, so current
  ran from o2n to o2p. The tail references are now grounded in park.
- With the feed current taken out of a fixed total, Kvco/f rose by about 20 % from vdd/2 to
  vhi. Keeping the main current fixed and adding the feed current on top flattened it to
  about 5 %.
- At ff_0p735v_m40c the full walk stopped with "timestep too small" at a clock output
  resting at vss (or at the en driver's input), with trap or gear, more iterations, tighter
  or looser tolerances alike. A 1.5 ps step runs through, so fast-process runs start there.
- The scaled references (reference diodes of eight units, 90 mV of degeneration on the PMOS
  mirror, Nmainref at 80 fins, Nvicopy and Nvitrim at 7/6) cut the stage's noise at its
  crossing from 13.9 to 9.6 pA/√Hz at 100 MHz, but the model bench's window walk then read
  single points up to 4 % off the band table, and bw_min, bw_max and kicp_spread read as
  missed at tt. The cause was not traced beyond the walk. The references of four units
  without degeneration were kept, with the V-to-I at four times the current, and on them
  every required row of the model bench is met at the three corners (doc/model.rst).
