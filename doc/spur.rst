Reference spur bench
====================

The spur bench measures the ripple that the pump leaves on vctrl in lock and turns it into the sidebands of the
output at the reference frequency and its harmonics. You run it at one corner with
``signoff sim signoff/vane_quad.toml spur --corner ss_0p665v_125c``. The row ref_spur holds its figure
``spur.ref_spur_dbc`` to −35 dBc at ss_0p665v_125c. ``make spur-corners`` runs it at ss, tt and ff for the
datasheet.

Holding the loop in lock
------------------------

The deck (benches/spur.sp) contains the detector, pump, fold, bias and filter on transistors, wired as in vq_pll.
vctrl is loaded by the ring's own reference chain and control amplifier, which the bench cuts from vq_ring as
signoff netlists it (every instance ahead of the band and enable logic, with its wire loads). The whole ring,
parked by its enable, doubled the CPU time of a held run at ss (a 44 ns run took 346 s, 7.9 s a simulated
nanosecond, against 3.6 s with the cut), while its control amplifier's inputs are all that vctrl sees of it.
ref and fb are 250 MHz clocks, each driven through the loop decks' inverter pair with a 200 Ω source, so both
reach the detector with the same edges.

Every held run starts as the closed loop does. vctrl and the filter node are preset to the lock voltage by
``.ic``, and the pump is enabled after the detector's first pair of edges. In lock the net charge of a reference
cycle is zero, so the bench moves fb's delay against ref until the filter stops charging. The drift is taken on
the filter's charge voltage, (C1·v(nz) + C2·v(vctrl)) / (C1 + C2), with C1 and C2 read from vq_lpf. The zero
resistor only moves charge between the two capacitors, so this voltage steps by exactly the pump's net charge
each cycle, while vctrl's own drift takes several cycles to die away after the pump starts.

The search starts at −2.3 ps, the loop bench's static offset at ss. The first step divides the drift by Icp over
C1 + C2, with Icp taken by an operating point at the lock voltage. Every later step is a secant through the last
two runs. The first two runs measure cycles 2 and 3 after the first pumped edge, and later runs measure cycles 3
to 5, in which vctrl's ripple lies within 1 % of its settled value. The search stops when the next step would be
under 0.05 ps, and fails after five runs. The static offset, the pump's mismatch and its leakage are all inside
the delay that it finds.

Oscillator gain
---------------

Kvco comes from one ring walk at the corner (ring::walk, the bias, ring and eight buffers loaded as in the loop
decks), at vref − 40 mV and vref + 40 mV in the band nearest 3 GHz at vref (N = 12). The bench starts from the
band that the loop's search picks at each corner and walks a neighbour instead when that lies nearer 3 GHz. The
lock voltage is where the line through the two points reaches 3 GHz. The trim code follows the loop's rule
(model.trim) from the band's frequencies at vlo and vhi, which are read off the same line.

Measurement
-----------

measure/spur.py takes vctrl over the measured cycles of the last held run. It removes the linear drift, whose
slope comes from the cycle means, and takes the amplitude V_k at k·f_ref for k = 1 to 5 by a discrete Fourier
transform over whole cycles. Each ripple frequency-modulates the oscillator, and the first sideband of a narrow
FM is

.. math::

   \mathrm{spur}_k = 20 \log_{10} \frac{K_{vco} V_k}{2 k f_{ref}}

with Kvco in Hz/V at the output. The figure ref_spur_dbc is the highest of the five.

Results
-------

All figures below come from the schematic, in the runs named in the last row. Only ss_0p665v_125c is held to
the row. tt and ff are given for the datasheet.

.. list-table:: Reference spur at 3 GHz (N = 12)
   :header-rows: 1

   * - term
     - ss_0p665v_125c
     - tt_0p70v_25c
     - ff_0p735v_m40c
   * - band, trim code
     - 19, 4
     - 15, 4
     - 11, 5
   * - lock voltage
     - 0.3350 V
     - 0.3246 V
     - 0.3480 V
   * - Kvco
     - 2.193 GHz/V
     - 2.094 GHz/V
     - 1.909 GHz/V
   * - Icp at the lock voltage
     - 38.0 µA
     - 44.7 µA
     - 59.3 µA
   * - fb delay at lock (at the detector's pins)
     - +0.343 ps (+0.349 ps)
     - +0.034 ps (+0.033 ps)
     - −0.027 ps (−0.035 ps)
   * - held runs, drift of the filter's charge in the last
     - 3, −0.165 µV a cycle
     - 3, −0.062 µV a cycle
     - 4, −0.358 µV a cycle
   * - linear drift of vctrl removed
     - −0.73 µV a cycle
     - −1.52 µV a cycle
     - −0.76 µV a cycle
   * - V_1 to V_5
     - 1.99, 1.65, 1.57, 1.53, 1.51 µV
     - 0.58, 0.44, 0.39, 0.35, 0.35 µV
     - 2.28, 1.17, 0.78, 0.60, 0.50 µV
   * - ref_spur_dbc (worst harmonic)
     - −101.2 dBc (k = 1)
     - −112.3 dBc (k = 1)
     - −101.2 dBc (k = 1)
   * - runs
     - spur_ring_1, spur_hold_3
     - spur_ring_1, spur_hold_3
     - spur_ring_1, spur_hold_4

With the wire loads doubled at ss (``--at cwire=0.3e-15``) the bench finds lock at +0.75 ps and gives
−101.8 dBc (1.84 µV at 250 MHz, Kvco 2.196 GHz/V, run spur_hold_3).

At lock the up and down pulses carry equal charge, and the ripple is the small difference of their shapes.
The delay that balances the charge depends on the shape of fb's edge, so it need not equal the loop's static
offset. At ss it is +0.34 ps here, against −2.3 ps in the loop bench's run settle, whose fb comes from the
fitted divider.

The spur rises quickly with a static error of fb's delay. At ss, run spur_hold_1 (2.64 ps from lock) leaves
77.5 µV at 250 MHz over its cycles 2 and 3 (−69.4 dBc), and run spur_hold_2 (0.86 ps from lock) leaves 25.4 µV
(−79.1 dBc), about 29 µV a picosecond. The stop at 0.05 ps therefore bounds the figure's own error to about
1.5 µV at the first harmonic. Note that the transient is noiseless, so the figure is the deterministic spur
alone.

The table above was made with the detector's 2-fin state inverters and the 128-fin pump sink. Near lock the net
charge then moved by 1.32 to 1.33 times Icp for each picosecond of fb's delay (charge_gain_ratio, the secant
through the first two held runs: 1.324 at ss, 1.318 at tt and 1.327 at ff). The cause lay in the detector's
state inverters (doc/failures.rst). With 4-fin state inverters and the 116-fin sink, the bench at ss gives the
figures below (``signoff sim signoff/vane_quad.toml spur --corner ss_0p665v_125c``, schematic, runs spur_ring_1
and spur_hold_3, 245 s of CPU). The three corners on the circuits in spice/ follow.

