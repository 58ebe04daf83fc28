Phase detector and charge pump
==============================

vq_pfd compares ref with fb and drives the four steering switches of vq_pump, which
charges the loop filter at vctrl. Both cells are schematic netlists in ASAP7 at 0.70 V.

Phase detector (vq_pfd)
-----------------------

The detector is a three-state design built from two true single-phase flip-flops with
their data input tied high. A rising edge of ref sets up and a rising edge of fb sets dn.
When both are set, a NOR of the two second-stage nodes produces the reset, which passes
through two inverters before it clears both flip-flops. This delay holds up and dn high
together long enough for the pump switches to turn fully on, so small phase errors are
not lost in a dead zone.

Each output is taken from one inverter after the flip-flop. The true output (up, dn)
passes through an always-on transmission gate and the complement (upb, dnb) through a
second inverter, so both edges arrive within 1 ps of each other. A weak keeper on each
second-stage node holds it while ref or fb is low. Without the keeper that node floats
whenever the clock is low, which leaves the operating point undefined and lets the
output drift during a long wait for the other edge.

.. list-table:: vq_pfd ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.70 V supply and ground
   * - ref, fb
     - in
     - CMOS clocks at 250 MHz
   * - up, upb
     - out
     - up is high from a ref edge to the reset, upb is its complement
   * - dn, dnb
     - out
     - dn is high from an fb edge to the reset, dnb is its complement

.. list-table:: vq_pfd devices (all lvt)
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - First-stage clock and reset PMOS
     - 2 fins, 20 nm
     - Series pull-up, twice the single pull-down
   * - First-stage reset NMOS
     - 1 fin, 20 nm
     - Only has to discharge ahead of the second stage
   * - Second-stage precharge and evaluate
     - 2 fins, 20 nm
     - Sets the output edge and the end of the reset pulse
   * - Second-stage keepers
     - 1 fin, 60 nm
     - Weak enough to lose to the evaluate and precharge paths
   * - Reset NOR
     - 2 fins series PMOS, 1 fin NMOS
     - Balanced rise and fall
   * - Reset delay inverters
     - 1 fin, then 2 fins
     - Delay, then drive for the four reset gates
   * - Output inverters
     - 2 fins
     - Drive the pump pass gates and the next inverter
   * - Output transmission gates
     - 1 fin
     - Delay matches the complement inverter

Charge pump (vq_pump)
---------------------

The pump takes I_ctl from vq_fold into a diode-connected NMOS at icp_ctl. A 12-fin copy
of that diode sinks the down current, so Icp is 4 x I_ctl (41 uA nominal at the ends of the
window, half of that where the fold dips at vref). The up current comes from a 16-fin
PMOS whose gate is set by a replica loop. A quarter-size replica of the up source, its
switch, the down switch and the down sink is held at vctrl by a rail-to-rail amplifier,
which moves the PMOS gate until the replica up current equals the replica down current at
the same drain voltages. The up current therefore follows the down current over the whole
window, although both change by several percent with vctrl.

Both currents run continuously. Each is steered by a pair of slvt switches either into
vctrl or into a dummy node. A two-stage rail-to-rail buffer holds the dummy at vctrl. Its
input stage has an NMOS pair and a PMOS pair (slvt) that feed summing mirrors, so no
mirror output node follows vctrl, and its class-A output stage can source 60 uA and sink
more. A Miller capacitor of 0.2 pF and 0.5 pF on the dummy set its stability.

The switch gates are driven through two inverters with unequal strengths. The PMOS
switch gates fall fast and rise slowly, and the NMOS gates rise fast and fall slowly, so
the two switches of each pair conduct together at every crossing. Without this the feed
and sink nodes float briefly and dump their charge into vctrl at every reset pulse.

With en low, pass gates park both switch pairs on the dummy and the gates of both current
sources are pulled to their off rails. The sink and feed nodes then settle at the dummy
voltage, so the open vctrl switches see almost no drain-source voltage. The replica loop
keeps running, so the up source is ready as soon as en rises.

vc_lo, vc_mid and vc_hi are one-hot and active high. Each closes an rvt transmission gate
from vctrl to vlo, vref or vhi, which presets the 10.5 pF filter during band search.
Exactly one may be high, and only while en is low.

.. list-table:: vq_pump ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.70 V supply and ground
   * - up, upb, dn, dnb
     - in
     - Switch drives from vq_pfd
   * - en
     - in
     - High to pump, low to hold vctrl
   * - icp_ctl
     - in
     - I_ctl sourced by vq_fold into the diode
   * - vc_lo, vc_mid, vc_hi
     - in
     - Preset of vctrl to vlo, vref or vhi
   * - vlo, vref, vhi
     - in
     - Preset voltages from vq_bias
   * - vctrl
     - inout
     - Control voltage on the loop filter

.. list-table:: vq_pump devices
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - Reference diode, PMOS bias copy
     - lvt, 3 fins, 40 nm
     - 3.4 uA a fin keeps the sink's saturation voltage near 0.1 V
   * - PMOS bias diode
     - lvt, 6 fins, 40 nm
     - Low density gives the PMOS tails and the buffer load headroom
   * - Down sink
     - lvt, 12 fins, 40 nm
     - Four times the reference diode
   * - Up source
     - lvt, 16 fins, 20 nm
     - Stays a source up to vctrl = 0.50 V at 0.665 V
   * - Replica source and sink
     - 4 and 3 fins
     - One quarter of the main devices
   * - Steering switches
     - slvt, 4 fins (replica 1 fin)
     - Carry 41 uA with 0.3 V of drive at either end of the window
   * - Switch drivers
     - lvt, 2 fins against 1 fin
     - Skewed edges make the switches overlap at every crossing
   * - Enable pass gates and parking devices
     - lvt, 2 fins and 1 fin
     - Equal delay on all four switch paths, static holds
   * - Buffer and amplifier input pairs
     - slvt, 2 fins, 20 nm
     - NMOS pair covers the top of the window, PMOS pair the bottom
   * - Buffer and amplifier tails
     - lvt, 3 fins (NMOS), 6 fins (PMOS), 40 nm
     - One I_ctl each
   * - Summing mirrors
     - slvt, 2 fins, 40 nm
     - Low diode voltages keep the input pairs saturated at both window ends
   * - Buffer output stage
     - 36-fin PMOS load, 24-fin slvt NMOS
     - 60 uA against Icp of 41 uA, at the summing mirrors' current density
   * - Preset transmission gates
     - rvt, 2 fins
     - Settle the filter in well under 1 us with low leakage

