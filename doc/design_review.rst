Design review
=============

The plan was reviewed before any circuit was designed, and again in a second round of cases worked from the plan
and the specification. Each finding below gives the failing case, its severity, the fix in the design and the test
or run that covers it. A finding that is not met stands in signoff/pending.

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
       from iref, and vctrl steers a tuning current of about 20 % of every enabled slice. The third round replaced this ring (R3-2).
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
     - The row drift_margin in the model bench, which walks every band the search picks at both window ends at
       the other temperature end (+86.2, +72.2 and +105.1 mV at tt, ss and ff, model).
   * - DR-7
     - A search judged at vref alone rejects range edges that the ring rows pass, such as the top band at ss.
     - blocks the range edges at ss and ff
     - An end band is kept when the target lies within its reach counted at vc_lo or vc_hi.
     - Logic-bench cases top_band_reach (locks in band 31) and beyond_top_band (ends in CAL_FAIL).
   * - DR-8
     - The loop-gain window was stated as × 0.72 to × 1.40, but with each corner's passives it is × 0.757 to × 1.394.
     - blocks bw_min or bw_max at a corner
     - Window restated, spread within a corner 1.25 or less, nominal centred at 41 µA, and a 2-bit Icp trim in
       reserve.
     - A model unit test at × 0.757 with slow passives and × 1.394 with fast ones. It stays as a listed miss: the
       model gives 10.25 and 20.54 MHz, and reaches 10 and 20 MHz at × 0.740 and × 1.363.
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
     - Logic-bench cases div_8_15_* and div_15_8_*, a DIV write landing in STANDBY, SEARCH, ACQUIRE and WAKE.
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
     - The model bench's rows bw_min, bw_max and phase_margin.
   * - R2-3
     - The model-agreement figure divided the RMS difference by the step size over the whole run, so a model with
       twice the loop gain passed at 12 %.
     - blocks model agreement as a guard
     - The RMS difference is divided by the RMS of the transistors' phase error over the same samples.
     - The loop bench's step_mismatch_pct (model.step), with tests that identical waves give 0 and a model with
       twice the gain is caught.
   * - R2-4
     - With the ring gated in standby, every stage could rest with both outputs at vdd, so each buffer sits at its
       switching point and the clocks chatter or draw crowbar current.
     - blocks standby
     - The ring parks every stage with p and n at opposite full-swing levels when en is low.
     - The bench standby: the ring gated and the eight buffers over 20 mismatch seeds, counting outputs that are not static at a rail.

Third round
-----------

