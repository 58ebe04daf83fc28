Quadrature under mismatch
=========================

The quad bench measures the spacing and duty cycle of ck0, ck90, ck180 and ck270 at 3.75 GHz with a threshold
offset on every transistor of the bias, the ring and the eight buffers. Its figures quad.phase_err_deg and
quad.duty_err_pct stand behind the rows phase_spacing and duty_cycle at tt_0p70v_25c, ss_0p665v_125c and
ff_0p735v_m40c. Every figure on this page is from schematic simulation in ngspice.

Circuit
-------

The deck benches/quad.sp holds vq_bias, vq_ring and the eight vq_cml2cmos buffers wired as in vq_pll, with the
fold's input diode on the pump reference, as in the ring walk. ck0, ck90, ck180, ck270 and ckd each carry the
loop decks' load (10 fF and one INVx2 input), and every local net carries its wire capacitance. The bench script
benches/quad.tcl writes params.spice with the cell copies of one sample, the band and control sources and the
enable. The deck runs by hand from a run folder, as its header describes.

Each run starts from park. The operating point is solved with en low, so the bias and the RC-filtered tail
reference of the ring start at their operating point, and en rises at 20 ps. The parked levels of the nominal
circuit at 25 °C are passed as nodesets, because the operating point from an all-zero guess fails at −40 °C. The
maximum step is 2 ps. A run that stops with its time step too small is repeated at 1.5 ps and then 1 ps, as in
the ring bench.

Operating point
---------------

The bench first finds, without mismatch, the band code and control voltage at which the ring runs within 0.2 %
of 3.75 GHz. It steps the band code at the centre of the control window (0.20 V to vdd − 0.20 V), starting from
the band found before for the process (18 at tt, 24 at ss and 14 at ff), and then tunes vctrl by secant steps. The search is shared with quadnom (benches/lib/quad.tcl) and
fails after 8 runs. Every seed then runs at that band and control voltage.

The control voltage is not retuned for each seed, so each seed runs at its own frequency, which the bench
prints. The offsets move it a long way. Over the 20 seeds at tt it ranges from 3.03 GHz (seed 114) to
3.89 GHz (seed 104). The ring's own offsets cause it, because with offsets on vq_ring alone seeds 101 and 111
run at 3.51 and 3.60 GHz, while with offsets on vq_bias alone they stayed within 0.1 % of the nominal frequency
(ring before its unit instances). A seed too slow for the measured window is run again with two more periods
of tail.

Mismatch
--------

The bench runs 20 fixed seeds, 101 to 120, which are a constant of the bench. For each seed, Tcl's generator is
seeded and every transistor instance of vq_bias, vq_ring and the eight buffers gets its own delvtrand from a
Gaussian of 10 mV sigma (benches/lib/mismatch.tcl). A transistor written with m=N stands for N unit instances in
the layout, so the copy writes it out as N instances, each with its own offset. The ring's main and feed pairs
and tails are written that way, one line a band bit (see Sensitivity). The cells are copied in a fixed order, so a seed gives the
same offsets in every run. Before the seeds, a check confirms that delvtrand moves the drain current of a kit
device.

Measurement
-----------

One period of ck0 is measured, the first that opens at least 1.5 ns after the enable. The offsets are static
and the deck is noiseless, so every settled period gives the same figures within 0.05°, and a second period
would only lengthen the run. measure/quad.py takes the crossings of vdd/2. In the measured period each clock
must rise exactly once and fall within a period of that edge, otherwise the wave is rejected. A clock's angle
is the delay of its rising edge from ck0's, as a fraction of the period. The spacings are taken in the named
order (ck0 to ck90, ck90 to ck180, ck180 to ck270 and ck270 to ck0), so a clock out of its place shows as an
error near 180°. The duty cycle is the high time over ck0's period.

For each seed the bench prints the frequency, the four spacings and the four duty cycles. The figures are the
largest distance of a spacing from 90° and of a duty cycle from 50 % over the phases and the seeds, and the bench names the seed of each so
that you can run it again alone.

Each run stops 1.75 periods of 3.75 GHz after the measured period's earliest start. The measured period opens
up to one of the seed's periods after that start, and ck270 falls about 1.3 periods after the period opens,
so every seed at 3.14 GHz or faster fits. A slower seed fits when its period opens early, as seed 114
(3.03 GHz) did at tt. One that does not fit fails its measurement and is run again with two more periods of
tail, as a run that stops is. The tail is sized for the spread that the ring's single-instance reference
mirrors give (3.03 to 3.89 GHz at tt), and it can be shortened when that spread shrinks.

Settling
~~~~~~~~

The settling time comes from runs of 3 ns of the same deck at the search's point, with the seeds' offsets on
every cell, measured cycle by cycle after the enable. ``QUAD_STOP_NS=3.0`` makes the bench run every seed to
3 ns, and ``python3 -m measure.quad settle`` reads each kept wave (quad_seedN.txt in the run folder). The runs
below used the ring with unit-instance pairs and tails::

   QUAD_SEEDS=101,102,111 QUAD_STOP_NS=3.0 signoff sim signoff/vane_quad.toml quad --corner tt_0p70v_25c

