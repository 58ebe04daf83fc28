CML-to-CMOS buffer
==================

Design
------

vq_cml2cmos turns one differential ring tap into a full-swing CMOS clock. Eight copies sit on
the ring: the four phases ck0, ck90, ck180 and ck270, the divider clock ckd, and three whole
dummies, so every ring node drives exactly two buffer inputs.

Each input is AC-coupled through an 8 fF capacitor (Ccp, Ccn) into an inverter whose output feeds
back to its input through 100 kΩ (Rfp, Rfn). With no DC path to the ring, each inverter settles
at its own switching point, so its threshold offset moves its bias and not the point at which it
switches against the ring waveform. Because the inverter swings its output from rail to rail, the
feedback holds the mean of its output, and so its duty cycle, near its switching point over vdd.
Part of an offset is therefore left, and it moves one edge of the clock: 10 mV on all units
of one inverter device moves an edge by under 1° (doc/quad.rst, Sensitivity). A weak cross-coupled pair (Nxpn, Nxpp, Nxnn,
Nxnp) ties the two inverter outputs (bp, bn), so both switch together at the differential crossing
of inp and inn. A second inverter on bn and the output driver follow. An equal inverter on bp
keeps the loads of bp and bn equal.

The buffer has no bias current and no tail. Its only DC path in operation is the crowbar current
of its inverters at their switching point. The eight buffers draw 417 µW at 3.75 GHz and tt
(buffer bench), against 875 µW for the previous design (quadnom bench).

out is high when inp is above inn.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd
     - supply
     - 0.7 V
   * - vss
     - supply
     - ground
   * - en
     - input
     - ring_en: high runs the buffer, low parks it with the ring
   * - inp, inn
     - input
     - CML from the ring, high level at vdd, swing 0.2 V to 0.4 V
   * - out
     - output
     - CMOS clock, high when inp > inn

Park
----

With en low the ring parks each o_p at vss and each o_n at vdd. A coupling capacitor alone would
lose those levels, so the park switches (a transmission gate a side, Nparkpn/pp and Nparknn/np)
close with en low and pass the ring's rails to the inverter inputs ap and an. The inverters then
sit at the rails and draw no crowbar current, and out takes the level that the previous buffer
gave for the parked ring: low for ck0, ck90, ckd and dummy4p, high for ck180, ck270, dummy2 and
dummy4n. The only current left is that of the feedback resistors, vdd over 100 kΩ a side.

The switches also set the start of the wake. With en low each coupling capacitor holds no
charge, and when the ring starts its nodes move to their running mean (about 0.51 V at tt) while
the inverters settle at about 0.34 V. The feedback takes up that step of about 0.17 V. The
spacing comes within 0.25° of its settled value 1.56 ns after the enable, while the duty cycle
creeps by another 0.1 % until about 2.9 ns (settle_ns below). The quad bench measures from 1.5 ns
after the enable for that reason.

Devices
-------

Every matched device is written with m=N, which the mismatch copies write out as N unit
instances with an offset each. All lengths are 20 nm and every transistor is lvt.

.. list-table:: Devices of one buffer
   :header-rows: 1

   * - group
     - devices
     - type
     - units x fins
     - reason
   * - enable inverter
     - Nenbn, Nenbp
     - nmos, pmos
     - 1 x 1 each
     - drives only the four park gates
   * - park switches
     - Nparkpn/pp, Nparknn/np
     - nmos, pmos
     - 1 x 1 each
     - pass the parked rails, and only their junctions load the ring when open
   * - coupling capacitors
     - Ccp, Ccn
     - ideal, scaled by cspread
     - 8 fF
     - four times the inverter input, so ap and an keep 0.8 of the ring swing
   * - feedback resistors
     - Rfp, Rfn
     - ideal, scaled by rspread
     - 100 kΩ
     - corner well below 2 GHz, wake settled in about 1.5 ns
   * - self-biased inverters
     - Ninvpn/pp, Ninvnn/np
     - nmos, pmos
     - 8 x 1 each
     - what is left of their offsets moves the edges, so they average most
   * - cross-coupled pair
     - Nxpn/pp, Nxnn/np
     - nmos, pmos
     - 2 x 1 each
     - a quarter of the inverters, so the pair ties bp and bn without holding a state
   * - second inverter and its copy on bp
     - Nmidn/p, Nsparen/p
     - nmos, pmos
     - 3 x 1 NMOS, 2 x 1 PMOS each
     - the lower switching point on bn centres the duty cycle
   * - output driver
     - Noutn, Noutp
     - nmos, pmos
     - 8 x 1 each
     - 11 fF load, edges under 10 ps, units because the PMOS makes the rising edge

