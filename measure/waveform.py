"""Waveform measurements for the vane-quad benches

Every function fails on a missing, short or garbled waveform rather than
returning a number that could pass for a result.
"""

import argparse
import sys
import warnings

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def read_table(path, columns):
    """Rows of a wrdata file of the given number of columns, all numbers, two rows or more."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[1] != columns:
        raise MeasureError(f"{path} has {table.shape[1]} columns, expected {columns}")
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} is empty or holds a value that is not a number")
    return table


def read_columns(path, names):
    """Read an ngspice wrdata file as {name: (time, value)}.

    wrdata writes a time column before each vector, so a file of k vectors
    has 2k columns.
    """
    table = read_table(path, 2 * len(names))
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal, non-trivial arrays")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    above = value > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, periods=None):
    """Mean frequency over whole periods between rising crossings.

    With periods given, only the last that many periods are used.
    """
    edges = crossings(time, value, level)
    if edges.size < 2:
        raise MeasureError("fewer than two rising crossings: no oscillation")
    if periods is not None:
        if edges.size < periods + 1:
            raise MeasureError(f"only {edges.size - 1} periods, {periods} asked for")
        edges = edges[-(periods + 1):]
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges):
    """Phase error of each reference edge as (times, errors) in seconds.

    The error is the feedback edge's time minus the reference edge's, taken
    from the feedback edge nearest each reference edge, so a late feedback
    clock gives a positive error. A reference edge with no feedback edge
    within half a reference period is left out.
    """
    reference = np.asarray(reference_edges, float)
    feedback = np.asarray(feedback_edges, float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("too few edges to pair")
    half = 0.5 * np.median(np.diff(reference))
    slot = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    before = feedback[slot - 1]
    after = feedback[np.minimum(slot, feedback.size - 1)]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    errors = nearest - reference
    paired = np.abs(errors) <= half
    return reference[paired], errors[paired]


def lock_error(times, errors, cycles, period):
    """Largest |phase error| over the last cycles reference cycles.

    The last cycles errors must be consecutive reference cycles, so a
    skipped edge (a lost cycle) cannot hide inside the window.
    """
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if errors.size < cycles:
        raise MeasureError(f"only {errors.size} paired cycles, {cycles} asked for")
    window = times[-cycles:]
    steps = np.diff(window) / period
    if np.any(np.abs(steps - 1.0) > 0.05):
        raise MeasureError("the last cycles are not consecutive reference cycles")
    return float(np.max(np.abs(errors[-cycles:])))


def static_offset(times, errors, cycles, period):
    """Mean phase error over the last cycles reference cycles, which must be
    consecutive, as in lock_error."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    lock_error(times, errors, cycles, period)
    return float(np.mean(errors[-cycles:]))


def settle_time(times, errors, tolerance, start):
    """Time from start to the ref edge from which every later |phase error| stays within
    tolerance, or None when the last one does not."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if errors.size == 0 or (outside.size and outside[-1] == errors.size - 1):
        return None
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(times[first] - start)


def counts_per_period(clock_edges, divided_edges):
    """Clock rising edges in each period of the divided clock.

    A period runs from one divided edge to the next, and a clock edge that
    falls exactly on a divided edge counts in the period it starts.
    """
    clock = np.asarray(clock_edges, float)
    divided = np.asarray(divided_edges, float)
    if divided.size < 2:
        raise MeasureError("fewer than two divided edges: no whole period")
    return np.diff(np.searchsorted(clock, divided, side="left"))


def reaches(time, stop):
    """Fail unless a waveform runs to its stop time (ngspice can end a run early)."""
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the waveform ends at {time[-1]:g} s, before the run's stop at {stop:g} s")


def average_power(time, current, volts, start, stop):
    """Mean power drawn between start and stop, from a supply current."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    return volts * float(np.trapezoid(samples, grid)) / (stop - start)


def stage_crossings(time, ring_p, ring_n):
    """Zero crossings of every stage's differential output, both ways, in time order."""
    edges = []
    for positive, negative in zip(ring_p, ring_n):
        differential = positive - negative
        edges += [crossings(time, differential, 0.0), crossings(time, differential, 0.0, False)]
    return np.sort(np.concatenate(edges))


