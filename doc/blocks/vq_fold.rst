Folding circuit and bias block
==============================

Folding circuit (vq_fold)
-------------------------

vq_fold sets the pump reference current from the control voltage so that the product of
oscillator gain and pump current stays flat over the control window. It follows the folding
circuit with one reference voltage of Lam and Razavi ("A 2.6-GHz/5.2-GHz Frequency Synthesizer
in 0.4-µm CMOS Technology", IEEE Journal of Solid-State Circuits, May 2000, Section IV-D,
Fig. 11(c)), built as a complementary pair of differential pairs on the one vref and shaped to
the ring as built.

The ring's Kvco is flat from the bottom of the window to about vref and then rises, by about
40 % at the top of the window at tt and by 40 to 55 % at ss (ring walk of two bands at nine
points a corner, Kvco from a quartic fitted to each band). The fold's current is therefore
flat up to about vref + 30 mV and falls by about a third towards the top, faster as it goes.

The upper side is an NMOS pair. Its vref device (Nupperref) carries the level to the output,
and its vctrl device (Nupper) takes that current over as vctrl rises. Noffset sources 10.8 µA
into Nupper's source, which holds that source 160 mV above the shared tail through Rupper, so
Nupper starts to conduct only above vref. In weak inversion its share then grows exponentially,
which matches the ring's rise, and Rupper limits the slope near the top. The offset is a bias
current times a resistor, so it follows vdd as the window does.

The lower side is a PMOS pair with a small tail (0.58 µA). Its vctrl device (Nlower) adds a
little current below vref, which is folded up through Nlowdiode and Nlowmirror into the sum.
It makes up the pump's own droop at the bottom of the window. Both of its devices have 32
fins, so it hands over at vref, where the upper pair's takeover has not yet begun. Every tail keeps its headroom because
each pair steers only on its own side of vref. The sum is taken in Nsumdiode and mirrored by the
trim units into icp_ctl.

The trim divides out Kvco but not the pump current's own drift, so the fold must hold Icp·R over
the window width at a fixed code against temperature. The level is a mirror of the reference
Nref, and every diode's Vgs falls with temperature while the copies' drains stay put or rise.
With plain mirrors each copy gains 3 to 6 % from −40 to 125 °C, and Icp at vref and code 3
gains about 20 % (table below). Nrefcasc and Nmirrorcasc therefore hold the drains of Nref and Nmirror at vref less
an slvt Vgs at Nupperref's density, which is where the pairs hold their tail, so Ntailn and
Noffset copy Nref at its own drain voltage. At 125 °C Nrefcasc runs out of drain voltage and Nref
acts as a plain diode, whose Vgs then lies within about 50 mV of the tail. The upper level is the
difference of Ntailn and Noffset. Rbleed draws 1.1 µA more from the PMOS diode, a current that
rises by about 0.2 µA from −40 to 125 °C as the PMOS Vsg falls, so Noffset rises and the level
falls enough to cancel the rise of the output units and the pump's mirrors. Nlowdiode is lvt,
because an slvt diode sits at 43 mV at 125 °C, out of saturation, where its mirror gains 40 %.

.. list-table:: Icp·R/(vhi − vlo) at vref and code 3 (model bench, schematic, ``make model-crossings``)
   :header-rows: 1

   * - process and passives
     - supply and temperature
     - plain mirrors (commit 4225ca5)
     - built (commit 0d3e1b6)
   * - tt
     - 0.665 V, −40 °C / 0.735 V, −40 °C
     - 0.863 / 0.894
     - 0.940 / 0.942
   * - tt
     - 0.665 V, 125 °C / 0.735 V, 125 °C
     - 1.033 / 1.064
     - 0.949 / 0.967
   * - ss, rspread 1.15, cspread 1.10
     - 0.665 V, −40 °C / 0.735 V, −40 °C
     - 0.841 / 0.875
     - 0.934 / 0.937
   * - ss, rspread 1.15, cspread 1.10
     - 0.735 V, 125 °C
     - 1.029
     - 0.947
   * - ff, rspread 0.85, cspread 0.90
     - 0.665 V, −40 °C
     - 0.879
     - 0.945
   * - ff, rspread 0.85, cspread 0.90
     - 0.665 V, 125 °C / 0.735 V, 125 °C
     - 1.060 / 1.089
     - 0.964 / 0.982
   * - ss, rspread 0.85, cspread 0.90
     - 0.665 V, 125 °C
     - 0.964
     - 0.923
   * - ff, rspread 1.15, cspread 1.10
     - 0.735 V, −40 °C
     - 0.919
     - 0.944

