"""Model bench: its plan of measurements and its figures on a made-up log"""

import math
import re

import numpy as np
import pytest

from model import bench
from model.figures import BenchLog

VOLTS = [0.2, 0.275, 0.35, 0.425, 0.5]


def frequency(band, volts, scale=1.0):
    """0.3 GHz a band at vref, Kvco/f of 0.67 per volt."""
    return scale * band * 0.3e9 * (1 + 0.667 * (volts - 0.35))


def base():
    lines = ["vdd_v = 0.7", "vlo_v = 0.2", "vref_v = 0.35", "vhi_v = 0.5", "filter_r_ohm = 8000",
             "filter_c1_pf = 10", "filter_c2_pf = 0.5", "preset_kohm = 9.8", "hold_leak_na = -0.05", "wake_ns = 2.1",
             "trim_ratio_7 = 1.5", "settle_band_ns = 0.8", "settle_control_ns = 2.5",
             "settle: after 2 of the band probe's step: 1.0 ns", "settle: after 0.5 of the band probe's step: 0.5 ns",
             "settle: after 2 of the control probe's step: 3.0 ns", "settle: after 0.5 of the control probe's step: 2.0 ns",
             "gain_ratio = 1.0"]
    lines += [f"pump: at {volts:.3f} V: 41.000 uA" for volts in np.arange(0.15, 0.551, 0.05)]
    lines += [f"leak: at {volts:.3f} V: -0.05000 nA" for volts in np.arange(0.15, 0.551, 0.05)]
    return lines


def ring(bands, volts=VOLTS):
    return [f"ring: band {band:2d} at {point:.3f} V: {frequency(band, point) / 1e9:.4f} GHz"
            for band in bands for point in volts]


def drift(temperature, scale):
    """Every band at both window ends, scale times its frequency at the corner."""
    return [f"ring: band {band:2d} at {point:.3f} V: {scale * frequency(band, point) / 1e9:.4f} GHz at {temperature:g} C"
            for band in range(6, 14) for point in (0.2, 0.5)]


def noise():
    frequencies = np.logspace(3, 9.5, 33)
    lines = ["noise: frequencies: " + " ".join(f"{value:.6g}" for value in frequencies)]
    for name in ("common", "differential"):
        for index in range(16):
            lines.append(f"noise: ring {name} at {index / 16:.4f} of the cycle: "
                         + " ".join(f"{1e-23 * (1 + 1e6 / value):.6g}" for value in frequencies))
    lines.append("noise: pump on: " + " ".join(f"{1e-23 * (1 + 1e5 / value):.6g}" for value in frequencies))
    lines += [f"isf: at {index / 20:.4f} of the cycle: {2e13 * math.sin(2 * math.pi * index / 20) + 1e12:.6e} rad/C"
              for index in range(20)]
    lines += ["pfd_reset_ps = 31.7", "pfd_slope_v_per_ps = 0.02", "pfd_stage_noise_uv = 300"]
    return lines


def request(lines, temperature=25.0):
    return bench.next_request(BenchLog("\n".join(lines)), temperature)


def points(text):
    return [tuple(float(value) for value in item.split(":")) for item in text.split()[3].split(",")]


def test_first_walk_takes_the_guess_at_vref_and_two_probes_of_settling():
    found = request(base())
    assert found.startswith("walk ring_first corner ")
    assert points(found) == [(10, 0.35, bench.DWELL_START), (10, 0.5, bench.DWELL_PROBE), (11, 0.5, bench.DWELL_PROBE)]


def dwells_of(text):
    return [float(item.split(":")[2]) for item in text.split()[3].split(",")]