A buffer has 72 unit transistors, two capacitors and two resistors, where the previous design
with a resistor-loaded pair had 93 transistors.

Results
-------

Every figure below is from schematic simulation in ngspice.

Buffer bench
~~~~~~~~~~~~

The buffer bench (benches/buffer.tcl) runs the quad deck with the ring, the bias and the eight
buffers as in vq_pll, and puts offsets on the buffers only, so the ring waveform is the nominal one
in every run. It finds the band and control voltage of 3.75 GHz as the quad bench does, then runs
the nominal circuit for 3.5 ns after the enable. From that run it takes the delay from each ring
crossing (inp − inn through zero) to out at vdd/2, the cycle-by-cycle settling after the wake, the
buffers' supply power over the measured window, and the input capacitance. The input capacitance
is the fundamental of the current into ck0's inp (through a 0 V sense source) over the fundamental
of o1p, on the running ring. The coupling corner comes from an AC run of one buffer at its
self-biased point with its inputs at the ring's mean level, as the frequency at which the
differential gain to ap and an falls to 0.707 of its value at 3.75 GHz. The 20 quad seeds (101 to
120) follow, each measured over one cycle from 1.5 ns after the enable. The draws are those of the
quad bench with QUAD_CELLS=vq_cml2cmos.

.. list-table:: ``signoff sim signoff/vane_quad.toml buffer --corner tt_0p70v_25c``, schematic
   :header-rows: 1

   * - figure
     - value
   * - band, vctrl_v, freq_ghz
     - 18, 0.3551 V, 3.7498 GHz
   * - input_cap_ff (one input, running ring)
     - 1.551 fF
   * - input_conductance_us
     - 43.0 µS
   * - coupling_corner_mhz (small signal)
     - 811 MHz
   * - delay_ps (worst of ck0 to ck270, rise and fall)
     - 31.8 ps (rise 30.7 ps to 30.8 ps, fall 31.7 ps to 31.8 ps)
   * - settle_ns
     - 2.09 ns
   * - buffer_power_uw (eight buffers)
     - 417 µW
   * - phase_err_deg (offsets on the buffers only)
     - 1.92 (seed 106)
   * - duty_err_pct (offsets on the buffers only)
     - 0.80 (seed 112)

The four clocks rise 30.7 ps to 30.8 ps after their ring crossings and fall 31.7 ps to 31.8 ps after them.
The coupling corner of 811 MHz is the small-signal one at the self-biased point. In operation the
inverters swing rail to rail, and the feedback then cancels the input only where vdd/2 over
100 kΩ, integrated over a quarter period on the coupling capacitor, reaches the input amplitude
(about 0.1 V). That estimate puts it near 0.9 GHz. The input conductance of 43 µS is the loss in
the coupling path at 3.75 GHz.

The ring reaches 3.75 GHz in band 18 at vctrl 0.3551 V, against 0.3632 V with 4-unit inverters and 4 fF
and 0.3901 V with the previous buffer (quad bench). The old buffer's input capacitance (0.38 fF) came from an
AC run at a static point and was not measured on the running ring, so it does not compare with the figure
above. With the present sizes on the unit-instance ring, bands 10 to 17 cover 2.0 to 3.75 GHz at −40 °C
and 25 °C, and bands 10 to 16 at 125 °C (Ring bench below).

Settling is counted from the first cycle that stays within 0.05° and 0.05 % of the last one. By
that rule it ends 2.09 ns after the enable, because the duty cycle still creeps from 0.36 % to
0.45 % off 50 % between 1.56 ns and 2.9 ns. The spacing is within 0.25° from 1.56 ns. The quad
bench measures from 1.5 ns for that reason.

Over the 20 seeds with offsets on the buffers only, every seed meets both limits (3° and 2 %), and the
rms errors over the seeds and phases are 0.76° and 0.33 %. With 4-unit inverters the same run gave 3.47°,
1.09 % and 1.21° rms, and doc/quad.rst (Buffer attempts) has that run and one with 16-unit inverters.
With the previous buffer the same kind of run gave 4.78° and 1.43 % for seed 101 and 4.82° and 2.18 % for
seed 111 (doc/quad.rst, Share of each block).

The run took 1053 s of CPU (user and system): 2 search runs, a parked operating point, the
nominal run, the AC run and 20 seeds of 2.19 ns.

Ring bench
~~~~~~~~~~

The ring bench at tt on the unit-instance ring with the present buffer runs its two temperatures in
one run (``signoff sim signoff/vane_quad.toml ring --corner tt_0p70v_25c -j 1``, commit 6da9896, 131 s
of CPU). A run with ``--at temp=25`` (commit 78fa6e1, 90 s) gave the 25 °C band table that the model
bench's walks were checked against.

