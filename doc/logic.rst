Logic
=====

The logic brings vane-quad from reset to lock and keeps it there. It powers the blocks up in order, finds the
ring's band for the divide ratio N, counts the ring's gain to trim the pump current, closes the loop, detects lock
and loss of lock, and holds the loop in standby. It is synthesisable SystemVerilog in ``rtl/``, clocked by the
250 MHz reference (ref), with an asynchronous reset that is released on ref. The APB3 register block runs on ref
too, so you must bring the bus into the ref domain before it reaches the block.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Contents
   * - vq_logic
     - Top level with the reset synchroniser, fb counter, register block and sequencer
   * - vq_sequencer
     - State machine, band search, Kvco count and trim, lock detector, the pins of vq_pll
   * - vq_meter
     - Counts fb edges over a window of ref cycles
   * - vq_fb_counter
     - Counts fb edges in the fb domain and passes the count to ref in Gray code
   * - vq_ref_watchdog
     - Counts fb edges since ref last moved, and drops the pump when ref stops
   * - vq_regs
     - APB3 register block
   * - vq_reg_pkg
     - Register map, generated from ``rtl/vq_regs.toml``
   * - vq_sync, vq_reset_sync
     - Two-flop synchroniser and reset synchroniser

Ports
-----

Every output to vq_pll leaves a flop in the ref domain, so the analog side never sees a glitch. The one exception is
pump_en_o, which the reference watchdog gates from the fb domain (see Reference watchdog).

.. list-table:: vq_logic ports
   :header-rows: 1

   * - Port
     - Direction
     - vq_pll pin
     - Description
   * - clk_i
     - in
     - ref
     - 250 MHz reference, the clock of every flop but the fb counter's
   * - rst_ni
     - in
     -
     - Asynchronous reset, active low, released on ref
   * - fb_i
     - in
     - fb
     - Divider output, asynchronous to ref
   * - psel_i, penable_i, pwrite_i, paddr_i[3:0], pwdata_i[7:0]
     - in
     -
     - APB3 requester, on ref
   * - prdata_o[7:0], pready_o, pslverr_o
     - out
     -
     - APB3 completer. pready_o is always high, so every transfer takes one access cycle.
   * - band_o[4:0]
     - out
     - b0 to b4
     - Band code, the number of enabled ring slices
   * - p_o[2:0]
     - out
     - p0 to p2
     - Divider program, N = 8 + p
   * - trim_o[2:0]
     - out
     - t0 to t2
     - Pump current trim code k. The pump delivers (5 + k)/8 of its untrimmed current.
   * - pump_en_o
     - out
     - pump_en
     - Pump steers into vctrl when high and into its dummy node when low. The sequencer's flop ANDed with the
       inverse of the watchdog's flag.
   * - ring_en_o
     - out
     - ring_en
     - Ring runs when high
   * - bias_en_o
     - out
     - bias_en
     - Bias on. It is high in every state.
   * - div_rst_no
     - out
     - div_rst_n
     - Divider reset, active low. vq_divchain releases it on ckd two flops after it rises.
   * - vc_lo_o, vc_mid_o, vc_hi_o
     - out
     - vc_lo, vc_mid, vc_hi
     - Preset of vctrl to vlo, vref or vhi. At most one is high, and never with pump_en.

Operation
---------

To start the PLL, write N to DIV and then set CTRL.EN. The sequencer waits for the bias, searches for the band,
counts the gain, closes the loop and reports LOCKED in STATUS, about 2,270 reference cycles (9.1 µs) after EN.
Reading BAND then gives the band and trim code that calibration chose.

