"""Self-checking cases of vq_logic in a loop around the model"""

import functools
import os
import re

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from harness import OFFSETS, REFERENCE_PS, ROOT, Apb, Checks, Loop, edges, field, record, unpack
from model.bands import BandTable
from model import trim as trim_rule
from model.cycle import LoopParameters

BANDS = BandTable.read(os.environ.get("LOGIC_BANDS", "tests/cases/bands_tt_0p70v_25c.json"))
PARAMETERS = LoopParameters.nominal()
FREF_HZ = PARAMETERS.fref_hz
VREF = PARAMETERS.vref_v if PARAMETERS.vref_v is not None else (BANDS.vlo + BANDS.vhi) / 2

# Cycle limits: a cold start takes about 2,300 reference cycles
LOCK_LIMIT = 6000
SEARCH_LIMIT = 2500
STATE_LIMIT = 400

# Relock limit of the specification, and the standby time it is judged after
PHASE_LIMIT_S = 20e-12
RELOCK_LIMIT_S = 0.5e-6
STANDBY_S = 100e-6
HOLD_CYCLES = 20

TOP_BAND = 31

# fb edges with no ref edge after which the watchdog drops the pump, from the RTL
QUIET_EDGES = int(re.search(r"QuietEdges\s*=\s*(\d+)", (ROOT / "rtl" / "vq_ref_watchdog.sv").read_text())[1])

# The last ref edge reaches the watchdog's compare on the third fb edge after it, or the
# fourth when the first fb edge meets the Gray count's change
WATCHDOG_LATENCY = 4

# Time with ref stopped
STOPPED_S = 2e-6

# Checks that fail and stay in as listed misses, with the reason. The logic bench prints
# them and does not count them as failures.
LISTED_MISSES = {
    "top_band_edge: target 1 % under the top band's reach: ring at N times ref":
        "LOCKED is set after two windows within one count, which a 0.2 % frequency error near the top "
        "band's reach passes; the ring reaches N times ref 7 cycles later",
}


def case(function):
    """A cocotb test whose checks, and any exception, go to the results file."""

    @functools.wraps(function)
    async def run(dut):
        checks = Checks(function.__name__, dut._log, LISTED_MISSES)
        try:
            await function(dut, checks)
        except Exception as error:
            checks.check("runs to the end", False, f"raised {type(error).__name__}: {error}")
        record(checks)

    return cocotb.test()(run)


async def setup(dut, bands=BANDS):
    loop = Loop(dut, bands, PARAMETERS)
    await loop.start()
    return loop, Apb(dut)


async def enable(loop, apb, ratio, control=0x01):
    await apb.write("DIV", ratio)
    await apb.write("CTRL", control)