.. list-table:: Cycles after the enable at tt_0p70v_25c (runs of 3 ns, schematic, 596 s of CPU for the run)
   :header-rows: 1

   * - run
     - second cycle opens
     - its errors
     - third cycle opens
     - its errors
     - settled errors (cycles 4 to 8)
   * - no mismatch
     - 0.486 ns
     - 0.106°, 0.153 %
     - 0.753 ns
     - 0.052°, 0.135 %
     - 0.029° to 0.052°, 0.121 % to 0.131 %
   * - seed 101
     - 0.475 ns
     - 0.963°, 0.559 %
     - 0.759 ns
     - 0.979°, 0.563 %
     - 0.973° to 0.984°, 0.558 % to 0.565 %
   * - seed 102
     - 0.541 ns
     - 3.921°, 2.668 %
     - 0.817 ns
     - 3.969°, 2.506 %
     - 3.956° to 4.011°, 2.489 % to 2.500 %
   * - seed 111
     - 0.567 ns
     - 7.443°, 2.787 %
     - 0.849 ns
     - 8.812°, 2.443 %
     - 9.026° to 9.116°, 2.396 % to 2.414 %

The second cycle opened between 0.48 ns and 0.57 ns after the enable, and in seed 111 its spacing error was
1.6° under the settled value, so the measured period must be the third or a later one. The third cycle opened
at 0.75 ns to 0.85 ns. It was within 0.05° and 0.02 % of the settled values in the other runs. In seed 111 it was
0.21° under and 0.03 % over them. That seed settles more slowly because its single-instance reference mirrors
move the tail current that the stages settle to. The start of 0.75 ns after the enable lies 0.18 ns past the latest
second cycle seen. The figures therefore read up to about 3 % of a seed's own error low, which is 0.1° at the
3° limit.

Sensitivity
-----------

The quadsens bench (benches/quadsens.tcl, a design-review bench with no row) runs the quad deck at the quad
bench's nominal point with a deterministic +10 mV of delvtrand on every transistor of one device group and no
offset elsewhere, one transient a group. A group is a set of instance-name patterns in a table in the script,
and the offsets are written into the copied cells. The bench prints the change of each spacing and duty cycle
from the nominal run and writes them to quadsens.txt. A stage-1 group stands for its role in every stage. The
main pair of stage 3 was run as well and moved the spacings by the same amount, rotated by two places.

.. list-table:: +10 mV on one group, ``signoff sim signoff/vane_quad.toml quadsens --corner tt_0p70v_25c``, band 18, vctrl 0.3901 V, schematic (677 s of CPU)
   :header-rows: 1

   * - group (instances)
     - frequency
     - spacing change, ck0-ck90 / ck90-ck180 / ck180-ck270 / ck270-ck0
     - duty change, ck0 / ck90 / ck180 / ck270
   * - none (nominal run)
     - 3.7514 GHz
     - 90.005° / 89.979° / 90.020° / 89.997°
     - 49.877 % / 49.876 % / 49.884 % / 49.875 %
   * - ring main pair, one side of stage 1 (Nmainp1\_\*)
     - 3.7546 GHz
     - +0.09° / −2.51° / +0.12° / +2.30°
     - −0.68 / −0.66 / +0.67 / +0.67 %
   * - ring main pair, one side of stage 3 (Nmainp3\_\*)
     - 3.7544 GHz
     - +2.30° / +0.09° / −2.60° / +0.21°
     - +0.66 / −0.69 / −0.67 / +0.69 %
   * - ring feed pair, one side of stage 1 (Nfeedp1\_\*)
     - 3.7514 GHz
     - +0.01° / −0.32° / −0.04° / +0.35°
     - −0.09 / −0.10 / +0.09 / +0.10 %
   * - ring main tails, stage 1 (Nmaintail1\_\*)
     - 3.7467 GHz
     - +1.65° / −1.63° / +1.64° / −1.67°
     - −0.05 / +0.02 / −0.06 / +0.02 %
   * - ring feed tails, stage 1 (Nfeedtail1\_\*)
     - 3.7848 GHz
     - +1.13° / −1.12° / +1.14° / −1.16°
     - −0.01 / +0.01 / −0.01 / +0.01 %
   * - ring run switches, stage 1 (Nrun1\_\*)
     - 3.7518 GHz
     - +0.08° / −0.07° / +0.03° / −0.04°
     - +0.00 / −0.01 / −0.01 / +0.01 %
   * - ring top switches, one side of stage 1 (Ntopp1\_\*)
     - 3.7516 GHz
     - +0.02° / +0.04° / −0.03° / −0.03°
     - +0.02 / +0.01 / −0.02 / −0.01 %
   * - ring reference mirrors (Nin, Npsink, Nprefdiode, Nmainref, Nmaindiode, Nfeeddiode)
     - 3.6451 GHz
     - −0.02° / +0.06° / −0.02° / −0.02°
     - −0.01 / −0.01 / −0.03 / −0.01 %
   * - ck0 input pair, one side (Ninp\*)
     - 3.7517 GHz
     - +2.72° / +0.03° / +0.01° / −2.75°
     - +1.59 / +0.01 / +0.00 / +0.00 %
   * - ck0 tail (Ntail\*)
     - 3.7516 GHz
     - −0.53° / +0.03° / −0.01° / +0.51°
     - +0.78 / +0.00 / +0.01 / +0.00 %
   * - ck0 first inverter, one side (Nlatchpn\*, Nlatchpp\*)
     - 3.7516 GHz
     - −0.29° / +0.01° / +0.00° / +0.28°
     - −0.44 / +0.00 / +0.00 / +0.00 %
   * - ck0 keepers (Nkeep\*)
     - 3.7517 GHz
     - −0.04° / +0.02° / +0.01° / +0.01°
     - +0.10 / +0.01 / +0.00 / +0.00 %
   * - ck0 second inverters (Ndrive\*, Nspare\*)
     - 3.7516 GHz
     - +0.16° / +0.02° / +0.01° / −0.19°
     - −0.05 / +0.01 / +0.00 / +0.00 %
   * - ck0 drivers (Nout\*)
     - 3.7513 GHz
     - +0.18° / −0.00° / −0.00° / −0.17°
     - −0.01 / −0.00 / −0.00 / −0.00 %