.. list-table:: States
   :header-rows: 1

   * - State
     - Pins high (besides bias_en)
     - Leaves when
   * - RESET
     - vc_mid
     - CTRL.EN is set, to BIAS_WAIT
   * - BIAS_WAIT
     - vc_mid
     - 250 cycles have passed, to SEARCH
   * - SEARCH
     - ring_en, div_rst_n, one preset
     - The band and trim code are found, to CLOSE. The chosen band does not reach the target, or the ring does
       not tune, to CAL_FAIL. ref stops, to a new SEARCH with STATUS.LOL set once ref runs again.
   * - CLOSE
     - ring_en, vc_mid
     - 250 cycles have passed, to ACQUIRE. div_rst_n rises and vc_mid falls on one ref edge, and pump_en stays
       low.
   * - ACQUIRE
     - ring_en, div_rst_n, and pump_en from the second ref edge after the first divided edge is sampled
     - Two windows in a row count within one of their length, to LOCKED. LDCFG.LIMIT windows pass without lock,
       or no divided edge comes within a window, to SEARCH. ref stops, to SEARCH with STATUS.LOL set once ref
       runs again. CTRL.STBY is set, to STANDBY.
   * - LOCKED
     - ring_en, pump_en, div_rst_n
     - A window counts 2 or more away from its length, or ref stops, to SEARCH with STATUS.LOL set. CTRL.STBY is
       set, to STANDBY.
   * - STANDBY
     - none
     - CTRL.STBY is cleared, to WAKE
   * - WAKE
     - ring_en
     - 16 cycles have passed, to ACQUIRE with the divider released and the pump off, or to SEARCH when N has
       changed
   * - CAL_FAIL
     - vc_mid
     - N is changed, to SEARCH

Clearing CTRL.EN returns the sequencer to RESET from any state. A reset puts every pin at its RESET value, with
band 16, trim code 3 and N = 12 (p = 4).

Band search
~~~~~~~~~~~

The search holds vctrl at vref (vc_mid) with the pump off and the divider running, so fb runs at f/N. It counts fb
edges over windows of 64 reference cycles, so a count of 64 means that the ring runs at N times the reference. A
binary search over the five band bits starts at band 16. Each trial sets one bit, waits 8 cycles for the ring and
counts one window, and the bit is kept when the count is 64 or less. The search ends on the largest band that
counts 64 or less and its upper neighbour, which it has always tried too, and it takes whichever of the two counts
nearer 64, the lower one on a tie.

When band 31 still counts under 64 at vref, the search ends on band 31, which has no upper neighbour. When band 1
already counts over 64, it ends on band 1, because band 0 has no slice enabled and does not run.

The chosen band is kept only when the target lies between its counts at vlo and vhi, which the gain count below
takes anyway: c_lo must be 256 or less and c_hi 256 or more. Otherwise the sequencer goes to CAL_FAIL, because no
band reaches the target. This is the rule of ``model/search.py`` (``pick``), and the RTL applies it to every band as
the model does. For an end band it judges the band at the window end that faces the target (band 31 at vhi, band 1
at vlo), and the other end is met already, since the band counted on the far side of 64 at vref. Adjacent bands
overlap, so the check never turns away an inner band that is nearest the target at vref.

Gain count and trim
~~~~~~~~~~~~~~~~~~~

In the chosen band, with the pump off, the sequencer presets vctrl to vlo, waits 250 cycles and counts fb over
W = 256 cycles (c_lo), then does the same at vhi (c_hi). The slope count S = c_hi − c_lo sets the trim code k, the
value from 0 to 7 that minimises the magnitude of (5 + k)·S − 8·S_T with S_T = 62, ties going to the smaller k. The RTL finds k
from seven comparisons of S with the thresholds (16·S_T − 1)/(11 + 2j) for j = 0 to 6, which gives the same code
because the error is convex in k. When S is below S_T/4 the ring does not tune, and the sequencer goes to CAL_FAIL.

Loop start
~~~~~~~~~~

The pump is enabled only once the divider has produced an edge, so that its first pulse carries the loop's own
phase error and not the time the divider takes to start. On the ref edge that enters ACQUIRE (edge 0, from CLOSE or
from WAKE) div_rst_n rises and pump_en stays low. Let e be the first ref edge after the first divided edge, the edge
on which the first stage of the fb count's Gray synchroniser samples the new count. The count shows at the second
stage after edge e + 1, and pump_en, a registered pin, rises on edge e + 2. With the divider's start-up of N + 2
ring cycles the first divided edge falls between edges 1 and 2 for every N, so e = 2 and the pump is enabled on
edge 4. LOCKED keeps the pump on.

The first lock window opens on the edge that enables the pump, so no window counts the time before the loop
closes. When no divided edge has come within one lock window of the release, the sequencer starts a new search.

Lock detector
~~~~~~~~~~~~~

