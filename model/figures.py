"""Bench log reader"""

import math
import re

from model.bands import BandError, BandTable

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
POINT = re.compile(r"^(\w+): band\s+(\d+) at ([-+0-9.eE]+) V: ([-+0-9.eE]+) GHz(?: at ([-+0-9.eE]+) C)?\s*$")
PUMP = re.compile(r"^pump: at ([-+0-9.eE]+) V: ([-+0-9.eE]+) uA\s*$")


class FigureError(ValueError):
    """A figure that a bench log does not hold, or holds garbled."""


def _finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{what} reads {text!r}, not a finite number")
    return value


class BenchLog:
    """Figures and measured points of one bench log.

    Figures are 'name = number' lines, the last one of a name counting.
    Ring points are 'ring: band B at V V: F GHz' lines, and the points taken
    at another temperature read 'ring: band B at V V: F GHz at T C'.
    Pump points read 'pump: at V V: I uA'. Other lines of a prefix a reader
    asks for are kept in order.
    """

    def __init__(self, text):
        self.text = text
        self.figures = {}
        self.points = {}
        self.pump = []
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match[1]] = match[2]
                continue
            if re.match(r"^\w+: band\s", line):
                match = POINT.match(line)
                if not match:
                    raise FigureError(f"garbled point line: {line!r}")
                band = int(match[2])
                volts = _finite(match[3], "a point's control voltage")
                ghz = _finite(match[4], "a point's frequency")
                temperature = None if match[5] is None else _finite(match[5], "a point's temperature")
                self.points.setdefault((match[1], temperature), {}).setdefault(band, {})[round(volts, 6)] = ghz * 1e9
                continue
            if line.startswith("pump: at"):
                match = PUMP.match(line)
                if not match:
                    raise FigureError(f"garbled pump line: {line!r}")
                self.pump.append((_finite(match[1], "a pump point's voltage"),
                                  _finite(match[2], "a pump current") * 1e-6))

    @classmethod
    def read(cls, path):
        try:
            with open(path) as handle:
                return cls(handle.read())
        except OSError as error:
            raise FigureError(f"cannot read the bench log {path}: {error}") from None

    def has(self, name):
        return name in self.figures

    def value(self, name):
        if name not in self.figures:
            raise FigureError(f"the log holds no figure {name}")
        return _finite(self.figures[name], name)

    def raw(self, kind="ring", temperature=None):
        """{band: {vctrl: frequency}} of the points of one kind and temperature."""
        return self.points.get((kind, temperature), {})

    def bands(self, kind="ring", temperature=None, least=2):
        """BandTable of the bands with least points or more of one kind and temperature,
        over the window the log states."""
        found = {band: sorted(points.items()) for band, points in self.raw(kind, temperature).items()
                 if len(points) >= least}
        if not found:
            raise FigureError(f"the log holds no '{kind}: band' points at {temperature if temperature is not None else 'the corner'}")
        vdd, vlo, vhi = self.value("vdd_v"), self.value("vlo_v"), self.value("vhi_v")
        try:
            return BandTable(found, vdd, vlo, vhi, source=self.figures.get("source", ""))
        except BandError as error:
            raise FigureError(f"{kind} points: {error}") from None

    def lines(self, prefix):
        """Every line that starts with prefix, in order."""
        return [line for line in self.text.splitlines() if line.startswith(prefix)]

    def pump_curve(self):
        if len(self.pump) < 2:
            raise FigureError(f"the log holds {len(self.pump)} pump points, two or more are needed")
        return tuple(sorted(self.pump))
