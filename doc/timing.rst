Simulation time
===============

The figures below come from the final CI run of this revision: ``.ci/run`` on a clean clone with an empty HOME, on
the 8-core machine that the project is built on, with nothing else running. ``signoff run`` ran up to eight bench
runs at once, and the fault reruns after them. Each figure is the sum of the single-thread runs (ngspice, and the
logic bench's Icarus, Yosys and OpenSTA steps) that the bench logged, as ``python3 -m measure.runtime
build/signoff`` prints it at the end of CI. The flow bench logs the user and system CPU of all its steps as one
run. The Python steps between runs are not in these sums.

.. list-table:: Run time of every bench run of the final CI run (minutes)
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
     - total
   * - ring (both temperature ends: −40 / 125 °C)
     - 4.3 / 4.1
     - 4.6 / 6.3
     - 5.0 / 4.8
     - 29.1
   * - model
     - 21.6
     - 19.6
     - 15.1
     - 56.3
   * - loopgain, and under fault_circuit_model
     - 3.0 and 2.5
     - 2.9 and 2.5
     - 3.1 and 3.1
     - 17.1
   * - loop (ten-cycle transistor_hold, settle from vref)
     - 39.1
     - 33.3
     - 40.2
     - 112.6
   * - quad (20 seeds)
     - 16.2
     - 15.2
     - 20.6 (seed 111 loses ck90, the bench fails)
     - 52.0
   * - spur
     -
     - 5.2
     -
     - 5.2
   * - standby (20 seeds)
     - 1.2
     - 1.5
     - 1.4
     - 4.1
   * - divspeed (ten cases in one transient)
     - 3.4
     - 3.6
     - 3.4
     - 10.4
   * - biasmc (20 seeds, operating points), and under fault_circuit_row
     - 0.2 and 0.1
     - 0.2 and 0.1
     - 0.2 and 0.1
     - 0.9
   * - logic, and logic under fault_logic
     - 1.0 and 0.9
     -
     -
     - 1.9
   * - flow (CPU of every step), and flow under fault_layout
     - 11.8 and 12.1
     -
     -
     - 23.9

The bench runs add up to 313.6 minutes. The whole job, with the Python installation, ``make test`` (lint,
synthesis and pytest) and the sign-off, took 318.5 minutes of user CPU and 2.1 minutes of system CPU, 320.6 in all,
and 4,607 s (77 minutes) of wall time on 8 cores. That is over the 240 core-minutes that the job must stay within,
and the loop bench at ff took 40.2 minutes, just over the 40 that a bench run may take, so both stand in
signoff/pending (r3_6_ci_time).

Three changes cut CPU. fault_circuit_model now reruns the loopgain bench (8.1 minutes) instead of the model bench
(42.8), the model bench's drift walks run at 2 ps and settle to 0.2 % (about 3.7 minutes over three runs, section
below), and the transistor runs of the loop bench take a relative tolerance of 1e-2. They were outweighed by the
runs added: the loop bench's ten-cycle hold (about 46 simulated ns against 18) and its settle from vref, now at a 3
ps step at tt and ff where 4 ps stops with the new detector, the detector-pump gain walk in the model, loop and
loopgain benches (about 1.5 minutes a run), and the loopgain bench itself. The machine was also slower than in the
CI run before this revision: the quad bench, whose circuits and deck did not change, took 52.0 minutes against 37.7,
and the ring bench 29.1 against 22.7. Scaled by that ratio (about 1.35), the job would have taken about 236
minutes on the earlier machine state. On a machine with 2 cores it would take about 160 minutes at this run's
speed, over CI's 120-minute limit.

The CI run of the revision with the unit-instance ring and the quieter feed path (``.ci/run`` on a clean clone of commit
5a9e861) was still running when these notes were written, so its totals are not
here. The bench runs it had logged by then, in CPU-minutes (``python3 -m measure.runtime build/signoff``): ring 25.3
(six runs), model 50.0 (tt 19.9, ss 17.1, ff 13.0), loopgain 11.7, loop 63.3 at tt and ss (34.3 and 29.0) and
40.6 at ff (its settle stopped at 4 ps and ran again at 3 ps), quad 73.2 (tt 23.2, ss 20.5, ff 29.5), spur 4.3, standby 8.6, divspeed 11.6,
biasmc 0.6, logic 0.7 and flow 14.1, about 304 before the fault reruns. The loop bench at ff is over the 40
minutes that one bench run may take. The
quad bench's ring copies hold 1,116 transistors where they held 352, which takes a seed from about 45 s to about
65 s at tt. The job stays over the 240 core-minutes (pending r3_6_ci_time).

CI run with the self-biased buffer
----------------------------------

``.ci/run`` on a clean clone of commit 90f320e with an empty HOME, on the 8-core machine with nothing else running,
ended its spec phase OPEN (26 of 27 rows, phase_spacing on the pending list) in 2,338 s. The bench runs of its spec
phase, as ``python3 -m measure.runtime build/signoff`` prints them for the run of commit 1221c17 that preceded it on
the same circuits (minutes): ring 7.4 over six runs, model 38.1 (tt 16.8, ss 13.7, ff 7.6), loop 43.1 (tt 13.3, ss
14.2, ff 15.6 up to its failed buffer_power), quad 45.9 (tt 15.6, ss 14.5, ff 15.8), loopgain 4.6, divspeed 4.9,
flow 6.0, and the fault reruns 10.5. That run took 168.2 minutes of user CPU and 1.4 of system CPU in 1,879 s of
wall time. The machine ran these benches at about half the CPU that the previous CI run logged for the same decks
(the quad bench at tt 15.6 against 23.2 minutes), so most of the fall from 337.7 minutes is the machine's state,
not the cuts above. The run of commit 90f320e, whole, took 199.5 minutes of user CPU and 1.6 of system CPU, within the 240
core-minutes of the job, and its loop bench at ff ran through (lock error 1.694 ps, step_mismatch_pct 2.88).

CI run after make quad200 and make wire2x
-----------------------------------------

``.ci/run`` on a clean clone of commit f691d43 (the circuits and benches of commit 90f320e, with the fold bench's
deck and the docs changed) with an empty HOME ended OPEN, 26 of 27 rows and 4 of 4 faults, with every figure as in
the run of commit 90f320e. It took 217.4 minutes of user CPU and 1.6 of system CPU in 3,206 s of wall time. Other
runs shared the machine (three flow bench runs and the logic and behavioural benches), and the model bench at tt
took 24.4 minutes against 16.8 with the same deck, so the rise from 199.5 minutes is mostly the machine's.

CI run with the SystemRDL register block and the behavioural view
-----------------------------------------------------------------

