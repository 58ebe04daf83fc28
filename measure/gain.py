"""Loop gain Kvco x Icp over the control window

Run as:
    python3 -m measure.gain TABLE UP DOWN [--window LOW HIGH]

TABLE is a band table (model.bands), UP and DOWN the pump's source and sink
currents against vctrl as two-column wrdata files. Kvco is the derivative of
a polynomial fitted to each band's measured points, of degree two less than
the number of points and at most four, so that it smooths the timing noise of
the walk. The segment slopes of the table would step at every measured
point, and a continuous Icp can never cancel a step.

--window gives the run's own control window, which differs from the table's
when the run moves vdd. Only the measured points inside it are fitted, and
the gain is taken where the window and those points overlap.
"""

import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, read_table
from model.bands import BandError, BandTable


def pump_current(up, down):
    """vctrl and Icp, the mean of the source and sink currents."""
    if up.shape != down.shape or np.any(np.abs(up[:, 0] - down[:, 0]) > 1e-9):
        raise MeasureError("the up and down sweeps differ in their points")
    if np.any(up[:, 1] <= 0) or np.any(down[:, 1] <= 0):
        raise MeasureError("the pump gives no current at some point of the sweep")
    return up[:, 0], (up[:, 1] + down[:, 1]) / 2.0


def kvco(curve, volts):
    """Kvco in Hz/V of one band at the given control voltages."""
    degree = max(1, min(4, len(curve.volts) - 2))
    fit = np.polynomial.Polynomial.fit(curve.volts, curve.hertz, degree)
    return fit.deriv()(np.asarray(volts, float))


def within(table, low, high):
    """The table cut to the run's window: each band's points inside it, over the span they share there."""
    bands = {}
    for band in table.codes:
        curve = table.curves[band]
        points = [(v, f) for v, f in zip(curve.volts, curve.hertz) if low - 1e-6 <= v <= high + 1e-6]
        if len(points) < 3:
            raise MeasureError(f"band {band} has {len(points)} measured points in the window {low:.3f}..{high:.3f} V")
        bands[band] = points
    start = max(low, max(points[0][0] for points in bands.values()))
    stop = min(high, min(points[-1][0] for points in bands.values()))
    kept = all(len(points) == len(table.curves[band].volts) for band, points in bands.items())
    if kept and max(abs(low - table.vlo), abs(high - table.vhi), abs(start - low), abs(stop - high)) < 1e-6:
        return table
    try:
        return BandTable(bands, table.vdd, start, stop, table.source, table.generated_by)
    except BandError as error:
        raise MeasureError(f"the ring curves do not span the window {low:.3f}..{high:.3f} V: {error}") from None


def gain_curves(table, volts, icp):
    """{band: (volts, Kvco x Icp in Hz.A/V)} over the points of the sweep inside the window."""
    inside = (volts >= table.vlo - 1e-6) & (volts <= table.vhi + 1e-6)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three sweep points lie in the window {table.vlo}..{table.vhi} V")
    if volts[inside].min() > table.vlo + 0.02 or volts[inside].max() < table.vhi - 0.02:
        raise MeasureError("the sweep does not cover the window")
    curves = {}
    for band in table.codes:
        slopes = kvco(table.curves[band], volts[inside])
        if np.any(slopes <= 0):
            raise MeasureError(f"band {band} does not rise with vctrl over the window")
        curves[band] = (volts[inside], slopes * icp[inside])
    return curves


def spread(values):
    """Greatest over least."""
    return float(np.max(values) / np.min(values))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kvco x Icp over the window, by band")
    parser.add_argument("table", help="band table (JSON)")
    parser.add_argument("up", help="source current against vctrl")
    parser.add_argument("down", help="sink current against vctrl")
    parser.add_argument("--window", nargs=2, type=float, metavar=("LOW", "HIGH"),
                        help="the run's control window, when it is not the table's")
    arguments = parser.parse_args(argv)
    try:
        table = BandTable.read(arguments.table)
        if arguments.window:
            stored = table
            table = within(stored, *arguments.window)
            if table is not stored:
                used = sum(len(curve.volts) for curve in table.curves.values())
                total = sum(len(curve.volts) for curve in stored.curves.values())
                print(f"gain: ring curves taken over {stored.vlo:.3f} to {stored.vhi:.3f} V at vdd {stored.vdd:g} V, "
                      f"{used} of their {total} points fitted, Kvco x Icp over {table.vlo:.3f} to {table.vhi:.3f} V "
                      f"of the run's {arguments.window[0]:.3f} to {arguments.window[1]:.3f} V window")
        volts, icp = pump_current(read_table(arguments.up, 2), read_table(arguments.down, 2))
        curves = gain_curves(table, volts, icp)
    except (BandError, MeasureError) as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1
    worst = 0.0
    for band, (points, gains) in curves.items():
        ratio = spread(gains)
        worst = max(worst, ratio)
        print(f"gain: band {band:2d} Kvco x Icp {gains.min() * 1e-3:.1f} to {gains.max() * 1e-3:.1f} GHz.uA/V, "
              f"x {ratio:.3f}, least at {points[np.argmin(gains)]:.3f} V, greatest at {points[np.argmax(gains)]:.3f} V")
    print(f"gain_spread_max = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