The figures come from the pump lines of the model bench's log at each case (the mean of the up and
down currents of vq_bias, vq_fold and vq_pump as the bench wires them), R from the filter and the
window from the bias. The plain mirrors are the fold of commit 4225ca5, run with the same command.
Nrefcasc, Nmirrorcasc and Rbleed carry no signal, and the fold's supply current rises by about
1 µA.

.. list-table:: Kvco·Icp over the window (pump bench of an earlier revision, schematic, k = 3, greatest over least)
   :header-rows: 1

   * - corner
     - low band
     - high band
   * - tt_0p70v_25c
     - 1.053 (band 11)
     - 1.052 (band 17)
   * - ss_0p665v_125c
     - 1.065 (band 14)
     - 1.179 (band 22)
   * - ff_0p735v_m40c
     - 1.173 (band 8)
     - 1.169 (band 13)

These figures come from the pump bench of an earlier revision, which took the ring's curves
from a stored walk of two bands at nine points a corner and the pump current from its own DC
sweep. The pump bench no longer prints them, because those curves were not simulated at the
run's own corner. The model bench's kicp_spread gives Kvco·Icp/N at each corner from its own
ring walks and pump sweep (doc/model.rst). The ring's rise at the top is steeper at ss than at
ff, while the fold falls most at ff, where the window reaches furthest above vref. Rupper
therefore balances ss against ff. In the same DC sweep of bias, fold and pump, 14.7 kΩ gives
1.17 at ss and 1.19 at ff, against 1.18 and 1.17 with the 14.8 kΩ that is built. The takeover is exponential, so a 1.5 % change of Rupper moves either figure by about
0.02.

.. list-table:: vq_fold ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 0.7 V and ground
   * - vctrl
     - input
     - control voltage (gates only)
   * - vref
     - input
     - fold centre from vq_bias (gates only)
   * - iref
     - input
     - 10 µA sourced by vq_bias into Nref (gate near 0.30 V at tt)
   * - icp_ctl
     - output
     - I_ctl sourced into the pump's diode-connected NMOS

.. list-table:: vq_fold devices
   :header-rows: 1

   * - device
     - size
     - reason
   * - Nref
     - nmos_rvt, l = 80n, 64 fins
     - rvt keeps the iref gate near 0.30 V while the density stays low
   * - Nrefcasc, Nmirrorcasc
     - nmos_slvt, l = 20n, 64 and 32 fins, gates on vref
     - Nupperref's density, so Nref's and Nmirror's drains sit where the pairs hold their tail
   * - Ntailn
     - nmos_rvt, l = 80n, 96 fins
     - 15 µA, the upper level plus Noffset's current
   * - Nmirror, Npdiode
     - nmos_rvt and pmos_lvt, l = 80n, 32 fins
     - 5 µA into the PMOS diode
   * - Rbleed
     - 400 kΩ from the PMOS diode's gate to vss
     - 1.1 µA more in the PMOS diode, rising with temperature, so the upper level falls as the mirrors after it rise
   * - Ntailp
     - pmos_lvt, l = 80n, 3 fins
     - 0.58 µA, the extra level below vref
   * - Noffset, Rupper
     - pmos_lvt, l = 80n, 55 fins, and 14.8 kΩ
     - 10.8 µA over 14.8 kΩ lifts Nupper's source by 160 mV
   * - Nupper, Nupperref
     - nmos_slvt, l = 20n, 32 fins
     - weak inversion, so the takeover grows exponentially
   * - Nlower, Nlowerref
     - pmos_slvt, l = 20n, 32 fins each
     - weak inversion at 0.63 µA, handover at vref
   * - Nlowdiode, Nlowmirror
     - nmos_lvt, l = 80n, 28 and 25 fins
     - holds the PMOS drain at 0.1 to 0.22 V, saturated at 125 °C, and 25 of 28 cancels the higher mirror drain
   * - Nsumdiode, Nout
     - pmos_lvt, l = 80n, 8 and 16 fins
     - 1:2 output, sum node near 0.40 V

