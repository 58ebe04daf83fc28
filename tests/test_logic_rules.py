"""Constants and rules that the logic shares with the model"""

import pathlib
import re

import pytest

from model import trim

RTL = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "vq_sequencer.sv"


def localparam(name):
    match = re.search(rf"localparam int unsigned {name}\s*=\s*(\d+);", RTL.read_text())
    assert match, f"no localparam {name} in {RTL}"
    return int(match[1])


def threshold_code(spread, target):
    """The RTL's form of the trim rule: one step for each threshold that the spread does not pass."""
    return sum(spread <= (16 * target - 1) // (11 + 2 * j) for j in range(7))


def test_slope_target_and_window_match_the_model():
    assert localparam("SlopeTarget") == trim.SPREAD_TARGET
    assert localparam("SlopeCycles") == trim.WINDOW_CYCLES


@pytest.mark.parametrize("target", [localparam("SlopeTarget"), 40, 64])
def test_threshold_form_gives_the_model_code(target):
    for spread in range((target + 3) // 4, 1024):
        assert threshold_code(spread, target) == trim.code(spread, target), spread


def test_threshold_form_at_known_spreads():
    assert threshold_code(51, 51) == 3
    assert threshold_code(62, 51) == 2
    assert threshold_code(63, 51) == 1
    assert threshold_code(82, 51) == 0
    assert threshold_code(13, 51) == 7


WATCHDOG = RTL.parent / "vq_ref_watchdog.sv"
REGISTERS = RTL.parent / "vq_regs.rdl"


def quiet_edges():
    match = re.search(r"parameter int unsigned QuietEdges\s*=\s*(\d+)", WATCHDOG.read_text())
    assert match, f"no QuietEdges in {WATCHDOG}"
    return int(match[1])


@pytest.mark.parametrize("table", sorted((RTL.parent.parent / "tests" / "cases").glob("bands_*.json")))
def test_watchdog_count_above_the_fastest_fb(table):
    """With ref running, fb edges between moves of the sampled ref count number at most
    ceil(fb/ref) plus one for a metastable sample; the fastest fb is the top band at vhi over 8."""
    from model.bands import BandTable
    bands = BandTable.read(str(table))
    top = max(bands.codes)
    ratio = bands.frequency_hz(top, bands.vhi) / (8 * 250e6)
    assert 2 < ratio < 8
    assert -(-ratio // 1) + 1 < quiet_edges()


def test_limit_below_two_is_illegal():
    from systemrdl import RDLCompiler
    compiler = RDLCompiler()
    compiler.compile_file(str(REGISTERS))
    limit = compiler.elaborate().top.get_child_by_name("LDCFG").get_child_by_name("LIMIT")
    assert limit.get_property("min_value") == 2
