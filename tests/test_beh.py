"""Behavioural view against the phase-domain model"""

import importlib
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import pytest

from model import relock, sequence
from model.bands import BandTable
from model.cycle import LoopParameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNER = "tt_0p70v_25c"
BANDS = ROOT / "tests" / "cases" / f"bands_{CORNER}.json"
TABLE = ROOT / "rtl" / "beh" / f"loop_{CORNER}.hex"
GENERATOR = ROOT / "rtl" / "beh" / "loop_table.py"
BENCH = ROOT / "benches" / "beh.tcl"
SHARE = 0.10
RATIOS = (8, 12, 15)
REFERENCE_HZ = 250e6
MOVED_HZ = 1.2 * REFERENCE_HZ

# fb edges with no ref edge after which the watchdog drops the pump, and the synchronisers'
# latency, as the logic bench takes them
QUIET_EDGES = int(re.search(r"QuietEdges\s*=\s*(\d+)", (ROOT / "rtl" / "vq_ref_watchdog.sv").read_text())[1])
WATCHDOG_LATENCY = 4

LINES = (
    re.compile(r"^logic: running (translate|build|bench)$"),
    re.compile(r"^logic: (translate|build|bench) done in [0-9.]+ s$"),
    re.compile(r"^beh: loop table (?P<table>\S+)$"),
    re.compile(r"^beh: case (?P<case>\w+)$"),
    re.compile(r"^beh: (?P<case>\w+) state \w+ \(\d+\) at [0-9.]+ us$"),
    re.compile(r"^beh: (?P<case>\w+) states = (?P<states>\d+(?: \d+)*)$"),
    re.compile(r"^beh: (?P<case>\w+) (?P<name>[a-z0-9_]+) = (?P<value>-?[0-9.]+)$"),
    re.compile(r"^beh: done at [0-9.]+ us$"),
    re.compile(r"^vq_pll_beh: loop table of corner (?P<corner>\w+), \d+ control voltages from [0-9.]+ to [0-9.]+ V$"),
)


def status_register():
    """The STATUS register of the SystemRDL map, as rtl/regpkg.py describes it."""
    sys.path.insert(0, str(ROOT / "rtl"))
    try:
        regpkg = importlib.import_module("regpkg")
    finally:
        sys.path.remove(str(ROOT / "rtl"))
    for register in regpkg.describe(regpkg.compile_map(ROOT / "rtl" / "vq_regs.rdl")):
        if register["name"] == "STATUS":
            return register
    raise AssertionError("rtl/vq_regs.rdl has no STATUS register")


def state_names():
    """STATE values by name, from the register map."""
    for field in status_register()["fields"]:
        if field["name"] == "STATE" and field["values"]:
            return {value: name for name, value in field["values"]}
    raise AssertionError("rtl/vq_regs.rdl has no STATUS.STATE values")


def status_bits():
    return {field["name"]: field["low"] for field in status_register()["fields"]}


