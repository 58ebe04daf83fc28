"""Kvco x Icp over the window on made-up ring tables and pump sweeps"""

import json

import numpy as np
import pytest

from measure import gain
from measure.waveform import MeasureError
from model.bands import BandTable


def table(points_by_band, vdd=0.7):
    return BandTable({band: points for band, points in points_by_band.items()}, vdd, 0.2, vdd - 0.2)


def sweep(current):
    volts = np.linspace(0.2, 0.5, 31)
    return volts, np.array([current(v) for v in volts])


def test_flat_pump_on_a_straight_curve_gives_one():
    volts, icp = sweep(lambda v: 40e-6)
    curves = gain.gain_curves(table({10: [[0.2, 2.6e9], [0.5, 3.2e9]]}), volts, icp)
    points, gains = curves[10]
    assert gain.spread(gains) == pytest.approx(1.0)
    assert gains[0] == pytest.approx(2e9 * 40e-6)


def quadratic(a, b, c):
    return [[v, a + b * v + c * v * v] for v in (0.2, 0.275, 0.35, 0.425, 0.5)]


def test_kvco_is_the_derivative_of_the_curve():
    # f = 1 GHz + 2 GHz/V v + 3 GHz/V^2 v^2, so Kvco = 2 + 6 v GHz/V
    volts, icp = sweep(lambda v: 30e-6)
    _, gains = gain.gain_curves(table({12: quadratic(1e9, 2e9, 3e9)}), volts, icp)[12]
    assert gains[0] == pytest.approx(3.2e9 * 30e-6)
    assert gains[-1] == pytest.approx(5.0e9 * 30e-6)
    assert gain.spread(gains) == pytest.approx(5.0 / 3.2)


def test_pump_shaped_to_the_inverse_slope_is_flat():
    volts, icp = sweep(lambda v: 60e-6 / (2 + 6 * v))
    _, gains = gain.gain_curves(table({12: quadratic(1e9, 2e9, 3e9)}), volts, icp)[12]
    assert gain.spread(gains) == pytest.approx(1.0)


def test_worse_band_is_not_hidden_by_a_flat_one():
    volts, icp = sweep(lambda v: 30e-6)
    curves = gain.gain_curves(table({10: [[0.2, 2.6e9], [0.5, 3.2e9]], 12: quadratic(1e9, 2e9, 3e9)}), volts, icp)
    assert gain.spread(curves[10][1]) == pytest.approx(1.0)
    assert gain.spread(curves[12][1]) == pytest.approx(5.0 / 3.2)


def test_spread_is_greatest_over_least_in_either_order():
    assert gain.spread(np.array([1.0, 2.5])) == pytest.approx(2.5)
    assert gain.spread(np.array([2.5, 1.0])) == pytest.approx(2.5)


def test_pump_current_is_the_mean_of_source_and_sink():
    volts = np.linspace(0.2, 0.5, 4)
    up = np.column_stack((volts, np.full(4, 30e-6)))
    down = np.column_stack((volts, np.full(4, 50e-6)))
    _, icp = gain.pump_current(up, down)
    assert icp == pytest.approx(np.full(4, 40e-6))


@pytest.mark.parametrize("case", ["shifted", "dead"])
def test_bad_pump_sweeps_fail(case):
    volts = np.linspace(0.2, 0.5, 4)
    up = np.column_stack((volts, np.full(4, 30e-6)))
    down = np.column_stack((volts + (0.01 if case == "shifted" else 0.0), np.full(4, 30e-6)))
    if case == "dead":
        down[2, 1] = 0.0
    with pytest.raises(MeasureError):
        gain.pump_current(up, down)


def test_sweep_short_of_the_window_fails():
    volts = np.linspace(0.2, 0.4, 21)
    with pytest.raises(MeasureError):
        gain.gain_curves(table({10: [[0.2, 2.6e9], [0.5, 3.2e9]]}), volts, np.full(21, 40e-6))


def test_falling_band_fails():
    volts, icp = sweep(lambda v: 40e-6)
    with pytest.raises(MeasureError):
        gain.gain_curves(table({10: [[0.2, 3.2e9], [0.5, 2.6e9]]}), volts, icp)


def write_sweep(path, volts, values):
    path.write_text("".join(f" {v:.6e}  {i:.6e}\n" for v, i in zip(volts, values)))


def test_command_line(tmp_path, capsys):
    bands = {"source": "made up", "generated_by": "tests", "vdd": 0.7, "vlo": 0.2, "vhi": 0.5,
             "bands": {"12": quadratic(1e9, 2e9, 3e9)}}
    (tmp_path / "bands.json").write_text(json.dumps(bands))
    volts = np.linspace(0.2, 0.5, 31)
    write_sweep(tmp_path / "up.txt", volts, np.full(31, 30e-6))
    write_sweep(tmp_path / "down.txt", volts, np.full(31, 30e-6))
    assert gain.main([str(tmp_path / name) for name in ("bands.json", "up.txt", "down.txt")]) == 0
    output = capsys.readouterr().out
    assert "gain: band 12" in output
    assert "gain_spread_max = 1.5625" in output


