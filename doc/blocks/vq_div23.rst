2/3 divider cell and divider chain
==================================

Design
------

vq_divchain divides ckd by N = 8 + p0 + 2 p1 + 4 p2 (8 to 15) with three
vq_div23 cells in Vaucher's modular chain. The first cell is clocked by ckd and
each later cell by the fout of the cell before it. The last cell has modin tied
high, and each cell's modout is the modin of the cell before it. A cell divides
by 2, or by 3 once per output cycle of the chain when its modin is high and its
p is high.

A cell contains four static CMOS latches, written as a clocked gate, an output
inverter and a clocked keeper. Two latches are open while fin is low and two
while fin is high, so each cell needs only fin and one local clock_bar.

=======  ==========  =======================  =======
latch    open while  input                    output
=======  ==========  =======================  =======
count    fin low     NOR of fout and swallow  count
state    fin high    count                    fout
modulus  fin low     modin AND fout           modout
swallow  fin high    modout AND p             swallow
=======  ==========  =======================  =======

The count and state latches form the divide-by-2 loop. A high swallow holds
count low for one more fin period, which stretches the low phase of fout. The
modulus latch passes modin on only while fout is high, so modout is high for
exactly one fin period of each chain cycle, and the previous cell sees its modin
high for exactly one of its own output cycles.

Note that the logic of the cell is taken from the storage nodes where that saves
an inverter: the count gate reads state_bar and swallow_bar directly.

Reset and release
-----------------

While rst_n is low every cell holds count = 1, fout = 1, modout = 0 and
swallow = 0. Each latch is forced at its storage node, not at its output, so a
release in either clock phase finds every storage node already at its reset
value. The count latch is the only one whose input disagrees with this state
while fin runs, so its clocked pull-up is also cut by the reset. With fout high
in reset, the clocks of the second and third cells sit high, and the state and
swallow latches of every cell are open on a state that agrees with their inputs.
The release therefore moves no node, and the first change comes on the next ckd
falling edge.

The rst_n pin of vq_divchain is a request from the logic. It clears two
flip-flops clocked on the rising edge of ckd at once, so reset reaches the cells
even when ckd is stopped (the ring is gated in standby). Its release passes
through both flip-flops, and their output rst_sync drives the rst_n pin of every
cell. The release edge is the ckd rising edge that clocks rst_sync high, which is
the second or third ckd rising edge after the request rises.

fb is the fout of the last cell, buffered by two inverters. This reset state
makes the release edge act exactly like a ckd edge that launched an fb edge, for
every N. Taking fb from the modout of the first cell would give a cleaner edge,
but the reset state of the swallow latches would then have to follow p. The fb
rising edge is a ripple through the state latches of the three cells, and its
delay is constant because every fb rising edge takes the same path.

fb stays high while the chain is in reset. The benches hold two rules:

* The first fb rising edge after a release falls within the ckd period that
  starts N periods after the release edge.
* Every later fb period is N ckd periods.

rst_sync should reach the cells while ckd is still high after the release edge.
If it arrives later, the count latch of the first cell starts as soon as it is
released, and the count is still right as long as rst_sync comes before the
next rising edge of ckd.

Ports
-----

vq_div23:

========  =========  =========================================================
port      direction  function
========  =========  =========================================================
vdd, vss  supply     0.7 V and ground
fin       input      CMOS clock, up to 3.75 GHz, 4.875 GHz with 30 % margin
modin     input      modulus request from the next cell, tied high in the last
p         input      static swallow enable
rst_n     input      low holds the reset state
fout      output     fin divided by 2 or 3, clocks the next cell
modout    output     modulus request to the previous cell
========  =========  =========================================================

vq_divchain:

==========  =========  ===================================================================
port        direction  function
==========  =========  ===================================================================
vdd, vss    supply     0.7 V and ground
ckd         input      CMOS clock from the ckd buffer (vq_cml2cmos)
p0, p1, p2  input      static ratio code, N = 8 + p0 + 2 p1 + 4 p2
rst_n       input      reset request, asynchronous to ckd
fb          output     one rising edge every N ckd periods, drives the detector's fb input
==========  =========  ===================================================================