The run used the ring as it was before its pairs and tails became unit instances, so each group was five lines
of one stage, one a band bit. Because the same offset on every unit of a line equals that offset on the line,
the table holds for the ring in spice/ as well. Under random mismatch a role's error scales with the spread of
the mean offset over its running instances. At band 18 a single-instance bit 4 gave that mean a sigma of
9 mV, and 18 running units give it 2.4 mV.

The table sets the ring's unit instances. The main pairs, the main tails and the feed tails move a spacing by
1.1° to 2.6° for 10 mV, so every bit of them is written as unit instances. The feed pairs move it by 0.35°
and became unit instances with the tails they sit on, at no cost in fins. The run and top switches move it by
under 0.1° and stay one instance a bit. The reference mirrors feed every stage alike, so an offset common to
all of them moves the spacings by under 0.06° and the frequency by 2.8 %. Their harm is the mismatch between
the two devices of one mirror, which collapses the swing (see Seed 111 below), and which their own unit
instances remove.

In the buffer the input pair dominates, with 2.7° and 1.6 % for 10 mV on one side, and the tail follows with
0.5° and 0.8 %. The later stages of the buffer move the edge by under 0.3° and 0.5 %. The duty cycle of
the ring's own outputs moves by 0.7 % for 10 mV on one side of a main pair, which a larger swing would reduce
in proportion, because the offset shifts the crossing by its ratio to the swing.

The window opens 1.5 ns after the enable because the buffers' coupling capacitors must take up the step of the
ring's common mode at the wake (doc/blocks/vq_cml2cmos.rst). In the buffer bench's nominal run of 3.5 ns at tt the
spacing error is 0.56° in the cycle that opens 1.29 ns after the enable and 0.17° in the one at 1.56 ns, and the
duty error moves from 0.26 % to 0.41 % between 1.5 ns and 2.9 ns.

Results
-------

The tables below come from ``signoff sim signoff/vane_quad.toml quad --corner <corner>`` with the ring's pairs and
tails as unit instances and the buffer and ring references as in spice/ at the same revision. The second table
sets ``QUAD_CELLS=vq_ring``, so only the ring's own offsets are drawn, which is its share of each seed.

.. list-table:: Offsets on every cell, schematic, 20 seeds
   :header-rows: 1

   * - corner
     - band, vctrl
     - no mismatch
     - phase_err_deg
     - duty_err_pct
     - seeds within both limits
     - seed frequencies
     - CPU
   * - tt_0p70v_25c
     - 18, 0.3901 V
     - 0.051°, 0.135 %
     - 8.81 (seed 111)
     - 2.88 (seed 108)
     - 4 of 20
     - 3.03 to 3.89 GHz
     - 1253 s
   * - ss_0p665v_125c
     - 24, 0.3510 V
     - 0.049°, 0.896 %
     - 6.65 (seed 111)
     - 3.69 (seed 111)
     - 3 of 20
     - 3.06 to 3.94 GHz
     - 1180 s
   * - ff_0p735v_m40c
     - 14, 0.3598 V
     - 0.036°, 0.076 %
     - 25.36 (seed 111)
     - 3.96 (seed 111)
     - 8 of 20
     - 2.99 to 3.88 GHz
     - 1572 s

.. list-table:: Offsets on vq_ring alone (``QUAD_CELLS=vq_ring``), schematic, 20 seeds
   :header-rows: 1

   * - corner
     - phase_err_deg
     - duty_err_pct
     - next worst seeds (phase, duty)
     - seeds within both limits
     - seed frequencies
     - CPU
   * - tt_0p70v_25c
     - 8.37 (seed 111)
     - 3.41 (seed 111)
     - 107 (3.39°, 1.58 %), 117 (3.37°, 1.32 %), 103 (3.22°, 1.32 %)
     - 16 of 20
     - 3.03 to 3.89 GHz
     - 1274 s
   * - ss_0p665v_125c
     - 4.48 (seed 111)
     - 3.82 (seed 111)
     - 103 (3.22°, 1.72 %), 118 (2.35°, 2.05 %), 107 (2.84°, 1.93 %)
     - 17 of 20
     - 3.06 to 3.94 GHz
     - 1131 s
   * - ff_0p735v_m40c
     - 5.07 (seed 112)
     - 2.17 (seed 102)
     - 103 (4.28°, 0.89 %), 102 (4.05°, 2.17 %), 108 (3.87°, 1.23 %)
     - 14 of 20
     - 2.99 to 3.88 GHz
     - 1568 s

The ring alone now gives 1.54° and 0.91 % in seed 101 at tt, against 6.31° and 2.58 % before its pairs and
tails were unit instances, and seed 111 gives 8.37° and 3.41 % against 35.94° and 15.14 %. Seed 111 is still
the worst at tt and ss, because its single-instance reference mirrors (Nin +8.4 mV against Npsink −17.3 mV,
and Nprefdiode +8.7 mV against Nmainref −17.3 mV) cut the ring's tail current and swing. Its tt deck run by
hand with the offsets of the seven reference devices (Nin, Npsink, Nprefdiode, Nmainref, Nmaindiode,
Nfeeddiode and Nrundiode) set to zero gives 4.26° and 1.32 % at 3.665 GHz (52 s of CPU). In these runs the
reference mirrors were not yet unit instances.

Without seed 111, the ring's stages alone give up to 3.4° at tt, 3.2° at ss and 5.1° at ff, with 3, 1 and 6
seeds over 3°. The ff point is band 14, where a stage runs on 14 units in place of 18, so each role averages
fewer offsets. The spacing row therefore needs about 1.5 to 2 times less error from the stages than their unit
instances give. The sensitivity table points at the main pairs, whose effect falls as the ring's swing grows.
At ss the circuit's duty error without mismatch is already 0.90 %, which takes almost half of the duty limit.