def test_dwells_follow_the_measured_settling_within_bounds():
    log = BenchLog("\n".join(base()))
    settling = bench.Settling(log)
    assert settling.park == pytest.approx(4.6e-9)
    # band 10 runs 3.0 GHz at vref: two periods at 80 % of that take 0.833 ns
    found = bench._walk("walk", None, [(10, 0.35, None), (10, 0.5, None), (11, 0.5, None), (13, 0.5, None),
                                       (13, 0.2, None)], settling, {10: 3.0e9, 11: 3.3e9, 20: 6.0e9})
    # from park, after the probe's control step, after the probe's band step, after a band step of
    # 1.8 times the probe's, and after a control step twice the probe's; band 13 is timed at 3.9 GHz,
    # scaled from band 11
    assert dwells_of(found) == pytest.approx([bench.DWELL_MOST, 3.333e-9, 1.558e-9, 1.641e-9, 3.641e-9], rel=3e-3)


def test_smaller_steps_take_the_shorter_settling():
    settling = bench.Settling(BenchLog("\n".join(base())))
    assert settling.step((10, 0.35), (10, 0.425)) == pytest.approx(2.0e-9)
    assert settling.step((10, 0.35), (10, 0.5)) == pytest.approx(2.5e-9)
    assert settling.step((10, 0.5), (10, 0.35)) == pytest.approx(2.5e-9)
    assert settling.step((20, 0.35), (21, 0.35)) == pytest.approx(0.5e-9)
    assert settling.step((20, 0.35), (22, 0.35)) == pytest.approx(0.8e-9)
    assert settling.step((10, 0.35), (10, 0.35)) == 0.0
    # both at once take the longer, and a step beyond every listed fraction the longest dwell
    assert settling.step((10, 0.35), (11, 0.425)) == pytest.approx(2.0e-9)
    assert settling.step((10, 0.35), (30, 0.35)) == bench.DWELL_MOST


def test_drift_walks_settle_to_twice_the_tolerance():
    settling = bench.Settling(BenchLog("\n".join(base())))
    # a control step of the whole window is twice the probe's, and half of that is listed
    assert settling.step((10, 0.2), (10, 0.5)) == pytest.approx(3.0e-9)
    assert settling.step((10, 0.2), (10, 0.5), bench.DRIFT_TOLERANCE) == pytest.approx(2.5e-9)
    assert settling.step((20, 0.2), (22, 0.2)) == pytest.approx(0.8e-9)
    assert settling.step((20, 0.2), (22, 0.2), bench.DRIFT_TOLERANCE) == pytest.approx(0.5e-9)
    found = request(base() + ring(range(6, 14)))
    assert found.startswith("walk drift_m40c -40 ")
    walked = [(int(band), volts, None) for band, volts, _ in points(found)]
    corner = bench._plan(walked, settling, {band: frequency(band, 0.35) for band in range(6, 14)})
    assert sum(dwells_of(found)) < sum(dwell for _, _, dwell in corner)


def test_unsettled_or_missing_settling_fails_safe():
    slow = BenchLog("\n".join(base() + ["settle_band_ns = 3.95", "settle_control_ns = 0.1"]))
    assert bench._walk("walk", None, [(10, 0.35, None), (11, 0.35, None)], bench.Settling(slow), {}).endswith(
        "11:0.350:5e-09")
    with pytest.raises(Exception):
        bench.Settling(BenchLog("\n".join(line for line in base() if not line.startswith("settle_band"))))
    with pytest.raises(bench.BenchError):
        bench.Settling(BenchLog("\n".join(base() + ["settle: after two of the band probe's step: 1 ns"])))


