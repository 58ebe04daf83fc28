"""Linear phase-domain loop"""

import argparse
import dataclasses
import math
import sys

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23

# Gain window and corner passives of the loop budget
CORNER_PASSIVES = {"tt": (1.0, 1.0), "ss": (1.15, 1.10), "ff": (0.85, 0.90)}


class LoopError(ValueError):
    """A loop whose response cannot give the figure asked for."""


@dataclasses.dataclass
class Loop:
    """Charge-pump loop: detector and pump Icp/2pi, filter Z(s), oscillator Kvco/s, divider 1/N,
    and the detector's sampling delay of half a reference period."""

    icp_a: float = 41e-6
    kvco_hz_per_v: float = 2.0e9
    ratio: float = 12
    r_ohm: float = 8e3
    c1_f: float = 10e-12
    c2_f: float = 0.5e-12
    fref_hz: float = 250e6
    delay: bool = True

    @classmethod
    def nominal(cls, gain=1.0, corner="tt"):
        """The budget's loop scaled by gain, with a corner's passives. Icp follows 1/R."""
        rspread, cspread = CORNER_PASSIVES[corner]
        return cls(icp_a=41e-6 * gain / rspread, r_ohm=8e3 * rspread,
                   c1_f=10e-12 * cspread, c2_f=0.5e-12 * cspread)

    def __post_init__(self):
        for name in ("icp_a", "kvco_hz_per_v", "ratio", "r_ohm", "c1_f", "fref_hz"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be positive, not {value!r}")
        if not (math.isfinite(self.c2_f) and self.c2_f >= 0):
            raise LoopError(f"c2_f cannot be negative, not {self.c2_f!r}")

    @property
    def ripple_tau_s(self):
        return self.r_ohm * self.c1_f * self.c2_f / (self.c1_f + self.c2_f)

    def impedance(self, frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, float)
        total = self.c1_f + self.c2_f
        return (1 + s * self.r_ohm * self.c1_f) / (s * total * (1 + s * self.ripple_tau_s))

    def open_loop(self, frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, float)
        gain = self.icp_a * self.kvco_hz_per_v * self.impedance(frequency_hz) / (s * self.ratio)
        if self.delay:
            gain = gain * np.exp(-s / (2 * self.fref_hz))
        return gain

    def closed_loop(self, frequency_hz):
        """Output phase over N times the reference phase."""
        gain = self.open_loop(frequency_hz)
        return gain / (1 + gain)

    def error(self, frequency_hz):
        """Output phase over the oscillator's own phase noise."""
        return 1 / (1 + self.open_loop(frequency_hz))

    def phase_deg(self, frequency_hz):
        """Unwrapped phase of the open loop."""
        omega = 2 * np.pi * np.asarray(frequency_hz, float)
        phase = -np.pi + np.arctan(omega * self.r_ohm * self.c1_f) - np.arctan(omega * self.ripple_tau_s)
        if self.delay:
            phase = phase - omega / (2 * self.fref_hz)
        return np.degrees(phase)

    def crossover_hz(self):
        def excess(log_frequency):
            return math.log(abs(self.open_loop(10 ** log_frequency)))

        low, high = 2.0, math.log10(self.fref_hz)
        if excess(low) < 0 or excess(high) > 0:
            raise LoopError("the open loop does not cross unity between 100 Hz and the reference frequency")
        return 10 ** brentq(excess, low, high, xtol=1e-9)

    def phase_margin_deg(self):
        return 180.0 + float(self.phase_deg(self.crossover_hz()))

    def bandwidth_hz(self):
        """-3 dB frequency of the closed loop, below half the reference frequency."""
        grid = np.logspace(3, math.log10(self.fref_hz / 2), 4000)
        below = np.flatnonzero(np.abs(self.closed_loop(grid)) < 1 / math.sqrt(2))
        if below.size == 0 or below[0] == 0:
            raise LoopError("the closed loop does not fall 3 dB between 1 kHz and half the reference frequency")
        index = below[0]

        def excess(log_frequency):
            return abs(self.closed_loop(10 ** log_frequency)) - 1 / math.sqrt(2)

        return 10 ** brentq(excess, math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-10)

    def peaking_db(self):
        grid = np.logspace(3, math.log10(self.fref_hz / 2), 4000)
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(grid)))))