Bias block (vq_bias)
--------------------

vq_bias makes every current as a voltage over an ideal resistor, so the pump current follows
1/R and Icp·R holds over resistor spread. A divider (R5, R6) sets 3/7 of vdd, which an error
amplifier (Ninx, Ninset, Nload, Nloadout, tail Ntail) forces across Rset (30 kΩ) through Nmain.
The amplifier drives pbias, whose dominant pole is C2 (1 pF to vdd). Npump, Nring and Ncml
mirror Nmain 1:1, 2:1 and 4:1. The set point is ratiometric, so the currents also move with
vdd, by ±5 %.

The window references come from a ladder of 2, 1.5, 1.5 and 2 kΩ (100 µA). Its source
impedance is 1.43 kΩ at vlo and vhi and 1.75 kΩ at vref. A ratiometric ladder puts vlo and vhi
exactly 10 mV from their targets at vdd ± 5 %, which is the edge of the specification's 10 mV
with no margin left.

The start-up device Nkick pulls pbias down while x is below about 0.18 V (about 6 µA in the
core), and Nsense releases it above that. With en low, Noff holds pbias at vdd, Nkickoff holds
the kick off, Nampoff grounds the idle amplifier and Nsetoff releases the set node to vdd. The
last one matters because Ninset otherwise conducts backwards from pbias and the outputs leak.
The ladder stays on with en low, so vlo, vref and vhi remain valid.

.. list-table:: vq_bias ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 0.7 V and ground
   * - en
     - input
     - high turns the currents on, low turns every output current off
   * - iref_pump
     - output
     - 10 µA sourced into vq_fold's iref
   * - iref_ring
     - output
     - 20 µA sourced into vq_ring's iref
   * - iref_cml
     - output
     - 40 µA sourced into the eight vq_cml2cmos iref pins
   * - vlo, vref, vhi
     - output
     - 0.20 V, vdd/2 and vdd − 0.20 V from the ladder

.. list-table:: vq_bias devices
   :header-rows: 1

   * - device
     - size
     - reason
   * - R1 to R4
     - 2, 1.5, 1.5, 2 kΩ
     - 2/7 and 5/7 of vdd, low source impedance for the filter preset
   * - R5, R6, C1
     - 160 kΩ, 120 kΩ, 1 pF
     - 3/7 of vdd at 2.5 µA, filtered over 70 ns
   * - Rset
     - 30 kΩ
     - 0.30 V over 30 kΩ gives 10 µA
   * - Nmain, Npump, Nring, Ncml
     - pmos_lvt, l = 80n, 8, 8, 16, 32 fins
     - 10, 10, 20 and 40 µA at equal density
   * - Ntail
     - pmos_lvt, l = 80n, 4 fins
     - 5 µA amplifier tail
   * - Ninx, Ninset
     - pmos_slvt, l = 40n, 4 fins
     - slvt leaves the tail 0.2 V at a 0.30 V input
   * - Nload, Nloadout
     - nmos_lvt, l = 80n, 2 fins
     - 2.5 µA mirror load
   * - R7, Nsense, Nkick
     - 400 kΩ, slvt 2 fins, rvt 1 fin
     - kick released near 6 µA, 12 pA on pbias afterwards
   * - Noff, Nsetoff, Nkickoff, Nampoff
     - lvt, 2, 4, 2, 1 fins
     - power-down switches

Results
-------

Every figure is from the schematic in ngspice, run with
``signoff sim signoff/vane_quad.toml BENCH --corner CORNER`` from the project root.

