Quadrature under mismatch
=========================

vane-quad takes its four phases from a four-stage CML ring (vq_ring) through eight CML-to-CMOS buffers
(vq_cml2cmos). ck0 and ck180 come from stage 1 and ck90 and ck270 from stage 3. The other four buffers (ckd,
dummy2, dummy4p and dummy4n) give every ring node the same load of two buffer inputs. The spacing of the phases
and their duty cycles depend on how evenly the stages and the buffers switch, so threshold mismatch is what
moves them. The quad bench (benches/quad.tcl) measures both at 3.75 GHz with an offset on every transistor of
the bias, the ring and the buffers, and its figures stand behind two rows at tt_0p70v_25c, ss_0p665v_125c and
ff_0p735v_m40c.

.. list-table:: Rows of the quad bench
   :header-rows: 1

   * - row
     - figure
     - limit
     - taken as
   * - phase_spacing
     - quad.phase_err_deg
     - 3.0°
     - worst distance of a spacing from 90° over the four phases and the 20 seeds
   * - duty_cycle
     - quad.duty_err_pct
     - 2.0 %
     - worst distance of a duty cycle from 50 % over the four phases and the 20 seeds

Every figure on this page is from schematic simulation in ngspice, and each names the run and the circuit
that made it.

Circuit
-------

A threshold offset moves an edge by an amount set by the swing it works against, not by the device's width,
so only the number of unit instances averages it. Every device whose offset moves an edge by more than a
small part of the limit is therefore written with m=N. A transistor written that way stands for N unit
instances in the layout, and the bench's mismatch copies write it out as N instances with an offset each.

.. list-table:: Matched devices of the circuit in spice/
   :header-rows: 1

   * - block
     - devices
     - written as
   * - ring stage, bit k
     - main pairs Nmainn and Nmainp (8 fins), feed pairs Nfeedn and Nfeedp (2 fins), tails Nmaintail (8 fins)
       and Nfeedtail (2 fins)
     - m=2^k of the bit-0 device
   * - ring stage, bit k
     - run switches Nrun, top switches Ntopn and Ntopp
     - one instance a bit, with 2^k times the unit's fins
   * - ring references
     - Nin, Npsink, Nprefdiode
     - 8 × 1 fin
   * - ring references
     - Nmainref
     - 38 × 1 fin
   * - ring references
     - Nmaindiode, Nfeeddiode, Nrundiode
     - 4 units of the tail or switch they copy
   * - ring control amplifier
     - input pairs, tails, summing mirrors, Nviout, Nvibase, Nvicopy, Nvitrim
     - units at their earlier totals (m=2 to m=12)
   * - buffer
     - self-biased inverters Ninvpn, Ninvpp, Ninvnn and Ninvnp
     - 8 × 1 fin each
   * - buffer
     - cross-coupled pair Nxpn, Nxpp, Nxnn and Nxnp
     - 2 × 1 fin each
   * - buffer
     - second inverter Nmidn and Nmidp on bn, its copy Nsparen and Nsparep on bp
     - 3 × 1 fin NMOS over 2 × 1 fin PMOS
   * - buffer
     - driver Noutn, Noutp
     - 8 × 1 fin each

The reference mirrors have no source degeneration. The run and top switches stay one instance a bit because
10 mV on them moves a spacing by under 0.1° (Sensitivity). doc/blocks/vq_ring.rst gives the ring's devices in
full.

Each buffer is the self-biased buffer of attempt 5 (Design attempts). It couples its ring tap through 8 fF
(Ccp, Ccn) into an inverter whose output feeds back to its input through 100 kΩ (Rfp, Rfn), so an inverter's
threshold offset moves its bias and not its switching point against the ring waveform. Because the inverter
swings rail to rail, its feedback holds the mean of its output near its switching point over vdd, and part of
each offset is left to move one edge of the clock. A cross-coupled pair ties the two inverter outputs (bp, bn)
so that they switch together at the differential crossing, and a second inverter of 3:2 NMOS over PMOS centres
the duty cycle. With en low a transmission gate a side passes the parked ring's rails to the inverter inputs.
The buffer takes no bias current, so vq_bias has no iref_cml. doc/blocks/vq_cml2cmos.rst describes the buffer.
The buffer with an NMOS pair on 6 kΩ loads that stood in spice/ before it and again at attempt 7 is called the
resistor-loaded buffer below.

Bench deck
~~~~~~~~~~

The deck benches/quad.sp holds vq_bias, vq_ring and the eight vq_cml2cmos buffers wired as in vq_pll, with the
buffers on the ring's en and the fold's input diode on the pump reference, as in the ring walk. ck0, ck90, ck180,
ck270 and ckd each carry the loop decks' load (10 fF and one INVx2 input), and every local net carries its wire
capacitance. The bench script writes params.spice with the cell copies of one sample, the band and control
sources and the enable. You can run the deck by hand from a run folder, as its header describes.

Each run starts from park. The operating point is solved with en low, so the bias and the RC-filtered tail
reference of the ring start at their operating point, and en rises at 20 ps. The parked levels of the nominal
circuit at 25 °C are passed as nodesets, because the operating point from an all-zero guess fails at −40 °C.
The maximum step is 2 ps. A run that stops with its time step too small is repeated at 1.5 ps and then 1 ps,
and the later runs of the bench start from the step that worked.

Operating point
---------------

The bench first finds, without mismatch, the band code and control voltage at which the ring runs within
0.2 % of 3.75 GHz. It steps the band code at the centre of the control window (0.20 V to vdd − 0.20 V),
starting from the band found before for the process (18 at tt, 24 at ss and 14 at ff), and then tunes vctrl
by secant steps. The search is quad::search in benches/lib/quad.tcl, which the quadnom and quadsens benches
share, and it fails after 8 runs. Every seed then runs at that band and control voltage.

The control voltage is not retuned for each seed, so each seed runs at its own frequency, which the bench
prints. The ring's own offsets move it, while offsets on vq_bias alone moved it by under 0.1 % in the
single-instance ring (Share of each block).

Mismatch
--------

The bench runs 20 fixed seeds, 101 to 120, which are a constant of the bench. For each seed, Tcl's generator
is seeded and every transistor instance of vq_bias, vq_ring and the eight buffers gets its own delvtrand from
a Gaussian of 10 mV sigma (benches/lib/mismatch.tcl). The cells are copied in a fixed order, so a seed gives
the same offsets in every run. Note that a change of any instance count gives every later device other draws,
so a seed of one circuit is not the same sample as that seed of another. Before the seeds, a check confirms
that delvtrand moves the drain current of a kit device.

With the units written out, the copies of one seed hold 1,757 transistors: 1,116 in the ring, 576 in the
eight buffers and 65 in the bias.

Mean of a unit group
~~~~~~~~~~~~~~~~~~~~

