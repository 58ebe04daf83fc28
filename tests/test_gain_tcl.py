"""Detector-pump gain procedures: the walk's schedule and its feedback clock"""

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def tcl(script, tmp_path):
    path = tmp_path / "script.tcl"
    path.write_text("source benches/lib/spice.tcl\nsource benches/lib/gain.tcl\n" + script)
    print(f"tcl: running {path}")
    return subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_schedule_walks_out_and_back_around_the_center(tmp_path):
    result = tcl("puts [gain::schedule 1e-12]\nputs [llength $gain::offsets]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    delays, count = result.stdout.split("\n")[:2]
    delays = [float(value) for value in delays.split()]
    assert len(delays) == 2 + int(count)
    assert delays[:2] == pytest.approx([1e-12, 1e-12])
    points = delays[2:]
    assert points == pytest.approx([1e-12, -7e-12, -3e-12, 5e-12, 9e-12, 1e-12])
    assert max(abs(delay - 1e-12) for delay in delays) <= 10e-12


def test_clock_rises_at_each_cycle_plus_its_delay(tmp_path):
    result = tcl("puts [gain::clock {0 -8e-12 4e-12}]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    fields = result.stdout.split()
    pairs = list(zip(fields[2::2], fields[3::2]))
    rises = [float(time) for (time, level), (_, after) in zip(pairs, pairs[1:]) if level == "0" and after == "{vdd}"]
    assert rises == pytest.approx([0.5e-9, 4.5e-9 - 8e-12, 8.5e-9 + 4e-12])
