vane-quad datasheet
===================

vane-quad multiplies a 250 MHz reference by N = 8 to 15 and delivers four clocks at 90° from 2.0 to 3.75 GHz.
It is an integer-N charge-pump PLL in the ASAP7 predictive FinFET kit. The analog figures below are from schematic
simulation in ngspice (the analog blocks are not drawn), with ideal resistors and capacitors spread by corner and
0.15 fF of estimated wire load on every local net, or from the phase-domain model fed with those simulations. The
logic's timing is from its routed layout. Each figure names the bench run that made it.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
   * - vdd, vss
     - supply
     - 0.70 V ± 5 %
   * - ref
     - input
     - 250 MHz reference, CMOS level
   * - b0 to b4
     - input
     - band code, static during operation
   * - p0 to p2
     - input
     - divide ratio N = 8 + p0 + 2 p1 + 4 p2
   * - t0 to t2
     - input
     - pump current trim, (5 + k)/8 of nominal with k = t0 + 2 t1 + 4 t2, set by the logic from fb counts at
       vc_lo and vc_hi
   * - pump_en, ring_en, bias_en
     - input
     - block enables (active high)
   * - div_rst_n
     - input
     - divider reset request, released on a ref edge and synchronised to the divider clock inside
   * - vc_lo, vc_mid, vc_hi
     - input
     - one-hot preset of the control voltage to 0.20 V, vdd/2 or vdd − 0.20 V during band search
   * - fb
     - output
     - divided clock to the logic
   * - ck0, ck90, ck180, ck270
     - output
     - the four phases, each for 10 fF and one INVx2 input

Conditions
----------

.. list-table::
   :header-rows: 1

   * - condition
     - minimum
     - typical
     - maximum
   * - supply (V)
     - 0.665
     - 0.70
     - 0.735
   * - temperature (°C)
     - −40
     - 25
     - 125
   * - resistor spread
     - 0.85
     - 1.0
     - 1.15
   * - capacitor spread
     - 0.90
     - 1.0
     - 1.10

The corners are tt (0.70 V, 25 °C, typical passives), ss (0.665 V, 125 °C, high passives) and ff (0.735 V,
−40 °C, low passives).

Parameters
----------

Each figure names its bench, run with ``signoff sim signoff/vane_quad.toml BENCH --corner CORNER``, and whether it
comes from the schematic, from the phase-domain model fed with the corner's block simulations, or from the routed
layout of the logic. The figures come from the CI run of commit 3c81257 (``.ci/run`` on a clean clone, ``signoff run
signoff/vane_quad.toml``, doc/timing.rst), with the trim target S_T of 62, on the unit-instance ring, the
self-biased buffer and the fold that holds Icp over temperature. The margin in parentheses is the distance from the limit on the
side where the row is met, taken at the worse of two temperatures where a cell gives both, so a negative margin is a
miss.