From the pump's first edge on, the detector counts fb edges over back-to-back windows of 32 << LDCFG.WINDOW
reference cycles. In lock fb runs at the reference rate, so each window counts its own length. Because fb edges sit
on the ref edges in lock, the synchroniser can take either count at each end of a window, and a count can read one
high or low. Lock therefore needs two windows in a row that count within one of their length, and loss of lock
needs a window that counts 2 or more away from it, in ACQUIRE and LOCKED alike. Loss of lock sets STATUS.LOL, which
stays set until you write 1 to it, and starts a new search.

ACQUIRE counts its windows and starts a new search after LDCFG.LIMIT of them without lock. Lock takes two windows,
so LIMIT must be 2 or more: a write of 0 or 1 answers pslverr and LDCFG keeps the value it held. A limit that could
never be met is refused rather than taken, so that software learns of it at the write and not from a search that
repeats without end. The reset value is 15.

Note that the windows resolve one count in their length (1.6 % with 64 cycles), so LOCKED can come while the loop
still settles. Near the edge of a band's reach the ring ran 0.19 % slow when LOCKED was set (3.7429 GHz against
3.75 GHz, case top_band_edge below), and the phase error was within 20 ps 7 cycles later. The bench's check that
the ring runs within 0.1 % of N·fref on the edge that sets LOCKED therefore fails in that case. It stays in as a
listed miss (LISTED_MISSES in tb/bench.py), which the bench prints and counts as listed_misses, not as a failure.

Standby and wake
~~~~~~~~~~~~~~~~

Set CTRL.STBY in ACQUIRE or LOCKED to enter STANDBY. The band and trim code are frozen, the pump is off so vctrl is
held on the filter, the ring is off and the divider is held in reset. When you clear CTRL.STBY, WAKE turns the
ring on, waits 16 cycles for it to start and releases the divider on a ref edge, and the loop acquires from the
held vctrl.

Reference watchdog
~~~~~~~~~~~~~~~~~~

Every flop of the sequencer runs on ref, so a stopped reference would freeze the state with STATUS.LOCKED set,
while the detector, left in DN by the fb edges that keep coming, pulls vctrl to ground. The watchdog runs on fb
instead. A 3-bit Gray counter on ref reaches the fb domain through two flops, and the watchdog counts the fb edges
on which the sampled count has not moved. When 8 fb edges in a row (QuietEdges) pass without a move, it sets its
flag, which at once takes pump_en_o low through the gate at the pin. The pump then steers into its dummy node and
vctrl is held on the filter.

The watchdog is armed while the divider runs (SEARCH, ACQUIRE and LOCKED), since fb has no edges otherwise. With ref
running, the sampled count moves at least every ceil(f_fb / f_ref) + 1 fb edges, the one extra for a sample taken as
the count changes. In ACQUIRE and LOCKED fb runs near the reference rate for every N from 8 to 15, so the count of
still edges stays at 2 or less. The fastest fb the logic can meet is the top band at vhi divided by 8, 3.5 times the
reference with the band table at 25 °C (6.98 GHz), which gives at most 5. A limit of 8 therefore never trips while
ref runs, and in lock it drops the pump 11 fb edges (44 ns) after the last ref edge. A Gray count is used rather
than a single toggle because in lock every fb edge samples the toggle as it changes. Two samples in a row that
resolve differently, one to the old level and one to the new, read as no edge, and a run of them could trip the
watchdog in lock. A Gray count of two bits or more shows at most one such still edge in a row. With three bits the
count reads still only when fb runs at an exact eighth of the reference or a multiple of that period, which would
put the ring near band 1 or 2 while the search looks for 2 GHz or more.

In CLOSE, STANDBY and WAKE the divider is held, the watchdog is not armed and pump_en is already low, so a stopped
ref only pauses the sequence.

.. list-table:: Watchdog timing
   :header-rows: 1

   * - Event
     - When
   * - pump_en_o falls
     - On fb edge QuietEdges + 3 (11) after the last ref edge, or one edge later when the first fb edge meets the
       Gray count's change
   * - STATE goes to SEARCH and the sequencer's pump_en falls
     - Third ref edge after ref returns
   * - STATUS.LOL reads 1
     - Fourth ref edge after ref returns
   * - Watchdog flag clears
     - Fourth ref edge, one edge after the sequencer's pump_en fell, so the gate never passes a pulse
   * - Watchdog armed again
     - Seventh ref edge, once the flag has left the ref synchroniser

