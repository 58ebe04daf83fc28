vq_ring: banded ring oscillator
===============================

Design
------

vq_ring is a ring of four differential stages. Each stage is an NMOS slvt pair on a
switched tail, loaded on each side by a PMOS lvt device in parallel with a 4.7 kOhm
resistor and a 60 fF capacitor. Stage 1 takes o4 crossed, which gives the ring its one
inversion, so each stage adds 45 degrees and o1, o2, o3 and o4 are 45 degrees apart
(o3 is o1 plus 90 degrees).

A replica half stage, scaled to 1/15 of a stage with its input held high, carries the
tail current of one stage. A symmetrical OTA with PMOS inputs drives the load gates
(vbp) until the replica output equals vsw, three sevenths of vdd. The low level of every
output therefore sits 0.4 V below vdd at 0.70 V whatever the tail current, and frequency
follows the tail current. The resistor takes the first 85 uA of a load and the PMOS the
rest. This keeps the load close to linear at the low bands, where the PMOS alone would
work near saturation.

The band code n = b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4 enables n unit slices. Each stage has
one tail device per bit, of 15, 30, 60, 120 and 240 fins, mirrored from the 8-fin diode on
iref. A pass device per bit connects that bit's gate line to iref, and a second device
grounds the line when the bit is low.

vctrl tunes the ring through the current of the diode on iref. Two degenerated pairs
compare vctrl with vrefi (vdd/2 from a resistor ladder). The NMOS pair steals current
from the diode, less as vctrl rises, and the PMOS pair adds current, more as vctrl rises.
Each pair keeps its tails in saturation on its own side of vrefi, so the sum is close to
symmetric. Over 0.20 to 0.50 V the diode current rises by about 35 % and the frequency by
about 27 %. Kvco is largest near the middle of the window.

With en low, Nrun opens every stage tail and Npark takes the tail current through the
p side load instead. Every o_p then sits near vdd - 0.41 V and every o_n at vdd, so the
buffers after the ring rest at a rail. When en rises, every stage but stage 1 already agrees
with its input, and the ring starts within its first period.

Ports
-----

======== ========= ===================================================================
Port     Direction Function
======== ========= ===================================================================
vdd      supply    0.70 V
vss      supply    ground
vctrl    input     control voltage, window 0.20 V to vdd - 0.20 V, gate only
iref     input     20 uA sourced by vq_bias into the diode (gate about 0.31 V)
en       input     high runs the ring, low parks it
b0..b4   input     band code, CMOS levels
o1p..o4n output    differential outputs, about 0.26 V peak to peak at speed
======== ========= ===================================================================

Devices
-------

The cell has 98 transistors. Lengths are 40 nm except the switches and the enable path.

=================================== ============================== ===========================================
Devices                             Size                           Reason
=================================== ============================== ===========================================
Ninp, Ninn (per stage)              nmos_slvt, 120 fins            weak inversion up to the top band, so the
                                                                   pair steers its tail fully
Nloadn, Nloadp (per stage)          pmos_lvt, 60 fins              carries band 31 at ss with vbp above 0.05 V
Rloadn, Rloadp (per stage)          4.7 kOhm                       linear part of the load
Cn, Cp (per stage)                  60 fF                          sets the stage delay (3 GHz near band 10)
Nbit0..4 (per stage)                nmos_lvt, 15 to 240 fins       1 to 16 unit slices
Nrun, Npark, Ndummy (per stage)     nmos_lvt l=20n, 30 fins        under 20 mV drop, park path, load balance
Ndiode                              nmos_lvt, 8 fins               0.31 V gate at 20 uA
Ntunen, Ntunep and their references slvt, 8 fins                   weak inversion keeps the tails in saturation
Rtunen, Rtunep                      50 kOhm                        spreads the steering over the window
Ntailn, Ntailp and their references lvt, 1 fin                    an eighth of the diode current each
Replica (Nrep*, Rrep)               1/15 of a stage                tracks band and tuning
Replica OTA                         2 fins, 5 uA tail, Cbp 100 fF  vbp range near both rails, one pole
Band switches and enable inverter   1 and 2 fins                   static logic
=================================== ============================== ===========================================

Results
-------

Every figure below is from a schematic simulation in ngspice (ASAP7 BSIM-CMG), with
vq_bias feeding iref and the eight vq_cml2cmos buffers on the ring as in vq_pll.

Tuning curve at band 10, tt_0p70v_25c, 25 mV steps (one deck of 13 points through
``ring::measure`` in benches/lib/ring.tcl). Kvco at 0.20 V and 0.50 V is the one-sided
difference over the last 25 mV step.

========== ========= ============= =========== ===========
vctrl (V)  f (GHz)   Kvco (GHz/V)  Kvco/f (/V) swing (mV)
========== ========= ============= =========== ===========
0.200      2.728     1.94          0.71        263
0.275      2.903     2.76          0.95        263
0.350      3.120     2.87          0.92        263
0.425      3.323     2.46          0.74        264
0.500      3.480     1.81          0.52        265
========== ========= ============= =========== ===========