Devices
-------

Every device is lvt at l = 20 nm. The cell has 55 devices and the chain 213.

============================  =========  =================================================================
devices                       fins       reason
============================  =========  =================================================================
clock_bar inverter            2          drives eight clock gates of 1 or 2 fins
reset inverter                1          reset is static while the cell counts
count gate                    2          three devices in series on each edge of count_bar
state gate                    2          two in series, sets the fin-to-fout delay
fout inverter                 3          clocks the next cell, about 16 fins of gate
modulus and swallow gates     1          modin has one and a half periods to settle, swallow one period
reset devices in the latches  1          only have to beat a 1-fin keeper
keepers                       1          stacked and weak, so the clocked gate wins at once
synchroniser                  1          a whole ckd period to settle
rst_sync inverter             2          reaches three cells within half a ckd period
fb buffer                     1, then 3  light load on the last fout, then a 4-fin detector input and wire
============================  =========  =================================================================

Testbenches
-----------

Both benches drive ckd from an ideal source with 15 ps edges through two
inverters (a pulse in divreset, a PWL wave in divspeed). The second one copies
the output stage of vq_cml2cmos (12 fins NMOS, 16 fins PMOS), which drives ckd
in the product. fb drives a 2-fin inverter, the size of the detector's fb input,
and every bench net carries {cwire}. The transient starts from power-up (uic)
with the request low, because the operating point of the latches fails gmin
stepping and needs source stepping, which costs more than the power-up
transient.

divreset runs N = 12, 8 and 15 at 3 GHz. In each run the request is released at
16 phases spread over one ckd period, one after another, and pulled low again
after the second fb edge. It prints release_wrong (the cases whose first fb edge
or next period is wrong), release_cases and release_fb_delay_ps (the latest fb
edge after its launching ckd edge).

divspeed walks every N from 8 to 15 with ckd at N x 250 MHz, then N = 14 and
15 at 1.3 x N x 250 MHz, in one transient. Each clock period is rounded down to
a whole picosecond (333 ps for 3 GHz), so no case runs slower than its nominal
frequency. After the release the first case counts three fb periods. Each later
case takes over the clock period and the ratio pins on the ckd edge that
launches the last counted fb edge of the case before, and counts the three fb
periods that follow that edge. The cells sample p only after an fb edge, so
every counted period belongs to one ratio and one clock period. The bench
prints wrong_counts (cases with any wrong count), div_runs (cases walked) and
chain_power_uw (the chain's own supply over the three counted periods of N = 12
at 3 GHz). A first cell that misses the swallow at the top frequency shows up
here as a count of 14 at N = 15.

The walk runs at a 4 ps maximum step, which is 50 steps in the shortest period
(205 ps). If it stops with "timestep too small", it is run again at 3 ps.

You can run either one at one corner::

    signoff sim signoff/vane_quad.toml divspeed --corner ss_0p665v_125c

Results
-------

All figures are schematic, from ngspice, with the command above and the bench
and corner named.

========  ==============  ===================  ====================  ========
bench     corner          figure               value                 run time
========  ==============  ===================  ====================  ========
divreset  tt_0p70v_25c    release_wrong        0 of 48 cases         1094 s
divreset  tt_0p70v_25c    release_fb_delay_ps  56.0
divreset  ss_0p665v_125c  release_wrong        0 of 48 cases         985 s
divreset  ss_0p665v_125c  release_fb_delay_ps  73.0
divspeed  tt_0p70v_25c    wrong_counts         0 of 10 cases         257 s
divspeed  tt_0p70v_25c    chain_power_uw       8.5
divspeed  ss_0p665v_125c  wrong_counts         0 of 10 cases         252 s
divspeed  ss_0p665v_125c  chain_power_uw       7.8
divspeed  ff_0p735v_m40c  wrong_counts         0 of 10 cases         178 s
divspeed  ff_0p735v_m40c  chain_power_uw       10.1
========  ==============  ===================  ====================  ========