``.ci/run`` on a clean clone of commit 2f34885 with an empty HOME ended OPEN, 26 of 27 rows and 4 of 4 faults,
in 3,001 s of wall time, with 180.6 minutes of user CPU and 1.4 of system CPU. Its make test ran 723 tests,
among them the behavioural view's bench and the register map's generated-file and Icarus comparison tests (1.2
minutes of wall time for the whole suite). Every analog figure is that of the run of commit f691d43. The flow's
setup slack rose to 0.423 ns and its hold slack fell to 0.015 ns with the generated register block, and the power
row to 2.045 mW with its larger logic estimate. Its bench runs, as ``python3 -m measure.runtime`` prints them
(minutes): ring 12.2 over six runs, model 58.0, loop 70.6, quad 65.2, loopgain 5.2, divspeed 5.8, flow 5.5, spur
2.6, standby 3.6, logic 0.5, biasmc 0.3, and the fault reruns 9.8. These sum to more than the job's CPU because they are wall times of
runs that shared the machine, which also ran the pump, quadnom and ringsweep benches for the datasheet during the
job.

CI run with the fold that holds Icp over temperature
----------------------------------------------------

``.ci/run`` on a clean clone of commit 3c81257 with an empty HOME, with nothing else running, ended OPEN, 26 of 27
rows and 4 of 4 faults, in 2,653 s of wall time, with 202.8 minutes of user CPU and 1.7 of system CPU. Its make
test ran 727 tests. Its bench runs, as ``python3 -m measure.runtime`` prints them (minutes): ring 9.1 over six
runs, model 45.7 (tt 19.5, ss 16.8, ff 9.4), loop 56.5 (tt 15.6, ss 16.7, ff 24.2), quad 52.8, loopgain 4.8,
divspeed 5.4, flow 6.1, spur 2.5, standby 4.3, logic 0.4, biasmc 0.3, and the fault reruns 12.4, 200.3 in all. The
loop bench at tt and ff solved its hold a second time with the analog core's levels as nodesets (about 10 s of
CPU each). The CI run of commit db6c277 before it, with the same fold and the earlier loop bench, stopped its
loop bench at tt and ff when the hold found no operating point, and took 174.9 minutes of user CPU and 1.7 of
system CPU in 1,809 s.

Runs outside CI
---------------

``make quad200`` on the circuit in spice/ (commit ea5128a, 16 chunks of 25 seeds, 8 at once, nothing else
running) took 302.0 minutes of user CPU and 0.5 of system CPU in 2,317 s of wall time. Each chunk ran 18.3 to
19.4 minutes, about 46 s a seed at tt and at ff, so one chunk stays within the 40 CPU-minutes of a bench run
while the whole target stays out of CI.

``make wire2x`` on the same commit (``make -j4 wire2x``, two threads a bench, nothing else running at first)
took 165.5 minutes of user CPU and 0.4 of system CPU in 2,191 s of wall time. Its bench runs, as
``python3 -m measure.runtime`` prints them (minutes): ring 7.9, model 42.2, loop 52.7, loopgain 4.5, standby 3.7,
divspeed 5.0, biasmc 0.2, logic 0.3, quad 45.8 and spur 1.9. The loop bench ran 22 % longer than in the CI run,
partly because other runs shared the machine for its last 20 minutes.

At commit ecf6751, ``make -k -j5 crossings`` took 60.5 minutes of user CPU and 0.3 of system CPU in 746 s of
wall time, with one pump run that stopped and was rerun after its fix (4.7 CPU-minutes, doc/crossings.rst).
``make spur-corners`` took 5.0 CPU-minutes up to the run at ff that stopped, and that run after its fix 2.8.
``make wire2x-flow`` took 5.3 minutes of user CPU and 0.5 of system CPU.

``make -j4 wire2x`` at commit 3c81257, after its CI run and beside the pump and spur runs below for its last 10
minutes, took 183.3 minutes of user CPU and 0.5 of system CPU in 2,523 s of wall time. At the same commit the
pump bench took 207, 201 and 303 s of CPU at tt, ss and ff, and the spur bench 142 and 133 s at tt and ff.

At commit 0d3e1b6, ``make -j8`` on the twelve model runs of ``make model-crossings`` and the eight fold and pump
runs of ``make crossings`` took 119 CPU-minutes for the model runs (6.8 to 13.2 a run, doc/crossings.rst) and
13.3 for the fold and pump runs, about 25 minutes of wall time on 8 cores. The same twelve model runs on the fold
of commit 4225ca5 took 117 CPU-minutes.

At commit 2f34885, beside the CI run of that commit, the pump bench took 192, 195 and 265 s of CPU at tt, ss and
ff, quadnom at tt 166 s, ``make ringsweep-corners`` 266, 251 and 639 s, and the ringsweep bench at both
temperature ends of each corner 279 to 632 s a run, 2,097 s for the six (doc/blocks/vq_ring.rst).

The figures below come from before the self-biased buffer. When the ring's pairs and tails became unit instances, they took a seed's
copies from about 1,040 to 1,664 transistors, and a run measures one period from 0.75 ns and stops 1.75 periods
later (1.50 ns against 1.84 ns). Runs of ``signoff sim signoff/vane_quad.toml quad --corner CORNER`` outside CI,
on the shared machine, took the user CPU below. The quadsens bench took 676 s at tt, and the standby bench,
whose ring copies now hold the unit instances too, 147 s at tt against 1.2 minutes in the CI run. A seed of the quad
bench then cost about 56 s of CPU at tt and 68 s at ff with offsets on the ring alone.

.. list-table:: CPU of the quad bench with the unit-instance ring (minutes, user time)
   :header-rows: 1

   * - offsets on
     - tt
     - ss
     - ff
   * - every cell
     - 20.8
     - 19.7
     - 26.2
   * - vq_ring alone (QUAD_CELLS=vq_ring)
     - 21.2
     - 18.9
     - 26.1

The quad and standby benches can give every m=N line of the ring the mean of its units' offsets in place of
writing the units out (QUAD_UNITS=mean and STANDBY_UNITS=mean). This is not the same check, since a seed's
spacing error moved by up to 0.49° (doc/quad.rst, Mean of a unit group), so CI keeps the units written out.
The runs below were made with ``signoff sim signoff/vane_quad.toml BENCH --corner CORNER -j 1``, two at a time
on the shared machine, the quad runs at commit 50e88fc and the standby runs at commit 9896334, all on the
schematic. They took less CPU than the runs of the table above, so compare the two forms within a row.

.. list-table:: CPU of the two forms of a unit group (seconds, user time of the ``signoff sim`` run)
   :header-rows: 1

   * - bench and corner
     - units written out
     - mean form
   * - quad, tt_0p70v_25c
     - 762
     - 399
   * - quad, ff_0p735v_m40c
     - 945
     - 468
   * - standby, ff_0p735v_m40c
     - 81
     - 44

Both standby runs met standby_parked with no output unparked and 73.5 mV of margin, and every seed's line in
the two logs was the same, apart from one buffer current that differed by 0.1 µA.

``make ringsweep-corners`` runs the ringsweep bench at tt, ss and ff for the datasheet's tuning plot. Its runs
took 968, 1632 and 1357 s of CPU (user and system of each ``signoff sim`` run, 66 minutes in all), two at a time
on a shared machine.

