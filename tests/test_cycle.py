"""Reference-cycle plant and band table against known answers"""

import json
import math

import numpy as np
import pytest
from scipy.linalg import expm

from model.bands import BandError, BandTable
from model.cycle import GAIN_SPAN_S, Filter, LoopParameters, PinError, Plant
from model.figures import BenchLog, FigureError

PERIOD = 4e-9


def table():
    """Band 10 runs 3.0 GHz at 0.35 V with 2 GHz/V; band 20 is measured apart."""
    return BandTable({10: [(0.2, 2.7e9), (0.35, 3.0e9), (0.5, 3.3e9)],
                      20: [(0.2, 5.6e9), (0.5, 6.4e9)]}, vdd=0.7, vlo=0.2, vhi=0.5)


def pins(**changes):
    base = dict(band=10, ratio=12, trim=3, pump_en=0, ring_en=1, bias_en=1, div_rst_n=1,
                vc_lo=0, vc_mid=0, vc_hi=0)
    base.update(changes)
    return base


def run(plant, cycles, **changes):
    edges = []
    for _ in range(cycles):
        edges.append(plant.edge(pins(**changes)))
    return edges


# Band table
def test_measured_band_is_interpolated_in_vctrl():
    bands = table()
    assert bands.frequency_hz(10, 0.35) == pytest.approx(3.0e9)
    assert bands.frequency_hz(10, 0.425) == pytest.approx(3.15e9)
    assert bands.kvco_hz_per_v(10, 0.3) == pytest.approx(2e9)


def test_curve_is_held_outside_the_measured_points():
    bands = table()
    assert bands.frequency_hz(10, 0.05) == pytest.approx(2.7e9)
    assert bands.frequency_hz(10, 0.68) == pytest.approx(3.3e9)
    assert bands.kvco_hz_per_v(10, 0.05) == 0.0
    assert bands.kvco_hz_per_v(10, 0.68) == 0.0
    assert bands.kvco_hz_per_v(10, 0.5) == pytest.approx(2e9)


def test_bands_between_and_beyond_scale_with_code():
    bands = table()
    assert bands.frequency_hz(15, 0.2) == pytest.approx(0.5 * 2.7e9 * 1.5 + 0.5 * 5.6e9 * 0.75)
    assert bands.frequency_hz(5, 0.35) == pytest.approx(1.5e9)
    assert bands.frequency_hz(30, 0.5) == pytest.approx(6.4e9 * 1.5)
    assert bands.frequency_hz(0, 0.35) == 0.0


def test_band_table_round_trip(tmp_path):
    path = tmp_path / "bands.json"
    data = table().to_dict()
    data["source"] = "made-up curves"
    path.write_text(json.dumps(data))
    again = BandTable.read(path)
    assert again.codes == [10, 20]
    assert again.frequency_hz(20, 0.35) == pytest.approx(6.0e9)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("vlo"),
    lambda data: data["bands"].update({"10": [[0.2, 2.7e9]]}),
    lambda data: data["bands"].update({"10": [[0.2, "fast"], [0.5, 3e9]]}),
    lambda data: data["bands"].update({"40": [[0.2, 1e9], [0.5, 2e9]]}),
    lambda data: data.update({"bands": {}}),
])
def test_garbled_band_table_fails(tmp_path, change):
    data = table().to_dict()
    change(data)
    path = tmp_path / "bands.json"
    path.write_text(json.dumps(data))
    with pytest.raises(BandError):
        BandTable.read(path)


def test_missing_band_table_fails(tmp_path):
    with pytest.raises(BandError):
        BandTable.read(tmp_path / "none.json")


def test_band_table_from_ring_lines():
    text = "ring: band 10 at 0.200 V: 2.7000 GHz\nother line\nring: band 10 at 0.500 V: 3.3000 GHz\n"
    bands = BandTable.from_log(text, 0.7, 0.2, 0.5)
    assert bands.frequency_hz(10, 0.35) == pytest.approx(3.0e9)
    with pytest.raises(BandError):
        BandTable.from_log(text + "ring: band 11 at 0.200 V: nan GHz\n", 0.7, 0.2, 0.5)


