Layout of the logic
===================

The logic (``vq_logic``, doc/logic.rst) is placed and routed with the stock OpenROAD flow scripts (ORFS) for the
ASAP7 platform, from the SystemVerilog in ``rtl/`` to a routed block. ``flow/flow.tcl`` runs the flow as the flow
bench of ``signoff/vane_quad.toml`` and prints its slack, the detailed router's violations and the block's power.
The three rows flow_setup_slack, flow_hold_slack and flow_route_violations are judged on that run.

Running the flow
----------------

``make flow`` runs ``signoff sim signoff/vane_quad.toml flow --corner tt_0p70v_25c``, writes its output to
build/flow.txt and redraws doc/plots/layout.png from the routed GDS (``make layout-plot``, which runs
``flow/layout_plot.py`` in KLayout). The corner name only selects the run: the flow times its own slow and fast
Liberty corners in one run, so no corner parameter reaches it. The bench runs ``make finish`` of ORFS with
``flow/config.mk``, in ``orfs/`` under the bench's own folder, and never writes into the source tree. A failed step,
a missing report or a line it cannot read stops the bench with an error.

.. list-table:: Flow settings (flow/config.mk)
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - ORFS reads the SystemVerilog sources of rtl/vq_logic.f with the slang frontend built into Yosys
   * - CORNER
     - WC
     - synthesis maps onto the slow Liberty
   * - CORNERS
     - slow (WC_NLDM_LIB_FILES), fast (BC_NLDM_LIB_FILES)
     - every repair and report covers both corners
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 35 %, 0.55
     - routes without violations
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT
     - 2, 2
     - spaces the cells, which cut the detailed router's passes from six to three in trial runs
   * - HOLD_SLACK_MARGIN
     - 20 ps
     - repairs hold to 20 ps of slack, so that routing leaves it positive
   * - NUM_CORES
     - 1
     - signoff runs benches side by side

The slow corner is the kit's SS Liberty at 0.63 V and 100 °C, the fast one its FF Liberty at 0.77 V and 25 °C. Two
hooks add to the final report: ``flow/activity.tcl`` sets the switching activity for ``report_power`` before it, and
``flow/corners.tcl`` writes the worst setup and hold slack at each corner to ``6_corners.rpt`` after it. With
CORNERS set, the stock repair steps work on both corners (the fast corner's hold slack ends near the 20 ps margin),
so the clock tree step is left as it is.

Constraints
-----------

``flow/constraints.sdc`` is in ps and fF, the units of the ASAP7 Liberty. A derate of 5 % applies to every cell and
net delay, early (0.95) and late (1.05).

.. list-table:: Clocks
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Reason
   * - ref
     - clk_i
     - 4000 ps
     - the 250 MHz reference
   * - fb
     - fb_i
     - 1600 ps
     - the ring divided by 8 at least, at most about 525 MHz (1905 ps) at ff, with 16 % in hand

Both clocks have an uncertainty of 50 ps for setup and 20 ps for hold.

.. list-table:: Ports
   :header-rows: 1

   * - Ports
     - Clock
     - Delay outside, max and min
     - Driver or load
   * - psel_i, penable_i, pwrite_i, paddr_i, pwdata_i
     - ref
     - 1600 ps, 50 ps
     - BUFx2_ASAP7_75t_R
   * - prdata_o, pready_o, pslverr_o
     - ref
     - 1600 ps, 0 ps
     - 5 fF
   * - band_o, p_o, trim_o, pump_en_o, ring_en_o, bias_en_o, div_rst_no, vc_lo_o, vc_mid_o, vc_hi_o
     - ref
     - 1000 ps, 0 ps
     - 3 fF
   * - clk_i, fb_i
     -
     -
     - BUFx4_ASAP7_75t_R
   * - rst_ni
     -
     - see below
     - BUFx2_ASAP7_75t_R

The APB port gives 40 % of the reference cycle to the bus on each side, which leaves 800 ps for the path from
paddr_i to pslverr_o and prdata_o that the register block decodes without a flop. The pins of vq_pll leave ref flops.

The crossings between ref and fb, and rst_ni, are bounded instead of timed against a clock, each with a
set_max_delay -ignore_clock_latency and a set_false_path -hold:

- fb to ref. The fb counter's Gray count crosses into ref through the two-flop synchroniser (rtl/vq_fb_counter.sv,
  rtl/vq_sync.sv), and so does the reference watchdog's flag (rtl/vq_ref_watchdog.sv). Their paths are held to one
  fb period (1600 ps), so that every bit of one count arrives within one fb edge of the others and the sample reads
  the old or the new count. The same bound holds the path from the watchdog's flag through the gate to pump_en_o,
  which the pump takes at any phase. The first synchroniser stage samples at any phase, so these paths have no hold
  check.