``make -j3 crossings`` runs each block's shortest bench at four crossings of the corners, 36 bench runs that took
144.0 CPU-minutes on this machine, and the reruns of two benches repaired at their crossings took 20.0 more
(doc/crossings.rst gives each run's CPU). ``make wire2x-flow`` runs the flow bench once (10.1 CPU-minutes) and
times its routed block twice more (0.4 CPU-minute).

.. list-table:: Costly single runs in the CI run of the revision before this one (seconds of one thread, sign-off phase; fault phase in parentheses)
   :header-rows: 1

   * - run
     - tt
     - ss
     - ff
   * - model, ring window walk
     - 237 (266)
     - 378 (467)
     - 243 (257)
   * - model, drift walks at the other temperature ends
     - 117 and 117 (151 and 173)
     - 213 (240)
     - 126 (157)
   * - model, impulse-sensitivity kick run
     - 160 (173)
     -
     -
   * - loop, run transistor_hold (three cycles on transistors)
     - 417
     - 400
     - 668 (from run hold_levels)
   * - loop, run settle (240 ns)
     - 298
     - 313
     - 354
   * - loop, band walk
     - 93
     - 84
     - 144

The 2 ps step cap is a trap of the kit (at 3 and 5 ps, trap or gear, runs stop with "timestep too small" on static
nodes), and the model bench's corner walks with band steps that flip several bits keep 1.5 ps (see Model bench
walks below), so the time is won by simulating fewer nanoseconds. The benches' ``minutes`` in signoff/vane_quad.toml are wall-time limits with room for a loaded
machine: ring 20, model 60, loop 75, quad 80, flow 30 and spur 15.

Model bench walks
-----------------

