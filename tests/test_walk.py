"""Ring walk measurements on made-up waves"""

import math
import re

import numpy as np
import pytest

from measure import walk
from measure.waveform import MeasureError

STEP = 1e-12


def ring(time, phase):
    """The eight nodes of a ring whose o1 differential phase (cycles) is given."""
    columns = {}
    for index, node in enumerate(walk.RING_NODES):
        stage, negative = divmod(index, 2)
        shift = stage / 8 + (0.5 if negative else 0.0)
        columns[node] = (time, 0.5 + 0.1 * np.sin(2 * np.pi * (phase - shift)))
    return columns


def difference(columns):
    return columns["o1p"][1] - columns["o1n"][1]


def test_frequency_of_each_point():
    time = np.arange(0, 6e-9, STEP)
    frequency = np.where(time < 3e-9, 2.5e9, 3.2e9)
    phase = np.cumsum(frequency) * STEP
    columns = ring(time, phase)
    found = walk.point_frequencies(time, difference(columns), [3e-9, 6e-9])
    assert found == pytest.approx([2.5e9, 3.2e9], rel=1e-3)
    found = walk.point_frequencies(time, difference(columns), [6e-9, 3e-9])
    assert found == pytest.approx([3.2e9, 2.5e9], rel=1e-3)


def test_point_without_enough_edges_fails():
    time = np.arange(0, 1e-9, STEP)
    columns = ring(time, 2e9 * time)
    with pytest.raises(MeasureError):
        walk.point_frequencies(time, difference(columns), [0.8e-9], periods=3)


def test_swing_of_a_node():
    time = np.arange(0, 2e-9, STEP)
    columns = ring(time, 3e9 * time)
    assert walk.swings(time, columns["o1p"][1], [2e-9], 1e-9) == pytest.approx([0.2], rel=1e-3)


def test_wake_time_of_a_ring_that_settles():
    time = np.arange(0, 8e-9, STEP)
    enable = 0.5e-9
    # 10 % fast at first, settling with a 0.5 ns time constant: within 1 % after ln(10) of it
    frequency = np.where(time > enable, 3e9 * (1 + 0.1 * np.exp(-(time - enable) / 0.5e-9)), 0.0)
    columns = ring(time, np.cumsum(frequency) * STEP + 0.25)
    found = walk.wake_time(time, difference(columns), enable, 7.9e-9)
    assert found == pytest.approx(0.5e-9 * math.log(10), abs=0.4e-9)
    assert walk.wake_time(time, difference(columns), enable, 7.9e-9, tolerance=0.001) > found


def test_wake_of_a_ring_still_moving_fails():
    time = np.arange(0, 4e-9, STEP)
    frequency = 2e9 + 0.5e18 * time
    columns = ring(time, np.cumsum(frequency) * STEP)
    with pytest.raises(MeasureError):
        walk.wake_time(time, difference(columns), 0.1e-9, 3.9e-9)


def test_impulse_sensitivity_of_a_known_ring():
    period = 1 / 3e9
    charge = 1e-16
    # the first kick lands 5 ps after an edge, inside the guard
    kicks = [2e-9 + 5e-12 + index * (5 * period + period / 5) for index in range(5)]

    def sensitivity(position):
        return 4e13 * math.sin(2 * math.pi * position) + 1e13

    time = np.arange(0, kicks[-1] + 5 * period, STEP / 4)
    phase = time / period
    for kick in kicks:
        position = np.interp(kick, time, phase) % 1.0
        phase = phase + np.where(time > kick, sensitivity(position) * charge / (2 * math.pi), 0.0)
    columns = ring(time, phase)
    found = walk.impulse_sensitivity(time, difference(columns), kicks, charge)
    for position, value in found:
        assert value == pytest.approx(sensitivity(position), abs=2e11)
    assert [position for position, _ in found] == sorted(position for position, _ in found)