def test_corner_walk_takes_vref_around_every_target_then_the_picked_bands():
    found = request(base() + ring([10], [0.35]))
    assert found.startswith("walk ring_vref corner ")
    walked = points(found)
    # 2.0 to 3.75 GHz at 0.3 GHz a code: codes 6.7 to 12.5, and one more on each side
    assert [int(band) for band, _, _ in walked] == [5, 6, 7, 8, 9, 11, 12, 13, 14]
    assert all(volts == 0.35 for _, volts, _ in walked)
    assert walked[0][2] == bench.DWELL_MOST
    # 11 to 12 is a step of 0.91 of the probe's: 0.8 ns and two periods at 80 % of 3.6 GHz
    assert walked[6][2] == pytest.approx(0.8e-9 + 2 / (0.8 * 3.6e9), rel=5e-3)

    found = request(base() + ring(range(6, 14), [0.35]))
    assert found.startswith("walk ring_window corner ")
    walked = points(found)
    # 2.0 GHz lies nearer band 7 (2.1) than band 6 (1.8), and 3.75 GHz nearer band 12 (3.6) than 13 (3.9)
    assert sorted({int(band) for band, _, _ in walked}) == list(range(7, 13))
    assert len(walked) == 6 * 4
    # band steps settle sooner than control steps here, so the walk goes level by level, and the
    # measured vref level does not break the snake
    order = [(band, 0.2) for band in range(7, 13)] + [(band, 0.275) for band in range(12, 6, -1)]
    order += [(band, 0.425) for band in range(7, 13)] + [(band, 0.5) for band in range(12, 6, -1)]
    assert [(int(band), volts) for band, volts, _ in walked] == order
    assert walked[6][2] == pytest.approx(2.0e-9 + 2 / (0.8 * 3.6e9), rel=5e-3)


def test_slow_band_steps_walk_band_by_band():
    lines = [line for line in base() if not line.startswith("settle")]
    lines += ["settle_band_ns = 3.0", "settle_control_ns = 0.4"]
    walked = points(request(lines + ring(range(6, 14), [0.35])))
    assert [(int(band), volts) for band, volts, _ in walked[:5]] == [(7, 0.2), (7, 0.275), (7, 0.425), (7, 0.5), (8, 0.5)]


def test_drift_takes_every_picked_band_at_both_window_ends():
    lines = base() + ring(range(6, 14))
    cold = request(lines)
    assert cold.startswith("walk drift_m40c -40 ")
    walked = [(int(band), volts) for band, volts, _ in points(cold)]
    # up the bands at vlo, then down them at vhi, so that one step changes vctrl
    assert walked == [(band, 0.2) for band in range(7, 13)] + [(band, 0.5) for band in range(12, 6, -1)]
    hot = request(lines + drift(-40, 1.01))
    assert hot.startswith("walk drift_125c 125 ")
    assert request(lines + drift(-40, 1.01) + drift(125, 0.99)).startswith("isf isf 10 ")


def test_slow_corner_drifts_to_the_cold_end_only_and_takes_no_noise():
    lines = base() + ring(range(6, 14))
    assert request(lines, 125).startswith("walk drift_m40c -40 ")
    assert request(lines + drift(-40, 1.01), 125) == "done"
    assert request(lines, -40).startswith("walk drift_125c 125 ")


def test_done_after_the_noise():
    lines = base() + ring(range(6, 14)) + drift(-40, 1.01) + drift(125, 0.99) + noise()
    assert request(lines) == "done"


def test_gain_is_asked_at_the_lock_point_after_the_drift_walks():
    lines = [line for line in base() if not line.startswith("gain_ratio")] + ring(range(6, 14))
    asked = request(lines + drift(-40, 1.01), 125).split()
    # band 10 runs 3 GHz at vref, where N = 12 locks, at the code that its count gives
    _, code = bench.trim.code_from_frequencies(frequency(10, 0.2), frequency(10, 0.5), 12)
    assert asked[0] == "gain" and asked[1] == "10" and float(asked[2]) == pytest.approx(0.35, abs=1e-3)
    assert asked[3] == str(code)
    assert request(lines + drift(-40, 1.01) + ["gain_ratio = 1.05"], 125) == "done"


def run_figures(lines, temperature, capsys):
    bench.figures(BenchLog("\n".join(lines)), "tt_0p70v_25c", temperature)
    output = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}, output