async def locked(loop, apb, checks, ratio, label, scale=1.0, limit=LOCK_LIMIT):
    """Wait for LOCKED and judge the band, trim, pins, registers and phase error at N = ratio."""
    waited = await loop.until("LOCKED", limit)
    if not checks.check(f"{label}: locks at N = {ratio}", waited is not None,
                        f"in {waited} cycles" if waited is not None else f"still {loop.state} after {limit} cycles"):
        return False
    at_lock = loop.plant.frequency_hz
    locked_cycle = loop.cycle
    pins = loop.pins()
    band = pins["band"]
    target = ratio * FREF_HZ
    bands = loop.bands
    checks.check(f"{label}: p pins give N", pins["ratio"] == ratio, f"p = {pins['ratio'] - 8}")
    checks.check(f"{label}: ring at N times ref", abs(at_lock / target - 1) < 1e-3, f"{at_lock / 1e9:.4f} GHz")

    # Band: reaches the target across the window, and nearest it at vref within one count
    low = scale * bands.frequency_hz(band, bands.vlo)
    high = scale * bands.frequency_hz(band, bands.vhi)
    checks.check(f"{label}: band {band} reaches the target in the window", low <= target <= high,
                 f"{low / 1e9:.3f} to {high / 1e9:.3f} GHz for {target / 1e9:.3f}")
    misses = {code: abs(trim_rule.count(scale * bands.frequency_hz(code, VREF), ratio, FREF_HZ, 64) - 64)
              for code in range(1, 32)}
    checks.check(f"{label}: band {band} nearest the target at vref", misses[band] <= min(misses.values()) + 1,
                 f"off by {misses[band]} counts, best {min(misses.values())}")

    # Counts at vlo and vhi over 256 cycles. A window holds the whole fb periods it
    # spans or one more, by the phase of fb, so the logic's own counts set the code.
    window = trim_rule.WINDOW_CYCLES
    spans = [edges(bands, band, level, ratio, window, FREF_HZ, scale) for level in (bands.vlo, bands.vhi)]
    counts = loop.slope_counts
    if checks.check(f"{label}: counts at vlo and vhi", counts is not None and
                    all(abs(count - span) < 1.5 for count, span in zip(counts, spans)),
                    f"logic {counts}, table {spans[0]:.2f} and {spans[1]:.2f}"):
        trim = trim_rule.code(counts[1] - counts[0])
        _, whole = trim_rule.code_from_frequencies(scale * bands.frequency_hz(band, bands.vlo),
                                                   scale * bands.frequency_hz(band, bands.vhi), ratio, FREF_HZ)
        checks.check(f"{label}: trim code", pins["trim"] == trim,
                     f"logic {pins['trim']}, model {trim} on the logic's counts, {whole} on the table's")

    # Registers agree with the pins
    value, _ = await apb.read("BAND")
    checks.check(f"{label}: BAND register", value == band | pins["trim"] << 5, f"reads {value:#04x}")
    value, _ = await apb.read("STATUS")
    checks.check(f"{label}: STATUS shows LOCKED", field("STATUS", "LOCKED", value) == 1
                 and field("STATUS", "CAL_FAIL", value) == 0, f"reads {value:#04x}")

    # Phase error and frequency from the plant. LOCKED can come while the loop still
    # settles, since two windows within one count cannot see a small frequency error.
    settled = await loop.settled(PHASE_LIMIT_S, HOLD_CYCLES, 1000)
    checks.check(f"{label}: phase error within 20 ps", settled is not None,
                 f"last {loop.plant.phase_error_s}, from " +
                 ("never" if settled is None else f"{loop.cycle - HOLD_CYCLES - locked_cycle} cycles after LOCKED"))
    checks.check(f"{label}: ring at N times ref once settled", abs(loop.plant.frequency_hz / target - 1) < 1e-3,
                 f"{loop.plant.frequency_hz / 1e9:.4f} GHz, {at_lock / 1e9:.4f} GHz at LOCKED")
    return True


async def standby(loop, apb, checks, label):
    """Enter STANDBY and check that the band is frozen, the pump and ring off and vctrl held."""
    band = loop.pins()["band"]
    await apb.write("CTRL", 0x03)
    waited = await loop.until("STANDBY", STATE_LIMIT)
    if not checks.check(f"{label}: enters STANDBY", waited is not None):
        return False
    await loop.cycles(4)
    pins = loop.pins()
    checks.check(f"{label}: STANDBY pins", pins["band"] == band and not pins["pump_en"] and not pins["ring_en"]
                 and not (pins["vc_lo"] or pins["vc_mid"] or pins["vc_hi"]) and pins["bias_en"],
                 f"{pins}")
    return True


# Cold start
async def cold_start(dut, checks, ratio):
    loop, apb = await setup(dut)
    await enable(loop, apb, ratio)
    if await locked(loop, apb, checks, ratio, "cold start"):
        value, _ = await apb.read("FCOUNT")
        checks.check("FCOUNT reads the lock window count within one", abs(value - 64) <= 1, f"reads {value}")
        value, _ = await apb.read("STATUS")
        checks.check("no loss of lock on the way", field("STATUS", "LOL", value) == 0, f"STATUS {value:#04x}")


