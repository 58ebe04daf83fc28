Design failures
===============

Each entry is a failure met while the blocks were designed and the loop was closed, with its cause and the fix
that went into the design or the benches. The block notes in doc/blocks/ carry the failures met inside one block.

Closing the loop
----------------

Behavioural ring had no operating point
   The behavioural ring integrates its frequency on a 1 F capacitor, which had no DC path, so the operating point
   was singular. The integrator now starts at time zero, and 1 TΩ ties the node to ground.

Detector state undefined at the operating point
   With both the detector and the pump on transistors, the operating point failed: the detector's dynamic
   flip-flops and reset loop have no unique DC state. Every loop deck now sets up, dn, upb and dnb with .ic, so
   the detector starts reset.

Ring kick broke the whole-loop operating point
   An .ic kick on o1p and o1n works in the ring bench but stopped the operating point of the whole loop. The loop
   decks start the ring from its parked state instead: ring_en rises at 0.2 ns, so the start is the same in every
   run.

Silent end of a run
   With a maximum step of 3 ps or more, ngspice stopped the whole-loop transient early with exit code 0 and no
   message (seen at 3, 5 and 10 ps). The loop decks keep the maximum step at 2 ps for transistor runs, and every
   loop measurement fails unless the waveform reaches its stop time.

Closed loop too slow for one run
   The whole loop on transistors (about 1,080 devices) runs at about 25 s of CPU for each ns simulated with KLU
   and a 2 ps step. Settling from the release phase error (about 0.5 ns) takes over 300 ns, which is more than
   two hours. The loop bench uses the two runs that the specification allows: a settling run with the oscillator
   and divider fitted at the corner, and ten reference cycles on transistors started in lock.

Pump enabled before the detector's first edges
   In the first transistor hold run the pump was enabled from time zero. The detector came out of its operating
   point with dn asserted, so the pump pulled vctrl down by 0.16 V before the first reference edge and the run
   started 0.5 GHz off lock. The pump is now enabled 0.5 ns after the first divided edge, once the detector has
   seen a pair of edges, as the sequencer's CLOSE state does.

Preset off by the ring bench's start-up
   The ring bench times the ring 0.4 ns after its kick, while the ring settles over about 4 ns, so it reads about
   0.5 % high. Started from that preset, the transistor hold run drifted 22 ps a cycle. The loop bench now times
   the divider clock in its own start run, shifts the fitted curve to it and moves the preset to match.

Correction hidden by ripple and offset
   The transistor hold run judged its correction by vctrl, which carries the pump's ripple through the zero
   resistor, and started only 8.5 ps from lock, close to the loop's static offset of about −5 ps. The run then
   read as no correction. The wave now carries the filter capacitor's voltage, and the run starts 60 ps from lock.

Corners and the model
---------------------

Ring bench stopped at −40 °C
   With .ic on o1p and o1n the transient's initial point failed at −40 °C at every corner (gmin and source
   stepping both failed), while a plain operating point converged. The ring now starts from park by en, with the
   parked operating point at 25 °C as nodesets, and runs at ff take a 1.5 ps step.

Ring walk at ff stopped at 2 ps with input copies
   With seven of the eight buffers as input copies, the ring bench's walk at ff_0p735v_m40c and −40 °C still
   stopped with "timestep too small" at a 2 ps maximum step, so the idle clock outputs of the whole buffers are
   not the only cause. Fast-process runs of the ring bench keep starting at 1.5 ps.

Loop gain collapsed at ss
   With replica-biased PMOS loads, the ring's frequency stopped following the band current above band 17 at ss,
   so Kvco/f fell from 0.8 to 0.34 /V and the ss loop settled slowly. The ring was redesigned with fixed main
   tails and a feed-forward tuning pair whose current is vctrl/Rvi, so Kvco/f is a resistor ratio. The fold was
   then reshaped to the new ring's Kvco, and a 3-bit Icp trim set from fb counts at vc_lo and vc_hi takes out
   what is left between corners.

Bandwidth varied by 2.4 within a band
   The first model runs on the new ring kept the fold's dip at vref, while the new ring's Kvco is flat to vref
   and rises above it. The gain was least near vref and greatest at vhi, and no trim code could bring both ends
   inside 10 to 20 MHz. The fold now holds its current flat to about vref + 30 mV and lowers it by about a third
   towards the top of the window (Kvco·Icp within 1.05 to 1.18 over the window, pump bench).

Bandwidth above 20 MHz at ff, 125 °C and 0.665 V
   The model bench ran at the three corners only, so no run evaluated the loop where fast devices meet the hot end
   and the low supply. There the trim picked k = 2 for N = 8 and the model gave 21.1 MHz at the window's bottom.
   The trim divides out Kvco, but the pump current at a fixed code rose about 20 % from −40 to 125 °C, because
   every diode's Vgs in the fold and pump falls with temperature while the copies' drains stay put or rise (0.3 of
   the current a volt of Vds in these devices, whatever their length). A finer trim alone, tried on the model with
   a continuous code, still left 19.8 MHz at ff, 0.735 V and 125 °C. Fold mirrors cascoded to the pairs' tail
   level took the rise to 9 %, an lvt diode in the lower fold to 8 %, and Rbleed on the PMOS diode, which lowers
   the upper level as temperature rises, to 2 %. ``make model-crossings`` now runs the model bench at every
   crossing, and gives 11.63 to 18.92 MHz.