.. list-table::
   :header-rows: 1
   :widths: 26 10 14 14 14 22

   * - parameter
     - limit
     - tt
     - ss
     - ff
     - bench, run and source
   * - Output range, lowest band at the bias's vlo, −40 / 125 °C
     - ≤ 2.0 GHz
     - 1.751 / 1.763 GHz (+0.237)
     - 1.828 / 1.784 GHz (+0.172)
     - 1.504 / 1.506 GHz (+0.494)
     - ring, schematic
   * - Output range, highest band at the bias's vhi, −40 / 125 °C
     - ≥ 3.75 GHz
     - 4.187 / 4.004 GHz (+0.254)
     - 4.016 / 3.947 GHz (+0.197)
     - 4.285 / 4.223 GHz (+0.473)
     - ring, schematic
   * - Overlap of adjacent bands, −40 / 125 °C
     - ≥ 20 %
     - 59.8 / 66.4 % (+39.8)
     - 69.2 / 71.0 % (+49.2)
     - 46.5 / 58.1 % (+26.5)
     - ring, schematic
   * - Closed-loop bandwidth, least over the search's bands and the window
     - ≥ 10 MHz
     - 12.81 MHz (+2.81)
     - 13.23 MHz (+3.23)
     - 13.26 MHz (+3.26)
     - model
   * - Closed-loop bandwidth, greatest
     - ≤ 20 MHz
     - 16.55 MHz (+3.45)
     - 16.77 MHz (+3.23)
     - 17.30 MHz (+2.70)
     - model, with the detector-pump gain measured near lock (run model_gain)
   * - Phase margin, with the detector's sampling delay
     - ≥ 50°
     - 58.5° (+8.5)
     - 57.7° (+7.7)
     - 57.8° (+7.8)
     - model
   * - Phase margin at the lock point, N = 12 at 3 GHz (project row)
     - ≥ 50°
     - 58.7° (+8.7)
     - 58.4° (+8.4)
     - 57.9° (+7.9)
     - loopgain, model on the corner's filter, pump current, detector-pump gain and Kvco
   * - Kvco·Icp/N, greatest over least (stretch)
     - ≤ 1.25
     - 1.255 (−0.005, not met)
     - 1.236 (+0.014)
     - 1.273 (−0.023, not met)
     - model
   * - Drift margin of the locked control voltage over temperature
     - ≥ 0 mV
     - 78.8 mV (+78.8)
     - 74.2 mV (+74.2)
     - 98.3 mV (+98.3)
     - model
   * - Integrated jitter, 10 kHz to 100 MHz, 3 GHz
     - ≤ 5 ps rms (stretch 3.5 ps)
     - 4.86 ps (+0.14; stretch missed by 1.36)
     -
     -
     - model, estimate from the ring's impulse sensitivity and .noise; reference floor −150 dBc/Hz assumed
   * - Reference spur at 3 GHz, worst of the first five harmonics
     - ≤ −35 dBc at ss
     - −101.8 dBc
     - −100.5 dBc (+65.5)
     - −105.8 dBc
     - spur, schematic (tt and ff from ``signoff sim`` at commit 3c81257, outside the row)
   * - Phase spacing at 3.75 GHz, worst of 20 seeds
     - 90 ± 3°
     - 2.82° (+0.18)
     - 4.02° (−1.02, not met)
     - 3.40° (−0.40, not met)
     - quad, schematic
   * - Duty cycle at 3.75 GHz, worst of 20 seeds
     - 50 ± 2 %
     - 0.82 % (+1.18)
     - 0.98 % (+1.02)
     - 0.89 % (+1.11)
     - quad, schematic
   * - Relock after 100 µs of standby
     - ≤ 0.5 µs
     - 0.276 µs (+0.224)
     - 0.300 µs (+0.200)
     - 0.236 µs (+0.264)
     - model, hold leakage from the pump bench at 125 °C
   * - Power at 3 GHz in lock
     - ≤ 14 mW
     - 2.05 mW (+11.95)
     -
     -
     - loop, runs transistor_hold and buffer_power and the logic from Yosys and OpenSTA (0.1 toggles a net a cycle)
   * - Largest phase error over the last 20 cycles
     - ≤ 20 ps
     - 4.47 ps (+15.53)
     - 1.14 ps (+18.86)
     - 2.03 ps (+17.97)
     - loop, run settle from the sequencer's preset at vref, schematic with the oscillator and divider fitted
   * - Model against transistors on a phase step
     - ≤ 20 %
     - 11.81 % (+8.19)
     - 2.24 % (+17.76)
     - 2.97 % (+17.03)
     - loop, run transistor_hold (ten cycles from a 150 ps step) against model.step
   * - Wrong divider counts at every N and 30 % overspeed
     - 0
     - 0
     - 0
     - 0
     - divspeed, schematic
   * - Bias currents, largest error over 20 mismatch seeds
     - ≤ 10 %
     - 7.81 % (+2.19)
     - 7.89 % (+2.11)
     - 7.58 % (+2.42)
     - biasmc, schematic
   * - vref, largest error over the same seeds
     - ≤ 10 %
     - 0.00 % (+10.00)
     - 0.00 % (+10.00)
     - 0.00 % (+10.00)
     - biasmc, schematic
   * - vlo and vhi, largest error over the same seeds
     - ≤ 10 mV
     - 0.00 mV (+10.00)
     - 0.00 mV (+10.00)
     - 0.00 mV (+10.00)
     - biasmc, schematic
   * - Buffer outputs not parked at a rail with the ring gated, 20 seeds
     - 0
     - 0
     - 0
     - 0
     - standby, schematic
   * - Logic bench failures, and unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - logic, RTL against model.cycle, and the Icarus reset test
   * - Setup slack of the logic, worst of its slow and fast corners, 5 % derate
     - ≥ 0 ns
     - 0.423 ns (+0.423)
     -
     -
     - flow, routed layout (doc/flow.rst)
   * - Hold slack of the logic, worst of its slow and fast corners, 5 % derate
     - ≥ 0 ns
     - 0.015 ns (+0.015)
     -
     -
     - flow, routed layout
   * - Violations left by the detailed router
     - 0
     - 0
     -
     -
     - flow, routed layout
   * - Hold leakage of vctrl at 125 °C
     -
     - 0.17 nA
     - 0.11 nA
     - 0.26 nA
     - pump, schematic (``signoff sim`` at commit 3c81257)

