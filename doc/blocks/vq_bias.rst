Bias block (vq_bias)
====================

Design
------

vq_bias makes every current as a voltage over an ideal resistor, so the pump current follows
1/R and Icp·R holds over resistor spread. A divider (R5, R6) sets 3/7 of vdd, which an error
amplifier forces across Rset (30 kΩ) through the eight Nmain devices. The amplifier drives
pbias, whose dominant pole is C2 (1 pF to vdd). The outputs mirror the core 1:1 (iref_pump)
and 2:1 (iref_ring). The set point is ratiometric, so the currents also move
with vdd, by ±5 %.

Each current-carrying PMOS sits on its own source resistor with 0.15 V across it, and every
device of the core, the amplifier and the output mirrors is repeated as eight instances. The
kit's 10 mV threshold offset applies to each instance whatever its fins, and a bias PMOS at a
few µA runs near weak inversion, where 10 mV moved its current by 14 %. Under 0.15 V of
degeneration the same offset moves it by 0.6 %, and the resistors carry no mismatch. The eight
instances average what is left. The price is headroom: an output delivers its current down to
about 0.45 V at 0.70 V, and its loads sit at 0.30 to 0.37 V.

The window references come from a ladder of 2, 1.5, 1.5 and 2 kΩ (100 µA). Its source
impedance is 1.43 kΩ at vlo and vhi and 1.75 kΩ at vref. A ratiometric ladder puts vlo and vhi
exactly 10 mV from their targets at vdd ± 5 %, which is the edge of the specification's 10 mV
with no margin left. Mismatch does not move them.

The start-up device Nkick pulls pbias down while x is below about 0.18 V, and Nsense releases
it above that. With en low, Noff holds pbias at vdd, Nkickoff holds the kick off, Nampoff
grounds the idle amplifier and Nsetoff releases the set node to vdd. The last one matters
because the Ninset devices otherwise conduct backwards from pbias and the outputs leak. The
ladder stays on with en low, so vlo, vref and vhi remain valid.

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
   * - Nmain1 to 8 on Rmain1 to 8
     - pmos_lvt, l = 80n, 2 fins, 120 kΩ each
     - 1.25 µA an instance with 0.15 V of degeneration
   * - Npump, Nring (8 each)
     - pmos_lvt, l = 80n, 2 and 4 fins on 120 and 60 kΩ
     - 10 and 20 µA at the core's density and degeneration
   * - Ntail on Rtail
     - pmos_lvt, l = 80n, 8 fins on 30 kΩ
     - 5 µA amplifier tail
   * - Ninx, Ninset (8 each)
     - pmos_slvt, l = 40n, 1 fin
     - the pair's offset averages to about 5 mV
   * - Nload, Nloadout (8 each)
     - nmos_lvt, l = 80n, 1 fin
     - 2.5 µA mirror load, offset averaged as the pair's
   * - R7, Nsense, Nkick
     - 400 kΩ, slvt 2 fins, rvt 1 fin
     - kick released near 6 µA, no current once released
   * - Noff, Nsetoff, Nkickoff, Nampoff
     - lvt, 2, 4, 2, 1 fins
     - power-down switches

Results
-------

Every figure is from the schematic in ngspice, run with
``signoff sim signoff/vane_quad.toml BENCH --corner CORNER`` from the project root.

.. list-table:: bias bench (runs after the iref_cml output was removed)
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - iref_pump_ua
     - 10.07
     - 8.40
     - 12.42
   * - iref_ring_ua
     - 20.06
     - 16.66
     - 24.79
   * - vlo_mv, vref_mv, vhi_mv
     - 200, 350, 500
     - 190, 332.5, 475
     - 210, 367.5, 525
   * - vlo_err_mv, vhi_err_mv
     - 0, 0
     - 10, 10
     - 10, 10
   * - bias_power_uw
     - 104.4
     - 82.1
     - 135.3
   * - startup_ok
     - 1
     - 1
     - 1
   * - output spread from 0.25 to 0.45 V
     - 4.0 %
     - 10.6 %
     - 1.7 %
   * - leakage with en low (all outputs)
     - 1.2 nA
     - 60 nA
     - 0.02 nA
   * - preset of the filter from 0.50 V onto vlo, to 5 mV
     - 470 ns
     - 678 ns
     - 317 ns
   * - CPU (user and system)
     - 103 s
     - 102 s
     - 88 s