Hold without an operating point at tt and ff after the fold change
   With the fold that holds Icp over temperature, run transistor_hold found no operating point at tt and ff in
   CI, and its start from the stand-ins' levels stopped at once with "doAnalyses: out of memory". KLU refuses an
   .ic or .nodeset on a node that only its source touches, and with every buffer as an input copy vload is such
   a node. The operating point itself turns on source stepping, which passed or failed as one fold device's fins
   or the order of two wire loads changed, with the earlier fold too (one of four small changes failed at ff).
   The bench now gives no level to a node that a source of the deck holds, and solves the hold again with the
   bias, fold and pump levels of run hold_levels as nodesets before it starts from levels. At tt and ff that
   solve converged and the hold corrected from 150 ps to −0.1 and −8 ps in ten cycles. The start from every
   level, tried first with the vload fix alone, ran but drifted up to 1.8 ns off lock within ten cycles at tt and
   ff. Its cause was not traced, and the start stays as the last fallback.

Wave files lost in folders with capital letters
   ngspice lowercases a path set inside .control, so a run folder with capital letters lost its wave file. Run
   folders are kept in lowercase.

Band guess from the bias and ring alone
   The loop bench's probe runs without the buffers and reads 1.5 to 3 % high, so its band guess missed at ff and
   cost a second walk. The bench now places the band beyond the walked pair by a power law across the pair.

Settle run started far from lock
   Released on a reference edge, the divider's first edge came about 600 ps after the next reference edge, and
   the loop needed 300 ns to settle. The loop bench then released it so that its first edge came 60 ps after a
   reference edge, and stopped at 240 ns, which showed no start of the sequencer's own. Run settle now starts as
   the sequencer does, from vref with the pump enabled on ref edge e + 2, and its length follows the model's cold
   start (doc/closing.rst).

Hold started with the detector in DN
   The first ten-cycle hold at tt placed ref edge 0 150 ps ahead of the first divided edge, and the ring fell from
   3.0 to 2.45 GHz within 8 ns of the pump's enable. fb lifts as the divider settles into its reset, which leaves
   the detector in DN before any reference edge. Ref edge 0 cleared that state, and divided edge 0 then started a
   DN pulse that lasted until ref edge 1, so the pump sank its full current for 3.4 ns a cycle. With the earlier
   start of 60 ps, divided edge 0 fell within the detector's reset and was lost, which hid the fault. The
   reference now starts one period ahead of ref edge 0, and that edge clears the detector's state.

Settle run at ff stopped at the release
   Started from vref, run settle at ff_0p735v_m40c failed its operating point with the detector's outputs forced,
   and with them as nodesets it stopped with "timestep too small" at release_a, the input of the release's driver,
   0.56 ns into the run. Short runs of the same deck stopped there with the release at 0.55 and 0.75 ns and ran
   with it at 0.65 ns. With the release and enable ramped over 100 ps the run stopped at 9.07 ns at refin_a, and at
   a 3 ps maximum step it ran with either ramp. Run settle now runs again at 3 ps where 4 ps stops.

Settle run too short at ss
   Run settle first lasted the model's time to 20 ps with a quarter to spare, plus 20 cycles (250.5 ns at ss). At
   ss the transistors settle more slowly than the model (0.168 against 0.132 µs to 20 ps) and overshoot further
   (−62 against −37 ps), so the last 20 cycles sat on the filter zero's slow tail and read 18.42 ps, falling to
   7.5 ps, and the static offset given to the model came out at −12.0 ps. The run now lasts until the model stays
   within 5 ps, with a quarter to spare, plus 20 cycles.

Settle run at a larger step
   Run settle simulates 360 to 470 ns at a 4 ps maximum step, and with 2.2 Newton iterations a step there is
   little to gain from the tolerances. At tt, at 5, 6 and 10 ps with trap and at 8 ps with gear, a 60 ns run stopped
   with "timestep too small" at the first reference edge (0.51 to 0.54 ns), at refin_a, the input of the
   reference's driver. The run stays at 4 ps.

   A later trial on the tt deck of the final CI run ran 6 ns at a 10 ps maximum step with each of these changes
   apart: abstol at 1e-9, with vntol at 1e-4 on top, trtol at 20, reltol at 1e-2, gear, 100 ps source edges,
   2 fF on refin_a and refin_b, and 20 fF on the input of every driver. Every run stopped with a step of
   1.25·10⁻²³ s at refin_a or refin_b, the nodes of the reference's driver, 15 to 21 ps after the end of an edge
   (at 0.535 to 0.557 ns, and at 2.527 ns on the falling edge with 2 fF). The step had doubled from 1 ps to 8 ps
   after the edge, and no smaller step converged from the point reached, so the tolerances are not the cause.
   At 3 and 4 ps the same 6 ns ran through.

   With the 4-fin state inverters, run settle at tt_0p70v_25c stops at 4 ps too, at 12.97 ns, on refin_a, during
   the detector's reset on the third divided edge, before the pump is enabled. Before that the branch current of
   vdrive alternates by about 0.22 µA from one time point to the next. With gear it stopped at 12.54 ns on the same
   node. Run settle now starts at 3 ps at tt and ff, where the 4 ps attempt stops within its first cycles, and at 4
   ps at ss.

