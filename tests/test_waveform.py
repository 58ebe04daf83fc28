"""Waveform measurements against signals with known answers"""

import re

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


def test_settle_time_from_the_last_excursion():
    times = 4e-9 * np.arange(6)
    errors = np.array([300e-12, 120e-12, -25e-12, 10e-12, -5e-12, 2e-12])
    assert measure.settle_time(times, errors, 20e-12, 1e-9) == pytest.approx(12e-9 - 1e-9)
    assert measure.settle_time(times, np.full(6, 1e-12), 20e-12, 0.0) == 0.0
    assert measure.settle_time(times, errors[::-1], 20e-12, 0.0) is None


def test_lock_command_prints_the_settle_time(tmp_path, capsys):
    time = np.arange(0, 120e-9, 5e-12)
    table = np.column_stack([time, clock(time, 250e6), time, clock(time, 250e6, delay=12e-12)])
    path = tmp_path / "lock.txt"
    np.savetxt(path, table)
    arguments = ["lock", str(path), "--vdd", "0.7", "--stop", str(time[-1]), "--start", "0"]
    assert measure.main(arguments) == 0
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(0.0, abs=4e-3)
    assert measure.main(arguments + ["--tolerance", "5e-12"]) == 0
    assert "settle_us" not in figures(capsys.readouterr().out)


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
    assert found["power_supply_mw"] == pytest.approx(7.0, rel=1e-3)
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


