CML-to-CMOS buffer
==================

Design
------

vq_cml2cmos turns one differential ring tap into a full-swing CMOS clock. Eight copies sit on
the ring: the four phases ck0, ck90, ck180 and ck270, the divider clock ckd, and three whole
dummies, so every ring node drives exactly two buffer inputs.

The edge is taken at the differential crossing by an NMOS pair with resistor loads. Its tail is
mirrored 20:1 from the buffer's own diode on the shared iref net, which takes 5 µA of the 40 µA
that vq_bias sources into it, so the pair runs at about 87 µA. The 6 kΩ loads give a swing of
about 0.5 V at the pair outputs (diffp, diffn), and the crossing sits near 0.44 V. Because the
loads are ideal resistors, they add no mismatch to the crossing.

Each pair output drives an inverter (latchp, latchn), and a cross-coupled inverter pair between
the two inverter outputs pulls both edges together. An offset between the crossing level and the
inverter threshold then moves the rising and falling edges alike and cancels in the duty cycle.
The crossing (0.44 V) sits above the threshold of the first inverters (0.31 V), so each latch
node is flipped by the pull-down of its first inverter. That NMOS is twice the keeper's to avoid
hysteresis at small input swings. A second inverter and the output driver follow on latchp.
The NMOS of the second inverter is twice its PMOS, which centres the duty cycle for the ring's
near-sinusoidal edges. latchn drives an equal spare inverter, so both latch nodes carry the same
load.

out is high when inp is above inn. The input pair presents about 0.4 fF to each ring node, a
small part of the ring's own node capacitance.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd
     - supply
     - 0.7 V
   * - vss
     - supply
     - ground
   * - iref
     - input
     - bias current sourced into the diode Nbias, 5 µA a buffer
   * - inp, inn
     - input
     - CML from the ring, high level at vdd, swing 0.2 V to 0.4 V
   * - out
     - output
     - CMOS clock, high when inp > inn

Devices
-------

Every device in the edge path is repeated as separate instances so that the 10 mV threshold
offset of each instance averages. Matched sides have equal counts. All lengths are 20 nm except
the mirror, which is 40 nm.

.. list-table:: Devices of one buffer
   :header-rows: 1

   * - group
     - devices
     - type
     - instances x fins
   * - bias diode
     - Nbias
     - nmos_lvt
     - 1 x 1
   * - tail mirror
     - Ntail1-4
     - nmos_lvt
     - 4 x 5
   * - input pair
     - Ninp1-8, Ninn1-8
     - nmos_lvt
     - 8 x 1 each side
   * - loads
     - Rloadp, Rloadn
     - ideal resistor
     - 6 kΩ each
   * - first inverters
     - Nlatchpn/pp1-4, Nlatchnn/np1-4
     - nmos_lvt, pmos_lvt
     - 4 x 2 NMOS, 4 x 1 PMOS each side
   * - cross-coupled keeper
     - Nkeeppn/pp1-4, Nkeepnn/np1-4
     - nmos_lvt, pmos_lvt
     - 4 x 1 NMOS, 4 x 1 PMOS each side
   * - second inverter and spare
     - Ndriven/p1-4, Nsparen/p1-4
     - nmos_lvt, pmos_lvt
     - 4 x 2 NMOS, 4 x 1 PMOS each
   * - output driver
     - Noutn1-4, Noutp1-4
     - nmos_lvt, pmos_lvt
     - 4 x 4 NMOS, 4 x 6 PMOS

Results
-------

All figures below are from schematic simulation in ngspice.

Stand-alone testbench
~~~~~~~~~~~~~~~~~~~~~

The buffer was sized in a stand-alone testbench, which is not one of the project's benches. A
CML stage (an NMOS pair with ideal resistor loads and a 200 µA tail) is driven by pulse sources
with 20 ps edges through two inverters, and feeds two buffers on swapped inputs, as on the ring.
Each buffer takes an ideal 5 µA iref and drives 10 fF plus an INVx2 input. Delay is taken from
the input crossing to out at vdd/2, and power is that of one buffer.