The block had a third output, iref_cml (40 µA for the tails of the previous output buffers), until the
buffers became self-biased and stopped using it. Its eight mirror devices and their resistors were removed, which
saves 28 µW at tt and left iref_pump and iref_ring within 0.01 µA of their earlier values.

The product of iref_pump and rspread, which stands for Icp·R, is 10.07, 9.66 and 10.55 µA at
tt, ss and ff. Most of that spread is the ratiometric set point. The start-up check compares
the currents after a 10 ns supply ramp, a 100 µs ramp and en rising at 1 µs with the operating
point, and passes within 2 %. The output spread at ss comes from the top of the compliance
range, where 0.45 V leaves an output 75 mV across its device.

The biasmc bench solves the nominal bias and 20 copies in one operating point. Each copy has
its own delvtrand on every transistor instance, drawn from a Gaussian of 10 mV sigma with
Tcl's generator seeded by the seed number (1 to 20). Each copy drives the loads its consumers
present (the fold's reference diode and the ring's diode). The figures are
the largest changes from the nominal bias.

.. list-table:: biasmc bench (limits: 10 %, 10 % and 10 mV; runs after the iref_cml output was removed)
   :header-rows: 1

   * - figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - worst_current_err_pct
     - 7.81
     - 7.89
     - 7.58
   * - worst_current_seed
     - 17
     - 17
     - 17
   * - worst_vref_err_pct
     - 0
     - 0
     - 0
   * - worst_window_err_mv
     - 0
     - 0
     - 0

Threshold sensitivity, from one operating point with +10 mV of delvtrand on a single instance
at a time (tt, the loads of the biasmc bench):

.. list-table::
   :header-rows: 1

   * - devices
     - change of the outputs for +10 mV on one instance, eight-instance design
     - the same with the earlier single devices
   * - Nmain
     - −0.59 %
     - −13.6 %
   * - Npump, Nring (own output only)
     - +0.60 %
     - +15.0 %
   * - Ninx, Ninset, Nload, Nloadout
     - ±0.45 to ±0.50 %
     - ±3.0 to ±3.4 %
   * - start-up and power-down devices
     - under 0.01 %
     - under 0.01 %

The sensitivity runs above and the fault run below were made while the block still had its iref_cml output.
Summed over all instances the one-sigma change of each output is 3.6 % (1.7 % from the core,
1.7 % from the output mirror and 2.7 % from the amplifier), against 21 % before. The worst of
20 seeds then lands near 2.2 sigma.

The fault fault_circuit_row (tests/faults/bias_amplifier_wide_instances.patch) writes Ninx,
Ninset, Nload and Nloadout as one 8-fin instance each. Its nominal currents read the same as the
clean bias's, so the slip shows only under mismatch. The biasmc bench on a patched copy gives 15.16 %, 15.57 % and
14.65 % at tt, ss and ff against the limit of 10 %, in 6 to 8 s of CPU a corner. In the worst
seed (8) the three outputs of that time moved together, by +15.2 %, +14.4 % and +10.5 % at tt.

.. list-table:: run times (one bench, one corner, CPU)
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - bias
     - 102 s
     - 109 s
     - 91 s
   * - biasmc
     - 13 s
     - 11 s
     - 12 s

Failures met
------------

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - One mismatch seed of the standby bench gave about half the nominal output currents
     - Single PMOS devices near weak inversion: 10 mV on Nmain or an output device moved a current by 14 to 15 %, and each amplifier device by 3.4 %, so one sigma was 21 %
     - 0.15 V source degeneration on every current-carrying PMOS, and eight instances of each core, mirror and amplifier device
   * - With en low, pbias stayed near 0.61 V and 23 µA flowed
     - Ninset conducted backwards from pbias into the idle amplifier
     - Nsetoff releases the set node to vdd, which turns Ninset off
   * - Timestep too small on enb during the 10 ns supply ramp (ff, and ss at −40 °C)
     - 10 ns maximum step while the supply passes 0.2 V
     - fast ramp in its own deck with a 100 ps maximum step
   * - Operating point failed with en low at ss and −40 °C
     - reltol = 1e-4 with every node at leakage-level current
     - default reltol in every bias deck

The bias and biasmc benches were run at the four crossings of the corners (doc/crossings.rst). Both meet
their acceptance there, the bias bench at ff with high passives after its enable step was rerun at a 20 ps step.