Hold at 2 ps with input copies at ff
   The band walk at ff_0p735v_m40c stops at a 2 ps maximum step, and so did run transistor_hold with the whole
   buffers. With the unread buffers as input copies, which drive no clock output, the hold still stopped at 2 ps,
   2.32 ns into the run. The hold therefore starts at the band walk's step again, and run buffer_power does too.

   On the deck of run transistor_hold at ff cut to 4 ns, the 2 ps run stopped at 1.32 ns with "timestep too
   small" at pumpon_a, the input of the pump enable's driver, which rests at 0 V. Before the stop, the branch
   current of vdrive, which feeds every driver, alternated by about 1 nA from one time point to the next and
   grew. abstol at 1e-9 stopped it at the same point, and damped trap (xmu at 0.49) at 1.99 ns. Gear ran the
   4 ns through, but the whole hold with gear at 2 ps stopped at 9.33 ns, 71 s into the run, and run
   buffer_power stopped at 2 ps with trap or gear at 0.6 to 0.7 ns at ringon_a. The hold and buffer_power keep
   the band walk's 1.5 ps at ff.

Model bench walks stopped at 2 ps
   Walks with band steps that flip several bits of the slice ring stopped at 2 ps with "timestep too small", so
   such walks started at 1.5 ps. The log names the branch current of vdrive, a static source of about 1 nA, at the
   breakpoint of a control or band step, with a time step of 2.5·10⁻²⁴ s. With abstol at 1e-9 in
   benches/model_walk.sp the same walks run through at 2 ps. The drift walks now run at 2 ps. The corner walks
   keep 1.5 ps, because at 2 ps their points read up to 1.6·10⁻⁴ lower and the figures moved (doc/timing.rst). A
   walk that still stops keeps the points it finished, and its rest runs as a new walk at the next smaller step,
   down to 1 ps. The first walk and the kick run are run again whole.

Shorter first dwell moved the walk's points
   A walk's first point was let dwell only for band 10's own settling from park. Every later step of the tt window
   walk then came 0.31 ns earlier, and because each point is timed over the period just after its settling, points
   moved by up to 1.9 % and the bandwidth read 8.61 to 25.63 MHz at tt (14.00 to 19.04 MHz at ss). The tt kick run
   then ran 1.2 % below 3 GHz and the jitter estimate stopped. The first point dwells for the wake-up and the
   longer step settling again, which gives the earlier points and figures.

KLU in the ring walk
   With KLU the ss drift walk at −40 °C failed its transient operating point at 2, 1.5 and 1 ps. The walk deck runs
   without KLU.

Ramped start of the whole loop at −40 °C
   At ff and −40 °C the whole loop's operating point fails, so run transistor_hold starts from zero with ramped
   supplies. With the ring enabled at 0.2 ns the bias was still charging and the ring ran at 2.12 GHz, and the
   ramp's rise on fb was counted as a short divided period. The ring, divider and reference are now held back 5
   ns, since the bias outputs came within 1 mV in 3.7 ns (its set point did not, see below), and the hold count
   skips fb edges before the divider's release. Run settle solved its own operating point at ff then.

Hold at ff one divided period short
   From the ramped start the loop at ff ran 2.2 % below the walked frequency (2.9346 against 3.0000 GHz), so the
   hold saw 2 of its 3 periods. With the tail reference filter then charged to its drop (.ic on preff), the
   divided edges came, but the correction failed. At tt with cwire at 0.3 fF the divider clock ran at 3.0145 GHz
   and vctrl fell 0.116 mV against a late divider, and at ff the error grew from 33 to 51 ps while vctrl rose only
   0.083 mV, so correction_right was 0 at both. The cause was the ramp itself. A 3 ns ramped run at ff showed the
   bias's set point (C1, about 70 ns) at 0.02 V of its 0.32 V and the core node x at 0.17 V of 0.32 V, so every
   bias current was far off its level when the pump started. The hold no longer ramps (see the next entry).

