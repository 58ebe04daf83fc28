vane-quad datasheet
===================

vane-quad multiplies a 250 MHz reference by N = 8 to 15 and delivers four clocks at 90° from 2.0 to 3.75 GHz.
It is an integer-N charge-pump PLL in the ASAP7 predictive FinFET kit. Every figure below is from schematic
simulation in ngspice (the kit has no layout for these blocks), with ideal resistors and capacitors spread by corner
and 0.15 fF of estimated wire load on every local net. Each figure names the bench run that made it.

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
comes from the schematic or from the phase-domain model fed with the corner's block simulations. The figures come
from the final CI run of ``signoff run signoff/vane_quad.toml`` (doc/timing.rst), with the trim target S_T of 62.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - ss
     - ff
     - bench and source
   * - Output range, lowest band at vctrl = 0.20 V, −40 / 125 °C
     - ≤ 2.0 GHz
     - 1.734 / 1.745 GHz
     - 1.783 / 1.750 GHz
     - 1.555 / 1.601 GHz
     - ring, schematic
   * - Output range, highest band at vctrl = vdd − 0.20 V, −40 / 125 °C
     - ≥ 3.75 GHz
     - 4.065 / 4.065 GHz
     - 4.013 / 3.990 GHz
     - 4.209 / 4.142 GHz
     - ring, schematic
   * - Overlap of adjacent bands, −40 / 125 °C
     - ≥ 20 %
     - 57.8 / 63.1 %
     - 64.8 / 63.5 %
     - 49.2 / 61.2 %
     - ring, schematic
   * - Closed-loop bandwidth over the search's bands and the window
     - 10 to 20 MHz
     - 11.8 to 17.3 MHz
     - 14.0 to 18.1 MHz
     - 12.8 to 15.2 MHz
     - model
   * - Phase margin, with the detector's sampling delay
     - ≥ 50°
     - 58.2°
     - 56.9°
     - 57.9°
     - model
   * - Drift margin of the locked control voltage over temperature
     - ≥ 0 mV
     - 86.1 mV
     - 72.3 mV
     - 105.2 mV
     - model
   * - Integrated jitter, 10 kHz to 100 MHz, 3 GHz
     - ≤ 5 ps rms
     - 5.42 ps (not met)
     -
     -
     - model, estimate from the ring's impulse sensitivity and .noise; reference floor −150 dBc/Hz assumed
   * - Reference spur at 3 GHz, worst of the first five harmonics
     - ≤ −35 dBc at ss
     - −112.3 dBc
     - −101.2 dBc
     - −101.2 dBc
     - spur, schematic (tt and ff from ``make spur-corners``, outside the row)
   * - Phase spacing at 3.75 GHz, worst of 20 seeds
     - 90 ± 3°
     - 20.47° off (not met)
     - 18.88° off (not met)
     - no value (seed 111 loses ck90; 44.68° off over the other 19)
     - quad, schematic
   * - Duty cycle at 3.75 GHz, worst of 20 seeds
     - 50 ± 2 %
     - 18.43 % off (not met)
     - 15.69 % off (not met)
     - no value (6.66 % off over the other 19)
     - quad, schematic
   * - Relock after 100 µs of standby
     - ≤ 0.5 µs
     - 0.244 µs
     - 0.280 µs
     - 0.196 µs
     - model, hold leakage from the pump bench at 125 °C
   * - Power at 3 GHz in lock
     - ≤ 14 mW
     - 2.49 mW
     -
     -
     - loop, run transistor_hold (2.43 mW) and the logic (0.068 mW, Yosys and OpenSTA, 0.1 toggles a net a cycle)
   * - Largest phase error over the last 20 cycles
     - ≤ 20 ps
     - 4.06 ps
     - 2.78 ps
     - 2.58 ps
     - loop, run settle, schematic with the oscillator and divider fitted
   * - Model against transistors on a phase step
     - ≤ 20 %
     - 0.62 %
     - 2.03 %
     - 7.34 %
     - loop, run transistor_hold against model.step
   * - Wrong divider counts at every N and 30 % overspeed
     - 0
     - 0
     - 0
     - 0
     - divspeed, schematic
   * - Hold leakage of vctrl at 125 °C
     -
     - 0.17 nA
     - 0.11 nA
     - 0.25 nA
     - pump, schematic