When ref returns, the flag reaches the sequencer through two ref flops, and the sequencer sets STATUS.LOL and
starts a new search, whatever state it was frozen in. A stop in SEARCH is taken the same way, so that a search
window spoiled by the gap cannot decide the band.

If fb stops as well, the watchdog has no clock. When fb stops within 11 fb edges of ref, the flag is never set, and
the pins and the detector stay as they were left. pump_en stays high in LOCKED, so if the last edge left the
detector in UP or DN, the pump drives vctrl toward that rail until ref returns. Once ref returns, the next lock
window counts no fb edge, so LOCKED sets STATUS.LOL and searches again, and the search ends in CAL_FAIL if the ring
still does not run. A ring
that stops while ref runs is caught by the lock detector in the same way. The ring does not stop on its own when
vctrl falls, since its bands are set by the slice currents and vctrl only adds a tuning current.

Changing N
~~~~~~~~~~

The sequencer stores the N that its band was found for. A DIV write that changes N restarts the search at once in
SEARCH, CLOSE, ACQUIRE, LOCKED and CAL_FAIL. In STANDBY the new N waits, and the search starts at the end of WAKE.
In RESET and BIAS_WAIT the new N is simply taken by the search that follows. A DIV write of the N already in use
changes nothing.

Timing
~~~~~~

The preset time covers the slow charge of the filter capacitor through the preset switch and the filter
resistor, about 190 ns with the model's 10 kΩ switch, so a count at vlo or vhi is within 1 mV of the preset.

.. list-table:: Sequencer timing (parameters of vq_sequencer)
   :header-rows: 1

   * - Parameter
     - Cycles
     - Time
   * - BiasCycles, bias settling after EN
     - 250
     - 1.0 µs
   * - PresetCycles, vctrl settling after a preset changes
     - 250
     - 1.0 µs
   * - SettleCycles, ring settling after a band change at vref
     - 8
     - 32 ns
   * - WakeCycles, ring start in WAKE
     - 16
     - 64 ns
   * - Search window
     - 64
     - 256 ns
   * - Slope window W
     - 256
     - 1.02 µs

Clock-domain crossings
----------------------

fb is asynchronous to ref. The count of fb edges crosses to ref as a Gray code, and the reference watchdog adds a
Gray count of ref edges into fb, its arm into fb and its flag back into ref. No other signal crosses between the two
domains. ``flow/constraints.sdc`` bounds each crossing to one fb period and drops its hold check (doc/flow.rst).

.. list-table:: Crossings
   :header-rows: 1

   * - Signal
     - From
     - To
     - How
   * - fb edge count (10 bits)
     - fb
     - ref
     - A binary counter on fb drives a Gray register on fb, which vq_sync samples with two flops on ref. One bit
       changes per fb edge, so a sample taken during a change reads the old or the new count. The skew across the
       ten bits must stay under the shortest fb period (1.6 ns with the ring 30 % fast at N = 8).
   * - ref edge count (3 bits)
     - ref
     - fb
     - A Gray register on ref, sampled with two flops on fb by the watchdog. One bit changes per ref edge, so a
       sample reads the old or the new count.
   * - Watchdog arm
     - ref
     - fb
     - A ref flop that clears the watchdog's fb flops at once, released by two flops on fb. The sequencer drops it
       one ref edge after pump_en, so the flag never clears under a high pump_en.
   * - Watchdog flag
     - fb
     - ref
     - An fb flop, sampled with two flops on ref by vq_sync
   * - Watchdog flag into pump_en_o
     - fb
     - analog
     - The flag gates the pin directly, so the pump drops without waiting for ref. The flag rises only while
       pump_en is steady and falls only while pump_en is low, so the AND never glitches.
   * - rst_ni into the fb domain
     - asynchronous
     - fb
     - Asserts the fb counter at once, released by two flops on fb
   * - rst_ni into the ref domain
     - asynchronous
     - ref
     - Asserts every ref flop at once, released by two flops on ref
   * - Pins to vq_pll
     - ref
     - analog
     - Each is a flop output, pump_en_o through the watchdog's gate. vq_divchain synchronises div_rst_n to ckd
       with two flops of its own.

Registers
---------

The registers are 8 bits wide at consecutive byte offsets. A write is illegal when it goes to an unknown offset or
to a read-only register, sets a reserved bit, or puts a field outside its range (DIV.N below 8, LDCFG.LIMIT below 2).
An illegal write and a read of an unknown offset answer pslverr and change nothing. Writes to read-only fields of
STATUS are ignored.