Whole-loop operating point at ff
   The whole loop's operating point fails at ff_0p735v_m40c, and at tt with cwire at 0.3 fF at a preset of
   0.3225 V. At ff it solves with the buffers and the divider as stand-ins and fails with either on transistors,
   so their latches and keepers are the cause. Gmin and source stepping, the transient operating point, more
   iterations, rshunt at 1 TΩ, the Sparse solver and nodesets from a ramped run all failed. Run hold_levels now
   solves the deck with both stand-ins and writes every node's level, and run transistor_hold starts at those
   levels (.ic, uic) with the supplies at their levels and its times unchanged. The hold then corrects with the
   right sign at ff (+0.29 mV, lock error 2.58 ps) and at tt with cwire at 0.3 fF (+0.38 mV, 4.07 ps).

Settle run without an operating point at ff
   At ff_0p735v_m40c run settle failed its operating point with the detector's outputs forced by .ic. Without
   them the deck solves, so the run is repeated with those four levels as nodesets. The detector sees a
   reference and a divided edge before the pump is enabled.

Detector-pump gain above Icp near lock
   Near lock the detector and pump moved 1.32 times Icp of net charge a picosecond of fb delay (spur bench), while
   the model took Icp, so bw_min, bw_max and phase_margin were shown met on a gain the loop did not have. The pfd
   deck at tt gave 0.0505 fC/ps between −1 and +1 ps and 0.0417 fC/ps (the pump current) between 10 and 50 ps,
   so the excess charge levelled off at about Icp times 1 ps. Short transients of the same deck at 0 and ±1 ps,
   timed at every node, showed where it came from. The reset followed the later input by 0.62 ps a picosecond,
   which both pulses share. With fb 1 ps late, up_state fell 0.67 ps later and dn_state only 0.56 ps later,
   because the 2-fin state inverters were still pulling the state that had fired last towards vdd when the reset
   came, and the lower level fell through its threshold sooner. The pulse widths at the switch gates therefore
   moved apart by 1.14 ps a picosecond. The other suspects give a fixed charge a cycle and no slope: both switches
   conduct during the reset pulse (31.5 ps), switch charge and feedthrough come once a pulse, the up and down
   paths carry the same number of inversions (skews of 0.1 and 0.5 ps), and the dummy buffer holds its node for
   the whole pulse.

   The state inverters are now 4 fins, which settle both states before the reset. The two states' falls then
   differ by 0.03 ps a picosecond, and the detector-pump gain at tt fell from 1.221 times Icp (the same walk
   before the change) to 1.073 (run loopgain_gain of the loopgain bench). What is left comes from the fb input
   path, which moves 1.02 ps a picosecond, and from the switch current at the end of a 34 ps pulse, about 3.6 %
   above the settled Icp while the source and sink nodes recover. The other changes tried in the pfd deck at tt
   did no better: 6-fin state inverters gave 1.045 of the 10 to 40 ps slope at ±2 ps, a reset stretched by 3 ps
   (40 nm first delay inverter) 1.053, and 2-fin output transmission gates 1.065, against 1.044 with the change
   kept. The rest is measured at every corner and taken by the model, and Icp was lowered to 0.906 of its value
   (116-fin sink) to keep the bandwidth centred. The wider state inverters stretch the reset pulse from 42.7 to
   47.2 ps at ss and move the net charge at zero error from −0.002 to 0.016 fC there (pfd bench).

Gain walk, pfd and pump decks without an operating point at ff
   With the 116-fin sink the pfd deck, pump_lock.sp and the gain walk lost their initial point at ff_0p735v_m40c
   from an all-zero guess, where the pfd and pump decks had solved with the 128-fin sink. Gmin stepping stopped on
   a singular matrix at the pump's off preset gates, and a plain operating point at 25 °C converged. The pfd bench
   now solves its deck at 25 °C and starts from those levels when that happens, as the spur bench does.
   pump_lock.sp failed at one of its five lock points (0.451 V) even from the levels solved at 0.35 V, so the pump
   bench then runs each point in its own deck from the levels solved at 25 °C at that point. pump_step.sp failed
   from its own 25 °C levels, which rail vctrl with the filter free, and starts from the lock deck's levels at its
   0.35 V preset instead. The rerun figures are in doc/blocks. The gain walk failed again from the levels solved
   at 25 °C, on a singular matrix at the detector's output inverters, because that solve left dn high against the
   deck's .ic, and it failed as well with the detector's levels left out. The walk now starts from the 25 °C
   levels without the detector's, with the detector's start as nodesets instead of .ic, as run settle does at ff.
   The pump is enabled only after the first pair of edges, so the detector's start does not reach the filter.