# Filter
def test_filter_matches_the_matrix_exponential():
    print("filter: exact steps against expm")
    r, c1, c2 = 8e3, 10e-12, 0.5e-12
    network = Filter(r, c1, c2)
    for conductance in (0.0, 1e-4):
        drive = 41e-6 + 0.35 * conductance
        matrix = np.array([[-(conductance + 1 / r) / c2, 1 / (r * c2), drive / c2],
                           [1 / (r * c1), -1 / (r * c1), 0.0],
                           [0.0, 0.0, 0.0]])
        for dt in (10e-12, 1e-9, 50e-9):
            exact = expm(matrix * dt) @ np.array([0.30, 0.32, 1.0])
            assert network.advance(0.30, 0.32, drive, conductance, dt) == pytest.approx(exact[:2], abs=1e-9)


def test_short_pump_pulse_lands_on_c2():
    v2, v1 = Filter(8e3, 10e-12, 0.5e-12).advance(0.35, 0.35, 41e-6, 0.0, 1e-12)
    assert v2 - 0.35 == pytest.approx(41e-6 * 1e-12 / 0.5e-12, rel=1e-3)
    assert v1 - 0.35 == pytest.approx(0.0, abs=1e-6)


# Ring and divider
def test_counts_follow_the_ring_frequency():
    plant = Plant(table(), LoopParameters.nominal(), vctrl_v=0.35)
    run(plant, 10, vc_mid=1)
    counted = sum(len(edges) for edges in run(plant, 256, vc_mid=1))
    assert counted == pytest.approx(256 * 3.0e9 / (12 * 250e6), abs=1)
    plant = Plant(table(), LoopParameters.nominal(), vctrl_v=0.2)
    run(plant, 10, vc_lo=1)
    counted = sum(len(edges) for edges in run(plant, 256, vc_lo=1))
    assert counted == pytest.approx(256 * 2.7e9 / (12 * 250e6), abs=1)


@pytest.mark.parametrize("change", [dict(ring_en=0), dict(bias_en=0), dict(band=0), dict(div_rst_n=0)])
def test_no_feedback_when_stopped_or_held(change):
    plant = Plant(table(), LoopParameters.nominal(), vctrl_v=0.35)
    assert all(edges == [] for edges in run(plant, 20, **change))
    assert plant.phase_error_s is None


def test_first_edge_after_wake_and_release():
    parameters = LoopParameters(wake_s=3e-9, fb_delay_s=50e-12)
    plant = Plant(table(), parameters, vctrl_v=0.35)
    first = plant.edge(pins(vc_mid=1))
    assert first == []
    edges = [edge + PERIOD * (index + 1) for index, found in enumerate(run(plant, 4, vc_mid=1)) for edge in found]
    expected = 3e-9 + 14 / 3.0e9 + 50e-12
    assert edges[0] == pytest.approx(expected, abs=0.1e-12)
    assert edges[1] - edges[0] == pytest.approx(12 / 3.0e9, abs=0.1e-12)


def test_release_waits_two_clock_edges():
    parameters = LoopParameters(wake_s=0.0, fb_delay_s=0.0, leakage_a=0.0)
    plant = Plant(table(), parameters, vctrl_v=0.2)
    run(plant, 3, vc_lo=1, div_rst_n=0)
    # 32.4 cycles have run at 2.7 GHz: the release is cycle 34 and fb comes 12 cycles later
    found = run(plant, 2, vc_lo=1)
    assert found[0] == []
    assert found[1][0] == pytest.approx(13.6 / 2.7e9 - PERIOD, abs=0.1e-12)


# Filter preset and hold
@pytest.mark.parametrize("preset,level", [("vc_lo", 0.2), ("vc_mid", 0.35), ("vc_hi", 0.5)])
def test_preset_settles_to_its_level(preset, level):
    plant = Plant(table(), LoopParameters.nominal(), vctrl_v=0.0)
    run(plant, 1000, ring_en=0, **{preset: 1})
    assert plant.vctrl_v == pytest.approx(level, abs=1e-4)


def test_preset_time_constant():
    parameters = LoopParameters(preset_ohm=10e3)
    plant = Plant(table(), parameters, vctrl_v=0.2)
    tau = (10e3 + 8e3) * 10e-12
    cycles = round(tau / PERIOD)
    run(plant, cycles, ring_en=0, vc_hi=1)
    # C2 follows at once, so vctrl leads C1 by the divider of the switch and the zero resistor
    charged = 1 - math.exp(-1)
    assert (plant.vctrl_v - 0.2) / 0.3 == pytest.approx(charged + (1 - charged) * 8 / 18, abs=0.02)