# Noise transfer to the output phase (rad^2/Hz in, rad^2/Hz out)
def reference_transfer(loop, frequency_hz):
    """Reference, detector and divider phase noise, referred to the detector input."""
    return (loop.ratio * np.abs(loop.closed_loop(frequency_hz))) ** 2


def pump_transfer(loop, frequency_hz):
    """Pump noise current (A^2/Hz) to output phase."""
    return (loop.ratio * 2 * np.pi / loop.icp_a * np.abs(loop.closed_loop(frequency_hz))) ** 2


def oscillator_transfer(loop, frequency_hz):
    """The ring's free-running phase noise to output phase."""
    return np.abs(loop.error(frequency_hz)) ** 2


def resistor_transfer(loop, frequency_hz):
    """Noise voltage in series with the zero resistor (V^2/Hz) to output phase."""
    frequency_hz = np.asarray(frequency_hz, float)
    divider = loop.c1_f / (loop.c1_f + loop.c2_f) / np.abs(1 + 2j * np.pi * frequency_hz * loop.ripple_tau_s)
    return (divider * loop.kvco_hz_per_v / frequency_hz * np.abs(loop.error(frequency_hz))) ** 2


def resistor_noise(loop, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * loop.r_ohm


def jitter_s(frequency_hz, phase_noise, carrier_hz, low_hz=10e3, high_hz=100e6):
    """RMS jitter from a single-sided phase noise (rad^2/Hz), integrated between low_hz and high_hz."""
    frequency_hz = np.asarray(frequency_hz, float)
    phase_noise = np.asarray(phase_noise, float)
    if frequency_hz.shape != phase_noise.shape or frequency_hz.size < 2:
        raise LoopError("frequency and phase noise must be equal arrays of two points or more")
    if np.any(np.diff(frequency_hz) <= 0) or frequency_hz[0] > low_hz or frequency_hz[-1] < high_hz:
        raise LoopError(f"the grid must rise and cover {low_hz:g} to {high_hz:g} Hz")
    if np.any(~np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise LoopError("phase noise must be finite and not negative")
    inside = (frequency_hz >= low_hz) & (frequency_hz <= high_hz)
    grid = np.concatenate(([low_hz], frequency_hz[inside], [high_hz]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency_hz), np.log(np.maximum(phase_noise, 1e-300))))
    power = float(np.trapezoid(values, grid))
    return math.sqrt(power) / (2 * np.pi * carrier_hz)


def sweep(gains, corners=("tt", "ss", "ff")):
    """[(corner, gain, bandwidth_hz, phase_margin_deg)] of the budget's loop."""
    rows = []
    for corner in corners:
        for gain in gains:
            loop = Loop.nominal(gain, corner)
            rows.append((corner, gain, loop.bandwidth_hz(), loop.phase_margin_deg()))
    return rows


def window(corner, low_hz=10e6, high_hz=20e6):
    """Gain factors at which the budget's loop with a corner's passives reaches low_hz and high_hz."""
    def reach(target):
        return brentq(lambda gain: Loop.nominal(gain, corner).bandwidth_hz() - target, 0.2, 5.0, xtol=1e-6)

    return reach(low_hz), reach(high_hz)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop gain sweep over the corners' passives")
    parser.add_argument("--low", type=float, default=0.70)
    parser.add_argument("--high", type=float, default=1.45)
    parser.add_argument("--step", type=float, default=0.05)
    arguments = parser.parse_args(argv)
    gains = np.round(np.arange(arguments.low, arguments.high + arguments.step / 2, arguments.step), 4)
    print("loop: corner  gain  bandwidth   phase margin")
    for corner, gain, bandwidth, margin in sweep(gains):
        print(f"loop: {corner:6s} {gain:5.2f}  {bandwidth / 1e6:6.2f} MHz  {margin:5.1f} deg")
    for corner in CORNER_PASSIVES:
        low, high = window(corner)
        print(f"loop: {corner} passives reach 10 MHz at x {low:.3f} and 20 MHz at x {high:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
