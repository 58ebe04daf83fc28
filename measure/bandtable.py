"""Band table of the logic bench and the loop model, from a ring bench log

Run as:
    python3 -m measure.bandtable LOG TABLE --vdd 0.7 --command "signoff sim ..."

The ring benches print each point they measure as
    ring: band 10 at 0.200 V: 2.6460 GHz
and the ring bench also prints both window ends of a band on one line,
    ring: band 10  2.646 GHz at 0.200 V, 3.198 GHz at 0.500 V, swing 268 to 277 mV
Both are read. The log's first ring line names the corner and temperature. The model
bench also prints the points it takes at another temperature, as
    ring: band 10 at 0.200 V: 2.7011 GHz at 125 C
which --temp selects in place of those at the corner's temperature.
"""

import argparse
import json
import math
import pathlib
import re
import sys

from model.bands import BandError, BandTable

GENERATOR = "measure/bandtable.py"
NUMBER = r"([-+0-9.eEnaif]+)"
POINT = re.compile(rf"^ring: band\s+(\d+) at {NUMBER} V: {NUMBER} GHz(?: at {NUMBER} C)?(?:,.*)?$")
ENDS = re.compile(rf"^ring: band\s+(\d+)\s+{NUMBER} GHz at {NUMBER} V, {NUMBER} GHz at {NUMBER} V(?:,.*)?$")
DEAD = re.compile(rf"^ring: band\s+(\d+) does not oscillate at {NUMBER} V\s*$")
HEADER = re.compile(rf"^ring: corner (\S+) at {NUMBER} C\b")


class TableError(ValueError):
    """A ring log that gives no usable band table."""


def _value(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{what} reads {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{what} reads {text!r} in {line!r}")
    return value


def hertz(text, line):
    """A frequency printed in GHz, in whole Hz."""
    return float(round(_value(text, "frequency", line) * 1e9))


def read_points(text, temperature=None):
    """{band: {vctrl_v: frequency_hz}} and (corner, temperature) from a ring log, at the corner's
    temperature or, given one, at that temperature."""
    bands = {}
    corner = None
    for line in text.splitlines():
        header = HEADER.match(line.rstrip())
        if header:
            corner = (header[1], _value(header[2], "temperature", line))
            break
    at_corner = temperature is None or (corner is not None and math.isclose(corner[1], temperature, abs_tol=1e-6))

    def add(band, volts, hertz, line):
        points = bands.setdefault(band, {})
        key = round(volts, 6)
        if key in points and not math.isclose(points[key], hertz, rel_tol=1e-4):
            raise TableError(f"band {band} at {volts} V reads both {points[key]:.6g} and {hertz:.6g} Hz ({line!r})")
        points[key] = hertz

    for line in text.splitlines():
        line = line.rstrip()
        if match := POINT.match(line):
            elsewhere = match[4] is not None
            if (not elsewhere and at_corner) or (
                    elsewhere and temperature is not None
                    and math.isclose(_value(match[4], "temperature", line), temperature, abs_tol=1e-6)):
                add(int(match[1]), _value(match[2], "control voltage", line), hertz(match[3], line), line)
        elif not at_corner:
            continue
        elif match := ENDS.match(line):
            band = int(match[1])
            add(band, _value(match[3], "control voltage", line), hertz(match[2], line), line)
            add(band, _value(match[5], "control voltage", line), hertz(match[4], line), line)
        elif match := DEAD.match(line):
            add(int(match[1]), _value(match[2], "control voltage", line), 0.0, line)
    if temperature is not None and corner is not None:
        corner = (corner[0], temperature)
    if not bands:
        where = "" if temperature is None else f" at {temperature:g} C"
        raise TableError(f"the log holds no ring point{where}")
    return bands, corner


def make_table(text, vdd, command, vlo=None, vhi=None, temperature=None, bench="ring bench"):
    """Band table as a dict, ready for JSON."""
    bands, corner = read_points(text, temperature)
    if corner is None:
        raise TableError("the log has no 'ring: corner ... at ... C' line, so the table cannot name its run")
    vlo = 0.20 if vlo is None else vlo
    vhi = round(vdd - 0.20, 6) if vhi is None else vhi
    name, temperature = corner
    source = f"{bench}, schematic, corner {name} at {temperature:g} C, from `{command}`"

    # A band's curve is held flat beyond its points, so a band not timed at both window ends
    # would count the wrong spread
    def spans(points):
        return min(points) <= vlo + 1e-6 and max(points) >= vhi - 1e-6

    partial = sorted(band for band, points in bands.items() if not spans(points))
    if partial:
        print(f"bandtable: band {', '.join(map(str, partial))} not timed at both window ends, left out")
        bands = {band: points for band, points in bands.items() if spans(points)}
    if not bands:
        raise TableError("no band of the log is timed at both window ends")
    try:
        table = BandTable({band: sorted(points.items()) for band, points in bands.items()},
                          vdd, vlo, vhi, source, GENERATOR)
    except BandError as error:
        raise TableError(str(error)) from None
    return table.to_dict()


def dumps(table):
    """JSON text with one line a band."""
    lines = ["{"]
    for key in ("source", "generated_by", "vdd", "vlo", "vhi"):
        lines.append(f" {json.dumps(key)}: {json.dumps(table[key])},")
    lines.append(' "bands": {')
    items = list(table["bands"].items())
    for index, (band, points) in enumerate(items):
        comma = "," if index < len(items) - 1 else ""
        lines.append(f"  {json.dumps(band)}: {json.dumps(points)}{comma}")
    lines += [" }", "}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Band table from a ring bench log")
    parser.add_argument("log", help="command.log of a ring bench run")
    parser.add_argument("table", help="JSON table to write")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the run (V)")
    parser.add_argument("--command", required=True, help="the signoff sim command of the run")
    parser.add_argument("--vlo", type=float, help="window low end (V), vdd-independent 0.20 by default")
    parser.add_argument("--vhi", type=float, help="window high end (V), vdd - 0.20 by default")
    parser.add_argument("--temp", type=float, help="take the points printed at this temperature (C)")
    parser.add_argument("--bench", default="ring bench", help="the bench that made the log, for the source")
    arguments = parser.parse_args(argv)

    try:
        text = pathlib.Path(arguments.log).read_text()
        table = make_table(text, arguments.vdd, arguments.command, arguments.vlo, arguments.vhi, arguments.temp,
                           arguments.bench)
    except (OSError, TableError) as error:
        print(f"bandtable: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.table).write_text(dumps(table))
    points = sum(len(points) for points in table["bands"].values())
    print(f"bandtable: {len(table['bands'])} bands, {points} points from {arguments.log} into {arguments.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