def test_hold_drifts_with_the_leakage():
    parameters = LoopParameters(leakage_a=-2e-9)
    plant = Plant(table(), parameters, vctrl_v=0.35)
    run(plant, 25000, ring_en=0, div_rst_n=0)
    assert plant.vctrl_v - 0.35 == pytest.approx(-2e-9 * 100e-6 / 10.5e-12, rel=1e-3)


# Closed loop
def test_loop_locks_from_the_window_end():
    print("plant: lock from vlo at band 10, N = 12")
    plant = Plant(table(), LoopParameters.nominal(), vctrl_v=0.2)
    run(plant, 200, vc_lo=1)
    run(plant, 1500, pump_en=1)
    assert plant.vctrl_v == pytest.approx(0.35, abs=2e-3)
    assert plant.frequency_hz == pytest.approx(3.0e9, rel=1e-4)
    assert abs(plant.phase_error_s) < 1e-12


@pytest.mark.parametrize("ratio, rail, frequency", [(15, 0.7, 3.3e9), (8, 0.0, 2.7e9)])
def test_unreachable_ratio_rails_vctrl(ratio, rail, frequency):
    print(f"plant: band 10 cannot reach N = {ratio}, vctrl must stop at {rail} V")
    plant = Plant(table(), LoopParameters.nominal(), vctrl_v=0.35)
    run(plant, 2000, pump_en=1, ratio=ratio)
    assert plant.vctrl_v == rail
    assert plant.frequency_hz == pytest.approx(frequency)


def test_vctrl_step_stops_at_the_rails():
    plant = Plant(table(), LoopParameters.nominal(), vctrl_v=0.9)
    assert plant.vctrl_v == 0.7
    plant.disturb(vctrl_step_v=-1.5)
    assert plant.vctrl_v == 0.0
    run(plant, 3)
    assert 0.0 <= plant.vctrl_v < 1e-3


def test_late_feedback_pumps_up():
    plant = Plant(table(), LoopParameters.nominal())
    plant.start_in_lock(10, 12, 3, 0.35, 60e-12)
    plant.edge(pins(pump_en=1))
    assert plant.phase_error_s == pytest.approx(60e-12, abs=0.1e-12)
    assert plant.vctrl_v > 0.35
    errors = []
    for _ in range(10):
        plant.edge(pins(pump_en=1))
        errors.append(plant.phase_error_s)
    assert errors[-1] < errors[0] < 60e-12


def test_early_feedback_pumps_down():
    plant = Plant(table(), LoopParameters.nominal())
    plant.start_in_lock(10, 12, 3, 0.35, -60e-12)
    plant.edge(pins(pump_en=1))
    assert plant.phase_error_s == pytest.approx(-60e-12, abs=0.1e-12)
    assert plant.vctrl_v < 0.35


def test_first_step_scales_with_pump_current_and_trim():
    steps = {}
    for trim in (3, 7):
        for icp in (41e-6, 82e-6):
            plant = Plant(table(), LoopParameters(icp_a=icp))
            plant.start_in_lock(10, 12, trim, 0.35, 60e-12)
            plant.edge(pins(pump_en=1, trim=trim))
            steps[trim, icp] = plant.vctrl_v - 0.35
    assert steps[3, 82e-6] == pytest.approx(2 * steps[3, 41e-6], rel=0.02)
    assert steps[7, 41e-6] == pytest.approx(12 / 8 * steps[3, 41e-6], rel=0.02)


def test_disturb_moves_the_curve():
    plant = Plant(table(), LoopParameters.nominal(), vctrl_v=0.35)
    run(plant, 5, vc_mid=1)
    plant.disturb(frequency_scale=1.1)
    assert plant.frequency_hz == pytest.approx(3.3e9, rel=1e-3)


# Pins
@pytest.mark.parametrize("change", [
    dict(vc_lo=1, vc_hi=1), dict(vc_mid=1, pump_en=1), dict(band=32), dict(ratio=7), dict(trim=8),
    dict(pump_en=2), dict(extra=1),
])
def test_illegal_pins_fail(change):
    plant = Plant(table(), LoopParameters.nominal())
    with pytest.raises(PinError):
        plant.edge(pins(**change))


def test_missing_pin_fails():
    values = pins()
    del values["trim"]
    with pytest.raises(PinError):
        Plant(table(), LoopParameters.nominal()).edge(values)