The ring rows run at both temperature ends of each corner, and the jitter, power, logic and flow rows at tt alone,
as the specification sets them. The flow times its own slow Liberty (SS, 0.63 V, 100 °C) and fast Liberty (FF,
0.77 V, 25 °C) in one run, so it has no column of its own for ss and ff.

Power by block
--------------

The power row is the whole IP's supply at 3 GHz in lock, from run transistor_hold of the loop bench and, for the
seven buffers that the hold runs as input copies, run buffer_power (doc/closing.rst), plus the logic.
The blocks do not have supplies of their own in vq_pll, so the table below takes each block from the bench that
runs it alone at tt, and gives the ring, detector and pump as the rest of the loop bench's analog figure.

.. list-table:: Power at tt_0p70v_25c (schematic, logic from its synthesised and routed netlists)
   :header-rows: 1

   * - block
     - power
     - bench and condition
   * - bias (vq_bias)
     - 0.104 mW
     - bias, ``make bias``: the whole block at its operating point, bias_power_uw (104.35 µW), without iref_cml
   * - fold (vq_fold)
     - 0.023 mW
     - fold, ``make fold``: its own supply at vctrl = 0.20 V (22.7 µW), the reference current not included
   * - seven buffers (vq_cml2cmos) of the eight
     - 0.337 mW
     - loop, run buffer_power: the buffers that the hold keeps as input copies, whole, at 3 GHz
   * - divider chain (vq_divchain)
     - 0.0085 mW
     - divspeed: the chain's own supply at 3 GHz, chain_power_uw (8.49 µW, CI run of commit 3c81257)
   * - ring, detector, pump and the ckd buffer
     - 1.493 mW
     - the rest of the loop bench's analog power
   * - analog blocks in all
     - 1.966 mW
     - loop, run transistor_hold and run buffer_power, power_analog_mw
   * - logic, synthesised
     - 0.080 mW
     - loop, Yosys and OpenSTA on the typical Liberty, 0.1 toggles a net a reference cycle, no clock tree
   * - logic, routed
     - 0.148 mW (slow), 0.233 mW (fast)
     - flow, routed layout at the slow and fast Liberty, clock tree in, fb clocked at 1600 ps (doc/flow.rst)
   * - whole IP
     - 2.046 mW
     - loop, power_mw (the power row)

The loop figures are from the CI run named under Parameters, and the bias and fold figures from ``make bias``
and ``make fold`` at tt on the same circuits (schematic). The rest, given to the ring, detector, pump and ckd
buffer, is the analog figure less the blocks above, so it is a difference, not a run of its own. The routed logic draws more than the synthesised estimate, mostly in the clock tree that the estimate
does not have (doc/flow.rst), and the power row keeps the estimate. At the flow's fast corner the whole IP would
draw 0.15 mW more, against 12 mW of margin on the 14 mW limit.

