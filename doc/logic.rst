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
   * - vq_regs
     - APB3 register block
   * - vq_reg_pkg
     - Register map, generated from ``rtl/vq_regs.toml``
   * - vq_sync, vq_reset_sync
     - Two-flop synchroniser and reset synchroniser

Ports
-----

Every output to vq_pll leaves a flop in the ref domain, so the analog side never sees a glitch.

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
     - Pump steers into vctrl when high and into its dummy node when low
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
counts the gain, closes the loop and reports LOCKED in STATUS, about 2,400 reference cycles (10 µs) after EN.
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
     - The band and trim code are found, to CLOSE. No band reaches the target, or the ring does not tune, to
       CAL_FAIL.
   * - CLOSE
     - ring_en, vc_mid
     - 250 cycles have passed, to ACQUIRE. pump_en and div_rst_n rise and vc_mid falls on one ref edge.
   * - ACQUIRE
     - ring_en, pump_en, div_rst_n
     - Two windows in a row count exactly their length, to LOCKED. LDCFG.LIMIT windows pass without lock, to
       SEARCH. CTRL.STBY is set, to STANDBY.
   * - LOCKED
     - ring_en, pump_en, div_rst_n
     - A window counts 2 or more away from its length, to SEARCH with STATUS.LOL set. CTRL.STBY is set, to
       STANDBY.
   * - STANDBY
     - none
     - CTRL.STBY is cleared, to WAKE
   * - WAKE
     - ring_en
     - 16 cycles have passed, to ACQUIRE with the divider released, or to SEARCH when N has changed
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

The two end codes are judged at the end of the control window that faces the target. When band 31 still counts under
64 at vref, the search counts band 31 again with vctrl at vhi and keeps it when that count reaches 64. When band 1
already counts over 64, it counts band 1 at vlo and keeps it when that count is 64 or less. Otherwise the sequencer
goes to CAL_FAIL, because no band reaches the target.

Gain count and trim
~~~~~~~~~~~~~~~~~~~

In the chosen band, with the pump off, the sequencer presets vctrl to vlo, waits 250 cycles and counts fb over
W = 256 cycles (c_lo), then does the same at vhi (c_hi). The slope count S = c_hi − c_lo sets the trim code k, the
value from 0 to 7 that minimises |(5 + k)·S − 8·S_T| with S_T = 51, ties going to the smaller k. The RTL finds k
from seven comparisons of S with the thresholds (16·S_T − 1)/(11 + 2j) for j = 0 to 6, which gives the same code
because the error is convex in k. When S is below S_T/4 the ring does not tune, and the sequencer goes to CAL_FAIL.

Lock detector
~~~~~~~~~~~~~

From ACQUIRE on, the detector counts fb edges over back-to-back windows of 32 << LDCFG.WINDOW reference cycles. In
lock fb runs at the reference rate, so each window counts its own length. Because fb edges sit on the ref edges in
lock, a count can read one high or low. Lock needs two windows in a row that count exactly their length, and loss
of lock needs a window that counts 2 or more away from it. Loss of lock sets STATUS.LOL, which stays set until you
write 1 to it, and starts a new search.

Standby and wake
~~~~~~~~~~~~~~~~

Set CTRL.STBY in ACQUIRE or LOCKED to enter STANDBY. The band and trim code are frozen, the pump is off so vctrl is
held on the filter, the ring is off and the divider is held in reset. When you clear CTRL.STBY, WAKE turns the
ring on, waits 16 cycles for it to start and releases the divider on a ref edge, and the loop acquires from the
held vctrl.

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

fb is asynchronous to ref. Only the count of fb edges crosses, as a Gray code, and no other signal crosses between
the two domains.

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
     - Each is a flop output. vq_divchain synchronises div_rst_n to ckd with two flops of its own.

Registers
---------

The registers are 8 bits wide at consecutive byte offsets. A write is illegal when it goes to an unknown offset or
to a read-only register, sets a reserved bit, or puts a field outside its range (DIV.N below 8, LDCFG.LIMIT of 0).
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
asserts reset again in the middle of the search and writes illegal values after it. An output that is ever unknown
counts once.

The loop bench (``tb/bench.py``, cocotb on Icarus) closes the loop around the reference-cycle model
(``model/cycle.py``). At each ref edge the plant takes the pins and returns the fb edges of the period, which the
bench drives onto fb. The band table is ``tests/cases/bands_tt_0p70v_25c.json``, made by ``measure/bandtable.py``
from a ring bench run that the table names. Every case derives its targets from the table, so the cases hold for
any table. A failed check is printed by name.

.. list-table:: Loop bench cases
   :header-rows: 1

   * - Case
     - What it checks
   * - cold_start_8, cold_start_12, cold_start_15
     - Lock at N from reset. In every case that locks, the band reaches N·fref across the window and counts
       within one of the nearest band at vref, the trim code equals the model's rule on the counts that the
       band table gives at vlo and vhi, BAND and STATUS agree with the pins, and the phase error settles within
       20 ps.
   * - long_lock_window
     - Lock with 256-cycle lock windows (LDCFG.WINDOW = 3)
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
   * - no_band_reaches
     - The ring runs at a quarter of the table, so calibration cannot succeed. The logic ends in CAL_FAIL.
   * - ring_does_not_tune
     - A flat copy of the band table. The slope count is under S_T/4 and the logic ends in CAL_FAIL.
   * - apb_errors
     - In LOCKED, two reads of unknown offsets and twelve illegal writes each answer pslverr, and the registers,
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
     - 0 of 21 cases
     - ``signoff sim signoff/vane_quad.toml logic --corner tt_0p70v_25c``, 33 to 47 s of CPU over five runs
   * - Outputs unknown during or after reset
     - 0
     - The same run, reset test
   * - Phase error within 20 ps after 100 µs of standby
     - 256 ns after leaving STANDBY
     - The same run, case standby_wake (model)
   * - vctrl drift over 100 µs of standby
     - −19.0 mV
     - The same run, case standby_wake (model)
   * - Area of the logic
     - 167.3 µm², 1,287 cells of which 179 are flops
     - ``make synth``, Yosys onto the typical RVT Liberty
   * - Power of the logic at 250 MHz
     - 0.067 mW
     - ``logic::power_mw`` (Yosys and OpenSTA, typical Liberty, 0.1 toggles a net a cycle, ideal clock)

The same cases also pass with the band table of the ring at 125 °C (``tests/cases/bands_tt_0p70v_125c.json``,
run with ``make logic-hot`` in 36 s of CPU), which shows that they do not depend on the exact bands.

Note that the trim code is judged on the counts that the logic took, which the bench checks against the band
table within 1.5 counts. A window holds the whole fb periods that it spans or one more, depending on the phase
of fb, so the code can differ from the one that whole-period counts of the table give when the slope sits near a
threshold. At N = 12 the table spans 228.44 and 290.99 periods, the logic counted 228 and 291 and chose code 1,
and whole periods (228 and 290) would give code 2.

The power figure counts no clock tree. The model lets vctrl run on past the supply rails, so the loss-of-lock
case moves the ring until the band's lowest frequency sits 60 % over the target, which makes the loop slip
enough cycles before it follows for a window to count 2 away.