The frequency spread of the seeds did not shrink, because it comes from the reference mirrors, which set
every tail at once. With offsets on the ring alone, seeds 114 and 107 run at 3.03 GHz and 3.12 GHz at tt.

With every cell's offsets the buffers add to the ring's error. At tt seed 108 goes from 2.84° and 1.19 % with
the ring alone to 7.65° and 2.88 % with all cells. At tt 15 of the 20 seeds miss the spacing limit and 10 the
duty limit, against 4 and 1 with the ring alone.

At ff_0p735v_m40c every seed now toggles, seed 111 included. That seed gives 2.01° and 1.80 % with the ring's
offsets alone but 25.36° and 3.96 % with every cell's, so the buffers' offsets still meet the swing that its
reference mirrors cut, as in the section on seed 111 below. The next worst seeds at ff are 102 (10.11°) and
120 (8.68°).

Before the unit-instance ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below is from the final CI run before the ring's pairs and tails became unit instances, with two
measured periods from 0.75 ns and two periods of tail.

.. list-table:: ``signoff sim signoff/vane_quad.toml quad --corner <corner>``, schematic, 20 seeds
   :header-rows: 1

   * - corner
     - band, vctrl
     - no mismatch
     - phase_err_deg
     - duty_err_pct
     - seed frequencies
     - CPU
   * - tt_0p70v_25c
     - 18, 0.3632 V
     - 0.166°, 0.264 %
     - 5.38 (seed 120)
     - 1.30 (seed 103)
     - 3.06 to 4.89 GHz
     - 858 s
   * - ss_0p665v_125c
     - 24, 0.3325 V
     - 0.673°, 0.244 %
     - 4.88 (seed 101)
     - 1.35 (seed 103)
     - 3.23 to 4.57 GHz
     - 741 s
   * - ff_0p735v_m40c
     - 14, 0.3288 V
     - 0.022°, 0.315 %
     - 6.29 (seed 103)
     - 1.30 (seed 103)
     - 2.68 to 5.06 GHz
     - 930 s

These runs use the coupled buffer of doc/blocks/vq_cml2cmos.rst. The duty-cycle row is met at every corner and
the spacing row is still missed. Every seed is measured at ff, and seed 111 keeps ck90 running there. At ff seed
120 was run a second time with a longer tail, because ck270 had not fallen before the end of the first run.

With the previous buffer, a resistor-loaded NMOS pair with a tail mirrored from iref_cml, the same bench gave
20.46° and 18.42 % at tt (seed 111), 18.93° and 15.69 % at ss, and failed at ff where ck90 of seed 111 stopped.
Its worst seed at tt ran ck0 at a duty cycle of 31.6 %.

Coupled buffer
--------------

The buffer takes its edge from AC-coupled, self-biased inverters (doc/blocks/vq_cml2cmos.rst). An inverter's
threshold offset moves its bias and not its edge, but because it swings rail to rail its feedback holds its
output's mean, and with it its duty cycle, near its switching point over vdd. Part of each offset is therefore
left, and it moves one edge of the clock (Sensitivity, below). The buffer bench runs the 20 seeds with offsets
on the buffers only and the ring nominal (``signoff sim signoff/vane_quad.toml buffer --corner tt_0p70v_25c``).
The buffer's share of the spacing error should come down to about 1.5° worst over the 20 seeds at every corner,
half of the row's 3° for the ring and buffers together.

Buffer attempts
~~~~~~~~~~~~~~~

Because a threshold offset moves the edge by an amount that does not depend on the device's size, only more
unit instances lower the buffer's share. Three sizes were simulated:

1. The first design: 4 x 1 fin in each inverter device, a 1-fin cross-coupled pair, the driver as 2 x 4 fins,
   4 fF and 200 kΩ.
2. Attempt A, which is in spice/: 8 x 1 fin in each inverter device, the cross-coupled pair 2 x 1 fin, the
   driver as 8 x 1 fin (the same 8 fins), 8 fF and 100 kΩ. The coupling ratio and the RC stay those of the
   first design.
3. Attempt B: 16 x 1 fin in each inverter device, the cross-coupled pair 4 x 1 fin, the second inverter and its
   copy 6 x 1 fin over 4 x 1 fin, the driver as 8 x 1 fin, 16 fF and 50 kΩ. It ran from a copy of the netlists
   and is not in spice/. Its run was stopped after seed 106 to free a core for the quad runs of attempt A, so
   its seed figures cover seeds 101 to 106 only and its power is the nominal run's buffer_current.

.. list-table:: ``signoff sim signoff/vane_quad.toml buffer --corner tt_0p70v_25c``, schematic, 20 seeds, offsets on the buffers only
   :header-rows: 1

   * - figure
     - first design
     - attempt A
     - attempt B
   * - phase_err_deg
     - 3.47 (seed 103)
     - 1.92 (seed 106)
     - 1.16 (seed 106)
   * - duty_err_pct
     - 1.09 (seed 103)
     - 0.80 (seed 112)
     - 0.72 (seed 102)
   * - rms over seeds and phases
     - 1.21°, 0.41 %
     - 0.76°, 0.33 %
     - 0.57°, 0.39 %
   * - seeds within both limits
     - 17
     - 20
     - 6 of 6
   * - delay_ps
     - 35.6
     - 31.8
     - 27.7
   * - input_cap_ff
     - 0.782
     - 1.551
     - 3.078
   * - settle_ns
     - 2.36
     - 2.09
     - 2.10
   * - buffer_power_uw (eight buffers)
     - 278
     - 417
     - 722
   * - band, vctrl_v
     - 18, 0.3632 V
     - 18, 0.3551 V
     - 18, 0.3353 V
   * - CPU
     - 762 s
     - 1053 s
     - 683 s of ngspice, stopped