The model bench spends most of its CPU in the ring walks, which run at the kit's step cap. A walk's time is its
simulated nanoseconds over the maximum step, times about three Newton iterations a point, and the device load
takes nine tenths of each iteration. Every figure of the bench moves when the corner walks' points move by a few
parts in 10⁵. Random errors of 10⁻⁵ on the ring points of the ss run move kicp_spread by up to 0.001 (figures step
rerun on the final CI run's measured lines), and a tenth of its margin at ss is 0.00084. At ff the trim count of
band 13 at N = 14 lies at a code boundary, so a small shift there moves bw_max, kicp_spread and relock by a whole
trim step. The drift walks feed drift_margin alone, whose margin is 72 mV or more. The changes kept here therefore
leave the corner walks as they were and shorten the drift walks:

- benches/model_walk.sp sets abstol to 1e-9. With the default 1e-12, walks at a 2 ps step stopped with
  "timestep too small" on the branch current of vdrive (about 1 nA) right after a step of the control or band
  sources. On the ring_vref walk of the final CI run at tt, rerun by hand from its folder, abstol at 1e-9 moved
  the points by at most 3.5·10⁻⁷ and left the Newton iterations as they were (23,589 against 23,634).
- The drift walks run at 2 ps, where a walk with a multi-bit band step used to start at 1.5 ps. The corner walks
  keep that rule.
- The drift walks settle to 0.2 % instead of 0.1 % (model/bench.py, DRIFT_TOLERANCE). A frequency error of 0.2 %
  moves a lock voltage by about 3 mV.

The table compares the rows of the final CI run with one ``signoff sim signoff/vane_quad.toml model --corner
CORNER -j 1`` run a corner with these changes, and with a run of each corner that also took the corner walks at
2 ps. The limit of each row is the specification's, and the allowance is a tenth of the CI run's margin to it.

.. list-table:: Rows of the model bench (model, gains from the corner's block simulations)
   :header-rows: 1

   * - figure
     - corner
     - final CI run
     - kept changes
     - corner walks at 2 ps too
     - allowance
   * - bw_min_mhz
     - tt / ss / ff
     - 11.84 / 14.02 / 12.78
     - 11.84 / 14.02 / 12.78
     - 11.84 / 14.02 / 12.76
     - 0.18 / 0.40 / 0.28
   * - bw_max_mhz
     - tt / ss / ff
     - 17.31 / 18.09 / 15.21
     - 17.31 / 18.09 / 15.21
     - 17.33 / 18.07 / 17.05
     - 0.27 / 0.19 / 0.48
   * - pm_min_deg
     - tt / ss / ff
     - 58.16 / 56.85 / 57.85
     - 58.16 / 56.85 / 57.85
     - 58.15 / 56.85 / 57.85
     - 0.82 / 0.69 / 0.79
   * - kicp_spread
     - tt / ss / ff
     - 1.4022 / 1.2584 / 1.1759
     - 1.4022 / 1.2584 / 1.1759
     - 1.4029 / 1.2574 / 1.3030
     - 0.0152 / 0.00084 / 0.0074
   * - drift_margin_mv
     - tt / ss / ff
     - 86.13 / 72.25 / 105.2
     - 85.50 / 72.09 / 105.1
     - 86.19 / 76.48 / 105.1
     - 8.6 / 7.2 / 10.5
   * - relock_us
     - tt / ss / ff
     - 0.244 / 0.280 / 0.196
     - 0.244 / 0.280 / 0.196
     - 0.244 / 0.280 / 0.292
     - 0.026 / 0.022 / 0.030
   * - jitter_ps
     - tt
     - 5.42
     - 5.42
     - 5.408
     - 0.042

With the kept changes every corner walk reads the final CI run's points to the four decimals that the log
carries, but for one point at ss (band 21 at vhi, 3.6613 against 3.6614 GHz), and every row moves by less than
its allowance. Only drift_margin moves, by 0.63 mV at tt, 0.16 mV at ss and 0.07 mV at ff. With the corner
walks at 2 ps too, their points read 10⁻⁵ to 1.6·10⁻⁴ lower, most in the fastest bands. kicp_spread at ss then
moves by 0.0010 against 0.00084, and at ff band 13 counts a spread of 52 instead of 53 at N = 14, takes trim code 5
instead of 4, and bw_max, kicp_spread and relock move by several times their allowance. That step is not kept.

.. list-table:: Drift walks of the model bench (time points, and seconds of one thread as the bench logged them)
   :header-rows: 1

   * - corner
     - final CI run
     - kept changes
   * - tt_0p70v_25c (two walks)
     - 22,778 points, 234 s
     - 15,932 points, 171 s
   * - ss_0p665v_125c
     - 19,706 points, 213 s
     - 10,866 points, 117 s
   * - ff_0p735v_m40c
     - 12,639 points, 126 s
     - 7,329 points, 69 s

Scaled by time points to the CI run's seconds a point, the drift walks take 70 s less at tt, 96 s at ss and
53 s at ff, 3.7 CPU-minutes over the three model runs, and the same again in each rerun of the model bench
under a fault. The other walks run as before. That is short of the 10 CPU-minutes sought for the model bench,
because the corner walks could not be cut without moving the rows beyond their allowance, and the kick run was
left as it was. The runs logged 790 s (tt), 705 s (ss) and 456 s (ff) of ngspice, on a machine shared with
other benches, against 888, 816 and 546 s in the CI run.

Solver settings tried on single walks and not kept, each on the ring_vref walk of the final CI run at tt (11 points,
7,690 time points, 23,634 Newton iterations of the transient at 1.5 ps):

.. list-table:: Single-walk trials (ngspice run by hand from the CI run's folder)
   :header-rows: 1

   * - setting
     - transient iterations
     - largest move of a point
   * - reltol 1e-2
     - 21,433 (−9.3 %)
     - 2.3·10⁻⁴
   * - vntol 1e-5
     - 23,517 (−0.5 %)
     - 5.2·10⁻⁶
   * - abstol 1e-9
     - 23,589 (−0.2 %)
     - 3.5·10⁻⁷
   * - KLU
     - 23,634 (factor and solve 1.3 s less of about 80 s)
     - none
   * - nodesets from a parked operating point
     - 23,634 (operating point 4 iterations instead of 1,675, about 5 s a walk)
     - none
   * - 2 ps step with abstol 1e-9
     - 18,156 (−23 %)
     - 1.35·10⁻⁴

The operating point of a walk from park needs dynamic gmin stepping (about 1,675 iterations, 5 s). Nodesets
from an earlier walk would save that at every later walk, about 1 CPU-minute over the three runs. They were
left out at first for that small a gain and are now taken (Model, ring and divider speed benches, below).

.. list-table:: Runs behind this section and the ring bench's bias window (user and system CPU, machine shared with other benches)
   :header-rows: 1

   * - run
     - CPU
   * - ring bench at tt, ss and ff, both temperature ends, window from vq_bias (doc/blocks/vq_ring.rst)
     - 579, 584 and 627 s
   * - model bench at tt, every walk at 2 ps with the default abstol, stopped by hand after its window and
       drift walks had stopped and restarted at 1.5 ps
     - more than 456 s (its logged runs)
   * - model bench at tt, ss and ff, every walk at 2 ps with abstol 1e-9
     - 884, 758 and 487 s
   * - model bench at tt, drift walks at 2 ps with abstol 1e-9 (every row as in the CI run)
     - 862 s
   * - model bench at ss, the same, stopped by hand in its first walk
     - about 100 s
   * - model bench at tt, ss and ff with the kept changes
     - 810, 722 and 472 s
   * - single walks of the CI run's folders rerun by hand (the trials above; the tt window walk at 2 ps with
       every source step moved by 0.3 ps, which stopped at the same step, and with abstol 1e-9; the ss drift walk
       at 2 ps; two trials stopped by hand)
     - about 1,740 s

Loop bench with ten transistor cycles
-------------------------------------

Run transistor_hold now lasts ten reference cycles and run settle starts from vref and lasts until the model's
cold start has settled, so the loop bench costs more than in the final CI run above. The figures below come from
``signoff sim signoff/vane_quad.toml loop --corner CORNER -j 1``, one run a corner, three at a time on the 8-core
machine beside other work (load average about 7). They are not from a CI run. The bench's CPU is the user and
system time of the ``signoff sim`` process tree (``/usr/bin/time``), and each run's time is its single-thread
time as the bench logs it.

.. list-table:: CPU of the loop bench with ten cycles (schematic)
   :header-rows: 1

   * - corner
     - bench (user + sys)
     - transistor_hold
     - settle
     - probe and band walk
   * - tt_0p70v_25c
     - 24.5 min
     - 925 s (45.9 ns at 2 ps)
     - 416 s (470.5 ns at 4 ps)
     - 109 s
   * - ss_0p665v_125c
     - 22.5 min
     - 865 s (45.9 ns at 2 ps)
     - 354 s (394.5 ns at 4 ps)
     - 113 s
   * - ff_0p735v_m40c
     - 30.3 min
     - 1194 s (45.9 ns at 1.5 ps)
     - 425 s (358.5 ns at 3 ps, after 4 ps stopped)
     - 147 s

The three runs add up to 77.3 CPU-minutes, 2.3 over the 75 planned for the loop bench and 28.6 over its 48.7 in
the final CI run, and the longest is 30.3 minutes at ff. The machine's load moves these sums: the hold ran at 20 to
24 s a simulated nanosecond at tt in the runs of this section, against about 20.5 s for the three-cycle hold of the
final CI run. The hold costs most. Its 45.9 ns are the ten cycles (40 ns), 5.4 ns from the start to ref edge 0 (the
ring's wake from park and the divider's latency) and 0.5 ns to the stop. At ff the hold starts at the band
walk's 1.5 ps step and no longer repeats a failed 2 ps attempt, which cost part of the 668 s of the final CI run.

The transistor runs take ``.options reltol=1e-2`` (``loop::transistor_options``). On 6 ns of the hold deck at tt
it took 10,576 Newton iterations for 3,027 time points against 11,651 for 3,030 at the default 1e-3, and 211 s of
CPU against 236 s, and the divider clock's edges moved by 0.04 ps at most. vntol at 1e-5, abstol at 1e-10 and
chgtol at 1e-13 on top gave no fewer iterations, so they are not used. Every time point of these runs is at the
maximum step, so trtol and the truncation error change nothing. A whole loop bench at tt with reltol at 1e-3
(the revision before run settle's length followed the 5 ps rule, the same transistor runs) gave the figures below
against the same bench with 1e-2. Every figure moved by far less than a tenth of its margin. The bench CPU of the
two runs (1532 and 1699 s) differs by the machine's load more than by the option: their band walks, which the
option does not reach, took 95 and 139 s.

.. list-table:: Figures of the loop bench at tt with reltol at 1e-3 and 1e-2 in the transistor runs (schematic)
   :header-rows: 1

   * - figure
     - reltol 1e-3
     - reltol 1e-2
     - a tenth of the margin
   * - lock_error_ps (limit 20)
     - 6.927
     - 6.927
     - 1.31
   * - step_mismatch_pct (limit 20)
     - 1.071
     - 1.075
     - 1.89
   * - power_mw (limit 14)
     - 2.498
     - 2.498
     - 1.15
   * - count_errors, correction_right, hold_cycles
     - 0, 1, 10
     - 0, 1, 10
     - none may move
   * - hold_last_error_ps
     - −6.41
     - −6.406
     -

Run settle stays at a 4 ps maximum step. It takes about 2.2 Newton iterations a point, so the tolerances have
little to give, and at 5, 6 and 10 ps with trap and at 8 ps with gear it stopped at the first reference edge
(doc/failures.rst). Where 4 ps stops it runs again at 3 ps, which happens at ff_0p735v_m40c.

Input copies in the loop's hold
-------------------------------

In the final CI run the loop bench took 112.6 CPU-minutes, two thirds of it in run transistor_hold (1275, 1167
and 1535 s at tt, ss and ff) and a quarter in run settle (785, 527 and 539 s). Every time point of the hold is at
the maximum step, so its cost follows the transistors in the deck. The hold reads ref, fb, ckd, the filter
capacitor and the supply current, and no figure reads the outputs of ck0, ck90, ck180, ck270 or the three dummy
buffers. Run transistor_hold now runs those seven as input copies on a metered supply branch, and run
buffer_power gives their power whole (doc/closing.rst).

.. list-table:: Transistors in the deck of run transistor_hold (schematic)
   :header-rows: 1

   * - block
     - buffers whole
     - input copies
   * - vq_bias, vq_fold, vq_pump, vq_pfd
     - 73, 51, 92, 44
     - 73, 51, 92, 44
   * - vq_ring
     - 351
     - 351
   * - vq_cml2cmos driving ckd
     - 77
     - 77
   * - the other seven vq_cml2cmos
     - 539
     - 70
   * - vq_divchain
     - 213
     - 213
   * - drivers of ring_en, div_rst_n, ref and pump_en
     - 16
     - 16
   * - the user's loads on ck0 to ck270
     - 16
     -
   * - total
     - 1,472
     - 987

The transistor runs also leave out gmin stepping (``.options gminsteps=0``). Their operating point failed dynamic
and true gmin stepping and converged by source stepping at every corner of the final CI run. The decks of the
hold and of buffer_power from the runs of this section, cut by hand to their operating point and two time
points, wrote the same wave file byte for byte without gmin stepping, and took less CPU:

.. list-table:: Operating point and two time points of the transistor decks (seconds of CPU)
   :header-rows: 1

   * - deck
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - transistor_hold, with and without gmin stepping
     - 23.8 and 4.2
     - 17.1 and 1.5
     - 21.0 and 2.6
   * - buffer_power, with and without gmin stepping
     - 38.9 and 5.8
     - 33.6 and 4.2
     - 46.4 and 8.9

Each change is kept because one run a corner shows every figure that it moves moving by less than a tenth of the
figure's margin against its limit in signoff/vane_quad.limits.toml. The table compares the final CI run with
``signoff sim signoff/vane_quad.toml loop --corner CORNER`` runs of this revision: tt and ss with the input
copies (buffer_power over four periods from 1.8 ns, gmin stepping on), and ff with every change. The allowance is
a tenth of the CI run's margin. power_mw is a row at tt alone, and the other corners use the same rule.

.. list-table:: Loop bench figures before and after the input copies (schematic)
   :header-rows: 1

   * - figure
     - corner
     - final CI run
     - input copies
     - allowance
   * - lock_error_ps (limit 20)
     - tt / ss / ff
     - 3.732 / 4.539 / 0.832
     - 3.730 / 4.505 / 0.832
     - 1.63 / 1.55 / 1.92
   * - step_mismatch_pct (limit 20)
     - tt / ss / ff
     - 1.047 / 5.683 / 0.652
     - 1.028 / 6.219 / 0.668
     - 1.90 / 1.43 / 1.93
   * - power_mw (limit 14)
     - tt / ss / ff
     - 2.5022 / 2.2772 / 2.8362
     - 2.5013 / 2.2763 / 2.8356
     - 1.15 / 1.17 / 1.12
   * - count_errors, correction_right, hold_cycles
     - every corner
     - 0, 1, 10
     - 0, 1, 10
     - none may move

The hold's phase errors moved by up to 0.91 ps at tt (ref edge 10: +0.24 against −0.67 ps), 1.72 ps at ss and
0.19 ps at ff, because the copies' merged input devices change the ring's load in the last digits and the divider
clock with it (2.9985 against 2.9986 GHz at tt, 3.0037 against 3.0039 GHz at ss). The model follows the hold's
own clock, so step_mismatch_pct moved by 0.54 at ss against an allowance of 1.43. The analog power moved by less
than 0.001 mW. The power of the seven buffers read the same to four digits over two periods from 1.5 ns as over
four from 1.8 ns (0.7221 mW at tt, 0.9264 mW at ff, measured on the waves of the runs above), so run buffer_power
now stops 1.2 ns earlier.

.. list-table:: CPU of the loop bench's runs (seconds of one thread as the bench logs them, bench in CPU-minutes)
   :header-rows: 1

   * - run
     - final CI run (tt / ss / ff)
     - this revision (tt / ss / ff)
   * - transistor_hold
     - 1275 / 1167 / 1535
     - 748 (721 with every change) / 689 / 975
   * - buffer_power
     -
     - 164 (109 with every change) / 137 / 176
   * - settle (deck unchanged)
     - 785 / 527 / 539
     - 876 / 592 / 734
   * - loop_gain and band walk (decks unchanged)
     - 210 / 240 / 274
     - 277 / 214 / 271
   * - bench, user + sys
     - 39.1 / 33.3 / 40.2
     - 35.6 / 28.1 / 38.8

The runs of this revision shared the 8-core machine with other benches, and the runs whose decks did not change
took 16 %, 5 % and 24 % more CPU at tt, ss and ff than in the CI run. The hold took 41 % less CPU at tt and ss and
36 % less at ff even so. The first ff run (every figure as above) also repeated a failed 2 ps attempt of the hold
(doc/failures.rst) and ran buffer_power over four periods with gmin stepping, which took 337 s.

What was examined and not changed:

- Run settle and run transistor_hold cannot share one transient. The settle puts the fitted oscillator and
  divider where the hold has transistors, so one deck would carry both circuits for the settle's 360 to 460 ns
  at the hold's 2 ps step.
- The hold simulates 5.4 ns before ref edge 0: the ring's wake from park and the divider's 13.65 clock cycles
  from the reset request at 1 ns. An earlier request would count the ring's first slow cycles and move the
  placement of ref edge 0, for at most 1 ns (2 %) of the run. The 0.5 ns after the tenth cycle carries the last
  fb edge.
- Run settle stays at 4 ps (3 ps where 4 ps stops, at tt and ff). A larger step stopped at the reference's driver
  with every setting tried (doc/failures.rst).
- The band walk of the loop bench runs ring_walk.sp, whose eight buffers are whole while only ck0 is read (its
  rail-to-rail check). Input copies for the other seven would take about 45 % of the transistors out of that
  walk, by the device count about 60 s of each loop bench run. The ring bench's walks now run such copies
  (section Model, ring and divider speed benches below).
- The model bench's walks already run the buffers as input copies. Their dwells follow each point's measured
  settling, and shorter dwells moved the rows (doc/model.rst). Halving the kicks moved the jitter by 6 % to 10 %,
  against an allowance of 0.042 ps. No cut of the model bench is kept here.

Taken from these runs, the hold's cut less run buffer_power saves 446, 341 and 384 s at tt, ss and ff (tt with
every change, ss without the last two), about 19 CPU-minutes over the loop bench's three runs, so the loop bench
would take about 93 CPU-minutes at the CI run's speed and its ff run about 34. With the other benches as in the final CI run the whole job would take about 300
core-minutes, over the 240 that it must stay within, and about 150 minutes on 2 cores. Run settle (about 31
CPU-minutes over three corners) and the hold on 987 transistors (about 35) keep most of the loop bench. R4-2 sets
the hold's ten cycles and R4-3 the settle's length, and the kit's step caps (2 ps on the whole loop, 3 to 4 ps on
the settle) set their time points. The rest of the cut must come from other benches.

.. list-table:: Runs behind this section (user and system CPU, machine shared with other benches)
   :header-rows: 1

   * - run
     - CPU
   * - loop bench at tt_0p70v_25c and ss_0p665v_125c with the input copies
     - 2138.5 s and 1685.5 s
   * - loop bench at ff_0p735v_m40c with the input copies (a 2 ps hold attempt, buffer_power over four periods)
     - 2458.5 s
   * - loop bench at ff_0p735v_m40c with every change
     - 2327.5 s
   * - loop bench at tt_0p70v_25c with every change
     - 2058.1 s (34.3 min, every figure as in the tt run above)
   * - a loop bench at ff_0p735v_m40c stopped by hand in its probe
     - about 40 s
   * - the hold and buffer_power decks of the runs above cut to 3 ps, with and without gmin stepping, at tt, ss
       and ff, and cut to 0.3 ns at tt
     - 271.4 s
   * - 6 ns of run settle's deck at tt with 3, 4 and 10 ps, eight settings at 10 ps (doc/failures.rst)
     - 79.3 s

Model, ring and divider speed benches
-------------------------------------

The model bench, the ring bench and the divspeed bench were profiled with one run each at tt_0p70v_25c
(``signoff sim signoff/vane_quad.toml BENCH --corner tt_0p70v_25c -j 1``, the ring bench once with ``--at
temp=-40`` and once with ``--at temp=125``) on commit 9d2fcd9, on the 8-core machine shared with other benches.
Each run's time is its single-thread time as the bench logs it. All figures are from the schematic, and those of
the model bench from the model on the schematic's block measurements.

.. list-table:: ngspice runs of the three benches at tt_0p70v_25c, commit 9d2fcd9 (seconds of one thread)
   :header-rows: 1

   * - bench, run
     - CPU
     - simulated
   * - model, model_pump (window, pump sweep, leakage)
     - 5.8
     - operating points and DC sweeps
   * - model, ring_first_1
     - 51.0
     - 13.0 ns at 2 ps
   * - model, ring_vref_2
     - 61.2
     - 11.4 ns at 1.5 ps
   * - model, ring_window_3
     - 152.7
     - 32.1 ns at 1.5 ps
   * - model, walk_levels (parked operating point)
     - 3.2
     - operating point
   * - model, drift_m40c_4 and drift_125c_5
     - 59.6 and 58.8
     - 15.7 ns at 2 ps each
   * - model, model_gain (and pump_fold_k4)
     - 54.6 (1.0)
     - 34.5 ns at 2 ps
   * - model, isf (20 kicks)
     - 118.0
     - 30.2 ns at 2 ps
   * - model, model_ringnoise
     - 49.0
     - .noise at 6 cycle positions, 12 operating points
   * - model, model_pfd and model_pumpnoise
     - 19.1 and 0.8
     - 13 ns at 2 ps and .noise
   * - model, bench (user CPU of the ``signoff sim`` process tree)
     - 644.4
     -
   * - divspeed, divspeed_walk
     - 97.9
     - 121.3 ns at 4 ps, 35,039 time points
   * - ring at −40 °C, probe and its levels
     - 11.7 and 2.7
     - 4.56 ns at 2 ps
   * - ring at −40 °C, ring_walk and its levels
     - 109.5 and 7.4
     - 10.73 ns at 2 ps, 5,493 time points
   * - ring at 125 °C, probe and its levels
     - 15.3 and 3.0
     - 4.56 ns at 2 ps
   * - ring at 125 °C, ring_walk and its levels
     - 113.4 and 8.8
     - 10.87 ns at 2 ps, 5,550 time points

Two changes are kept:

- The ring bench walks benches/ring_cover.sp instead of ring_walk.sp. ck0's buffer stays whole, because the
  bench checks ck0's swing, and the other seven buffers are input copies (model::input_stage), as in the model
  bench's walks and the loop bench's hold. The walk costs about 8 ms of CPU a time point instead of 20 ms, over the
  same simulated time, and the rest of the bench is as before. At ff_0p735v_m40c the walk still stops at a 2 ps
  maximum step with the copies (doc/failures.rst), so fast-process runs keep 1.5 ps.
- Every walk of the model bench starts from the parked levels at 25 °C as nodesets (run walk_levels, once a
  bench run), where only the drift walks did. The operating point of a corner walk then needs no gmin stepping
  (about 1,700 Newton iterations, 2.6 s a walk on this machine).

The ring bench's rows moved by far less than a tenth of their margins. Every timed point of the six runs lies
within 4.3·10⁻⁴ of the same point with whole buffers, but band 9 at vhi at ff_0p735v_m40c and 125 °C, which read
1.2·10⁻³ lower after a band step that flips two bits. Both ss runs at 125 °C walked the same two extra points in
a second walk.

.. list-table:: Ring bench figures with whole buffers and with input copies (schematic, ``signoff sim signoff/vane_quad.toml ring --corner CORNER --at temp=T -j 1``)
   :header-rows: 1

   * - corner, temp
     - f_low_ghz, whole / copies
     - f_high_ghz, whole / copies
     - overlap_min_pct, whole / copies
     - CPU (s), whole / copies
   * - tt_0p70v_25c, −40 °C
     - 1.7338 / 1.7337
     - 4.0654 / 4.0656
     - 57.773 / 57.773
     - 131.4 / 62.3
   * - tt_0p70v_25c, 125 °C
     - 1.7452 / 1.7450
     - 4.0717 / 4.0711
     - 62.605 / 62.604
     - 141.8 / 72.6
   * - ss_0p665v_125c, −40 °C
     - 1.7692 / 1.7692
     - 4.0417 / 4.0420
     - 67.771 / 67.776
     - 152.7 / 70.4
   * - ss_0p665v_125c, 125 °C
     - 1.8647 / 1.8645
     - 4.0209 / 4.0206
     - 66.518 / 66.504
     - 189.1 / 82.1
   * - ff_0p735v_m40c, −40 °C
     - 1.5656 / 1.5655
     - 4.1774 / 4.1777
     - 45.396 / 45.396
     - 170.3 / 79.1
   * - ff_0p735v_m40c, 125 °C
     - 1.6159 / 1.6153
     - 4.1056 / 4.1051
     - 58.115 / 58.102
     - 179.4 / 78.9
   * - a tenth of the margin
     - 0.014 to 0.043
     - 0.027 to 0.043
     - 2.54 to 4.78
     -

The whole-buffer runs are of commit 9d2fcd9. The copies runs at ss and at ff and 125 °C are of commit 9d49117,
whose benches are those of f2ef7b6, the ff run at −40 °C is of commit c0c86a3, and the tt runs are from the working
tree with the same decks and procedures. The CPU is the user time of each ``signoff sim`` run. A trial copy of the
bench without the fast-process rule tried the ff walk at −40 °C at 2 ps, which stopped after about 13 s and ran
again at 1.5 ps (88.5 s in all). Over the six runs the bench took 965 s with whole buffers and 446 s with copies
here. Scaled to the CI run's 25.3 CPU-minutes, the ring bench would take about 12 CPU-minutes in CI.

.. list-table:: Model bench figures before and after the parked levels (model, ``signoff sim signoff/vane_quad.toml model --corner CORNER -j 1``)
   :header-rows: 1

   * - figure
     - corner
     - last CI run
     - commit 9d2fcd9
     - parked levels (9c1d107)
     - a tenth of the margin
   * - bw_min_mhz (min 10)
     - tt / ss / ff
     - 11.33 / 13.77 / 12.28
     - 11.33 / 13.77 / 12.28
     - 11.33 / 13.77 / 12.28
     - 0.13 / 0.38 / 0.23
   * - bw_max_mhz (max 20)
     - tt / ss / ff
     - 16.78 / 18.64 / 14.58
     - 16.78 / 18.64 / 14.58
     - 16.78 / 18.64 / 14.58
     - 0.32 / 0.14 / 0.54
   * - pm_min_deg (min 50)
     - tt / ss / ff
     - 58.38 / 56.47 / 57.72
     - 58.38 / 56.47 / 57.72
     - 58.38 / 56.47 / 57.72
     - 0.84 / 0.65 / 0.77
   * - kicp_spread (max 1.25, stretch)
     - tt / ss / ff
     - 1.422 / 1.315 / 1.176
     - 1.422 / 1.315 / 1.176
     - 1.422 / 1.315 / 1.176
     - missed / missed / 0.0074
   * - drift_margin_mv (min 0)
     - tt / ss / ff
     - 87.4 / 75.6 / 105.1
     - 87.38 / 75.6 / 105.1
     - 87.38 / 75.6 / 105.1
     - 8.7 / 7.6 / 10.5
   * - relock_us (max 0.5)
     - tt / ss / ff
     - 0.272 / 0.316 / 0.240
     - 0.272 / 0.316 / 0.240
     - 0.272 / 0.316 / 0.240
     - 0.023 / 0.018 / 0.026
   * - jitter_ps (max 5)
     - tt
     - 4.583
     - 4.583
     - 4.583
     - 0.042

The runs after the change are of commit 9d49117 at ss and ff, whose model bench is that of 9c1d107, and from the
working tree with the files of 9c1d107 at tt. At every corner they read every point of the corner walks as the
runs of commit 9d2fcd9 to the four decimals that the log carries, and the lock points, trim codes and figures
alike. One drift point moved by 10⁻⁴ GHz, band 12 at vhi and 125 °C at tt and band 14 at vlo and 125 °C at ff. At
tt the kick run's sensitivities moved by up to 9·10⁻⁵ and the ring's noise spectra by up to 10⁻⁵, and the jitter
read as before.

The operating point of run ring_first_1 at tt, cut by hand to the operating point alone, took 1,695 Newton
iterations and 2.64 s from an all-zero guess and 4 iterations and 0.04 s from the parked levels. Every bench
run has three or four corner walks, so the change saves about 10 s a model bench run on this machine, about
5 s a walk at the CI run's speed and about 1 CPU-minute over the three corners in CI. The model runs logged
10.6, 9.3 and 7.0 minutes of ngspice before (tt, ss, ff) and 9.7, 8.6 and 6.1 after, and took 644.4, 566.2 and
437.1 s and 579.0, 530.0 and 378.8 s of user CPU. Most of those differences are the machine's load, which moved
the runs whose decks did not change by −45 % to +25 % (model_ringnoise at tt 49.0 s and 27.2 s, the drift walk at
ss 71.4 s and 90.2 s).

Together the two changes take about 14 CPU-minutes off the 337.7 of the last CI run, nearly all of it in the ring
bench, so the job stays over the 240 core-minutes that it must keep within.

What was examined and not changed:

- The model bench's corner walks (first, vref and window walks, 216 s of 644 at tt with the kick run at
  118 s) keep their dwells and steps, for the reasons in Model bench walks above. Their dwells are the measured
  settling plus one timed period, so no settling time is spent that the measured settling does not ask for.
