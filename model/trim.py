"""Pump current trim"""

import argparse
import math
import re
import sys

# Count window in reference cycles, and the target spread of counts between vhi and vlo.
# The target comes from `python -m model.trim` over the model bench's logs at tt, ss and ff
# (make model-corners); rerun it when the ring or the fold changes, and keep the logic's own
# copy equal.
WINDOW_CYCLES = 256
SPREAD_TARGET = 62
CODES = range(8)

TRIM_LINE = re.compile(r"^trim: (\S+) ratio (\d+) band (\d+) spread (-?\d+) bw_mhz((?: [0-9.]+/[0-9.]+){8})\s*$")


class TrimError(ValueError):
    """Counts or logs that cannot give a trim code."""


def count(frequency_hz, ratio, fref_hz=250e6, cycles=WINDOW_CYCLES):
    """fb rising edges that the logic counts over the window at a ring frequency."""
    if not (math.isfinite(frequency_hz) and frequency_hz >= 0):
        raise TrimError(f"frequency {frequency_hz!r} is not a frequency")
    return math.floor(cycles * frequency_hz / (ratio * fref_hz))


def scale(code):
    """Pump current of a code over that of code 3."""
    if code not in CODES:
        raise TrimError(f"trim code {code!r} lies outside 0..7")
    return (5 + code) / 8


def code(spread, target=SPREAD_TARGET):
    """The code k minimising |(5 + k) S - 8 S_T|, ties to the smaller k, or None (CAL_FAIL)
    when the spread S is under S_T/4 and the ring does not tune."""
    if isinstance(spread, bool) or not isinstance(spread, int):
        raise TrimError(f"spread {spread!r} is not a count")
    if 4 * spread < target:
        return None
    return min(CODES, key=lambda k: (abs((5 + k) * spread - 8 * target), k))


def code_from_frequencies(low_hz, high_hz, ratio, fref_hz=250e6, target=SPREAD_TARGET):
    """The code that the logic picks from the ring's frequencies at vlo and vhi."""
    spread = count(high_hz, ratio, fref_hz) - count(low_hz, ratio, fref_hz)
    return spread, code(spread, target)


def read_cases(text):
    """[(corner, ratio, band, spread, [(bw_low_hz, bw_high_hz)] * 8)] from a model bench log."""
    cases = []
    for line in text.splitlines():
        if not line.startswith("trim:"):
            continue
        match = TRIM_LINE.match(line)
        if not match:
            raise TrimError(f"garbled trim line: {line!r}")
        ranges = [tuple(float(value) * 1e6 for value in pair.split("/")) for pair in match[5].split()]
        cases.append((match[1], int(match[2]), int(match[3]), int(match[4]), ranges))
    return cases


def margin(cases, target, low_hz=10e6, high_hz=20e6):
    """Least log-distance of the trimmed bandwidths from the limits over every case, or None
    when a case would end in CAL_FAIL."""
    least = math.inf
    for _, _, _, spread, ranges in cases:
        chosen = code(spread, target)
        if chosen is None:
            return None
        low, high = ranges[chosen]
        if low <= 0:
            return -math.inf
        least = min(least, math.log(low / low_hz), math.log(high_hz / high))
    return least


def offset(cases, target, low_hz=10e6, high_hz=20e6):
    """Largest log-distance of a case's trimmed bandwidth range, by its geometric middle, from
    the middle of the limits, or None when a case would end in CAL_FAIL."""
    middle = math.sqrt(low_hz * high_hz)
    worst = 0.0
    for _, _, _, spread, ranges in cases:
        chosen = code(spread, target)
        if chosen is None:
            return None
        low, high = ranges[chosen]
        worst = max(worst, abs(math.log(math.sqrt(low * high) / middle)))
    return worst


def derive(cases, targets=range(20, 121)):
    """The target spread that puts the trimmed bandwidths in the middle of the limits at
    every case, and the largest log-distance from that middle that remains. A case whose
    band falls with vctrl somewhere has no bandwidth there at any code, so no target can
    help it, and it is left out."""
    cases = [case for case in cases if min(low for low, _ in case[4]) > 0]
    if not cases:
        raise TrimError("no trim case to derive the target from")
    scored = [(offset(cases, target), target) for target in targets]
    scored = [(value, target) for value, target in scored if value is not None]
    if not scored:
        raise TrimError("every target ends some case in CAL_FAIL")
    value, target = min(scored, key=lambda pair: (pair[0], abs(pair[1] - SPREAD_TARGET)))
    return target, value


def main(argv=None):
    parser = argparse.ArgumentParser(description="derive the trim's target spread from model bench logs")
    parser.add_argument("logs", nargs="+", help="model bench logs, one a corner")
    arguments = parser.parse_args(argv)
    cases = []
    for path in arguments.logs:
        try:
            with open(path) as handle:
                found = read_cases(handle.read())
        except OSError as error:
            print(f"trim: cannot read {path}: {error}", file=sys.stderr)
            return 1
        if not found:
            print(f"trim: {path} holds no trim line", file=sys.stderr)
            return 1
        print(f"trim: {len(found)} cases from {path}")
        cases += found
    target, value = derive(cases)
    usable = [case for case in cases if min(low for low, _ in case[4]) > 0]
    for corner, ratio, band, spread, _ in cases:
        if (corner, ratio, band, spread, _) not in usable:
            print(f"trim: {corner} N {ratio:2d} band {band:2d} falls with vctrl somewhere, so no code helps it")
    current = offset(usable, SPREAD_TARGET)
    print(f"trim: spread target {target} keeps every band within x {math.exp(value):.3f} of the middle of the limits"
          f" (now {SPREAD_TARGET}: {'CAL_FAIL' if current is None else f'x {math.exp(current):.3f}'})")
    for corner, ratio, band, spread, ranges in usable:
        chosen = code(spread, target)
        low, high = ranges[chosen]
        print(f"trim: {corner} N {ratio:2d} band {band:2d} spread {spread:3d} code {chosen}"
              f" bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