Quadrature over 200 seeds
-------------------------

``make quad200`` runs the quad bench over seeds 1 to 200 at tt_0p70v_25c and at ff_0p735v_m40c, the corner with
the worst 20-seed figures, outside CI. The figures below are from its run on the schematics, with tt in chunks of
25 seeds, 3 at once, and ff in chunks of 10 seeds, 4 at once (build/quad200.md). doc/plots/quad200.png shows the
histograms.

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
     - 199
     - 1 (seed 8)
     - 61.35° (seed 16)
     - 9.64°, 6.46°
     - 18.43 % (seed 111)
     - 3.54 %, 2.04 %
     - 6
   * - ff_0p735v_m40c
     - 197
     - 3 (seeds 8, 48 and 111)
     - 44.67° (seed 102)
     - 7.85°, 5.55°
     - 7.17 % (seed 167)
     - 2.70 %, 1.29 %
     - 20

A seed that loses a clock has one output that stops toggling, so it gives no spacing. In all four cases the
clock lost is ck90. The worst of 200 seeds at tt is three times the worst of the 20 seeds that CI runs (20.47°), so the
20-seed figure understates the tail by a wide margin while the rows are this far from their limits.

Wire loads doubled
------------------

Every local net carries 0.15 fF of estimated wire load. ``make wire2x`` reruns each bench behind a row at the
corners of its rows with 0.3 fF (``signoff sim signoff/vane_quad.toml BENCH --at cwire=0.3e-15``), on the
schematics as in CI, and doc/wire2x.rst sets each row's figure and margin beside the final CI run's. The table
below is that file.

No binding row that is met at 0.15 fF is missed at 0.3 fF, and no row loses more than half its margin. The
stretch row on the spread of Kvco·Icp/N, met at ff with 0.15 fF (1.176), is missed there with 0.3 fF (1.304
against 1.25). The bandwidth
window at tt loses the most. Its least falls from 11.84 to 11.03 MHz (44 % of the margin) and its greatest rises
from 17.31 to 18.45 MHz (42 %), while the spread of Kvco·Icp/N at tt rises from 1.40 to 1.58. Which nets carry
that change is not traced. The model's agreement with the transistors at tt moves from 0.62 % to 4.04 % of the
20 % it may use.

The quad bench fails at ff at both loads, because seed 111 loses ck90, so signoff leaves its two rows without a
value at every corner and the table shows them as not measured. The bench's own figures at the other corners
are 20.47° and 18.43 % at tt and 18.88° and 15.69 % at ss with 0.15 fF (final CI run), and 19.22° and 18.03 %
at tt and 19.95° and 16.09 % at ss with 0.3 fF (``make wire2x``). Over the 19 seeds that run at ff, the worst
are 44.68° and 6.66 % with 0.15 fF and 45.15° and 6.70 % with 0.3 fF.

.. include:: wire2x.rst

Matched devices
---------------

Every device in the edge path of vq_cml2cmos is repeated as separate instances, so the 10 mV threshold mismatch
of each instance averages. The input pair has 8 instances of 1 fin a side, the tail 4 of 5 fins, and the
inverters, keeper and driver 4 instances each, with equal counts on matched sides. doc/blocks/vq_cml2cmos.rst
lists every device.

The ring is not built that way yet. Its delay devices are one instance a band bit in each stage, and its two tail
reference mirrors are single instances, so each carries a whole 10 mV offset. That is why the quadrature rows are
missed, and why a seed can lose ck90 at ff (doc/quad.rst).

Plots
-----

doc/plots/tuning.png shows the ring's frequency against control voltage for the bands that the tuning sweep
measures, with a panel for each of tt, ss and ff at the corner's own temperature (ringsweep bench, ``make
ringsweep-corners``, schematic). doc/plots/phase_noise.png shows the phase noise at 3 GHz by source (model
bench at tt, model estimate). doc/plots/quad200.png shows the spacing and duty errors of ``make quad200`` at tt and ff (quad bench,
schematic). doc/plots/lock.png shows the phase error per reference cycle at tt and 3 GHz
in the loop bench's runs settle and transistor_hold (schematic). Both are written by ``make plots`` (measure/plots.py)
from the benches' own output.
