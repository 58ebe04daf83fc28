Loop model
==========

The loop is modelled in the phase domain, in Python with numpy and scipy (model/). There are two forms of
it. The linear model gives the loop's bandwidth, phase margin and noise transfer at one operating point. The
reference-cycle plant follows the pins of the logic one reference period at a time, for the logic's bench, for
relock after standby and for the comparison with the transistors. Both take their numbers from block
simulations at the corner, which the model bench makes.

Linear loop
-----------

The loop is the standard charge-pump loop of Gardner ("Charge-Pump Phase-Lock Loops", IEEE Transactions on
Communications, November 1980), with the filter's ripple capacitor and the detector's sampling added
(model/loop.py). With the pump current Icp, the oscillator gain Kvco in Hz/V and the ratio N, the open loop is

.. math::

   G(s) = \frac{I_{cp}}{2\pi}\, Z(s)\, \frac{2\pi K_{vco}}{s}\, \frac{1}{N}\, e^{-s T_{ref}/2},
   \qquad
   Z(s) = \frac{1 + sRC_1}{s (C_1 + C_2)\left(1 + sR\frac{C_1 C_2}{C_1 + C_2}\right)}

The detector compares the phases once a reference period, and the delay of half a period stands for that
sampling. Near lock the detector and pump move more charge a unit of phase than Icp alone would, so the model
takes Icp times the detector-pump gain ratio measured at the corner (gain_ratio, below) wherever the equation
says Icp. The pump's noise current then reaches the output through that product too. The closed loop from the
reference to the output, divided by N, is H = G/(1 + G). The bandwidth is the frequency at which \|H\| falls to
1/√2 below half the reference frequency, and the phase margin is 180° plus the phase of G where \|G\| is 1.

The tests check the model against the closed form of a second-order loop (C2 and the delay removed), against
the loop budget, and show that a factor of 2 in Icp, Kvco, N, R or the capacitors moves the budget's figures
out of their tolerance.

.. list-table:: The budget's loop in the model (Icp 41 µA, R 8 kΩ, C1 10 pF, C2 0.5 pF, Kvco/N 167 MHz/V)
   :header-rows: 1

   * - figure
     - model
     - loop budget
   * - crossover
     - 8.35 MHz
     - 8.3 MHz
   * - closed-loop bandwidth
     - 13.98 MHz
     - 13.8 MHz
   * - phase margin with the sampling delay
     - 59.3°
     - 59°
   * - phase margin without it
     - 65.3°
     -
   * - gain for 10 MHz with slow passives (R × 1.15, C × 1.10, Icp·R kept)
     - × 0.740
     - × 0.757
   * - gain for 20 MHz with fast passives (R × 0.85, C × 0.90)
     - × 1.363
     - × 1.394

The model does not reproduce the design review's gain window (DR-8): the stated ends give 10.25 MHz and
20.54 MHz. The window keeps its width of 1.84, but sits about 2 % lower. The test of DR-8 stays in
tests/test_loop.py as written and is marked as an expected failure. ``make loop-sweep`` prints the sweep of the
gain from × 0.70 to × 1.45 with each corner's passives.

.. list-table:: Gain sweep (model, ``make loop-sweep``)
   :header-rows: 1

   * - gain
     - tt passives
     - ss passives
     - ff passives
   * - × 0.70
     - 9.54 MHz, 59.2°
     - 9.42 MHz, 60.7°
     - 9.83 MHz, 56.4°
   * - × 0.757
     - 10.33 MHz, 59.5°
     - 10.25 MHz, 60.6°
     - 10.59 MHz, 56.9°
   * - × 1.00
     - 13.98 MHz, 59.3°
     - 13.97 MHz, 59.3°
     - 14.10 MHz, 58.0°
   * - × 1.394
     - 20.41 MHz, 56.7°
     - 20.10 MHz, 55.4°
     - 20.54 MHz, 57.0°
   * - × 1.45
     - 21.32 MHz, 56.2°
     - 20.93 MHz, 54.8°
     - 21.51 MHz, 56.7°

Noise transfer
~~~~~~~~~~~~~~

Each noise source reaches the output phase through its own transfer, and the output's phase noise is integrated
from 10 kHz to 100 MHz at 3 GHz (model/loop.py).

.. list-table::
   :header-rows: 1

   * - source
     - transfer to the output phase
   * - reference, detector and divider edges
     - N·H(f)
   * - pump noise current
     - N·H(f)·2π/Icp
   * - ring phase noise
     - 1/(1 + G(f))
   * - zero resistor's noise voltage
     - C1/(C1 + C2) / (1 + j2πfRC1C2/(C1 + C2)) · Kvco/f · 1/(1 + G(f))

Reference-cycle plant
---------------------

``model.cycle.Plant`` holds the bias, ring, divider, detector, pump and filter. Each call of ``edge(pins)``
starts at a rising ref edge with the pins that the logic drives from that edge, advances one reference period
and returns the times of the fb rising edges in it. The filter is solved exactly for the constant current of
each piece of the period, so a pump pulse of any width and the preset's approach through the switch are exact.
The ring's phase is integrated through the period from the band table, the divider counts its ckd edges, and the
detector is a three-state machine that the pump follows.

.. list-table:: Plant behaviour
   :header-rows: 1

   * - pins
     - what the plant does
   * - vc_lo, vc_mid or vc_hi, pump off
     - vctrl approaches vlo, vref or vhi through the preset switch's resistance
   * - ring_en and bias_en high
     - the ring runs at f(band, vctrl) from wake_s after they rise; band 0 does not run
   * - div_rst_n low
     - fb is held; a rise, taken on a ref edge, releases the chain on the second ckd edge after it, and fb
       rises N ckd periods and fb_delay_s later
   * - pump_en high
     - the detector's up and down states drive Icp·(5 + trim)/8 into the filter, Icp from the fold's curve,
       and each pulse of width w adds the detector's excess charge (below) when it ends
   * - pump off and no preset
     - vctrl drifts with the hold leakage
   * - static_offset_s set
     - the detector sees fb that much earlier, so the loop settles where fb trails ref by static_offset_s,
       as a pump with net charge at zero phase error does

A pulse of width w (positive up) puts Icp·w into the filter as the current flows, and at its end the excess
Icp·(g − 1)·w₀·tanh(w/w₀) lands on vctrl, where g is gain_ratio and w₀ is 10 ps (GAIN_SPAN_S in
model/cycle.py). A small error thus pumps g·Icp a unit of phase, and a large one Icp plus a fixed excess of
(g − 1)·Icp·w₀. That is the detector's own shape: the excess grows with the error near lock and then stays. In
the pfd deck at tt the charge moved 0.0431 fC/ps between ±2 ps, 0.0435 fC/ps between ±10 ps and 0.0413 fC/ps
(the pump current) from 10 to 40 ps. With the earlier 2-fin state inverters the excess was 0.21·Icp a
picosecond near lock and stopped growing by 10 ps, at 40 aC for a late fb and 64 aC for an early one. A pulse
that is already running when the plant starts in lock is counted from the first ref edge.

