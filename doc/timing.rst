Simulation time
===============

The figures below come from the final CI run of this revision: ``.ci/run`` on a clean clone with an empty HOME, on
the 8-core machine that the project is built on. ``signoff run`` ran up to eight bench runs at once, and the fault
reruns three at once. Each figure is the sum of the single-thread runs (ngspice, and the logic bench's Icarus,
Yosys and OpenSTA steps) that the bench logged, as ``python3 -m measure.runtime build/signoff`` prints it at the end
of CI. The Python steps between runs are not in these sums.

.. list-table:: Run time of every bench run of the final CI run (minutes)
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
     - total
   * - ring (both temperature ends: −40 / 125 °C)
     - 6.2 / 5.8
     - 6.9 / 7.3
     - 7.3 / 6.8
     - 40.3
   * - model
     - 28.7
     - 26.2
     - 17.6
     - 72.5
   * - model under fault_circuit_model
     - 30.2
     - 26.3
     - 17.6
     - 74.1
   * - loop
     - 22.8
     - 21.8
     - 13.2 (stops after run transistor_hold)
     - 57.8
   * - standby (20 seeds)
     - 9.8
     - 8.4
     - 8.7
     - 26.9
   * - divspeed
     - 8.5
     - 8.8
     - 8.1
     - 25.4
   * - biasmc (20 seeds, operating points)
     - 0.2
     - 0.2
     - 0.2
     - 0.6
   * - logic, and logic under fault_logic
     - 0.9 and 1.4
     -
     -
     - 2.3

The bench runs add up to 299.9 minutes. The sum that this CI run printed, 297.6 minutes, left out the logic bench's cocotb run, because its step shared a name with the bench's total line; the logic row above is read from its log, and the total line has since been renamed. The whole job, with the Python installation, ``make test`` (lint,
synthesis and pytest) and the sign-off, took 300.9 minutes of user CPU and 1.0 minute of system CPU, and 3,948 s
(66 minutes) of wall time. No bench run passed 40 minutes; the longest was the model bench under the fault at tt
(30.2 minutes).

On a machine with 2 cores, where ``signoff run`` runs two benches at a time, the same job would take about 151
minutes (the CPU over two cores). That misses the aim of 160 core-minutes and CI's limit of 120 minutes on such a
machine, so the finding stands in signoff/pending. The fault reruns at their three corners cost as much as the
model bench itself, because fault_circuit_model aims at phase_margin, a row at every corner, while the one-corner
jitter row still misses on the clean design. The next cuts are the model bench's window and drift walks (462 to
716 s and 227 to 409 s a run), the loop bench's run transistor_hold (654 to 714 s) and the standby bench's 42
runs a corner.

.. list-table:: Costly single runs in the final CI run (seconds of one thread)
   :header-rows: 1

   * - run
     - tt
     - ss
     - ff
   * - model, ring window walk
     - 463
     - 716
     - 470
   * - model, drift walks at the other temperature ends
     - 239 and 227
     - 409
     - 249
   * - model, impulse-sensitivity kick run
     - 316
     -
     -
   * - loop, run transistor_hold (three cycles on transistors)
     - 714
     - 654
     - 521 (ramped start, no divided edge)
   * - loop, run settle (240 ns)
     - 391
     - 418
     -
   * - loop, band walk
     - 164
     - 150
     - 203

The 2 ps step cap is a trap of the kit (at 3 and 5 ps, trap or gear, runs stop with "timestep too small" on static
nodes), and band steps of the slice ring that flip several bits need 1.5 ps, so the time is won by simulating fewer
nanoseconds. The benches' ``minutes`` in signoff/vane_quad.toml are wall-time limits with room for a loaded
machine: ring 20, model 60 and loop 75.
