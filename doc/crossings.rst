Crossings of the corners
========================

The three sign-off corners tie each process to one end of the supply, the temperature and the passive spread.
ss_0p665v_125c takes slow transistors at 0.665 V, 125 °C and high resistors and capacitors (rspread 1.15, cspread
1.10), and ff_0p735v_m40c takes fast transistors at 0.735 V, −40 °C and low ones (0.85, 0.90). The specification's
ranges also allow the combinations in between, and a block that depends on a balance between two of them (a
threshold against a supply, a current against a resistor) can fail there while every corner passes. Before the
corners count as closed, each block's shortest bench is therefore run once at four crossings, outside CI.

.. list-table:: The four crossings
   :header-rows: 1

   * - case
     - what it pairs
     - flags after ``signoff sim signoff/vane_quad.toml BENCH``
   * - slow and cold
     - slow transistors at 0.665 V with −40 °C, high passives
     - ``--corner ss_0p665v_125c --at temp=-40``
   * - fast and hot at low supply
     - fast transistors at 125 °C and 0.665 V, low passives
     - ``--corner ff_0p735v_m40c --at temp=125 --at vdd=0.665``
   * - slow transistors, low passives
     - the ss corner with rspread 0.85 and cspread 0.90
     - ``--corner ss_0p665v_125c --at rspread=0.85 --at cspread=0.90``
   * - fast transistors, high passives
     - the ff corner with rspread 1.15 and cspread 1.10
     - ``--corner ff_0p735v_m40c --at rspread=1.15 --at cspread=1.10``

``--at`` sets the corner parameters rspread and cspread as it sets vdd and temp, and signoff writes them into the
run's header.spice. The ring rows carry ``at = {temp = [-40, 125]}``, so a ring run with ``--at temp`` runs that
one temperature, and a ring run with only the passives moved runs both temperature ends. The ring's slow and cold
case is therefore the same run as the ring rows' ss run at −40 °C in CI.

Running the crossings
---------------------

``make -j3 crossings`` runs the 36 bench runs below, three at a time, each in its own folder
build/crossings/BENCH.CASE, and tees each output to build/crossings/BENCH.CASE.txt with the exit status of
``signoff sim`` and the CPU time of the run. A run that fails keeps its log and the others still run. The target
then lists every run and fails if any of them failed. The whole set takes about 1.1 CPU-hours (table below), so run
it on a quiet machine and not beside CI, because each bench's ``minutes`` is a wall-time limit.

