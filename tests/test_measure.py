"""Waveform measurements against signals with known answers"""

import numpy as np
import pytest

from model import measure


def clock(time, frequency, delay=0.0, edge=20e-12, vdd=0.7):
    """A clock with linear edges of the given duration."""
    position = ((time - delay) * frequency) % 1.0 / frequency
    half = 0.5 / frequency
    rise = np.clip(position / edge, 0.0, 1.0)
    fall = np.clip((position - half) / edge, 0.0, 1.0)
    return vdd * (rise - fall)


def test_frequency_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.35 + 0.3 * np.sin(2 * np.pi * 3e9 * time)
    assert measure.frequency(time, value, 0.35) == pytest.approx(3e9, rel=1e-4)


def test_frequency_uses_the_last_periods():
    time = np.linspace(0, 4e-9, 40001)
    chirp = 2e9 * time + 0.5 * 0.5e18 * time ** 2
    value = np.sin(2 * np.pi * chirp)
    late = measure.frequency(time, value, 0.0, periods=2)
    assert late > measure.frequency(time, value, 0.0)


def test_rising_and_falling_crossings_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.5).tolist() == [0.5, 2.5]
    assert measure.crossings(time, value, 0.5, rising=False).tolist() == [1.5]


def test_no_oscillation_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.full(100, 0.35), 0.35)


def test_late_feedback_gives_positive_error():
    reference = np.arange(10) * 4e-9
    _, errors = measure.phase_errors(reference, reference + 30e-12)
    assert errors == pytest.approx(np.full(10, 30e-12))
    _, errors = measure.phase_errors(reference, reference - 30e-12)
    assert errors == pytest.approx(np.full(10, -30e-12))


def test_lock_error_picks_the_largest_magnitude_either_order():
    times = np.arange(30) * 4e-9
    errors = np.zeros(30)
    errors[5] = -50e-12
    errors[12], errors[25] = 5e-12, -15e-12
    assert measure.lock_error(times, errors, 20, 4e-9) == pytest.approx(15e-12)
    errors[12], errors[25] = -15e-12, 5e-12
    assert measure.lock_error(times, errors, 20, 4e-9) == pytest.approx(15e-12)
    errors[12] = 3e-12
    assert measure.lock_error(times, errors, 20, 4e-9) == pytest.approx(5e-12)


def test_lock_error_needs_consecutive_cycles():
    times = np.delete(np.arange(30) * 4e-9, 20)
    with pytest.raises(measure.MeasureError):
        measure.lock_error(times, np.zeros(29), 20, 4e-9)


def test_lock_error_needs_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.lock_error(np.arange(5) * 4e-9, np.zeros(5), 20, 4e-9)


def test_average_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert measure.average_power(time, current, 0.7, 5e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-3)
    assert measure.average_power(time, current, 0.7, 0.0, 10e-9) == pytest.approx(1.4e-3, rel=1e-2)


def test_power_window_outside_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.ones(11), 0.7, 5e-9, 20e-9)


def test_lock_command_on_a_written_file(tmp_path, capsys):
    time = np.arange(0, 120e-9, 5e-12)
    reference = clock(time, 250e6)
    feedback = clock(time, 250e6, delay=12e-12)
    supply = np.full(time.size, 10e-3)
    table = np.column_stack([time, reference, time, feedback, time, supply])
    path = tmp_path / "lock.txt"
    np.savetxt(path, table)
    assert measure.main(["lock", str(path), "--vdd", "0.7"]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line and not line.startswith("loop:"))
    assert float(figures["lock_error_ps"]) == pytest.approx(12, abs=0.2)
    assert float(figures["power_analog_mw"]) == pytest.approx(7.0, rel=1e-3)


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "0 0.1 0 0.2 0 nan\n1 0.1 1 0.2 1 0.3\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    assert measure.main(["lock", str(path), "--vdd", "0.7"]) == 1


def test_missing_file_fails(tmp_path):
    assert measure.main(["lock", str(tmp_path / "absent.txt"), "--vdd", "0.7"]) == 1