def test_hold_command_sees_a_correction_that_overshoots(tmp_path, capsys):
    time = np.arange(0, 50e-9, 2e-12)
    # feedback 150 ps late, pulled past lock by the fourth cycle and back by the tenth
    cycles = 250e6 * time
    delay = 150e-12 * np.exp(-cycles / 4) * np.cos(np.pi * cycles / 6)
    feedback = np.interp(time - delay, time, clock(time, 250e6))
    columns = [clock(time, 250e6), feedback, clock(time, 3e9), 0.35 + 1e6 * time, np.full(time.size, 1e-3)]
    table = np.column_stack([column for values in columns for column in (time, values)])
    path = tmp_path / "hold.txt"
    np.savetxt(path, table)
    assert measure.main(["hold", str(path), "--vdd", "0.7", "--stop", str(time[-1]), "--cycles", "10", "--ratio", "12"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["hold_last_drift_ps"] > found["hold_first_drift_ps"]
    assert found["correction_right"] == 1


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


def ring_stages(time, frequency, swing=0.3, middle=0.5):
    """Outputs of a four-stage differential ring, each stage 45 degrees behind the last."""
    outputs = []
    for stage in range(4):
        phase = 2 * np.pi * frequency * time - stage * np.pi / 4
        outputs += [middle + swing / 2 * np.sin(phase), middle - swing / 2 * np.sin(phase)]
    return outputs


def ring_table(time, outputs, clock_values=None, supply=None):
    columns = ([clock_values] if clock_values is not None else []) + outputs + ([supply] if supply is not None else [])
    return np.column_stack([column for values in columns for column in (time, values)])


def test_walk_point_times_a_known_ring():
    time = np.arange(0, 3e-9, 2e-12)
    outputs = ring_stages(time, 3.1e9, swing=0.25)
    frequency, swing = measure.walk_point(time, outputs[0::2], outputs[1::2], 1e-9, 2.9e-9, 4)
    assert frequency == pytest.approx(3.1e9, rel=1e-4)
    assert swing == pytest.approx(0.25, rel=2e-2)


def test_walk_point_takes_the_end_of_the_window():
    # the ring runs at 2 GHz and steps to 2.5 GHz at 2 ns: a window over the step
    # must read the later frequency
    time = np.arange(0, 4e-9, 2e-12)
    phase_time = np.where(time < 2e-9, time, 2e-9 + (time - 2e-9) * 1.25)
    outputs = ring_stages(phase_time, 2e9)
    frequency, _ = measure.walk_point(time, outputs[0::2], outputs[1::2], 1.5e-9, 3.9e-9, 4)
    assert frequency == pytest.approx(2.5e9, rel=1e-3)


def test_walk_point_of_a_dead_window_is_zero():
    time = np.arange(0, 2e-9, 2e-12)
    outputs = [np.full(time.size, 0.5 + 0.1 * (index % 2)) for index in range(8)]
    assert measure.walk_point(time, outputs[0::2], outputs[1::2], 0.5e-9, 1.5e-9, 4) == (0.0, 0.0)


def test_walk_point_refuses_a_window_outside_the_run():
    time = np.arange(0, 2e-9, 2e-12)
    outputs = ring_stages(time, 3e9)
    with pytest.raises(measure.MeasureError):
        measure.walk_point(time, outputs[0::2], outputs[1::2], 1.5e-9, 2.5e-9, 4)


def test_walk_command_prints_each_window(tmp_path, capsys):
    time = np.arange(0, 4e-9, 2e-12)
    phase_time = np.where(time < 2e-9, time, 2e-9 + (time - 2e-9) * 1.5)
    outputs = ring_stages(phase_time, 2e9)
    clock_values = np.where(np.sin(2 * np.pi * 2e9 * phase_time) > 0, 0.7, 0.0)
    path = tmp_path / "walk.txt"
    np.savetxt(path, ring_table(time, outputs, clock_values, np.full(time.size, 2e-3)))
    columns = "ck0,o1p,o1n,o2p,o2n,o3p,o3n,o4p,o4n,supply"
    arguments = ["walk", str(path), "--columns", columns, "--vdd", "0.7", "--stop", str(time[-1]),
                 "--windows", "0,1e-9,1.9e-9,2e-9,3e-9,3.9e-9"]
    assert measure.main(arguments) == 0
    printed = capsys.readouterr().out
    assert [float(value) for value in re.findall(r"frequency_ghz = (\S+)", printed)] == pytest.approx([2.0, 3.0], rel=1e-3)
    assert [float(value) for value in re.findall(r"supply_ma = (\S+)", printed)] == pytest.approx([2.0, 2.0])


def test_walk_command_fails_on_a_clock_that_stops(tmp_path):
    time = np.arange(0, 3e-9, 2e-12)
    outputs = ring_stages(time, 2e9)
    path = tmp_path / "walk.txt"
    np.savetxt(path, ring_table(time, outputs, np.full(time.size, 0.7)))
    arguments = ["walk", str(path), "--columns", "ck0,o1p,o1n,o2p,o2n,o3p,o3n,o4p,o4n", "--vdd", "0.7",
                 "--stop", str(time[-1]), "--windows", "1e-9,2e-9,2.9e-9"]
    assert measure.main(arguments) == 1


@pytest.mark.parametrize("columns, windows", [("o1p,o1n,o2p,o2n,o3p,o3n,o4p", "0,1e-9,2e-9"),
                                              ("o1p,o1n,o2p,o2n,o3p,o3n,o4p,o4n", "0,1e-9"),
                                              ("o1p,o1n,o2p,o2n,o3p,o3n,o4p,o4n", "1.5e-9,1e-9,2e-9")])
def test_walk_command_refuses_garbled_arguments(tmp_path, columns, windows):
    time = np.arange(0, 3e-9, 2e-12)
    path = tmp_path / "walk.txt"
    np.savetxt(path, ring_table(time, ring_stages(time, 2e9)))
    arguments = ["walk", str(path), "--columns", columns, "--vdd", "0.7", "--stop", str(time[-1]), "--windows", windows]
    assert measure.main(arguments) == 1


def test_settling_of_a_ring_that_speeds_up():
    # 2 GHz until 1 ns, then the period shrinks towards 2.5 GHz with a 0.3 ns time constant
    time = np.arange(0, 5e-9, 1e-12)
    rate = 2e9 + 0.5e9 * np.where(time > 1e-9, 1 - np.exp(-(time - 1e-9) / 0.3e-9), 0.0)
    phase_time = np.cumsum(rate / 2e9) * 1e-12
    outputs = ring_stages(phase_time, 2e9)
    seconds = measure.settling(time, outputs[0::2], outputs[1::2], 1e-9, 5e-9, 1e-3)
    # the rate is within 0.1 % of its end after 0.3 ln(0.5/2.5e-3) ns, plus up to one period of averaging
    assert 1.59e-9 < seconds < 1.59e-9 + 0.45e-9
    assert measure.settling(time, outputs[0::2], outputs[1::2], 1e-9, 5e-9, 1e-2) < seconds


def test_settling_refuses_a_ring_still_moving():
    time = np.arange(0, 3e-9, 1e-12)
    phase_time = time + 0.2e9 * time ** 2
    outputs = ring_stages(phase_time, 2e9)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, outputs[0::2], outputs[1::2], 0.5e-9, 3e-9, 1e-3)


def test_settle_command(tmp_path, capsys):
    time = np.arange(0, 4e-9, 2e-12)
    path = tmp_path / "walk.txt"
    np.savetxt(path, ring_table(time, ring_stages(time, 3e9)))
    arguments = ["settle", str(path), "--columns", "o1p,o1n,o2p,o2n,o3p,o3n,o4p,o4n", "--start", "0.5e-9",
                 "--stop", str(time[-1])]
    assert measure.main(arguments) == 0
    # a steady ring settles within its first whole period, a third of a nanosecond
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(1e9 / 3e9, abs=0.05)


def test_hold_command_skips_a_feedback_edge_before_the_release(tmp_path, capsys):
    time, table = hold_table(30e-12, 1e6)
    # fb lifted with a ramped supply between 2.5 and 2.9 ns, before the release at 3 ns
    table[:, 3] = np.where((time > 2.5e-9) & (time < 2.9e-9), 0.7, table[:, 3])
    path = tmp_path / "hold.txt"
    np.savetxt(path, table)
    arguments = ["hold", str(path), "--vdd", "0.7", "--stop", str(time[-1]), "--cycles", "10", "--ratio", "12"]
    assert measure.main(arguments) == 0
    assert figures(capsys.readouterr().out)["count_errors"] == 2
    assert measure.main(arguments + ["--release", "3e-9"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["count_errors"] == 0
    assert found["divided_periods"] == 11


def power_table(current):
    """A 3 GHz clock from 0.1 ns and a supply current sampled with it."""
    time = np.arange(0, 3e-9, 1e-12)
    return time, np.column_stack([time, clock(time, 3e9, delay=0.1e-9), time, current(time)])


def test_clocked_power_of_a_known_current(tmp_path, capsys):
    # 1 mA with a 3 GHz ripple averages to 1 mA over whole periods only
    time, table = power_table(lambda time: 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 3e9 * time))
    path = tmp_path / "power.txt"
    np.savetxt(path, table)
    arguments = ["power", str(path), "--columns", "ckd,metered", "--clock", "ckd", "--supply", "metered",
                 "--vdd", "0.7", "--stop", str(time[-1]), "--after", "1e-9"]
    assert measure.main(arguments + ["--periods", "4"]) == 0
    assert figures(capsys.readouterr().out)["power_mw"] == pytest.approx(0.7, rel=1e-3)


def test_clocked_power_takes_the_window_after_the_given_time(tmp_path, capsys):
    time, table = power_table(lambda time: np.where(time < 1.5e-9, 2e-3, 1e-3))
    path = tmp_path / "power.txt"
    np.savetxt(path, table)
    arguments = ["power", str(path), "--columns", "ckd,metered", "--clock", "ckd", "--supply", "metered",
                 "--vdd", "0.7", "--stop", str(time[-1]), "--periods", "3"]
    assert measure.main(arguments + ["--after", "1.6e-9"]) == 0
    assert figures(capsys.readouterr().out)["power_mw"] == pytest.approx(0.7, rel=1e-3)
    assert measure.main(arguments + ["--after", "0.2e-9"]) == 0
    assert figures(capsys.readouterr().out)["power_mw"] == pytest.approx(1.4, rel=1e-3)


@pytest.mark.parametrize("change", [["--periods", "10"], ["--periods", "0"], ["--clock", "ck0"],
                                    ["--supply", "supply"], ["--stop", "5e-9"]])
def test_clocked_power_refuses_what_it_cannot_measure(tmp_path, change):
    time, table = power_table(lambda time: np.full(time.size, 1e-3))
    path = tmp_path / "power.txt"
    np.savetxt(path, table)
    arguments = {"--columns": "ckd,metered", "--clock": "ckd", "--supply": "metered", "--vdd": "0.7",
                 "--stop": str(time[-1]), "--after": "1e-9", "--periods": "3"}
    arguments[change[0]] = change[1]
    assert measure.main(["power", str(path)] + [part for pair in arguments.items() for part in pair]) == 1


def test_clocked_power_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("0 0.7 0 1e-3\n1e-12 nan 1e-12 1e-3\n")
    assert measure.main(["power", str(path), "--columns", "ckd,metered", "--clock", "ckd", "--supply", "metered",
                         "--vdd", "0.7", "--stop", "1e-12", "--after", "0", "--periods", "1"]) == 1