Whole-loop levels at ff with the 4-fin state inverters
   The loop bench at ff_0p735v_m40c (``signoff sim signoff/vane_quad.toml loop --corner ff_0p735v_m40c``) now
   stops at run hold_levels, whose operating point, with the buffers and the divider as stand-ins, fails on a
   singular matrix in the ring. Its pump currents first failed at vlo with the 116-fin sink as well, and
   benches/lib/loop.tcl now starts them from the levels solved at 25 °C. The hold_levels deck of that run was
   solved by hand with each change apart: with the 2-fin state inverters and the 128-fin sink it converges, and
   with the 4-fin state inverters it fails with the 128-fin, 116-fin and 112-fin sinks alike, so the state
   inverters move that solve, as the sink's size moved the pfd and pump decks' solves. The loop bench at tt and
   ss meets its rows with the new cells (lock error 4.10 and 3.75 ps, model agreement 1.57 % and 2.93 %, static
   offset −3.39 and −3.10 ps).

   With the transistor runs at a relative tolerance of 1e-2 (``loop::transistor_options``), run transistor_hold
   at ff_0p735v_m40c finds its own operating point and no longer needs run hold_levels (loop bench at ff on the
   merged revision: ten cycles from +119.9 ps to −2.5 ps, every divided period at N). Run settle then failed its
   operating point at ff with the detector's outputs forced and with them as nodesets. It now solves its own deck
   at 25 °C (run settle_levels, ``loop::settle_levels``) and starts from those levels as nodesets, the detector's
   left out, and runs at 3 ps where 4 ps stops. A 40 ns settle from the ff run's deck ran through that way by hand
   through ``loop::run_settle``.

Jitter over the row
   The model estimated 5.42 ps at tt against 5 ps in an earlier CI run, and the ring gave 5.36 ps of it. Six
   designs were tried. The first ring gave 7.06 ps at a loop bandwidth of 7.1 to 12.3 MHz, and the ring of banded
   unit slices 11.77 ps at 7.7 MHz. With fixed main tails and the fold reshaped to its Kvco the bandwidth rose to
   13.9 MHz at N = 12 and the jitter fell to 8.19 ps. Nearly all of the ring's noise came from the tail reference
   chain and vq_bias, which every stage shares through a current gain of about 18, so an RC filter (50 kΩ, 4 pF)
   now sits on the reference's gate line and the estimate is 5.73 ps at S_T 58 and 5.48 ps at S_T 62. What is left
   at 100 MHz comes from the control amplifier with Rvi and the reference's output devices. Scaling the ring and
   its references by about 1.2 was estimated to meet the row at about 0.3 mW more. The scaled references (reference
   diodes of eight units, a degenerated PMOS mirror and the V-to-I at four times the current) cut the stage's noise
   at its crossing from 13.9 to 9.6 pA/√Hz at 100 MHz and gave 4.007 ps, but were not kept (see Walk readings off
   the band table on the scaled references). The circuit in spice/ keeps the references of four units without
   degeneration and the V-to-I at four times the current. The model bench at tt estimates 4.583 ps on it, the ring
   4.509 ps of it, which meets the row with 0.42 ps of margin (doc/model.rst).

Walk readings moved by the control amplifier's settling
   The V-to-I at four times the current, with Cvx kept at 150 fF, settled the ring's frequency after a control
   step in 1.93 ns where it took about 1.5 ns. The model bench sets its walk dwells from that figure, and its
   readings moved by up to 0.8 %, enough to read bw_max at 20.78 MHz at tt with an unchanged feed current.
   Cvx at 135 fF restores the step response (1.33 ns to 1 % at tt, as before).

Walk readings off the band table on the scaled references
   With the scaled references and Cvx at 135 fF, single points of the model bench's window walk after a band
   step at vlo read up to 4 % off the band table (band 11 at 0.2 V at 1.9941 GHz against 2.0843 GHz), and
   bw_min, bw_max and kicp_spread read as missed at tt. The ring bench on the same circuit timed those bands
   within 0.1 % of the table, and the feed and tail currents matched the earlier circuit. The cause was not
   traced beyond the walk. The references of four units without degeneration were kept, with the quieter
   V-to-I at four times the current. On them the walk reads band 11 at 0.2 V at 2.0843 GHz, as the band table
   does, and every required row of the model bench is met at the three corners (doc/model.rst).

Quadrature and spur benches
---------------------------

Quad seeds read before they settled
   The quad bench first measured from 0.55 ns after the enable. Runs of 3 ns measured cycle by cycle showed that
   the second cycle after the enable opens as late as 0.550 ns (seed 102 at tt) and can sit 0.26° off the settled
   spacing, while the third comes within 0.03°. The first measured period opens at least 0.75 ns after the
   enable with the resistor-loaded buffer in spice/. The self-biased buffer needed 1.5 ns for its wake, and
   the bench measured from 1.5 ns while it was in spice/ (doc/quad.rst).

Slow seeds outran the window
   The offsets move a seed's frequency by up to 20 % at the search's band and control voltage, so two periods of a
   slow seed did not fit in a window sized for 3.75 GHz. Each run now carries 1.75 periods of tail after its one
   measured period, which fits every seed at 3.14 GHz or faster, and a seed that is still too slow is run again
   with two more.

Quad runs at ff stopped at 2 ps
   At ff_0p735v_m40c the seed runs stop with the time step too small at a 2 ps maximum step. The bench runs there
   at 1.5 ps after the first stop.

