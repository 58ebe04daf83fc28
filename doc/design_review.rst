Design review
=============

The plan was reviewed before any circuit was designed, and again in a second round of cases worked from the plan
and the specification. Each finding below gives the failing case, its severity, the fix in the design and the test
or run that covers it. A finding whose part is not built yet names the part that will carry its test, and stands in
signoff/pending until then.

Severity is *blocks* (a row or function fails), *costs* (margin is lost) or *functional* (a logic fault).

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The ring's tuning was undefined. With resistor loads the delay is 0.69 RC and Kvco is near zero; with vctrl on
       the whole tail Kvco/f is 6 to 44 times the budget.
     - blocks range, bands, bandwidth and lock
     - Replica-biased PMOS loads hold the swing, so f follows the slice current. Bands enable unit slices biased
       from iref, and vctrl steers a tuning current of about 20 % of every enabled slice.
     - The ring tuning sweep (``make ringsweep``, bench ringsweep) at tt over the lowest, middle and highest band. The loop bench prints Kvco at five points of the band it uses.
   * - DR-2
     - The ports could not carry the start-up sequence: no preset switch on the pump, no reset on the 2/3 cell,
       iref_cml and the bias enable unconnected.
     - blocks the search preset and a defined lock start
     - Preset transmission gates to vlo, vref and vhi in vq_pump, rst_n on vq_div23 released through two flip-flops
       on ckd in vq_divchain, iref to the ring and buffers, and a bias_en pin.
     - tests/test_connectivity.py (in ``make test``) and The divider reset bench (``make divreset``): release at 16 phases of ckd for N = 8, 12 and 15, counting the first fb edge from the release edge.
   * - DR-3
     - NMOS folding pairs at vref near 0.35 V leave their tail 0.05 V, so the fold's shoulders come out low by an
       uncontrolled factor.
     - costs bw_min margin and gain spread
     - Complementary fold on one vref. The NMOS pair works above vref, the PMOS pair below, slvt devices, every tail
       at 0.12 V or more.
     - The fold bench (``make fold``): vctrl in 10 mV steps with vref nominal and ±50 mV, shoulder error and tail margin from the operating points.
   * - DR-4
     - A single-type unity-gain buffer in the pump has a dead band of 0.04 to 0.10 V around 0.35 V, where the preset
       and most lock points sit, so the steered source recharges and up and down differ by 10 %.
     - costs pump match and spur margin
     - Rail-to-rail buffer with slvt NMOS and PMOS input pairs over the whole window at 0.665 V and −40 °C.
     - The pump bench (``make pump``): dummy error, up and down match and net charge over the window, and a 1 ns phase-error step into the filter.
   * - DR-5
     - With two-input buffers the ring nodes carried one or two buffer inputs, which cost 1.2 to 1.8° of the 3°
       spacing before mismatch. The dummies' bias was missing from the power budget.
     - costs phase spacing and power margin
     - Whole-buffer dummies on (o2n, o2p), (o4p, o4n) and (o4n, o4p), so every ring node drives exactly two inputs.
       Eight buffers are in the power budget.
     - The quadrature bench without mismatch (``make quadnom``) at 3.75 GHz, with the ring node capacitances, and the power of the eight buffers.
   * - DR-6
     - A band chosen at −40 °C leaves the window when the die reaches 125 °C, and lock is lost with no row to see it.
     - blocks lock over temperature
     - Ring f(T) held small at a fixed band and vctrl, each band's range covers half a step plus the drift, and a
       loss of lock starts a new search.
     - The row drift_margin in the model bench, and df/dT per band in the ring bench (not built yet).
   * - DR-7
     - A search judged at vref alone rejects range edges that the ring rows pass, such as the top band at ss.
     - blocks the range edges at ss and ff
     - An end band is kept when the target lies within its reach counted at vc_lo or vc_hi.
     - Logic-bench cases of a target between f(vref) and the window top, and beyond it (not built yet).
   * - DR-8
     - The loop-gain window was stated as × 0.72 to × 1.40, but with each corner's passives it is × 0.757 to × 1.394.
     - blocks bw_min or bw_max at a corner
     - Window restated, spread within a corner 1.25 or less, nominal centred at 41 µA, and a 2-bit Icp trim in
       reserve.
     - A model unit test at × 0.757 with slow passives and × 1.394 with fast ones (not built yet).
   * - DR-9
     - One buffer alone uses the quadrature allowance, since a 10 mV offset at a 7 to 14 V/ns slope moves an edge
       0.7 to 1.4 ps.
     - blocks phase spacing and likely duty cycle
     - Edge taken at the differential crossing by resistor loads, and every edge-path device repeated as 4 to 12
       instances.
     - The edge-path instance counts of vq_cml2cmos (doc/blocks/vq_cml2cmos.rst). The quad bench with 20 seeds at every corner is not built yet.
   * - DR-10
     - A DIV write outside LOCKED kept the band found for the old N, so 8 to 15 in STANDBY rails vctrl and nothing
       searches again.
     - functional
     - The N a band was found for is stored, and a DIV write in any state restarts the search.
     - Logic-bench cases of DIV writes in every state (not built yet).
   * - DR-11
     - Six ring runs and a closed loop at 1 ps steps pass the CI time.
     - costs the CI aim, or a time-out
     - The ring bench measures only the covering bands plus a neighbour, and the timed runs set each bench's minutes.
     - One ring transient with its buffers and the closed loop on transistors were timed at tt (doc/timing.rst), and each bench's minutes are set from them.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - No bench ran the divider at 3.75 GHz, or its two fastest cells in divide-by-3. A first cell too slow at ss
       would make N = 15 divide by 14, and every count-based check would still pass with the output 250 MHz low.
     - blocks range and lock at ss
     - A gating bench runs the transistor chain at every N from 8 to 15 at its output frequency, and at N = 14 and
       15 at 30 % overspeed, at every corner.
     - The bench divspeed and the project's row divider_counts (no wrong count at any corner).
   * - R2-2
     - The bandwidth rows were taken only at the window ends, missing the gain peak near vref where the loop locks.
     - blocks bw_max and phase margin
     - The bandwidth and phase-margin figures are the worst over a vctrl sweep that includes vref, the measured gain
       peak and both window ends, in every band used.
     - The model bench (not built yet); the rule is part of its description in signoff/pending.
   * - R2-3
     - The model-agreement figure divided the RMS difference by the step size over the whole run, so a model with
       twice the loop gain passed at 12 %.
     - blocks model agreement as a guard
     - The RMS difference is divided by the RMS of the transistors' phase error over the same samples.
     - The loop bench's comparison (not built yet, as the model is not); the rule is in signoff/pending.
   * - R2-4
     - With the ring gated in standby, every stage could rest with both outputs at vdd, so each buffer sits at its
       switching point and the clocks chatter or draw crowbar current.
     - blocks standby
     - The ring parks every stage with p and n at opposite full-swing levels when en is low.
     - The bench standby: the ring gated and the eight buffers over 20 mismatch seeds, counting outputs that are not static at a rail.