.. list-table:: Spur bench at ss with the 4-fin state inverters and the 116-fin sink (schematic)
   :header-rows: 1

   * - figure
     - now
     - before
   * - Icp at the lock voltage (0.3350 V, band 19, code 4)
     - 34.5 µA
     - 38.0 µA
   * - fb delay at lock (at the detector's pins)
     - −0.084 ps (−0.084 ps)
     - +0.343 ps (+0.349 ps)
   * - charge_gain_ratio
     - 1.095
     - 1.324
   * - V_1 to V_5
     - 1.95, 1.68, 1.61, 1.57, 1.56 µV
     - 1.99, 1.65, 1.57, 1.53, 1.51 µV
   * - spur_1_dbc to spur_5_dbc
     - −101.35, −108.68, −112.59, −115.29, −117.28
     - −101.20, −108.83, −112.81, −115.53, −117.55
   * - ref_spur_dbc
     - −101.35 dBc (k = 1)
     - −101.20 dBc (k = 1)

The first harmonic, which sets the row, fell by 0.15 dB, and the higher harmonics rose by 0.15 to 0.27 dB.
charge_gain_ratio is a secant through −2.3 and +0.1 ps, so it reads a little above the model bench's
gain_ratio, a least-squares line through ±8 ps (doc/model.rst).

The bench was run at the three corners at commit 3c81257, with the fold that holds Icp over temperature: ss in the
CI run of that commit and tt and ff by ``signoff sim signoff/vane_quad.toml spur --corner CORNER`` (schematic).

.. list-table:: Spur bench at three corners on the circuits in spice/ (schematic)
   :header-rows: 1

   * - figure
     - ss_0p665v_125c
     - tt_0p70v_25c
     - ff_0p735v_m40c
   * - band, trim code, lock voltage
     - 18, 4, 0.3567 V
     - 14, 4, 0.3650 V
     - 11, 4, 0.3228 V
   * - Kvco
     - 2.318 GHz/V
     - 2.216 GHz/V
     - 2.033 GHz/V
   * - fb delay at lock (at the detector's pins)
     - −0.018 ps (−0.018 ps)
     - −0.280 ps (−0.277 ps)
     - −0.536 ps (−0.402 ps)
   * - charge_gain_ratio
     - 1.099
     - 1.109
     - 1.011
   * - V_1 to V_5
     - 2.04, 2.04, 2.03, 2.01, 2.01 µV
     - 1.84, 1.59, 1.51, 1.46, 1.45 µV
     - 1.26, 0.22, 0.35, 0.60, 0.52 µV
   * - ref_spur_dbc
     - −100.48 dBc (k = 1)
     - −101.79 dBc (k = 1)
     - −105.83 dBc (k = 1)

Each corner needed three held runs to bring the next step under 0.05 ps.

Run time
--------

.. list-table:: CPU time of one run of the bench (signoff sim, user time)
   :header-rows: 1

   * - corner
     - ring walk and its levels
     - held runs
     - whole bench
   * - ss_0p665v_125c
     - 99 s
     - 196 s (3 runs)
     - 282 s
   * - tt_0p70v_25c
     - 86 s
     - 179 s (3 runs)
     - 267 s
   * - ff_0p735v_m40c
     - 129 s (the walk steps down to 1.5 ps)
     - 299 s (4 runs) and a first attempt whose initial point failed
     - 461 s

The machine was shared with other simulations, so the time of a run varies with the load. Three ss runs that
gave the same figures took 240 s, 282 s and 295 s.

At ff_0p735v_m40c the held run's initial point fails from an all-zero guess, as the loop's does. The bench then
solves the deck at 25 °C and starts every held run from those levels.