.. list-table:: Ring bench at tt_0p70v_25c, 8-unit self-biased buffer, unit-instance ring, schematic
   :header-rows: 1

   * - temp
     - range_low (f_low_ghz)
     - range_high (f_high_ghz)
     - band_overlap (overlap_min_pct)
   * - −40 °C
     - 1.751
     - 4.187
     - 59.8
   * - 25 °C
     - 1.756
     - 4.163
     - 63.7
   * - 125 °C
     - 1.763
     - 4.004
     - 66.9

Quad and standby benches
~~~~~~~~~~~~~~~~~~~~~~~~

With offsets on the buffers only (QUAD_CELLS=vq_cml2cmos), the quad bench gives 1.87° and 0.84 % at tt (seed 112 for both, 1195 s of CPU) and 1.54° and 0.83 % at ff (seed 112, 1226 s), with every seed within both limits. With offsets on
every transistor of the bias, the unit-instance ring and the buffers, it gives the figures below (runs at
commits 30941c5 and 019e82b, whose buffer, bias and ring netlists are those of spice/). doc/quad.rst has the
seeds, the runs and the buffer's sensitivity to each device group.

.. list-table:: ``signoff sim signoff/vane_quad.toml quad --corner <corner> -j 1``, schematic, 20 seeds
   :header-rows: 1

   * - corner
     - phase_err_deg
     - duty_err_pct
     - CPU
   * - tt_0p70v_25c
     - 2.820 (seed 120)
     - 0.820 (seed 118)
     - 877 s
   * - ss_0p665v_125c
     - 4.025 (seed 118)
     - 0.984 (seed 118)
     - 928 s
   * - ff_0p735v_m40c
     - 3.395 (seed 120)
     - 0.891 (seed 103)
     - 875 s

The standby bench gates the ring with the bias on and runs 20 seeds with offsets on every
transistor. The ff row is from commit 6da9896. An output counts as parked when it stays within 10 % of vdd of one rail for the whole
run, and standby_current_ua is the buffers' supply current of the worst seed.

.. list-table:: ``signoff sim signoff/vane_quad.toml standby --corner <corner>``, schematic, 20 seeds
   :header-rows: 1

   * - corner
     - unparked_outputs
     - parked_worst_mv
     - standby_current_ua
     - CPU
   * - tt_0p70v_25c
     - 0
     - 0.002
     - 52.3
     - 86 s
   * - ff_0p735v_m40c
     - 0
     - 0.0001
     - 64.9
     - 68 s
   * - tt_0p70v_25c, 4-unit inverters and 200 kΩ
     - 0
     - 0.003
     - 26.8
     - 63 s
   * - ss_0p665v_125c, 4-unit inverters and 200 kΩ
     - 0
     - 0.091
     - 22.8
     - 56 s
   * - ff_0p735v_m40c, 4-unit inverters and 200 kΩ
     - 0
     - 0.0001
     - 33.4
     - 63 s

The buffers' supply carries the p-side feedback current only (vdd over the feedback resistor, since ap sits
at vss and bp at vdd). The n-side current, about as large, flows from the parked o_n nodes through the
ring's park devices, which hold o_n within 1 mV of vdd. The previous buffer drew 702 µA at tt in
standby, because its tail stayed on with the bias.

Input copy in the model and loop benches
----------------------------------------

The model bench's walks and the loop's hold load the ring with input copies of the buffer
(``model::input_stage``), cut from the netlist. Because the feedback resistors tie bp and bn back to
the inverter inputs, the load on bp and bn reaches the ring through the inverters' Miller
capacitance, so the copy keeps the cross-coupled pair, the second inverters and their wire loads,
and leaves out the output driver. A copy that stopped at bp and bn ran the ring 2.0 % to 2.9 % slow
at tt (doc/failures.rst). In the model walk deck at tt the present copy reads within 0.04 % of the
whole buffers (doc/model.rst).

Not done yet
------------

The buffer bench and its sensitivity run were made at tt_0p70v_25c only, and the sensitivity run with
4-unit inverters only. With this buffer on the unit-instance ring, quadnom at tt gives band 18 at 3.750 GHz,
0.014° of spacing error and 0.42 % of duty error without mismatch, and 0.415 mW for the eight buffers
(``signoff sim signoff/vane_quad.toml quadnom --corner tt_0p70v_25c`` at commit 2f34885, schematic, 166 s of CPU).
The spur bench at three corners and the crossings of the corners ran on it too (doc/spur.rst, doc/crossings.rst).