Only the ring's lines carry m=, and they make up most of a seed's transistors. With QUAD_UNITS=mean the bench
keeps every m=N line as one instance and gives it the mean of the N offsets that its units draw. The draws are
the same numbers in the same order as with the units written out, so a seed is the same sample in both forms.
The copies of one seed then hold 1,040 transistors, 351 of them in the ring. The standby bench takes the same
choice from STANDBY_UNITS.

To first order the drain currents of N parallel units add up to those of one m=N device at their mean offset.
The next term is set by the spread of the N offsets about their mean and by the curvature of the drain current.
Its mean is common to both sides of a pair, but its spread is not, so the two forms differ seed by seed. A
deterministic offset, the same on every unit of a line (as in the quadsens bench), has no spread, so the two
forms are the same circuit there.

The two forms were compared on the fixed 20 seeds at tt_0p70v_25c and ff_0p735v_m40c, each corner run once
each way with ``signoff sim signoff/vane_quad.toml quad --corner CORNER -j 1`` at commit 50e88fc, with
QUAD_UNITS=instances and QUAD_UNITS=mean. Both forms found the same band and control voltage and the same
errors without mismatch (to 0.0001), and the written-out runs gave the worst figures of the final CI run
(Results).

.. list-table:: Quad bench with the units written out and in the mean form, 20 seeds, offsets on every cell, schematic
   :header-rows: 1

   * - corner
     - phase_err_deg, written out
     - phase_err_deg, mean form
     - duty_err_pct, written out
     - duty_err_pct, mean form
     - largest difference of a seed's spacing error
     - largest difference of a seed's duty error
     - rms of the seeds' differences
     - CPU, written out and mean form
   * - tt_0p70v_25c
     - 11.863 (seed 120)
     - 12.349 (seed 120)
     - 3.915 (seed 104)
     - 4.058 (seed 104)
     - 0.486° (seed 120)
     - 0.143 % (seed 104)
     - 0.184°, 0.063 %
     - 762 s, 399 s
   * - ff_0p735v_m40c
     - 9.243 (seed 120)
     - 8.958 (seed 120)
     - 3.451 (seed 104)
     - 3.460 (seed 104)
     - 0.414° (seed 118)
     - 0.096 % (seed 103)
     - 0.171°, 0.051 %
     - 945 s, 468 s

The differences have no sign of their own. Over the 20 seeds they average +0.006° at tt and −0.067° at ff, and
the worst spacing error is higher in the mean form at tt and lower at ff. A single spacing moved by up to 0.50°
at tt and 0.49° at ff, and a single duty cycle by up to 0.15 % and 0.12 %. A seed's frequency moved by up to
0.6 %. These differences are too large against the rows' 3° and 2 % to take the mean form as the same check,
so the bench writes the units out unless QUAD_UNITS=mean is set. The mean form halves the bench's CPU and
suits quick runs while a circuit is changed, and its figures must be read as first-order estimates.

.. list-table:: Each seed's spacing and duty error in the two forms, schematic (written out, then mean form)
   :header-rows: 1

   * - seed
     - tt_0p70v_25c, spacing
     - tt_0p70v_25c, duty
     - ff_0p735v_m40c, spacing
     - ff_0p735v_m40c, duty
   * - 101
     - 3.179°, 2.955°
     - 1.042 %, 0.993 %
     - 3.715°, 3.700°
     - 1.356 %, 1.322 %
   * - 102
     - 4.759°, 4.797°
     - 1.213 %, 1.193 %
     - 3.212°, 3.009°
     - 0.661 %, 0.628 %
   * - 103
     - 5.832°, 6.071°
     - 1.838 %, 1.936 %
     - 6.519°, 6.382°
     - 1.834 %, 1.738 %
   * - 104
     - 5.865°, 6.025°
     - 3.915 %, 4.058 %
     - 3.678°, 3.593°
     - 3.451 %, 3.460 %
   * - 105
     - 0.802°, 0.761°
     - 0.838 %, 0.795 %
     - 1.837°, 1.910°
     - 1.209 %, 1.179 %
   * - 106
     - 3.636°, 3.620°
     - 1.319 %, 1.299 %
     - 2.639°, 2.825°
     - 1.237 %, 1.169 %
   * - 107
     - 2.444°, 2.112°
     - 1.302 %, 1.238 %
     - 2.599°, 2.852°
     - 1.066 %, 1.074 %
   * - 108
     - 2.726°, 3.037°
     - 1.258 %, 1.354 %
     - 4.410°, 4.261°
     - 2.413 %, 2.339 %
   * - 109
     - 4.367°, 4.355°
     - 1.634 %, 1.583 %
     - 5.907°, 5.689°
     - 2.715 %, 2.644 %
   * - 110
     - 2.749°, 2.867°
     - 1.808 %, 1.866 %
     - 2.273°, 2.323°
     - 1.622 %, 1.660 %
   * - 111
     - 4.106°, 3.966°
     - 2.372 %, 2.405 %
     - 4.322°, 4.291°
     - 2.065 %, 1.995 %
   * - 112
     - 4.004°, 3.894°
     - 1.331 %, 1.334 %
     - 3.449°, 3.392°
     - 2.271 %, 2.275 %
   * - 113
     - 1.806°, 1.697°
     - 0.705 %, 0.681 %
     - 1.436°, 1.553°
     - 0.476 %, 0.440 %
   * - 114
     - 2.055°, 2.153°
     - 1.570 %, 1.626 %
     - 1.484°, 1.534°
     - 1.274 %, 1.312 %
   * - 115
     - 2.077°, 2.009°
     - 0.483 %, 0.431 %
     - 2.053°, 1.917°
     - 0.910 %, 0.833 %
   * - 116
     - 5.771°, 5.717°
     - 2.513 %, 2.532 %
     - 2.657°, 2.619°
     - 0.883 %, 0.905 %
   * - 117
     - 4.234°, 4.214°
     - 1.237 %, 1.227 %
     - 5.815°, 5.618°
     - 2.172 %, 2.154 %
   * - 118
     - 5.812°, 5.744°
     - 2.763 %, 2.760 %
     - 4.925°, 4.511°
     - 2.693 %, 2.598 %
   * - 119
     - 4.361°, 4.225°
     - 1.052 %, 1.040 %
     - 3.204°, 3.092°
     - 1.733 %, 1.734 %
   * - 120
     - 11.863°, 12.349°
     - 3.553 %, 3.685 %
     - 9.243°, 8.958°
     - 2.471 %, 2.467 %

Measurement
-----------

One period of ck0 is measured, the first that opens at least 1.5 ns after the enable (1.52 ns into the run).
quad::window in benches/lib/quad.tcl sets the start and the stop. The ring itself settles by its third cycle,
0.75 ns after the enable (Settling), but the buffers' coupling capacitors take up the step of the ring's common
mode at the wake through their feedback resistors, which takes about 1.5 ns (Wake of the self-biased buffer).
The offsets are static and the deck is noiseless, so every settled period gives the same figures within 0.05°,
and a second period would only lengthen the run.