.. list-table:: Blocks and benches
   :header-rows: 1

   * - block
     - bench
     - judged by
   * - vq_bias
     - biasmc, and bias for start-up
     - rows bias_mismatch_current, bias_mismatch_vref and bias_mismatch_window; startup_ok = 1 and vlo_err_mv,
       vhi_err_mv of 10 mV at most (the window references' 10 mV, doc/blocks/vq_bias.rst)
   * - vq_fold
     - fold
     - shoulder_err_pct of 10 % at most (doc/blocks/vq_fold.rst) and a positive tail margin
   * - vq_pump, vq_lpf
     - pump
     - the bench's own checks (a reset pulse at every point, vctrl stepping the right way); trim_err_max_pct of
       1.6 % at most (doc/blocks/vq_pump.rst); hold_leak_125c_na of 2 nA at most (20 mV on vctrl in 100 µs of standby)
   * - vq_pfd
     - pfd
     - reset_pulse_ps under 80, dead_zone_ps and order_errors of 0 (doc/blocks/vq_pfd.rst)
   * - vq_ring
     - ring
     - rows range_low, range_high and band_overlap
   * - vq_cml2cmos
     - quadnom, and standby for the parked outputs
     - phase_err_deg of 3° and duty_err_pct of 2 % at most (the quadrature rows' limits, met here without
       mismatch); row standby_parked
   * - vq_div23
     - divspeed
     - row divider_counts

Results
-------

Every figure is from the schematics in ngspice, from the run named on its line. The fold and pump runs are on the
circuits in spice/ at commit 0d3e1b6, whose fold holds Icp over temperature, and the others at commit ecf6751 (the
unit-instance ring, the self-biased buffer and the bias without iref_cml), since vq_fold is not among their cells. CPU is user plus
system time of the whole ``signoff sim`` command. In the run column, S stands for ``signoff sim
signoff/vane_quad.toml``.

.. list-table:: Crossing runs (schematic)
   :header-rows: 1
   :widths: 30 40 15 7 8

   * - run
     - figures printed
     - limit or acceptance
     - result
     - CPU (min)
   * - ``S biasmc --corner ss_0p665v_125c --at temp=-40``
     - worst_current_err_pct 8.17, worst_vref_err_pct 0, worst_window_err_mv 0
     - 10 %, 10 %, 10 mV
     - pass
     - 0.14
   * - ``S biasmc --corner ff_0p735v_m40c --at temp=125 --at vdd=0.665``
     - 7.89, 0, 0
     - 10 %, 10 %, 10 mV
     - pass
     - 0.08
   * - ``S biasmc --corner ss_0p665v_125c --at rspread=0.85 --at cspread=0.90``
     - 7.81, 0, 0
     - 10 %, 10 %, 10 mV
     - pass
     - 0.09
   * - ``S biasmc --corner ff_0p735v_m40c --at rspread=1.15 --at cspread=1.10``
     - 7.65, 0, 0
     - 10 %, 10 %, 10 mV
     - pass
     - 0.11
   * - ``S bias --corner ss_0p665v_125c --at temp=-40``
     - iref_pump_ua 8.24, vlo_err_mv 10, vhi_err_mv 10, startup_ok 1
     - 10 mV, startup_ok 1
     - pass
     - 0.75
   * - ``S bias --corner ff_0p735v_m40c --at temp=125 --at vdd=0.665``
     - 11.44, 10, 10, 1
     - 10 mV, startup_ok 1
     - pass
     - 0.74
   * - ``S bias --corner ss_0p665v_125c --at rspread=0.85 --at cspread=0.90``
     - 11.29, 10, 10, 1
     - 10 mV, startup_ok 1
     - pass
     - 0.70
   * - ``S bias --corner ff_0p735v_m40c --at rspread=1.15 --at cspread=1.10``
     - 9.18, 10, 10, 1
     - 10 mV, startup_ok 1
     - pass
     - 0.71
   * - ``S fold --corner ss_0p665v_125c --at temp=-40``
     - fold_top_ratio 0.752, shoulder_err_pct 1.80, tail_margin_min_mv 26.1
     - 10 %, margin above 0
     - pass
     - 0.03
   * - ``S fold --corner ff_0p735v_m40c --at temp=125 --at vdd=0.665``
     - 0.739, 4.54, 96.7
     - 10 %, margin above 0
     - pass
     - 0.03
   * - ``S fold --corner ss_0p665v_125c --at rspread=0.85 --at cspread=0.90``
     - 0.729, 3.51, 59.0
     - 10 %, margin above 0
     - pass
     - 0.03
   * - ``S fold --corner ff_0p735v_m40c --at rspread=1.15 --at cspread=1.10``
     - 0.679, 2.06, 88.8
     - 10 %, margin above 0
     - pass
     - 0.04
   * - ``S pump --corner ss_0p665v_125c --at temp=-40``
     - trim_err_max_pct 0.79, hold_leak_125c_na 0.11, icp_mismatch_max_pct 0.15, net_charge_max_pct 1.99, step_ratio 1.10
     - 1.6 %, 2 nA
     - pass
     - 3.01
   * - ``S pump --corner ff_0p735v_m40c --at temp=125 --at vdd=0.665``
     - 1.37, 0.21, 1.39, 3.94, 0.94
     - 1.6 %, 2 nA
     - pass
     - 2.94
   * - ``S pump --corner ss_0p665v_125c --at rspread=0.85 --at cspread=0.90``
     - 1.62, 0.09, 1.56, 2.20, 0.95
     - 1.6 %, 2 nA
     - miss
     - 2.97
   * - ``S pump --corner ff_0p735v_m40c --at rspread=1.15 --at cspread=1.10``
     - 0.74, 0.28, 0.36, 2.33, 1.10
     - 1.6 %, 2 nA
     - pass
     - 4.21
   * - ``S pfd --corner ss_0p665v_125c --at temp=-40``
     - reset_pulse_ps 40.0, dead_zone_ps 0, order_errors 0, gain_ratio_2ps 1.03
     - under 80 ps, 0, 0
     - pass
     - 2.69
   * - ``S pfd --corner ff_0p735v_m40c --at temp=125 --at vdd=0.665``
     - 34.6, 0, 0, 1.06
     - under 80 ps, 0, 0
     - pass
     - 2.55
   * - ``S pfd --corner ss_0p665v_125c --at rspread=0.85 --at cspread=0.90``
     - 47.2, 0, 0, 1.05
     - under 80 ps, 0, 0
     - pass
     - 2.59
   * - ``S pfd --corner ff_0p735v_m40c --at rspread=1.15 --at cspread=1.10``
     - 27.0, 0, 0, 1.08
     - under 80 ps, 0, 0
     - pass
     - 2.73
   * - ``S ring --corner ss_0p665v_125c --at temp=-40``
     - f_low_ghz 1.828, f_high_ghz 4.016, overlap_min_pct 69.2
     - 2.0 GHz, 3.75 GHz, 20 %
     - pass
     - 1.42
   * - ``S ring --corner ff_0p735v_m40c --at temp=125 --at vdd=0.665``
     - 1.698, 4.130, 60.5
     - 2.0 GHz, 3.75 GHz, 20 %
     - pass
     - 1.36
   * - ``S ring --corner ss_0p665v_125c --at rspread=0.85 --at cspread=0.90`` (−40 / 125 °C)
     - 1.564 / 1.738, 4.248 / 4.089, 51.3 / 62.3
     - 2.0 GHz, 3.75 GHz, 20 %
     - pass
     - 2.02
   * - ``S ring --corner ff_0p735v_m40c --at rspread=1.15 --at cspread=1.10`` (−40 / 125 °C)
     - 1.688 / 1.736, 4.093 / 3.988, 65.7 / 58.3
     - 2.0 GHz, 3.75 GHz, 20 %
     - pass
     - 3.77
   * - ``S quadnom --corner ss_0p665v_125c --at temp=-40``
     - band 23, freq_ghz 3.748, phase_err_deg 0.136, duty_err_pct 0.32
     - 3°, 2 %
     - pass
     - 3.77
   * - ``S quadnom --corner ff_0p735v_m40c --at temp=125 --at vdd=0.665``
     - 14, 3.750, 0.006, 0.77
     - 3°, 2 %
     - pass
     - 3.63
   * - ``S quadnom --corner ss_0p665v_125c --at rspread=0.85 --at cspread=0.90``
     - 15, 3.750, 0.006, 0.61
     - 3°, 2 %
     - pass
     - 3.49
   * - ``S quadnom --corner ff_0p735v_m40c --at rspread=1.15 --at cspread=1.10``
     - 21, 3.746, 0.046, 0.33
     - 3°, 2 %
     - pass
     - 3.06
   * - ``S standby --corner ss_0p665v_125c --at temp=-40``
     - unparked_outputs 0, parked_margin_mv 66.5
     - 0
     - pass
     - 1.66
   * - ``S standby --corner ff_0p735v_m40c --at temp=125 --at vdd=0.665``
     - 0, 66.4
     - 0
     - pass
     - 1.18
   * - ``S standby --corner ss_0p665v_125c --at rspread=0.85 --at cspread=0.90``
     - 0, 66.4
     - 0
     - pass
     - 1.19
   * - ``S standby --corner ff_0p735v_m40c --at rspread=1.15 --at cspread=1.10``
     - 0, 73.5
     - 0
     - pass
     - 1.22
   * - ``S divspeed --corner ss_0p665v_125c --at temp=-40``
     - wrong_counts 0, chain_power_uw 6.78
     - 0
     - pass
     - 1.61
   * - ``S divspeed --corner ff_0p735v_m40c --at temp=125 --at vdd=0.665``
     - 0, 9.27
     - 0
     - pass
     - 1.64
   * - ``S divspeed --corner ss_0p665v_125c --at rspread=0.85 --at cspread=0.90``
     - 0, 7.77
     - 0
     - pass
     - 1.67
   * - ``S divspeed --corner ff_0p735v_m40c --at rspread=1.15 --at cspread=1.10``
     - 0, 10.12
     - 0
     - pass
     - 1.56

The runs at commit ecf6751 were made by ``make -k -j5 crossings`` with nothing else running, in 746 s of wall time.
The fold and pump runs at commit 0d3e1b6 were made by ``make -j8`` on their eight files, beside the model runs of
the next section. The 36 runs above add up to 61.4 CPU-minutes. The pump's columns are trim_err_max_pct, hold_leak_125c_na,
icp_mismatch_max_pct, net_charge_max_pct and step_ratio. The pump bench no longer prints gain_spread_max, so the
pump's Kvco·Icp at a crossing is not judged here. The quadnom columns are the band at 3.75 GHz, its frequency,
phase_err_deg and duty_err_pct.

One case misses a block acceptance.

**Fold shoulder at ss and −40 °C.** 1.80 % against 10 %, with the least steering tail 26.1 mV above its saturation
voltage. Ntailn now copies Nref at its own drain voltage, so the upper level keeps its current with vref 50 mV low.
The least steering tail sits at 108 mV, still under the 0.12 V of DR-3, because cold slow devices raise
Nupperref's Vgs, and the case stays in signoff/pending (crossing_fold_ss_cold) for that.

**Pump trim at ss with low passives.** 1.62 % against 1.6 %. The pump current follows 1/R, and the fold now gives
38.7 µA at vref and k = 3 here instead of 45 µA. The cause, the down sink at the edge of saturation at k = 7 and
the bottom of the window, is described below, and the case stays in signoff/pending
(crossing_pump_trim_ss_low_passives).

**Duty cycle at ss with low passives.** The self-biased buffer gives 0.61 % (band 15, 3.750 GHz), against
3.15 % with the resistor-loaded buffer of the first runs. The path that moved it in the first runs, pair outputs
that reached near the next inverters' switching point, is not in this buffer, which couples each ring tap through
a capacitor into a self-biased inverter. crossing_quadnom_ss_low_passives has left signoff/pending.

**Pump lock runs at ff with high passives.** The pump's zero-error runs found no initial point from an all-zero
guess, and at the lock point 0.284 V not from the levels solved at 25 °C as nodesets either. The bench now starts
such a point from those levels themselves (uic), as the loop's hold does, and the run met every acceptance. The
net charge at that point, 2.3 % of Icp × reset, lies between its neighbours' 2.0 and 2.4 %.

Loop dynamics at the crossings
------------------------------

The bandwidth and phase margin rows hold at both band edges and every corner, and the calibration that sets them
runs on the ring, pump and fold of the case at hand. ``make -j6 model-crossings`` therefore runs the model bench,
which measures every block at the case and then runs the search, the trim and the loop model, at every supply and
temperature crossing of each process and at the two passive crossings, each into build/crossings/model.CASE. The
target prints each run's bw_min, bw_max and phase_margin verdicts and fails where one is not met. The runs' own
exit status is listed and not judged, because it also counts the jitter rows, which the model estimates at 25 °C
alone.

.. list-table:: Model bench at the crossings (model, with the case's block simulations on the schematics)
   :header-rows: 1
   :widths: 18 36 9 9 9 12 7

   * - case
     - flags after ``S model``
     - bw_min (MHz)
     - bw_max (MHz)
     - phase margin (°)
     - bandwidth with the fold of commit 4225ca5 (MHz)
     - CPU (min)
   * - tt, 0.665 V, −40 °C
     - ``--corner tt_0p70v_25c --at temp=-40 --at vdd=0.665``
     - 12.41
     - 16.32
     - 58.55
     - 10.78 to 14.85
     - 8.5
   * - tt, 0.735 V, −40 °C
     - ``--corner tt_0p70v_25c --at temp=-40 --at vdd=0.735``
     - 13.01
     - 17.19
     - 58.21
     - 11.88 to 16.37
     - 6.8
   * - tt, 0.665 V, 125 °C
     - ``--corner tt_0p70v_25c --at temp=125 --at vdd=0.665``
     - 13.50
     - 17.32
     - 58.16
     - 14.81 to 19.09
     - 11.8
   * - tt, 0.735 V, 125 °C
     - ``--corner tt_0p70v_25c --at temp=125 --at vdd=0.735``
     - 13.89
     - 17.43
     - 58.11
     - 15.44 to 19.27
     - 10.8
   * - ss, 0.665 V, −40 °C
     - ``--corner ss_0p665v_125c --at temp=-40``
     - 12.40
     - 16.35
     - 57.97
     - 10.43 to 14.74
     - 11.1
   * - ss, 0.735 V, −40 °C
     - ``--corner ss_0p665v_125c --at temp=-40 --at vdd=0.735``
     - 13.03
     - 16.84
     - 57.66
     - 11.59 to 15.31
     - 9.0
   * - ss, 0.735 V, 125 °C
     - ``--corner ss_0p665v_125c --at vdd=0.735``
     - 14.17
     - 17.65
     - 57.14
     - 15.50 to 19.10
     - 13.2
   * - ff, 0.665 V, −40 °C
     - ``--corner ff_0p735v_m40c --at vdd=0.665``
     - 13.05
     - 17.17
     - 57.83
     - 11.61 to 15.74
     - 7.4
   * - ff, 0.665 V, 125 °C
     - ``--corner ff_0p735v_m40c --at temp=125 --at vdd=0.665``
     - 14.12
     - 18.92
     - 57.47
     - 15.61 to 21.10
     - 9.7
   * - ff, 0.735 V, 125 °C
     - ``--corner ff_0p735v_m40c --at temp=125``
     - 13.73
     - 18.31
     - 57.61
     - 15.29 to 20.59
     - 9.7
   * - ss with low passives
     - ``--corner ss_0p665v_125c --at rspread=0.85 --at cspread=0.90``
     - 11.63
     - 18.54
     - 57.49
     - 11.97 to 19.61
     - 11.0
   * - ff with high passives
     - ``--corner ff_0p735v_m40c --at rspread=1.15 --at cspread=1.10``
     - 12.87
     - 16.74
     - 57.73
     - 12.15 to 16.32
     - 10.0

The figures are from ``make -j6 model-crossings`` at commit 0d3e1b6, whose 12 runs took 119 CPU-minutes on 8 cores
beside the fold and pump crossings. Every row is met at every case, with the least bandwidth 11.63 MHz (ss with
low passives, N = 10 at the window's top) and the greatest 18.92 MHz (ff at 0.665 V and 125 °C, N = 8 at the
window's bottom). The last column comes from the same command on the fold of commit 4225ca5, whose pump current at
a fixed trim code rose about 20 % from −40 to 125 °C. The trim divides out Kvco but not that drift, so its runs
reached 21.10 MHz at ff, 0.665 V and 125 °C and 20.59 MHz at ff, 0.735 V and 125 °C, against the 20 MHz of the
bw_max row, and fell to 10.43 MHz at ss and −40 °C. doc/blocks/vq_fold.rst gives Icp·R over the window width at
each case for both folds.

First runs
----------

The notes below come from the first crossing runs, on the circuits before the detector's state inverters, the pump
current, the ring's unit instances and the self-biased buffer changed. Their table is not repeated here.


**Bias start-up at ff with high passives.** The first run stopped in the enable step with "timestep too small" on
the bench's own driver inverter (stepb) at the 20 ps edge, at a 100 ps maximum step. The same deck runs through at
a 20 ps step and gives 9.18, 18.33 and 36.67 µA, the operating point's currents, while a 10 ps step stops as the
100 ps step does. This is the kit's known step trap and not the bias, so benches/bias.tcl now runs a stopped enable
step once more at 20 ps. The first attempt is unchanged, and at tt, ss and ff the bench takes it and gives
iref_pump of 10.07, 8.40 and 12.42 µA with startup_ok 1, as in the bias note (``S bias --corner CORNER``, 4.1
CPU-minutes for the three).

**quadnom at −40 °C.** quadnom had been run at tt only. At ss with −40 °C and at ff with high passives (both at −40
°C) its first transient failed in the initial operating point ("timestep too small" on the bias enable node, every
node nan), as the ring bench's did before it started from park. The bench now solves the parked circuit at 25 °C
once for each band and gives those levels as nodesets to every transient. The nodesets are a first guess only, and
the two quadnom runs at 125 °C in the table were made before the change. The bench then gives band 18 at 0.3899 V,
3.751 GHz, 0.0025° and 0.097 % at tt as before (``S quadnom --corner tt_0p70v_25c``, 8.6 CPU-minutes), and runs
through at ff_0p735v_m40c with band 14, 0.008° and 0.090 % (``S quadnom --corner ff_0p735v_m40c``, 11.7
CPU-minutes). Both runs were made while the node capacitance run also took the running circuit's levels as nodesets
(see below), and at tt node_cap_ff reads 85.92 fF.

**quadnom node capacitance at ff with high passives.** The first run's transients passed (duty 50.35 %, spacing
within 0.003°), but the node capacitance run that followed held every ring node at its level with a probe source.
Its operating point failed gmin and source stepping (trouble on the bias enable node xbias.enb), ngspice fell back
to a transient operating point, and the bench passed its 20 minutes (12.27 CPU-minutes). A second run that gave the
capacitance run the running circuit's levels as nodesets failed the same way and was stopped after 12.7 minutes of
wall time. The circuit without the probes converges at this case, so each probe now ties its ring node through 1 µF
instead of holding it. The operating point is then the running circuit's own, and at 3.75 GHz the coupling adds
42 µΩ in series with a node reactance of 450 to 500 Ω, so every node is still held. The separate operating-point
run is no longer made. On copies of the run folders, quadnom_cap.sp converged here with the coupled probes and gave
94.83 fF on every node, and at tt the coupled and the held probes both gave 85.9215 fF (4.0 CPU-minutes together
with the sink's operating points below). The bench then runs through at this case with band 22, 3.753 GHz, 0.0032°
and 0.35 % and node_cap_ff 94.83 fF (run in the table). At tt it gives band 18 at 0.3899 V, 3.751 GHz, 0.0025°,
0.097 %, 85.92 fF and 0.875 mW, every figure as before (``S quadnom --corner tt_0p70v_25c``, 10.2 CPU-minutes).

**Fold shoulder at ss and −40 °C.** With vref 50 mV below nominal the low shoulder is 12.5 % against 10 % (nominal
vref 0.3 %, vref 50 mV high 8.9 %), and the least steering tail sits at 114 mV, 33 mV above its saturation voltage
and under the 0.12 V of DR-3. Cold slow devices raise the Vgs of Nupperref, so with vref at 282.5 mV the tail
Ntailn is left at 0.114 V near its knee and the whole upper level falls about 12 % below the nominal full current
(6.62 against 7.57 µA at 0.20 V). The same case gives 8.9 %, 9.4 % and 9.0 % at tt, ss and ff. A trial on a copy of
the deck with Nupper and Nupperref at 64 fins instead of 32 (0.2 CPU-minutes for five runs) raised the tail to
0.128 V but left 11.1 %, so the pair's fins alone do not mend it, and a larger change would move the Kvco·Icp
shaping that the pump and model benches hold. The fold is therefore not mended here, and the case is listed in
signoff/pending (crossing_fold_ss_cold). vref itself comes from a ratiometric ladder that mismatch does not move
(biasmc, worst_vref_err_pct 0 at every crossing), so the 50 mV case is a margin case of the fold bench.

**Pump at ff, 125 °C and 0.665 V.** The first run stopped at its gain step (0.20 CPU-minutes), because the bench
took the ring curves of tests/cases/kvco_ff_0p735v_m40c.json over their own window (0.20 to 0.535 V at 0.735 V) and
its sweep at 0.665 V ends at 0.465 V (measure.gain: "the sweep does not cover the window"). The bench now passes
its own window to measure.gain, which fits only the measured points of each band inside it and takes Kvco·Icp where
the window and those points overlap. When that differs from the curves' own window it prints the span on a
``gain:`` line. At tt, ss and ff the window is the curves' own, so nothing is cut, and at tt the bench printed
every figure exactly as before the change (``S pump --corner tt_0p70v_25c``, 4.56 CPU-minutes before and 6.43
after). At this crossing 7 of the 9 points of bands 8 and 13 lie in the window, and gain_spread_max is 1.189 over
0.200 to 0.451 V of the 0.200 to 0.465 V window. Like the other crossings' figures it pairs this pump with the ff
curves at 0.735 V and −40 °C, not with the crossing's own ring. Every acceptance is met. The net charge at zero
phase error is 5.2 % of Icp × reset at vctrl = 0.20 V (−0.081 fC in a 31.1 ps reset) and falls to 1.2 % at 0.465 V,
against 1.7 to 1.8 % at the other crossings. It is largest at the bottom of the window, as at every corner (pump
note), and has no limit of its own. The pfd bench gives zero_charge_fc −0.033 at this case. The step into the
filter is 0.93 of Icp × 1 ns / C.

**Pump trim at ss with low passives.** The trim error is 1.89 % at k = 7 and 1.64 % at k = 0, both at vctrl =
0.20 V, against the 1.6 % that the pump note gives for every corner (1.50 % at ss). The pump current follows 1/R,
so with rspread 0.85 Icp is 45 µA at k = 3, with the slow devices at 125 °C. The error is largest where the down
sink's drain is lowest and falls below 1 % at the top of the window. The sink's operating point was read in an
operating-point run of pump_sweep.sp on a copy of the crossing's run folder, with the down switch on and vctrl held
at 0.20 V, and again with rspread and cspread at 1 (plain ss). At k = 7 the sink (Nn_sink, 128 fins) carries
66.5 µA with its drain at 0.153 V against a saturation voltage of 0.142 V, so it is 11 mV from its knee and its gds
is 1.05 of Ids a volt. At plain ss it carries 57.8 µA with 21 mV to spare (0.159 against 0.139 V), and at k = 3 on
the crossing 35 mV (0.168 against 0.133 V). Its reference Nn_ref has its drain at 0.211 V, 69 mV above its knee.
The larger current raises the sink's saturation voltage and the drop of the switch Nn_dn together, so at k = 7 and
the bottom of the window the sink runs at the edge of saturation and no longer copies the reference. Mending it
needs a larger sink and switches, which moves the pump at every corner and the model, loop and spur benches with
it, so the case is listed in signoff/pending (crossing_pump_trim_ss_low_passives).

**Duty cycle at ss with low passives.** quadnom gives 46.85 % on all four phases (3.15 % off) with a spacing error
of 0.009°, against 49.14 % at plain ss (run ``S quadnom --corner ss_0p665v_125c``, 13.8 CPU-minutes). With the
ring's capacitors at 0.90 of nominal instead of 1.10 the ring reaches 3.75 GHz in band 16 instead of band 24, and
its swing at speed falls from 0.21 to 0.18 V. The final transient of each run was repeated outside the bench with
the buffer's inner nodes saved (5.1 CPU-minutes for the two). The input pair's outputs then reach down to 0.294 V
instead of 0.251 V, close to the first inverters' switching point (0.31 V at tt in the buffer note), and latchp no
longer reaches the supply (0.62 V against 0.64 V). Its high time shrinks from 44.3 % to 41.8 % of the period, and
ck0's from 49.1 % to 46.9 %. Mending it means more swing at the buffer's pair outputs or from the ring, which moves
the quad bench (a CI bench) at every corner, so the case was listed in signoff/pending. These runs used the previous buffer, a resistor-loaded pair. The
self-biased buffer that replaced it has no pair outputs, and the crossings have not been rerun with it.

Cases for a row
---------------

No crossing misses a CI row now. The model bench meets bw_min, bw_max and phase_margin at all twelve of its cases
(previous section). The one miss is a block acceptance that no row carries. The least margins of
the rows that the crossings run were the band overlap of 51.3 % at ss with low passives and −40 °C, f_high of
3.988 GHz at ff with high passives and 125 °C, and f_low of 1.828 GHz at ss and −40 °C.
