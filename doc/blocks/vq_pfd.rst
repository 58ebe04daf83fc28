Phase detector (vq_pfd)
=======================

Design
------

The detector is a three-state design built from two true single-phase flip-flops with their
data input tied high. A rising edge of ref sets up and a rising edge of fb sets dn. When both
are set, a NOR of the two second-stage nodes produces the reset, which passes through two
inverters before it clears both flip-flops. This delay holds up and dn high together long
enough for the pump switches to turn fully on, so small phase errors are not lost in a dead
zone.

Each input passes through two inverters before it reaches its flip-flop. The flip-flops trip
when the evaluating NMOS turns on, near its threshold rather than at vdd/2, and a slow edge
reaches that point late and drives it weakly. Without the inverters, fb arriving with a 35 ps
edge against a sharp ref edge was read 8 ps late, and the loop settled that far off. The first
inverter (8 fins a side) has its threshold near vdd/2 and enough gain that the same edge now
costs about 1 ps. The second inverter (1 fin) restores the polarity and drives the flip-flop's
two clock gates. Both inputs see the same load, 8 fins of gate a side.

Each output is taken from one inverter after the flip-flop. The true output (up, dn) passes
through an always-on transmission gate and the complement (upb, dnb) through a second inverter,
so both edges arrive within 1 ps of each other. A weak keeper on each second-stage node holds
it while ref or fb is low. Without the keeper that node floats whenever the clock is low, which
leaves the operating point undefined and lets the output drift during a long wait for the
other edge.

.. list-table:: vq_pfd ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 0.70 V supply and ground
   * - ref, fb
     - input
     - CMOS clocks at 250 MHz
   * - up, upb
     - output
     - up is high from a ref edge to the reset, upb is its complement
   * - dn, dnb
     - output
     - dn is high from an fb edge to the reset, dnb is its complement

.. list-table:: vq_pfd devices (all lvt, 20 nm unless given)
   :header-rows: 1

   * - devices
     - size
     - reason
   * - Input inverters (Np_ref_buffer and the like)
     - 8 fins
     - threshold near vdd/2 with high gain, so the input's edge rate moves the trip point little
   * - Restoring inverters (Np_ref_restore and the like)
     - 1 fin
     - light load on the input inverter, drives two 2-fin clock gates
   * - First-stage clock and reset PMOS
     - 2 fins
     - series pull-up, twice the single pull-down
   * - First-stage reset NMOS
     - 1 fin
     - only has to discharge ahead of the second stage
   * - Second-stage precharge and evaluate
     - 2 fins
     - sets the output edge and the end of the reset pulse
   * - Second-stage keepers
     - 1 fin, 60 nm
     - weak enough to lose to the evaluate and precharge paths
   * - Reset NOR
     - 2 fins series PMOS, 1 fin NMOS
     - balanced rise and fall
   * - Reset delay inverters
     - 1 fin, then 2 fins
     - delay, then drive for the four reset gates
   * - State inverters (Np_up_inv, Np_dn_inv and their NMOS)
     - 4 fins
     - up_state and dn_state settle before the reset arrives, so the reset ends both pulses alike
   * - Output inverters (Np_upb_inv, Np_dnb_inv and their NMOS)
     - 2 fins
     - drive the pump pass gates
   * - Output transmission gates
     - 1 fin
     - delay matches the complement inverter

Results
-------

Every figure is from the schematic in ngspice, run with
``signoff sim signoff/vane_quad.toml pfd --corner CORNER``. The bench holds vctrl at vdd/2 with
a source, feeds icp_ctl with 10 µA, drives ref and fb through matching inverter pairs and
sweeps the phase error through 0, ±1, ±2, ±5, ±10 and ±50 ps.

.. list-table:: pfd bench
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
     - limit
   * - reset_pulse_ps
     - 31.5
     - 42.7
     - 24.3
     - under 80 at ss
   * - up_skew_ps, dn_skew_ps
     - 0.14, 0.52
     - 0.50, 0.89
     - 0.02, 0.39
     -
   * - zero_charge_fc
     - 0.003
     - −0.002
     - 0.013
     -
   * - dead_zone_ps
     - 0
     - 0
     - 0
     - 0
   * - gain_ratio_2ps
     - 1.18
     - 1.14
     - 1.11
     - near 1
   * - order_errors
     - 0
     - 0
     - 0
     - 0