.. list-table::
   :header-rows: 1

   * - corner
     - clock
     - input swing
     - delay rise / fall
     - duty cycle
     - power
   * - tt_0p70v_25c
     - 3.75 GHz
     - 0.15 V
     - 30.1 / 31.2 ps
     - 50.42 %
     - 125 µW
   * - tt_0p70v_25c
     - 3.75 GHz
     - 0.2 V
     - 26.4 / 28.9 ps
     - 50.93 %
     - 113 µW
   * - tt_0p70v_25c
     - 3.75 GHz
     - 0.3 V
     - 24.0 / 27.5 ps
     - 51.32 %
     - 102 µW
   * - tt_0p70v_25c
     - 3.75 GHz
     - 0.4 V
     - 23.7 / 27.4 ps
     - 51.39 %
     - 99 µW
   * - ss_0p665v_125c
     - 3.75 GHz
     - 0.3 V
     - 30.8 / 34.1 ps
     - 51.25 %
     - 91 µW
   * - ss_0p665v_125c
     - 4.9 GHz
     - 0.3 V
     - 30.8 / 34.1 ps
     - 51.63 %
     - 101 µW
   * - ff_0p735v_m40c
     - 3.75 GHz
     - 0.3 V
     - 20.1 / 23.3 ps
     - 51.17 %
     - 116 µW

The duty cycle is centred on the ring's waveform (see the next table). The pulse-driven stage
here has sharper edges and reads about 1.3 % high. With sine sources of 0.27 V swing through
1 kΩ in its place, the duty cycle at tt is 50.47 %. At tt the output rises from 20 % to 80 % in
7.4 ps and falls in 9.6 ps (12.3 ps and 14.3 ps at ss_0p665v_125c). The input capacitance
from an AC run at 1 GHz is 0.38 fF with both inputs at 0.55 V, and 0.25 fF to 0.50 fF with the
pair switched.

Ring and buffers
~~~~~~~~~~~~~~~~

The quadnom bench runs vq_bias, vq_ring and the eight buffers wired as in vq_pll, with no
mismatch. ck0, ck90, ck180, ck270 and ckd each carry the loop decks' load (loop::load: 10 fF and an
INVx2 input of two 3-fin devices a side), and ckd takes the same load in place of the
divider. Each transient wakes the ring from park at 0.1 ns. The bench searches the band code at
vctrl = vdd/2 and then tunes vctrl until the ring runs within 0.2 % of 3.75 GHz. Edges are taken
at vdd/2 over five cycles after 2 ns, with a 1 ps step. The node capacitances come from an AC run
at 3.75 GHz at the DC operating point of the running ring. Each ring node is tied through 1 µF
to its own probe source, so the operating point is the running ring's own while every node is
held at 3.75 GHz (the coupling adds 42 µΩ). The probes are driven one at a time.

.. list-table:: ``signoff sim signoff/vane_quad.toml quadnom --corner tt_0p70v_25c``
   :header-rows: 1

   * - figure
     - value
   * - band
     - 18
   * - vctrl_v
     - 0.3899
   * - freq_ghz
     - 3.751
   * - phase_err_deg
     - 0.003
   * - duty_err_pct
     - 0.097
   * - node_cap_ff (mean)
     - 85.92
   * - node_cap_spread_pct
     - 0.0002
   * - buffer_power_mw (eight buffers)
     - 0.875

The four phases rise at 0, 90.000, 180.002 and 270.000 degrees, with duty cycles of 49.903 % to
49.905 %. The bench took three transients and the AC run in 612 s of CPU.
Its runs at ss_0p665v_125c and ff_0p735v_m40c and at the crossings of the corners are in doc/crossings.rst.

Standby
~~~~~~~

The standby bench gates the ring (en low, bias on, band 16, vctrl at vdd/2) and runs 2 ns for
each of 20 fixed seeds. Every transistor of vq_bias, vq_ring and the eight buffers gets its own
delvtrand, drawn from a Gaussian of 10 mV sigma. An output counts as parked when it stays within
10 % of vdd of one rail for the whole run. parked_margin_mv is that 10 % limit less the largest
distance of any output from its rail, and parked_worst_mv is that distance. standby_current_ua
is the supply current of the eight buffers for the worst seed.