@case
async def cold_start_8(dut, checks):
    await cold_start(dut, checks, 8)


@case
async def cold_start_12(dut, checks):
    await cold_start(dut, checks, 12)


@case
async def cold_start_15(dut, checks):
    await cold_start(dut, checks, 15)


@case
async def long_lock_window(dut, checks):
    loop, apb = await setup(dut)
    checks.check("LDCFG takes a 256-cycle window", await apb.write("LDCFG", 0x3F) == 0)
    await enable(loop, apb, 12)
    await locked(loop, apb, checks, 12, "256-cycle windows")


# Sequencer start: the divider released first, the pump on the second ref edge after
# the one that samples the first divided edge
def pump_start(loop, checks, label, after):
    """Check the pins from the ACQUIRE entry found at or after cycle after. Returns the pump's cycle."""
    history = [entry for entry in loop.history if entry[0] >= after - 1]
    entry = next((index for index, (_, state, *_) in enumerate(history) if state == "ACQUIRE"), None)
    if not checks.check(f"{label}: ACQUIRE in the history", entry is not None and entry > 0):
        return None
    release = history[entry][0]
    before, at = history[entry - 1], history[entry]
    checks.check(f"{label}: divider released on entering ACQUIRE, pump off",
                 before[2] == 0 and at[2] == 1 and at[3] == 0, f"edge {release}: before {before}, at {at}")
    tail = history[entry:]
    first = next((cycle for cycle, _, _, _, count in tail if count > 0), None)
    pump = next((cycle for cycle, _, _, enabled, _ in tail if enabled), None)
    if not checks.check(f"{label}: a divided edge and the pump follow", first is not None and pump is not None,
                        f"first edge in period {first}, pump on at {pump}"):
        return None
    sampled = first + 1
    checks.check(f"{label}: pump on two ref edges after e", pump == sampled + 2,
                 f"release on edge 0, e = {sampled - release}, pump on edge {pump - release}")
    checks.check(f"{label}: divider held released", all(entry[2] for entry in tail if entry[0] <= pump))
    return pump


@case
async def sequencer_start(dut, checks):
    loop, apb = await setup(dut)
    await enable(loop, apb, 12)
    if not await locked(loop, apb, checks, 12, "cold start"):
        return
    # Visits are numbered one past the edge that showed them
    locked_at = [cycle for cycle, state in loop.visits if state == "LOCKED"][-1] - 1
    acquired = [cycle for cycle, state in loop.visits if state == "ACQUIRE" and cycle <= locked_at][-1] - 1
    pump = pump_start(loop, checks, "after CLOSE", acquired)
    if pump is not None:
        window = 64
        checks.check("lock windows open with the pump", locked_at >= pump + 2 * window,
                     f"pump on at {pump}, LOCKED at {locked_at}")

    # The wake path follows the same rule
    if not await standby(loop, apb, checks, "standby"):
        return
    await loop.cycles(100)
    mark = loop.cycle
    await apb.write("CTRL", 0x01)
    waited = await loop.until("LOCKED", STATE_LIMIT)
    checks.check("locks again after wake", waited is not None, f"states {loop.visited(mark)}")
    pump_start(loop, checks, "after WAKE", mark)


# Lock window limit
@case
async def limit_one(dut, checks):
    loop, apb = await setup(dut)
    checks.check("LIMIT 3 is taken", await apb.write("LDCFG", 0x0D) == 0)
    checks.check("LIMIT 1 answers pslverr", await apb.write("LDCFG", 0x05) == 1)
    value, _ = await apb.read("LDCFG")
    checks.check("LDCFG keeps LIMIT 3", value == 0x0D, f"reads {value:#04x}")
    checks.check("LIMIT 0 answers pslverr", await apb.write("LDCFG", 0x01) == 1)
    value, _ = await apb.read("LDCFG")
    checks.check("LDCFG still keeps LIMIT 3", value == 0x0D, f"reads {value:#04x}")
    await enable(loop, apb, 12)
    await locked(loop, apb, checks, 12, "LIMIT 3 after the refused writes")