Quadrature lost to single-instance devices
   The quad bench draws a 10 mV offset for each transistor instance, whatever its fins. The ring's stage devices
   are one instance a band bit, so at band 18 the bit-4 pair of every stage carries a full 10 mV, and the bench
   gives 20.47° and 18.43 % at tt against 3° and 2 %. With the ring as unit instances and the reference mirrors
   and buffer inputs repeated, the figures are 7.48° and 2.14 % over 20 seeds at tt (attempt 2 in doc/quad.rst,
   on netlists outside spice/). The rows are still missed. The ring's main and feed pairs and tails are now unit
   instances in spice/ (m= of the bit-0 device, so the nominal circuit does not move), which takes the ring's
   own share at tt from 20.46° and 18.42 % in seed 111 to 8.37° and 3.41 % (doc/quad.rst).

Seed 111 settled late
   With the ring's pairs as unit instances, seed 111's spacing error at tt rose from 8.81° in the third cycle after
   the enable to 9.03° to 9.12° from the fourth, while the other seeds of the settling study came within 0.05°
   by the third. Its single-instance reference mirrors move the tail current that the stages settle to. The
   mirrors are unit instances now. The bench still measures from 0.75 ns, and the settling study has not been
   repeated on the unit-instance mirrors.

ck90 stopped at ff under mismatch
   At ff_0p735v_m40c, ck90 of seed 111 stops toggling 0.57 ns after the enable. The ring's tail reference mirrors
   (Nin to Npsink and Nprefdiode to Nmainref) are single instances, and about 26 mV across each cuts the tail
   current to a third and the ring swing from 0.233 V to 0.07 V. The ck90 buffer's own offsets then hold its
   first inverters and keeper latched. With the mirrors as unit instances (attempt 2), all 20 seeds toggle at ff.
   The bench no longer retries a seed whose clock misses its edges, since a longer run cannot bring them back.
   With the ring's pairs and tails as unit instances in spice/, every seed toggles at ff. Seed 111 at ff was
   then run on the scaled references, whose mirrors were unit instances as well, and the ring kept 0.231 V of
   swing (doc/quad.rst). The quad figures of the circuit in spice/ are those of the CI run.

Mean offset of a unit group off by half a degree
   Giving an m=N line of the ring the mean of its N unit offsets, in place of writing the N units out, halves
   the quad bench's CPU. On the same 20 seeds a seed's spacing error moved by up to 0.49° at tt and 0.41° at ff,
   and its duty error by up to 0.14 %. The mean matches the summed current only to first order, and the second
   term follows the spread of each group's offsets, which differs between the two sides of a pair. The bench
   writes the units out by default, and the mean form (QUAD_UNITS=mean) is kept for quick runs (doc/quad.rst).

Drift walk without an operating point at -40 C
   With the ring's references written as unit instances (m=) the model bench stopped at its first walk at
   -40 C (tt): the transient's operating point failed from an all-zero guess, at 2, 1.5 and 1 ps alike, while
   the same circuit with the units written as wide devices converged, and so did any one group of them alone.
   The convergence there is a matter of the first guess, not of the circuit. A walk at another temperature now
   starts from the parked levels at 25 C as nodesets, as the ring bench does.

Coupled buffer settled slowly after the wake
   The first AC-coupled buffer (an early design of the self-biased buffer of doc/quad.rst) had 500 kΩ feedback
   resistors. At the wake the ring's nodes move from the rails to
   their running mean (about 0.51 V) while the inverters settle at about 0.34 V, and the feedback can only slew
   that step with vdd/2 over 500 kΩ into the coupling capacitor. In a run of the quad deck by hand at tt (band 18,
   vctrl 0.39 V, no mismatch), ck0 ran at a 43 % duty cycle in the first cycle and was still 0.9 % off at
   3.4 ns. With 200 kΩ the figures settled within about 1.5 ns, and the quad bench measured from 1.5 ns after
   the enable while that buffer was in spice/. A lower resistor was not taken, because the feedback current
   then cancelled a growing part of the input at 2 GHz.

Coupled buffer duty cycle followed its inverters' offsets
   With the self-biased inverters as 2 units of 1 fin, seed 101 with offsets on the buffers only gave a duty
   error of 2.07 % at tt. Each inverter swings rail to rail, so its feedback held the mean of its output, and
   with it the duty cycle, at its own switching point over vdd. The offset left between the two sides was then
   cancelled only in part. The inverters were made 4 units each, and the second inverter's NMOS 3 units over
   2 of PMOS, which brought the nominal duty error from 0.81 % to 0.26 % at tt.

Coupled buffer spacing above its share
   With the inverters as 4 units and the driver as 2 x 4 fins, the buffers' offsets alone gave 3.55° at tt,
   3.72° at ss and 3.16° at ff in the quad bench, against about 1.5° that leaves the rest of the 3° row to the
   ring. A threshold offset moves an edge by an amount set by vdd and the ring swing, not by the device's
   width, so only the count of unit instances averages it. The inverters and the driver were then made 8 units
   of 1 fin, with 8 fF and 100 kΩ. That gave 1.87° at tt and 1.54° at ff in the quad bench, still above 1.5°.
   16 units gave 1.16° over six seeds in the buffer bench, at four times the first input capacitance, and were
   not taken (doc/quad.rst, Buffer attempts).

