"""Tests of the wire-load comparison"""

import pytest

from measure import wire2x

LIMITS = """
[[spec]]
name = "lock_error"
figure = "loop.lock_error_ps"
max = 20
unit = "ps"

[[spec]]
name = "range_high"
figure = "ring.f_high_ghz"
min = 3.75
unit = "GHz"

[[spec]]
name = "flow_slack"
figure = "flow.setup_ns"
min = 0
"""


def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,schematic\n"
                                                               for row, where, value in rows))
    return path


@pytest.fixture
def rows(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    return wire2x.rows_of([limits])


def test_margins_on_both_sides_of_the_limit(rows):
    base = {("lock_error", "tt"): 4.0, ("range_high", "ss temp=125"): 3.99}
    doubled = {("lock_error", "tt"): 12.0, ("range_high", "ss temp=125"): 3.70}
    lines = {(line["row"], line["where"]): line for line in wire2x.compare(rows, base, doubled)}
    assert lines[("lock_error", "tt")]["base_margin"] == pytest.approx(16.0)
    assert lines[("lock_error", "tt")]["doubled_margin"] == pytest.approx(8.0)
    assert lines[("lock_error", "tt")]["note"] == ""
    assert lines[("range_high", "ss temp=125")]["doubled_margin"] == pytest.approx(-0.05)
    assert lines[("range_high", "ss temp=125")]["note"].startswith("missed")
    assert lines[("flow_slack", "")]["note"] == "not measured at either load"
    assert wire2x.misses(list(lines.values())) == ["range_high"]


def test_flags_more_than_half_a_margin_in_both_directions(rows):
    lost = wire2x.compare(rows, {("lock_error", "tt"): 4.0}, {("lock_error", "tt"): 12.5})
    gained = wire2x.compare(rows, {("lock_error", "tt"): 12.5}, {("lock_error", "tt"): 4.0})
    assert [line["note"] for line in lost if line["row"] == "lock_error"] == ["more than half the margin lost"]
    assert [line["note"] for line in gained if line["row"] == "lock_error"] == [""]


def test_wire_setting_is_dropped_from_the_place(tmp_path):
    path = write(tmp_path / "values.csv", [("lock_error", "ss_0p665v_125c temp=-40 cwire=3e-16", 5.0)])
    assert wire2x.read_values(path) == {("lock_error", "ss_0p665v_125c temp=-40"): 5.0}


def test_missing_doubled_value_is_a_miss(rows):
    lines = wire2x.compare(rows, {("lock_error", "ff"): 3.0}, {("lock_error", "ff"): None})
    assert wire2x.misses(lines) == ["lock_error"]


def test_garbled_inputs_fail(tmp_path, rows):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        wire2x.read_values(garbled)
    with pytest.raises(ValueError):
        wire2x.read_values(write(tmp_path / "nan.csv", [("lock_error", "tt", "nan")]))
    with pytest.raises(ValueError):
        wire2x.read_values(write(tmp_path / "text.csv", [("lock_error", "tt", "fast")]))
    with pytest.raises(ValueError):
        wire2x.compare(rows, {("unknown", "tt"): 1.0}, {})


def test_main_needs_every_bench(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    base = write(tmp_path / "base.csv", [("lock_error", "tt", 4.0)])
    write(tmp_path / "runs" / "loop" / "spec" / "values.csv", [("lock_error", "tt cwire=3e-16", 6.0)])
    arguments = [str(base), str(tmp_path / "runs"), str(tmp_path / "out.md"), "--limits", str(limits),
                 "--base-run", "run A", "--doubled-run", "run B"]
    assert wire2x.main(arguments + ["--benches", "loop"]) == 0
    assert "| lock_error | tt | at most 20 ps | 4 | 16 | 6 | 14 |  |" in (tmp_path / "out.md").read_text()
    with pytest.raises(SystemExit):
        wire2x.main(arguments + ["--benches", "loop", "ring"])


def test_bench_without_values_shows_its_rows_unmeasured(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    base = write(tmp_path / "base.csv", [("lock_error", "tt", 4.0)])
    write(tmp_path / "runs" / "loop" / "spec" / "values.csv", [("lock_error", "tt cwire=3e-16", 6.0)])
    write(tmp_path / "runs" / "ring" / "spec" / "values.csv", [])
    arguments = [str(base), str(tmp_path / "runs"), str(tmp_path / "out.md"), "--limits", str(limits),
                 "--base-run", "run A", "--doubled-run", "run B", "--benches", "loop", "ring"]
    assert wire2x.main(arguments) == 0
    assert "| range_high |  | at least 3.75 GHz |  |  |  |  | not measured at either load |" in \
        (tmp_path / "out.md").read_text()