- ref to fb. The watchdog's 3-bit Gray count of ref edges crosses into fb through two flops, and its arm, a ref flop,
  clears the watchdog's fb flops at once and is released through a reset synchroniser on fb. Their paths are held to
  1600 ps, which is well under the 4000 ps between two changes of the count, and have no hold or removal check.
- rst_ni asserts at any time and is released through a reset synchroniser in each domain (rtl/vq_reset_sync.sv). Its
  paths are held to 1600 ps and have no hold check.

There is no other exception and no clock group.

Results
-------

The figures below come from the routed layout of the flow bench in the CI run of commit 2f34885, with the reference
watchdog and the register block generated from the SystemRDL map. The slack is OpenSTA's at the end of the flow, on
parasitics that OpenRCX extracted from the routed block. doc/logic.rst (Registers) gives the worst paths with the
generated block.

.. list-table:: Flow bench figures (CI run of commit 2f34885, routed layout)
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Worst
     - Limit
   * - setup slack
     - 0.423 ns
     - 0.521 ns
     - 0.423 ns
     - 0 at least
   * - hold slack
     - 0.052 ns
     - 0.015 ns
     - 0.015 ns
     - 0 at least
   * - violations left by the detailed router
     -
     -
     - 0
     - 0 at most
   * - power
     - 0.148 mW
     - 0.233 mW
     -
     -

With the hand-written register block that the map replaced, the same bench gave 0.295 and 0.521 ns of setup
slack, 0.043 and 0.017 ns of hold slack and 0.110 and 0.174 mW. The notes below belong to that run.

The worst setup path runs from paddr_i to pslverr_o through the address decode at the slow corner. The worst hold
check is the removal check at the fast corner from the watchdog's arm synchroniser to its Gray sample flops, both on
fb. The watchdog's flag reaches pump_en_o in 176 ps at the slow corner, against the 600 ps that the 1600 ps bound
leaves after the pin's 1000 ps output delay. The block is 27.1 µm square (734 µm² of die, 522 µm² of core), and its
cells take 213 µm², 41 % of the core. The detailed router left 286 violations after its first pass, 20 after its
second, 1 after its third and none after its fourth.

The run took 10.8 CPU-minutes (user and system of every step, as the bench prints it), and ``signoff sim`` 10.8
CPU-minutes in all (618.4 s user and 32.0 s system) and 11.1 minutes of wall time on one thread, with other jobs
on the machine. Detailed routing took 7.3 of those minutes. Before the watchdog the same bench gave a setup slack of
0.271 ns, a hold slack of 0.017 ns and 0.094 and 0.148 mW, in 10.5 CPU-minutes.

.. figure:: plots/layout.png
   :width: 60 %

   The routed block with the generated register block, metals M2 to M7 and the cell outlines (``make layout-plot``
   from the GDS of the flow bench in the CI run of commit 2f34885).

Power
-----

The power comes from the final ``report_power`` of the flow, at each corner. Every input toggles 0.1 times a
4000 ps reference cycle and OpenSTA carries that through the logic and the registers, while the clock nets toggle at
their own periods. The loop bench's estimate of the logic is 0.080 mW with the generated register block (0.075 mW with the
hand-written one), from Yosys and OpenSTA on
the typical Liberty with 0.1 toggles a net a reference cycle and fb at the reference rate (benches/lib/logic.tcl,
``tclsh benches/lib/logic.tcl power``).

With the hand-written block the flow's figures lay 46 % (slow) and 131 % (fast) above the estimate, and with the
generated block they lie 85 % and 191 % above it. The difference has four causes. The clock tree, which the
synthesised netlist of the estimate does not have, took 55 % of the flow's power at slow and 56 % at fast (0.060 mW
at slow) with the hand-written block, and the generated block adds 14 flops to it. The flow clocks fb at its 1600 ps timing period where the estimate takes the reference
rate, so the fb counter and its share of the tree switch 2.5 times as often. The fast corner runs at 0.77 V, whose
energy a toggle is about 21 % above that at 0.70 V. The routed wires add their capacitance too, where the estimate
has no wire load. Neither figure is a measurement of the logic in lock, where fb runs at the reference rate.

