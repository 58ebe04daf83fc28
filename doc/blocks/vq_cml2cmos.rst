CML-to-CMOS buffer
==================

Design
------

vq_cml2cmos turns one differential ring tap into a full-swing CMOS clock. Eight copies sit on
the ring: the four phases ck0, ck90, ck180 and ck270, the divider clock ckd, and three whole
dummies, so every ring node drives exactly two buffer inputs.

Each input is AC-coupled through a 4 fF capacitor (Ccp, Ccn) into an inverter whose output feeds
back to its input through 200 kΩ (Rfp, Rfn). With no DC path to the ring, each inverter settles
at its own switching point, so its threshold offset moves its bias and not the point at which it
switches against the ring waveform. Because the inverter swings its output from rail to rail, the
feedback holds the mean of its output at its input level, and an offset left between the two
sides becomes a small duty-cycle error, not a delay. A weak cross-coupled pair (Nxpn, Nxpp, Nxnn,
Nxnp) ties the two inverter outputs (bp, bn), so both switch together at the differential crossing
of inp and inn. A second inverter on bn and the output driver follow. An equal inverter on bp
keeps the loads of bp and bn equal.

The buffer has no bias current and no tail. Its only DC path in operation is the crowbar current
of its inverters at their switching point, about 50 µA a buffer at tt.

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
dummy4n. The only current left is that of the feedback resistors, vdd over 200 kΩ a side.

The switches also set the start of the wake. With en low each coupling capacitor holds no
charge, and when the ring starts its nodes move to their running mean (about 0.51 V at tt) while
the inverters settle at about 0.34 V. The feedback takes up that step of about 0.17 V, and the
figures settle within about 1.5 ns of the enable (settle_ns below). The quad bench measures from
1.5 ns after the enable for that reason.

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
     - 4 fF
     - four times the inverter input, so ap and an keep 0.8 of the ring swing
   * - feedback resistors
     - Rfp, Rfn
     - ideal, scaled by rspread
     - 200 kΩ
     - corner well below 2 GHz, wake settled in about 1.5 ns
   * - self-biased inverters
     - Ninvpn/pp, Ninvnn/np
     - nmos, pmos
     - 4 x 1 each
     - their switching points set the duty cycle, so they average most
   * - cross-coupled pair
     - Nxpn/pp, Nxnn/np
     - nmos, pmos
     - 1 x 1 each
     - a quarter of the inverters, so the pair ties bp and bn without holding a state
   * - second inverter and its copy on bp
     - Nmidn/p, Nsparen/p
     - nmos, pmos
     - 3 x 1 NMOS, 2 x 1 PMOS each
     - the lower switching point on bn centres the duty cycle
   * - output driver
     - Noutn, Noutp
     - nmos, pmos
     - 2 x 4 each
     - 11 fF load, edges under 10 ps

A buffer has 40 unit transistors, two capacitors and two resistors, where the previous design
with a resistor-loaded pair had 93 transistors.

Results
-------

RESULTS_PLACEHOLDER