def test_figures_of_the_made_up_ring(capsys):
    print("model bench: figures of a ring with Kvco/f of 0.67 per volt")
    lines = base() + ring(range(6, 14)) + drift(-40, 1.01) + drift(125, 0.99) + noise()
    found, output = run_figures(lines, 25.0, capsys)
    # Kvco/N is near 0.67 * 250 MHz per volt in every band, so the loop is near the budget's 14 MHz
    assert 10 < found["bw_min_mhz"] < found["bw_max_mhz"] < 20
    assert 50 < found["pm_min_deg"] < 70
    assert 1.0 <= found["kicp_spread"] < 1.5
    # search on the curves 1 % fast at -40 C and lock on those 1 % slow at 125 C, and the other way round
    margins = []
    for searched, locking in ((1.01, 0.99), (0.99, 1.01)):
        for ratio in range(8, 16):
            target = ratio * 250e6
            band = min(range(6, 14), key=lambda code: (abs(frequency(code, 0.35, searched) - target), code))
            locked = 0.35 + (target / frequency(band, 0.35, locking) - 1) / 0.667
            margins.append(min(locked - 0.2, 0.5 - locked))
    assert found["drift_margin_mv"] == pytest.approx(1e3 * min(margins), abs=1.0)
    assert 0 < found["relock_us"] < 0.5
    assert 0 < found["cold_lock_us"] < 1.0
    assert "pump on from edge 4 (e = 2)" in output
    assert found["jitter_ps"] > 0
    assert "trim: tt_0p70v_25c ratio 12 band 10 spread" in output


def test_a_twice_as_strong_pump_widens_the_loop(capsys):
    lines = base() + ring(range(6, 14)) + drift(125, 0.99)
    nominal, _ = run_figures(lines, -40.0, capsys)
    stronger = [line.replace("41.000 uA", "82.000 uA") for line in lines]
    doubled, _ = run_figures(stronger, -40.0, capsys)
    # the trim takes the pump from the count alone, so the bandwidth follows the doubled current
    assert doubled["bw_min_mhz"] > 1.5 * nominal["bw_min_mhz"]
    assert "jitter_ps" not in doubled


def test_detector_gain_widens_the_loop_as_the_pump_current_does(capsys):
    lines = base() + ring(range(6, 14)) + drift(125, 0.99)
    stronger_pump, _ = run_figures([line.replace("41.000 uA", "53.300 uA") for line in lines], -40.0, capsys)
    stronger_gain, output = run_figures([line.replace("gain_ratio = 1.0", "gain_ratio = 1.3") for line in lines],
                                        -40.0, capsys)
    assert stronger_gain["bw_max_mhz"] == pytest.approx(stronger_pump["bw_max_mhz"], rel=1e-6)
    assert stronger_gain["pm_min_deg"] == pytest.approx(stronger_pump["pm_min_deg"], rel=1e-6)
    assert "1.3000 times Icp near lock" in output


def test_figures_without_the_detector_gain_fail(capsys):
    lines = [line for line in base() if not line.startswith("gain_ratio")] + ring(range(6, 14)) + drift(125, 0.99)
    with pytest.raises(bench.BenchError):
        run_figures(lines, -40.0, capsys)


def test_figures_without_drift_points_fail(capsys):
    lines = base() + ring(range(6, 14))
    with pytest.raises(Exception):
        run_figures(lines, 125.0, capsys)


def test_ratios_no_band_reaches_are_counted_and_left_out(capsys):
    # band 10 at vhi runs 3.3 GHz, so N = 14 and 15 end in CAL_FAIL
    corner = BenchLog("\n".join(base() + ring(range(5, 11)))).bands()
    lines = base() + ring(range(5, 11))
    for ratio in range(8, 14):
        target = ratio * 250e6
        band = bench.search.pick(corner, target, 0.35)
        locked = round(bench.search.lock_voltage(corner, band, target), 3)
        lines.append(f"ring: band {band:2d} at {locked:.3f} V: {0.99 * target / 1e9:.4f} GHz at 125 C")
    found, output = run_figures(lines, -40.0, capsys)
    assert found["unlocked_ratios"] == 2
    assert "N = 15: the band nearest 3.750 GHz at vref does not reach it" in output
    assert "bw_min_mhz" in found and "relock_us" in found
