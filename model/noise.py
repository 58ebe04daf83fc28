"""Phase noise by source"""

import math

import numpy as np

from model import loop as transfers

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    """Sensitivities or spectra that cannot give a phase noise."""


def periodic(samples, positions):
    """Values of periodic samples [(position 0..1, value)] at other positions, linear between them."""
    if len(samples) < 4:
        raise NoiseError(f"{len(samples)} sensitivity samples are too few for a cycle")
    samples = sorted(samples)
    where = np.array([position for position, _ in samples])
    values = np.array([value for _, value in samples])
    if np.any(np.diff(where) <= 0) or where[0] < 0 or where[-1] >= 1:
        raise NoiseError("sensitivity samples must lie at distinct positions within one cycle")
    where = np.concatenate((where - 1, where, where + 1))
    values = np.tile(values, 3)
    return np.interp(np.asarray(positions, float) % 1.0, where, values)


def ring_phase_noise(offsets_hz, sensitivity, spectra, nodes=8):
    """Free-running phase noise (rad^2/Hz, single-sided) of a ring.

    sensitivity holds (position, rad/C) samples of one node's impulse
    sensitivity; spectra holds (position, frequencies, A^2/Hz) of the noise
    current into that node at bias points through the cycle. Noise at a low
    offset reaches the phase through the sensitivity's mean over the cycle;
    white noise near the harmonics through the rest of its mean square. The
    nodes are taken as alike and uncorrelated.
    """
    offsets_hz = np.asarray(offsets_hz, float)
    if not spectra:
        raise NoiseError("no noise spectrum at any bias point")
    positions = [position for position, _, _ in spectra]
    gains = periodic(sensitivity, positions)
    low = np.zeros(offsets_hz.size)
    white_mean = 0.0
    white_square = 0.0
    for gain, (_, frequencies, density) in zip(gains, spectra):
        frequencies = np.asarray(frequencies, float)
        density = np.asarray(density, float)
        if frequencies.shape != density.shape or np.any(density < 0) or np.any(~np.isfinite(density)):
            raise NoiseError("a noise spectrum is garbled")
        at_offsets = np.exp(np.interp(np.log(offsets_hz), np.log(frequencies), np.log(np.maximum(density, 1e-300))))
        low += gain * np.sqrt(at_offsets)
        white = density[-1]
        white_mean += gain * math.sqrt(white)
        white_square += gain * gain * white
    count = len(spectra)
    low = (low / count) ** 2
    harmonics = max(white_square / count - (white_mean / count) ** 2, 0.0)
    return nodes * (low + harmonics) / (2 * np.pi * offsets_hz) ** 2


def reference_floor(offsets_hz, floor_dbc):
    """Phase noise of a reference with a flat single-sideband floor."""
    return np.full(np.asarray(offsets_hz).size, 2 * 10 ** (floor_dbc / 10))


def timing_phase_noise(offsets_hz, jitter_s, fref_hz):
    """White edge jitter of the reference or feedback path, as phase noise at the detector."""
    return np.full(np.asarray(offsets_hz).size, (2 * np.pi * fref_hz) ** 2 * 2 * jitter_s ** 2 / fref_hz)


def pump_noise(offsets_hz, frequencies, density_on, duty):
    """Noise current of a pump that conducts for a fraction duty of each cycle."""
    if not 0 < duty < 1:
        raise NoiseError(f"pump duty {duty!r} lies outside 0..1")
    return duty * np.exp(np.interp(np.log(offsets_hz), np.log(frequencies), np.log(np.maximum(density_on, 1e-300))))


def budget(loop, offsets_hz, sources, carrier_hz, low_hz=10e3, high_hz=100e6):
    """Output phase noise and integrated jitter of each source and of their sum.

    sources maps a name to (kind, spectrum) where kind is one of 'oscillator',
    'reference', 'pump' or 'resistor', and the spectrum is at the offsets.
    Returns ({name: output spectrum}, {name: jitter_s}, total_s).
    """
    shapes = {
        "oscillator": transfers.oscillator_transfer,
        "reference": transfers.reference_transfer,
        "pump": transfers.pump_transfer,
        "resistor": transfers.resistor_transfer,
    }
    outputs = {}
    jitters = {}
    for name, (kind, spectrum) in sources.items():
        if kind not in shapes:
            raise NoiseError(f"source {name} has an unknown kind {kind!r}")
        output = shapes[kind](loop, offsets_hz) * np.asarray(spectrum, float)
        outputs[name] = output
        jitters[name] = transfers.jitter_s(offsets_hz, output, carrier_hz, low_hz, high_hz)
    total = transfers.jitter_s(offsets_hz, sum(outputs.values()), carrier_hz, low_hz, high_hz)
    return outputs, jitters, total
