"""Model against transistors on made-up phase steps"""

import dataclasses

import numpy as np
import pytest

from model import step
from model.bands import BandTable
from model.cycle import LoopParameters

VOLTS = [0.2, 0.275, 0.35, 0.425, 0.5]


def table(kvco=2e9):
    return BandTable({10: [(v, 3.0e9 + kvco * (v - 0.35)) for v in VOLTS]}, vdd=0.7, vlo=0.2, vhi=0.5)


def response(parameters, cycles=11, kvco=2e9):
    return step.model_errors(table(kvco), parameters, 10, 12, 3, 0.35, 60e-12, cycles)


def test_identical_waves_give_zero():
    errors = response(LoopParameters())
    assert step.mismatch_pct(errors[1:], errors[1:]) == 0.0


def test_the_step_is_corrected():
    errors = response(LoopParameters())
    assert errors[0] == pytest.approx(60e-12, abs=0.1e-12)
    assert abs(errors[-1]) < 40e-12
    assert errors[-1] < errors[1]


@pytest.mark.parametrize("change", [dict(icp_a=82e-6), dict(r_ohm=16e3), dict(kvco=4e9)])
def test_a_model_with_twice_the_gain_is_caught(change):
    nominal = response(LoopParameters())
    gains = dict(change)
    kvco = gains.pop("kvco", 2e9)
    doubled = response(dataclasses.replace(LoopParameters(), **gains), kvco=kvco)
    found = step.mismatch_pct(nominal[1:], doubled[1:])
    print(f"step: {change} gives {found:.1f} %")
    assert found > 20


def test_mismatch_either_way_round():
    nominal = np.array(response(LoopParameters())[1:])
    assert step.mismatch_pct(nominal, 1.1 * nominal) == pytest.approx(10.0)
    assert step.mismatch_pct(1.1 * nominal, nominal) == pytest.approx(100 / 11, rel=1e-9)


@pytest.mark.parametrize("transistor,model", [
    ([1e-12, 2e-12], [1e-12]),
    ([0.0, 0.0], [1e-12, 2e-12]),
    ([1e-12, float("nan")], [1e-12, 2e-12]),
])
def test_garbled_samples_fail(transistor, model):
    with pytest.raises(step.StepError):
        step.mismatch_pct(transistor, model)


def wave(path, errors, vdd=0.7, period=4e-9, start=1e-9):
    """A wrdata file of ref and fb clocks whose fb edges trail ref by the given errors."""
    time = np.arange(0, start + (len(errors) + 0.5) * period, 1e-12)

    def clock(edges):
        value = np.zeros(time.size)
        for edge in edges:
            value += np.clip((time - edge) / 20e-12, 0, 1) - np.clip((time - edge - period / 2) / 20e-12, 0, 1)
        return vdd * value

    reference = start + period * np.arange(len(errors))
    columns = [clock(reference), clock(reference + np.asarray(errors)), np.zeros(time.size), np.zeros(time.size),
               np.zeros(time.size)]
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]))
    return time[-1]


def arguments(path, stop):
    return [str(path), "--vdd", "0.7", "--stop", f"{stop:.6e}", "--band", "10", "--ratio", "12", "--vstart", "0.35",
            "--volts", ",".join(map(str, VOLTS)), "--ghz", ",".join(str(3.0 + 2 * (v - 0.35)) for v in VOLTS),
            "--icp", ",".join(["41e-6"] * 5), "--filter", "8e3,10e-12,0.5e-12"]


def test_command_line_against_its_own_model(tmp_path, capsys):
    errors = response(LoopParameters(), cycles=11)
    path = tmp_path / "hold.txt"
    stop = wave(path, errors)
    assert step.main(arguments(path, stop)) == 0
    output = capsys.readouterr().out
    value = float(output.split("step_mismatch_pct = ")[1])
    assert value < 1.0


def test_command_line_catches_a_slower_loop(tmp_path, capsys):
    errors = response(LoopParameters(icp_a=20e-6), cycles=11)
    path = tmp_path / "hold.txt"
    stop = wave(path, errors)
    assert step.main(arguments(path, stop)) == 0
    assert float(capsys.readouterr().out.split("step_mismatch_pct = ")[1]) > 20


def test_command_line_with_a_short_wave_fails(tmp_path):
    path = tmp_path / "hold.txt"
    stop = wave(path, response(LoopParameters()))
    assert step.main(arguments(path, stop * 2)) == 1


def test_static_offset_sets_where_the_model_settles():
    errors = step.model_errors(table(), LoopParameters(static_offset_s=-7e-12), 10, 12, 3, 0.35, 60e-12, 400)
    assert errors[-1] == pytest.approx(-7e-12, abs=0.2e-12)
    errors = step.model_errors(table(), LoopParameters(static_offset_s=5e-12), 10, 12, 3, 0.35, -30e-12, 400)
    assert errors[-1] == pytest.approx(5e-12, abs=0.2e-12)


def test_gain_ratio_reaches_the_model_or_fails(tmp_path, capsys):
    errors = response(LoopParameters(), cycles=11)
    path = tmp_path / "hold.txt"
    stop = wave(path, errors)
    assert step.main(arguments(path, stop) + ["--gain-ratio", "1.0"]) == 0
    assert float(capsys.readouterr().out.split("step_mismatch_pct = ")[1]) < 1.0
    code = step.main(arguments(path, stop) + ["--gain-ratio", "1.32"])
    if "gain_ratio" in {field.name for field in dataclasses.fields(LoopParameters)}:
        assert code == 0
        assert float(capsys.readouterr().out.split("step_mismatch_pct = ")[1]) > 5
    else:
        print("step: LoopParameters has no gain_ratio, so a ratio other than 1.0 must fail")
        assert code == 1


def test_feedback_before_the_release_is_left_out(tmp_path, capsys):
    errors = response(LoopParameters(), cycles=11)
    path = tmp_path / "hold.txt"
    stop = wave(path, [-0.95e-9] + list(errors), start=1e-9)
    print("step: an fb lift at 50 ps and a ref edge one period ahead of the step")
    assert step.main(arguments(path, stop) + ["--release", "1e-9"]) == 0
    assert float(capsys.readouterr().out.split("step_mismatch_pct = ")[1]) < 1.0
    code = step.main(arguments(path, stop))
    assert code == 1 or float(capsys.readouterr().out.split("step_mismatch_pct = ")[1]) > 20