# Parameters from a bench log
LOG = """model: corner tt_0p70v_25c
vdd_v = 0.7
vlo_v = 0.2
vhi_v = 0.5
vref_v = 0.35
filter_r_ohm = 8000
filter_c1_pf = 10
filter_c2_pf = 0.5
hold_leak_na = -0.068
wake_ns = 2.5
preset_kohm = 6.2
pump: at 0.200 V: 36.900 uA
pump: at 0.350 V: 20.900 uA
pump: at 0.500 V: 41.100 uA
ring: band 10 at 0.200 V: 2.7000 GHz
ring: band 10 at 0.500 V: 3.3000 GHz
"""


def test_parameters_from_a_log():
    parameters = LoopParameters.from_log(LOG)
    assert parameters.icp_at(0.5) == pytest.approx(41.1e-6)
    assert parameters.icp_at(0.275) == pytest.approx(28.9e-6)
    assert parameters.icp_at(0.5, trim=7) == pytest.approx(41.1e-6 * 1.5)
    assert parameters.leakage_a == pytest.approx(-0.068e-9)
    assert parameters.preset_ohm == pytest.approx(6.2e3)
    assert BenchLog(LOG).bands().frequency_hz(10, 0.35) == pytest.approx(3.0e9)


@pytest.mark.parametrize("broken", [
    LOG.replace("wake_ns = 2.5\n", ""),
    LOG.replace("filter_c1_pf = 10", "filter_c1_pf = nan"),
    LOG.replace("filter_c1_pf = 10", "filter_c1_pf = ten"),
    LOG.replace("pump: at 0.350 V: 20.900 uA", "pump: at 0.350 V: lots uA"),
])
def test_garbled_log_fails(broken):
    with pytest.raises(FigureError):
        LoopParameters.from_log(broken)


def test_garbled_ring_line_fails():
    with pytest.raises(FigureError):
        BenchLog(LOG + "ring: band 11 at 0.2 V: ? GHz\n")


# Detector-pump gain
def pulse_charge(gain_ratio, error_s):
    """Net charge into the filter of one pumped cycle started error_s from lock."""
    parameters = LoopParameters(gain_ratio=gain_ratio, fb_delay_s=0.0, leakage_a=0.0)
    plant = Plant(table(), parameters)
    plant.start_in_lock(10, 12, 3, 0.35, error_s)
    plant.edge(pins(pump_en=1))
    # Let C1 and C2 share the charge, with the pump off
    run(plant, 12)
    return (parameters.c1_f + parameters.c2_f) * (plant.vctrl_v - 0.35)


def test_small_error_pumps_the_measured_gain():
    print("plant: a 2 ps error with a detector-pump gain of 1.3")
    ratio = pulse_charge(1.3, 2e-12) / pulse_charge(1.0, 2e-12)
    # the excess is 0.3 Icp GAIN_SPAN_S tanh(2 ps / GAIN_SPAN_S), near 0.3 Icp 2 ps
    span = GAIN_SPAN_S * 1e12
    assert ratio == pytest.approx(1 + 0.3 * span * math.tanh(2 / span) / 2, rel=0.01)
    assert ratio == pytest.approx(1.3, abs=0.01)
    assert pulse_charge(1.0, 2e-12) == pytest.approx(41e-6 * 2e-12, rel=0.02)


def test_large_error_pumps_icp_with_a_fixed_excess():
    print("plant: a 60 ps error with a detector-pump gain of 1.3")
    excess = pulse_charge(1.3, 60e-12) - pulse_charge(1.0, 60e-12)
    assert excess == pytest.approx(0.3 * 41e-6 * GAIN_SPAN_S * math.tanh(60e-12 / GAIN_SPAN_S), rel=0.02)
    assert pulse_charge(1.3, 60e-12) / pulse_charge(1.0, 60e-12) < 1.06
    assert pulse_charge(1.3, -60e-12) - pulse_charge(1.0, -60e-12) == pytest.approx(-excess, rel=0.05)


def test_gain_from_the_log_and_its_default():
    assert LoopParameters.from_log(LOG).gain_ratio == 1.0
    assert LoopParameters.from_log(LOG + "gain_ratio = 1.22\n").gain_ratio == pytest.approx(1.22)
    with pytest.raises(FigureError):
        LoopParameters.from_log(LOG + "gain_ratio = many\n")
    with pytest.raises(ValueError):
        LoopParameters(gain_ratio=-1.0)
