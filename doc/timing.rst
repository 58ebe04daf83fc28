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
     - 3.5 / 3.4
     - 3.9 / 4.0
     - 4.0 / 3.8
     - 22.7
   * - model
     - 14.8
     - 13.6
     - 9.1
     - 37.5
   * - model under fault_circuit_model
     - 17.1
     - 15.6
     - 10.1
     - 42.8
   * - loop
     - 14.3
     - 14.0
     - 20.4 (transistor_hold from run hold_levels)
     - 48.7
   * - quad (20 seeds)
     - 11.4
     - 10.2
     - 16.1 (seed 111 loses ck90, the bench fails)
     - 37.7
   * - spur
     -
     - 3.0
     -
     - 3.0
   * - standby (20 seeds)
     - 1.3
     - 1.2
     - 1.3
     - 3.8
   * - divspeed (ten cases in one transient)
     - 3.3
     - 3.6
     - 3.3
     - 10.1
   * - biasmc (20 seeds, operating points), and under fault_circuit_row
     - 0.2 and 0.1
     - 0.2 and 0.1
     - 0.2 and 0.1
     - 0.9
   * - logic, and logic under fault_logic
     - 0.4 and 0.9
     -
     -
     - 1.3
   * - flow (CPU of every step), and flow under fault_layout
     - 11.6 and 10.5
     -
     -
     - 22.1

The bench runs add up to 230.8 minutes. The whole job, with the Python installation, ``make test`` (lint,
synthesis and pytest) and the sign-off, took 235.3 minutes of user CPU and 1.9 minutes of system CPU, 237.2 in all,
and 3,775 s (63 minutes) of wall time. No bench run passed 40 minutes. The longest was the loop bench at ff
(20.4 minutes), because its transistor hold starts from the levels of run hold_levels.

Against the CI run before this revision (239.6 minutes of user CPU on a machine loaded by other runs), the flow
bench and its layout fault added 22.1 minutes, and the circuit fault on biasmc 0.3. The same benches ran faster on
the quiet machine (ring 22.7 minutes against 37.5, quad 37.7 against 60.1), so the job still fits the 240
core-minutes of user CPU. On a machine with 2 cores, where ``signoff run`` runs two benches at a time, it would take
about 119 minutes (the CPU over two cores). That misses the aim of 160 core-minutes and sits at CI's limit of
120 minutes on such a machine, so the finding stands in signoff/pending. The fault reruns cost 54.5 minutes, of
which fault_circuit_model's three model benches take 42.8, and the quad bench at ff runs 20 seeds before it fails.

Runs outside CI
---------------

``make wire2x`` reruns every bench behind a row with the wire loads doubled. Its bench runs add up to 231.8
minutes (single-thread run times of the revision before this one, on a loaded machine), of which the loop bench took 21.0, 18.9 and 24.4 minutes
at tt, ss and ff. ``make quad200`` runs 400 seeds. Its logged run times add up to 709 minutes, but it ran at a
lower priority beside CI and the other benches, so that sum is mostly waiting. From the CPU of a seed in doc/quad.rst
(45 s at tt, 63 s at ff) and of the band search, it needs about 165 CPU-minutes at tt and 290 at ff, so it is
kept out of CI.

``make ringsweep-corners`` runs the ringsweep bench at tt, ss and ff for the datasheet's tuning plot. Its runs
took 968, 1632 and 1357 s of CPU (user and system of each ``signoff sim`` run, 66 minutes in all), two at a time
on a shared machine.

``make -j3 crossings`` runs each block's shortest bench at four crossings of the corners, 36 bench runs that took
144.0 CPU-minutes on this machine, and the reruns of two benches repaired at their crossings took 20.0 more
(doc/crossings.rst gives each run's CPU). ``make wire2x-flow`` runs the flow bench once (10.1 CPU-minutes) and
times its routed block twice more (0.4 CPU-minute).

.. list-table:: Costly single runs in the final CI run (seconds of one thread, sign-off phase; fault phase in parentheses)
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
nodes), and band steps of the slice ring that flip several bits need 1.5 ps, so the time is won by simulating fewer
nanoseconds. The benches' ``minutes`` in signoff/vane_quad.toml are wall-time limits with room for a loaded
machine: ring 20, model 60, loop 75, quad 80, flow 30 and spur 15.