- The drift walks already settle to twice the probes' tolerance, and their dwells at tt are 0.66 to 0.98 ns a
  band step, set by the measured settling (0.34 ns) and one period. Only a looser tolerance would shorten them.
- The kick run uses 20 kicks, the fewest that the method takes. Each kick reads two edges before it and two from
  two periods after it, and the next kick reuses those edges as its own, so the spacing of four periods and a
  twentieth is the least that keeps every kick apart from the last one's disturbance.
- The detector-pump gain walk at a 4 ps maximum step instead of 2 ps (run model_gain of the tt run of commit
  9d2fcd9, rerun by hand) took 29.9 s against 54.6 s and moved gain_ratio from 1.073 to 1.108 (3.2 %), which moves
  the bandwidth rows by about as much. It stays at 2 ps.
- The ring noise run spends most of its time in the 12 operating points. Nodesets from one operating point of the
  same deck (rerun by hand from the same tt run) cut it from 34.1 s to 24.6 s and moved the spectra by 1.2·10⁻⁷,
  but dynamic and true gmin stepping failed in some of its operating points, which then fell back to source
  stepping. It runs at tt alone, so that 10 s is not worth the weaker start, and it is left as it was.
- The divspeed walk spends 92 % of its CPU in the devices' load (3.08 Newton iterations a time point, 107,970 in
  all), so KLU or fewer saved vectors would give little. Every case counts three divided periods (12 ns at speed,
  9.2 ns at 30 % overspeed), the first case adds its release and first count (6 ns), and 13 % of the time points
  follow the clock's PWL corners. The 4 ps step is 50 steps of the fastest clock and near the 4.5 ps at which runs
  stopped. No cut was made, and divspeed takes about 11.6 CPU-minutes in CI as before.