The mean Kvco/f over the window is 0.81 /V. Kvco peaks at 2.91 GHz/V near 0.325 V, and
Kvco/f near 0.30 V. Kvco/f at the window ends is 0.77 (0.20 V) and 0.57 (0.50 V) of its
value at 0.35 V, which is the shape that vq_fold has to mirror.

Band coverage, from ``signoff sim signoff/vane_quad.toml ring --corner CORNER --at temp=125``.
f_low is the low end of the band below the covering bands and f_high the high end of the
band above them. The overlap is the least over adjacent covering bands, as a share of the
narrower band's width.

================ ======== ============== =========== ============ ============= =========
Corner           temp (C) covering bands f_low (GHz) f_high (GHz) overlap (%)   wall time
================ ======== ============== =========== ============ ============= =========
tt_0p70v_25c     125      7 to 13        1.917 (7)   3.764 (13)   49.0 (7, 8)   610 s
ss_0p665v_125c   125      10 to 31       (stopped)   3.555 (31)   not measured  stopped
================ ======== ============== =========== ============ ============= =========

The tt figures come from a version of the bench that printed the ends of the covering
bands 7 and 13 rather than those of their neighbours. Band 14 reaches 3.900 GHz. The
bands whose values were kept from that run are:

===== =========== ===========
band  f at 0.20 V f at 0.50 V
===== =========== ===========
7     1.917 GHz   2.497 GHz
10    2.688 GHz   3.243 GHz
12    3.076 GHz   3.610 GHz
13    3.247 GHz   3.764 GHz
14    3.404 GHz   3.900 GHz
===== =========== ===========

The parked levels and the start from park were seen in a transient of the ring alone
with a stand-in load at band 10, tt, en rising at 0.2 ns: o_p at 0.287 V, o_n at 0.700 V,
and a full swing within the first period.

At ss_0p665v_125c and 125 C the frequency stops following the band code above band 17, and
no band reaches 3.75 GHz, so range_high is not met there. The run was stopped once that was
clear. The bands it measured (window 0.20 to 0.465 V):

===== ============ ============
band  f at 0.20 V  f at 0.465 V
===== ============ ============
10    1.965 GHz    2.373 GHz
11    2.160 GHz    2.513 GHz
17    2.803 GHz    3.067 GHz
21    3.070 GHz    3.276 GHz
24    3.213 GHz    3.385 GHz
27    3.324 GHz    3.470 GHz
29    3.384 GHz    3.516 GHz
31    3.436 GHz    3.555 GHz
===== ============ ============

The ff_0p735v_m40c corner and the other temperature ends have not been run.

Run time
--------

One ring transient with the bias and the eight buffers (about 850 transistors, 2 ps step,
1.9 ns) takes about 53 s on one thread at tt. The ring bench runs two of them per band in
one deck, 45 to 90 s a band, and took 610 s for nine bands at tt and 125 C.

Known limits
------------

- Frequency grows more slowly than the tail current at the high bands (about as band^0.6
  above band 12 at tt, and about band^0.3 above band 17 at ss and 125 C), so the tuning
  range narrows there and the ss corner does not reach 3.75 GHz. The cause has not been
  isolated. The load PMOS reaching its gate floor and the tail headroom at 0.665 V are the
  candidates. Reducing Cn and Cp would raise every band and bring the ss range back within
  the lower bands, at the cost of overlap at ff, and has not been simulated.
- The Kvco peak sits about 25 mV below vdd/2. Raising vrefi (Rtop 65 kOhm, Rmid 15 kOhm)
  would move it to 0.35 V; that change has not been simulated.
- The ringsweep bench (three bands) has not been run in full. The tuning table above is
  its middle band, run through the same library call.

Design failures
---------------

- Ring stuck at the balanced point. With PMOS triode loads alone, close to saturation at
  a 0.3 V drop, the small-signal gain at the common-mode point was below the 1.41 that
  four stages need, and every output settled at 0.626 V. Smaller loads with a larger
  overdrive and a 0.4 V static swing fixed it.
- Replica amplifier out of range. A five-transistor OTA with NMOS inputs could not pull
  vbp below about 0.2 V, so the swing grew at the high bands. A symmetrical OTA with PMOS
  inputs reaches near both rails.
- Self-loaded ring far too fast. With device capacitance alone, band 12 ran near 20 GHz
  with a 0.16 V swing. The 60 fF per node sets the delay and the power.
- Tuning peak at the window edge. One NMOS pair had its vctrl-side tail in triode below
  0.30 V, so the steering was lopsided. The complementary NMOS and PMOS pairs fixed it.
- Frequency sublinear in current (f about as I^0.55 with PMOS loads alone), which shrank
  the tuning range at high bands. The parallel resistor and doubled pair and load brought
  bands 6 to 12 close to linear.