Start of the sequencer
~~~~~~~~~~~~~~~~~~~~~~

On the ref edge that enters ACQUIRE (edge 0, from CLOSE or from WAKE) the divider is released and the pump stays
off. The fb count reaches the ref domain through a two-flop Gray synchroniser, so with e the first ref edge after
the first divided edge, the synchroniser's second stage takes the count on e + 1 and pump_en rises on e + 2.
``model.sequence.PUMP_ENABLE_EDGES`` holds the 2, and ``loop::enable_edges`` in benches/lib/loop.tcl holds the same
rule for run settle. ``model.sequence.acquire`` drives the plant through ACQUIRE on that rule, for relock and for
the cold start. The detector runs from the release, so when the pump is enabled it pairs each fb edge with its own
ref edge, and the first pump pulse carries only the loop's phase error. At N = 12 the divider's latency of about
14 ring cycles (4.7 ns at 3 GHz) puts the first divided edge between edges 1 and 2, so e is 2 and the pump is on
from edge 4. The first divided edge comes floor(θ) + 2 + N ring cycles after the release phase θ, so the lock
time depends on the ring's phase at the release. The cold start takes the phase that eight CLOSE cycles leave, or
the fraction of a cycle given as ``release_phase``, which the behavioural view's test takes from the view.
``python -m model.sequence`` runs the cold start on a curve, pump currents and filter given on its
command line and prints cold_lock_us and cold_settled_us, the times to 20 ps and to 5 ps, which the loop bench
uses.

The band table is the JSON of tests/cases/ (or the lines ``ring: band B at V V: F GHz`` of a bench log). A band
that was not measured takes its two measured neighbours, each scaled by the ratio of band codes and weighted by
distance, because the frequency follows the number of enabled slices. Outside its measured points a band's
curve is held at its end values, and vctrl and the node of C1 are held between 0 and vdd, as the pump's own
devices hold them when the loop asks for a frequency that the band cannot reach.

.. list-table:: Interface of model.cycle
   :header-rows: 1

   * - name
     - meaning
   * - ``Plant(bands, parameters, vctrl_v=0.0)``
     - a plant at rest with its filter at vctrl_v
   * - ``edge(pins)``
     - one reference period; pins are band, ratio, trim, pump_en, ring_en, bias_en, div_rst_n, vc_lo, vc_mid,
       vc_hi. Two presets at once, or a preset with the pump on, raise ``PinError``
   * - ``vctrl_v``, ``frequency_hz``, ``phase_error_s``
     - the control voltage, the ring's frequency (zero while stopped or waking), and the fb edge nearest the
       last ref edge less that edge (None with no fb edge within half a period)
   * - ``disturb(frequency_scale, phase_s, vctrl_step_v)``
     - moves the ring's curve, its phase or vctrl
   * - ``start_in_lock(band, ratio, trim, vctrl_v, phase_error_s)``
     - the ring running at vctrl_v and the next fb edge phase_error_s after the next ref edge
   * - ``LoopParameters``
     - icp_a, r_ohm, c1_f, c2_f, leakage_a, wake_s, preset_ohm, fb_delay_s, static_offset_s, fref_hz, vref_v,
       icp_curve and gain_ratio (1.0 unless the log holds one); ``nominal()`` gives the loop budget's values and
       ``from_log()`` reads the model bench's log

Pump trim
---------

The logic sets the pump's trim code k from the spread S of fb counts over 256 reference cycles between vctrl
preset at vhi and at vlo, in the band that the search chose. k is the code from 0 to 7 that minimises
\|(5 + k)·S − 8·S_T\|, ties going to the smaller code, and S below S_T/4 ends in CAL_FAIL (model/trim.py). The
trimmed pump current times the spread then stays near a fixed product, and the spread measures Kvco/N over the
window.

S_T is derived from the model bench's logs at the three corners: ``make model-corners`` runs the bench at each
and then ``python -m model.trim`` with the three logs. Each log carries a ``trim:`` line a ratio, with the
spread and the range of bandwidth over the window for each code. The derivation takes the S_T that keeps the
geometric middle of every band's trimmed range nearest the middle of 10 to 20 MHz, leaving out a band that falls
with vctrl somewhere, which no code can help. Over the model runs of the CI run of commit 3c81257 it gives 60,
which keeps every band within × 1.076 of that middle (× 1.130 at 62), and over those with the twelve runs of
``make model-crossings`` (doc/crossings.rst) it gives 59 (× 1.133, and × 1.213 at 62). S_T is set to 62 in
model/trim.py, one code step of the N = 12 band at tt above the derivation, because the ring's noise above the
loop's bandwidth sets the jitter and 62 still keeps every band at every corner and crossing inside 10 to 20 MHz,
with 16 % to spare at the bottom and 5.4 % at the top. The logic must hold the
same value. The trim code changes no transistor measurement of the bench except the pump noise at
the N = 12 code, which stays 3 at tt for S_T of 54 and 58, so a new S_T is checked by running
``python -m model.bench figures`` again on the run's measured.txt.

Model bench
-----------

The model bench (``signoff sim signoff/vane_quad.toml model --corner CORNER``, benches/model.tcl) measures the
blocks at the corner from the netlist that signoff writes, then runs the model (``python -m model.bench``). The
bench asks the model what to measure next: the model plans the ring's walks from what has been measured so far,
and the Tcl script runs them. Every measured point is printed, so the log holds every number that the model
uses, and one reader (model/figures.py) takes them from it and fails on a missing or garbled one.

