Simulation time
===============

The closed loop and the ring are the costly runs. Every figure below is the wall time of one ngspice run on one
thread at tt, from the runs named, on the 8-core machine that the project is built on, with other runs sharing it.

.. list-table::
   :header-rows: 1

   * - run
     - simulated
     - wall time
   * - one ring transient with bias and eight buffers (about 850 transistors, 2 ps step)
     - 1.9 ns
     - 47 to 81 s
   * - loop bench, run transistor_start (every block, about 1,080 transistors, KLU, 2 ps step)
     - 6.6 ns
     - 167 to 170 s
   * - loop bench, run transistor_hold (the same circuit)
     - 47.5 ns
     - 1,117 to 1,284 s
   * - loop bench, run settle (detector, pump, fold, bias and filter on transistors)
     - 400 ns
     - 293 s
   * - loop bench, pump currents over the window (operating points)
     - 5 points
     - 4 to 5 s

The whole loop on transistors costs about 25 s for each ns simulated, so ten reference cycles take about 20
minutes and a settling run from the release phase error would take over two hours. The loop bench therefore
settles on the fitted oscillator and divider and holds ten cycles on transistors. The whole loop bench takes about
33 minutes at tt, of which the band search and the five-point ring curve take about 8.

The benches' ``minutes`` in signoff/vane_quad.toml are set from these times with room for a loaded machine:
loop 75 and ring 75 (the slow corner walks more bands), ringsweep 60, divreset and divspeed 30. ``signoff run`` runs the corners side by side, so CI's
wall time is set by the slowest run of the loop and ring benches.