Quadrature over 200 seeds
-------------------------

``make quad200`` runs the quad bench over seeds 1 to 200 at tt_0p70v_25c and at ff_0p735v_m40c outside CI, on
the schematics of the unit-instance ring and the self-biased buffer. The figures below are from its run at commit
ea5128a, in chunks of 25 seeds, 8 at once (build/quad200.md, 302 minutes of user CPU in 38.6 minutes).
doc/plots/quad200.png shows the histograms.

.. list-table:: Spacing and duty error at 3.75 GHz, seeds 1 to 200, 10 mV sigma on every transistor (schematic)
   :header-rows: 1

   * - corner
     - seeds measured
     - seeds that lose a clock
     - worst spacing error
     - mean and standard deviation
     - worst duty error
     - mean and standard deviation
     - seeds within 3° and 2 %
   * - tt_0p70v_25c
     - 200
     - 0
     - 3.14° (seed 93)
     - 1.35°, 0.60°
     - 1.11 % (seed 123)
     - 0.57 %, 0.18 %
     - 199
   * - ff_0p735v_m40c
     - 200
     - 0
     - 3.40° (seed 120)
     - 1.20°, 0.56°
     - 1.12 % (seed 123)
     - 0.62 %, 0.16 %
     - 199

Every seed toggles all four clocks at both corners. One seed at each corner misses the 3° spacing, at about three
standard deviations from the mean. The worst of 200 seeds at tt (3.14°) lies above the worst of the 20 seeds
that CI runs (2.82°), so the 20-seed row at tt is met with less margin than it shows. Every seed meets the 2 %
duty limit.

Wire loads doubled
------------------

Every local net carries 0.15 fF of estimated wire load. ``make wire2x`` reruns each bench behind a row at the
corners of its rows with 0.3 fF (``signoff sim signoff/vane_quad.toml BENCH --at cwire=0.3e-15``), on the
schematics as in CI, and doc/wire2x.rst sets each row's figure and margin beside the final CI run's. The table
below is that file.

The run behind the 0.3 fF column is ``make wire2x`` at commit 3c81257, on the circuits of the CI run of the same
commit that gives the 0.15 fF column. No row that is met at 0.15 fF is missed at 0.3 fF. Phase spacing at tt
keeps the least of its margin (2.91° against 2.82°, 0.09° left), and at ss and ff it is missed at both loads
(4.09° and 3.51° with 0.3 fF). The duty cycle rises to 1.28 % at ss, and the jitter estimate moves from 4.856 to
4.86 ps. The Kvco·Icp/N spread is 1.249 at tt and 1.266 at ff with 0.3 fF, so the stretch row is met at tt there
and stays missed at ff, and the jitter stays above its 3.5 ps stretch. The bandwidth window, the phase margins,
the drift margin, relock, the lock error and the power each move by less than a quarter of their margin, the ends
of the range by under 0.03 GHz and the band overlap by under 2.5 points. The model's agreement with the
transistors at tt falls from 11.81 % to 9.63 % of the 20 % it may use.

The flow rows show no value at 0.3 fF in the table below, because ``make wire2x`` does not run the flow bench. The flow
extracts its own wire parasitics from the routed layout, so cwire does not reach it. ``make wire2x-flow`` times the
routed logic again with every wire capacitance of its final SPEF doubled (doc/flow.rst). The worst setup slack
falls from 0.271 to 0.222 ns at the slow corner, 18 % of its margin, the worst hold slack moves from 0.017 to
0.019 ns at the fast corner, and the router's count stays at 0 (routed layout, parasitics doubled).

.. include:: wire2x.rst

Matched devices
---------------

Under the specification's mismatch each transistor instance carries its own 10 mV threshold offset, whatever its
fins, so matching comes from unit instances. A device written with m=N in spice/ stands for N unit instances in
the layout, and the quad and standby benches write it out as N instances with an offset each.