def parse(text):
    """Figures and state sequences by case. Every line must be one that the bench prints."""
    figures = {}
    states = {}
    corner = None
    for line in text.splitlines():
        match = next((pattern.match(line) for pattern in LINES if pattern.match(line)), None)
        assert match, f"unparsed line from the bench: {line!r}"
        found = match.groupdict()
        if "corner" in found:
            corner = found["corner"]
        elif "states" in found:
            states[found["case"]] = [int(value) for value in found["states"].split()]
        elif "value" in found:
            figures.setdefault(found["case"], {})[found["name"]] = float(found["value"])
    return corner, figures, states


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("tclsh", "iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed, so the behavioural view cannot run"
    folder = tmp_path_factory.mktemp("beh")
    print(f"beh: running {BENCH.relative_to(ROOT)} into {folder}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["tclsh", str(BENCH), str(folder)], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"beh: bench took {after.ru_utime - before.ru_utime:.1f} s of user CPU")
    assert done.returncode == 0, f"the bench failed:\n{done.stdout[-3000:]}\n{done.stderr[-3000:]}"
    assert done.stdout.strip(), "the bench printed nothing"
    corner, figures, states = parse(done.stdout)
    assert corner == CORNER, f"the view read the table of corner {corner}"
    return figures, states


def model_start(view, ratio):
    """The model's cold start on the band and trim that the view's sequencer chose, from the ring
    phase at which the view released its divider."""
    bands = BandTable.read(BANDS)
    return sequence.cold_start(bands, LoopParameters.nominal(), int(view["band"]), ratio, int(view["trim"]),
                               release_phase=view["release_phase"])


@pytest.mark.parametrize("ratio", RATIOS)
def test_cold_start_lock_time_follows_the_model(bench, ratio):
    figures, _ = bench
    view = figures[f"cold_{ratio}"]
    model = model_start(view, ratio)
    print(f"beh: N = {ratio}, band {view['band']:.0f}, trim {view['trim']:.0f}: lock {view['lock_us']:.3f} us, "
          f"model {model['lock_s'] * 1e6:.3f} us")
    assert view["lock_us"] * 1e-6 == pytest.approx(model["lock_s"], rel=SHARE)


@pytest.mark.parametrize("ratio", RATIOS)
def test_cold_start_frequency_follows_the_model(bench, ratio):
    figures, _ = bench
    view = figures[f"cold_{ratio}"]
    model = model_start(view, ratio)
    print(f"beh: N = {ratio}: ck0 at {view['frequency_ghz']:.6f} GHz, model {model['frequency_hz'] / 1e9:.6f} GHz")
    assert view["frequency_ghz"] * 1e9 == pytest.approx(model["frequency_hz"], rel=SHARE)
    assert view["ck90_share"] == pytest.approx(0.25, abs=0.01)


def test_relock_after_standby_follows_the_model(bench):
    figures, _ = bench
    view = figures["relock"]
    result = relock.relock(BandTable.read(BANDS), LoopParameters.nominal(), int(view["band"]), 12, int(view["trim"]))
    print(f"beh: relock {view['relock_us']:.3f} us, model {result['relock_s'] * 1e6:.3f} us; vctrl moved "
          f"{figures['standby']['vctrl_drift_mv']:.1f} mV, model {(result['drifted_v'] - result['locked_v']) * 1e3:.1f} mV")
    assert view["relock_us"] * 1e-6 == pytest.approx(result["relock_s"], rel=SHARE)
    assert figures["standby"]["vctrl_drift_mv"] * 1e-3 == pytest.approx(result["drifted_v"] - result["locked_v"],
                                                                       rel=SHARE)


# Sequences that the sequencer's rules give, as the logic bench's cases standby_wake,
# reference_stop and loss_of_lock expect them: standby only from ACQUIRE or LOCKED, a wake
# through WAKE to ACQUIRE without a search, and a new search after any loss of lock
EXPECTED = {
    "cold_8": ["RESET", "BIAS_WAIT", "SEARCH", "CLOSE", "ACQUIRE", "LOCKED"],
    "cold_12": ["RESET", "BIAS_WAIT", "SEARCH", "CLOSE", "ACQUIRE", "LOCKED"],
    "cold_15": ["RESET", "BIAS_WAIT", "SEARCH", "CLOSE", "ACQUIRE", "LOCKED"],
    "standby": ["LOCKED", "STANDBY"],
    "relock": ["STANDBY", "WAKE", "ACQUIRE", "LOCKED"],
    "reference_stop": ["LOCKED", "SEARCH", "CLOSE", "ACQUIRE", "LOCKED"],
    "reference_move": ["LOCKED", "SEARCH", "CLOSE", "ACQUIRE", "LOCKED"],
}


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_state_sequence(bench, case):
    _, states = bench
    names = state_names()
    seen = [names.get(value, f"unknown {value}") for value in states[case]]
    print(f"beh: {case}: {' '.join(seen)}")
    assert seen == EXPECTED[case]


@pytest.mark.parametrize("case, lol", [("cold_12", 0), ("relock", 0), ("reference_stop", 1), ("reference_move", 1)])
def test_status_after_lock(bench, case, lol):
    figures, _ = bench
    status = int(figures[case]["status"])
    bits = status_bits()
    names = state_names()
    print(f"beh: {case}: STATUS {status:#04x}")
    assert names[status >> bits["STATE"] & 0xF] == "LOCKED"
    assert status >> bits["LOCKED"] & 1 == 1
    assert status >> bits["LOL"] & 1 == lol


def test_moved_reference_clears_then_sets_loss_of_lock(bench):
    figures, _ = bench
    view = figures["reference_move"]
    bits = status_bits()
    assert int(view["status_before"]) >> bits["LOL"] & 1 == 0
    assert view["frequency_ghz"] * 1e9 == pytest.approx(12 * MOVED_HZ, rel=1e-4)


def test_pump_drops_when_the_reference_stops(bench):
    figures, _ = bench
    view = figures["reference_stop"]
    print(f"beh: pump off on fb edge {view['pump_off_fb_edge']:.0f} of {view['fb_edges']:.0f} with ref stopped")
    assert 0 < view["pump_off_fb_edge"] <= QUIET_EDGES + WATCHDOG_LATENCY
    assert view["fb_edges"] > 100


# Table and its generator
def generate(tmp_path, *extra):
    output = tmp_path / "table.hex"
    done = subprocess.run([sys.executable, str(GENERATOR), "--bands", str(BANDS), "--corner", CORNER, "--output",
                           str(output), *extra], cwd=ROOT, capture_output=True, text=True, timeout=60)
    return done, output


def test_committed_table_is_the_generator_output(tmp_path):
    done, output = generate(tmp_path)
    assert done.returncode == 0, done.stderr
    assert output.read_text() == TABLE.read_text()
    assert TABLE.read_text().splitlines()[0].startswith("// Generated by rtl/beh/loop_table.py")


def test_table_holds_the_band_table():
    bands = BandTable.read(BANDS)
    words = [int(line.split()[0], 16) for line in TABLE.read_text().splitlines() if not line.startswith("//")]
    points = words[1]
    volts = [word * 1e-9 for word in words[16:16 + points]]
    for band in (1, 9, 10, 18, 31):
        row = words[16 + points * (band + 1):16 + points * (band + 2)]
        for volt, hertz in zip(volts, row):
            assert hertz == pytest.approx(bands.frequency_hz(band, volt), abs=1.0)


def test_generator_refuses_a_missing_log(tmp_path):
    done, output = generate(tmp_path, "--log", str(tmp_path / "missing.log"))
    assert done.returncode != 0
    assert not output.exists()


def test_generator_refuses_a_bad_corner_name(tmp_path):
    output = tmp_path / "table.hex"
    done = subprocess.run([sys.executable, str(GENERATOR), "--bands", str(BANDS), "--corner", "tt 0p70v", "--output",
                           str(output)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert not output.exists()


# The view refuses a table that it cannot read whole
@pytest.mark.parametrize("damage", ["missing", "cut", "garbled"])
def test_view_refuses_a_damaged_table(tmp_path, damage):
    table = tmp_path / "table.hex"
    lines = TABLE.read_text().splitlines()
    if damage == "cut":
        table.write_text("\n".join(lines[:-10]) + "\n")
    elif damage == "garbled":
        table.write_text("\n".join(line.replace("76716c6f6f703031", "0000000000000001") for line in lines) + "\n")
    done = subprocess.run(["tclsh", str(BENCH), str(tmp_path / "run"), str(table)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    print(f"beh: {damage} table: {done.stderr.strip().splitlines()[0] if done.stderr.strip() else 'no error'}")
    assert done.returncode != 0
    assert "beh: done" not in done.stdout
    expected = "cannot read the loop table" if damage == "missing" else "FATAL: "
    assert expected in done.stderr