Attempt A lowers the rms by a factor of 1.6, a little more than the sensitivity table gives for twice the
units, but its worst seed stays at 1.92°. In both designs the worst of the 80 spacings is 2.5 to 2.9 times the
rms. Over its six seeds attempt B comes nearest to the aim, at four times the first design's input capacitance on every ring node
and 2.6 times its power. Attempt A is kept, because a ring node carrying two inputs of 3.1 fF is a load
that the ring's bands and jitter were not designed for, and the ring, loop and model benches were not rerun
with it. The delay falls in both attempts, since the larger first inverters drive the same second inverter.

Both attempts keep the wake. In the nominal run the spacing error is 0.25° (attempt A) and 0.23° (attempt B) in
the cycle that opens 1.56 ns after the enable, and the quad bench keeps its start at 1.5 ns.

The quad bench itself, with QUAD_CELLS=vq_cml2cmos, draws the same offsets and measures two cycles:

.. list-table:: ``QUAD_CELLS=vq_cml2cmos signoff sim signoff/vane_quad.toml quad --corner <corner>``, schematic, 20 seeds
   :header-rows: 1

   * - buffer
     - corner
     - phase_err_deg
     - duty_err_pct
     - seeds within both limits
     - rms over seeds and phases
     - CPU
   * - attempt A
     - tt_0p70v_25c
     - 1.87 (seed 112)
     - 0.84 (seed 112)
     - 20
     - 0.75°, 0.36 %
     - 1195 s
   * - attempt A
     - ff_0p735v_m40c
     - 1.54 (seed 112)
     - 0.83 (seed 112)
     - 20
     - 0.61°, 0.38 %
     - 1226 s
   * - first design
     - tt_0p70v_25c
     - 3.55 (seed 103)
     - 1.13 (seed 103)
     - 18
     - 1.20°, 0.42 %
     - 847 s
   * - first design
     - ss_0p665v_125c
     - 3.72 (seed 103)
     - 1.25 (seed 117)
     - 17
     - 1.43°, 0.50 %
     - 784 s
   * - first design
     - ff_0p735v_m40c
     - 3.16 (seed 103)
     - 1.09 (seed 103)
     - 19
     - 1.02°, 0.41 %
     - 901 s

Attempt A misses 1.5° at both corners run, by 0.37° at tt and 0.04° at ff, and keeps the duty error at 0.84 % at
most. It was not run at ss_0p665v_125c. The runs of the Results table, with every cell's offsets, were made with
the first design and have not been rerun with attempt A. They gave 5.38°, 4.88° and 6.29°, so most of the
spacing error comes from the ring and its references (about 4° of the 5.38° at tt when the two shares are taken
as independent).

Sensitivity
~~~~~~~~~~~

The buffersens bench (``signoff sim signoff/vane_quad.toml buffersens --corner tt_0p70v_25c``, the same script
with the argument ``sensitivity``) runs the ring and buffers without mismatch at the point of 3.75 GHz and then
once for each device group of the ck0 buffer with +10 mV on every unit of that group, all other offsets at zero
(mismatch::shifted). The table gives the change of ck0's two spacings (ck270 to ck0 changes by the opposite
amount) and of ck0's duty cycle. The other clocks moved by at most 0.007° and 0.004 %. A random offset of 10 mV
sigma on each of N units moves a figure by the table's value over √N (one sigma).

.. list-table:: +10 mV on every unit of one group of the ck0 buffer, tt_0p70v_25c, band 18, vctrl 0.3632 V, schematic
   :header-rows: 1

   * - group
     - units
     - ck0 to ck90
     - ck0 duty
     - one sigma on ck0's edge
   * - p-side inverter NMOS (Ninvpn)
     - 4
     - +0.861°
     - +0.206 %
     - 0.43°
   * - p-side inverter PMOS (Ninvpp)
     - 4
     - −0.056°
     - −0.186 %
     - 0.03°
   * - n-side inverter NMOS (Ninvnn)
     - 4
     - −0.054°
     - −0.348 %
     - 0.03°
   * - n-side inverter PMOS (Ninvnp)
     - 4
     - +0.992°
     - +0.333 %
     - 0.50°
   * - cross-coupled pair, NMOS on bp (Nxpn)
     - 1
     - −0.054°
     - +0.038 %
     - 0.05°
   * - cross-coupled pair, PMOS on bp (Nxpp)
     - 1
     - −0.178°
     - −0.035 %
     - 0.18°
   * - cross-coupled pair, NMOS on bn (Nxnn)
     - 1
     - −0.261°
     - −0.074 %
     - 0.26°
   * - cross-coupled pair, PMOS on bn (Nxnp)
     - 1
     - +0.035°
     - +0.081 %
     - 0.04°
   * - second inverter NMOS (Nmidn)
     - 3
     - +0.291°
     - +0.101 %
     - 0.17°
   * - second inverter PMOS (Nmidp)
     - 2
     - −0.043°
     - −0.121 %
     - 0.03°
   * - inverter on bp, NMOS (Nsparen)
     - 3
     - −0.019°
     - +0.004 %
     - 0.01°
   * - inverter on bp, PMOS (Nsparep)
     - 2
     - −0.030°
     - −0.004 %
     - 0.02°
   * - driver NMOS (Noutn)
     - 2
     - −0.044°
     - −0.146 %
     - 0.03°
   * - driver PMOS (Noutp)
     - 2
     - +0.498°
     - +0.157 %
     - 0.35°
   * - park switch NMOS (Nparkpn)
     - 1
     - 0.000°
     - 0.000 %
     - 0
   * - enable inverter NMOS (Nenbn)
     - 1
     - 0.000°
     - 0.000 %
     - 0