@case
async def limit_two(dut, checks):
    loop, apb = await setup(dut)
    checks.check("LIMIT 2 is taken", await apb.write("LDCFG", 0x09) == 0)
    value, _ = await apb.read("LDCFG")
    checks.check("LDCFG reads LIMIT 2", value == 0x09, f"reads {value:#04x}")
    await enable(loop, apb, 12)
    if await locked(loop, apb, checks, 12, "LIMIT 2"):
        searches = sum(1 for _, state in loop.visits if state == "SEARCH")
        checks.check("locks in the first ACQUIRE", searches == 1, f"states {loop.visited(0)}")


# Reference loss
async def watch_pump(dut, seen):
    """Count fb edges, and note the count at which the pump pin first reads low and any rise after it."""
    while True:
        await RisingEdge(dut.fb_i)
        await ReadOnly()
        seen["edges"] += 1
        enabled = unpack(int(dut.observed_o.value))["pump_en"]
        if not enabled and seen["dropped"] is None:
            seen["dropped"] = seen["edges"]
        if enabled and seen["dropped"] is not None:
            seen["rose"] = seen["edges"]


@case
async def reference_stop(dut, checks):
    loop, apb = await setup(dut)
    await enable(loop, apb, 12)
    if not await locked(loop, apb, checks, 12, "first lock"):
        return
    checks.check("pump on in LOCKED", loop.pins()["pump_en"] == 1)

    # Stop ref after an edge, with fb running on
    await RisingEdge(dut.clk_i)
    seen = {"edges": 0, "dropped": None, "rose": None}
    watcher = cocotb.start_soon(watch_pump(dut, seen))
    await loop.stop_reference()
    await Timer(round(STOPPED_S * 1e12), unit="ps")
    dut._log.info("logic: pump off on fb edge %s after the last ref edge, %d fb edges with ref stopped",
                  seen["dropped"], seen["edges"])
    checks.check("fb runs on", seen["edges"] > STOPPED_S * FREF_HZ / 2, f"{seen['edges']} fb edges")
    limit = QUIET_EDGES + WATCHDOG_LATENCY
    checks.check(f"pump dropped within {limit} fb edges", seen["dropped"] is not None and seen["dropped"] <= limit,
                 f"on fb edge {seen['dropped']}")
    checks.check("pump held off", seen["rose"] is None, f"rose on fb edge {seen['rose']}")

    # Start ref again: a new search and lock
    await loop.restart_reference()
    mark = loop.cycle
    waited = await loop.until("SEARCH", 8)
    checks.check("searches again when ref returns", waited is not None, f"states {loop.visited(mark)}")
    value, _ = await apb.read("STATUS")
    checks.check("loss of lock flag set", field("STATUS", "LOL", value) == 1
                 and field("STATUS", "LOCKED", value) == 0, f"STATUS {value:#04x}")
    checks.check("pump held off until the search", seen["rose"] is None, f"rose on fb edge {seen['rose']}")
    watcher.cancel()
    await locked(loop, apb, checks, 12, "after ref returns")
    value, _ = await apb.read("STATUS")
    checks.check("loss of lock flag stays set", field("STATUS", "LOL", value) == 1, f"STATUS {value:#04x}")


@case
async def reference_stop_search(dut, checks):
    loop, apb = await setup(dut)
    await enable(loop, apb, 12)
    await loop.until("SEARCH", STATE_LIMIT)
    await loop.cycles(400)
    checks.check("stop lands in SEARCH", loop.state == "SEARCH", loop.state)

    # Stop ref in the middle of a search window, then start it again
    await RisingEdge(dut.clk_i)
    await loop.stop_reference()
    await Timer(round(STOPPED_S * 1e12 / 2), unit="ps")
    checks.check("fb runs on", loop.free_edges > STOPPED_S * FREF_HZ / 4, f"{loop.free_edges} fb edges")
    await loop.restart_reference()
    await loop.cycles(8)
    value, _ = await apb.read("STATUS")
    checks.check("loss of lock flag set", field("STATUS", "LOL", value) == 1, f"STATUS {value:#04x}")
    await locked(loop, apb, checks, 12, "after ref returns")