.. list-table::
   :header-rows: 1

   * - block
     - devices
     - units
   * - vq_ring, each stage and band bit k
     - main pairs, feed pairs, main and feed tails
     - 2^k units of the bit-0 device (8, 2, 8 and 2 fins)
   * - vq_ring, references
     - Nin, Npsink, Nprefdiode; Nmainref; Nmaindiode, Nfeeddiode, Nrundiode
     - 8 × 1 fin; 38 × 1 fin; 4 units of the device each copies
   * - vq_ring, V-to-I
     - Nviout, Nvibase; Nvicopy, Nvitrim
     - 12 units; 7 units
   * - vq_cml2cmos
     - self-biased inverters; output driver; cross-coupled pair; second inverters
     - 8 × 1 fin; 8 × 1 fin; 2 × 1 fin; 3 × 1 fin NMOS over 2 × 1 fin PMOS

The buffer couples each ring tap through 8 fF into an inverter biased at its own switching point through 100 kΩ,
so an inverter's offset moves its bias rather than its switching instant against the ring waveform.
doc/blocks/vq_cml2cmos.rst lists every device and doc/quad.rst the sensitivity of each group.

Logic pins and registers
------------------------

The logic (vq_logic, doc/logic.rst) drives every control pin of vq_pll above from flops on ref, with pump_en also
gated by a watchdog on fb that drops the pump when the reference stops. In the system on chip you connect only the
pins below, the reference and the four clocks. The logic is routed as its own block
(doc/flow.rst, doc/plots/layout.png).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
   * - rst_ni
     - input
     - asynchronous reset, active low, released on ref
   * - psel_i, penable_i, pwrite_i, paddr_i[3:0], pwdata_i[7:0]
     - input
     - APB3 requester, timed on ref with 1600 ps outside the block on each side
   * - prdata_o[7:0], pready_o, pslverr_o
     - output
     - APB3 completer with no wait state. While the logic is held in reset, a transfer waits for the release.

An unknown address or an illegal write answers pslverr_o and changes nothing. The register map is described in
SystemRDL in rtl/vq_regs.rdl, and doc/registers.md, generated from it, lists every register and field. The C header
sw/vq_regs.h comes from the same map (doc/logic.rst, Registers).

Behavioural view
----------------

rtl/beh/vq_pll_beh.sv is a real-valued SystemVerilog view of the whole IP for event-driven simulation of the system
on chip. It is not for synthesis. It has the pins that you wire and hides the pins between the logic and vq_pll.
The sequencer and register block inside it are vq_logic itself, compiled from the sources that rtl/vq_logic.f
lists, so its registers, states and waits are exactly those of the RTL. You compile it with those sources,
rtl/beh/vq_pll_beh.sv and your own top level. Icarus cannot read the generated register block, so for Icarus the
block and its wrapper are first translated into one Verilog module by Yosys, as ``logic::sources`` in
benches/lib/logic.tcl does for ``make beh`` (doc/logic.rst). A simulator that reads SystemVerilog structs takes the
listed sources as they are. The view's time
unit is 1 ps with a precision of 1 fs. It runs in Icarus 13. Verilator cannot build it, because an external event
ends the view's wait for its next internal event with ``disable`` from another process, which Verilator 5 does not
support.

.. list-table:: Pins and parameter of vq_pll_beh
   :header-rows: 1

   * - pin or parameter
     - direction
     - use
   * - clk_i
     - input
     - 250 MHz reference (ref)
   * - rst_ni
     - input
     - asynchronous reset, active low, released on ref
   * - psel_i, penable_i, pwrite_i, paddr_i[3:0], pwdata_i[7:0]
     - input
     - APB3 requester on ref
   * - prdata_o[7:0], pready_o, pslverr_o
     - output
     - APB3 completer
   * - ck0, ck90, ck180, ck270
     - output
     - the four phases
   * - LoopTable
     - parameter
     - path of the loop table, read at time 0 (rtl/beh/loop_tt_0p70v_25c.hex by default, from the simulator's
       working folder)