.. list-table:: Measurements of the model bench
   :header-rows: 1

   * - deck
     - what it gives
   * - benches/model_filter.sp
     - R, C1 and C2 fitted to vq_lpf's impedance at 10 kHz, 50 MHz and 100 MHz
   * - benches/model_pump.sp
     - vlo, vref and vhi; the pump current (mean of up and down) from 0.15 V to vdd − 0.15 V at trim code 3;
       the ratio of code 7 to code 3; the preset switch's resistance; the hold leakage at 125 °C
   * - benches/model_walk.sp, first walk
     - band 10 at vref and vhi and band 11 at vhi; the ring's wake-up from park by en (the time until each
       period stays within 1 % of the settled one) and its settling after a control and a band step
   * - model_walk.sp, corner walks
     - vref in the two bands around the estimate for every N from 8 to 15 (and one band beyond the lowest and
       the highest estimate while only band 10 is known), then five points across the window in each band that
       the search picks
   * - model_walk.sp, drift walks
     - at each other temperature end, every picked band at vlo and at vhi
   * - model_walk.sp with kicks (tt)
     - 20 charge kicks of 0.5 fC into o1p, four periods apart, at 3 GHz
   * - benches/model_gain.sp
     - the detector-pump gain at the N = 12 lock point (band, control voltage and trim code from the walks),
       gain_ratio, described below
   * - benches/model_ringnoise.sp (tt)
     - the common and differential noise currents of stage 1 at 6 points of the first half of the cycle
   * - benches/model_pumpnoise.sp, benches/model_pfd.sp (tt)
     - the pump's noise current with both switches on, at the N = 12 code; the detector's reset pulse, its
       output edge's slope, and the noise of a copy of its output inverter settled before its edge

The walk runs bias and ring as wired in vq_pll. Each ring node carries the input stages of two output buffers,
cut from vq_cml2cmos in the netlist by ``model::input_stage``, with repeated instances merged into one device of
their summed fins. The cut keeps the devices and passives on the buffer's inputs, the nets they reach and every
net tied to those by a resistor or capacitor, everything on those nets or gated by them, and the wire loads of
the nets it drives. For the self-biased buffer in spice/ that is everything but the output driver, because the
feedback resistors tie the inverter outputs (bp, bn) to their inputs, so the cross-coupled pair and the second
inverters on bp and bn set the load that the ring sees. A cut that stopped at the inverters' outputs read
every point 2.0 % to 2.9 % slow at tt. With the whole buffers in the same walk deck (band 9 at 0.2 V, band 12
at 0.2 V and 0.5 V, band 15 and band 9 at 0.5 V, 3 to 4 ns a point), the cut reads within 0.04 % of them, at
95 % of their CPU time.

Each point is timed over its last period, after the ring has settled. Over the settled points of a window walk
at tt with the slice ring, one period read within 5·10⁻⁵ of two. The first walk measures the settling: it
starts band 10 at vref from park, steps vctrl to vhi and then the band to 11, 4.5 ns each, and takes the time
after each step from which the frequency over every two periods stays within 0.1 % of its final value
(settle_control_ns and settle_band_ns), and the wake-up from park (wake_ns). The same probes, read at the
tolerance scaled by 4, 2, 1.5, 0.5, 0.25 and 0.125, give the settling of steps that many times the probe's
(``settle:`` lines), since a linear response scales with its step. Later points dwell for the settling of
the smallest listed step that covers their own, taken for the band step (relative to the band code) and the
control step apart and the longer of the two kept, and two periods at 80 % of their band's frequency at vref,
between 0.6 ns and 5 ns. A step larger than every listed one, or one whose probe had not settled, dwells
5 ns. The first point of a walk dwells for the wake-up and the longer settling. A drift walk settles to twice
that tolerance (0.2 %), since its points feed drift_margin alone, where 0.2 % of frequency moves a lock voltage
by about 3 mV.

A point is timed over the last whole period before its end, which opens up to two periods before the end. With
one period after the settling, as the walks had before, the timed period could open before the settling or even
before the step, so a point's reading depended on where in the ring's cycle its step fell, and a change of any
dwell moved every later point of the walk. On the self-biased buffer this read band 9 at 0.275 V 3 % high at tt
(its period opened about 30 ps before the band step) and the first points of the ff walks, which were timed over
the first cycle after the wake, up to 12 % low (band 6 at vref 1.4971 GHz against 1.6966 GHz, commit 019e82b
against 752fa53). With two periods every timed period of the ff walks opens at least 0.4 ns after its step. The
history below is from the single-period dwells. A trial that let the first point dwell only for band 10's own settling from park started the rest of the
window walk 0.31 ns earlier at tt, and its points moved by up to 1.9 % (band 15 at 0.275 V and band 16 at vlo,
both after a band step that flips five bits). That gave a bandwidth of 8.61 to 25.63 MHz, where the bench gives
11.84 to 17.31 MHz, and the same trial gave 14.00 to 19.04 MHz at ss. At tt the kick run fell 1.2 % below 3 GHz,
so its kicks did not spread over the cycle. Any change of the dwells must therefore be checked against the figures
at every corner, not only against the CPU time.

The walks run at a 2 ps maximum step, with abstol at 1e-9. With the default abstol, 2 ps walks stopped with
"timestep too small" on the branch current of the static source vdrive, right after a step of the sources
(the window and drift walks at tt 15.6 to 16.5 ns into the run), and the looser abstol lets them run through.
A corner walk with a band step that flips more than one bit still starts at 1.5 ps, because at 2 ps its points
read up to 1.6·10⁻⁴ lower, which moved the bench's figures (doc/timing.rst). The drift walks run at 2 ps.
KLU is not used, because with it the ss drift walk at −40 °C failed its transient operating point at 2, 1.5
and 1 ps. Every walk starts from the bias and ring parked at 25 °C (run walk_levels, once a bench run) as
nodesets. From an all-zero guess a walk at −40 °C can fail its operating point, and at the corner's own
temperature the nodesets save the gmin stepping of each walk's operating point.

A walk that still stops with its step too small keeps the points it finished before the stop, since ngspice
writes the wave up to there, and the model asks for the rest in a new walk at the next smaller step, down to
1 ps. The first walk and the kicked walk need all of their points, so they run again whole at the smaller
step. No walk stopped in the runs of the CPU table below.

The window walk either runs through the window band by band, up in one band and down in the next, or through
the bands level by level, and takes the order whose dwells add up to less. A band step settles in 0.34 ns at tt
and 0.45 ns at ss, against 1.5 ns and 3.4 ns for a control step of vref to vhi, so at those corners the walk
goes level by level. The drift walks go up the bands at vlo and down them at vhi for the same reason.

Every point is printed as ``ring: band B at V V: F GHz``, with ``at T C`` added for a point taken at another
temperature, and the log's ``ring: corner`` line names the corner. ``python3 -m measure.bandtable`` reads the
log (``--temp`` selects another temperature's points, ``--bench "model bench"`` names the bench in the table's
source) and writes the band tables of the logic bench.

The search's pick is the band whose frequency at vref lies nearest N × 250 MHz, or none when that band cannot
reach it between vlo and vhi. A band that is measured only at vref takes the curve of the nearest band measured
across the window, scaled to its frequency at vref.

Detector-pump gain
~~~~~~~~~~~~~~~~~~

