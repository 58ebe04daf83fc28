"""Waveform measurements against signals with known answers"""

import numpy as np
import pytest

from measure import waveform as measure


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


def figures(printed):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in printed.splitlines() if " = " in line and ":" not in line)}


@pytest.mark.parametrize("sign", [1, -1])
def test_static_offset_is_the_mean_of_the_last_cycles(sign):
    times = np.arange(30) * 4e-9
    errors = np.full(30, sign * 50e-12)
    errors[10:] = sign * np.array([3e-12, 9e-12] * 10)
    assert measure.static_offset(times, errors, 20, 4e-9) == pytest.approx(sign * 6e-12)
    assert measure.static_offset(times, errors, 19, 4e-9) == pytest.approx(sign * (6e-12 + 3e-12 / 19))


def test_static_offset_needs_consecutive_cycles():
    times = np.delete(np.arange(30) * 4e-9, 25)
    with pytest.raises(measure.MeasureError):
        measure.static_offset(times, np.zeros(29), 20, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.static_offset(np.arange(10) * 4e-9, np.zeros(10), 20, 4e-9)


def test_counts_per_period():
    clock_edges = np.arange(100) * 1.0
    divided = np.array([0.5, 12.5, 24.5, 35.5])
    assert measure.counts_per_period(clock_edges, divided).tolist() == [12, 12, 11]


def test_lock_command_on_a_written_file(tmp_path, capsys):
    time = np.arange(0, 120e-9, 5e-12)
    table = np.column_stack([time, clock(time, 250e6), time, clock(time, 250e6, delay=12e-12)])
    path = tmp_path / "lock.txt"
    np.savetxt(path, table)
    assert measure.main(["lock", str(path), "--vdd", "0.7", "--stop", str(time[-1])]) == 0
    found = figures(capsys.readouterr().out)
    assert found["lock_error_ps"] == pytest.approx(12, abs=0.2)
    assert found["static_offset_ps"] == pytest.approx(12, abs=0.2)


def test_a_run_that_ended_early_fails(tmp_path):
    time = np.arange(0, 120e-9, 5e-12)
    table = np.column_stack([time, clock(time, 250e6), time, clock(time, 250e6)])
    path = tmp_path / "lock.txt"
    np.savetxt(path, table)
    assert measure.main(["lock", str(path), "--vdd", "0.7", "--stop", "200e-9"]) == 1


def hold_table(delay, slope):
    """Reference, a feedback clock delay seconds late, a clock of twelve times
    the reference, a control ramp and 10 mA of supply."""
    time = np.arange(0, 50e-9, 2e-12)
    return time, np.column_stack([time, clock(time, 250e6), time, clock(time, 250e6, delay=delay),
                                  time, clock(time, 3e9, delay=delay), time, 0.35 + slope * time,
                                  time, np.full(time.size, 10e-3)])


def test_hold_command_counts_and_correction(tmp_path, capsys):
    time, table = hold_table(30e-12, 1e6)
    path = tmp_path / "hold.txt"
    np.savetxt(path, table)
    arguments = ["hold", str(path), "--vdd", "0.7", "--stop", str(time[-1]), "--cycles", "10"]
    assert measure.main(arguments + ["--ratio", "12"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["count_errors"] == 0
    assert found["power_analog_mw"] == pytest.approx(7.0, rel=1e-3)
    assert found["hold_vctrl_step_mv"] > 0
    # a constant error has no period error to shrink, so it is no correction
    assert found["correction_right"] == 0
    assert measure.main(arguments + ["--ratio", "11"]) == 0
    assert figures(capsys.readouterr().out)["count_errors"] == found["divided_periods"]


def test_hold_command_sign_of_the_correction(tmp_path, capsys):
    time, table = hold_table(30e-12, -1e6)
    path = tmp_path / "hold.txt"
    np.savetxt(path, table)
    assert measure.main(["hold", str(path), "--vdd", "0.7", "--stop", str(time[-1]), "--cycles", "10", "--ratio", "12"]) == 0
    assert figures(capsys.readouterr().out)["hold_vctrl_step_mv"] < 0


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "0 0.1 0 nan\n1 0.1 1 0.3\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    assert measure.main(["lock", str(path), "--vdd", "0.7", "--stop", "1e-9"]) == 1


def test_missing_file_fails(tmp_path):
    assert measure.main(["lock", str(tmp_path / "absent.txt"), "--vdd", "0.7", "--stop", "1e-9"]) == 1


def test_edges_command_prints_rising_edges(tmp_path, capsys):
    time = np.arange(0, 20e-9, 2e-12)
    table = np.column_stack([time, clock(time, 250e6, delay=1e-9), time, clock(time, 500e6)])
    path = tmp_path / "edges.txt"
    np.savetxt(path, table)
    assert measure.main(["edges", str(path), "--column", "ref", "--columns", "ref,fb", "--vdd", "0.7", "--stop", str(time[-1])]) == 0
    edges = [float(line) for line in capsys.readouterr().out.split()]
    assert edges == pytest.approx([1e-9 + 10e-12 + k * 4e-9 for k in range(5)], abs=1e-12)


def test_hold_command_sees_a_shrinking_period_error(tmp_path, capsys):
    time = np.arange(0, 50e-9, 2e-12)
    # feedback late by 20 ps a cycle at first, then by less and less
    delay = 20e-12 * 250e6 * time - 0.5 * 20e-12 * (250e6 * time) ** 2 / 12
    feedback = np.interp(time - delay, time, clock(time, 250e6))
    columns = [clock(time, 250e6), feedback, clock(time, 3e9), 0.35 + 1e6 * time, np.full(time.size, 1e-3)]
    table = np.column_stack([column for values in columns for column in (time, values)])
    path = tmp_path / "hold.txt"
    np.savetxt(path, table)
    arguments = ["hold", str(path), "--vdd", "0.7", "--stop", str(time[-1]), "--cycles", "10", "--ratio", "12"]
    assert measure.main(arguments) == 0
    found = figures(capsys.readouterr().out)
    assert found["hold_first_drift_ps"] > found["hold_last_drift_ps"] > 0
    assert found["correction_right"] == 1
    # the same run with the control voltage falling is the wrong sign
    table[:, 7] = 0.35 - 1e6 * time
    np.savetxt(path, table)
    assert measure.main(arguments) == 0
    assert figures(capsys.readouterr().out)["correction_right"] == 0
