Closing the loop
================

The loop was first closed with behavioural stand-ins for every block but the filter, and the blocks were then
swapped for their transistors. The stand-ins are in spice/behav/. The loop bench's library swaps them into the
top level by name (``loop::top``), so a run can hold any mix of stand-ins and transistor cells.

.. list-table:: closing runs at tt
   :header-rows: 1

   * - blocks on transistors
     - run
     - outcome
   * - filter only
     - 240 ns, every other block behavioural
     - settled from −0.63 ns to 10 ps, with a slow tail from the filter zero
   * - detector and pump
     - operating point
     - failed: the detector's state is undefined at DC (see doc/failures.rst), fixed with .ic on its outputs
   * - bias, fold, pump, detector, each alone and in pairs
     - 4 ns
     - started and ran
   * - every block
     - operating point with an .ic kick on the ring
     - failed, fixed by starting the ring from its parked state
   * - every block
     - 3 ns and 6 ns
     - ran, the ring at 2.8 GHz at band 16 of the first ring; about 25 s of CPU for each ns simulated

With every block on transistors the loop cannot settle from its release phase error within 30 minutes, so the
loop bench uses the two runs that the specification allows. Run ``settle`` holds the detector, pump, fold, bias
and filter on transistors, with the oscillator and divider fitted at the corner: the frequency against control
voltage at the chosen band is measured on the transistor ring, and the divider's release latency on the
transistor chain. Run ``transistor_hold`` holds every block on transistors for ten reference cycles, started in
lock, and checks the divider's count and the sign of the correction.
