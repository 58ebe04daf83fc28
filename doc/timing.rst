Simulation time
===============

The figures below come from the final CI run of this revision: ``.ci/run`` on a clean clone with an empty HOME, on
the 8-core machine that the project is built on. ``signoff run`` ran up to eight bench runs at once, and the fault
reruns after them. Each figure is the sum of the single-thread runs (ngspice, and the logic bench's Icarus,
Yosys and OpenSTA steps) that the bench logged, as ``python3 -m measure.runtime build/signoff`` prints it at the end
of CI. The Python steps between runs are not in these sums.

The machine was not quiet during this run. ``make wire2x`` ran the loop bench at three corners beside it, and
``make quad200`` ran four to seven quad runs at a lower priority. The sums are times of single-thread runs, not
CPU, so they are upper bounds. The same model runs took 1.7 to 1.9 times as long in the sign-off phase as in the
fault phase, when the machine was less loaded (ring_window_3 at tt 465 s against 237 s).

.. list-table:: Run time of every bench run of the final CI run (minutes)
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
     - total
   * - ring (both temperature ends: −40 / 125 °C)
     - 6.0 / 5.4
     - 6.5 / 6.7
     - 6.4 / 6.5
     - 37.5
   * - model
     - 27.4
     - 24.2
     - 17.0
     - 68.6
   * - model under fault_circuit_model
     - 14.7
     - 13.5
     - 9.3
     - 37.5
   * - loop
     - 23.5
     - 19.8
     - 19.1 (transistor_hold from run hold_levels)
     - 62.4
   * - quad (20 seeds)
     - 18.7
     - 17.8
     - 23.6 (seed 111 loses ck90, the bench fails)
     - 60.1
   * - spur
     -
     - 5.8
     -
     - 5.8
   * - standby (20 seeds)
     - 1.5
     - 1.3
     - 1.3
     - 4.1
   * - divspeed (ten cases in one transient)
     - 3.9
     - 4.3
     - 4.3
     - 12.5
   * - biasmc (20 seeds, operating points)
     - 0.2
     - 0.2
     - 0.3
     - 0.7
   * - logic, and logic under fault_logic
     - 0.6 and 0.7
     -
     -
     - 1.3

The bench runs add up to 290.5 minutes. The whole job, with the Python installation, ``make test`` (lint,
synthesis and pytest) and the sign-off, took 239.6 minutes of user CPU and 0.8 minute of system CPU, and 3,650 s
(61 minutes) of wall time. The CPU is the sounder figure here, because the run times above include the waits of a
loaded machine. No bench run passed 40 minutes; the longest was the model bench at tt (27.4 minutes).

On a machine with 2 cores, where ``signoff run`` runs two benches at a time, the same job would take about 120
minutes (the CPU over two cores). That misses the aim of 160 core-minutes and sits at CI's limit of 120 minutes on
such a machine, so the finding stands in signoff/pending. Against the CI run before this revision (300.9 minutes
of user CPU), the standby bench's bounded step and divspeed's single walk saved about 36 minutes of run time, and
the quad bench (60.1) and spur bench (5.8) were added. The fault reruns at their three corners still cost about
half of the model bench, because fault_circuit_model aims at phase_margin, a row at every corner, while the
one-corner jitter row still misses on the clean design.

fault_circuit_row came after this run. It reruns the biasmc bench at the three corners, and on a patched copy
those runs took 6.3, 7.7 and 6.8 s of CPU at tt, ss and ff, so it adds about 0.4 minute to the fault phase.

Runs outside CI
---------------

``make wire2x`` reruns every bench behind a row with the wire loads doubled. Its bench runs add up to 231.8
minutes (run times as above, on the same loaded machine), of which the loop bench took 21.0, 18.9 and 24.4 minutes
at tt, ss and ff. ``make quad200`` runs 400 seeds. Its logged run times add up to 709 minutes, but it ran at a
lower priority beside CI and the other benches, so that sum is mostly waiting. From the CPU of a seed in doc/quad.rst
(45 s at tt, 63 s at ff) and of the band search, it needs about 165 CPU-minutes at tt and 290 at ff, so it is
kept out of CI.

<<<<<<< HEAD
``make ringsweep-corners`` runs the ringsweep bench at tt, ss and ff for the datasheet's tuning plot. Its runs
took 968, 1632 and 1357 s of CPU (user and system of each ``signoff sim`` run, 66 minutes in all), two at a time
on a shared machine.
=======
``make -j3 crossings`` runs each block's shortest bench at four crossings of the corners, 36 bench runs that
took 144.0 CPU-minutes on this machine (doc/crossings.rst gives each run's CPU).
>>>>>>> cross

.. list-table:: Costly single runs in the final CI run (seconds of one thread, sign-off phase; fault phase in parentheses)
   :header-rows: 1

   * - run
     - tt
     - ss
     - ff
   * - model, ring window walk
     - 465 (237)
     - 722 (391)
     - 478 (259)
   * - model, drift walks at the other temperature ends
     - 262 and 222
     - 336
     - 218
   * - model, impulse-sensitivity kick run
     - 263 (165)
     -
     -
   * - loop, run transistor_hold (three cycles on transistors)
     - 741
     - 607
     - 586 (from run hold_levels)
   * - loop, run settle (240 ns)
     - 398
     - 352
     - 297
   * - loop, band walk
     - 205
     - 152
     - 188

The 2 ps step cap is a trap of the kit (at 3 and 5 ps, trap or gear, runs stop with "timestep too small" on static
nodes), and band steps of the slice ring that flip several bits need 1.5 ps, so the time is won by simulating fewer
nanoseconds. The benches' ``minutes`` in signoff/vane_quad.toml are wall-time limits with room for a loaded
machine: ring 20, model 60, loop 75, quad 80 and spur 15.