measure/quad.py takes the crossings of vdd/2. In the measured period each clock must rise exactly once and
fall within a period of that edge, otherwise the wave is rejected. A clock's angle is the delay of its rising
edge from ck0's, as a fraction of the period. The spacings are taken in the named order (ck0 to ck90, ck90 to
ck180, ck180 to ck270 and ck270 to ck0), so a clock out of its place shows as an error near 180°. The duty
cycle is the high time over ck0's period.

For each seed the bench prints the frequency, the four spacings and the four duty cycles. The figures are
the largest distance of a spacing from 90° and of a duty cycle from 50 % over the phases and the seeds. The
bench names the seed of each, so that you can run it again alone.

Each run stops 2.75 periods of 3.75 GHz after the start (one period and 1.75 periods of tail), at 2.253 ns. The
measured period opens up to one of the seed's periods after the start, and ck270 falls about 1.3 periods after
the period opens, so every seed at 3.14 GHz or faster fits. A slower seed fits only when its period opens early.
A seed that does not fit, or whose operating point fails, is run again once from its own parked levels with two
more periods of tail. A seed in which a clock rises other than once in the measured period has lost its phase.
It is not retried, and it fails the bench after the worst figures of the other seeds are printed.

Results
-------

The table comes from the quad bench at the three corners on the circuit in spice/ with offsets on every cell,
``signoff sim signoff/vane_quad.toml quad --corner CORNER -j 1`` at commit 30941c5 for tt and ss and commit
019e82b for ff. The runs were made outside CI, three simulations at a time beside other work. CPU is the user
and system time of the whole run.

.. list-table:: Quad bench, circuit in spice/ (8-unit self-biased buffer), 20 seeds, offsets on every cell, schematic
   :header-rows: 1

   * - corner
     - band, vctrl
     - no mismatch
     - phase_err_deg
     - duty_err_pct
     - seeds within both limits
     - rms of each seed's worst spacing error
     - seed frequencies
     - CPU
   * - tt_0p70v_25c
     - 18, 0.3552 V
     - 0.218°, 0.358 %
     - 2.820 (seed 120), met
     - 0.820 (seed 118), met
     - 20
     - 1.55°
     - 3.56 to 4.25 GHz
     - 877 s
   * - ss_0p665v_125c
     - 24, 0.3218 V
     - 0.952°, 0.442 %
     - 4.025 (seed 118), missed
     - 0.984 (seed 118), met
     - 18
     - 1.92°
     - 3.61 to 4.12 GHz
     - 928 s
   * - ff_0p735v_m40c
     - 14, 0.3255 V
     - 0.095°, 0.374 %
     - 3.395 (seed 120), missed
     - 0.891 (seed 103), met
     - 19
     - 1.57°
     - 3.54 to 4.32 GHz
     - 875 s

The figures equal those of attempt 5 at every corner, since the buffer, bias and ring netlists are the same and
the seeds draw the same offsets. The duty_cycle row is met at every corner with at least 1.0 % to spare. The
phase_spacing row is met at tt and missed by 1.02° at ss and 0.40° at ff. Every seed toggles at every corner,
seed 111 included, and no seed was run again. A seed took 35 s to 51 s of CPU at tt, 34 s to 48 s at ss and 36 s to 42 s at ff.

Remaining error
~~~~~~~~~~~~~~~

Three parts of the spacing error are known.

* The buffers' share. With the buffers' offsets alone the quad bench gave 1.87° at tt and 1.54° at ff (Buffer
  attempts), against about 1.5° that leaves the rest of the row to the ring. 16-unit inverters gave 1.16° over
  six seeds in the buffer bench at four times the input capacitance, and were not taken (attempt 6).
* The ring stages' share. It has not been run alone on this circuit. In the sensitivity run the main pairs
  lead, with 2.5° for +10 mV on one side of a stage. An offset at a ring pair shifts its crossing by its ratio
  to the ring swing, so a larger ring swing reduces that share about in proportion. It moves the ring's bands,
  Kvco and power, so the ring, loop and model benches must be rerun with it.
* The error without mismatch at ss. The circuit reads 0.952° at ss before any offset is drawn, against 0.218°
  at tt and 0.095° at ff, which takes a third of the row's 3°.

Sensitivity
-----------

Ring and buffer
~~~~~~~~~~~~~~~

The quadsens bench (benches/quadsens.tcl, a design-review bench with no row) runs the quad deck at the quad
bench's nominal point with a deterministic +10 mV of delvtrand on every transistor of one device group and no
offset elsewhere, one transient a group. A group is a set of instance-name patterns in a table in the script,
and the offsets are written into the copied cells. The bench prints the change of each spacing and duty cycle
from the nominal run and writes them to quadsens.txt. A stage-1 group stands for its role in every stage. The
main pair of stage 3 was run as well and moved the spacings by the same amount, rotated by two places.

The run below was made on the single-instance ring (Design attempts) with the resistor-loaded buffer, so each
ring group was five lines of one stage, one a band bit. Because the same offset on every unit of a line equals
that offset on the line, the ring rows are expected to hold for the ring stages in spice/ as well, but the
bench has not been rerun on them. The ck0 rows are those of the buffer in spice/, and the script's buffer
groups (ck0_input_pair, ck0_tail, ck0_first_inverter, ck0_keeper, ck0_second_inverter and ck0_driver) name
its devices.

.. list-table:: +10 mV on one group, ``signoff sim signoff/vane_quad.toml quadsens --corner tt_0p70v_25c``, single-instance ring and resistor-loaded buffer, band 18, vctrl 0.3901 V, schematic (677 s of CPU)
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

The table set the ring's unit instances. The main pairs, the main tails and the feed tails move a spacing by
1.1° to 2.6° for 10 mV, so every bit of them is written as unit instances. The feed pairs move it by 0.35° and
became unit instances with the tails they sit on, at no cost in fins. The run and top switches move it by
under 0.1° and stay one instance a bit. Under random mismatch a role's error scales with the spread of the
mean offset over its running instances. At band 18 a single-instance bit 4 gave that mean a sigma of 9 mV, and
18 running units give it 2.4 mV.

The reference mirrors feed every stage alike, so an offset common to all of them moves the spacings by under
0.06° and the frequency by 2.8 %. Their harm is the mismatch between the two devices of one mirror, which
collapses the swing (Seed 111 at ff_0p735v_m40c) and which unit instances average down.

The duty cycle of the ring's own outputs moves by 0.7 % for 10 mV on one side of a main pair. A larger swing
would reduce that in proportion, because the offset shifts the crossing by its ratio to the swing. In the
buffer the input pair dominates, with 2.7° and 1.6 % for 10 mV on one side, and the tail follows with 0.5° and
0.8 %. Its later stages move the edge by under 0.3° and 0.5 %.

With 10 mV sigma on each of the 8 instances of a side, the means of the two sides differ by 5 mV (one sigma),
so the input pair alone moves ck0's rising edge by about 1.4° and its duty cycle by about 0.8 % (one sigma).
A spacing takes the edges of two buffers, which gives about 1.9° rms from the buffers' input pairs alone. This
is an estimate from the table, not a run.

