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


def walked(tmp_path, frequencies, guess=15):
    """Run gain::lock_point with a stand-in walk that returns the given pairs of GHz, one pair a walk."""
    script = f"""set walks {{{' '.join('{' + ' '.join(str(value) for value in pair) + '}' for pair in frequencies)}}}
proc ring::walk {{name points}} {{
    global walks
    set pair [lindex $walks 0]
    set walks [lrange $walks 1 end]
    return [lmap value $pair {{list $value}}]
}}
puts [gain::lock_point spur {guess} 3.0 0.35 0.04 0.2 0.5]
"""
    return tcl(script, tmp_path)


def test_lock_point_from_two_points(tmp_path):
    result = walked(tmp_path, [(2.9, 3.1)])
    assert result.returncode == 0, result.stderr
    values = dict(zip(*[iter(result.stdout.splitlines()[-1].split())] * 2))
    assert int(values["band"]) == 15 and int(values["walk"]) == 1
    assert float(values["kvco"]) == pytest.approx(2.5e9)
    assert float(values["vlock"]) == pytest.approx(0.35)


def test_lock_point_moves_to_a_nearer_band(tmp_path):
    result = walked(tmp_path, [(3.15, 3.25), (2.9, 3.1)])
    assert result.returncode == 0, result.stderr
    values = dict(zip(*[iter(result.stdout.splitlines()[-1].split())] * 2))
    assert int(values["band"]) == 14 and int(values["walk"]) == 2


@pytest.mark.parametrize("frequencies", [[(3.1, 2.9)], [(2.96, 2.97)], [(3.15, 3.25), (3.15, 3.25)]])
def test_lock_point_that_cannot_lock_fails(tmp_path, frequencies):
    result = walked(tmp_path, frequencies)
    assert result.returncode != 0
    assert "spur: " in result.stderr
