"""Reference-cycle loop plant"""

import bisect
import collections
import dataclasses
import math

from model.bands import BandTable
from model.figures import BenchLog

__all__ = ["BandTable", "LoopParameters", "PinError", "Plant"]

# Phase error over which the detector's excess charge levels off. With the 4-fin
# state inverters the pfd deck at tt kept the excess linear to 10 ps, and the
# slope from 10 to 40 ps was the pump current.
GAIN_SPAN_S = 10e-12

PINS = ("band", "ratio", "trim", "pump_en", "ring_en", "bias_en", "div_rst_n", "vc_lo", "vc_mid", "vc_hi")


class PinError(ValueError):
    """Pins that the analog side must never see."""


@dataclasses.dataclass
class LoopParameters:
    """Loop values in SI units. icp_a and icp_curve are the pump current at trim code 3, and
    static_offset_s is the phase error (fb less ref) at which the detector and pump put no net
    charge into the filter. gain_ratio is the detector and pump's net charge a unit of phase
    error near lock over Icp, as the model bench measures it."""

    icp_a: float = 41e-6
    r_ohm: float = 8e3
    c1_f: float = 10e-12
    c2_f: float = 0.5e-12
    leakage_a: float = -2e-9
    wake_s: float = 3e-9
    preset_ohm: float = 10e3
    fb_delay_s: float = 56e-12
    static_offset_s: float = 0.0
    fref_hz: float = 250e6
    vref_v: float | None = None
    icp_curve: tuple = ()
    gain_ratio: float = 1.0

    def __post_init__(self):
        for name in ("icp_a", "r_ohm", "c1_f", "c2_f", "preset_ohm", "fref_hz", "gain_ratio"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        for name in ("leakage_a", "wake_s", "fb_delay_s", "static_offset_s"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ValueError(f"{name} must be a finite number, not {value!r}")
        if self.wake_s < 0 or self.fb_delay_s < 0:
            raise ValueError("wake_s and fb_delay_s cannot be negative")
        curve = tuple(sorted((float(v), float(i)) for v, i in self.icp_curve))
        if curve and (len(curve) < 2 or any(i <= 0 or not math.isfinite(i) for _, i in curve)):
            raise ValueError("icp_curve needs two or more points of positive current")
        self.icp_curve = curve

    @classmethod
    def nominal(cls):
        return cls()

    @classmethod
    def from_log(cls, log):
        """Values measured by the model bench, from its log (a BenchLog, its text or its path)."""
        if isinstance(log, str):
            log = BenchLog(log) if "\n" in log else BenchLog.read(log)
        curve = log.pump_curve()
        middle = curve[len(curve) // 2][1]
        return cls(
            icp_a=middle,
            r_ohm=log.value("filter_r_ohm"),
            c1_f=log.value("filter_c1_pf") * 1e-12,
            c2_f=log.value("filter_c2_pf") * 1e-12,
            leakage_a=log.value("hold_leak_na") * 1e-9,
            wake_s=log.value("wake_ns") * 1e-9,
            preset_ohm=log.value("preset_kohm") * 1e3,
            fb_delay_s=log.value("fb_delay_ps") * 1e-12 if log.has("fb_delay_ps") else cls.fb_delay_s,
            vref_v=log.value("vref_v"),
            icp_curve=curve,
            gain_ratio=log.value("gain_ratio") if log.has("gain_ratio") else cls.gain_ratio,
        )

    def icp_at(self, vctrl_v, trim=3):
        """Pump current at a control voltage and trim code."""
        if self.icp_curve:
            volts = [v for v, _ in self.icp_curve]
            index = bisect.bisect_right(volts, vctrl_v) - 1
            if index < 0:
                current = self.icp_curve[0][1]
            elif index >= len(volts) - 1:
                current = self.icp_curve[-1][1]
            else:
                (v0, i0), (v1, i1) = self.icp_curve[index], self.icp_curve[index + 1]
                current = i0 + (i1 - i0) * (vctrl_v - v0) / (v1 - v0)
        else:
            current = self.icp_a
        return current * (5 + trim) / 8

    def excess_charge(self, width_s, vctrl_v, trim=3):
        """Charge beyond Icp times the width that a detector pulse of width_s (signed) adds.

        The excess follows gain_ratio for errors well inside GAIN_SPAN_S and levels off
        at (gain_ratio - 1) Icp GAIN_SPAN_S beyond it, so a large error pumps Icp."""
        spread = (self.gain_ratio - 1.0) * GAIN_SPAN_S
        return self.icp_at(vctrl_v, trim) * spread * math.tanh(width_s / GAIN_SPAN_S)


class Filter:
    """Series R and C1 with C2 across, driven by a current a - g*v into vctrl.

    Each step is solved exactly for a constant drive, so pump pulses of any
    width and the preset's approach are both exact.
    """

    def __init__(self, r_ohm, c1_f, c2_f):
        self.r = r_ohm
        self.c1 = c1_f
        self.c2 = c2_f
        self.total = c1_f + c2_f
        self.tau = r_ohm * c1_f * c2_f / self.total
        self._modes = {}

    def advance(self, v2, v1, a, g, dt):
        if dt <= 0:
            return v2, v1
        if g == 0:
            mean = (self.c1 * v1 + self.c2 * v2) / self.total + a * dt / self.total
            final = a * self.r * self.c1 / self.total
            split = final + (v2 - v1 - final) * math.exp(-dt / self.tau)
            return mean + split * self.c1 / self.total, mean - split * self.c2 / self.total
        level = a / g
        l1, l2, m = self._mode(g)
        y2, y1 = v2 - level, v1 - level
        e1, e2 = math.exp(l1 * dt), math.exp(l2 * dt)
        p = (l1 * e2 - l2 * e1) / (l1 - l2)
        q = (e1 - e2) / (l1 - l2)
        return (level + p * y2 + q * (m[0][0] * y2 + m[0][1] * y1),
                level + p * y1 + q * (m[1][0] * y2 + m[1][1] * y1))

    def _mode(self, g):
        if g not in self._modes:
            alpha, beta, gamma = g / self.c2, 1 / (self.r * self.c2), 1 / (self.r * self.c1)
            matrix = ((-(alpha + beta), beta), (gamma, -gamma))
            trace = -(alpha + beta + gamma)
            root = math.sqrt(trace * trace - 4 * alpha * gamma)
            self._modes[g] = ((trace + root) / 2, (trace - root) / 2, matrix)
        return self._modes[g]


class Plant:
    """Bias, ring, divider, detector, pump and filter, one reference period a call.

    edge(pins) starts at a rising ref edge with the pins the logic drives
    from that edge, and returns the fb rising edges of the period in seconds
    after it. A late fb gives a positive phase error and pumps up.
    """

    PIECES = 8

    def __init__(self, bands, parameters, vctrl_v=0.0):
        self.bands = bands
        self.parameters = parameters
        self.period = 1.0 / parameters.fref_hz
        self.filter = Filter(parameters.r_ohm, parameters.c1_f, parameters.c2_f)
        vref = parameters.vref_v if parameters.vref_v is not None else (bands.vlo + bands.vhi) / 2
        self.presets = {"vc_lo": bands.vlo, "vc_mid": vref, "vc_hi": bands.vhi}
        self.index = 0
        self._v2 = self._v1 = self._clamp(float(vctrl_v))
        self._theta = 0.0
        self._ring_active = False
        self._ring_start = None
        self._next_fb = None
        self._pending = []
        self._detector = 0
        self._feedback = collections.deque(maxlen=16)
        self._scale = 1.0
        self._pins = None
        self._phase_error = None
        self._pulse = (0, 0.0)

    # Pin checks
    def _check(self, pins):
        missing = [name for name in PINS if name not in pins]
        unknown = [name for name in pins if name not in PINS]
        if missing or unknown:
            raise PinError(f"pins missing {missing}, unknown {unknown}")
        values = {}
        for name in PINS:
            value = pins[name]
            if isinstance(value, bool):
                value = int(value)
            if not isinstance(value, int):
                raise PinError(f"pin {name} is {value!r}, not an integer")
            values[name] = value
        for name, low, high in (("band", 0, 31), ("ratio", 8, 15), ("trim", 0, 7)):
            if not low <= values[name] <= high:
                raise PinError(f"{name} = {values[name]} lies outside {low}..{high}")
        for name in PINS[3:]:
            if values[name] not in (0, 1):
                raise PinError(f"{name} = {values[name]} is not 0 or 1")
        presets = [name for name in ("vc_lo", "vc_mid", "vc_hi") if values[name]]
        if len(presets) > 1:
            raise PinError(f"presets {presets} are high together")
        if presets and values["pump_en"]:
            raise PinError(f"preset {presets[0]} is high with the pump enabled")
        return values

    @property
    def time_s(self):
        return self.index * self.period

    @property
    def vctrl_v(self):
        return self._v2

    @property
    def phase_error_s(self):
        """fb edge nearest the last period's ref edge, less that edge; None with no fb edge near it."""
        return self._phase_error

    @property
    def ring_phase(self):
        """The ring's phase in cycles since it last started."""
        return self._theta

    @property
    def frequency_hz(self):
        """The ring's frequency now (ckd), zero while it is stopped or waking."""
        if self._pins is None or self._ring_start is None or self.time_s < self._ring_start:
            return 0.0
        return self._frequency(self._pins["band"], self._v2)

    def _frequency(self, band, vctrl_v):
        return self._scale * self.bands.frequency_hz(band, vctrl_v)

    def disturb(self, frequency_scale=None, phase_s=None, vctrl_step_v=None):
        """Scale the ring's curve (absolute, 1.0 is the table), delay the ring's phase, or step vctrl."""
        if frequency_scale is not None:
            if not (math.isfinite(frequency_scale) and frequency_scale > 0):
                raise ValueError(f"frequency_scale must be positive, not {frequency_scale!r}")
            self._scale = float(frequency_scale)
        if phase_s is not None:
            frequency = self.frequency_hz
            if frequency <= 0:
                raise ValueError("the ring is not running, so its phase cannot move")
            self._theta -= phase_s * frequency
        if vctrl_step_v is not None:
            self._v2 = self._clamp(self._v2 + vctrl_step_v)
            self._v1 = self._clamp(self._v1 + vctrl_step_v)

    def start_in_lock(self, band, ratio, trim, vctrl_v, phase_error_s):
        """Ring running at band, filter charged to vctrl_v, and the next ref edge
        met by an fb edge phase_error_s later (earlier when negative)."""
        self._pins = self._check(dict(band=band, ratio=ratio, trim=trim, pump_en=0, ring_en=1, bias_en=1,
                                      div_rst_n=1, vc_lo=0, vc_mid=0, vc_hi=0))
        frequency = self._frequency(band, vctrl_v)
        if frequency <= 0:
            raise ValueError(f"band {band} does not oscillate at {vctrl_v} V")
        start = self.time_s
        self._v2 = self._v1 = self._clamp(float(vctrl_v))
        self._ring_active = True
        self._ring_start = start - self.period
        self._theta = 0.0
        crossing = frequency * (phase_error_s - self.parameters.fb_delay_s)
        self._next_fb = crossing + ratio
        self._pending = []
        self._detector = 0
        if phase_error_s - self.parameters.static_offset_s >= 0:
            self._pending.append((start + phase_error_s - self.parameters.static_offset_s, start + phase_error_s))
        else:
            self._feedback.append(start + phase_error_s)
            self._detector = -1

    # Pin changes at the ref edge
    def _apply(self, pins, start):
        active = bool(pins["ring_en"] and pins["bias_en"])
        if active and not self._ring_active:
            if self._next_fb is not None:
                self._next_fb -= math.floor(self._theta)
            self._theta = 0.0
            self._ring_start = start + self.parameters.wake_s
        elif not active:
            self._ring_start = None
        self._ring_active = active
        if not pins["div_rst_n"]:
            self._next_fb = None
            self._pending = []
        elif self._next_fb is None:
            self._next_fb = math.floor(self._theta) + 2 + pins["ratio"]
        self._detector = 0 if self._detector < 0 else 1

    def edge(self, pins):
        pins = self._check(pins)
        self._pins = pins
        start = self.time_s
        stop = start + self.period
        self._apply(pins, start)
        edges = []
        time = start
        while True:
            while self._pending and self._pending[0][0] <= time and time < stop:
                _, edge = self._pending.pop(0)
                edges.append(edge - start)
                self._feedback.append(edge)
                self._detector = 0 if self._detector > 0 else -1
            if time >= stop:
                break
            boundary = stop
            if self._pending:
                boundary = min(boundary, self._pending[0][0])
            if self._ring_start is not None and time < self._ring_start < boundary:
                boundary = self._ring_start
            time = self._integrate(time, boundary, pins)
        self.index += 1
        self._phase_error = self._pair(start)
        return edges

    def _drive(self, pins):
        """(a, g) of the current a - g*vctrl into the control node."""
        current = 0.0
        if pins["pump_en"]:
            if pins["bias_en"] and self._detector:
                current = self._detector * self.parameters.icp_at(self._v2, pins["trim"])
        else:
            current = self.parameters.leakage_a
        for name, level in self.presets.items():
            if pins[name]:
                conductance = 1.0 / self.parameters.preset_ohm
                return current + level * conductance, conductance
        return current, 0.0

    def _clamp(self, volts):
        return min(max(volts, 0.0), self.bands.vdd)

    def _advance(self, a, g, dt):
        """Filter nodes after dt, held within the rails as the pump's own devices hold them."""
        v2, v1 = self.filter.advance(self._v2, self._v1, a, g, dt)
        return self._clamp(v2), self._clamp(v1)

    def _pulse_end(self, time, pins):
        """Put a finished detector pulse's excess charge onto vctrl, and note when a new one starts."""
        sign, begun = self._pulse
        if self._detector == sign:
            return
        if sign and pins["pump_en"] and pins["bias_en"] and self.parameters.gain_ratio != 1.0:
            charge = self.parameters.excess_charge(sign * (time - begun), self._v2, pins["trim"])
            self._v2 = self._clamp(self._v2 + charge / self.parameters.c2_f)
        self._pulse = (self._detector, time)

    def _integrate(self, time, boundary, pins):
        """Advance to boundary with the drive held, or stop early at an fb edge that lands first."""
        self._pulse_end(time, pins)
        a, g = self._drive(pins)
        running = self._ring_start is not None and time >= self._ring_start
        pieces = max(1, math.ceil((boundary - time) / self.period * self.PIECES - 1e-9)) if running else 1
        step = (boundary - time) / pieces
        band, ratio = pins["band"], pins["ratio"]
        for piece in range(pieces):
            begin = time + piece * step
            end = boundary if piece == pieces - 1 else begin + step
            span = end - begin
            middle = self._advance(a, g, span / 2)
            final = self._advance(a, g, span)
            if not running:
                self._v2, self._v1 = final
                continue
            f0 = self._frequency(band, self._v2)
            f1 = self._frequency(band, middle[0])
            f2 = self._frequency(band, final[0])
            advance = span * (f0 + 4 * f1 + f2) / 6
            if self._next_fb is not None and self._theta + advance >= self._next_fb:
                fraction = self._crossing(self._next_fb - self._theta, span, f0, f1, f2)
                crossing = begin + fraction * span
                edge = crossing + self.parameters.fb_delay_s
                # An offset larger than fb_delay_s could put the detector's edge before this
                # piece began; it is then taken at the piece's start.
                landing = max(edge - self.parameters.static_offset_s, begin)
                bisect.insort(self._pending, (landing, edge))
                self._next_fb += ratio
                if landing < end:
                    part = landing - begin
                    middle = self._advance(a, g, part / 2)
                    final = self._advance(a, g, part)
                    f1 = self._frequency(band, middle[0])
                    f2 = self._frequency(band, final[0])
                    self._theta += part * (f0 + 4 * f1 + f2) / 6
                    self._v2, self._v1 = final
                    return landing
                # Another crossing within the same piece needs a ring faster than ratio/span
                if self._theta + advance >= self._next_fb:
                    raise PinError("the ring runs too fast for the divider model")
                self._theta += advance
                self._v2, self._v1 = final
                return end
            self._theta += advance
            self._v2, self._v1 = final
        return boundary

    @staticmethod
    def _crossing(target, span, f0, f1, f2):
        """Fraction of a piece at which the phase has advanced by target cycles,
        with the frequency quadratic through the piece's three samples."""
        b = 4 * f1 - 3 * f0 - f2
        c = 2 * f2 + 2 * f0 - 4 * f1

        def phase(s):
            return span * (f0 * s + b * s * s / 2 + c * s ** 3 / 3)

        def rate(s):
            return span * (f0 + b * s + c * s * s)

        total = phase(1.0)
        s = min(max(target / total, 0.0), 1.0) if total > 0 else 1.0
        for _ in range(8):
            slope = rate(s)
            if slope <= 0:
                break
            s = min(max(s - (phase(s) - target) / slope, 0.0), 1.0)
        return s

    def _pair(self, reference):
        half = self.period / 2
        near = [edge for edge in self._feedback if abs(edge - reference) <= half]
        if not near:
            return None
        return min(near, key=lambda edge: abs(edge - reference)) - reference
