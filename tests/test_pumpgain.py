"""Detector-pump gain on made-up held runs"""

import numpy as np
import pytest

from measure import pumpgain
from measure.waveform import MeasureError

PERIOD = 4e-9
STEP = 2e-12
FIRST = 0.5e-9
C1 = 10e-12
C2 = 0.5e-12
OFFSETS = [0, -8e-12, -4e-12, 4e-12, 8e-12, 0]
SKIP, CYCLES, DROP = 2, 3, 1


def schedule(center):
    delays = [center] * SKIP
    for offset in OFFSETS:
        delays += [center + offset] * CYCLES
    return delays


def held_run(charge_of_delay, center=0.0, level=0.35):
    """Columns of a held run whose fb delay follows the walk and whose filter takes
    charge_of_delay(delay) coulombs in a 30 ps ramp at each ref edge."""
    delays = schedule(center)
    stop = FIRST + (len(delays) + 0.5) * PERIOD
    time = np.arange(0, stop + STEP / 2, STEP)

    def square(edges):
        wave = np.zeros_like(time)
        for edge in edges:
            wave += 0.7 * (np.clip((time - edge) / 20e-12, 0, 1) - np.clip((time - edge - PERIOD / 2) / 20e-12, 0, 1))
        return wave

    references = [FIRST + index * PERIOD for index in range(len(delays) + 1)]
    feedbacks = [reference + delay for reference, delay in zip(references, delays + [delays[-1]])]
    charge = np.zeros_like(time)
    for reference, delay in zip(references, delays):
        charge += charge_of_delay(delay) * np.clip((time - reference) / 30e-12, 0, 1)
    volts = level + charge / (C1 + C2)
    # A ripple on vctrl that C1 takes back leaves the filter's whole charge alone
    ripple = 50e-6 * np.sin(2 * np.pi * time / PERIOD)
    vctrl = volts + ripple
    node = volts - ripple * C2 / C1
    return {"ref": (time, square(references)), "fb": (time, square(feedbacks)),
            "vctrl": (time, vctrl), "nz": (time, node)}, stop


def write(path, columns):
    table = np.column_stack([array for name in pumpgain.COLUMNS for array in columns[name]])
    np.savetxt(path, table)


def arguments(path, stop, icp=40e-6):
    return [str(path), "--vdd", "0.7", "--stop", f"{stop:.6e}", "--first", f"{FIRST:g}", "--skip", str(SKIP),
            "--cycles", str(CYCLES), "--drop", str(DROP), "--points", str(len(OFFSETS)),
            "--c1", f"{C1:g}", "--c2", f"{C2:g}", "--icp", f"{icp:g}"]


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_known_slope_gives_known_gain(tmp_path, capsys):
    # 50 fC/ns = 0.05 fC/ps against 40 uA (0.04 fC/ps) is x 1.25, lock at +0.6 ps
    columns, stop = held_run(lambda delay: 50e-6 * (delay - 0.6e-12), center=0.5e-12)
    path = tmp_path / "walk.txt"
    write(path, columns)
    assert pumpgain.main(arguments(path, stop)) == 0
    found = figures(capsys.readouterr().out)
    assert found["gain_ratio"] == pytest.approx(1.25, rel=2e-3)
    assert found["slope_fc_per_ps"] == pytest.approx(0.05, rel=2e-3)
    assert found["lock_delay_ps"] == pytest.approx(0.6, abs=0.02)


def test_double_slope_gives_double_gain(tmp_path, capsys):
    ratios = []
    for slope in (40e-6, 80e-6):
        columns, stop = held_run(lambda delay: slope * delay)
        path = tmp_path / f"walk_{slope:g}.txt"
        write(path, columns)
        assert pumpgain.main(arguments(path, stop)) == 0
        ratios.append(figures(capsys.readouterr().out)["gain_ratio"])
    assert ratios[0] == pytest.approx(1.0, rel=2e-3)
    assert ratios[1] == pytest.approx(2.0, rel=2e-3)


def test_swapped_up_and_down_fails(tmp_path, capsys):
    columns, stop = held_run(lambda delay: -50e-6 * delay)
    path = tmp_path / "swapped.txt"
    write(path, columns)
    assert pumpgain.main(arguments(path, stop)) == 1
    assert "swapped" in capsys.readouterr().err


def test_slope_is_taken_at_the_lock_point():
    # A line through the lock point of slope 1.3 x 40 uA with a curve that is odd about it
    walk = [(delay, 52e-6 * (delay - 1e-12)) for delay in np.linspace(-6e-12, 6e-12, 7)]
    lock, slope = pumpgain.fit(walk)
    assert lock == pytest.approx(1e-12, abs=1e-15)
    assert slope == pytest.approx(52e-6, rel=1e-6)


def test_points_beyond_ten_picoseconds_fail():
    walk = [(delay, 40e-6 * (delay - 3e-12)) for delay in np.linspace(-8e-12, 8e-12, 5)]
    with pytest.raises(MeasureError):
        pumpgain.fit(walk)


def test_too_few_points_fail():
    walk = [(delay, 40e-6 * delay) for delay in np.linspace(-4e-12, 4e-12, 4)]
    with pytest.raises(MeasureError):
        pumpgain.fit(walk)


def test_unequal_inputs_fail():
    with pytest.raises(MeasureError):
        pumpgain.points(np.zeros(20), np.zeros(19), SKIP, CYCLES, DROP, len(OFFSETS))
    with pytest.raises(MeasureError):
        pumpgain.points(np.zeros(19), np.zeros(20), SKIP, CYCLES, DROP, len(OFFSETS))
    columns, _ = held_run(lambda delay: 40e-6 * delay)
    time, node = columns["nz"]
    columns["nz"] = (time[:-1], node[:-1])
    with pytest.raises(MeasureError):
        pumpgain.measure(columns, 0.7, FIRST, SKIP, CYCLES, DROP, len(OFFSETS), C1, C2)


def test_walk_cut_short_fails():
    delays = np.array(schedule(0.0))
    with pytest.raises(MeasureError):
        pumpgain.points(delays[:-2], np.zeros(delays.size - 2), SKIP, CYCLES, DROP, len(OFFSETS))


def test_delay_moving_within_a_point_fails():
    delays = np.array(schedule(0.0))
    delays[SKIP + CYCLES - 1] += 1e-12
    with pytest.raises(MeasureError):
        pumpgain.points(delays, np.zeros(delays.size), SKIP, CYCLES, DROP, len(OFFSETS))


def test_missing_garbled_or_short_wave_fails(tmp_path):
    assert pumpgain.main(arguments(tmp_path / "none.txt", 1e-7)) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0 0.35 0 0.35\n1e-12 0 1e-12 x 1e-12 0.35 1e-12 0.35\n")
    assert pumpgain.main(arguments(garbled, 1e-7)) == 1
    columns, stop = held_run(lambda delay: 40e-6 * delay)
    path = tmp_path / "walk.txt"
    write(path, columns)
    assert pumpgain.main(arguments(path, stop * 1.5)) == 1
    assert pumpgain.main(arguments(path, stop, icp=0.0)) == 1