def walk_point(time, ring_p, ring_n, start, stop, intervals):
    """Frequency (Hz) and ring swing (V) of one window of a ring walk.

    ring_p and ring_n hold the outputs of the ring's four stages in order. In
    a four-stage differential ring the zero crossings of the stage outputs
    (o1p - o1n, o2p - o2n, ...) follow each other every eighth of a period, so
    the last intervals gaps between them inside the window give the period.
    The swing is the peak-to-peak of the p outputs over those crossings. A
    window with too few crossings gives 0 for both.
    """
    if not start < stop:
        raise MeasureError(f"window {start:g}..{stop:g} s is empty")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the waveform")
    if len(ring_p) != len(ring_n) or not ring_p:
        raise MeasureError("the stage outputs must come in p and n pairs")
    edges = stage_crossings(time, ring_p, ring_n)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < intervals + 1:
        return 0.0, 0.0
    first, last = edges[-(intervals + 1)], edges[-1]
    period = 2 * len(ring_p) * (last - first) / intervals
    inside = (time >= first) & (time <= last)
    outputs = np.array([positive[inside] for positive in ring_p])
    return 1.0 / period, float(outputs.max() - outputs.min())


def settling(time, ring_p, ring_n, start, stop, tolerance):
    """Time from start until the ring's period stays within tolerance of its last value.

    The period is taken over each run of eight consecutive stage crossings
    (one period) that ends before stop, and the last of them is the settled
    value. The result is the end of the first period from which every later
    one holds within the tolerance.
    """
    edges = stage_crossings(time, ring_p, ring_n)
    edges = edges[(edges >= start) & (edges <= stop)]
    count = 2 * len(ring_p)
    if edges.size < 3 * count:
        raise MeasureError(f"fewer than three periods between {start:g} and {stop:g} s: the ring did not settle")
    periods = edges[count:] - edges[:-count]
    wrong = np.flatnonzero(np.abs(periods / periods[-1] - 1.0) > tolerance)
    if wrong.size and wrong[-1] >= periods.size - count:
        raise MeasureError(f"the period still moves by more than {tolerance:g} within the last period before {stop:g} s")
    first = 0 if wrong.size == 0 else wrong[-1] + 1
    return float(edges[first + count] - start)


def toggles(time, clock, start, stop, vdd):
    """Whether a clock swings rail to rail, through vdd/2 both ways, inside a window."""
    inside = (time >= start) & (time <= stop)
    level = vdd / 2
    rising = crossings(time, clock, level)
    falling = crossings(time, clock, level, rising=False)
    return bool(clock[inside].min() < 0.1 * vdd and clock[inside].max() > 0.9 * vdd
                and np.any((rising >= start) & (rising <= stop)) and np.any((falling >= start) & (falling <= stop)))


def _walk(arguments):
    names = arguments.columns.split(",")
    stages = [f"o{stage}" for stage in range(1, 5)]
    for needed in [stage + side for stage in stages for side in "pn"]:
        if needed not in names:
            raise MeasureError(f"no column {needed} among {names}")
    columns = read_columns(arguments.file, names)
    time = columns["o1p"][0]
    reaches(time, arguments.stop)
    bounds = [float(value) for value in arguments.windows.split(",")]
    if len(bounds) < 3 or len(bounds) % 3:
        raise MeasureError(f"windows need step,start,stop triplets, got {len(bounds)} values")
    ring_p = [columns[stage + "p"][1] for stage in stages]
    ring_n = [columns[stage + "n"][1] for stage in stages]
    for step, start, stop in zip(bounds[0::3], bounds[1::3], bounds[2::3]):
        if not step <= start:
            raise MeasureError(f"window {start:g}..{stop:g} s opens before its step at {step:g} s")
        frequency, swing = walk_point(time, ring_p, ring_n, start, stop, arguments.intervals)
        if frequency > 0 and "ck0" in columns and not toggles(*columns["ck0"], step, stop, arguments.vdd):
            raise MeasureError(f"ck0 does not toggle rail to rail between {step:g} and {stop:g} s")
        print(f"frequency_ghz = {frequency / 1e9:.6f}")
        print(f"swing_v = {swing:.5f}")
        if "supply" in columns:
            inside = (time >= start) & (time <= stop)
            print(f"supply_ma = {float(np.mean(columns['supply'][1][inside])) * 1e3:.5f}")


def _settle(arguments):
    names = arguments.columns.split(",")
    columns = read_columns(arguments.file, names)
    for needed in [f"o{stage}{side}" for stage in range(1, 5) for side in "pn"]:
        if needed not in columns:
            raise MeasureError(f"no column {needed} among {names}")
    time = columns["o1p"][0]
    reaches(time, arguments.stop)
    ring_p = [columns[f"o{stage}p"][1] for stage in range(1, 5)]
    ring_n = [columns[f"o{stage}n"][1] for stage in range(1, 5)]
    seconds = settling(time, ring_p, ring_n, arguments.start, arguments.stop, arguments.tolerance)
    print(f"settle_ns = {seconds * 1e9:.4f}")