Self-biased buffer failed the model walk and the loop settle
   A CI run on the self-biased buffer of 8-unit inverters (commit 1794463) failed rows that had been met on the
   resistor-loaded buffer. The model bench at tt read band 9 of its window walk off the band table (1.8797 GHz at
   0.275 V and 1.7159 GHz at 0.2 V), so bw_min read 5.547 MHz, bw_max 30.69 MHz and kicp_spread 5.353. The loop
   bench at ff stopped in run settle with "Transient op failed, timestep too small" after its fallbacks to nodesets
   and to the levels solved at 25 °C. The buffer went out of spice/ for a while, and both failures were traced when
   it came back. Both were in the benches, and the buffer's netlist is unchanged.

   The model walk's input copy (``model::input_stage``) stopped at the first inverters' outputs bp and bn, so it
   left out the cross-coupled pair and the second inverters that load them. In this buffer bp and bn feed back to
   the inverter inputs through the 100 kΩ resistors, and their load sets the inverters' Miller charge at the ring
   node. The copy ran the ring 2.0 % to 2.9 % slower than the whole buffers at every point (band 9 at 0.2 V 1.7159
   GHz against 1.7557 GHz in the ring bench at 25 °C). Band 9 at 0.275 V read 3 % high besides, because its timed
   period opened about 30 ps before its band step. The copy now follows every resistor and capacitor from the nets
   it reaches, and keeps all that loads them, so it holds every device but the driver. In the same walk deck it
   reads within 0.04 % of the whole buffers (doc/model.rst). The first such copy left the second inverters' outputs
   bare, and the loop's hold at ff then stopped with its step too small at 2, 1.5 and 1 ps (at 1 ps on
   xpll.xring.sel0, 9.4 ns into the run). The copy now keeps the wire load of every net it drives, and the hold ran
   through at 2 ps by hand (529 s of CPU).

   Run settle's fallback solved its deck at 25 °C with a plain op and passed the levels on as nodesets. A plain op
   ignores the deck's .ic on vctrl and the filter, so vctrl sank to 0.032 V in those levels, against the 0.3675 V
   that the .ic holds, and the nodesets of every pump and fold node contradicted the start. The bias without
   iref_cml took another Newton path at −40 °C than before, and from those nodesets it found no point. The old bias
   with iref_cml converged from the same nodesets, which shows how narrow the path was. ``loop::settle_levels`` now
   takes the levels from the deck's own transient start at 25 °C (2 ps, written by wrnodev), which holds the .ic.
   From the failed run's deck, 2 ns of settle then ran at 4 ps by hand. With the mended copy the hold runs the ring
   at its true frequency, and the settle deck's fitted oscillator moves up by 59 MHz at ff. That deck stopped at 4
   ps (refin_b, 12.7 ns) and at 3 ps (refin_a, 65 ps), the driver nodes that stopped the settle before, and its
   358.5 ns ran at 2 ps by hand in 413 s of CPU. Run settle now steps down to 2 ps as well. The loop bench at ff
   then met every row (lock error 1.695 ps, step_mismatch_pct 3.511, power 2.325 mW) in 17.5 minutes of CPU, at
   commit 6da9896.