Settling
--------

The start of the measured period is set by the ring's settling after the enable. Runs of 3 ns of the quad deck
at the search's point, with the seeds' offsets on every cell, were measured cycle by cycle after the enable.
They were made on the ring with unit-instance stage devices and single-instance reference mirrors, with the
resistor-loaded buffer, and have not been repeated on the circuit in spice/::

   QUAD_SEEDS=101,102,111 QUAD_STOP_NS=3.0 signoff sim signoff/vane_quad.toml quad --corner tt_0p70v_25c

.. list-table:: Cycles after the enable at tt_0p70v_25c, unit-instance ring stages with the resistor-loaded buffer (runs of 3 ns, schematic, 596 s of CPU for the run)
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
1.6° under the settled value. The third cycle opened at 0.75 ns to 0.85 ns and came within 0.05° and 0.02 % of
the settled values, except in seed 111, where it was 0.21° under and 0.03 % over them. That seed settled more
slowly because its single-instance reference mirrors moved the tail current that the stages settle to. The
ring alone would allow a start of 0.75 ns, at which a seed like 111 reads about 3 % of its own error low. With
the self-biased buffer the start is 1.5 ns (Wake of the self-biased buffer).

To repeat the study, set QUAD_STOP_NS to a stop later than 1.503 ns. The bench then runs every seed to that
stop and keeps each wave (quad_seedN.txt in the run folder), which ``python3 -m measure.quad settle`` reads
cycle by cycle.

Running it
----------

The bench runs through signoff, one corner at a time::

   signoff sim signoff/vane_quad.toml quad --corner tt_0p70v_25c

Four variables change what it runs, and CI sets none of them.

.. list-table:: Variables of the quad bench
   :header-rows: 1

   * - variable
     - effect
   * - QUAD_SEEDS
     - A list of seeds in place of the fixed 20, so you can rerun the worst seed alone (QUAD_SEEDS=118).
   * - QUAD_CELLS
     - Limits the offsets to some of vq_bias, vq_ring and vq_cml2cmos, with the same draws, which gives one
       block's share of a seed.
   * - QUAD_STOP_NS
     - Runs every seed on to a later stop and keeps the waves, for a settling study.
   * - QUAD_UNITS
     - mean gives every m=N line the mean of its units' offsets, at about half the CPU, with the per-seed
       differences of Mean of a unit group. instances, the default, writes the units out.

The review benches run the same way. ``quadsens`` (or ``make quadsens``) takes QUADSENS_GROUPS, a list of
group names from its table, to run some groups alone.

``make quad200`` runs seeds 1 to 200 at each corner of QUAD200_CORNERS (tt_0p70v_25c and ff_0p735v_m40c by
default), in chunks of 25 seeds, with JOBS chunks at once (8 by default). It writes build/quad200.md with the
worst figures and seeds, the failed seeds and any chunk that left no table, and the histogram
doc/plots/quad200.png. Its run on the circuit in spice/ (commit ea5128a, 8 chunks at once) took 302 minutes of
user CPU in 38.6 minutes, and every seed toggled all four clocks at tt and ff. The worst spacing was 3.14° at tt
(seed 93) and 3.40° at ff (seed 120), one seed over 3° at each corner, and the worst duty 1.11 % and 1.12 %
(seed 123 at both). doc/datasheet.rst has the table.

Cost
----

Each seed is one transient of about 2.25 ns (the enable at 20 ps, 1.5 ns of settling, one period and 1.75
periods of tail) at a 2 ps maximum step. In the runs of Results a seed took 35 s to 51 s of CPU at tt (40 s on
average), 34 s to 48 s at ss and 36 s to 42 s at ff, every one at 2 ps, and a whole run about 15 minutes of CPU.
With the resistor-loaded buffer, whose runs lasted 1.5 ns, a seed of the final CI run took 51 s to 75 s of wall
time at tt on the loaded CI machine. The search adds two or three runs of the same length and a parked operating point at
25 °C for each band it visits. The run's cost follows the device count and the simulated time, because the step
stays at its 2 ps limit. On the unit-instance ring stages with the resistor-loaded buffer, KLU made a run slower
(46.8 s against 41.4 s for seed 102 to 1.0 ns). In the runs of Mean of a unit group, a seed's transient took
33 s at tt and 41 s at ff on average with the units written out, and 18 s and 21 s in the mean form (the
ngspice times of the bench log). doc/timing.rst gives the CPU of the bench in CI.

Design attempts
---------------

The circuit in spice/ was reached in the eight steps below, from the single-instance ring with the
resistor-loaded buffer. Attempts 1 to 3 and 6 were made on copies of the netlists, and the others in spice/. A change of the instance count gives a seed other draws, so compare attempts by their worst seed and
their spread, not seed by seed.

1. The ring written as unit instances on a copy. In every stage a bit of weight N is N parallel instances of
   the unit's main pair, feed pair and tails (8, 2, 8 and 2 fins). The run and top switches, lifts and park
   devices stay one instance a bit, since their offsets move a drop of 15 mV to 20 mV by a few percent.
2. Attempt 1 with the tail reference mirrors as unit instances (Nin, Npsink and Nprefdiode 8 × 1 fin,
   Nmainref 38 × 1 fin, Nmaindiode 4 × 8 fins and Nfeeddiode 4 × 2 fins), and in every buffer 12 input
   instances a side in place of 8 and the tail as 10 × 2 fins in place of 4 × 5 fins.
3. Attempt 2 with every pair instance of the ring split in two (the main pair as 2 × 4 fins and the feed pair
   as 2 × 1 fin a unit).
4. The ring's pairs and tails as unit instances in spice/ (m= of the bit-0 device), and the self-biased buffer
   in its first design (4-unit inverters, 4 fF, 200 kΩ). The two were designed at the same time, and each was
   first run with the other block as it was, with single-instance reference mirrors.
5. Both changes of attempt 4, the reference mirrors and amplifier devices as unit instances at their earlier
   totals, and the self-biased buffer's inverters and driver as 8 units of 1 fin with 8 fF and 100 kΩ. It gave
   the best quadrature so far, but it was taken out again, because with it the model bench and the loop bench
   failed rows in CI that the resistor-loaded buffer meets.
6. 16-unit buffer inverters with 16 fF and 50 kΩ, on a copy of the netlists. Not kept.
7. The ring and references of attempt 5 with the resistor-loaded buffer and the bias's iref_cml, as before
   attempt 4.
8. The circuit in spice/: attempt 5 again, with the netlists of the buffer and the bias unchanged. The two CI
   failures were in the benches (doc/failures.rst). The model and loop benches' input copy of the buffer now
   keeps the loads of the inverter outputs, and the loop's settle starts from levels that hold its .ic.