The divspeed rows come from one ``signoff sim signoff/vane_quad.toml divspeed -j
2`` command, and its run time is the walk's own ngspice run, as ``python3 -m
measure.runtime`` reads it. tt and ss ran side by side on a loaded machine, and
the command took 620 s of user CPU for the three corners. No walk needed the
rerun at 3 ps, and every counted fb period came within 0.3 ps of N clock
periods.

In divreset, at every phase and ratio the first fb edge came N periods plus 56
ps (tt) or at most 73 ps (ss) after the release edge. The release edge was the
second ckd rising edge after the request, except in the cases at ss where the
request rose with a ckd edge and the third edge released the chain, which
counted right as well.

The chain power is the average current of its own supply, so it leaves out the
charge that the ckd driver puts into the chain's clock input.

Maximum frequency
-----------------

Every corner passes divspeed, so the chain counts right up to 4.875 GHz at tt,
ss and ff. Beyond that, the divspeed circuit was run at N = 15 with the same
drive and three counted fb periods, at a few frequencies only.

==============  ==========================  ==============================
corner          counts 15 at                counts 14 at
==============  ==========================  ==============================
ss_0p665v_125c  7, 9, 12 and 14 GHz         16 and 18 GHz, none at 22
tt_0p70v_25c    16 and 18 GHz               not reached
ff_0p735v_m40c  4.875 GHz (divspeed)        not run
==============  ==========================  ==============================

At ss the first cell fails between 14 and 16 GHz, and it fails by missing the
swallow (N = 15 divides by 14), which is the case that divspeed guards. Above
about 10 GHz the 15 ps edges of the drive are a large part of the period, so
these frequencies describe the chain with this drive, not the cell alone.

Failures and fixes
------------------

The operating point of the chain failed dynamic and true gmin stepping and
converged only by source stepping, which took longer than a short transient.
The benches now start from power-up (uic) with the request low, so the reset
sets every latch before the release.

The transient stopped with "Timestep too small" at the clock drive's first
inverter when the maximum step was 5 ps or more, with trapezoidal and with Gear
integration. The benches hold the step at 3 ps or less, except the divspeed
walk. In the walk a 6 ps step ran through at ss_0p665v_125c, stopped at 8.1 ns
at tt_0p70v_25c and at 2.5 ns at ff_0p735v_m40c, and 5 ps and 4.5 ps stopped at
ff_0p735v_m40c, all on clock_pre. At 5 and 6 ps, damped trapezoidal integration
(xmu 0.1 to 0.45), Gear integration and a first inverter of twice the fins
stopped there as well. The walk therefore runs at 4 ps, and at 3 ps if it stops.

The first walk had its PWL corners at fractions of a picosecond (60348.3 ps at
3 GHz) and stopped at one of them with "Timestep too small" on the request
source. Every corner now falls on a whole picosecond, because each period is
rounded down to one.

Taking fb from the modout of the first cell needs a reset state in which the
swallow latches of the second and third cells hold p, because no fixed reset
state gives a first fb edge N periods after the release for every N. fb is
taken from the fout of the last cell instead, whose fixed reset state does this.

Limits and caveats
------------------

At tt, edge times moved by under 2 ps between maximum steps of 1 ps and 6 ps,
which is far below the half period at 4.875 GHz. The benches are meant for counts
and not for delays.

divspeed was also run with doubled wire loads (``--at cwire=0.3e-15``) at
tt_0p70v_25c and ff_0p735v_m40c. Both walks ran through at 4 ps with no wrong
count, and the chain drew 11.7 µW and 13.6 µW at 3 GHz.

These were not run: divreset at ff, divreset with doubled wire loads, divspeed
with doubled wire loads at ss, divreset at the crossings of the corners,
mismatch, and any estimate of the divider's noise.

divspeed was run at the four crossings of the corners (doc/crossings.rst) with no wrong count.
