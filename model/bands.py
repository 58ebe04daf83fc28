"""Ring band table"""

import bisect
import json
import math
import re

RING_LINE = re.compile(r"^ring: band\s+(\d+) at ([-+0-9.eE]+) V: ([-+0-9.eE]+) GHz\s*$")


class BandError(ValueError):
    """A band table that is missing, garbled or cannot answer."""


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BandError(f"{what} is not a finite number: {value!r}")
    return float(value)


class Curve:
    """Frequency against control voltage, linear between points and held at the end values outside them."""

    def __init__(self, points):
        if len(points) < 2:
            raise BandError(f"a band needs two points or more, got {len(points)}")
        points = sorted((_number(v, "a control voltage"), _number(f, "a frequency")) for v, f in points)
        self.volts = [v for v, _ in points]
        self.hertz = [f for _, f in points]
        if any(b <= a for a, b in zip(self.volts, self.volts[1:])):
            raise BandError(f"a band repeats a control voltage: {self.volts}")
        if any(f < 0 for f in self.hertz):
            raise BandError("a band holds a negative frequency")

    def __call__(self, vctrl_v):
        volts = self.volts
        if vctrl_v <= volts[0]:
            return self.hertz[0]
        if vctrl_v >= volts[-1]:
            return self.hertz[-1]
        index = min(bisect.bisect_right(volts, vctrl_v) - 1, len(volts) - 2)
        low, high = volts[index], volts[index + 1]
        slope = (self.hertz[index + 1] - self.hertz[index]) / (high - low)
        return self.hertz[index] + slope * (vctrl_v - low)

    def slope(self, vctrl_v):
        """Kvco in Hz/V of the segment that holds vctrl_v, zero outside the measured points."""
        volts = self.volts
        if not volts[0] <= vctrl_v <= volts[-1]:
            return 0.0
        index = min(bisect.bisect_right(volts, vctrl_v) - 1, len(volts) - 2)
        return (self.hertz[index + 1] - self.hertz[index]) / (volts[index + 1] - volts[index])


class BandTable:
    """Measured ring curves by band code, with the window they were taken over.

    A band between two measured ones takes both neighbours scaled by the
    ratio of band codes, weighted by distance, because the frequency is
    proportional to the number of enabled slices. Band 0 does not oscillate.
    """

    def __init__(self, bands, vdd, vlo, vhi, source="", generated_by=""):
        self.vdd = _number(vdd, "vdd")
        self.vlo = _number(vlo, "vlo")
        self.vhi = _number(vhi, "vhi")
        if not 0 < self.vlo < self.vhi < self.vdd:
            raise BandError(f"window {self.vlo}..{self.vhi} V does not lie inside 0..{self.vdd} V")
        self.source = source
        self.generated_by = generated_by
        self.curves = {}
        for code, points in bands.items():
            try:
                code = int(code)
            except (TypeError, ValueError):
                raise BandError(f"band code {code!r} is not an integer") from None
            if not 1 <= code <= 31:
                raise BandError(f"band code {code} lies outside 1..31")
            self.curves[code] = Curve(points)
        if not self.curves:
            raise BandError("the table holds no band")
        self.codes = sorted(self.curves)

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(data["bands"], data["vdd"], data["vlo"], data["vhi"],
                       data.get("source", ""), data.get("generated_by", ""))
        except (KeyError, TypeError, AttributeError) as error:
            raise BandError(f"band table lacks {error}") from None

    @classmethod
    def read(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except (OSError, ValueError) as error:
            raise BandError(f"cannot read the band table {path}: {error}") from None
        return cls.from_dict(data)

    @classmethod
    def from_log(cls, text, vdd, vlo, vhi, source=""):
        """Collect every 'ring: band ...' line of a bench log."""
        bands = {}
        for line in text.splitlines():
            if not line.startswith("ring: band"):
                continue
            match = RING_LINE.match(line)
            if not match:
                raise BandError(f"garbled ring line: {line!r}")
            code, volts, ghz = int(match[1]), float(match[2]), float(match[3])
            if not (math.isfinite(volts) and math.isfinite(ghz)):
                raise BandError(f"ring line holds a value that is not a number: {line!r}")
            points = bands.setdefault(code, {})
            points[round(volts, 6)] = ghz * 1e9
        return cls({code: sorted(points.items()) for code, points in bands.items()}, vdd, vlo, vhi, source)

    def to_dict(self):
        return {
            "source": self.source,
            "generated_by": self.generated_by,
            "vdd": self.vdd,
            "vlo": self.vlo,
            "vhi": self.vhi,
            "bands": {str(code): [[v, f] for v, f in zip(curve.volts, curve.hertz)]
                      for code, curve in sorted(self.curves.items())},
        }

    def _neighbours(self, band):
        """[(code, weight)] of the measured bands that stand for band."""
        codes = self.codes
        if band in self.curves:
            return [(band, 1.0)]
        if band < codes[0]:
            return [(codes[0], 1.0)]
        if band > codes[-1]:
            return [(codes[-1], 1.0)]
        index = bisect.bisect_left(codes, band)
        low, high = codes[index - 1], codes[index]
        weight = (band - low) / (high - low)
        return [(low, 1.0 - weight), (high, weight)]

    def _check_band(self, band):
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 31:
            raise BandError(f"band {band!r} is not a code from 0 to 31")

    def frequency_hz(self, band, vctrl_v):
        self._check_band(band)
        if band == 0:
            return 0.0
        return sum(weight * self.curves[code](vctrl_v) * band / code for code, weight in self._neighbours(band))

    def kvco_hz_per_v(self, band, vctrl_v):
        self._check_band(band)
        if band == 0:
            return 0.0
        return sum(weight * self.curves[code].slope(vctrl_v) * band / code for code, weight in self._neighbours(band))