ck0 rises when inp rises, so ap rises and an falls, and the rising edge is made by the p-side NMOS pulling bp
down and the n-side PMOS pulling bn up. Those two groups move ck0's edge, while their partners move only the falling
edge and so the duty cycle. The driver PMOS, which makes out's rising edge, comes third. Summed over the groups the
edge of one buffer moves by 0.83° (one sigma), and a spacing, which takes two buffers, by 1.18°, close to the 1.21°
rms of the seeds. By this table, 8 units of 1 fin in the first inverters and in the driver would bring the buffer's share to
about 0.9° rms, and attempt A gave 0.76°. The run took 19 transients after its search, and 642 s of CPU. It was
made with the first design and has not been rerun with attempt A.

Previous buffer
---------------

The runs in this section and in Share of each block and Design attempts were made with the previous buffer.

Seed 111 at ff_0p735v_m40c
~~~~~~~~~~~~~~~~~~~~~~~~~~

This section describes the ring before its pairs and tails became unit instances.

The ring keeps oscillating in its quadrature mode, and it is the ck90 buffer that stops. The ring's tail
current falls to about a third, so its swing collapses, and the ck90 buffer's own offsets then hold its
first inverters and keeper latched. The runs below used seed 111 alone at band 14 and vctrl 0.3598 V, the ff
point of the search, with the offsets on the named cells only. The bench made the rows for the buffers, the
ring and all three, and the result without mismatch. The other rows and every node level come from the seed's
deck run by hand with the other offsets set to zero and the ring nodes and the ck90 buffer's inner nodes saved,
over the measured window from 1 ns.

.. list-table:: Seed 111 at ff_0p735v_m40c, band 14, vctrl 0.3598 V, schematic
   :header-rows: 1

   * - offsets on
     - result
     - ring node swing (o3p)
     - CPU
   * - none
     - 3.7508 GHz, 0.037°, 0.076 %
     - 0.233 V (0.423 V to 0.656 V)
     - 37 s
   * - the eight vq_cml2cmos only
     - 4.17°, 1.86 %
     - not saved
     - 119 s
   * - vq_ring only
     - 3.42 GHz, 10.84°, 1.81 %
     - 0.068 V (0.635 V to 0.704 V)
     - 120 s
   * - the ring's nine tail reference devices only
     - every clock toggles
     - 0.079 V
     - 48 s
   * - the ring's stage devices only
     - every clock toggles
     - 0.221 V
     - 43 s
   * - all three
     - ck90 stops toggling
     - 0.073 V (0.631 V to 0.704 V)
     - 110 s

The tail reference is two single-instance mirrors in series, Nin to Npsink and Nprefdiode to Nmainref. In
seed 111 each mirror's pair differs by about 26 mV (Nin +8.4 mV against Npsink −17.3 mV, and Nprefdiode
+8.7 mV against Nmainref −17.3 mV). Either mirror alone lowers the ring swing to 0.154 V or 0.180 V, and both
with the rest of the reference take it to 0.079 V. The ring nodes then sit at 0.63 V to 0.70 V. The ck90 buffer
has 0.12 V of differential swing on diffn and diffp, and its own pair offsets put 17 mV between their mean
levels. diffn stays between 0.367 V and 0.483 V, which is not low enough to flip latchp against the keeper, so
latchp stays below 0.06 V and ck90 stays low. The ring alone and the buffers alone both toggle, so the margin is
lost only where the collapsed swing and the buffer's offset meet.

To avoid the collapse, the reference mirrors must average their offsets like the stage devices. With the
mirrors written as unit instances (attempt 2 below), all 20 seeds toggle at ff_0p735v_m40c. Their offsets are
other draws than those above, so that run shows the spread over seeds, not seed 111 repaired.

Seed 111 at ff was then run on the scaled references, a version of vq_ring that was not kept
(doc/blocks/vq_ring.rst). It wrote every matched device of the references and control amplifier as unit
instances (Nin, Npsink and Nprefdiode as 8 × 1 fin, Nmainref as 80 × 1 fin, the reference diodes as 8 units of
the tail they copy), and its PMOS mirror had 90 mV of source degeneration. The stage devices were still one
instance a band bit. The runs below are the bench with QUAD_SEEDS=111 at ff_0p735v_m40c. The search found band
14 at 0.3600 V, with 0.016° and 0.080 % without mismatch. The node swing comes from the seed's deck run by hand
with o1 and o3 saved, over the window from 1 ns.

.. list-table:: Seed 111 at ff_0p735v_m40c on the scaled references, band 14, vctrl 0.3600 V, schematic
   :header-rows: 1

   * - offsets on
     - result
     - ring node swing (o3p)
     - CPU of the run
   * - vq_ring only (QUAD_CELLS=vq_ring)
     - 3.7816 GHz, 4.29°, 1.94 %, every clock toggles
     - 0.231 V (0.421 V to 0.652 V)
     - 271 s
   * - all three
     - 3.7850 GHz, 3.82°, 2.87 %, every clock toggles
     - not saved
     - 235 s

On the scaled references the ring kept its swing under the seed's offsets (0.231 V against 0.233 V without
mismatch, where the single instances gave 0.068 V), and its frequency moved by 0.8 % where it moved by 9 %. With
every cell's offsets the seed gave 3.82° and 2.87 %. The spacing and duty errors that are left come from the
stage devices and the buffers. The unit instances draw other offsets than the single instances, so the figures
are not those of seed 111 repaired device by device.

The circuit in spice/ keeps the reference mirrors as unit instances at the earlier totals (Nin, Npsink and
Nprefdiode as 8 × 1 fin, Nmainref as 38 × 1 fin, the reference diodes as 4 units) without degeneration. Its quad
figures are those of the CI run.