Once the walks have placed the N = 12 lock point (the band the search picks, its lock voltage and trim code),
the bench measures the detector and pump there (benches/model_gain.sp, run model_gain). The deck holds the
bias, fold, pump, filter and detector at the lock voltage as the spur bench does, with the ring's reference and
control amplifier on vctrl, and feeds ref and fb through equal inverter drivers. fb comes from a PWL source
whose delay against ref is walked in one transient: two cycles at the centre while C1 and C2 share the pump's
start charge, then one cycle each at 0, −8, −4, +4, +8 and 0 ps. Out and back, the pump's short memory of the
last point falls on both sides alike. At tt, three cycles a point gave a first cycle within 0.6 % of the next
two and a gain within 0.4 % of theirs.

``python3 -m measure.pumpgain`` takes each cycle's net charge as the step of (C1 + C2) times the filter's
charge voltage (C1·v(nz) + C2·v(vctrl))/(C1 + C2), between instants a tenth of a period before successive ref
edges, and the delay of fb at the detector's pins. The least-squares line through the points gives the lock
point (its zero) and the slope, and gain_ratio is the slope over the pump current at the lock voltage and code
(an operating point of benches/loop_pump.sp). The measurement fails when a point lies more than 10 ps from the
lock point, when fewer than five points remain, when the charge falls with the delay (up and down swapped) and
on a missing or garbled wave. The bench prints gain_ratio, gain_slope_fc_per_ps and gain_lock_delay_ps, and
the figures step fails without gain_ratio. The same procedure (benches/lib/gain.tcl, ``gain::detector``) serves
the loopgain bench.

Figures
~~~~~~~

.. list-table:: Rows of the model bench
   :header-rows: 1

   * - figure
     - how it is taken
   * - bw_min_mhz, bw_max_mhz, pm_min_deg
     - For every N from 8 to 15, the band the search picks and the trim code that the logic takes in it,
       the loop at 27 points across the window: 25 even steps, vref and the peak of Kvco·Icp/N. Kvco is the
       slope of a shape-preserving fit through the band's five points, Icp the pump curve at the code.
       A point where the band falls with vctrl has no loop and counts as zero
   * - kicp_spread
     - Kvco·Icp/N, greatest over least over the same points, with the trim; not printed when it reaches zero
   * - drift_margin_mv
     - The search at one temperature end and the lock at the other. The curves at the other end are the
       corner's, scaled band by band through the points taken there (linear in vctrl between vlo and vhi);
       at tt, both ends are scaled the same way,
       and both directions count. The least distance of the locked vctrl from vlo or vhi, negative outside
   * - relock_us
     - The plant locked at every N, then 100 µs of standby (pump off, ring off, divider held) with the hold
       leakage at 125 °C at the locked vctrl, then the sequencer's wake: the ring on, 16 cycles later ACQUIRE
       with the start of the sequencer (below), and the time from leaving standby until the phase error stays
       within 20 ps. The worst N is printed
   * - cold_lock_us
     - The plant at every N from CLOSE, with vctrl at vref and the ring running, through ACQUIRE with the start
       of the sequencer, and the time from the ref edge that enters ACQUIRE until the phase error stays within
       20 ps. The worst N is printed. No row holds it; run settle of the loop bench takes its length from it
   * - jitter_ps (tt)
     - The estimate described below; other corners print that it is not estimated there
   * - unlocked_ratios
     - N at which the loop cannot lock: the band nearest the target at vref does not reach it between vlo and
       vhi, or it counts a spread under S_T/4 and the trim ends in CAL_FAIL

Jitter estimate
~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter is an
estimate from simulated sensitivities and device noise. The ring's impulse sensitivity follows Hajimiri and
Lee ("A General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits,
February 1998, Sections II and III). Each kick gives the phase advance per charge at its point of the cycle,
taken from the edges before the kick and those from two periods after it. o1n sees o1p's sensitivity half a
cycle later, so a stage's common noise current sees their sum and its differential current their difference.
Those currents come from .noise with every ring node held at its level at 12 points of the cycle. Half a cycle
on, every node holds its complement's level, so .noise runs at the 6 points of the first half and each spectrum
is repeated for the point half a cycle later. On a run at all 12 points the two halves agreed within
1.4·10⁻⁴ and the jitter to four digits. Noise at a low
offset reaches the phase through the mean of the sensitivity over the cycle, and white noise near the harmonics
through the rest of its mean square. The four stages are taken as alike and uncorrelated.

The pump's noise is taken with both switches on, as in the detector's reset pulse, and weighted by the pulse's
share of the period. The zero resistor adds 4kTR. The detector and divider are taken as twelve switching stages
(three each in the ckd buffer, the divider's output and each side of the detector), each with the noise of a
settled output over its edge's slope. The reference has an assumed floor of −150 dBc/Hz, stated in the
datasheet. ``make phase-noise`` draws doc/plots/phase_noise.png from the last run at tt.

.. image:: plots/phase_noise.png

Results
-------

Self-biased buffer in spice/
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The circuit in spice/ has the 8-unit self-biased buffer (doc/quad.rst, attempt 8) on the unit-instance ring,
and the walks load the ring with its input copy (Model bench). The figures below come from ``signoff sim
signoff/vane_quad.toml model --corner CORNER -j 1`` at commit 752fa53, one run a corner, three at a time beside
other work. They are from the schematic, and the jitter is the model's estimate at tt. CPU is the user and
system time of the whole run.

.. list-table:: Model bench, self-biased buffer, schematic, commit 752fa53
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
     - limit
   * - bw_min_mhz
     - 12.45
     - 14.23
     - 12.34
     - 10 or more
   * - bw_max_mhz
     - 16.27
     - 17.89
     - 16.28
     - 20 or less
   * - pm_min_deg
     - 58.57
     - 56.98
     - 57.74
     - 50 or more
   * - kicp_spread
     - 1.268 (missed)
     - 1.229
     - 1.292 (missed)
     - 1.25 or less (stretch)
   * - drift_margin_mv
     - +78.83
     - +74.17
     - +98.32
     - 0 or more
   * - relock_us
     - 0.276
     - 0.292
     - 0.24
     - 0.5 or less
   * - jitter_ps
     - 4.86, ring 4.787
     - not estimated
     - not estimated
     - 5 or less at tt (3.5 stretch)
   * - CPU (user + system)
     - 930 s
     - 790 s
     - 445 s
     -

Every required row is met at the three corners. The jitter row is met with 0.14 ps of margin, 0.28 ps less than
on the resistor-loaded buffer (4.583 ps), and the stretch is missed. kicp_spread misses its stretch at tt and ff.
On the resistor-loaded buffer it read 1.422 at tt, 1.315 at ss and 1.176 at ff, so the stretch is now met at ss
and missed at ff.

At tt the window walk's points read within 0.31 % of the ring bench at 25 °C (``signoff sim
signoff/vane_quad.toml ring --corner tt_0p70v_25c --at temp=25``, commit 78fa6e1), 7 of 15 within 0.1 %.
Band 9 reads 1.7566 GHz at 0.2 V against 1.7557 GHz and 1.8700 GHz at 0.275 V. The rest of the difference is
the ring bench's own timing over half a period. The walk deck with the whole buffers and dwells of 3 to 4.5 ns
read the five points that differ most (band 14, 17 and 18 at 0.5 V, band 14 and 15 at 0.2 V) within 0.01 % of
the walk, for example band 14 at 0.5 V at 3.3294 GHz, where the walk reads 3.3297 GHz and the ring bench
3.3195 GHz. Runs before the two-period dwells (commit 019e82b) gave bandwidths within 0.12 MHz and phase
margins within 0.07° of these at tt and ss, and missed five rows at ff (doc/failures.rst).