.. list-table:: fold bench
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - fold_top_ratio
     - 0.700
     - 0.734
     - 0.674
   * - shoulder_err_pct
     - 2.05
     - 3.91
     - 1.85
   * - tail_margin_min_mv
     - 70.6
     - 74.5
     - 79.5
   * - fold supply power at vctrl = 0.20 V (µW)
     - 22.7
     - 18.0
     - 29.4

The bench sweeps vctrl from 0.05 to 0.65 V in 10 mV steps with vref from vq_bias and from a
source 50 mV below and above it, and loads the fold with a diode instead of the pump.
fold_top_ratio is I_ctl at vdd − 0.20 V over I_ctl at vref. The low shoulder compares I_ctl at
0.20 V with the full current at vdd/2 − 0.25 V, and shoulder_err_pct is the worst over the three
vref cases. A tail counts where its pair steers at least 5 % of the tail to the output, and the
margin is Vds − Vdsat from the device's operating point.

The worst low shoulder is the case with vref 50 mV low or high. The lower pair's extra level
(about a tenth of the total) hands over 50 mV from the bias's vref, and Ntailn copies Nref at
its own drain voltage, so it keeps its current where vref is low. Each shoulder stays within 4 %
of the full current.

The figures above are from the fold bench at commit 0d3e1b6 (``signoff sim signoff/vane_quad.toml fold --corner
CORNER``, schematic). The bias's own figures, with the start-up and preset checks, are in doc/blocks/vq_bias.rst.

.. list-table:: run times (one bench, one corner, this machine)
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - bias
     - 46 s
     - 48 s
     - 50 s
   * - fold
     - 2.8 s
     - 2.6 s
     - 2.6 s

Not run: mismatch (no seeded run covers vq_bias or vq_fold yet), and short tests of the fold
bench's own measurement (interpolation, shoulder and margin).

Failures met
------------

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - Shoulders 13 to 14 % at tt with vref ± 50 mV
     - 8-fin inputs at 10 µA ran in moderate inversion, so the turn-over was too wide
     - 5 µA tails with 32-fin inputs in weak inversion and a 1:2 output mirror
   * - With en low, pbias stayed near 0.61 V and 23 µA flowed
     - Ninset conducted backwards from pbias into the idle amplifier
     - Nsetoff releases the set node to vdd, which turns Ninset off
   * - Low-side full current 10 % short at ss
     - Nlower went into triode with its drain on an lvt diode near 0.26 V
     - slvt diode of 28 fins (0.18 V at tt, 0.15 V at ss), mirror trimmed to 25 of 28 to match the plateaus
   * - Tail margin 19 mV at ss and −40 °C
     - 8-fin tails ran at 0.6 µA a fin, so Vdsat reached 0.11 V
     - 32-fin tails and a 64-fin rvt reference, which keeps the iref gate near 0.30 V (51 mV)
   * - Timestep too small on enb during the 10 ns supply ramp (ff, and ss at −40 °C)
     - 10 ns maximum step while the supply passes 0.2 V
     - fast ramp in its own deck with a 100 ps maximum step
   * - Operating point failed with en low at ss and −40 °C
     - reltol = 1e-4 with every node at leakage-level current
     - default reltol in every bias deck
   * - Loop bandwidth varied by 2.4 over the window in every band (model bench)
     - The fold dipped at vref for a ring whose Kvco peaked there, while the ring as built is
       flat to vref and rises towards the top
     - The upper pair's vref device carries the level, and its vctrl device takes it over above
       vref from a resistor offset
   * - Kvco·Icp spread of 1.18 at tt and ss with a degenerated upper pair offset by its fins
     - The fall started below vref and was nearly linear, while the ring's rise is late and steep
     - Offset from a bias current over Rupper, takeover in weak inversion
   * - Kvco·Icp spread of 1.19 at ff and 11.3 % low shoulder at ss with the lower pair skewed
       1:3
     - The skewed lower pair handed over 35 mV below vref, which bent the product at the bottom
       of the window and came close to 0.20 V when vref moved down
     - Lower pair unskewed (32 fins each), Rupper 14.8 kΩ
