"""Phase noise by source against closed forms"""

import math

import numpy as np
import pytest

from model import noise
from model.loop import Loop

OFFSETS = np.logspace(3, 9, 121)
FREQUENCIES = np.logspace(3, 10, 71)
POSITIONS = np.arange(16) / 16


def flat(level):
    return [(position, FREQUENCIES, np.full(FREQUENCIES.size, level)) for position in POSITIONS]


def test_white_noise_with_a_flat_sensitivity():
    sensitivity = [(position, 3e12) for position in POSITIONS]
    found = noise.ring_phase_noise(OFFSETS, sensitivity, flat(1e-22), nodes=8)
    expected = 8 * (3e12) ** 2 * 1e-22 / (2 * np.pi * OFFSETS) ** 2
    assert found == pytest.approx(expected, rel=1e-6)


def test_white_noise_sees_the_mean_square_sensitivity():
    sensitivity = [(position, 4e12 * math.sin(2 * math.pi * position)) for position in POSITIONS]
    found = noise.ring_phase_noise(OFFSETS, sensitivity, flat(1e-22), nodes=1)
    # the mean of sin^2 is a half
    assert found == pytest.approx(0.5 * (4e12) ** 2 * 1e-22 / (2 * np.pi * OFFSETS) ** 2, rel=1e-6)


def test_flicker_rides_only_on_the_mean_sensitivity():
    corner = 1e6
    density = 1e-22 * (1 + corner / FREQUENCIES)
    spectra = [(position, FREQUENCIES, density) for position in POSITIONS]
    odd = [(position, 4e12 * math.sin(2 * math.pi * position)) for position in POSITIONS]
    flat_gain = [(position, 4e12) for position in POSITIONS]
    odd_noise = noise.ring_phase_noise(OFFSETS, odd, spectra, nodes=1)
    flat_noise = noise.ring_phase_noise(OFFSETS, flat_gain, spectra, nodes=1)
    low = OFFSETS < 1e4
    # an odd sensitivity keeps the white level only; a flat one carries the flicker up
    assert odd_noise[low] * (2 * np.pi * OFFSETS[low]) ** 2 == pytest.approx(0.5 * 16e24 * 1e-22, rel=1e-2)
    assert flat_noise[low] * (2 * np.pi * OFFSETS[low]) ** 2 == pytest.approx(
        16e24 * 1e-22 * (1 + corner / OFFSETS[low]), rel=2e-2)


def test_noise_only_where_the_ring_is_sensitive():
    # noise present in the first half of the cycle only, sensitivity in the second half only
    sensitivity = [(position, 1e13 if position >= 0.5 else 0.0) for position in POSITIONS]
    spectra = [(position, FREQUENCIES, np.full(FREQUENCIES.size, 1e-22 if position < 0.5 else 0.0))
               for position in POSITIONS]
    found = noise.ring_phase_noise(OFFSETS, sensitivity, spectra, nodes=1)
    assert np.all(found < 1e-200)


def test_too_few_sensitivity_samples_fail():
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise(OFFSETS, [(0.0, 1.0), (0.5, 1.0)], flat(1e-22))
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise(OFFSETS, [(position, 1.0) for position in POSITIONS], [])


def test_reference_floor_and_edge_jitter():
    assert noise.reference_floor(OFFSETS, -150)[0] == pytest.approx(2e-15)
    # 100 fs of white edge jitter at 250 MHz
    expected = (2 * math.pi * 250e6) ** 2 * 2 * (100e-15) ** 2 / 250e6
    assert noise.timing_phase_noise(OFFSETS, 100e-15, 250e6)[0] == pytest.approx(expected)


def test_pump_noise_scales_with_its_duty():
    found = noise.pump_noise(OFFSETS, FREQUENCIES, np.full(FREQUENCIES.size, 4e-24), 0.01)
    assert found == pytest.approx(np.full(OFFSETS.size, 4e-26))
    with pytest.raises(noise.NoiseError):
        noise.pump_noise(OFFSETS, FREQUENCIES, np.ones(FREQUENCIES.size), 1.5)


def test_budget_adds_the_sources():
    loop = Loop.nominal()
    sources = {
        "reference": ("reference", noise.reference_floor(OFFSETS, -150)),
        "pump": ("pump", np.full(OFFSETS.size, 1e-24)),
    }
    outputs, jitters, total = noise.budget(loop, OFFSETS, sources, 3e9)
    assert total == pytest.approx(math.hypot(jitters["reference"], jitters["pump"]), rel=1e-6)
    assert jitters["reference"] > 0
    doubled = dict(sources, pump=("pump", np.full(OFFSETS.size, 4e-24)))
    assert noise.budget(loop, OFFSETS, doubled, 3e9)[1]["pump"] == pytest.approx(2 * jitters["pump"], rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.budget(loop, OFFSETS, {"odd": ("unknown", np.ones(OFFSETS.size))}, 3e9)