def _paired(columns, arguments, release=None):
    """Phase errors of a run, printed cycle by cycle, and the feedback edges.

    A feedback edge at or before the divider's release is left out: a run
    that ramps its supplies lifts fb with them, which is no divided edge.
    """
    level = arguments.vdd / 2
    reaches(columns["ref"][0], arguments.stop)
    reference = crossings(*columns["ref"], level)
    feedback = crossings(*columns["fb"], level)
    if release is not None:
        feedback = feedback[feedback > release]
    times, errors = phase_errors(reference, feedback)
    for time, error in zip(times, errors):
        print(f"{arguments.run}: ref edge at {time * 1e9:8.3f} ns, phase error {error * 1e12:+8.2f} ps")
    return times, errors, feedback


def _lock(arguments):
    columns = read_columns(arguments.file, ["ref", "fb"])
    times, errors, _ = _paired(columns, arguments)
    worst = lock_error(times, errors, arguments.cycles, 1.0 / arguments.fref)
    offset = static_offset(times, errors, arguments.cycles, 1.0 / arguments.fref)
    print(f"lock_error_ps = {worst * 1e12:.4g}")
    print(f"static_offset_ps = {offset * 1e12:.4g}")
    print(f"start_error_ps = {errors[0] * 1e12:.4g}")
    print(f"final_error_ps = {errors[-1] * 1e12:.4g}")
    if arguments.start is not None:
        settled = settle_time(times, errors, arguments.tolerance, arguments.start)
        if settled is None:
            print(f"{arguments.run}: the phase error is still outside {arguments.tolerance * 1e12:.0f} ps at the last ref edge")
        else:
            print(f"settle_us = {settled * 1e6:.4g}")


def _hold(arguments):
    columns = read_columns(arguments.file, ["ref", "fb", "ckd", "vctrl", "supply"])
    times, errors, feedback = _paired(columns, arguments, arguments.release)
    counts = counts_per_period(crossings(*columns["ckd"], arguments.vdd / 2), feedback)
    if counts.size < arguments.cycles:
        raise MeasureError(f"only {counts.size} divided periods, {arguments.cycles} asked for")
    wrong = int(np.count_nonzero(counts != arguments.ratio))
    time, control = columns["vctrl"]
    start, stop = times[0], times[-1]
    step = np.interp(stop, time, control) - np.interp(start, time, control)
    # A late feedback clock must raise the control voltage and come earlier
    # from cycle to cycle: the change of phase error per cycle (its drift)
    # must fall by more than 0.5 ps below its first value. The lowest drift is
    # taken rather than the last, because over ten cycles the loop can pass
    # its lock point and the drift turns back.
    drift = np.diff(errors)
    if drift.size < 2:
        raise MeasureError("too few cycles to see a correction")
    late = np.mean(errors)
    turned = (drift.min() if late > 0 else drift.max()) - drift[0]
    right = late * step > 0 and late * turned < 0 and abs(turned) > 0.5e-12
    supply_time, supply_current = columns["supply"]
    power = average_power(supply_time, supply_current, arguments.vdd, start, stop)
    print(f"count_errors = {wrong}")
    print(f"divided_periods = {counts.size}")
    print(f"hold_cycles = {times.size - 1}")
    print(f"hold_first_error_ps = {errors[0] * 1e12:.4g}")
    print(f"hold_last_error_ps = {errors[-1] * 1e12:.4g}")
    print(f"hold_vctrl_step_mv = {step * 1e3:.4g}")
    print(f"hold_first_drift_ps = {drift[0] * 1e12:.4g}")
    print(f"hold_last_drift_ps = {drift[-1] * 1e12:.4g}")
    print(f"correction_right = {int(right)}")
    print(f"power_supply_mw = {power * 1e3:.4g}")


def clocked_power(time, current, clock, volts, after, periods):
    """Mean power of a supply current over whole periods of a clock, from its
    first rising edge after the given time."""
    if periods < 1:
        raise MeasureError(f"{periods} periods asked for")
    edges = crossings(time, clock, volts / 2)
    edges = edges[edges > after]
    if edges.size < periods + 1:
        raise MeasureError(f"only {edges.size} rising clock edges after {after:g} s, {periods + 1} needed")
    return average_power(time, current, volts, edges[0], edges[periods])