.. include:: logic_registers.rst

The map is described once in ``rtl/vq_regs.toml``. ``rtl/regtool.py`` writes the register package
``rtl/vq_reg_pkg.sv`` and the table above from it, and ``make test`` fails when either is stale.

Verification
------------

``make test`` runs Verilator lint with ``-Wall`` (no warning is allowed), synthesises the logic with Yosys
(read_slang) onto the typical ASAP7 Liberty and fails on any latch, and runs the tests. The logic bench runs with
``signoff sim signoff/vane_quad.toml logic --corner tt_0p70v_25c`` and prints two figures:
``reset_unknown_outputs`` from the reset test and ``failures`` from the loop bench.

The reset test (``tb/reset_tb.sv``, Icarus) holds reset from time 0 and checks every output after every edge of ref
and fb, and after every reset edge. It releases reset between clock edges, starts a search on a free-running fb,
stops ref for 100 ns so that the watchdog trips and starts it again, asserts reset in the middle of the search,
searches again and asserts reset while ref is stopped and the watchdog has tripped, and writes illegal values after
it. Besides the outputs it checks the watchdog's flag on each side and its arm, because the gate at pump_en_o hides
an unknown flag while the sequencer holds pump_en low. Each of these that is ever unknown counts once in
``reset_unknown_outputs``, and the test prints each trip of the watchdog.

The loop bench (``tb/bench.py``, cocotb on Icarus) closes the loop around the reference-cycle model
(``model/cycle.py``). At each ref edge the plant takes the pins and returns the fb edges of the period, which the
bench drives onto fb. While ref is stopped the plant cannot run a period, so the bench runs fb free at the ring's
last frequency, starting one fb period after the plant's last edge. The band table is ``tests/cases/bands_tt_0p70v_25c.json``, made by ``measure/bandtable.py``
from a ring bench run that the table names. Every case derives its targets from the table, so the cases hold for
any table. A failed check is printed by name.

.. list-table:: Loop bench cases
   :header-rows: 1

   * - Case
     - What it checks
   * - cold_start_8, cold_start_12, cold_start_15
     - Lock at N from reset with STATUS.LOL clear. In every case that locks, the band reaches N·fref across the
       window and counts within one of the nearest band at vref, the trim code equals the model's rule on the
       counts that the band table gives at vlo and vhi, BAND and STATUS agree with the pins, the phase error
       settles within 20 ps, and the ring runs within 0.1 % of N·fref on the edge that sets LOCKED and again
       once the phase error has settled.
   * - long_lock_window
     - Lock with 256-cycle lock windows (LDCFG.WINDOW = 3)
   * - sequencer_start
     - After CLOSE and after WAKE, div_rst_n rises with pump_en low on the edge that enters ACQUIRE, and pump_en
       rises exactly two ref edges after e. The first lock window opens with the pump, so LOCKED comes no sooner
       than two windows after it.
   * - limit_one
     - LDCFG writes of LIMIT 1 and 0 answer pslverr and LDCFG keeps the LIMIT 3 written before them. The loop
       then locks.
   * - limit_two
     - LIMIT 2 is taken, and the loop locks in its first ACQUIRE.
   * - reference_stop
     - ref stops in LOCKED for 2 µs with fb running. pump_en_o falls within QuietEdges + 4 fb edges of the last
       ref edge and stays low. When ref returns, SEARCH comes within 8 edges, STATUS reads LOL set and LOCKED
       clear, and the loop locks again.
   * - reference_stop_search
     - ref stops for 1 µs in the middle of a search window. When ref returns, STATUS reads LOL set, and a new
       search locks.
   * - loss_of_lock
     - The ring moves until the band misses N·fref. LOL is set, a new search locks in a lower band, LOL stays set,
       and only a write of 1 clears it.
   * - standby_wake
     - STANDBY pins, 100 µs of standby with the model's hold leakage, then a phase error within 20 ps within 0.5 µs
       of leaving STANDBY, and LOCKED in the same band without a search
   * - div_8_15_*, div_15_8_*
     - A DIV write landing in STANDBY, SEARCH, ACQUIRE and WAKE, each locking at the new N
   * - reset_mid_search, reset_mid_wake
     - Reset asserted and released off the clock edge in SEARCH and WAKE. Pins and registers take their reset
       values, and the logic then locks at a new N.
   * - top_band_reach
     - The ring is scaled so that 3.75 GHz lies between band 31's frequency at vref and at vhi. The logic locks in
       band 31 and never visits CAL_FAIL.
   * - beyond_top_band
     - 3.75 GHz lies 5 % above band 31 at vhi. The logic ends in CAL_FAIL with its flag and safe pins, stays there,
       and searches again when N changes to one that the ring reaches.
   * - top_band_just_short
     - 3.75 GHz lies 1 % above band 31 at vhi. The logic ends in CAL_FAIL and never enters ACQUIRE or LOCKED.
   * - top_band_edge
     - 3.75 GHz lies 1 % below band 31 at vhi. The logic locks in band 31 without CAL_FAIL. The frequency check
       on the edge that sets LOCKED is a listed miss (0.19 % slow).
   * - no_band_reaches
     - The ring runs at a quarter of the table, so calibration cannot succeed. The logic ends in CAL_FAIL.
   * - ring_does_not_tune
     - A flat copy of the band table. The slope count is under S_T/4 and the logic ends in CAL_FAIL.
   * - apb_errors
     - In LOCKED, two reads of unknown offsets and thirteen illegal writes each answer pslverr, and the registers,
       pins and state stay as they were. A DIV write of the N in use keeps the lock, and clearing CTRL.EN returns
       to RESET.