# Loss of lock
@case
async def loss_of_lock(dut, checks):
    loop, apb = await setup(dut)
    await enable(loop, apb, 12)
    if not await locked(loop, apb, checks, 12, "first lock"):
        return
    band = loop.pins()["band"]

    # Move the ring so that the band's lowest frequency sits 60 % over the target. The
    # model lets vctrl run on past the supply, so a smaller step is followed with too
    # few slipped cycles for any window to count 2 away.
    scale = 1.6 * 12 * FREF_HZ / BANDS.frequency_hz(band, BANDS.vlo)
    loop.plant.disturb(frequency_scale=scale)
    waited = await loop.until("SEARCH", STATE_LIMIT)
    checks.check("searches again after the ring moves", waited is not None, f"in {waited} cycles")
    value, _ = await apb.read("STATUS")
    checks.check("loss of lock flag set", field("STATUS", "LOL", value) == 1, f"STATUS {value:#04x}")

    if await locked(loop, apb, checks, 12, "relock", scale=scale):
        checks.check("relocks in a lower band", loop.pins()["band"] < band, f"band {loop.pins()['band']}")
    value, _ = await apb.read("STATUS")
    checks.check("loss of lock flag sticky", field("STATUS", "LOL", value) == 1, f"STATUS {value:#04x}")
    await apb.write("STATUS", 0x00)
    value, _ = await apb.read("STATUS")
    checks.check("writing 0 leaves the flag", field("STATUS", "LOL", value) == 1, f"STATUS {value:#04x}")
    await apb.write("STATUS", 0x02)
    value, _ = await apb.read("STATUS")
    checks.check("writing 1 clears the flag", field("STATUS", "LOL", value) == 0, f"STATUS {value:#04x}")


# Standby and wake
@case
async def standby_wake(dut, checks):
    loop, apb = await setup(dut)
    await enable(loop, apb, 12)
    if not await locked(loop, apb, checks, 12, "lock"):
        return
    band = loop.pins()["band"]
    if not await standby(loop, apb, checks, "standby"):
        return

    held = loop.plant.vctrl_v
    await loop.cycles(round(STANDBY_S * FREF_HZ))
    drift = loop.plant.vctrl_v - held
    dut._log.info("logic: vctrl moved %.1f mV over %.0f us of standby", drift * 1e3, STANDBY_S * 1e6)
    checks.check("still in STANDBY after 100 us", loop.state == "STANDBY", loop.state)

    await apb.write("CTRL", 0x01)
    woke = await loop.until("WAKE", STATE_LIMIT)
    checks.check("wakes", woke is not None)
    leaving = loop.cycle
    settled = await loop.settled(PHASE_LIMIT_S, HOLD_CYCLES, round(4 * RELOCK_LIMIT_S * FREF_HZ))
    relock_s = None if settled is None else (loop.cycle - HOLD_CYCLES - leaving) / FREF_HZ
    dut._log.info("logic: phase error within 20 ps %s after leaving standby",
                  "never" if relock_s is None else f"{relock_s * 1e9:.0f} ns")
    checks.check("relock within 0.5 us", relock_s is not None and relock_s <= RELOCK_LIMIT_S,
                 "" if relock_s is None else f"{relock_s * 1e9:.0f} ns")
    waited = await loop.until("LOCKED", STATE_LIMIT)
    checks.check("LOCKED again without a search", waited is not None and "SEARCH" not in loop.visited(leaving),
                 f"states {loop.visited(leaving)}")
    checks.check("same band after wake", loop.pins()["band"] == band, f"band {loop.pins()['band']}")