def test_command_line_with_a_garbled_sweep_fails(tmp_path, capsys):
    bands = {"vdd": 0.7, "vlo": 0.2, "vhi": 0.5, "bands": {"12": [[0.2, 2.0e9], [0.5, 2.6e9]]}}
    (tmp_path / "bands.json").write_text(json.dumps(bands))
    (tmp_path / "up.txt").write_text("0.2 3e-5\n0.3 three\n")
    write_sweep(tmp_path / "down.txt", [0.2, 0.3], [3e-5, 3e-5])
    assert gain.main([str(tmp_path / name) for name in ("bands.json", "up.txt", "down.txt")]) == 1
    assert "gain_spread_max" not in capsys.readouterr().out


def test_command_line_without_a_table_fails(tmp_path):
    volts = np.linspace(0.2, 0.5, 31)
    write_sweep(tmp_path / "up.txt", volts, np.full(31, 30e-6))
    write_sweep(tmp_path / "down.txt", volts, np.full(31, 30e-6))
    assert gain.main([str(tmp_path / "missing.json"), str(tmp_path / "up.txt"), str(tmp_path / "down.txt")]) == 1


def test_nine_point_walk_keeps_a_late_rise():
    # f flat in slope up to 0.35 V and rising as a quartic above, walked at nine points
    volts = np.linspace(0.2, 0.5, 9)
    points = [[v, 2e9 + 1.6e9 * v + 2e10 * max(0.0, v - 0.35) ** 3] for v in volts]
    sweep_volts, icp = sweep(lambda v: 30e-6)
    _, gains = gain.gain_curves(table({11: points}), sweep_volts, icp)[11]
    assert gains[0] / gains[15] == pytest.approx(1.0, abs=0.03)
    assert gains[-1] / gains[15] == pytest.approx((1.6 + 6e10 * 0.15 ** 2 / 1e9) / 1.6, rel=0.05)


def test_window_of_the_table_keeps_the_table():
    ring = table({12: quadratic(1e9, 2e9, 3e9)}, vdd=0.7)
    assert gain.within(ring, 0.2, 0.7 - 0.2) is ring


def test_narrower_window_fits_only_the_points_inside():
    # the point at 0.5 V is far off the quadratic, so a fit that took it would not be flat
    points = quadratic(1e9, 2e9, 3e9)[:-1] + [[0.5, 9e9]]
    cut = gain.within(table({12: points}, vdd=0.7), 0.2, 0.45)
    assert cut.curves[12].volts == pytest.approx([0.2, 0.275, 0.35, 0.425])
    assert (cut.vlo, cut.vhi) == pytest.approx((0.2, 0.425))
    volts = np.linspace(0.2, 0.45, 31)
    _, gains = gain.gain_curves(cut, volts, 60e-6 / (2 + 6 * volts))[12]
    assert gain.spread(gains) == pytest.approx(1.0)
    assert volts[volts <= 0.425 + 1e-6].size == gains.size


def test_wider_window_stops_where_the_curves_end():
    cut = gain.within(table({12: quadratic(1e9, 2e9, 3e9)}, vdd=0.7), 0.2, 0.55)
    assert (cut.vlo, cut.vhi) == pytest.approx((0.2, 0.5))
    volts = np.linspace(0.2, 0.55, 31)
    points, _ = gain.gain_curves(cut, volts, np.full(31, 30e-6))[12]
    assert points.max() <= 0.5 + 1e-6


def test_window_with_too_few_points_fails():
    with pytest.raises(MeasureError, match="2 measured points"):
        gain.within(table({12: quadratic(1e9, 2e9, 3e9)}, vdd=0.7), 0.2, 0.3)


def test_command_line_names_the_span_it_used(tmp_path, capsys):
    bands = {"vdd": 0.735, "vlo": 0.2, "vhi": 0.535,
             "bands": {"12": [[v, 1e9 + 2e9 * v] for v in np.linspace(0.2, 0.535, 9)]}}
    (tmp_path / "bands.json").write_text(json.dumps(bands))
    volts = np.linspace(0.2, 0.465, 31)
    write_sweep(tmp_path / "up.txt", volts, np.full(31, 30e-6))
    write_sweep(tmp_path / "down.txt", volts, np.full(31, 30e-6))
    paths = [str(tmp_path / name) for name in ("bands.json", "up.txt", "down.txt")]
    assert gain.main(paths) == 1
    capsys.readouterr()
    assert gain.main(paths + ["--window", "0.2", "0.465"]) == 0
    output = capsys.readouterr().out
    assert "7 of their 9 points fitted, Kvco x Icp over 0.200 to 0.451 V of the run's 0.200 to 0.465 V window" in output
    assert "gain_spread_max = 1.0000" in output


def test_command_line_with_the_table_window_prints_no_span(tmp_path, capsys):
    bands = {"vdd": 0.7, "vlo": 0.2, "vhi": 0.5, "bands": {"12": quadratic(1e9, 2e9, 3e9)}}
    (tmp_path / "bands.json").write_text(json.dumps(bands))
    volts = np.linspace(0.2, 0.5, 31)
    write_sweep(tmp_path / "up.txt", volts, np.full(31, 30e-6))
    write_sweep(tmp_path / "down.txt", volts, np.full(31, 30e-6))
    paths = [str(tmp_path / name) for name in ("bands.json", "up.txt", "down.txt")]
    assert gain.main(paths + ["--window", "0.2", str(0.7 - 0.2)]) == 0
    output = capsys.readouterr().out
    assert "points fitted" not in output
    assert "gain_spread_max = 1.5625" in output