The operating point is found in steps, because the default start from an all-zero guess is
unreliable here. From that guess, gmin stepping fails at every seed and only source stepping
reaches the parked state at tt_0p70v_25c. With an earlier vq_ring (Rtop 70 kΩ, Rmid 10 kΩ) even
source stepping failed at seed 9 (timestep too small), and at ff_0p735v_m40c it fails without
any offsets. The bench therefore solves the circuit without offsets at 25 °C, then each seed at
25 °C from those levels, and starts the transient of the seed at the corner from its own 25 °C
levels. Each step passes the levels to ngspice as a .nodeset on every node. A nodeset only sets
the first guess, and the operating point is then solved without it. Seed 2 at tt_0p70v_25c
settles within 1 mV of the same levels on every node from the all-zero guess and from the
nodesets.

The transient of each seed is bounded at a 20 ps step instead of the usual 2 ps, because every
node of a parked seed is static. Seed 1 at tt_0p70v_25c gave the same output levels and buffer
current within 1 nV and 0.2 nA at both steps, in 2.6 s of CPU instead of 26 s. A ring that
starts to run does not pass at 20 ps. With the ring enabled, seed 1 stopped at 1.36 ns with
"timestep too small" on the bias enable inverter, and at 2 ps its ck0 swung from −9 mV to
709 mV. The bench therefore runs a seed that stops again at 2 ps and judges it from that run.

.. list-table:: Schematic simulation, ``signoff sim signoff/vane_quad.toml standby --corner <corner>``
   :header-rows: 1

   * - corner
     - unparked_outputs
     - parked_margin_mv
     - parked_worst_mv
     - standby_current_ua
     - run time
   * - tt_0p70v_25c
     - 0
     - 70.0
     - 0.003
     - 702
     - 105 s
   * - ss_0p665v_125c
     - 0
     - 66.4
     - 0.101
     - 575
     - 96 s
   * - ff_0p735v_m40c
     - 0
     - 73.5
     - 0.0001
     - 890
     - 89 s

The run time is the sum of the corner's ngspice runs, as ``python3 -m measure.runtime`` reads it
from one ``signoff sim signoff/vane_quad.toml standby -j 1`` command that ran all three corners. No
seed needed the rerun at 2 ps. The bench also prints the smallest split of the parked ring for each
seed, which is the lowest gap between the n and p outputs of any stage over the run (o1n less o1p,
and so on). It is not a figure. Every stage parks at full supply, with a split of 699 mV to 700 mV
at tt_0p70v_25c, 655 mV to 660 mV at ss_0p665v_125c and 735 mV at ff_0p735v_m40c over the seeds,
because the park devices of vq_ring hold each o_p at vss and each o_n at vdd.

Note that the buffers keep their tail current in standby, because the bias stays on. The eight
buffers draw 670 µA to 702 µA over the seeds at tt_0p70v_25c, 568 µA to 575 µA at ss_0p665v_125c
and 828 µA to 890 µA at ff_0p735v_m40c.

Failures met
------------

With the keeper as strong as the first inverters (1 fin each), an input swing of 0.15 V slowed
the edge from 30 ps to 78 ps, and with 8 kΩ loads the buffer stopped toggling. The
cross-coupled pair held its state because the pair outputs sit above the inverter threshold.
The first-inverter NMOS was doubled, which gives 30 ps at 0.15 V.

The first sizing was centred on the pulse-driven stand-alone stage, and on the ring it gave a
duty cycle of 48.58 % at tt (quadnom). The ring's slower edges lengthen the rise delay of out.
The second-inverter NMOS was doubled, which brought quadnom to 50.08 % on the first ring design.

In the first quadnom runs the ring was started from a split on one stage, and its period still
grew by 0.8 ps a cycle after 2 ns. The bench now starts all eight ring nodes on the running
pattern (45 degrees a stage), and the drift after 2 ns is under 0.1 ps a cycle.

A secant step over the band code jumped from bands 24 and 19 to band 6, because the frequency
flattens in the top bands, and the slow band did not fit the measurement window. The search now
takes the shorter of the secant and proportional steps, and sizes the window for 2 GHz.

Not done yet
------------

quadnom has been run at every corner and at the four crossings of the corners (doc/crossings.rst). It misses
the 2 % duty cycle at ss with low passives and times out at ff with high passives. standby has been run at all three corners. The
buffer alone was run at ss and ff in the stand-alone testbench. The per-device sensitivity run (+10 mV on one instance of each
device class) was made on an earlier sizing and has not been repeated.