Buffer power run without an operating point at ff
   In the CI run of commit 1221c17 the loop bench at ff stopped in run buffer_power with "Transient op failed,
   timestep too small", after source stepping failed. The run is the whole loop with every buffer whole, solved
   from an all-zero guess at −40 °C, and the hold of the same bench, with seven buffers as input copies, had
   solved. The same run had solved at commit 6da9896 at a vctrl 0.2 mV away and a 2 ps step, so its convergence
   there was a matter of the path. Run buffer_power now solves again with the levels of run buffer_levels (the
   same deck with the buffers and divider as stand-ins) as nodesets, and from those levels themselves (uic), as
   the hold does, where that fails too. In the CI run of commit 90f320e the nodesets failed as well, and the run
   started from the levels (uic, with the buffers' own nodes at 0 V), stepped down from 1.5 ps, and gave
   0.452 mW for the seven buffers at ff. The power row is taken at tt, where the run solved from zero.

Walk points timed before their settling
   A walk point dwelt for its settling and one period at 80 % of its band's frequency at vref, and it is timed
   over the last whole period before its end, which can open up to two periods before the end. With the mended
   buffer copy the model bench at ff read the first point of its vref and window walks over the first cycle after
   the wake (band 6 at vref 1.4971 GHz against 1.6966 GHz, band 7 at vlo 1.5642 GHz against 1.7734 GHz), and gave
   bw_max 43.98 MHz, phase margin 44.99° and drift_margin −21.61 mV (commit 019e82b). Points now dwell two
   periods after their settling (model/bench.py, GUARD_PERIODS), every timed period of the ff walks opens 0.4 ns
   or more after its step, and the model bench meets its required rows at the three corners (doc/model.rst).

Spur search too slow to call lock
   The spur bench first judged lock on the drift of vctrl, which takes several cycles to die away after the pump
   starts. It now takes the drift on the filter's charge voltage, which steps by exactly the pump's net charge each
   cycle, and stops when the next step of fb's delay would be under 0.05 ps.

Held spur run without an initial point at ff
   At ff_0p735v_m40c the held run's initial point fails from an all-zero guess, as the loop's does. The spur bench
   solves the deck at 25 °C and starts every held run from those levels.

Logic layout and crossings
--------------------------

APB budgets broke setup at the slow corner
   The first flow run gave the APB port 2000 ps outside the block on each side, which left 0 ps for the read
   decode from paddr_i to prdata_o and a setup slack of −0.40 ns at the slow Liberty. The port budgets are now
   1600 ps each, which leaves 800 ps for the decode (doc/flow.rst).

Global activity gave no power at the fast corner
   OpenSTA's ``set_power_activity -global`` left the fast corner's report_power at zero. The flow sets 0.1 toggles
   a reference cycle on the inputs instead, and OpenSTA carries it through the logic (flow/activity.tcl).

Layer RC scaling did not reach the final timing
   ``set_layer_rc`` changes the estimates before routing, not the extracted parasitics of the final report, so it
   could not show the routed logic with its wire capacitance doubled. ``make wire2x-flow`` writes a copy of the
   final SPEF with every capacitance doubled (measure/spef.py) and times that.

quadnom stopped at −40 °C
   From an all-zero first guess the transient's operating point of the ring and buffers failed at ss and ff with
   −40 °C. The bench solves the parked circuit at 25 °C once for each band and starts every transient from those
   levels as nodesets.

Bias enable step stopped at a crossing
   At ff with high passives the enable step of the bias bench stopped with "timestep too small" on the driver at
   the edge with a 100 ps maximum step. A run that stops so is run once more at 20 ps.

Fold bench left on the bias with three outputs
   When iref_cml left vq_bias, the fold bench's deck (benches/fold_sweep.sp) still gave each bias a ninth node and
   loaded it with the eight 2-fin diodes of the old buffer tails, and ngspice stopped with "Too many parameters
   for subcircuit type vq_bias". The fold bench is not in CI, so no run showed it until ``make fold`` was run for
   the datasheet's power table. The deck now connects the bias's eight ports; the fold figures at the three
   corners are the same to the digits of doc/blocks/vq_fold.rst.

Behavioural view
----------------

Ring never started in the view
   Icarus 13 reads ``$isunknown`` of a concatenation as unknown even when every bit is known, so the view took
   every pin of the logic as unknown and kept the ring stopped. The view now tests the pins' parity against x.

Search ended in band 31 at N = 8
   The testbench declared rst_ni low at time 0, so no flop saw a falling edge and the fb counter stayed unknown.
   Every search window then read low and the search kept every bit. rst_ni now starts high and is pulled low.

View too slow for the test
   With automatic tasks and a Newton solve on Simpson's rule at every quarter cycle, the view took 48 s of CPU for
   18.6 µs (about 320 µs an edge). Static tasks, a cached table segment and a second-order phase step brought the
   whole bench (154 µs simulated) to 15 s.

Preset and pump flagged together at reset
   An asynchronous reset moves vc_mid and pump_en in separate delta cycles, and a check on every pin change flagged
   them high together. The view now checks the pins at each ref edge, where they have been held for the period.

Lock time off the model's by 11 % at N = 15
   The model's cold start released the divider at the phase that eight CLOSE cycles leave, while the view releases
   it at the phase that the whole search leaves, and the lock time follows that phase (0.196 against 0.176 µs).
   ``model.sequence.cold_start`` takes the release phase, and the test gives it the view's.

Held spur run without an initial point at ff, again
   With the bias that no longer has iref_cml, ``make spur-corners`` stopped at ff_0p735v_m40c in spur_hold_1 with
   "Transient op failed". Its fallback took levels from a plain op at 25 °C, which drops the deck's .ic, so vctrl
   and the filter sat far from the lock preset in those nodesets, the flaw that the loop's settle had
   (loop::settle_levels). The bench now takes the levels from the held deck's own 2 ps start at 25 °C, written
   by wrnodev, and where the nodesets from them fail too, starts from the levels themselves (uic), as the loop's
   hold does. At ff the nodesets failed and the start from the levels ran through; the ss run of CI solves from
   zero and does not use the fallback.

Pump lock point without an initial point at ff with high passives
   In ``make crossings`` at commit ecf6751 the pump bench at ff_0p735v_m40c with rspread 1.15 and cspread 1.10
   found no initial point for its zero-error runs, neither from zero nor, at vctrl 0.284 V, from the levels
   solved at 25 °C as nodesets. That lock point now starts from those levels themselves (uic), and its net charge
   (2.3 % of Icp × reset) lies between its neighbours'.