Around the logic the view runs the loop on the rules of the reference-cycle model (model/cycle.py). The ring's
frequency is the band table's at vctrl for the band code, so Kvco is the table's slope. The three-state detector
drives the pump current of the table, scaled by (5 + k)/8 for trim code k, into the series R and C1 with C2 across,
and vctrl is updated at each detector event by the filter's exact step response. Between events the ring's phase
advances with its frequency and the frequency's slope, which is exact to second order over the quarter cycle or
less between updates. The divider N = 8 + p, released on a ref edge, gives its first edge floor(θ) + 2 + N ring
cycles after the release phase θ and one every N cycles after it, each late by the divider's delay, and fb is a
clock into the logic's fb_i. vc_lo, vc_mid and vc_hi pull vctrl to vlo, vref and vhi through the preset switch,
the hold leakage acts while the pump is off, and the ring starts from phase 0 one wake time after ring_en and
bias_en are both high. ck0 rises where the ring's phase crosses a whole cycle, and ck90, ck180 and ck270 rise a
quarter, a half and three quarters of a cycle later, so every edge comes from the phase and none from a fixed
period. While the ring is gated the four clocks hold their levels.

The view models the sequencer and registers, the band search and trim, lock and loss of lock, the reference
watchdog, standby and relock, and the locked frequency and lock time. Its loop bandwidth follows from the same Kvco,
pump current and filter as the model's, but it was not measured in the view. It leaves out:

* jitter and phase noise (every edge is noiseless);
* reference spurs and the detector's reset pulses;
* mismatch, so the phase spacing and duty cycle are exact;
* supply and temperature, since a table holds one corner;
* quadrature error and the buffers' delay;
* the analog power-up times beyond the sequencer's own waits, except the ring's wake time;
* the divider's duty cycle (fb is high for half of its N ring cycles).

rtl/beh/loop_table.py writes the loop table from a band table and the loop values, and says so in the table's
first line. The committed table, rtl/beh/loop_tt_0p70v_25c.hex, is the ring schematic at tt and 25 °C
(tests/cases/bands_tt_0p70v_25c.json) with ``LoopParameters.nominal()``, the values that the logic bench runs on:
a 41 µA pump at trim code 3, 8 kΩ, 10 pF and 0.5 pF, a 10 kΩ preset switch, −2 nA of hold leakage, a 3 ns wake and
a 56 ps divider delay. ``make beh-table`` writes it again. For another corner you give the generator that corner's
band table, its model bench log (``--log``) and its name (``--corner``). The view prints the corner that it reads
at time 0 and stops with an error on a table that is missing, cut short or garbled.

``make beh`` runs tb/beh_tb.sv in Icarus through benches/beh.tcl. It starts cold at N = 8, 15 and 12 from reset
with APB writes of DIV and CTRL, holds standby for 100 µs at N = 12 and wakes, stops ref for 2 µs and starts it
again, and moves ref 20 % up, beyond band 15's reach at N = 12. It prints the lock time, the locked frequency from
ck0's edges between 1 and 2 µs after the release, and every STATE value. The lock time is counted as
model.sequence counts it, from the ref edge that enters ACQUIRE (WAKE for the relock) until the phase error stays
within 20 ps. tests/test_beh.py runs the bench in ``make test`` and compares it with ``model.sequence.cold_start``
and ``model.relock.relock`` on the same table, band and trim.

The figures below are from ``tclsh benches/beh.tcl`` (the command behind ``make beh``) at commit 22f596e on the tt
table, 14.8 s of user CPU, and ``make beh`` at commit ec94926, with the generated register block, gave the same
figures. They come from the behavioural view and the phase-domain model, not from a circuit.