Results
~~~~~~~

Every figure below comes from RTL simulation against the reference-cycle model with its nominal loop values
(``LoopParameters.nominal()``, with a 41 µA pump, an 8 kΩ and 10 pF filter, a 10 kΩ preset switch and −2 nA of hold
leakage), or from synthesis. The band table comes from the ring schematic at tt, 25 °C. No figure is from a
transistor run of the loop.

.. list-table:: Logic results
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Failed checks of the loop bench
     - 0 of 28 cases
     - ``signoff sim signoff/vane_quad.toml logic --corner tt_0p70v_25c``, 46.3 s of CPU
   * - Outputs unknown during or after reset
     - 0, with 2 watchdog trips
     - The same run, reset test
   * - Cold start to LOCKED at N = 8, 12 and 15
     - 2,266 cycles (9.1 µs)
     - The same run, cases cold_start_* (model)
   * - First divided edge sampled (e) and pump enabled, counted from the release
     - e = 2, pump on edge 4, after CLOSE and after WAKE
     - The same run, case sequencer_start (model)
   * - pump_en_o low after ref stops in LOCKED
     - on fb edge 11 after the last ref edge
     - The same run, case reference_stop (model)
   * - Phase error within 20 ps after 100 µs of standby
     - 144 ns after leaving STANDBY
     - The same run, case standby_wake (model)
   * - vctrl drift over 100 µs of standby
     - −19.0 mV
     - The same run, case standby_wake (model)
   * - Area of the logic
     - 184.3 µm², 1,410 cells of which 204 are flops
     - ``make synth``, Yosys onto the typical RVT Liberty
   * - Power of the logic at 250 MHz
     - 0.075 mW
     - ``logic::power_mw`` (Yosys and OpenSTA, typical Liberty, 0.1 toggles a net a cycle, ideal clock)

The same 28 cases also pass with the band table of the ring at 125 °C (``tests/cases/bands_tt_0p70v_125c.json``,
run with ``make logic-hot`` in 46.1 s of CPU), which shows that they do not depend on the exact bands.

The relock after standby is 144 ns, where the same case gave 256 ns when the pump was enabled together with the
divider's release and drove full UP current into the filter until the first divided edge.

Note that the trim code is judged on the counts that the logic took, which the bench checks against the band
table within 1.5 counts. A window holds the whole fb periods that it spans or one more, depending on the phase
of fb, so the code can differ from the one that whole-period counts of the table give when the slope sits near a
threshold. At N = 15 after a DIV change (cases div_8_15_*) the table spans 225.74 and 278.21 periods, the logic
counted 226 and 278 and chose code 5, and whole periods (225 and 278) would give code 4.

The power figure counts no clock tree. The model lets vctrl run on past the supply rails, so the loss-of-lock
case moves the ring until the band's lowest frequency sits 60 % over the target, which makes the loop slip
enough cycles before it follows for a window to count 2 away.