The table above was made with 2-fin state inverters and the 128-fin pump sink. With the 4-fin state inverters
and the 116-fin sink the bench gives the figures below (``signoff sim signoff/vane_quad.toml pfd --corner
CORNER``, 218 s of CPU at tt, 287 s at ss and 238 s at ff). At ff_0p735v_m40c the deck's initial point now
fails from an all-zero guess (gmin stepping stops on a singular matrix at the pump's off preset gates), so the
bench then solves the deck at 25 °C and starts every run from those levels, as the spur bench does. The ff
figures in brackets come from a run of the commit before the change (204 s), which still solved directly.

.. list-table:: pfd bench with the 4-fin state inverters (schematic), the earlier figures in brackets
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - reset_pulse_ps
     - 34.9 (31.5)
     - 47.2 (42.7)
     - 27.0 (24.3)
   * - up_skew_ps, dn_skew_ps
     - −0.21, 0.09 (0.14, 0.52)
     - −0.17, 0.15 (0.50, 0.89)
     - −0.19, 0.11 (0.02, 0.39)
   * - zero_charge_fc
     - 0.013 (0.003)
     - 0.016 (−0.002)
     - 0.019 (0.013)
   * - dead_zone_ps
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - gain_ratio_2ps
     - 1.032 (1.18)
     - 1.048 (1.14)
     - 1.085 (1.11)
   * - order_errors
     - 0 (0)
     - 0 (0)
     - 0 (0)

The wider state inverters load the second stage, so the reset pulse grows by 2.7 to 4.5 ps and stays under
80 ps, and the net charge at zero error rises to about 0.4 ps of Icp.

dead_zone_ps is the largest error at which the charge after the zero-error offset has the
wrong sign or less than half of its linear value. gain_ratio_2ps is the charge gain at ±2 ps
over the gain at ±50 ps. The bench fails when up and dn start in the wrong order or the charge
has the wrong sign at 5 ps or more.

The input inverters were sized from the phase error at which the detector and pump put no net
charge into a held vctrl (0.35 V, tt), with the pump as built. ref came from the loop bench's
driver and fb from the fitted oscillator's tanh edge (about 35 ps) or from a 3-fin inverter
like the divider's output. These runs were made with a deck outside the benches and are not
repeated by CI:

.. list-table::
   :header-rows: 1

   * - detector inputs
     - fb with a 35 ps edge
     - fb from an inverter
   * - flip-flops clocked directly
     - −8.3 ps
     - −0.2 ps
   * - 4-fin input inverter, 1-fin restoring inverter
     - −2.1 ps
     - −0.2 ps
   * - 8-fin input inverter, 1-fin restoring inverter (as built)
     - −1.4 ps
     - −0.4 ps

.. list-table:: static phase offset in the loop's settle run (mean of the last 20 cycles)
   :header-rows: 1

   * - detector, pump and fold
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - skewed drivers, clocks straight into the flip-flops, dip fold, earlier ring
     - −8.37 ps
     - −6.12 ps
     - −6.97 ps
   * - as built, dip fold, earlier ring
     - −2.64 ps
     - −1.10 ps
     - −1.01 ps
   * - as built, with the fold and ring as built
     - −2.77 ps
     - −1.07 ps
     - not run

Each figure comes from loop::settle_deck alone (N = 12, 3 GHz, trim k = 3), started with about
1 ns of phase error at a band and vctrl preset from a ring run at the corner, and read by
``python3 -m measure.waveform lock``. The runs stop at 400 ns, or at 800 ns at ss, where the
loop settles more slowly. The first two rows ran before the ring bench started at −40 °C, so
their ff runs used the typical corner's band and preset. These runs were made with a script
outside the benches and are not repeated by CI. With the fold and ring as built, the ff run
stopped at 12.6 ns with a time step too small on the reference driver's node, because the
settle deck's 4 ps maximum step is above the 2 ps that this kit needs.

.. list-table:: run times (CPU)
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - pfd
     - 298 s
     - 290 s
     - 308 s

Failures met
------------

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - Static phase offset of −7.4 ps in the loop bench's settle run at tt
     - The flip-flops trip at the evaluating NMOS's threshold, so the fitted oscillator's slow fb edge was read about 8 ps late against the driver's sharp ref edge
     - Input inverters with their threshold near vdd/2 on both inputs
   * - Transient operating point failed in the pump bench
     - The second-stage node floated with its clock low
     - Weak keepers on both second-stage nodes

Open points
-----------

At ff and −40 °C the operating point of a deck that sets up, dn, upb and dnb with .ic together
fails (the loop bench's settle deck does). Setting only one side, or none, converges.