.. list-table:: Worst figures over 20 seeds, quad bench, offsets on every cell, schematic (phase_err_deg, duty_err_pct)
   :header-rows: 1

   * - circuit
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - single-instance ring, resistor-loaded buffer
     - 20.46°, 18.42 %
     - 18.93°, 15.69 %
     - fails (ck90 of seed 111 stops)
   * - attempt 2
     - 7.48°, 2.14 %
     - not run
     - 5.97°, 2.17 %
   * - attempt 4, unit-instance ring stages with the resistor-loaded buffer
     - 8.81°, 2.88 %
     - 6.65°, 3.69 %
     - 25.36°, 3.96 %
   * - attempt 4, single-instance ring with the 4-unit self-biased buffer
     - 5.38°, 1.30 %
     - 4.88°, 1.35 %
     - 6.29°, 1.30 %
   * - attempt 5, 8-unit self-biased buffer
     - 2.82°, 0.82 %
     - 4.02°, 0.98 %
     - 3.40°, 0.89 %
   * - attempt 7, resistor-loaded buffer on the ring of attempt 5 (CI run)
     - 11.86°, 3.91 %
     - 12.44°, 3.88 %
     - 9.24°, 3.45 %
   * - attempt 8, the circuit in spice/ (Results)
     - 2.82°, 0.82 %
     - 4.02°, 0.98 %
     - 3.40°, 0.89 %

Attempts 1 and 3 ran on three seeds only, and attempt 6 on the buffer bench (Buffer attempts).

Single-instance ring and resistor-loaded buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first circuit every device of a ring stage was one instance a band bit, with the width scaled by the
bit's weight. At band 18 each device of a stage was two instances, and the one of bit 4 carried a whole 10 mV
offset. The tail reference mirrors were single instances. The buffer was the resistor-loaded buffer that is in
spice/ now. The bench measured two periods from 0.75 ns after the enable, with two periods of tail. The table
is from the last CI run on that circuit.

.. list-table:: ``signoff sim signoff/vane_quad.toml quad --corner CORNER``, single-instance ring and resistor-loaded buffer, CI run, schematic, 20 seeds
   :header-rows: 1

   * - corner
     - band, vctrl
     - no mismatch
     - phase_err_deg
     - duty_err_pct
     - seed frequencies
   * - tt_0p70v_25c
     - 18, 0.3901 V
     - 0.021°, 0.125 %
     - 20.46 (seed 111)
     - 18.42 (seed 111)
     - 3.02 to 3.96 GHz
   * - ss_0p665v_125c
     - 24, 0.3516 V
     - 0.033°, 0.892 %
     - 18.93 (seed 111)
     - 15.69 (seed 111)
     - 3.07 to 4.02 GHz
   * - ff_0p735v_m40c
     - 14, 0.3598 V
     - 0.036°, 0.076 %
     - not measured (44.68 over 19 seeds, seed 102)
     - not measured (6.66 over 19 seeds, seed 102)
     - 2.99 to 3.95 GHz

Both rows were missed by a wide margin at tt and ss, and at ff the bench failed. Seed 111 was the worst at tt
and ss. Its ck0 ran at a duty cycle of 31.6 % at tt, and its spacings were 79.4°, 69.5°, 101.5° and 109.6°.
Only seed 117 met both limits at tt (2.96° and 0.53 %). At ff, ck90 of seed 111 stopped toggling 0.57 ns
after the enable and stayed low, so that seed had no spacing. Over the other 19 seeds the worst was seed 102,
with spacings of 45.3°, 84.6°, 103.9° and 126.2°.

Share of each block
~~~~~~~~~~~~~~~~~~~

The runs below used the quad deck of the single-instance ring and resistor-loaded buffer at the tt point (band 18,
vctrl 0.3901 V), with the offsets of the seed on the named cells only, which is what QUAD_CELLS selects. Two
periods were measured.

.. list-table:: Spacing and duty error of one seed with the offsets on one block, single-instance ring and resistor-loaded buffer, tt_0p70v_25c, schematic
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

The ring took most of the error, because its bit-4 devices carried whole offsets. With offsets on vq_bias
alone both seeds stayed within 0.1 % of the nominal frequency, so the seeds' frequency spread comes from the
ring. The buffers gave 4.8° alone, more than the 3° that the row allows.