The third round reviewed the first closed loop on transistors. Each run named below is a ``signoff sim
signoff/vane_quad.toml BENCH --corner CORNER`` on the schematics, and a model figure says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - The ring bench stopped at −40 °C at every corner. With .ic on o1p and o1n the transient's initial point
       failed, while a plain operating point converged on the same deck.
     - blocks the range rows and lock at ff
     - The ring starts from park by en, with a 25 °C parked operating point as nodesets, and times each point
       once settled. Runs at ff use a 1.5 ps step.
     - The ring bench at tt, ss and ff with ``--at temp=-40`` and ``--at temp=125``: all six points run and meet
       range_low, range_high and band_overlap (doc/blocks/vq_ring.rst).
   * - R3-2
     - Loop gain at ss was about 0.37 of tt's. Above band 17 at ss the ring's frequency stopped following the band
       current, Kvco/f fell from 0.8 to 0.34 /V and no band reached 3.75 GHz. Run settle at ss ended at 24.7 ps.
     - blocks bw_min, phase margin, range_high and lock at ss
     - A ring of 31 unit slices a stage with fixed main tails and a feed-forward tuning pair whose current
       vctrl/Rvi is set by a rail-to-rail amplifier, so Kvco/f is a resistor ratio (band means 0.653 to 0.822 /V at
       all six points). The fold is shaped to the ring's Kvco, which is flat to vref and rises above it. The logic
       counts fb at vc_lo and vc_hi and sets a 3-bit Icp trim, (5 + k)/8, by the same rule as model/trim.py.
     - Ring bench and ringsweep at six points. Model bench at tt, ss and ff in the final CI run: bandwidth 11.8 to
       17.3, 14.0 to 18.1 and 12.8 to 15.2 MHz, phase margin 56.9° or more (model). Loop bench at ss: lock error
       2.78 ps.
   * - R3-3
     - Run settle at tt ended on a static phase offset of −7.4 ps.
     - costs lock and spur margin
     - The flip-flops tripped at the evaluating NMOS's threshold, so the fitted oscillator's slow fb edge was read
       about 8 ps late. Input inverters with their threshold near vdd/2 now drive both detector inputs, and the
       pump's switches are matched in timing (net charge at zero error 1.7 %, 3.4 % and 1.6 % at tt, ss and ff).
     - The loop bench prints static_offset_ps at every corner (−2.66 ps at tt and −2.28 ps at ss in run settle of
       the final CI run; ff gives no value, see signoff/pending). Settle runs of the loop alone: −2.77 ps at tt and
       −1.07 ps at ss (doc/blocks/vq_pfd.rst).
   * - R3-4
     - One mismatch seed of the standby bench halved the bias output currents.
     - blocks range and quadrature under mismatch
     - The bias mirrors are degenerated and built of eight instances each.
     - The bench biasmc (rows bias_mismatch_current, bias_mismatch_vref and bias_mismatch_window) over 20 fixed
       seeds at every corner, and the standby bench.
   * - R3-5
     - The ring bench and quadnom loaded each phase with one 3-fin device a side.
     - costs range and quadrature accuracy
     - Every ring deck takes its load from loop::load (10 fF and an INVx2 input).
     - Reruns of the ring bench (six points), quadnom at tt (0.0025° and 0.097 % at 3.75 GHz), standby at tt, ss
       and ff (0 unparked outputs) and ringsweep (six points).
   * - R3-6
     - The last CI spent 161 core-minutes in ngspice with benches failing early, and the plan's benches would have
       passed CI's limit.
     - blocks landing
     - Every ring deck walks its bands and control points in one transient. The loop bench measures only the
       N = 12 band at three points and holds three cycles on transistors. The model bench carries the sweeps and
       sets each dwell from the settling it measures.
     - doc/timing.rst: the run time of every bench run of the final CI run and the 2-core estimate, which misses
       the aim (about 120 minutes on 2 cores; signoff/pending).
   * - R3-7
     - The power row's figure is the loop bench's, but the logic's share was to come from another bench.
     - blocks the power row
     - The loop bench synthesises rtl/ with Yosys and adds OpenSTA's report_power on the typical Liberty at
       250 MHz, with 0.1 toggles a net a cycle, to the analog power of run transistor_hold.
     - The power row at tt: 2.49 mW (2.43 mW analog and 0.068 mW logic, loop bench in the final CI run).
   * - R3-8
     - A quad bench whose seed count followed the time budget would end near 5 seeds, whose worst sits near 2.0 σ
       instead of the 2.6 σ that the budget of 0.61 ps a tap assumes.
     - costs phase_spacing as a guard
     - Twenty fixed seeds, 101 to 120, are a constant of the bench, and each seed is one transient of about
       1.5 ns from park.
     - The quad bench at tt, ss and ff (doc/quad.rst), and ``make quad200``, 200 seeds at tt and ff outside CI.
   * - R3-9
     - The quad bench draws 10 mV for every transistor instance whatever its fins, and the ring's stage devices
       and tail reference mirrors are one instance each, so a band bit of 16 units or a 38-fin mirror carries a
       full 10 mV. The bench gives 20.47° and 18.43 % at tt and 18.88° and 15.69 % at ss.
     - blocks phase_spacing and duty_cycle
     - Not met yet. The ring as unit instances, the tail reference mirrors as unit instances and 12 buffer
       inputs a side give 7.48° and 2.14 % at tt and 5.97° and 2.17 % at ff over 20 seeds (attempt 2, netlists
       outside spice/). The rms spacing error of 3.7° must fall to about 1.15°, which repetition alone reaches
       only at about ten times the instances and the CPU.
     - The quad bench over 20 seeds at tt and ff on the attempt's netlists, and three attempts on seeds 111, 101
       and 102 at tt (doc/quad.rst).
   * - R3-10
     - Under mismatch a buffer output can stop. With seed 111 at ff, about 26 mV across each of the ring's two
       single-instance tail reference mirrors cuts the ring's swing from 0.233 V to 0.07 V, and the ck90
       buffer's own offsets then hold its latch, so ck90 stays low.
     - blocks the quadrature outputs and the quad bench at ff
     - The ring's reference mirrors are unit instances in spice/, and every one of the 20 seeds toggles at ff in
       the final CI run.
     - The quad bench at ff in the CI run of commit 90f320e (every seed toggles), and ``make quad200`` on the
       circuit in spice/ at commit ea5128a, where every one of 200 seeds toggles all four clocks at tt and at ff
       (doc/datasheet.rst). With the single-instance references, seed 111 stopped ck90, and the same run lost
       ck90 on seed 8 of 200 at tt and on seeds 8, 48 and 111 at ff.
   * - R3-11
     - Near lock the detector and pump move the net charge by 1.32 to 1.33 times Icp for each picosecond of fb's
       delay, while the model's loop gain takes Icp alone.
     - costs bw_max margin
     - Traced and fixed under R4-1 below.
     - The spur bench prints charge_gain_ratio at every corner: 1.324 at ss, 1.318 at tt and 1.327 at ff
       (doc/spur.rst).
   * - R3-12
     - The whole loop's operating point failed at ff_0p735v_m40c, and at tt_0p70v_25c with cwire at 0.3 fF at a
       preset of 0.3225 V, so lock_corners and model_agreement had no value at ff. The ramped start that stood in
       left the bias's set point (C1, about 70 ns) at 0.02 V of its 0.32 V when the pump started, and the hold
       corrected with the wrong sign.
     - blocks lock_corners and model_agreement at ff
     - At ff the deck solves with the buffers and the divider as stand-ins and fails with either on transistors,
       so their latches and keepers leave it without a solve. Run hold_levels solves that deck, and run
       transistor_hold starts at its node levels (.ic, uic) on transistors in every block, on the times of an
       operating point. Run settle is repeated with the detector's outputs as nodesets where its own solve fails.
     - Loop bench at ff: lock error 2.58 ps, model against transistors 7.34 %, 0 of 3 count errors, right sign. At
       tt with cwire at 0.3 fF: 4.07 ps and 4.04 %. tt and ss keep their operating point and figures.
       tests/test_loop_tcl.py covers hold_levels, the start and the detector nodesets.

