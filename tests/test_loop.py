"""Linear loop against closed forms and the loop budget"""

import dataclasses
import math

import numpy as np
import pytest

from model import loop as model
from model.loop import Loop, LoopError

# Loop budget figures: crossover 8.3 MHz, bandwidth 13.8 MHz, phase margin 59 deg
BUDGET = (8.3e6, 13.8e6, 59.0)


def figures(loop):
    return loop.crossover_hz(), loop.bandwidth_hz(), loop.phase_margin_deg()


def near_budget(loop):
    crossover, bandwidth, margin = figures(loop)
    return (crossover == pytest.approx(BUDGET[0], rel=0.02) and bandwidth == pytest.approx(BUDGET[1], rel=0.02)
            and margin == pytest.approx(BUDGET[2], abs=1.0))


def test_nominal_loop_gives_the_budget():
    crossover, bandwidth, margin = figures(Loop.nominal())
    print(f"loop: crossover {crossover / 1e6:.2f} MHz, bandwidth {bandwidth / 1e6:.2f} MHz, margin {margin:.1f} deg")
    assert near_budget(Loop.nominal())


@pytest.mark.parametrize("name", ["icp_a", "kvco_hz_per_v", "ratio", "r_ohm", "c1_f", "c2_f", "capacitors"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_in_any_gain_is_caught(name, factor):
    loop = Loop.nominal()
    if name == "capacitors":
        wrong = dataclasses.replace(loop, c1_f=loop.c1_f * factor, c2_f=loop.c2_f * factor)
    else:
        wrong = dataclasses.replace(loop, **{name: getattr(loop, name) * factor})
    assert not near_budget(wrong)


def test_second_order_loop_matches_its_closed_form():
    loop = Loop(icp_a=50e-6, kvco_hz_per_v=1.5e9, ratio=10, r_ohm=6e3, c1_f=20e-12, c2_f=0.0, delay=False)
    natural = math.sqrt(loop.icp_a * loop.kvco_hz_per_v / (loop.ratio * loop.c1_f))
    damping = loop.r_ohm / 2 * math.sqrt(loop.icp_a * loop.kvco_hz_per_v * loop.c1_f / loop.ratio)
    spread = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    zero = 1 / (loop.r_ohm * loop.c1_f)
    crossover = math.sqrt((natural ** 4 / zero ** 2 + math.sqrt(natural ** 8 / zero ** 4 + 4 * natural ** 4)) / 2)
    print(f"loop: damping {damping:.3f}, bandwidth {bandwidth / 1e6:.3f} MHz")
    assert loop.bandwidth_hz() == pytest.approx(bandwidth, rel=1e-5)
    assert loop.crossover_hz() == pytest.approx(crossover / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(crossover / zero)), abs=1e-4)


def test_sampling_delay_costs_phase():
    with_delay = Loop.nominal()
    without = dataclasses.replace(with_delay, delay=False)
    lost = without.phase_margin_deg() - with_delay.phase_margin_deg()
    assert lost == pytest.approx(math.degrees(math.pi * with_delay.crossover_hz() / with_delay.fref_hz), rel=1e-6)


# DR-8: the gain window with each corner's passives
@pytest.mark.xfail(strict=True, reason="listed miss: the model gives 10.25 MHz and 20.54 MHz at the stated "
                   "window ends; it reaches 10.0 and 20.0 MHz at x 0.740 and x 1.363")
def test_gain_window_ends_reach_the_bandwidth_limits():
    assert Loop.nominal(0.757, "ss").bandwidth_hz() == pytest.approx(10.0e6, abs=0.05e6)
    assert Loop.nominal(1.394, "ff").bandwidth_hz() == pytest.approx(20.0e6, abs=0.05e6)


def test_window_ends_of_the_model():
    low, _ = model.window("ss")
    _, high = model.window("ff")
    print(f"loop: 10 MHz at x {low:.3f} with slow passives, 20 MHz at x {high:.3f} with fast")
    assert Loop.nominal(low, "ss").bandwidth_hz() == pytest.approx(10e6, rel=1e-4)
    assert Loop.nominal(high, "ff").bandwidth_hz() == pytest.approx(20e6, rel=1e-4)
    assert high / low == pytest.approx(1.394 / 0.757, rel=0.02)


def test_sweep_covers_every_corner_and_gain():
    rows = model.sweep([0.70, 1.45])
    assert [(corner, gain) for corner, gain, _, _ in rows] == [
        ("tt", 0.70), ("tt", 1.45), ("ss", 0.70), ("ss", 1.45), ("ff", 0.70), ("ff", 1.45)]
    bandwidths = {(corner, gain): bandwidth for corner, gain, bandwidth, _ in rows}
    assert bandwidths["ss", 0.70] < bandwidths["tt", 0.70] < bandwidths["ff", 0.70]
    assert bandwidths["tt", 0.70] < bandwidths["tt", 1.45]


# Noise transfers and jitter
def test_noise_transfers_at_their_limits():
    loop = Loop.nominal()
    low, high = 1e3, 120e6
    assert model.reference_transfer(loop, low) == pytest.approx(loop.ratio ** 2, rel=1e-3)
    assert model.oscillator_transfer(loop, low) < 1e-4
    assert model.oscillator_transfer(loop, high) == pytest.approx(1.0, rel=0.1)
    assert model.pump_transfer(loop, low) == pytest.approx((loop.ratio * 2 * math.pi / loop.icp_a) ** 2, rel=1e-3)
    # well inside the loop, resistor noise falls as frequency squared
    assert model.resistor_transfer(loop, 1e4) / model.resistor_transfer(loop, 2e4) == pytest.approx(0.25, rel=0.05)


def test_jitter_of_a_flat_phase_noise():
    frequency = np.logspace(3, 9, 601)
    noise = np.full(frequency.size, 1e-14)
    expected = math.sqrt(1e-14 * (100e6 - 10e3)) / (2 * math.pi * 3e9)
    assert model.jitter_s(frequency, noise, 3e9) == pytest.approx(expected, rel=1e-6)
    assert model.jitter_s(frequency, 4 * noise, 3e9) == pytest.approx(2 * expected, rel=1e-6)


def test_jitter_of_a_falling_phase_noise():
    frequency = np.logspace(3, 9, 601)
    noise = 1e-2 / frequency ** 2
    expected = math.sqrt(1e-2 * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * 3e9)
    assert model.jitter_s(frequency, noise, 3e9) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("frequency,noise", [
    (np.logspace(5, 9, 10), np.ones(10)),
    (np.logspace(3, 9, 10), np.full(10, np.nan)),
    (np.logspace(3, 9, 10), -np.ones(10)),
    (np.logspace(3, 9, 10), np.ones(9)),
])
def test_jitter_of_a_bad_spectrum_fails(frequency, noise):
    with pytest.raises(LoopError):
        model.jitter_s(frequency, noise, 3e9)


def test_loop_without_gain_fails():
    with pytest.raises(LoopError):
        Loop(icp_a=0.0)
    with pytest.raises(LoopError):
        Loop(icp_a=1e-12).bandwidth_hz()