.. list-table:: Runs behind this section (user CPU, machine shared with other benches)
   :header-rows: 1

   * - run
     - CPU
   * - model bench at tt, ss and ff, commit 9d2fcd9, and with the parked levels
     - 644.4, 566.2 and 437.1 s, and 579.0, 530.0 and 378.8 s
   * - divspeed at tt, commit 9d2fcd9
     - 97.3 s
   * - ring bench, whole buffers (commit 9d2fcd9), tt, ss and ff at −40 and 125 °C
     - 131.4, 141.8, 152.7, 189.1, 170.3 and 179.4 s
   * - ring bench, input copies, the same six runs
     - 62.3, 72.6, 70.4, 82.1, 79.1 and 78.9 s
   * - ring bench at ff and −40 °C, input copies, starting at 2 ps (trial copy)
     - 88.5 s
   * - by hand: the divspeed walk with solver statistics, model_gain at 4 ps, model_ringnoise with statistics,
       its operating points alone, one levels run and a run with nodesets, ring_first_1's operating point from
       zero and from the parked levels
     - 116.0, 29.9, 34.1, 37.3, 2.1, 24.6, 2.6 and 0.04 s

Loop bench run by run
---------------------

The loop bench was profiled run by run at each corner and cut where a run could be shortened, or a failed first
attempt skipped, without moving a figure. The runs below are ``signoff sim signoff/vane_quad.toml loop --corner
CORNER -j 1`` on the schematic, two at a time on the shared 8-core machine: commit 9d2fcd9 before the cuts, and
commit 87b440d after them at ss and ff. The tt run after the cuts is of commit 6a1a6ba, which differs from 87b440d
only in a step setting that the tt hold and buffer_power do not reach, so it runs the same decks. The bench CPU is
the user and system time of the ``signoff sim`` process tree (``/usr/bin/time``). A run's time is the seconds that
the bench logs for it, the wall time of one single-thread ngspice process. A failed attempt that is run again and
the Python steps appear only in the bench CPU, as the unlogged rest.