def test_levels_through_one_period():
    time = np.arange(0, 3e-9, STEP / 4)
    columns = ring(time, 3e9 * time)
    found = walk.levels(time, columns, 0.0, 2.9e-9, 4)
    assert [position for position, _ in found] == pytest.approx([0, 0.25, 0.5, 0.75], abs=1e-6)
    assert found[1][1][0] == pytest.approx(0.6, abs=1e-3)
    assert found[1][1][1] == pytest.approx(0.4, abs=1e-3)


def test_command_line_reads_a_wrdata_file(tmp_path, capsys):
    time = np.arange(0, 4e-9, STEP)
    columns = ring(time, 3e9 * time)
    table = np.column_stack([array for node in walk.RING_NODES for array in columns[node]])
    path = tmp_path / "walk.txt"
    np.savetxt(path, table)
    assert walk.main(["points", str(path), "--stop", "3.999e-9", "--ends", "3.9e-9"]) == 0
    assert "point 0: 3.000" in capsys.readouterr().out
    assert walk.main(["points", str(path), "--stop", "5e-9", "--ends", "3.9e-9"]) == 1
    path.write_text("garbled\n")
    assert walk.main(["points", str(path), "--stop", "3e-9", "--ends", "2e-9"]) == 1



def test_settling_after_a_step():
    time = np.arange(0, 8e-9, STEP)
    step = 2e-9
    # 5 % low after the step, settling with a 0.5 ns time constant: within 0.1 % after ln(50) of it
    frequency = np.where(time < step, 3e9, 3.2e9 * (1 - 0.05 * np.exp(-(time - step) / 0.5e-9)))
    columns = ring(time, np.cumsum(frequency) * STEP)
    found = walk.settling(time, difference(columns), step, 7.9e-9)
    assert found == pytest.approx(0.5e-9 * math.log(50), abs=0.35e-9)
    assert walk.settling(time, difference(columns), step, 7.9e-9, tolerance=1e-2) < found


def test_settling_without_edges_fails():
    time = np.arange(0, 3e-9, STEP)
    columns = ring(time, 3e9 * time)
    with pytest.raises(MeasureError):
        walk.settling(time, difference(columns), 2e-9, 2.9e-9)


def test_settle_command_prints_the_settling_of_larger_and_smaller_steps(tmp_path, capsys):
    time = np.arange(0, 12e-9, STEP)
    # a control step at 4 ns (5 % low, 0.5 ns) and a band step at 8 ns (3 % high, 0.2 ns)
    frequency = np.where(time < 4e-9, 3e9, 3.2e9 * (1 - 0.05 * np.exp(-(time - 4e-9) / 0.5e-9)))
    frequency = np.where(time < 8e-9, frequency, 3.3e9 * (1 + 0.03 * np.exp(-(time - 8e-9) / 0.2e-9)))
    columns = ring(time, np.cumsum(frequency) * STEP)
    path = tmp_path / "walk.txt"
    np.savetxt(path, np.column_stack([array for node in walk.RING_NODES for array in columns[node]]))
    assert walk.main(["settle", str(path), "--stop", "11.99e-9", "--ends", "4e-9,8e-9,11.99e-9"]) == 0
    output = capsys.readouterr().out
    found = {(name, float(fraction)): float(value) for fraction, name, value in
             re.findall(r"^settle: after (\S+) of the (\w+) probe's step: (\S+) ns$", output, re.M)}
    control = float(re.search(r"^settle_control_ns = (\S+)$", output, re.M)[1])
    band = float(re.search(r"^settle_band_ns = (\S+)$", output, re.M)[1])
    assert control == pytest.approx(0.5 * math.log(50), abs=0.35)
    assert band == pytest.approx(0.2 * math.log(30), abs=0.35)
    assert control > band
    assert found["control", 4] > control > found["control", 0.125]
    assert found["control", 4] == pytest.approx(0.5 * math.log(200), abs=0.35)
    assert found["control", 0.125] == pytest.approx(0.5 * math.log(50 / 8), abs=0.35)
    assert found["band", 4] > band
    assert walk.main(["settle", str(path), "--stop", "11.99e-9", "--ends", "4e-9,8e-9"]) == 1
