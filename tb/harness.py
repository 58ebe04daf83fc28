"""Loop harness around vq_logic"""

import collections
import os
import pathlib

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Event, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time
from systemrdl import RDLCompiler

from model.cycle import Plant

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE_PS = 4000
FB_HIGH_PS = 500
HISTORY_CYCLES = 4096


def register_map():
    """Offsets, field positions and state codes of the register block, from its SystemRDL map."""
    compiler = RDLCompiler()
    compiler.compile_file(str(ROOT / "rtl" / "vq_regs.rdl"))
    offsets = {}
    fields = {}
    states = {}
    for register in compiler.elaborate().top.registers():
        offsets[register.inst_name] = register.raw_address_offset
        for field in register.fields():
            fields[(register.inst_name, field.inst_name)] = (field.low, field.width)
            encode = field.get_property("encode")
            if encode:
                states.update({member.name: member.value for member in encode})
    return offsets, fields, states


OFFSETS, FIELDS, STATES = register_map()
STATE_NAMES = {value: name for name, value in STATES.items()}


def field(register, name, value):
    """A field's value out of a register's value."""
    low, width = FIELDS[(register, name)]
    return (value >> low) & ((1 << width) - 1)


class Checks:
    """Named checks of one case; every failed one is kept by name."""

    def __init__(self, case, log, listed=None):
        self.case = case
        self.log = log
        self.listed = listed or {}
        self.failed = []
        self.missed = []
        self.passed = 0

    def check(self, name, condition, detail=""):
        label = f"{self.case}: {name}"
        if condition:
            self.passed += 1
            self.log.info("pass  %s %s", label, detail)
        elif label in self.listed:
            self.missed.append(f"{label} {detail}".strip())
            self.log.warning("MISS  %s %s (listed: %s)", label, detail, self.listed[label])
        else:
            self.failed.append(f"{label} {detail}".strip())
            self.log.error("FAIL  %s %s", label, detail)
        return condition


def record(checks, results=None):
    """Append a case's checks to the results file that the bench reads, one line a check that failed."""
    path = pathlib.Path(results or os.environ.get("LOGIC_RESULTS", "logic_results.txt"))
    lines = [f"case {checks.case} passed {checks.passed} failed {len(checks.failed)} missed {len(checks.missed)}"]
    lines += ["failed " + " ".join(text.split()) for text in checks.failed]
    lines += ["missed " + " ".join(text.split()) for text in checks.missed]
    with path.open("a") as handle:
        handle.write("\n".join(lines) + "\n")


# Fields of logic_tb's observed word, most significant first
OBSERVED = (("state", 4), ("band", 5), ("p", 3), ("trim", 3), ("pump_en", 1), ("ring_en", 1),
            ("bias_en", 1), ("div_rst_n", 1), ("vc_lo", 1), ("vc_mid", 1), ("vc_hi", 1))


def unpack(word):
    values = {}
    shift = sum(width for _, width in OBSERVED)
    for name, width in OBSERVED:
        shift -= width
        values[name] = (word >> shift) & ((1 << width) - 1)
    return values