Repetition on copies (attempts 1 to 3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt builds on the one before, and the figures are those of the copies. Attempt 1 is written with m=
in spice/ as part of attempt 4.

.. list-table:: Attempts on seeds 111, 101 and 102 at tt_0p70v_25c, schematic (phase error, duty error)
   :header-rows: 1

   * - circuit
     - band, vctrl
     - seed 111
     - seed 101
     - seed 102
     - CPU of the run
   * - single-instance ring, resistor-loaded buffer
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

The first row's seeds 111 and 101 are those of the CI run and the block shares. Seed 102 was run alone at
band 18 and vctrl 0.3901 V (110 s). Attempt 1 ran at the same point, which its nominal circuit shares. Attempts
2 and 3 ran the search, which moved to band 19 because the larger buffer pairs load the ring. Without mismatch
their spacing error is 0.054° and their duty error 0.39 % at that point.

In attempt 1, seed 111 gives 7.94° and 3.06 % with the offsets on the bias and ring only, and 1.90° and
1.57 % with the offsets on the buffers only (the seed's deck run by hand). Of the ring's 7.94°, its main pairs
alone give 3.66°, its tails 0.67° and every other ring device 0.33°. Of the buffers' share, the input pairs
give 1.67° and the tails 1.00 %. Attempt 2 took its buffer changes from these runs. It had the best worst seed
and the lower CPU, so it was run on all 20 seeds.

.. list-table:: Attempt 2 on the 20 seeds, schematic
   :header-rows: 1

   * - corner
     - band, vctrl
     - phase_err_deg
     - duty_err_pct
     - seeds within both limits
     - seed frequencies
     - CPU
   * - tt_0p70v_25c
     - 19, 0.3247 V
     - 7.48 (seed 106)
     - 2.14 (seed 116)
     - 9 of 20
     - 3.29 to 4.56 GHz
     - 1989 s
   * - ff_0p735v_m40c
     - 14, 0.3714 V
     - 5.97 (seed 106)
     - 2.17 (seed 102)
     - 9 of 20
     - 3.16 to 4.81 GHz
     - 2521 s

Seeds 101, 102 and 111 came from the three-seed run, and the other 17 from two runs that held the band and
vctrl at the point the search had found, so that the seeds ran on two cores. At tt the phase error is above 3°
in 11 seeds and the duty error above 2 % in seed 116 only. The rms spacing error over the seeds is 3.7°,
against about 1.15° that a worst of 20 under 3° needs. Most seeds run every clock's duty cycle above 50 %, and
the nominal duty error at band 19 is already 0.39 %. A seed runs up to 22 % away from 3.75 GHz, because vctrl
is not retuned for it. At ff the search found 0.024° and 0.36 % without mismatch, every seed toggles, the phase
error is above 3° in 11 seeds and the duty error above 2 % in seeds 102 and 113, and the rms spacing error is
3.6°. Attempts 1 and 3 were not run at ff_0p735v_m40c, and no attempt was run at ss_0p665v_125c.

Attempt 1, and the split that attempt 3 adds, keep every device's total fins, so the nominal circuit, its power
and its band table do not move. Their cost is layout area for the repeated instances (about 31 instances for
each pair or tail device of a stage where there were 5) and simulation time. Attempt 2 adds 4 input fins a side
to each buffer, 64 fins in all, which loads each ring node with 8 more fins and costs one band at tt (19 in
place of 18, so about 6 % more stage current). The bands at ss_0p665v_125c and the band overlap were not run
for attempts 2 and 3. A seed cost about 63 s of CPU in attempt 1, 78 s in attempt 2 and 98 s in attempt 3 at
tt, against 45 s for the single-instance ring. The 20 seeds of attempt 2 took 33 minutes of CPU at tt and 42
minutes at ff (about 105 s a run), over the 40 minutes that one bench run may take.

With a 10 mV offset on every instance, an error falls only as the square root of the instance count. The rms
spacing error of attempt 2 (3.7° at tt) would have to fall to about 1.15°, which takes about ten times the
instances of the edge path, and about ten times the bench's CPU, by repetition alone.

Unit-instance ring stages (attempt 4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring's main and feed pairs and tails were written in spice/ as unit instances, with the resistor-loaded buffer
and single-instance reference mirrors. The bench then measured one period from 0.75 ns after the enable and
stopped 1.75 periods later, 1.50 ns into the run. The second table sets ``QUAD_CELLS=vq_ring``, so only the
ring's own offsets are drawn, which is its share of each seed.

.. list-table:: ``signoff sim signoff/vane_quad.toml quad --corner CORNER``, unit-instance ring stages with the resistor-loaded buffer, schematic, 20 seeds, offsets on every cell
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

.. list-table:: Offsets on vq_ring alone (``QUAD_CELLS=vq_ring``), unit-instance ring stages with the resistor-loaded buffer, schematic, 20 seeds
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

The ring alone gave 1.54° and 0.91 % in seed 101 at tt, against 6.31° and 2.58 % on the single-instance
ring, and seed 111 gave 8.37° and 3.41 % against 35.94° and 15.14 %. Seed 111 was still the worst at tt and
ss, because its single-instance reference mirrors (Nin +8.4 mV against Npsink −17.3 mV, and Nprefdiode
+8.7 mV against Nmainref −17.3 mV) cut the ring's tail current and swing. Its tt deck run by hand with the
offsets of the seven reference devices (Nin, Npsink, Nprefdiode, Nmainref, Nmaindiode, Nfeeddiode and
Nrundiode) set to zero gave 4.26° and 1.32 % at 3.665 GHz (52 s of CPU).

Without seed 111, the ring's stages alone gave up to 3.4° at tt, 3.2° at ss and 5.1° at ff, with 3, 1 and 6
seeds over 3°. The ff point is band 14, where a stage runs on 14 units in place of 18, so each role averages
fewer offsets. At ss the circuit's duty error without mismatch was already 0.90 %.

The frequency spread of the seeds did not shrink, because the reference mirrors set every tail at once. With
offsets on the ring alone, seeds 101 and 111 ran at 3.51 GHz and 3.60 GHz at tt, and seeds 114 and 107 at
3.03 GHz and 3.12 GHz. The tail of 1.75 periods was sized for that spread.

With every cell's offsets the buffers added to the ring's error. At tt seed 108 went from 2.84° and 1.19 % with
the ring alone to 7.65° and 2.88 % with all cells, and 15 of the 20 seeds missed the spacing limit and 10 the
duty limit, against 4 and 1 with the ring alone. At ff every seed toggled, seed 111 included, but that seed gave
2.01° and 1.80 % with the ring's offsets alone and 25.36° and 3.96 % with every cell's. The next worst seeds at
ff were 102 (10.11°) and 120 (8.68°).

On a machine of 8 cores shared with other runs, a seed took 40 s to 69 s of wall time at tt (56 s on
average), 38 s to 62 s at ss and 53 s to 83 s at ff, where the first search run stopped at 2 ps and the bench
went on at 1.5 ps. The search took 135 s to 205 s
in two runs. The copies of one seed held 1,664 transistors, of which the ring had 975. Seed 102 run by hand to
1.0 ns took 41.4 s and to 0.3 ns 15.3 s, about 37 s of CPU a simulated nanosecond at tt.

Self-biased buffer (attempts 4 to 6)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The self-biased buffer replaced the resistor-loaded buffer in spice/ from attempt 4 to attempt 5, and again
at attempt 8. Each buffer
coupled its ring tap through a capacitor (Ccp, Ccn) into an inverter with feedback through a resistor from its
output to its input (Rfp, Rfn). An inverter's threshold offset then moved its bias and not its switching point
against the ring waveform. Because the inverter swings rail to rail, though, its feedback held the mean of its
output, and with it its duty cycle, near its switching point over vdd. Part of each offset was therefore left,
and it moved one edge of the clock. A cross-coupled pair tied the two inverter outputs (bp, bn), so they
switched together at the differential crossing, and a second inverter of 3:2 NMOS over PMOS centred the duty
cycle. With en low a transmission gate a side (Nparkpn and Nparkpp, Nparknn and Nparknp) passed the parked
ring's rails to the inverter inputs. The buffer's ports were vdd, vss, en, inp, inn and out, so it took no
bias current and iref_cml left vq_bias. Its netlist, the buffer bench (benches/buffer.tcl) and the block note
are those of spice/ again since attempt 8.

.. list-table:: Matched devices of the self-biased buffer at attempt 5
   :header-rows: 1

   * - devices
     - written as
   * - self-biased inverters Ninvpn, Ninvpp, Ninvnn, Ninvnp
     - 8 × 1 fin each
   * - cross-coupled pair Nxpn, Nxpp, Nxnn, Nxnp
     - 2 × 1 fin each
   * - second inverter Nmidn and Nmidp on bn, its copy Nsparen and Nsparep on bp
     - 3 × 1 fin NMOS over 2 × 1 fin PMOS
   * - driver Noutn, Noutp
     - 8 × 1 fin each

The coupling capacitors were 8 fF and the feedback resistors 100 kΩ, and a buffer held 72 transistors.

Its first design was built at the same time as the unit-instance ring stages, and was first run on the
single-instance ring. Those quad runs measured two periods from 1.5 ns after the enable, with two periods of
tail.

.. list-table:: ``signoff sim signoff/vane_quad.toml quad --corner CORNER``, single-instance ring with the 4-unit self-biased buffer, schematic, 20 seeds, offsets on every cell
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

The duty-cycle row was met at every corner with this buffer and the spacing row missed. Every seed was
measured at ff, and seed 111 kept ck90 running there. At ff seed 120 was run a second time with a longer tail,
because ck270 had not fallen before the end of the first run. With the buffers' share taken as independent of
the ring's, about 4° of the 5.38° at tt came from the ring and its references.

Buffer attempts
~~~~~~~~~~~~~~~

A threshold offset moves a buffer edge by an amount that does not depend on the device's size, so only more
unit instances lower the buffer's share. The aim for the self-biased buffer was about 1.5° worst over the 20
seeds at every corner for the buffers alone, half of the row's 3°. Three sizes were run on the buffer bench
(benches/buffer.tcl at commit dff9031), which put offsets on the buffers only with the ring nominal, and whose
seeds drew as the quad bench does with QUAD_CELLS=vq_cml2cmos.

* The first design (attempt 4): 4 × 1 fin in each inverter device, a 1-fin cross-coupled pair, the driver as
  2 × 4 fins, 4 fF and 200 kΩ.
* The 8-unit design (attempt 5): 8 × 1 fin in each inverter device, the cross-coupled pair 2 × 1 fin, the
  driver as 8 × 1 fin (the same 8 fins), 8 fF and 100 kΩ. The coupling ratio and the RC stayed those of the
  first design.
* Attempt 6: 16 × 1 fin in each inverter device, the cross-coupled pair 4 × 1 fin, the second inverter and its
  copy 6 × 1 fin over 4 × 1 fin, the driver as 8 × 1 fin, 16 fF and 50 kΩ. It ran from a copy of the netlists.
  Its run was stopped after seed 106 to free a core for the quad runs of the 8-unit design, so its seed figures
  cover seeds 101 to 106 only and its power is the nominal run's buffer_current.

.. list-table:: ``signoff sim signoff/vane_quad.toml buffer --corner tt_0p70v_25c``, self-biased buffer on the single-instance ring, schematic, 20 seeds, offsets on the buffers only
   :header-rows: 1

   * - figure
     - first design
     - 8-unit design
     - attempt 6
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

The 8-unit design lowered the rms by a factor of 1.6, a little more than the sensitivity table gives for twice
the units, but the worst seed stayed at 1.92°. In both of the full runs the worst of the 80 spacings was 2.5 to
2.9 times the rms. Over its six seeds attempt 6 came nearest to the aim, at four times the first design's
input capacitance on every ring node (3.1 fF an input) and 2.6 times its power. It was not kept, because a ring
node carrying two inputs of 3.1 fF is a load that the ring's bands and jitter were not designed for, and the
ring, loop and model benches were not rerun with it. The delay fell in both larger designs, since the larger
first inverters drove the same second inverter.

The quad bench itself, with QUAD_CELLS=vq_cml2cmos, draws the same offsets. These runs on the self-biased buffer
measured two periods.

.. list-table:: ``QUAD_CELLS=vq_cml2cmos signoff sim signoff/vane_quad.toml quad --corner CORNER``, self-biased buffer on the single-instance ring, schematic, 20 seeds
   :header-rows: 1

   * - buffer
     - corner
     - phase_err_deg
     - duty_err_pct
     - seeds within both limits
     - rms over seeds and phases
     - CPU
   * - 8-unit design
     - tt_0p70v_25c
     - 1.87 (seed 112)
     - 0.84 (seed 112)
     - 20
     - 0.75°, 0.36 %
     - 1195 s
   * - 8-unit design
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

The 8-unit design missed the aim of 1.5° at both corners run, by 0.37° at tt and 0.04° at ff, and kept the
duty error at 0.84 % at most. They were not run at ss_0p665v_125c with the buffers' offsets alone.

Sensitivity of the self-biased buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffersens bench (``signoff sim signoff/vane_quad.toml buffersens --corner tt_0p70v_25c``,
benches/buffer.tcl with the argument ``sensitivity`` at commit dff9031) ran the ring and buffers without
mismatch at the point of 3.75 GHz and then once for each device group of the ck0 buffer with +10 mV on every
unit of that group, all other offsets at zero. The table gives the change of ck0's two spacings (ck270 to ck0
changes by the opposite amount) and of ck0's duty cycle. The other clocks moved by at most 0.007° and 0.004 %. A
random offset of 10 mV sigma on each of N units moves a figure by the table's value over √N (one sigma).

The run was made with the buffer's first design (4-unit inverters, a 1-unit cross-coupled pair, the driver as
2 × 4 fins, 4 fF and 200 kΩ) on the single-instance ring, and it was not rerun with the 8-unit design. The
units column gives the first design's counts.

.. list-table:: +10 mV on every unit of one group of the ck0 buffer, buffersens, first design of the self-biased buffer, tt_0p70v_25c, band 18, vctrl 0.3632 V, schematic (642 s of CPU)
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
down and the n-side PMOS pulling bn up. Those two groups move ck0's edge, while their partners move only the
falling edge and so the duty cycle. The driver PMOS, which makes out's rising edge, comes third. Summed over
the groups, the edge of one buffer moves by 0.83° (one sigma), and a spacing, which takes two buffers, by
1.18°, close to the 1.21° rms of the first design's seeds in the buffer bench. By this table, 8 units of 1 fin
in the first inverters and in the driver would bring the buffer's share to about 0.9° rms. The 8-unit design
gave 0.76° (Buffer attempts).

Wake of the self-biased buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The self-biased buffer set a later start of the measured period than the ring does. With en low each coupling
capacitor held no charge. When the ring started, its nodes moved to their running mean (about 0.51 V at tt)
while the inverters settled at about 0.34 V, and the feedback resistors took up that step of about 0.17 V. The
buffer bench ran the nominal circuit for 3.5 ns at tt and read it cycle by cycle.

.. list-table:: Wake of the nominal circuit with the self-biased buffer, ``signoff sim signoff/vane_quad.toml buffer --corner tt_0p70v_25c`` (commit dff9031), schematic
   :header-rows: 1

   * - buffer
     - spacing error
     - duty error
     - settle_ns
   * - 8-unit design (8-unit inverters, 8 fF, 100 kΩ)
     - 0.25° in the cycle that opens 1.56 ns after the enable
     - 0.36 % at 1.56 ns, creeping to 0.45 % by 2.9 ns
     - 2.09 ns
   * - first design (4-unit inverters, 4 fF, 200 kΩ)
     - 0.56° in the cycle at 1.29 ns, 0.17° in the one at 1.56 ns
     - 0.26 % at 1.5 ns, creeping to 0.41 % by 2.9 ns
     - 2.36 ns
   * - 16-unit inverters, 16 fF, 50 kΩ (attempt 6)
     - 0.23° in the cycle at 1.56 ns
     - not recorded
     - 2.10 ns

settle_ns counts from the first cycle that stays within 0.05° and 0.05 % of the last one, so the slow creep of
the duty cycle set it. With this buffer the quad bench measured from 1.5 ns, where the spacing had settled, and
its duty figure could read about 0.1 % from the value reached at 2.9 ns.

Self-biased buffer with unit-instance references (attempt 5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 5 joined the unit-instance ring stages with the 8-unit self-biased buffer, and wrote the reference
mirrors and amplifier devices as unit instances at their earlier totals, without degeneration. Its ring and
references are those of spice/ now. The bench measured one period from 1.5 ns after the enable. The three runs
were made outside CI on a clean clone of the revision that carried this circuit, at the same time and beside
other work. CPU is user plus system time of the whole run.

.. list-table:: ``signoff sim signoff/vane_quad.toml quad --corner CORNER -j 1``, attempt 5 (8-unit self-biased buffer), 20 seeds, offsets on every cell, schematic, runs outside CI
   :header-rows: 1

   * - corner
     - band, vctrl
     - no mismatch
     - phase_err_deg
     - duty_err_pct
     - seeds within both limits
     - rms of each seed's worst spacing error
     - seed frequencies
     - CPU
   * - tt_0p70v_25c
     - 18, 0.3552 V
     - 0.218°, 0.358 %
     - 2.820 (seed 120), met
     - 0.820 (seed 118), met
     - 20
     - 1.55°
     - 3.56 to 4.25 GHz
     - 1806 s
   * - ss_0p665v_125c
     - 24, 0.3218 V
     - 0.952°, 0.442 %
     - 4.025 (seed 118), missed
     - 0.984 (seed 118), met
     - 18
     - 1.92°
     - 3.61 to 4.12 GHz
     - 1769 s
   * - ff_0p735v_m40c
     - 14, 0.3255 V
     - 0.095°, 0.374 %
     - 3.395 (seed 120), missed
     - 0.891 (seed 103), met
     - 19
     - 1.57°
     - 3.54 to 4.32 GHz
     - 1898 s

The duty_cycle row was met at every corner, with at least 1.0 % to spare, and the phase_spacing row was met at
tt and missed by 1.03° at ss and 0.40° at ff. Every seed toggled at every corner, seed 111 included. It is the
best quadrature of any attempt so far. Three parts of its spacing error were known. The buffers' own share was
1.87° at tt and 1.54° at ff with the buffers' offsets alone (Buffer attempts). The ring stages' share was not
run alone, but in the sensitivity run the main pairs lead (Sensitivity). The error without mismatch at ss
(0.952° against 0.218° at tt and 0.095° at ff) took a third of the row's 3°.

The buffer was taken out after attempt 5. A CI run on this circuit (commit 1794463, clean clone) failed rows of
two other benches that had been met on the resistor-loaded buffer.

* The model bench at tt read band 9 of its window walk off the band table. Band 9 read 1.8797 GHz at 0.275 V,
  about 2.8 % above the run on the resistor-loaded buffer, and 1.7159 GHz at 0.2 V. bw_min then read
  5.547 MHz against its 10 MHz, bw_max 30.69 MHz against 20 MHz and kicp_spread 5.353 against 1.25.
* The loop bench at ff stopped in run settle with "Transient op failed, timestep too small", after its
  fallbacks to nodesets and to the levels solved at 25 °C. The hold at ff in that run also started at +200 ps
  for a step of 150 ps.

Neither failure was traced at first. The resistor-loaded buffer and the bias's iref_cml went back into spice/
and every deck (attempt 7), and the buffer and buffersens benches were removed with the self-biased buffer. Both
failures were then traced to the benches, not the buffer (doc/failures.rst), and attempt 8 brought the buffer,
its benches and the bias without iref_cml back. Before attempt 5, the references were run as the scaled references, a version of vq_ring
that was not kept (doc/blocks/vq_ring.rst), on seed 111 at ff only (next section).

Seed 111 at ff_0p735v_m40c
~~~~~~~~~~~~~~~~~~~~~~~~~~

On the single-instance ring with the resistor-loaded buffer, the ring kept oscillating in its quadrature mode under
seed 111 at ff, and it was the ck90 buffer that stopped. The ring's tail current fell to about a third, so its
swing collapsed, and the ck90 buffer's own offsets then held its first inverters and keeper latched. The runs
below used seed 111 alone at band 14 and vctrl 0.3598 V, the ff point of the search, with the offsets on the
named cells only. The bench made the rows for the buffers, the ring and all three, and the result without
mismatch. The other rows and every node level come from the seed's deck run by hand with the other offsets set
to zero and the ring nodes and the ck90 buffer's inner nodes saved, over the measured window from 1 ns.

.. list-table:: Seed 111 at ff_0p735v_m40c, single-instance ring and resistor-loaded buffer, band 14, vctrl 0.3598 V, schematic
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

The tail reference was two single-instance mirrors in series, Nin to Npsink and Nprefdiode to Nmainref. In
seed 111 each mirror's pair differs by about 26 mV (Nin +8.4 mV against Npsink −17.3 mV, and Nprefdiode
+8.7 mV against Nmainref −17.3 mV). Either mirror alone lowered the ring swing to 0.154 V or 0.180 V, and both
with the rest of the reference took it to 0.079 V. The ring nodes then sat at 0.63 V to 0.70 V. The ck90
buffer had 0.12 V of differential swing on diffn and diffp, and its own pair offsets put 17 mV between their
mean levels. diffn stayed between 0.367 V and 0.483 V, which is not low enough to flip latchp against the
keeper, so latchp stayed below 0.06 V and ck90 stayed low. The ring alone and the buffers alone both toggled,
so the margin was lost only where the collapsed swing and the buffer's offset met.

To avoid the collapse, the reference mirrors must average their offsets like the stage devices. With the
mirrors written as unit instances in attempt 2, all 20 seeds toggled at ff. Their offsets are other draws than
those above, so that run shows the spread over seeds, not seed 111 repaired. On the unit-instance ring stages
with single-instance mirrors (attempt 4), seed 111 toggled at ff but gave 25.36° with every cell's offsets.

Seed 111 at ff was then run on the scaled references. They wrote every matched device of the references and
control amplifier as unit instances (Nin, Npsink and Nprefdiode as 8 × 1 fin, Nmainref as 80 × 1 fin, the
reference diodes as 8 units of the tail they copy), and the PMOS mirror had 90 mV of source degeneration. The
stage devices were still one instance a band bit, and the buffer was the resistor-loaded one. The runs below are the
bench with QUAD_SEEDS=111 at ff_0p735v_m40c. The search found band 14 at 0.3600 V, with 0.016° and 0.080 %
without mismatch. The node swing comes from the seed's deck run by hand with o1 and o3 saved, over the window
from 1 ns.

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
mismatch, where the single instances gave 0.068 V), and its frequency moved by 0.8 % where it had moved by 9 %.
The spacing and duty errors that were left came from the stage devices and the buffers. The unit instances
draw other offsets than the single instances, so the figures are not those of seed 111 repaired device by
device. The circuit in spice/ keeps the reference mirrors as unit instances at the earlier totals (Nin, Npsink
and Nprefdiode as 8 × 1 fin, Nmainref as 38 × 1 fin, the reference diodes as 4 units), and on it seed 111
toggles at every corner.