Fourth round
------------

The fourth round read the landed design beside a clean-clone CI run: the netlists, the loop, quad and spur
benches, the model and the logic. A finding whose test or run is still to come stands in signoff/pending under the
key named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - The detector and pump move 1.318, 1.324 and 1.327 times Icp of charge a picosecond near lock at tt, ss and
       ff (spur bench, charge_gain_ratio), while the model takes Icp. With the measured gain the greatest bandwidth
       is about 23.6 MHz at tt, 24.0 at ss and 20.9 at ff, and the phase margin at ss about 52°.
     - blocks bw_max at every corner
     - The detector's 2-fin state inverters were still rising when the reset came, so the state that fired last
       fell sooner and the pulse widths moved apart by 1.14 ps a picosecond (doc/failures.rst). They are 4 fins
       now, and the gain at tt fell from 1.221 to 1.073. The model bench measures the gain at the N = 12 lock
       point (benches/model_gain.sp) and the loop takes Icp times it, and the plant adds the matching excess
       charge. Icp was lowered to 3.625 x I_ctl (116-fin sink) to re-centre the bandwidth. At ff the loop
       bench's whole-loop start (run hold_levels) no longer solves with the 4-fin inverters, so lock_corners and
       model_agreement at ff stand in signoff/pending (doc/failures.rst).
     - Model bench at three corners: gain_ratio 1.073, 1.081 and 1.061 at tt, ss and ff, bandwidth 11.50 to
       16.78, 13.71 to 17.71 and 12.28 to 14.58 MHz, phase margin 58.38°, 57.10° and 57.72° (doc/model.rst).
       The loopgain bench's row lock_phase_margin at every corner, which fault_circuit_model fails.
   * - R4-2
     - Run transistor_hold lasts three reference cycles where the fallback asks ten. Over three cycles the
       model's agreement cannot see a 32 % gain error (8.3 % against 22.5 % over ten, the model against itself).
     - weakens lock_corners and model_agreement
     - Run transistor_hold now lasts ten reference cycles on transistors from a step of 150 ps with fb late, and
       step_mismatch_pct compares the model with those ten cycles. The hold starts at the step the band walk ran
       at, and the transistor runs take reltol at 1e-2 (doc/timing.rst).
     - The loop bench at three corners (doc/closing.rst), which prints hold_cycles = 10 with count_errors,
       correction_right and step_mismatch_pct from those cycles.
   * - R4-3
     - No run shows the sequencer's own start. ACQUIRE raises pump_en and div_rst_n on one ref edge, so the
       detector drives full UP for about 4.5 ns before the first divided edge.
     - weakens the lock rows and start-up margin
     - In rtl/, the edge that enters ACQUIRE (from CLOSE or WAKE) releases the divider with the pump off, and the
       pump is enabled on the second ref edge after e, the edge that samples the first divided edge (e = 2, pump
       on edge 4). The lock windows open with the pump. The model and run settle follow the same rule
       (model.sequence.PUMP_ENABLE_EDGES, loop::enable_edges). Run settle starts from vctrl and the filter at
       vref, releases the divider on ref edge 0, checks e against its own first divided edge and lasts the
       model's cold start with a quarter to spare and 20 cycles.
     - Logic-bench case sequencer_start (e = 2 and the pump on edge 4 after CLOSE and after WAKE), in the logic
       run of doc/logic.rst; run settle of the loop bench at three corners (lock_error_ps, settle_us beside the
       model's cold_lock_us), and the model bench's cold_lock_us and relock_us on the same sequence
       (doc/model.rst).
   * - R4-4
     - A legal LDCFG.LIMIT of 1 never locks, because ACQUIRE needs two good windows but restarts after the first.
     - functional
     - LDCFG.LIMIT must be 2 or more, since lock takes two windows. A write of 0 or 1 answers pslverr and LDCFG
       keeps the value it held.
     - Logic-bench cases limit_one (refused, LDCFG keeps LIMIT 3, then locks) and limit_two (locks in its first
       ACQUIRE), in ``signoff sim signoff/vane_quad.toml logic --corner tt_0p70v_25c`` with no failure.
   * - R4-5
     - With the reference lost while locked, every flop stops on ref, STATUS.LOCKED stays set, LOL never sets and
       the detector left in DN pulls vctrl to ground.
     - functional, loss of lock
     - vq_ref_watchdog, clocked by fb, counts the fb edges on which a 3-bit Gray count of ref has not moved and,
       after 8, takes pump_en_o low at the pin. When ref returns, the sequencer sets LOL and searches again. The
       crossings are bounded in flow/constraints.sdc.
     - Logic-bench cases reference_stop (pump_en_o low on fb edge 11, LOL set, lock again) and
       reference_stop_search, and the reset test (two trips, no unknown output), in the same logic run. The flow
       bench with the watchdog: setup slack 0.295 ns, hold slack 0.017 ns, no route violation (doc/flow.rst).
   * - R4-6
     - Quadrature misses by a factor of six and a seed loses ck90 at ff (R3-9, R3-10).
     - blocks phase_spacing and duty_cycle
     - Partly met. The quadsens bench puts +10 mV on one device group at a time: one side of a ring main pair
       moves a spacing by 2.5°, its tails by 1.65°, the previous buffer's input pair by 2.7°, the reference
       mirrors and the ring's switches by under 0.1° (doc/quad.rst). The ring's pairs, tails and reference
       mirrors are unit instances in spice/ (m=N lines, written out as N offsets by the mismatch copies), and the
       buffer is the self-biased buffer (coupling capacitors into inverters of 8 one-fin units, a cross-coupled
       pair and a short driver). Its two earlier failures were in the benches: the model's input copy of the
       buffer left out the cross-coupled pair and second inverters, and the walk could time a point before its
       own step, and the loop settle's fallback levels contradicted the deck's .ic (doc/failures.rst). More ring
       swing was not built.
     - The quad bench at three corners over 20 seeds: duty_cycle met with 0.82, 0.98 and 0.89 % at tt, ss and ff,
       phase_spacing met at tt with 2.82° and missed with 4.02° at ss and 3.40° at ff (pending
       vane_quad:spec:phase_spacing); every seed toggles at every corner. ``make quad200`` at commit ea5128a:
       worst spacing 3.14° at tt and 3.40° at ff over 200 seeds (199 of 200 within 3° at each), worst duty
       1.11 % and 1.12 %, no clock lost.
   * - R4-7
     - The CI job used 240 core-minutes of user CPU, and the ten-cycle hold, the settle from vref and the flow
       with its faults add more. The model bench's fault rerun costs 37 core-minutes.
     - costs the CI aim, blocks landing on 2 cores
     - Met. fault_circuit_model reruns the loopgain bench, whose row lock_phase_margin it fails at every
       corner, the model's drift walks save about 3.7 CPU-minutes, and the loop's transistor runs take a
       relative tolerance of 1e-2 after a run showing that its figures moved by far less than a tenth of their
       margin. The ring bench walks with one buffer whole and seven input copies, every model walk starts from
       the parked levels, and the loop's fast-process walks start at 1.5 ps. The CI run of commit 90f320e took
       199.5 minutes of user CPU and 1.6 of system CPU in 2,802 s on 8 cores; the machine also ran the same
       decks at about half the CPU of the run before, so part of the fall from 318.5 minutes is the machine's.
     - doc/timing.rst, "CI run with the self-biased buffer" (CI run of commit 90f320e).

Every lesser point of the same round is closed. The settle deck loaded iref_cml with 16 fins as the other decks
did, until the self-biased buffer took iref_cml out of the bias. Two logic points are closed. ACQUIRE now takes a window within
one count of its length, as LOCKED does, and the search keeps a band only when the target lies between its counts at
vc_lo and vc_hi, the rule of ``model/search.py``. The logic run covers both, the second with the cases
top_band_reach, top_band_edge, top_band_just_short and beyond_top_band. The ring bench's window was
10 mV wider than the bias window at ff. The bench now walks vlo and vhi of vq_bias at the run's corner and
temperature, rounded inward to the millivolt, which the ring bench runs at tt, ss and ff at both temperature ends
cover (doc/blocks/vq_ring.rst). The pump bench's Kvco·Icp came from stored ring curves. The bench no longer prints
it, and the model bench's kicp_spread gives Kvco·Icp/N at every corner from its own ring walks and pump sweep
(doc/blocks/vq_pump.rst). Two more points of the round are closed: the stray output t2f.txt is gone from the root, and .ci/run installs Tcl, Icarus, Verilator
and Yosys where the machine lacks them and stops with a plain line where ngspice, signoff, OpenSTA, OpenROAD or the
flow is missing.

Fifth round
-----------

The fifth round read the design with the measured detector-pump gain, the ten-cycle transistor hold and the
unit-instance ring beside a clean-clone CI run that met 25 of 27 rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R5-1
     - The wire-load column, the crossings and the spur at tt and ff came from circuits before the detector and
       pump change, so the README showed figures of an earlier circuit.
     - misleads the user
     - Met. ``make wire2x`` and ``make quad200`` ran on the circuits in spice/ at commit ea5128a, and
       ``make crossings``, ``make spur-corners`` and ``make wire2x-flow`` at commit ecf6751. The spur and pump
       benches needed a start from their own levels at ff (doc/failures.rst). The README, the datasheet,
       doc/wire2x.rst, doc/crossings.rst, doc/spur.rst and doc/flow.rst carry their figures, and the doubled rows
       and crossings that miss stand in signoff/pending with them.
     - ``make wire2x``, ``make quad200``, ``make crossings``, ``make spur-corners`` and ``make wire2x-flow``
       (doc/timing.rst, doc/crossings.rst).
   * - R5-2
     - The self-biased buffer that met duty and nearly met spacing made the model bench misread band 9 at tt and
       left the loop's settle without an operating point at ff.
     - blocks the buffer that meets duty_cycle
     - Met. Both were bench faults (doc/failures.rst). The model's input copy of the buffer left out the
       cross-coupled pair and second inverters, and a walk point could be timed before its own step. The settle's
       fallback levels came from a plain op that ignored the deck's .ic. The buffer is in spice/.
     - The model and loop benches at three corners in the CI run of commit 90f320e; duty_cycle met with 0.82,
       0.98 and 0.89 %.
   * - R5-3
     - The register map came from the project's own TOML tool, with no C header for the SoC's firmware and no
       behavioural view for its simulation.
     - costs integration
     - Met. rtl/vq_regs.rdl is the one register map, and ``make regs`` writes the APB3 block (peakrdl-regblock),
       the C header sw/vq_regs.h and doc/registers.md from it. A thin wrapper, rtl/vq_regs.sv, keeps the range
       checks and the bus timing of the earlier block. rtl/beh/vq_pll_beh.sv is a real-valued view of the whole
       IP around vq_logic itself, on the reference-cycle model's rules (datasheet, Behavioural view).
     - tests/test_regs.py (the map field by field against the earlier one, and both blocks side by side on 20,000
       random transfers in Icarus, apart from the two bus-timing differences of doc/logic.rst), the logic and flow benches, and tests/test_beh.py (lock time and frequency
       at N = 8, 12 and 15 against model.sequence, and the sequences of states).

Crossings
---------

Each block's shortest bench was run outside CI at four crossings of the corners (``make crossings``,
doc/crossings.rst). They found the following. Each that is not mended stands in signoff/pending under the key
named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X-1
     - At ss with −40 °C and vref 50 mV low, the fold's steering tail sits at 108 mV, below the 0.12 V that DR-3
       set.
     - costs gain flatness at a crossing
     - The shoulder is met (1.8 % against 10 %), because Ntailn copies Nref at its own drain voltage (X-5). The
       tail stays low, because cold slow devices raise Nupperref's Vgs.
     - fold bench, slow and cold (crossing_fold_ss_cold)
   * - X-2
     - At ss with low passives the pump current follows 1/R to 45 µA, and trim code 7 errs by 1.89 % against the
       pump's 1.6 % at vctrl = 0.20 V.
     - costs trim accuracy at a crossing
     - Not mended. The down sink carries 66.5 µA there with 11 mV of saturation margin (21 mV at plain ss), so
       it stops copying its reference at the bottom of the window. A larger sink and switches would fix it and move
       the pump, model, loop and spur figures at every corner.
     - pump bench, ss with low passives (crossing_pump_trim_ss_low_passives)
   * - X-3
     - At ss with low passives the ring reaches 3.75 GHz in band 16 with 0.18 V of swing, the buffers' pair
       outputs come near the first inverters' threshold, and the duty cycle errs by 3.15 % without mismatch.
     - blocks duty_cycle at a crossing
     - Not mended. The resistor-loaded buffer is in spice/, so its first inverters still switch on the level
       of the pair outputs. The self-biased buffer of R4-6, whose threshold did not depend on that level, was
       kept out of spice/ and was not run at this crossing. More swing at the pair outputs or from the ring
       would fix it.
     - quadnom, ss with low passives (crossing_quadnom_ss_low_passives)
   * - X-4
     - Two design-review benches stopped at a crossing instead of giving a figure: the pump bench at ff, 125 °C
       and 0.665 V (its stored ring curves end above the window), and quadnom at ff with high passives (the
       operating point of its node-capacitance step).
     - a check that cannot run
     - The pump bench fits its gain only over the stored curve points inside its own window and says so, and
       quadnom ties each ring node to its probe through 1 µF, so the operating point is the running circuit's.
     - pump and quadnom at those two cases, both now passing, and both at tt with every figure unchanged
       (doc/crossings.rst)
   * - X-5
     - At ff, 125 °C and 0.665 V the trimmed loop reached 21.1 MHz at N = 8.
     - blocks bw_max at a crossing
     - Icp rose 20 % with temperature. Cascoded fold mirrors and Rbleed hold Icp·R/W within 3 %.
     - ``make model-crossings``