These changes were kept:

- Run buffer_power averages its two periods of ckd from the first rising edge after 1.2 ns instead of 1.5 ns, so
  it stops at 2.37 ns instead of 2.67 ns (1,210 time points against 1,360 at tt). On the waves of the runs before
  the cuts, the power over two periods from 1.2 ns was 0.72207 mW at tt and 0.92637 mW at ff, against 0.72209 and
  0.92639 mW from 1.5 ns. That cut was made on the resistor-loaded buffer. The self-biased buffer's feedback takes
  about 1.5 ns to settle after the wake, so buffer_power averages from 1.5 ns again since that buffer is in spice/.
- The band walk at the fast process starts at 1.5 ps, as the ring bench's walks do, and so does the walk of the
  loopgain bench. At ff_0p735v_m40c the 2 ps attempt stopped at 0.60 ns on ck0 and was run again at 1.5 ps. The
  probe and the gain walk keep 2 ps.
- Run settle starts at 3 ps at the typical and fast processes. At tt the 4 ps attempt stopped at 12.97 ns (11.7 s
  of CPU) and at ff at 0.56 ns after its two failed operating points, and both were then run again at 3 ps. At ss
  the run keeps 4 ps.

The final decks of every run are those of the runs before the cuts but for the stop time of buffer_power, and
every figure that the bench prints came out the same at all three corners, to the digits printed.