def _power(arguments):
    names = arguments.columns.split(",")
    for needed in (arguments.clock, arguments.supply):
        if needed not in names:
            raise MeasureError(f"no column {needed} among {names}")
    columns = read_columns(arguments.file, names)
    time, clock = columns[arguments.clock]
    reaches(time, arguments.stop)
    supply_time, current = columns[arguments.supply]
    if supply_time.shape != time.shape or np.any(supply_time != time):
        raise MeasureError("the clock and the supply current do not share their time points")
    power = clocked_power(time, current, clock, arguments.vdd, arguments.after, arguments.periods)
    print(f"power_mw = {power * 1e3:.4g}")


def _edges(arguments):
    names = arguments.columns.split(",")
    if arguments.column not in names:
        raise MeasureError(f"no column {arguments.column} among {names}")
    columns = read_columns(arguments.file, names)
    reaches(columns[arguments.column][0], arguments.stop)
    for edge in crossings(*columns[arguments.column], arguments.vdd / 2):
        print(f"{edge:.6e}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="waveform measurements")
    commands = parser.add_subparsers(dest="command", required=True)
    lock = commands.add_parser("lock", help="phase error over the last cycles of a settling run")
    lock.add_argument("file", help="wrdata file with ref and fb")
    lock.add_argument("--start", type=float, help="time the settling is counted from, s")
    lock.add_argument("--tolerance", type=float, default=20e-12, help="phase error counted as settled, s")
    hold = commands.add_parser("hold", help="count, correction and power of a run started in lock")
    hold.add_argument("file", help="wrdata file with ref, fb, ckd, the control (filter capacitor) voltage and the supply current")
    hold.add_argument("--ratio", type=int, required=True)
    hold.add_argument("--release", type=float, default=0.0, help="time of the divider's release, s: fb edges up to it are not counted")
    edges = commands.add_parser("edges", help="rising edges of one column, one a line")
    edges.add_argument("file")
    edges.add_argument("--column", required=True)
    edges.add_argument("--columns", default="ref,fb,ckd,vctrl,supply")
    edges.add_argument("--vdd", type=float, required=True)
    edges.add_argument("--stop", type=float, required=True)
    walk = commands.add_parser("walk", help="frequency, ring swing and supply current of each window of a ring walk")
    walk.add_argument("file", help="wrdata file with o1p to o4n, and optionally ck0 and the supply current")
    walk.add_argument("--columns", required=True, help="names of the file's vectors, in order")
    walk.add_argument("--windows", required=True, help="step,start,stop for each point, in s: the point begins at step and is timed between start and stop")
    walk.add_argument("--intervals", type=int, default=4, help="eighths of a period timed at the end of each window")
    walk.add_argument("--vdd", type=float, required=True)
    walk.add_argument("--stop", type=float, required=True)
    settle = commands.add_parser("settle", help="time for the ring's period to settle after an event")
    settle.add_argument("file", help="wrdata file with o1p to o4n")
    settle.add_argument("--columns", required=True, help="names of the file's vectors, in order")
    settle.add_argument("--start", type=float, required=True, help="time of the event, s")
    settle.add_argument("--stop", type=float, required=True, help="end of the steady interval, s")
    settle.add_argument("--tolerance", type=float, default=1e-3)
    power = commands.add_parser("power", help="mean power of a supply current over whole periods of a clock")
    power.add_argument("file", help="wrdata file with the clock and the supply current")
    power.add_argument("--columns", required=True, help="names of the file's vectors, in order")
    power.add_argument("--clock", required=True, help="column of the clock whose periods set the window")
    power.add_argument("--supply", required=True, help="column of the supply current, A")
    power.add_argument("--after", type=float, required=True, help="the window opens on the first rising clock edge after this time, s")
    power.add_argument("--periods", type=int, required=True)
    power.add_argument("--vdd", type=float, required=True)
    power.add_argument("--stop", type=float, required=True, help="the run's stop time, s")
    for command in (lock, hold):
        command.add_argument("--vdd", type=float, required=True)
        command.add_argument("--stop", type=float, required=True, help="the run's stop time, s")
        command.add_argument("--fref", type=float, default=250e6)
        command.add_argument("--cycles", type=int, default=20)
        command.add_argument("--run", default="loop", help="run name for the progress lines")
    arguments = parser.parse_args(argv)
    try:
        {"lock": _lock, "hold": _hold, "edges": _edges, "walk": _walk, "settle": _settle,
         "power": _power}[arguments.command](arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