.. list-table:: Behavioural view against the model at tt
   :header-rows: 1

   * - figure
     - view
     - model
   * - Lock time at N = 8 (band 9, trim 4)
     - 0.184 µs
     - 0.184 µs
   * - Lock time at N = 12 (band 15, trim 4)
     - 0.236 µs
     - 0.236 µs
   * - Lock time at N = 15 (band 18, trim 4)
     - 0.196 µs
     - 0.196 µs
   * - Locked frequency at N = 8, 12 and 15
     - 2.000000, 3.000000 and 3.750000 GHz
     - N × 250 MHz
   * - ck90's delay after ck0
     - 0.25000 of a period
     -
   * - Relock after 100 µs of standby at N = 12
     - 0.148 µs
     - 0.152 µs
   * - vctrl drift over the standby
     - −19.06 mV
     - −19.06 mV
   * - pump_en low after ref stops in LOCKED
     - on fb edge 12, the logic bench's limit
     -
   * - From ref's restart to LOCKED
     - 8.06 µs
     -
   * - Ref moved 20 % up: SEARCH after, LOCKED at 3.6 GHz after
     - 0.255 µs, 6.97 µs (band 18)
     -

The model's lock times start from the ring phase at which the view released its divider (0.583, 0.035 and 0.999 of
a cycle at N = 8, 12 and 15), because the first divided edge, and so the lock time, depends on it. From the phase
that eight CLOSE cycles leave, the model locks in 0.172, 0.228 and 0.176 µs. The model's relock starts in lock and
holds WAKE for 16 cycles, where the sequencer holds it for 17. The relock here uses the nominal loop values, so it
is not the relock row above, which takes the hold leakage of the pump bench at 125 °C.

Every sequence of states is the one that the sequencer's rules give: RESET, BIAS_WAIT, SEARCH, CLOSE, ACQUIRE and
LOCKED for each cold start, LOCKED and STANDBY, then WAKE, ACQUIRE and LOCKED without a search, and LOCKED, SEARCH,
CLOSE, ACQUIRE and LOCKED after ref stops and after ref moves, with STATUS.LOL set each time.

Crossings
---------

Each block's shortest bench was run once at four crossings of the corners, outside CI (``make crossings``,
doc/crossings.rst): slow transistors at −40 °C, fast transistors at 125 °C and 0.665 V, and each process with
the other end's passives. The fold and pump runs are at commit 0d3e1b6 and the others at commit ecf6751. One case
misses a block acceptance and stands in signoff/pending: the pump's trim code 7 errs by 1.62 % against 1.6 % at
ss with low passives. The fold's low shoulder is within 1.8 % at ss and −40 °C with vref 50 mV low, but its
steering tail sits at 108 mV there, under the 0.12 V that the design review set, which is listed too. Without
mismatch the duty cycle at ss with low passives errs by 0.61 % (quadnom), and every other case, the ring's range
and overlap rows and the divider's counts among them, passes (schematic).

``make -j6 model-crossings`` runs the model bench, with the search and trim on each case's own blocks, at every
supply and temperature crossing of tt, ss and ff and at the two passive crossings (commit 0d3e1b6). The
bandwidth lies between 11.63 MHz (ss with low passives) and 18.92 MHz (ff at 0.665 V and 125 °C), and the least
phase margin is 57.1° (ss at 0.735 V and 125 °C), so bw_min, bw_max and phase_margin hold at every case (model).

Plots
-----

doc/plots/tuning.png shows the ring's frequency against control voltage for the bands that the tuning sweep
measures, with a panel for each of tt, ss and ff at the corner's own temperature (ringsweep bench, ``make
ringsweep-corners``, schematic). doc/plots/lock.png shows the phase error per reference cycle at tt and 3 GHz in
the loop bench's runs settle and transistor_hold (CI run of commit 3c81257, schematic). doc/plots/phase_noise.png shows the phase noise at
3 GHz by source (model bench at tt in the CI run of commit 3c81257, model estimate).
doc/plots/quad200.png shows the spacing and duty errors of ``make quad200`` at tt and ff (quad bench at commit
ea5128a, schematic). doc/plots/layout.png shows the routed logic with the generated register block
(``make layout-plot`` on the flow run of the CI run of commit 2f34885, routed layout). ``make plots`` redraws the tuning and lock plots (measure/plots.py) from
the benches' own output.
