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

With every block on transistors the loop costs about 45 s of CPU for each nanosecond simulated, so it cannot
settle from its release phase error within a bench run. The loop bench therefore splits the work into two runs.

Run ``transistor_hold`` holds every block on transistors for ten reference cycles. The ring is started from park
by ``ring_en``, the divider reset is released at 1 ns, and the first reference edge is placed 150 ps ahead of the
predicted first divided edge, so fb starts 150 ps late. The reference starts one period before that edge, so that
its first edge clears the DN state that the divider's reset leaves in the detector (``fb`` lifts as the divider
settles into its reset). The pump is enabled 0.5 ns after the edge pair, and the run stops 0.5 ns after the tenth
reference cycle. A late fb was chosen because the sequencer's own start leaves fb
late at its first pump pulse (by the divider's latency beyond one reference period), so the hold shows the
correction that the start relies on. The run first serves as the start measurement: the first divided edge gives
the release latency in clock cycles, and the divider clock over the 3 ns before the pump starts gives the loop's
own frequency at the preset. It then checks that every divided period counts N and that the correction has the
right sign, and it gives the analog power of every block but seven buffers. The correction is right when vctrl moves with the mean phase error and
the phase error's change per cycle falls by more than 0.5 ps below its first value (rises, for an early fb). The
lowest change is taken rather than the last, because within ten cycles the loop passes its lock point and the
change turns back.

No figure reads the outputs of ck0, ck90, ck180, ck270 and the three dummy buffers, so run ``transistor_hold``
runs those seven as input copies (``model::input_stage``, as in the model bench's walks): every device of the
buffer but the output driver, which give the ring the frequency that the whole buffers give to within 0.04 %
(doc/model.rst). Their outputs stay open and carry neither the user's loads nor wire load. ``loop::buffers`` puts the seven on a supply branch of their own
inside vq_pll (vcopies, metered by a 0 V source), and the hold's power figure (power_core_mw) leaves that branch
out. Run ``buffer_power`` gives the rest: the same deck with every buffer whole and the user's loads on, the pump
off and the reference held low, at the hold's band, trim code and preset. It averages the metered branch over two
periods of ckd from its first rising edge after 1.5 ns (power_buffers_mw). The ckd buffer is whole in both runs
and counted in the hold. With the unit-instance ring and the self-biased buffer, vq_pll in the hold deck holds
2,157 unit transistors with the buffers whole and 2,045 with the copies (56 of a buffer's 72). doc/timing.rst has
the counts of the earlier circuit (1,472 and 987).

The hold and run buffer_power run at the maximum step that the band walk of the same bench ran at. At ff_0p735v_m40c a 2 ps walk stops
with "timestep too small" and so does a 2 ps hold, so the walk starts at 1.5 ps at the fast process, as in the
ring bench, and the hold and buffer_power run at 1.5 ps there without repeating a failed attempt.

Where the whole loop's operating point fails, the hold is solved again from given levels. Run ``hold_levels``
solves the same deck with the buffers and the divider swapped for their stand-ins (spice/behav) and the detector's
outputs left free, and writes the level of every node. Run ``transistor_hold`` then solves its operating point
with the levels of the bias, fold and pump as nodesets (figure hold_nodesets = 1), which leaves the divider's and
the detector's states to the deck. Where that fails too, it starts at all of the levels (.ic on every node that no
source of the deck holds, uic, figure hold_handover = 1) with every supply at its level from time zero, and the
ring's enable, the divider's release, the reference and the pump keep the times they have after an operating
point. The operating point turns on source stepping, which passes or fails with small changes anywhere in the
deck, so which path a corner takes is printed in its log. At ff_0p735v_m40c the solve from zero fails with either
the buffers or the divider on transistors and converges with both as stand-ins. The nodes inside the buffers and the divider start at zero and
settle within 0.1 ns, before the ring is enabled. The divider lifts ``fb`` as it settles into its reset, so the
hold counts divided periods only from edges after the divider's release.

Run ``settle`` holds the detector, pump, fold, bias and filter on transistors, with the oscillator and divider
fitted at the corner, and starts as the sequencer leaves CLOSE. vctrl and the filter's capacitors start at vref
(the bias's level at the corner, from run references), the band is the one the search picks, and the divider is
released on the first reference edge (ref edge 0, 0.5 ns) through the logic's delay of 50 ps. The pump is enabled on
ref edge e + 2, where e is the first reference edge after the first divided edge, as the sequencer's
synchroniser gives it. The bench predicts e from the fitted divider's latency and its frequency at vref, and fails
when the run's first divided edge falls outside ref edges e − 1 and e. At N = 12 the first divided edge comes
between ref edges 1 and 2, so the pump is enabled on edge 4 and its first pulse carries only the loop's phase
error then, about 330 ps with fb late at tt.

The run's length comes from the model's cold start on the same sequence, curve, pump currents and filter
(``python -m model.sequence``). The run lasts until the model's phase error stays within 5 ps, a quarter of the
lock limit, with a quarter of that time to spare, and then the 20 reference cycles that the lock error is taken
over. The model's time to 20 ps is printed as cold_lock_us. The lock error and the static offset are
taken over the last 20 reference cycles. settle_us is the time from ref edge 0 to the reference edge from which
the phase error stays within 20 ps, the lock row's limit, and it is printed beside the model's.

Where the operating point of run ``settle`` fails with the detector's outputs forced, as at ff_0p735v_m40c, the run
is repeated with them as nodesets. The run takes a 4 ps maximum step at the slow process and 3 ps at the
typical and fast ones, where 4 ps stops with "timestep too small" in the first cycles. Where 4 ps stops at
a slow-process corner, it runs again at 3 ps. The detector sees a reference edge and a divided edge before the pump is
enabled, so its start does not reach the loop.

Band and trim
-------------

The band is chosen as the search does, as the one nearest 3 GHz at vref. A probe of bands 12 and 20 at vref on the
bias and ring alone, fitted by a power of the band code, names the two bands around the target, and one ring walk
takes both at vlo, vref and vhi with the buffers and loads of vq_pll. The trim code follows the count rule of
model.trim from the chosen band's frequencies at vlo and vhi, and it is driven on ``t0``, ``t1`` and ``t2`` in
every run. Kvco·Icp is reported at the three walked points with the pump current at the trim code, from operating
points.

The model is compared with the hold on the walked curve, shifted to the loop's own frequency, with the pump
currents at code 3 (the model applies the trim itself), the filter values of the corner and the static offset of
run ``settle``.

Results
-------

The figures below come from ``signoff sim signoff/vane_quad.toml loop --corner CORNER`` on the schematics, one
run a corner (doc/timing.rst gives their CPU). The lock error, static offset, start error and settle time are from
run ``settle``, the count, correction and cycles held from run ``transistor_hold``, the analog power from runs
``transistor_hold`` and ``buffer_power`` (before the copies, from run ``transistor_hold`` alone), and the mismatch
compares the model with that run. The logic's power is OpenSTA's report at 250 MHz on the typical Liberty with
0.1 toggles a net a cycle.

.. list-table:: loop bench at 3 GHz (N = 12)
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - band, trim code (count spread)
     - 15, 4 (57)
     - 19, 4 (55)
     - 11, 4 (53)
   * - Kvco·Icp spread over vlo, vref and vhi
     - 1.31
     - 1.35
     - 1.30
   * - run transistor_hold: start, maximum step
     - operating point, 2 ps
     - operating point, 2 ps
     - operating point, 1.5 ps
   * - cycles held, count errors, correction sign
     - 10, 0 of 10, right
     - 10, 0 of 10, right
     - 10, 0 of 10, right
   * - phase error at ref edge 0 and 10 of the hold
     - +135.3, −6.4 ps
     - +153.6, −33.3 ps
     - +119.8, −7.5 ps
   * - step_mismatch_pct (limit 20)
     - 2.02
     - 3.59
     - 0.52
   * - run settle: first divided edge, against the prediction
     - 5.045 ns, +19.0 ps
     - 5.157 ns, +18.9 ps
     - 5.050 ns, +18.2 ps
   * - start_error_ps (ref edge 1, pump off)
     - +526.3
     - +637.3
     - +533.4
   * - settle_us to 20 ps, model's cold_lock_us
     - 0.228, 0.228
     - 0.168, 0.132
     - 0.176, 0.180
   * - lock_error_ps (limit 20)
     - 2.33
     - 3.59
     - 1.98
   * - static_offset_ps
     - −2.12
     - −2.73
     - −1.78
   * - power_analog_mw + power_logic_mw
     - 2.43 + 0.068
     - 2.21 + 0.068
     - 2.77 + 0.068

The first divided edge of run settle comes between ref edges 1 and 2 at every corner, so e is 2 and the pump is
enabled on ref edge 4. The phase error of ref edge 1 (start_error_ps) is the divider's latency beyond one period,
and the fitted ring at vref runs 1.7 % fast at tt, so by ref edge 4 the first pump pulse is about 330 ps. The loop
overshoots to about −280 ps at tt and then settles on the filter zero's slow tail. At ss the transistors reach
20 ps 36 ns later than the model and overshoot further (−62 against −37 ps), and at tt and ff the two agree
within 4 ns.

At ff_0p735v_m40c run ``transistor_hold`` solved its own operating point in these runs, and run ``settle`` solved
its own only with the detector's outputs as nodesets and stopped at 4 ps, so it ran at 3 ps. Where the whole
loop's operating point fails, run ``hold_levels`` gives the nodesets or the start (see above).