.. list-table:: Figures of the loop bench before and after the cuts (schematic; tt / ss / ff)
   :header-rows: 1

   * - figure
     - before (commit 9d2fcd9)
     - after
     - a tenth of the margin
   * - lock_error_ps (limit 20)
     - 3.731 / 4.579 / 0.8321
     - 3.731 / 4.579 / 0.8321
     - 1.63 / 1.54 / 1.92
   * - step_mismatch_pct (limit 20)
     - 0.9014 / 6.999 / 0.7222
     - 0.9014 / 6.999 / 0.7222
     - 1.91 / 1.30 / 1.93
   * - power_mw (limit 14)
     - 2.56533 / 2.32923 / 2.91963
     - 2.56533 / 2.32923 / 2.91963
     - 1.14 / 1.17 / 1.11
   * - power_buffers_mw
     - 0.7221 / 0.611 / 0.9264
     - 0.7221 / 0.611 / 0.9264
     -
   * - count_errors, correction_right, hold_cycles
     - 0, 1, 10 at every corner
     - 0, 1, 10 at every corner
     - none may move

.. list-table:: CPU of the loop bench's runs before and after the cuts (seconds as logged; tt / ss / ff)
   :header-rows: 1

   * - run
     - length and maximum step
     - before
     - after
   * - probe and its operating point
     - 2 points at 2 ps
     - 8.0 / 7.7 / 7.2
     - 9.7 / 7.7 / 11.2
   * - band walk and its operating point
     - 6.0 to 6.2 ns at 2 ps (ff 1.5 ps)
     - 69.1 / 58.4 / 86.3
     - 84.2 / 58.6 / 99.6
   * - pump operating points
     -
     - 7.5 / 6.0 / 10.2
     - 6.8 / 5.8 / 11.4
   * - transistor_hold
     - 45.9 ns at 2 ps (ff 1.5 ps)
     - 362.9 / 343.5 / 500.0
     - 387.4 / 306.6 / 513.7
   * - buffer_power
     - 2.67 ns, then 2.37 ns, at 2 ps (ff 1.5 ps)
     - 49.5 / 40.2 / 105.5
     - 50.1 / 31.3 / 90.2
   * - loop_gain and its operating point
     - 34.5 ns at 2 ps
     - 55.4 / 51.9 / 52.5
     - 56.6 / 45.4 / 50.9
   * - settle and settle_levels
     - 458.5 / 394.5 / 354.5 ns at 3 / 4 / 3 ps
     - 430.2 / 243.0 / 320.0
     - 377.5 / 241.2 / 302.6
   * - logic synthesis and power
     -
     - 5.7 / 4.3 / 4.7
     - 4.5 / 4.8 / 4.7
   * - unlogged rest (failed attempts, Python)
     -
     - 16.9 / −4.8 / 77.6
     - 4.4 / 4.5 / 47.7
   * - bench, user + sys (CPU-minutes)
     -
     - 16.8 / 12.5 / 19.4
     - 16.4 / 11.8 / 18.9

The cuts take about 150 of 1,335 time points out of buffer_power, the failed settle attempt out of tt and ff, and
the failed walk attempt out of ff, which is the 12 s and 30 s drop of the unlogged rest at tt and ff. That is about
2 % to 3 % of a corner. The runs whose decks did not change moved by more than that between the two runs of a
corner on the shared machine, by 11 % in the ss hold (343.5 against 306.6 s) and 22 % in the tt band walk (69.1
against 84.2 s), so the bench totals show the machine's load as much as the cuts. The loopgain bench at ff
(``signoff sim signoff/vane_quad.toml loopgain --corner ff_0p735v_m40c -j 1``, commit 9d2fcd9 against 87b440d)
printed every figure the same (pm_deg 57.974, gain_ratio 1.0597, band 11, trim 5) and took 112.8 against 106.1 s of
CPU, without its failed 2 ps walk.

In the CI run of the same decks the loop bench took 34.3, 29.0 and 40.6 CPU-minutes at tt, ss and ff, about
twice the 16.8, 12.5 and 19.4 of the runs above, with eight bench runs on the machine at once. The cause was not
examined. The cuts kept here are small beside that spread.

These were examined and not changed:

- The hold and buffer_power at ff keep 1.5 ps. At 2 ps trap stopped the hold at 1.32 ns and buffer_power at
  0.61 ns, and gear, which ran a 4 ns cut of the hold, stopped the whole hold at 9.33 ns after 71 s and
  buffer_power at 0.70 ns (doc/failures.rst). abstol at 1e-9 and damped trap did not help.
- Run settle keeps 3 ps at tt and ff. At 4 ps it stopped at tt with trap and with gear, and with 10 fF on the
  input of each of its three drivers (2 ps with the 200 Ω) it stopped at the same time point, so the inputs'
  small time constant is not what stops it.
- The hold's 5.4 ns before ref edge 0 are mostly the divider's 13.65 clock cycles from the reset request (4.55
  ns at 3 GHz). In run buffer_power the divider clock's period is within 0.3 % of its final value 0.63 ns after
  the ring's enable, so an earlier request would save at most about 0.4 ns (1 % of the hold) and move the hold's
  start.
- Run settle's length keeps its rule (the model's cold start within 5 ps with a quarter to spare, plus 20 cycles),
  and the gain walk keeps 2 ps, since its gain feeds the model.

.. list-table:: Runs behind this section (user and system CPU, shared machine)
   :header-rows: 1

   * - run
     - CPU
   * - loop bench before the cuts at tt, ss and ff
     - 1005.3, 750.4 and 1164.0 s
   * - loop bench after the cuts at tt, ss and ff
     - 981.4, 706.1 and 1132.1 s
   * - loopgain bench at ff before and after
     - 112.8 and 106.1 s
   * - two loop bench runs at ff with the hold at 2 ps with gear, stopped by hand
     - about 870 s
   * - cuts of the ff hold, buffer_power and band walk decks and of the tt settle deck, run by hand (2 ps with trap,
       gear, abstol at 1e-9 and damped trap, 3 and 4 ps settles, driver input capacitors)
     - about 240 s
