Charge pump (vq_pump)
=====================

Design
------

The pump takes I_ctl from vq_fold into a diode-connected NMOS at icp_ctl. A copy of that diode
3.625 times its size sinks the down current, so Icp is 3.625 x I_ctl (about 35 µA from the bottom of
the window to vref at tt, with the trim at k = 3). The ratio was 4 until the model took the
detector-pump gain measured near lock (1.07 x Icp at tt, doc/model.rst), and it was then lowered so
that the loop's bandwidth stays centred between 10 and 20 MHz. The up current comes from a PMOS whose
gate is set by a replica loop. A quarter-size replica of the up source, its switch, the down switch and the down
sink is held at vctrl by a rail-to-rail amplifier, which moves the PMOS gate until the replica
up current equals the replica down current at the same drain voltages. The up current
therefore follows the down current over the whole window.

The reference diode sits behind a quarter copy of the down switch (Nn_ref_switch), gate at vdd,
so its drain sees the same switch drop as the sink at the same current density. Without it the
sink lost its drain voltage to the switch as the trim raised the current, and Icp fell 4 to 8 %
short of (5 + k)/8 at k = 7. The mirror devices are 80 nm long and run at a quarter of the
earlier density, near weak inversion, so the ratio holds within 1.6 % from k = 0 to 7 at
every corner. The switches are 12 fins, enough for 1.5 times the untrimmed current at the end
of the window where their gate drive is least (0.2 V at 0.665 V).

Both currents run continuously. Each is steered by a pair of slvt switches either into vctrl
or into a dummy node. A two-stage rail-to-rail buffer holds the dummy at vctrl. Its input stage
has an NMOS pair and a PMOS pair (slvt) that feed summing mirrors, so no mirror output node
follows vctrl, and its class-A output stage can source 1.5 times Icp and sink more. A Miller
capacitor of 0.2 pF and 0.5 pF on the dummy set its stability.

Each switch gate is driven through two inverters. The first is skewed (2 fins against 1), so
in each pair the switch that turns on moves ahead of the one that turns off, and the feed and
sink nodes never float at a crossing. The second is balanced (6 fins a side) and fast, so the
time at which a switch crosses its threshold moves little across the window. The down switch's
driver has a 4-fin PMOS in its second stage: its gate rises a little later than the up
switch's falls, which cancels the extra on-time the NMOS switch had at zero phase error.

With en low, pass gates park both switch pairs on the dummy and the gates of both current
sources are pulled to their off rails. The sink and feed nodes then settle at the dummy
voltage, so the open vctrl switches see almost no drain-source voltage. The replica loop keeps
running, so the up source is ready as soon as en rises.

vc_lo, vc_mid and vc_hi are one-hot and active high. Each closes an rvt transmission gate from
vctrl to vlo, vref or vhi, which presets the 10.5 pF filter during band search. Exactly one may
be high, and only while en is low.

.. list-table:: vq_pump ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 0.70 V supply and ground
   * - up, upb, dn, dnb
     - input
     - switch drives from vq_pfd
   * - en
     - input
     - high to pump, low to hold vctrl
   * - icp_ctl
     - input
     - I_ctl sourced by vq_fold into the reference diode
   * - vc_lo, vc_mid, vc_hi
     - input
     - preset of vctrl to vlo, vref or vhi
   * - vlo, vref, vhi
     - input
     - preset voltages from vq_bias
   * - vctrl
     - inout
     - control voltage on the loop filter

.. list-table:: vq_pump devices
   :header-rows: 1

   * - devices
     - size
     - reason
   * - Reference switch
     - nmos_slvt, 3 fins
     - a quarter of the down switch, always on, so the diode sees the sink's switch drop
   * - Reference diode, PMOS bias copy, unit tails
     - nmos_lvt, 32 fins, 80 nm
     - 0.6 µA a fin at 19 µA keeps the mirror near weak inversion
   * - PMOS bias diode
     - lvt, 6 fins, 40 nm
     - low density gives the PMOS tails and the buffer load headroom
   * - Down sink
     - nmos_lvt, 116 fins, 80 nm
     - 3.625 times the reference diode, which centres the loop's bandwidth with the measured detector-pump gain
   * - Up source
     - pmos_lvt, 32 fins, 20 nm
     - stays a source for 1.5 times the untrimmed Icp at the top of the window at 0.665 V
   * - Replica source, switches and sink
     - 8, 3, 3 and 29 fins
     - one quarter of the main devices
   * - Steering switches
     - slvt, 12 fins
     - 56 µA (k = 7) at the end of the window with the least gate drive
   * - Switch drivers, first stage
     - lvt, 2 fins against 1 fin
     - the switch turning on leads the one turning off, so the pair overlaps at every crossing
   * - Switch drivers, second stage
     - lvt, 6 fins a side (4-fin PMOS on the down switch)
     - fast edges on a 12-fin gate; the weaker PMOS balances the up and down on-times
   * - Enable pass gates and parking devices
     - lvt, 2 fins and 1 fin
     - equal delay on all four switch paths, static holds
   * - Buffer and amplifier input pairs
     - slvt, 2 fins, 20 nm
     - NMOS pair covers the top of the window, PMOS pair the bottom
   * - Summing mirrors
     - slvt, 2 fins, 40 nm
     - low diode voltages keep the input pairs saturated at both window ends
   * - Buffer output stage
     - 36-fin PMOS load, 24-fin slvt NMOS
     - six times I_ctl against Icp of 3.625 times, at the summing mirrors' current density
   * - Preset transmission gates
     - rvt, 2 fins
     - settle the filter in well under 1 µs with low leakage