Wire loads doubled
------------------

The cwire parameter of ``make wire2x`` does not reach the flow, which extracts its own parasitics from the routed
layout. ``make wire2x-flow`` times the routed block again with the wire capacitance of every net doubled instead.
It runs the flow bench once (``signoff sim signoff/vane_quad.toml flow --corner tt_0p70v_25c --out
build/wire2x/flow``) and writes a copy of the flow's final SPEF (6_final.spef, from OpenRCX) in which every ground
and coupling capacitance and every net total is multiplied by 2 (``measure/spef.py``). The resistances are kept as
extracted. ``flow/wire2x.tcl`` then runs in OpenROAD through the ``run`` target of ORFS, in the bench's ``orfs/``
folder, so it reads the same two Liberty corners as the flow. It loads 6_final.odb and 6_final.sdc as the final
report does, with the 5 % derate of the SDC and propagated clocks, reads the given SPEF and prints the worst setup and
hold slack at each corner in the form of the flow bench.

The target times the flow's own SPEF first and stops unless each of the four slacks lies within 2 ps of the flow's
final report (6_corners.rpt). Only then does it time the doubled copy and write build/wire2x/flow_doubled.txt. A net
with a load and no parasitics in the SPEF stops the script, while the outputs that drive nothing (unused half-adder
outputs and the clock tree's dummy loads) have no net in the SPEF and are expected. The router's violations belong to
the layout, which a parasitic scale does not change, so the doubled run repeats the count of the route step.
The flow bench's run is kept after the first call (build/wire2x/flow.done), so you delete that file to time a
new revision.

``set_layer_rc`` would not serve here, because it sets the per-layer values of ``estimate_parasitics`` and does not
reach the extracted parasitics of the final report. OpenRCX's ``adjust_rc -cc_factor 2 -gndc_factor 2`` after a
fresh extraction of the same block gave the same four slacks to 0.001 ps in a single check run.

.. list-table:: Routed layout with its parasitics doubled (make wire2x-flow)
   :header-rows: 1

   * - Figure
     - Corner
     - Flow's SPEF
     - Doubled
     - Change
     - Limit
   * - setup slack
     - slow
     - 0.423 ns
     - 0.417 ns
     - −0.006 ns
     - 0 at least
   * - setup slack
     - fast
     - 0.521 ns
     - 0.519 ns
     - −0.002 ns
     - 0 at least
   * - hold slack
     - slow
     - 0.052 ns
     - 0.036 ns
     - −0.016 ns
     - 0 at least
   * - hold slack
     - fast
     - 0.015 ns
     - 0.018 ns
     - +0.003 ns
     - 0 at least
   * - violations left by the detailed router
     -
     - 0
     - 0
     - 0
     - 0 at most

The figures come from one run of ``make wire2x-flow`` at commit ecf6751, with the register block generated from
SystemRDL. On the flow's own SPEF the script gave the flow's final slack (0.42276, 0.52073, 0.05218 and 0.01540 ns),
and the flow bench's run gave the figures of the flow run at commit ea39ac8 in doc/logic.rst.
Every flow row is met with doubled wires. The worst setup slack stays at the slow corner and loses 6 ps (1 % of its
margin), and the worst hold slack, at the fast corner, rises by 3 ps. The
target took 5.3 minutes of user CPU and 0.5 of system CPU in all. Before the register block was generated, the
same target gave 0.271 and 0.222 ns of setup slack at the slow corner with the flow's SPEF and doubled, on the
revision before the reference watchdog.

Layout fault
------------

fault_layout (``tests/faults/flow_fb_period_in_ns.patch``) writes the fb period as 1.6, as if the constraints were
in ns. The flow then times every register path in the fb domain against 1.6 ps, and the bench, run on a patched
copy of the revision before the reference watchdog with ``signoff sim signoff/vane_quad.toml flow --corner
tt_0p70v_25c``, gave a setup slack of −0.663 ns at the slow corner (−0.331 ns at fast) on the fb counter's carry
chain, from binary_q[1] to binary_q[9]. The row flow_setup_slack fails. Hold slack (0.007 ns) and route
violations (0) still pass. The run took 10.6 CPU-minutes, as much as the clean flow, because the router's work is
the same. In the final CI run ``signoff run`` caught the fault with the same setup slack of −0.663 ns, in 10.5
CPU-minutes. The patch still applies to this revision, and the carry chain it fails on is unchanged, but the
faulted flow has not been run with the watchdog in.