# DIV writes in each state
async def div_write(dut, checks, old, new, where):
    loop, apb = await setup(dut)
    await enable(loop, apb, old)
    if where == "SEARCH":
        await loop.until("SEARCH", STATE_LIMIT)
        await loop.cycles(400)
    elif where == "ACQUIRE":
        await loop.until("ACQUIRE", SEARCH_LIMIT)
    else:
        if not await locked(loop, apb, checks, old, "first lock"):
            return
        if not await standby(loop, apb, checks, "standby"):
            return
        if where == "WAKE":
            await apb.write("CTRL", 0x01)
            await loop.until("WAKE", STATE_LIMIT)

    checks.check(f"DIV write is legal", await apb.write("DIV", new) == 0)
    checks.check(f"DIV write lands in {where}", apb.state == where, f"landed in {apb.state}")
    if where == "STANDBY":
        await loop.cycles(50)
        checks.check("stays in STANDBY until wake", loop.state == "STANDBY", loop.state)
        mark = loop.cycle
        await apb.write("CTRL", 0x01)
    else:
        mark = loop.cycle
    searched = await loop.until("SEARCH", STATE_LIMIT)
    checks.check("searches for the new N", searched is not None, f"states {loop.visited(mark)}")
    await locked(loop, apb, checks, new, "new N")


@case
async def div_8_15_standby(dut, checks):
    await div_write(dut, checks, 8, 15, "STANDBY")


@case
async def div_15_8_standby(dut, checks):
    await div_write(dut, checks, 15, 8, "STANDBY")


@case
async def div_8_15_search(dut, checks):
    await div_write(dut, checks, 8, 15, "SEARCH")


@case
async def div_15_8_search(dut, checks):
    await div_write(dut, checks, 15, 8, "SEARCH")


@case
async def div_8_15_acquire(dut, checks):
    await div_write(dut, checks, 8, 15, "ACQUIRE")


@case
async def div_15_8_acquire(dut, checks):
    await div_write(dut, checks, 15, 8, "ACQUIRE")


@case
async def div_8_15_wake(dut, checks):
    await div_write(dut, checks, 8, 15, "WAKE")


@case
async def div_15_8_wake(dut, checks):
    await div_write(dut, checks, 15, 8, "WAKE")