class Loop:
    """The logic clocked by ref, with the plant turning its pins into fb edges.

    Each ref edge reads the state and pins once, hands the pins to the plant,
    and schedules the fb edges that the plant returns for the period.
    Waits are watchers called once a cycle, so a wait costs no trigger of its own.
    While ref is stopped the plant cannot run a period, so fb runs free at the
    ring's last frequency from the plant's last edge.
    """

    def __init__(self, dut, bands, parameters):
        self.dut = dut
        self.plant = Plant(bands, parameters)
        self.bands = bands
        self.cycle = 0
        self.state = "RESET"
        self.observed = {}
        self.visits = [(0, "RESET")]
        self.slope_counts = None
        self.history = collections.deque(maxlen=HISTORY_CYCLES)
        self.clock = None
        self.free_edges = 0
        self._watchers = []
        self._edges = collections.deque()
        self._last_edge = None
        self._free_running = False
        self._more = Event()

    async def start(self):
        dut = self.dut
        dut.fb_i.value = 0
        dut.psel_i.value = 0
        dut.penable_i.value = 0
        dut.pwrite_i.value = 0
        dut.paddr_i.value = 0
        dut.pwdata_i.value = 0
        dut.rst_ni.value = 0
        self.clock = Clock(dut.clk_i, REFERENCE_PS, unit="ps")
        self.clock.start()
        cocotb.start_soon(self._reference())
        cocotb.start_soon(self._feedback())
        await self.cycles(4)
        await Timer(1300, unit="ps")
        dut.rst_ni.value = 1
        await self.cycles(4)

    def pins(self):
        values = self.observed
        pins = {name: values[name] for name in ("band", "trim", "pump_en", "ring_en", "bias_en", "div_rst_n",
                                                 "vc_lo", "vc_mid", "vc_hi")}
        pins["ratio"] = 8 + values["p"]
        return pins

    async def _reference(self):
        word = self.dut.observed_o
        while True:
            await RisingEdge(self.dut.clk_i)
            await ReadOnly()
            now = get_sim_time("ps")
            self.observed = unpack(int(word.value))
            self.state = STATE_NAMES.get(self.observed["state"], "?")
            if self.state != self.visits[-1][1]:
                if self.state == "CLOSE" and self.visits[-1][1] == "SEARCH":
                    counts = int(self.dut.slope_counts_o.value)
                    self.slope_counts = (counts >> 10, counts & 0x3FF)
                self.visits.append((self.cycle + 1, self.state))
            pins = self.pins()
            times = self.plant.edge(pins)
            for time in times:
                offset = min(max(1, round(time * 1e12)), REFERENCE_PS - 1)
                self._edges.append(now + offset)
                self._last_edge = now + offset
            if times:
                self._more.set()
            self.history.append((self.cycle, self.state, pins["div_rst_n"], pins["pump_en"], len(times)))
            self.cycle += 1
            self._watchers = [watcher for watcher in self._watchers if not watcher()]

    async def _feedback(self):
        fb = self.dut.fb_i
        while True:
            if not self._edges:
                self._more.clear()
                await self._more.wait()
                continue
            rise = self._edges.popleft()
            now = get_sim_time("ps")
            if rise > now:
                await Timer(rise - now, unit="ps")
            fb.value = 1
            high = FB_HIGH_PS
            if self._edges:
                high = min(high, max(1, (self._edges[0] - rise) // 2))
            await Timer(high, unit="ps")
            fb.value = 0

    async def stop_reference(self):
        """Stop ref low at its next falling edge, and run fb free at the ring's frequency."""
        await FallingEdge(self.dut.clk_i)
        self.clock.stop()
        frequency = self.plant.frequency_hz
        if frequency <= 0 or self._last_edge is None:
            raise RuntimeError("ref stopped with the ring or the divider idle, so fb cannot run free")
        self.free_edges = 0
        self._free_running = True
        cocotb.start_soon(self._free_run(round(self.pins()["ratio"] / frequency * 1e12)))

    async def _free_run(self, period_ps):
        edge = self._last_edge
        while edge + period_ps <= get_sim_time("ps"):
            edge += period_ps
        while self._free_running:
            edge += period_ps
            self._edges.append(edge)
            self.free_edges += 1
            self._more.set()
            await Timer(edge - get_sim_time("ps"), unit="ps")

    async def restart_reference(self):
        """Stop fb's free run, let its last edge pass, and start ref again with a rising edge."""
        self._free_running = False
        while self._edges:
            await Timer(REFERENCE_PS // 4, unit="ps")
        await Timer(REFERENCE_PS // 4, unit="ps")
        self.clock.start()

    def visited(self, mark):
        """States held from cycle mark on, in order."""
        held = [state for cycle, state in self.visits if cycle <= mark][-1:]
        return held + [state for cycle, state in self.visits if cycle > mark]

    async def cycles(self, count):
        await ClockCycles(self.dut.clk_i, count)

    async def _wait(self, test, limit):
        """Cycles until test() holds after a ref edge, or None past limit cycles."""
        if test():
            return 0
        done = Event()
        first = self.cycle

        def watcher():
            if test():
                done.set()
                return True
            return self.cycle - first >= limit

        self._watchers.append(watcher)
        await First(done.wait(), Timer((limit + 1) * REFERENCE_PS, unit="ps"))
        if not done.is_set():
            return None
        return self.cycle - first

    async def until(self, states, limit):
        """Cycles until the sequencer is in one of the states, or None past the limit."""
        states = {states} if isinstance(states, str) else set(states)
        return await self._wait(lambda: self.state in states, limit)

    async def settled(self, tolerance_s, hold, limit):
        """Cycles until the phase error has stayed within tolerance for hold cycles, or None."""
        inside = [0]

        def test():
            error = self.plant.phase_error_s
            inside[0] = inside[0] + 1 if error is not None and abs(error) <= tolerance_s else 0
            return inside[0] >= hold

        waited = await self._wait(test, limit)
        return None if waited is None else waited - hold


class Apb:
    """APB3 requester on the ref clock."""

    def __init__(self, dut):
        self.dut = dut
        self.state = None

    async def transfer(self, write, offset, data=0):
        dut = self.dut
        await RisingEdge(dut.clk_i)
        dut.psel_i.value = 1
        dut.penable_i.value = 0
        dut.pwrite_i.value = int(write)
        dut.paddr_i.value = offset
        dut.pwdata_i.value = data if write else 0
        await RisingEdge(dut.clk_i)
        dut.penable_i.value = 1
        await ReadOnly()
        ready = int(dut.pready_o.value)
        error = int(dut.pslverr_o.value)
        value = int(dut.prdata_o.value)
        self.state = STATE_NAMES.get(int(dut.observed_o.value) >> 18, "?")
        await RisingEdge(dut.clk_i)
        dut.psel_i.value = 0
        dut.penable_i.value = 0
        dut.pwrite_i.value = 0
        if not ready:
            raise RuntimeError("pready low: the register block must answer in one access cycle")
        return value, error

    async def write(self, register, data):
        _, error = await self.transfer(True, OFFSETS[register] if isinstance(register, str) else register, data)
        return error

    async def read(self, register):
        value, error = await self.transfer(False, OFFSETS[register] if isinstance(register, str) else register)
        return value, error


def edges(bands, band, vctrl_v, ratio, window, fref_hz=250e6, scale=1.0):
    """fb edges that a window of ref cycles spans at a band and control voltage, not rounded."""
    return window * scale * bands.frequency_hz(band, vctrl_v) / (ratio * fref_hz)

