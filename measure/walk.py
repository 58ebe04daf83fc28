"""Ring walk measurements"""

import argparse
import math
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, read_columns, reaches

RING_NODES = ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n"]
SETTLE_FRACTIONS = (4, 2, 1.5, 0.5, 0.25, 0.125)


def point_frequencies(time, signal, ends, periods=2):
    """Frequency over the last whole periods before each end time."""
    edges = crossings(time, signal, 0.0)
    found = []
    for end in ends:
        before = edges[edges <= end]
        if before.size < periods + 1:
            raise MeasureError(f"only {before.size} rising crossings before {end:g} s, {periods + 1} needed")
        window = before[-(periods + 1):]
        found.append(periods / (window[-1] - window[0]))
    return found


def swings(time, value, ends, span):
    """Peak-to-peak of a node over the span before each end time."""
    found = []
    for end in ends:
        inside = (time >= end - span) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no samples in the {span:g} s before {end:g} s")
        found.append(float(np.ptp(value[inside])))
    return found


def wake_time(time, signal, enable_s, end_s, tolerance=0.01):
    """Time from the enable to the end of the last period whose frequency lies more than
    tolerance from the frequency over the last two periods before end_s."""
    edges = crossings(time, signal, 0.0)
    edges = edges[(edges > enable_s) & (edges <= end_s)]
    if edges.size < 6:
        raise MeasureError(f"the ring gave {edges.size} rising edges after its enable, 6 or more needed")
    settled = 2 / (edges[-1] - edges[-3])
    frequencies = 1 / np.diff(edges)
    outside = np.flatnonzero(np.abs(frequencies / settled - 1) > tolerance)
    if outside.size == 0:
        return float(edges[1] - enable_s)
    if outside[-1] >= frequencies.size - 2:
        raise MeasureError("the ring has not settled before the end of its first point")
    return float(edges[outside[-1] + 1] - enable_s)


def settling(time, signal, step_s, end_s, tolerance=1e-3):
    """Time after a step at step_s from which the frequency over every two periods stays within
    tolerance of the frequency over the last two periods before end_s."""
    edges = crossings(time, signal, 0.0)
    edges = edges[(edges > step_s) & (edges <= end_s)]
    if edges.size < 6:
        raise MeasureError(f"only {edges.size} rising edges between {step_s:g} and {end_s:g} s")
    frequencies = 2 / (edges[2:] - edges[:-2])
    outside = np.flatnonzero(np.abs(frequencies / frequencies[-1] - 1) > tolerance)
    if outside.size == 0:
        return float(edges[0] - step_s)
    return float(edges[outside[-1] + 2] - step_s)


def impulse_sensitivity(time, signal, kicks, charge_c, fit=2, wait=2, guard=15e-12):
    """Phase advance per kick charge (rad/C) against the kick's phase in the cycle (0..1).

    The phase before a kick is extrapolated from the last fit rising edges
    that end guard before it, so that an edge the kick's own pulse moves is
    not taken as undisturbed, and compared with fit edges that start wait
    periods after it.
    """
    edges = crossings(time, signal, 0.0)
    found = []
    for kick in kicks:
        before = edges[edges < kick - guard][-fit:]
        if before.size < fit:
            raise MeasureError(f"too few edges before the kick at {kick:g} s")
        period = (before[-1] - before[0]) / (fit - 1)
        after = edges[edges > kick + wait * period][:fit]
        if after.size < fit:
            raise MeasureError(f"too few edges after the kick at {kick:g} s")
        counts = np.round((after - before[-1]) / period)
        delay = float(np.mean(after - (before[-1] + counts * period)))
        position = ((kick - before[-1]) / period) % 1.0
        found.append((position, -2 * math.pi * delay / period / charge_c))
    return sorted(found)


def levels(time, columns, start_s, end_s, count):
    """Node voltages at count equal steps through the last whole period of o1 before end_s,
    from its rising differential crossing."""
    difference = columns["o1p"][1] - columns["o1n"][1]
    edges = crossings(time, difference, 0.0)
    edges = edges[(edges >= start_s) & (edges <= end_s)]
    if edges.size < 2:
        raise MeasureError(f"no whole period of o1 between {start_s:g} and {end_s:g} s")
    first, last = edges[-2], edges[-1]
    instants = first + (last - first) * np.arange(count) / count
    return [(float((instant - first) / (last - first)),
             [float(np.interp(instant, time, columns[node][1])) for node in RING_NODES]) for instant in instants]


def _numbers(text, what):
    try:
        values = [float(value) for value in text.split(",") if value]
    except ValueError:
        raise MeasureError(f"{what} '{text}' is not a list of numbers") from None
    if not values:
        raise MeasureError(f"no {what} given")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring walk measurements")
    parser.add_argument("command", choices=["points", "wake", "settle", "isf", "levels"])
    parser.add_argument("file", help="wrdata file of the eight ring nodes")
    parser.add_argument("--stop", type=float, required=True, help="the run's stop time, s")
    parser.add_argument("--ends", default="", help="end times of the points, s, comma separated")
    parser.add_argument("--periods", type=int, default=2)
    parser.add_argument("--span", type=float, default=0.5e-9)
    parser.add_argument("--enable", type=float, help="enable time, s")
    parser.add_argument("--kicks", default="", help="kick times, s, comma separated")
    parser.add_argument("--charge", type=float, help="charge of one kick, C")
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--count", type=int, default=16)
    arguments = parser.parse_args(argv)
    try:
        columns = read_columns(arguments.file, RING_NODES)
        time = columns["o1p"][0]
        reaches(time, arguments.stop)
        difference = columns["o1p"][1] - columns["o1n"][1]
        if arguments.command == "points":
            ends = _numbers(arguments.ends, "end times")
            frequencies = point_frequencies(time, difference, ends, arguments.periods)
            for index, (frequency, swing) in enumerate(zip(frequencies, swings(time, columns["o1p"][1], ends, arguments.span))):
                print(f"point {index}: {frequency:.6e} Hz, swing {swing:.4f} V")
        elif arguments.command == "wake":
            if arguments.enable is None or not arguments.ends:
                raise MeasureError("wake needs --enable and --ends")
            delay = wake_time(time, difference, arguments.enable, _numbers(arguments.ends, "end times")[0])
            print(f"wake_ns = {delay * 1e9:.4f}")
        elif arguments.command == "settle":
            ends = _numbers(arguments.ends, "end times")
            if len(ends) != 3:
                raise MeasureError("settle needs the ends of three points: from park, after a control step and after a band step")
            for name, step, end in (("control", ends[0], ends[1]), ("band", ends[1], ends[2])):
                print(f"settle_{name}_ns = {settling(time, difference, step, end) * 1e9:.4f}")

                # Scale the tolerance to stand for steps larger and smaller than the probe's
                for fraction in SETTLE_FRACTIONS:
                    settle = settling(time, difference, step, end, tolerance=1e-3 / fraction)
                    print(f"settle: after {fraction:g} of the {name} probe's step: {settle * 1e9:.4f} ns")
        elif arguments.command == "isf":
            if not arguments.charge:
                raise MeasureError("isf needs --charge")
            for position, sensitivity in impulse_sensitivity(time, difference, _numbers(arguments.kicks, "kick times"), arguments.charge):
                print(f"isf: at {position:.4f} of the cycle: {sensitivity:.6e} rad/C")
        else:
            for position, values in levels(time, columns, arguments.start, _numbers(arguments.ends, "end times")[0], arguments.count):
                print(f"level: at {position:.4f} of the cycle: " + " ".join(f"{value:.6f}" for value in values))
    except MeasureError as error:
        print(f"walk: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