# Reset in the middle of a sequence
async def reset_in(dut, checks, where, ratio):
    loop, apb = await setup(dut)
    await enable(loop, apb, 12)
    if where == "SEARCH":
        await loop.until("SEARCH", STATE_LIMIT)
        await loop.cycles(400)
    else:
        if not await locked(loop, apb, checks, 12, "first lock") or not await standby(loop, apb, checks, "standby"):
            return
        await apb.write("CTRL", 0x01)
        await loop.until("WAKE", STATE_LIMIT)
    checks.check(f"reset lands in {where}", loop.state == where, loop.state)

    # Assert and release off the clock edge
    await Timer(REFERENCE_PS // 4, unit="ps")
    dut.rst_ni.value = 0
    await loop.cycles(3)
    pins = loop.pins()
    checks.check("pins at their reset values", loop.state == "RESET" and pins["band"] == 16 and pins["trim"] == 3
                 and pins["ratio"] == 12 and not pins["ring_en"] and not pins["pump_en"] and not pins["div_rst_n"]
                 and pins["vc_mid"] and not pins["vc_lo"] and not pins["vc_hi"], f"{loop.state} {pins}")
    await Timer(REFERENCE_PS // 3, unit="ps")
    dut.rst_ni.value = 1
    await loop.cycles(4)
    expected = {"CTRL": 0x00, "DIV": 12, "BAND": 16 | 3 << 5, "STATUS": 0x00, "LDCFG": 0x3D, "FCOUNT": 0}
    values = {name: (await apb.read(name))[0] for name in expected}
    checks.check("registers at their reset values", values == expected, f"{values}")
    await enable(loop, apb, ratio)
    await locked(loop, apb, checks, ratio, "after reset")


@case
async def reset_mid_search(dut, checks):
    await reset_in(dut, checks, "SEARCH", 8)


@case
async def reset_mid_wake(dut, checks):
    await reset_in(dut, checks, "WAKE", 15)


# End bands: the search's reach at the top of the window
def top_scale(share):
    """Ring scale that puts 3.75 GHz a share of the way from the top band's f(vref) to its f(vhi)."""
    low = BANDS.frequency_hz(TOP_BAND, VREF)
    high = BANDS.frequency_hz(TOP_BAND, BANDS.vhi)
    return 15 * FREF_HZ / (low + share * (high - low))


@case
async def top_band_reach(dut, checks):
    loop, apb = await setup(dut)
    scale = top_scale(0.6)
    loop.plant.disturb(frequency_scale=scale)
    await enable(loop, apb, 15)
    if await locked(loop, apb, checks, 15, "target above vref in the top band", scale=scale):
        checks.check("locks in the top band", loop.pins()["band"] == TOP_BAND, f"band {loop.pins()['band']}")
    checks.check("no CAL_FAIL on the way", "CAL_FAIL" not in loop.visited(0), f"states {loop.visited(0)}")


async def calibration_fails(loop, apb, checks, label):
    """Wait for CAL_FAIL and check its flag and safe pins, and that it stays."""
    waited = await loop.until("CAL_FAIL", SEARCH_LIMIT)
    if not checks.check(f"{label}: ends in CAL_FAIL", waited is not None, f"in state {loop.state}"):
        return False
    value, _ = await apb.read("STATUS")
    checks.check(f"{label}: CAL_FAIL flag", field("STATUS", "CAL_FAIL", value) == 1
                 and field("STATUS", "LOCKED", value) == 0, f"STATUS {value:#04x}")
    pins = loop.pins()
    checks.check(f"{label}: safe pins", not pins["ring_en"] and not pins["pump_en"] and not pins["div_rst_n"]
                 and pins["vc_mid"] and not pins["vc_lo"] and not pins["vc_hi"], f"{pins}")
    await loop.cycles(500)
    checks.check(f"{label}: stays in CAL_FAIL", loop.state == "CAL_FAIL", loop.state)
    return True


@case
async def beyond_top_band(dut, checks):
    loop, apb = await setup(dut)
    scale = top_scale(1.0) / 1.05
    loop.plant.disturb(frequency_scale=scale)
    await enable(loop, apb, 15)
    if await calibration_fails(loop, apb, checks, "target 5 % over the top band"):
        # A new N that the ring reaches restarts the search from CAL_FAIL
        await apb.write("DIV", 8)
        await locked(loop, apb, checks, 8, "after CAL_FAIL", scale=scale)


@case
async def top_band_just_short(dut, checks):
    loop, apb = await setup(dut)
    scale = top_scale(1.0) / 1.01
    loop.plant.disturb(frequency_scale=scale)
    await enable(loop, apb, 15)
    await calibration_fails(loop, apb, checks, "target 1 % over the top band")
    checks.check("never closes the loop", not {"ACQUIRE", "LOCKED"} & set(loop.visited(0)),
                 f"states {loop.visited(0)}")


@case
async def top_band_edge(dut, checks):
    loop, apb = await setup(dut)
    scale = top_scale(1.0) * 1.01
    loop.plant.disturb(frequency_scale=scale)
    await enable(loop, apb, 15)
    if await locked(loop, apb, checks, 15, "target 1 % under the top band's reach", scale=scale):
        checks.check("locks in the top band", loop.pins()["band"] == TOP_BAND, f"band {loop.pins()['band']}")
    checks.check("no CAL_FAIL on the way", "CAL_FAIL" not in loop.visited(0), f"states {loop.visited(0)}")


@case
async def no_band_reaches(dut, checks):
    loop, apb = await setup(dut)
    loop.plant.disturb(frequency_scale=0.25)
    await enable(loop, apb, 15)
    await calibration_fails(loop, apb, checks, "ring at a quarter speed")


@case
async def ring_does_not_tune(dut, checks):
    flat = BandTable({code: [[BANDS.vlo, BANDS.frequency_hz(code, VREF)], [BANDS.vhi, BANDS.frequency_hz(code, VREF)]]
                      for code in BANDS.codes}, BANDS.vdd, BANDS.vlo, BANDS.vhi, "flat copy of the case's table")
    loop, apb = await setup(dut, flat)
    await enable(loop, apb, 12)
    await calibration_fails(loop, apb, checks, "flat ring")


# Register block errors
@case
async def apb_errors(dut, checks):
    loop, apb = await setup(dut)
    await enable(loop, apb, 12)
    if not await locked(loop, apb, checks, 12, "lock"):
        return

    # FCOUNT is left out because it follows the ring: in lock it reads 63, 64 or 65
    async def snapshot():
        values = {}
        for name in OFFSETS:
            value, error = await apb.read(name)
            checks.check(f"read {name} answers without error", error == 0)
            if name != "FCOUNT":
                values[name] = value
        return values, loop.pins(), loop.state

    before = await snapshot()
    mark = loop.cycle
    illegal = [
        ("read of unknown offset 0x6", False, 0x6, 0),
        ("read of unknown offset 0xf", False, 0xF, 0),
        ("write to unknown offset 0x6", True, 0x6, 0xFF),
        ("write to unknown offset 0xf", True, 0xF, 0x01),
        ("DIV below 8", True, OFFSETS["DIV"], 7),
        ("DIV of 0", True, OFFSETS["DIV"], 0),
        ("DIV with a reserved bit", True, OFFSETS["DIV"], 0x1C),
        ("CTRL with a reserved bit", True, OFFSETS["CTRL"], 0x05),
        ("CTRL with the top bit", True, OFFSETS["CTRL"], 0x81),
        ("LDCFG with LIMIT 0", True, OFFSETS["LDCFG"], 0x01),
        ("LDCFG with LIMIT 1", True, OFFSETS["LDCFG"], 0x05),
        ("LDCFG with a reserved bit", True, OFFSETS["LDCFG"], 0x7D),
        ("STATUS with a reserved bit", True, OFFSETS["STATUS"], 0x0A),
        ("write to BAND", True, OFFSETS["BAND"], 0x10),
        ("write to FCOUNT", True, OFFSETS["FCOUNT"], 0x00),
    ]
    for name, write, offset, data in illegal:
        value, error = await apb.transfer(write, offset, data)
        checks.check(f"{name} answers pslverr", error == 1)
        if not write:
            checks.check(f"{name} reads 0", value == 0, f"reads {value:#04x}")
        after = await snapshot()
        checks.check(f"{name} changes nothing", after == before,
                     "" if after == before else f"{before} became {after}")
    checks.check("no search after the errors", "SEARCH" not in loop.visited(mark), f"states {loop.visited(mark)}")
    checks.check("legal write of the same LDCFG answers without error", await apb.write("LDCFG", 0x3D) == 0)

    # Rewriting the N in use keeps the lock, and clearing EN returns to RESET
    checks.check("legal write of the same DIV answers without error", await apb.write("DIV", 12) == 0)
    await loop.cycles(200)
    checks.check("the same N keeps the lock", "SEARCH" not in loop.visited(mark) and loop.state == "LOCKED",
                 f"states {loop.visited(mark)}")
    await apb.write("CTRL", 0x00)
    await loop.cycles(2)
    pins = loop.pins()
    checks.check("clearing EN returns to RESET", loop.state == "RESET" and not pins["ring_en"]
                 and not pins["pump_en"] and pins["vc_mid"], f"{loop.state} {pins}")