Share of each block
-------------------

The runs below used the quad deck at the tt point (band 18, vctrl 0.3901 V) with the offsets of the seed on the
named cells only, which is what QUAD_CELLS selects. They were made before the ring's pairs and tails became unit
instances, with two measured periods.

.. list-table:: Spacing and duty error of one seed with the offsets on one block, tt_0p70v_25c, schematic
   :header-rows: 1

   * - offsets on
     - seed 101
     - seed 111
   * - vq_bias only
     - 0.036°, 0.033 %
     - 0.031°, 0.063 %
   * - vq_ring only
     - 6.31°, 2.58 % (3.478 GHz)
     - 35.94°, 15.14 % (3.461 GHz)
   * - the eight vq_cml2cmos only
     - 4.78°, 1.43 %
     - 4.82°, 2.18 %
   * - all three
     - 6.23°, 2.07 % (3.485 GHz)
     - 20.46°, 18.42 % (3.528 GHz)

The ring takes most of the error. Its delay devices are one instance a band bit in each stage, with the width
scaled by the bit's weight, so at band 18 each device of a stage is two instances and the one of bit 4 carries a
whole 10 mV offset. The buffers repeat their edge devices 4 to 8 times and still give 4.8° alone, more than the
3° that the row allows.

Design attempts
---------------

Three changes of the circuit were simulated to bring the two rows toward their limits. Each was made on a copy
of the netlists under build/, and each builds on the one before. The ring part of attempt 1 is now in spice/,
written with m= (see Sensitivity and Results). The figures below are those of the copies.

1. The ring written as unit instances. In every stage a bit of weight N is N parallel instances of the unit's
   main pair, feed pair and tails (8, 2, 8 and 2 fins), so it draws N offsets, as Pelgrom's law expects of a
   device N times larger. The run and top switches, lifts and park devices stay one instance a bit, since their
   offsets move a drop of 15 mV to 20 mV by a few percent.
2. Attempt 1, with the tail reference mirrors as unit instances (Nin, Npsink and Nprefdiode 8 × 1 fin,
   Nmainref 38 × 1 fin, Nmaindiode 4 × 8 fins and Nfeeddiode 4 × 2 fins), and in every buffer 12 input
   instances a side in place of 8 and the tail as 10 × 2 fins in place of 4 × 5 fins.
3. Attempt 2, with every pair instance of the ring split in two (the main pair as 2 × 4 fins and the feed pair
   as 2 × 1 fin a unit).

The offsets are drawn in netlist order, so a change of the instance count gives a seed a different sample.
Compare the attempts by their worst seed, not seed by seed.

.. list-table:: Attempts on seeds 111, 101 and 102 at tt_0p70v_25c, schematic (phase error, duty error)
   :header-rows: 1

   * - circuit
     - band, vctrl
     - seed 111
     - seed 101
     - seed 102
     - CPU of the run
   * - as in spice/
     - 18, 0.3901 V
     - 20.46°, 18.42 %
     - 6.23°, 2.07 %
     - 10.11°, 7.05 %
     - 45 s a seed
   * - attempt 1
     - 18, 0.3901 V
     - 8.92°, 2.43 %
     - 0.97°, 0.57 %
     - 3.97°, 2.50 %
     - 253 s (one point, three seeds)
   * - attempt 2
     - 19, 0.3247 V
     - 4.02°, 1.60 %
     - 2.63°, 1.32 %
     - 3.45°, 1.82 %
     - 546 s (search, three seeds)
   * - attempt 3
     - 19, 0.3247 V
     - 1.45°, 1.00 %
     - 3.37°, 1.87 %
     - 5.05°, 1.98 %
     - 687 s (search, three seeds)

The figures of the circuit in spice/ for seeds 111 and 101 are those of the bench and of the block shares above.
Seed 102 was run alone at band 18 and vctrl 0.3901 V (110 s). Attempt 1 ran at the same point, which its nominal
circuit shares with spice/. Attempts 2 and 3 ran the search, which moved to band 19 because the larger buffer pairs load the ring. Without mismatch
their spacing error is 0.054° and their duty error 0.39 % at that point.