Jitter with the rebuilt ring references
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring's references and feed path were rebuilt twice to take out the noise that the RC filter on preff does
not reach (doc/blocks/vq_ring.rst). The circuit in spice/ is the second version. Every matched device of its
references and control amplifier is written as unit instances at the earlier totals, the reference diodes carry
four units of tail current, and no mirror is degenerated. The V-to-I runs Rvi (10.75 kΩ), Nviout and Nvibase
at four times the current, and its copy into the feed diode is cut to 7/12 of Nviout. The feed current and the
main tail current are those of the circuit with Rvi at 43 kΩ.

.. list-table:: Rows of the model bench on the circuit in spice/ (``signoff sim signoff/vane_quad.toml model --corner CORNER -j 1``, model, gains from the corner's block simulations)
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
     - limit
   * - bw_min_mhz
     - 11.33
     - 13.77
     - 12.28
     - 10 or more
   * - bw_max_mhz
     - 16.78
     - 18.64
     - 14.58
     - 20 or less
   * - pm_min_deg
     - 58.38
     - 56.47
     - 57.72
     - 50 or more
   * - kicp_spread
     - 1.422 (missed)
     - 1.315 (missed)
     - 1.176
     - 1.25 or less (stretch)
   * - drift_margin_mv
     - +87.38
     - +75.6
     - +105.1
     - 0 or more
   * - relock_us
     - 0.272
     - 0.316
     - 0.24
     - 0.5 or less
   * - jitter_ps
     - 4.583, ring 4.509
     - not estimated
     - not estimated
     - 5 or less at tt (3.5 stretch)
   * - CPU (user + system)
     - 1368 s
     - 1191 s
     - 945 s
     -

Every required row is met at the three corners. The jitter row is met with 0.42 ps of margin, and the stretch
of 3.5 ps is missed by 1.08 ps. kicp_spread misses its stretch at tt and ss, as it did with Rvi at 43 kΩ (1.402
and 1.258). cold_lock_us reads 0.256 µs at tt. In the tt run the window walk reads band 11 at 0.2 V at
2.0843 GHz, as the band table does. The ff figures equal those of the CI run before the references changed, to
the last digit, because the feed current and the main tail current are unchanged.

.. list-table:: Jitter at 3 GHz by source, tt (model estimate, the tt runs of this section)
   :header-rows: 1

   * - source
     - circuit in spice/
     - share of the variance
     - scaled references (run 3)
     - share of the variance
   * - ring
     - 4.509 ps
     - 96.8 %
     - 3.930 ps
     - 96.2 %
   * - pump and fold
     - 0.589 ps
     - 1.7 %
     - 0.562 ps
     - 2.0 %
   * - zero resistor
     - 0.558 ps
     - 1.5 %
     - 0.527 ps
     - 1.7 %
   * - reference (−150 dBc/Hz floor)
     - 0.132 ps
     - 0.1 %
     - 0.126 ps
     - 0.1 %
   * - detector and divider
     - 0.045 ps
     - 0.0 %
     - 0.043 ps
     - 0.0 %
   * - total
     - 4.583 ps
     -
     - 4.007 ps
     -

The estimate comes from the ring's impulse sensitivity and the .noise of held bias points, since ngspice has
no periodic noise analysis and its devices are silent in transient. The ring gives 4.509 ps, against 5.41 ps
with Rvi at 43 kΩ and 3.93 ps on the scaled references. The V-to-I at four times the current halves the noise
of Rvi, Nviout and Nvibase against the feed current, while the tail references are those of the earlier
circuit. The phase-noise plot (doc/plots/phase_noise.png) is drawn by ``make phase-noise`` from the model run at
tt of the CI run of commit 3c81257, with the fold that holds Icp over temperature (jitter 4.856 ps: ring 4.783,
pump and fold 0.593, filter resistor 0.574 ps).

The first version, the scaled references, was simulated and not kept. Its reference diodes and main mirror
carried eight units of tail current, the PMOS mirror had 90 mV of source degeneration (Rprefdeg, Rmainrefdeg and
Rptaildeg), Nmainref was 80 × 1 fin, and Nvicopy and Nvitrim copied 7/6 of Nviout and Nvibase into eight feed
units. The feed current followed vctrl within 0.06 % of the circuit with Rvi at 43 kΩ, and the main tail current
moved by −1.7 % to +1.2 % over the corners and temperature ends (an operating point of vq_bias and both versions
of vq_ring side by side, band 15, vctrl 0.19 V to 0.53 V). The ringnoise bench at tt gave 9.57 pA/√Hz at o1's
crossing at 100 MHz where it gave 13.91, and 24.25 where it gave 36.81 at 1 MHz.

.. list-table:: Rows of the model bench at tt on the scaled references, not kept (``signoff sim signoff/vane_quad.toml model --corner tt_0p70v_25c``, model, gains from the corner's block simulations)
   :header-rows: 1

   * - figure
     - Rvi at 43 kΩ
     - scaled references
     - limit
   * - bw_min_mhz
     - 11.50
     - 9.30 (missed)
     - 10 or more
   * - bw_max_mhz
     - 16.78
     - 28.90 (missed)
     - 20 or less
   * - pm_min_deg
     - 58.38
     - 51.55
     - 50 or more
   * - kicp_spread
     - 1.402
     - 2.843 (missed)
     - 1.25 or less (stretch)
   * - drift_margin_mv
     - +86.13
     - +57.46
     - 0 or more
   * - relock_us
     - 0.248
     - 0.288
     - 0.5 or less
   * - gain_ratio
     - 1.073
     - 1.073
     -
   * - jitter_ps
     - 5.472, ring 5.41
     - 4.007, ring 3.93
     - 5 or less (3.5 stretch)
   * - CPU (user + system)
     - 1295 s
     - 1277 s
     -

The column with Rvi at 43 kΩ is the tt run of the next subsection. Three runs of the model bench were made on
the scaled references:

1. The first run stopped at its first walk at −40 °C, whose transient operating point failed at every step
   size. With the references written as unit instances the operating point there depends on the first guess
   (doc/failures.rst), and walks at another temperature now start from the parked levels at 25 °C.
2. The second run gave 3.861 ps (ring 3.775 ps), but bw_max read 20.78 MHz, bw_min 10.43 MHz and kicp_spread
   1.856 (1300 s of CPU). The larger output stage of the V-to-I with Cvx at 150 fF settled the ring's frequency
   more slowly (settle_control_ns 1.929 against about 1.5), which lengthened every later dwell of the walks and
   moved their readings by up to 0.8 % (band 11 at 0.2 V and 0.425 V against the band table of tests/cases/).
   The feed current matched the earlier circuit, so the gain peak at 0.388 V is taken as a reading of the walk.
3. Cvx at 135 fF gives the feed current the step response of the earlier circuit (1 % of a window step in
   1.33 ns up and 0.88 ns down at tt, against 1.33 ns and 0.87 ns), and settle_control_ns reads 1.506. That
   run is the one in the table above and in the jitter by source.

Run 3 met the jitter row with 1 ps of margin, but bw_min, bw_max and kicp_spread read as missed at tt, and the
ss and ff model benches were not run on this version. The feed current against vctrl and the tail currents were
those of the earlier circuit, and the ring bench gave the earlier band coverage at every corner, yet single
points of the window walk read up to 4 % off the band table. In run 3, band 11 at vlo read 1.9941 GHz after a
band step (2.0999 in run 2 and 2.0843 in the band table), which alone gives N = 9 its 28.90 MHz. The ring bench
on the same circuit at tt and 25 °C (``--at temp=25``, 323 s of CPU) timed band 11 at vlo at 2.0865 GHz and
band 13 at 2.4194 GHz, within 0.1 % of the band table, so the 1.9941 GHz is a misreading of the walk. A walk
reading can move by a few percent when a dwell moves by a few picoseconds (Model bench above), and
settle_band_ns moved from 0.3411 to 0.3378 ns between the runs. The cause was not traced beyond the walk, and
the 9.30 MHz of N = 11 at vlo was not traced. The four-unit references without degeneration were kept instead,
with the quieter V-to-I, and on them the walk reads band 11 at vlo as the band table does and every required
row is met (above).

Rows with the measured detector-pump gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from the model bench on the schematic (``signoff sim signoff/vane_quad.toml model
--corner CORNER``) with the detector's 4-fin state inverters and the pump's 116-fin sink (Icp of 3.625 x I_ctl),
on the ring with Rvi at 43 kΩ, before its references were rebuilt. Each corner was run once, and the limits are
the specification's.

.. list-table:: Rows of the model bench with the measured gain (model, gains from the corner's block simulations)
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
     - limit
   * - gain_ratio (run model_gain)
     - 1.073
     - 1.081
     - 1.061
     -
   * - bw_min_mhz
     - 11.50
     - 13.71
     - 12.28
     - 10 or more
   * - bw_max_mhz
     - 16.78
     - 17.71
     - 14.58
     - 20 or less
   * - pm_min_deg
     - 58.38
     - 57.10
     - 57.72
     - 50 or more
   * - kicp_spread
     - 1.402 (missed)
     - 1.258 (missed)
     - 1.176
     - 1.25 or less (stretch)
   * - drift_margin_mv
     - +86.13
     - +72.25
     - +105.2
     - 0 or more
   * - relock_us
     - 0.248
     - 0.284
     - 0.200
     - 0.5 or less
   * - jitter_ps
     - 5.472 (missed), ring 5.41
     - not estimated
     - not estimated
     - 5 or less at tt (3.5 stretch)
   * - CPU (user + system)
     - 1295 s
     - 1194 s
     - 716 s
     -

The gain is measured at the N = 12 lock point: band 15 at 0.3222 V with code 4 at tt (Icp 40.6 µA), band 19 at
0.3337 V with code 3 at ss (30.8 µA) and band 11 at 0.3483 V with code 4 at ff (48.5 µA).

With the gain taken as 1.0 and Icp at 4 x I_ctl, the model benches of the final CI run gave 11.84 to 17.31 MHz
at tt, 14.02 to 18.09 MHz at ss and 12.78 to 15.21 MHz at ff, as in the last table below. Their measured lines,
with a gain of 1.32 added and run again through ``python -m model.bench figures``, give 16.16 to 23.62, 19.04 to
24.00 and 17.33 to 20.90 MHz and a phase margin of 52.35° at ss, so bw_max was missed at every corner. Icp was
set from the same lines. With a gain of 1.076 (the walk at tt with the 4-fin state inverters), 0.906 of the
pump current gave 11.52 to 16.82, 13.62 to 17.60 and 12.44 to 14.79 MHz, which leaves about the same room to
each edge, and the sink was cut from 128 to 116 fins to match. The runs in the table confirm it: the lowest
bandwidth lies 15 % above 10 MHz and the highest 11 % below 20 MHz. The jitter rises from 5.42 to 5.47 ps
because the loop at N = 12 is a little narrower. kicp_spread, drift_margin_mv and the trim codes are unchanged,
since the gain and Icp scale every point alike.

The tables below come from earlier runs, in which the model took Icp alone (gain 1.0) and Icp was 4 x I_ctl.

Earlier runs
~~~~~~~~~~~~

Every figure below is from the model bench on the schematic, ``signoff sim signoff/vane_quad.toml model --corner
CORNER``, with the ring of banded unit slices and fixed main tails, the fold shaped to the ring's Kvco rise above
vref, and S_T at 58 (the figures step run again on each run's measured lines after the derivation). The limits
are the specification's.

.. list-table:: Rows of the model bench (model, gains from the corner's block simulations)
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
     - limit
   * - bw_min_mhz
     - 10.82
     - 13.10
     - 12.51
     - 10 or more
   * - bw_max_mhz
     - 16.47
     - 16.48
     - 15.10
     - 20 or less
   * - pm_min_deg
     - 58.5
     - 57.9
     - 57.8
     - 50 or more
   * - kicp_spread
     - 1.46 (missed)
     - 1.23
     - 1.19
     - 1.25 or less (stretch)
   * - drift_margin_mv
     - +86.2
     - +72.2
     - +105.1
     - 0 or more
   * - relock_us
     - 0.248
     - 0.284
     - 0.200
     - 0.5 or less
   * - jitter_ps
     - 8.19 (missed)
     - not estimated
     - not estimated
     - 5 or less at tt (3.5 stretch)
   * - unlocked_ratios
     - 0
     - 0
     - 0
     -

The fold now follows the ring's Kvco, so the gain varies by 1.2 to 1.4 within a band where it varied by 2.4
with the earlier fold. At tt the N = 12 loop locks in band 15 at 0.322 V with code 3, at a bandwidth of 13.9 MHz
and a phase margin of 59.3°. The stretch on kicp_spread misses at tt because bands 13, 17 and 19 take code 4
and the others code 3, and one code step moves the gain by about 1/8. With S_T at 54 the bench gave 1.35 at
tt, with a bandwidth of 10.48 to 14.48 MHz.

An RC filter on the gate line of the ring's tail reference (50 kΩ and 4 pF, corner 0.8 MHz) keeps the
reference chain's noise, which reaches every stage at once, under the loop's bandwidth. With it and S_T at 62,
the bench at tt gives the figures below (the filter changes no gain, so the rows at ss and ff follow from the
runs above with S_T at 62). The tt run took 1513 s of CPU; the ss and ff figures come from the figures step run
again on those runs' measured lines.

.. list-table:: Rows with the filtered tail reference and S_T at 62 (model)
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - bw_min_mhz
     - 11.82
     - 13.54
     - 12.51
   * - bw_max_mhz
     - 17.14
     - 17.78
     - 15.10
   * - pm_min_deg
     - 58.2
     - 57.1
     - 57.8
   * - relock_us
     - 0.244
     - 0.284
     - 0.200
   * - jitter_ps
     - 5.48 (missed), ring 5.43
     - not estimated
     - not estimated

With S_T at 58 the same tt run gave 5.73 ps (ring 5.67 ps), against 8.19 ps without the filter. The final CI
run, with the fold's final values, gives 5.42 ps (ring 5.36 ps) and the rows of the datasheet. What is left
at 100 MHz comes from the control amplifier with Rvi (51 % of the stage's noise power at its crossing) and the
tail reference's own output devices (37 %), which the filter does not reach (ringnoise bench at tt).

.. list-table:: Jitter at 3 GHz by source, tt (model estimate)
   :header-rows: 1

   * - source
     - jitter
     - share of the variance
   * - ring
     - 8.14 ps
     - 98.9 %
   * - zero resistor
     - 0.59 ps
     - 0.5 %
   * - pump and fold
     - 0.58 ps
     - 0.5 %
   * - reference (−150 dBc/Hz floor)
     - 0.12 ps
     - 0.0 %
   * - detector and divider
     - 0.07 ps
     - 0.0 %
   * - total
     - 8.19 ps
     -

The free-running ring reads −73.5 dBc/Hz at 1 MHz and −93.5 dBc/Hz at 10 MHz. Before the fold was
reshaped, the same ring locked at a bandwidth of 10.5 MHz at N = 12 and gave 9.06 ps, 9.02 ps of it from the ring
(``signoff sim signoff/vane_quad.toml model --corner tt_0p70v_25c`` with S_T at 54 and the earlier fold).

.. list-table:: CPU of the model bench (one ngspice thread, ``python3 -m measure.runtime``, machine loaded with 13 to 14 runs on 8 cores)
   :header-rows: 1

   * - corner
     - CPU
     - ring simulated
   * - tt_0p70v_25c
     - 1450 s
     - 90.5 ns in five walks (four at 1.5 ps) and 30.2 ns in the kick run
   * - ss_0p665v_125c
     - 1402 s
     - 117.9 ns in five walks (three at 1.5 ps)
   * - ff_0p735v_m40c
     - 847 s
     - 77.6 ns in four walks (three at 1.5 ps)

Each corner was run alone (``signoff sim signoff/vane_quad.toml model --corner CORNER``), and no walk stopped.
They give the rows below, which agree with the rows of the final CI run. The ring's .noise took 83 s at tt against
158 s for all 12 positions in a run of the bench before the cut in the same hour, whose ring points and figures
were the same and which took 1500 s in all. The machine's load moves these sums by about 15 %: the same ff walks,
point for point, took 740 s in a run half an hour earlier. The walks simulate about half the nanoseconds of the
bench before the dwells followed each step's own settling (121 ns against about 170 ns at tt, 118 ns against about
230 ns at ss). The kicks were kept, because halving them moved the jitter by 6 % to 10 %.

.. list-table:: Rows of the runs above (model)
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - bw_min_mhz
     - 11.84
     - 14.02
     - 12.78
   * - bw_max_mhz
     - 17.31
     - 18.09
     - 15.21
   * - pm_min_deg
     - 58.16
     - 56.85
     - 57.85
   * - kicp_spread
     - 1.402
     - 1.258
     - 1.176
   * - drift_margin_mv
     - 86.13
     - 72.25
     - 105.2
   * - relock_us
     - 0.244
     - 0.280
     - 0.196
   * - jitter_ps
     - 5.42 (ring 5.36)
     - not estimated
     - not estimated

With the start of the sequencer (the pump on from edge e + 2), the figures step run again on the measured lines of
the final CI run's model benches (``python -m model.bench figures``, model) gives the rows below. Relock takes 8 to
18 % longer than with the pump on at the release, because the first pump pulse no longer pulls the ring in before
the first divided edge, and every corner keeps more than 0.19 µs to the limit.

.. list-table:: Relock and cold start with the start of the sequencer (model, measured lines of the final CI run)
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - relock_us (limit 0.5)
     - 0.264
     - 0.308
     - 0.232
   * - cold_lock_us
     - 0.256
     - 0.328
     - 0.188

fault_circuit_model writes the zero resistor of vq_lpf as 2 kΩ. A run of the model bench on a patched copy at
ff_0p735v_m40c ran to its end with a phase margin of 18.25° against the limit of 50°, a bandwidth of 6.76 to
7.45 MHz and a relock of 0.644 µs, in 941 s of CPU, before the gain was measured. The fault now aims at the
loopgain bench's row lock_phase_margin (below), which costs about a seventh of the model bench.

Loop gain at the lock point
---------------------------

The loopgain bench (``signoff sim signoff/vane_quad.toml loopgain --corner CORNER``, benches/loopgain.tcl) measures
at its corner only what the phase margin at the loop bench's lock point needs, N = 12 at 3 GHz, and asks the
model for it. It reads vlo, vref and vhi from the bias, fits the filter (benches/model_filter.sp), walks the band
that the search picks at vref ± 40 mV in one transient as the spur bench does (run loopgain_ring_1, the band
checked against its neighbour), and places the lock voltage and Kvco on the line through the two points. The trim
code follows the logic's rule from that line's ends at vlo and vhi. ``gain::detector`` then takes Icp at the lock
voltage and code and the detector-pump gain there (run loopgain_gain), and ``python3 -m model.lockpoint`` gives
the linear loop's bandwidth and phase margin with Icp times the gain. The row lock_phase_margin holds pm_deg to
50° at every corner, and bandwidth_mhz is printed beside it. The rows bw_min, bw_max and phase_margin stay on the
model bench, which sweeps every ratio, band and control voltage.

.. list-table:: loopgain bench (model, with Kvco, Icp, gain and filter from the corner's schematic runs)
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - band, trim code, lock voltage
     - 15, 4, 0.3246 V
     - 19, 4, 0.3350 V
     - 11, 5, 0.3480 V
   * - Kvco, Icp
     - 2.094 GHz/V, 40.53 µA
     - 2.193 GHz/V, 34.51 µA
     - 1.909 GHz/V, 53.80 µA
   * - gain_ratio
     - 1.073
     - 1.080
     - 1.060
   * - bandwidth_mhz
     - 15.76
     - 16.27
     - 16.10
   * - pm_deg (lock_phase_margin)
     - 58.76
     - 58.02
     - 57.97
   * - CPU (user + system)
     - 197 s
     - 155 s
     - 197 s
   * - pm_deg with fault_circuit_model
     - 25.15 (171 s)
     - 29.14 (164 s)
     - 21.51 (208 s)

The bandwidth here is above the model bench's figure at N = 12 because the line through two points reads Kvco
at the lock point as a secant, and its trim code (4 at tt) can differ from the model bench's, whose curve comes
from five points. The gain agrees with the model bench's within 0.2 % at tt and ss, although the two benches
take slightly different lock voltages, and at ss different codes (3 in the model bench, 4 here). The
fault runs applied tests/faults/fault_circuit_model.patch to a clone of the branch and ran the same command
there.

Comparison with the transistors
-------------------------------

The loop bench starts the plant as run transistor_hold starts: the same band, trim code and preset voltage, the
ring curve and pump currents that the loop bench measured, its own filter measurement, fb as late as in the run's
first cycle, and the pump on from the second ref edge. The plant's static offset is the mean phase error that run
settle ends on. Run transistor_hold lasts ten reference cycles from a step of 150 ps with fb late, so the response
is compared over ten cycles with the pump on. ``python -m model.step`` compares the two runs' phase errors ref edge
by ref edge, from the first edge with the pump on, and prints step_mismatch_pct: the RMS of the difference over
the RMS of the transistors' error. ``--gain-ratio`` passes the detector-pump gain over Icp into LoopParameters (1.0 by
default). Until LoopParameters takes a gain_ratio, any other value fails.

The first trial of the comparison, before the loop bench ran it, used one transistor_hold wave at tt from the loop
bench's own steps without run settle and with pump_en stepped by an ideal source, because with the enable's driver
the run's operating point did not converge at that preset. The model read 22.9 % without a static offset and
4.6 % with −7.4 ps, the offset that run settle gave at tt in an earlier run of the loop bench.

.. list-table:: Phase error of run transistor_hold and of the model over the ten cycles (loop bench, schematic and model)
   :header-rows: 1

   * - ref edge
     - tt, transistors
     - tt, model
     - ss, transistors
     - ss, model
     - ff, transistors
     - ff, model
   * - 0 (pump off)
     - +135.3 ps
     - +135.3 ps
     - +153.6 ps
     - +153.6 ps
     - +119.9 ps
     - +119.9 ps
   * - 2
     - +118.8 ps
     - +118.1 ps
     - +123.6 ps
     - +120.6 ps
     - +102.5 ps
     - +102.0 ps
   * - 4
     - +69.8 ps
     - +70.3 ps
     - +58.5 ps
     - +54.2 ps
     - +59.5 ps
     - +59.5 ps
   * - 6
     - +31.2 ps
     - +33.0 ps
     - +6.9 ps
     - +4.9 ps
     - +27.1 ps
     - +27.4 ps
   * - 8
     - +6.8 ps
     - +9.1 ps
     - −22.0 ps
     - −22.7 ps
     - +5.5 ps
     - +5.9 ps
   * - 10
     - −6.4 ps
     - −5.0 ps
     - −33.3 ps
     - −34.9 ps
     - −7.5 ps
     - −7.6 ps
   * - step_mismatch_pct
     - 2.02
     -
     - 3.59
     -
     - 0.52
     -

Over ten cycles from a 150 ps step the model follows the transistors within 2.3 ps at tt, 0.4 ps at ff and 4.3 ps
at ss, where the transistors pull in more slowly in the first cycles. The detector and pump move about 1.32 × Icp
a picosecond within a few picoseconds of lock (R4-1). Over this step, whose pump pulses run from 150 ps down to a
few picoseconds, the plant with Icp alone agrees with the transistors, so the ten cycles do not show that
small-signal gain. The static offset given to the model moves the mismatch: in a first run at ss,
whose run settle stopped on the filter zero's tail and gave −12.0 ps, the mismatch read 12.4 %.

Run settle is compared with the model's cold start on the same sequence, curve, pump currents and filter
(``python -m model.sequence``). The transistors reach 20 ps at 0.228 µs at tt, 0.168 µs at ss and 0.176 µs at ff,
against the model's 0.228, 0.132 and 0.180 µs (doc/closing.rst).

What the model leaves out
-------------------------

- The ring's settling after a step of control (time constant about 0.25 ns at tt and 0.6 ns at ss, from the
  first walk's probe) is a pole of 690 MHz (tt) to 250 MHz (ss) in Kvco, which costs 1° to 2.5° of phase
  margin near 10 MHz. The linear model leaves it out.
- The model bench does not measure the static phase offset, so its relock figure takes none.
- The detector-pump gain is measured at the N = 12 lock point of each corner and taken for every band, ratio
  and control voltage. It was 1.061 to 1.081 over the three corners, at control voltages from 0.322 to 0.348 V
  and trim codes 3 and 4, and it has not been measured across the window.
- Noise shared by every stage through the ring's bias lines is counted once a stage, as if uncorrelated.
- The drift walks take every band at vlo and vhi only, so the curve's shape between them at the other
  temperature is the corner's, scaled linearly in vctrl.