Measured figures
----------------

Every figure below is from the schematic netlist in ngspice, with the real vq_bias and
vq_fold in the pump bench. You get them with
``signoff sim signoff/vane_quad.toml pfd --corner CORNER`` and
``signoff sim signoff/vane_quad.toml pump --corner CORNER``.

.. list-table:: pfd bench
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - Limit
   * - reset_pulse_ps
     - 31.7
     - 42.9
     - under 80 at ss
   * - up_skew_ps, dn_skew_ps
     - 0.11, 0.47
     - 0.46, 0.83
     -
   * - dead_zone_ps
     - 0
     - 0
     - 0
   * - gain_ratio_2ps
     - 1.15
     - 1.12
     - near 1
   * - order_errors
     - 0
     - 0
     - 0

The pfd bench holds vctrl at vdd/2 with a source, feeds icp_ctl with 10 uA and sweeps the
phase error through 0, ±1, ±2, ±5, ±10 and ±50 ps. dead_zone_ps is the largest error at
which the charge after the zero-error offset has the wrong sign or less than half of its
linear value. gain_ratio_2ps is the charge gain at ±2 ps over the gain at ±50 ps. The
bench fails when up and dn start in the wrong order or the charge has the wrong sign at
5 ps or more.

.. list-table:: pump bench
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
     - Limit
   * - icp_ua_200
     - 36.9
     - 30.6
     - 45.9
     -
   * - icp_ua_275
     - 33.5
     - 25.4
     - 45.6
     -
   * - icp_ua_350
     - 20.9
     - 20.6
     - 26.0
     -
   * - icp_ua_425
     - 35.1
     - 30.2
     - 41.9
     -
   * - icp_ua_500
     - 41.1
     - 34.7
     - 50.7
     -
   * - icp_mismatch_max_pct
     - 0.57
     - 1.73
     - 0.20
     - 5
   * - dummy_error_max_mv
     - 3.7
     - 6.6
     - 3.2
     - 10
   * - net_charge_max_pct
     - 6.1
     - 8.1
     - 6.8
     - 5
   * - step_ratio
     - 1.01
     - 1.03
     - 0.96
     - near 1
   * - hold_leak_na
     - 0.020
     - 0.068
     - 0.026
     - 2 at 125 C

The currents, mismatch, dummy error and leakage come from DC sweeps of vctrl from 0.20 to
0.50 V in 10 mV steps with the switches held static. The dummy error is taken with both
currents on the dummy, and the leakage is the current into vctrl with en low and every
preset open. net_charge_max_pct is the net charge of one zero-error cycle, taken through
vq_pfd at five vctrl points, as a share of Icp times the reset pulse width. step_ratio
compares the vctrl step after one 1 ns lead of ref into vq_lpf with Icp x 1 ns / 10.5 pF.

Run times
---------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Wall time
   * - pfd
     - ss_0p665v_125c
     - 318 s
   * - pfd
     - tt_0p70v_25c
     - 314 s
   * - pump
     - tt_0p70v_25c
     - 273 s
   * - pump
     - ss_0p665v_125c
     - 298 s
   * - pump
     - ff_0p735v_m40c
     - 284 s

Failures met
------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Dummy error of 11 mV at vctrl = 0.50 V (0.665 V)
     - A single-stage buffer drove the dummy from its mirror outputs, whose drain voltages
       followed vctrl while their diodes did not.
     - Two-stage buffer whose summing node sits at the mirror diode voltage.
   * - Dummy error near 10 mV at 125 C, top of the window
     - The NMOS input pair fell into triode under lvt diode loads.
     - slvt summing mirrors raise the pair drains.
   * - Up current 12 % under the down current at vctrl = 0.50 V, ss, 125 C
     - The 12-fin up source left saturation and the replica amplifier ran into its rail.
     - Wider up source with a lower saturation voltage.
   * - Hold leakage of 14 nA at ss, 125 C
     - With en low the sources kept running, so the open slvt vctrl switches saw the
       drop of the closed dummy switches.
     - Both sources are turned off while en is low.
   * - Transient operating point failed in the pump bench
     - The detector's second-stage node floated with its clock low.
     - Weak keepers on both second-stage nodes.
   * - Net charge of 12 % of Icp x reset at zero phase error (tt)
     - Both switches of a pair were off at the crossing, so the feed and sink nodes
       swung and dumped charge into vctrl.
     - Skewed switch drivers. The figure is now 6.1 % at tt, still above 5 %.

Open points
-----------

The net charge at zero phase error is above 5 % of Icp x reset at some points of the
window. Its size hardly depends on Icp, so it is largest where the fold dips. It is now
set by the small change of the feed and sink voltages when both switches of a pair
conduct. Icp falls by about 10 % toward vctrl = 0.20 V because the down sink's drain
voltage follows vctrl, and the up current follows it through the replica loop. No
mismatch run has been made on these cells.