In attempt 1, seed 111 gives 7.94° and 3.06 % with the offsets on the bias and ring only, and 1.90° and
1.57 % with the offsets on the buffers only (the seed's deck run by hand). Of the ring's 7.94°, its main pairs
alone give 3.66°, its tails 0.67° and every other ring device 0.33°. Of the buffers' share, the input pairs
give 1.67° and the tails 1.00 %. Attempt 2 took the buffer changes from these runs.

Attempt 2 has the best worst seed and the lower CPU, so it was run on all 20 seeds.

.. list-table:: Attempt 2 on the 20 seeds at tt_0p70v_25c, band 19, vctrl 0.3247 V, schematic
   :header-rows: 1

   * - phase_err_deg
     - duty_err_pct
     - seeds within both limits
     - seed frequencies
     - CPU
   * - 7.48 (seed 106)
     - 2.14 (seed 116)
     - 9 of 20
     - 3.29 to 4.56 GHz
     - 1989 s

Seeds 101, 102 and 111 came from the three-seed run, and the other 17 from two runs that held the band and vctrl
at the point the search had found, so that the seeds ran on two cores. The phase error is above 3° in 11 seeds,
and the duty error above 2 % in seed 116 only, so the duty row is missed by 0.14 % and the spacing row by
4.5°. The rms spacing error over the seeds is 3.7°, against about 1.15° that a worst of 20 under 3° needs.
Most seeds run every clock's duty cycle above 50 %, and the nominal duty error at band 19 is already 0.39 %.
A seed runs up to 22 % away from 3.75 GHz, because vctrl is not retuned for it.

.. list-table:: Attempt 2 on the 20 seeds at ff_0p735v_m40c, band 14, vctrl 0.3714 V, schematic
   :header-rows: 1

   * - phase_err_deg
     - duty_err_pct
     - seeds within both limits
     - seed frequencies
     - CPU
   * - 5.97 (seed 106)
     - 2.17 (seed 102)
     - 9 of 20
     - 3.16 to 4.81 GHz
     - 2521 s

At ff_0p735v_m40c the search found band 14 at 0.3714 V, with 0.024° and 0.36 % without mismatch. Seeds 111, 101
and 102 ran with the search, and the other 17 in two runs at its point. Every seed toggles. The phase error is
above 3° in 11 seeds and the duty error above 2 % in seeds 102 and 113, and the rms spacing error is 3.6°. Attempts 1 and 3 were not run at ff_0p735v_m40c, and no attempt was run at ss_0p665v_125c.

Cost
~~~~

Attempt 1, and the split that attempt 3 adds, keep every device's total fins, so the nominal circuit, its power
and its band table do not move. Their cost is layout area for the repeated instances (about 31 instances for each pair or tail device
of a stage where there were 5) and simulation time. Attempt 2 adds 4 input fins a side to each buffer, 64
fins in all, which loads each ring node with 8 more fins and costs one band at tt (19 in place of 18, so about
6 % more stage current). The bands at ss_0p665v_125c and the band overlap were not run
for attempts 2 and 3. A seed costs about 63 s of CPU in attempt 1, 78 s in attempt 2 and 98 s in attempt 3 at tt,
against 45 s for the circuit then in spice/. The 20 seeds of attempt 2 took 33 minutes of CPU at tt and 42 minutes
at ff_0p735v_m40c (about 105 s a run), which is over the 40 minutes that one bench run may take.

With a 10 mV offset on every instance, an error falls only as the square root of the instance count. The rms
spacing error of attempt 2 (3.7° at tt) must fall to about 1.15°, which would take about ten times the
instances of the edge path, and about ten times the bench's CPU, by repetition alone.

Running it
----------

The bench runs through signoff, one corner at a time::

   signoff sim signoff/vane_quad.toml quad --corner tt_0p70v_25c

Three variables change what it runs, and CI sets none of them. QUAD_SEEDS takes a list of seeds in place of
the fixed 20, so you can rerun the worst seed alone (QUAD_SEEDS=111). QUAD_CELLS limits the offsets to some of
vq_bias, vq_ring and vq_cml2cmos, with the same draws, which shows one block's share of a seed. QUAD_STOP_NS
runs every seed on to a later stop and keeps the waves for a settling study.

The sensitivity bench runs the same way (``signoff sim signoff/vane_quad.toml quadsens --corner tt_0p70v_25c``
or ``make quadsens``). QUADSENS_GROUPS takes a list of group names from its table, to rerun some groups alone.

``make quad200`` runs seeds 1 to 200 at each corner of QUAD200_CORNERS (tt_0p70v_25c and ff_0p735v_m40c, the
corner with the worst 20-seed figures), in chunks of 25 seeds, with JOBS chunks at once (8 by default). It
writes build/quad200.md with the worst figures and seeds, the failed seeds and any chunk that left no table,
and the histogram doc/plots/quad200.png.

Cost
----

Each seed is one transient of 1.50 ns (the enable at 20 ps, 0.75 ns of settling, one period and 1.75 periods
of tail) at a 2 ps maximum step. At ff_0p735v_m40c the 2 ps runs stop with the time step too small, so the bench
runs there at 1.5 ps after the first stop. The search adds two or three runs of the same length and an operating
point at 25 °C for each band it visits.

The copies of one seed hold 1,664 transistors, of which the ring has 975 (352 before its pairs and tails were
unit instances), the eight buffers 616 and the bias 73. The deck then takes about 1.8 ps a step and about
37 s of CPU a simulated nanosecond at tt (seed 102 run by hand to 1.0 ns took 41.4 s, and to 0.3 ns 15.3 s), against
about 23 s before. The run's cost follows the device count and the simulated time, because the step stays
at its 2 ps limit. KLU made the same run slower (46.8 s against 41.4 s). The window of 1.50 ns, against 1.84 ns
before, does not make up for the larger ring, so the run is above the 10 to 12 CPU-minutes that were aimed
at and under the 40 minutes that one bench run may take.

.. list-table:: CPU of one ``signoff sim`` run of the quad bench (``/usr/bin/time``, user time), 8 cores shared with other runs
   :header-rows: 1

   * - corner
     - offsets on
     - whole run
     - each seed (wall time, mean)
     - search and levels
   * - tt_0p70v_25c
     - every cell
     - 1250 s
     - 40 s to 69 s (56 s)
     - 153 s (2 runs)
   * - tt_0p70v_25c
     - vq_ring
     - 1271 s
     - 42 s to 69 s (57 s)
     - 156 s (2 runs)
   * - ss_0p665v_125c
     - every cell
     - 1180 s
     - 39 s to 62 s (53 s)
     - 135 s (2 runs)
   * - ss_0p665v_125c
     - vq_ring
     - 1131 s
     - 38 s to 62 s (50 s)
     - 161 s (2 runs)
   * - ff_0p735v_m40c
     - vq_ring
     - 1568 s
     - 58 s to 80 s (68 s)
     - 203 s (2 runs, the first repeated at 1.5 ps)
   * - ff_0p735v_m40c
     - every cell
     - 1572 s
     - 53 s to 83 s (67 s)
     - 205 s (2 runs, the first repeated at 1.5 ps)

The settling study (three seeds and the search, run to 3 ns) took 595 s and the sensitivity run 676 s.