Results
-------

Every figure is from the schematic in ngspice, with the real vq_bias and vq_fold, run with
``signoff sim signoff/vane_quad.toml pump --corner CORNER``.

.. list-table:: pump bench (schematic, commit 3c81257)
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - icp_low_ua, icp_mid_ua, icp_high_ua
     - 35.63, 35.17, 25.39
     - 29.38, 28.79, 21.77
     - 44.21, 43.83, 30.60
   * - icp_mismatch_max_pct
     - 0.427
     - 1.24
     - 0.352
   * - dummy_error_max_mv
     - 3.62
     - 6.68
     - 3.07
   * - hold_leak_na, hold_leak_125c_na
     - 0.0318, 0.173
     - 0.109, 0.109
     - 0.0551, 0.260
   * - trim_err_max_pct, trim_shape_change_pct
     - 0.90, 0.28
     - 1.34, 0.50
     - 0.75, 0.18
   * - net_charge_max_pct
     - 1.35
     - 2.74
     - 1.59
   * - step_mv, step_expected_mv, step_ratio
     - 3.365, 3.356, 1.003
     - 2.591, 2.460, 1.053
     - 4.632, 4.728, 0.980

Every figure is ``signoff sim signoff/vane_quad.toml pump --corner CORNER`` at commit 3c81257, with the fold that
holds Icp over temperature (207, 201 and 303 s of CPU). The sink has 116 fins, 0.906 of the loop budget's
4 × I_ctl, because the detector and pump move 1.08 × Icp a unit of phase near lock. The step after a 1 ns lead
carries the detector's fixed excess charge, which is a larger share of the smaller Icp at ss, so step_ratio
there is 1.05. At ff_0p735v_m40c the lock and step decks lose their initial point from an all-zero guess, so the
bench starts each lock point from its own levels solved at 25 °C and the step from the lock deck's levels at
0.35 V (doc/failures.rst).

The currents, mismatch and dummy error come from DC sweeps of vctrl from 0.20 V to
vdd − 0.20 V in 30 steps with the switches held static (icp_low, icp_mid and icp_high at the
window ends and at vref, trim code k = 3). The dummy error is taken with both currents on the
dummy. The hold leakage is the current into vctrl with en low and every preset open, at the
corner's temperature and again at 125 °C in the same deck. The trim figures compare the
current at k = 0 and k = 7 with (5 + k)/8 of the current at k = 3 over the window, and the
shape change compares each current's ratio to its value at vref. net_charge_max_pct is the
net charge of one zero-error cycle, taken through vq_pfd at five vctrl points, as a share of
Icp times the reset pulse width. step_ratio compares the vctrl step after one 1 ns lead of
ref into vq_lpf with Icp × 1 ns / 10.5 pF. The bench gives no figure of Kvco·Icp. The ring
is not in its netlist, and ring curves stored from another run are not the corner's own. The
model bench gives Kvco·Icp/N at each corner (kicp_spread, and a trim line for every N), with
the ring walked and the pump swept in the same netlist, and the loop bench prints Kvco·Icp
across the window of the band that it walks.

The net charge is largest at the bottom of the window at every corner, where the down sink's
drain is lowest. Icp falls by a few percent towards vctrl = 0.20 V because the down sink's
drain voltage follows vctrl and the up current follows it through the replica loop. The fold's
lower pair makes up most of that droop. No mismatch run has been made on this cell.

.. list-table:: CPU of the pump bench (one run, this machine, four benches sharing it)
   :header-rows: 1

   * - corner
     - CPU
     - wall
   * - tt_0p70v_25c
     - 538 s
     - 554 s
   * - ss_0p665v_125c
     - 521 s
     - 535 s
   * - ff_0p735v_m40c
     - 494 s
     - 556 s

Failures met
------------

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - Dummy error of 11 mV at vctrl = 0.50 V (0.665 V)
     - A single-stage buffer drove the dummy from its mirror outputs, whose drain voltages
       followed vctrl while their diodes did not
     - Two-stage buffer whose summing node sits at the mirror diode voltage
   * - Dummy error near 10 mV at 125 °C, top of the window
     - The NMOS input pair fell into triode under lvt diode loads
     - slvt summing mirrors raise the pair drains
   * - Up current 12 % under the down current at vctrl = 0.50 V, ss, 125 °C
     - The up source left saturation and the replica amplifier ran into its rail
     - Wider up source with a lower saturation voltage
   * - Hold leakage of 14 nA at ss, 125 °C
     - With en low the sources kept running, so the open slvt vctrl switches saw the drop of
       the closed dummy switches
     - Both sources are turned off while en is low
   * - Net charge of 12 % of Icp × reset at zero phase error (tt)
     - Both switches of a pair were off at the crossing, so the feed and sink nodes swung and
       dumped charge into vctrl
     - Skewed first driver stage, so the switches of each pair overlap
   * - Net charge of 6.1 % at tt and 8.1 % at ss, static phase offset of −7.4 ps in the loop
     - The slow, skewed drivers let the switch thresholds move with vctrl, and the NMOS down
       switch stayed on longer than the PMOS up switch at zero error
     - Balanced second driver stage, 4-fin PMOS on the down switch's driver
   * - Icp 4 to 8 % short of (5 + k)/8 at k = 7
     - The sink lost its drain voltage to the switch as the trim raised the current
     - Reference diode behind a quarter copy of the down switch, mirrors at a quarter of the
       earlier density
