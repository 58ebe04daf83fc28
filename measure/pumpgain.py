"""Detector-pump gain at the lock point

Run as:
    python3 -m measure.pumpgain WAVE --vdd V --stop S --first S --skip K --cycles C
        --drop D --points P --c1 F --c2 F --icp A

WAVE is the wrdata file of a held run whose fb delay steps every C reference
cycles: ref, fb, vctrl and the filter capacitor's node. The net charge of a
cycle is the step of the filter's whole charge, (C1 + C2) times the voltage
(C1 v(nz) + C2 v(vctrl)) / (C1 + C2), over the cycle. The zero resistor only
moves charge between C1 and C2, so that step holds the pump's net charge alone.
"""

import argparse
import sys

import numpy as np

from measure.spur import filter_charge
from measure.waveform import MeasureError, crossings, phase_errors, read_columns, reaches

COLUMNS = ["ref", "fb", "vctrl", "nz"]
WITHIN_S = 10e-12
LEAST_POINTS = 5


def cycle_charges(time, charge_v, capacitance_f, edges, period):
    """Net charge (C) of the cycle of each ref edge whose quiet instants lie inside the wave.

    A cycle runs from a tenth of a period before its ref edge to a tenth of a
    period before the next, when the pump has long been idle.
    """
    time, charge_v = np.asarray(time, float), np.asarray(charge_v, float)
    edges = np.asarray(edges, float)
    quiet = period / 10
    inside = (edges - quiet >= time[0]) & (edges + period - quiet <= time[-1] * (1 + 1e-9))
    before = np.interp(edges[inside] - quiet, time, charge_v)
    after = np.interp(edges[inside] + period - quiet, time, charge_v)
    return edges[inside], capacitance_f * (after - before)


def points(delays, charges, skip, cycles, drop, count):
    """(delay, charge) means of each point of the walk, from per-cycle values in order."""
    delays, charges = np.asarray(delays, float), np.asarray(charges, float)
    if delays.shape != charges.shape:
        raise MeasureError("the delays and the charges differ in number")
    if cycles < 1 or not 0 <= drop < cycles or skip < 0 or count < 1:
        raise MeasureError(f"{cycles} cycles a point with {drop} dropped and {skip} skipped is no walk")
    if delays.size < skip + count * cycles:
        raise MeasureError(f"{delays.size} cycles hold no {count} points of {cycles} cycles after {skip}")
    found = []
    for index in range(count):
        begin = skip + index * cycles + drop
        end = skip + (index + 1) * cycles
        spread = np.ptp(delays[begin:end])
        if spread > 0.5e-12:
            raise MeasureError(f"point {index + 1}'s delay moves by {spread * 1e12:.2f} ps within it")
        found.append((float(np.mean(delays[begin:end])), float(np.mean(charges[begin:end]))))
    return found


def fit(walk, degree=1):
    """Lock delay (s) and slope (C/s) there, from a least-squares polynomial of charge against delay.

    The lock point is the root of the fit nearest the walk's middle. The gain
    must be positive there: a late fb pumps up.
    """
    if len(walk) < LEAST_POINTS:
        raise MeasureError(f"{len(walk)} points, {LEAST_POINTS} or more are needed")
    delays = np.array([delay for delay, _ in walk])
    charges = np.array([charge for _, charge in walk])
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise MeasureError("a point is not a number")
    if np.unique(np.round(delays * 1e15)).size <= degree:
        raise MeasureError("the walk has too few distinct delays for the fit")
    scale = 1e-12
    polynomial = np.polynomial.Polynomial.fit(delays / scale, charges, degree).convert()
    roots = [root.real for root in polynomial.roots() if abs(root.imag) < 1e-9]
    middle = (delays.min() + delays.max()) / 2 / scale
    roots = [root for root in roots if delays.min() / scale - 5 <= root <= delays.max() / scale + 5]
    if not roots:
        raise MeasureError("the net charge does not cross zero within the walk")
    lock = min(roots, key=lambda root: abs(root - middle))
    slope = float(polynomial.deriv()(lock)) / scale
    if slope <= 0:
        raise MeasureError(f"the net charge falls with fb's delay ({slope * 1e3:.4g} fC/ps): up and down are swapped")
    farthest = float(np.max(np.abs(delays - lock * scale)))
    if farthest > WITHIN_S + 1e-15:
        raise MeasureError(f"a point lies {farthest * 1e12:.2f} ps from the lock point, beyond "
                           f"{WITHIN_S * 1e12:.0f} ps")
    return lock * scale, slope


def measure(columns, vdd, first, skip, cycles, drop, count, c1_f, c2_f, period=4e-9):
    """Walk points, lock delay (s) and slope (C/s) of a held run's columns."""
    time, vctrl = columns["vctrl"]
    if not np.array_equal(time, columns["nz"][0]):
        raise MeasureError("vctrl and the filter node do not share a time axis")
    reference = crossings(*columns["ref"], vdd / 2)
    feedback = crossings(*columns["fb"], vdd / 2)
    # The ref source runs on past the walk, so its edges after the last fb edge pair with none
    if feedback.size == 0:
        raise MeasureError("fb has no rising edge")
    reference = reference[(reference >= first - period / 4) & (reference <= feedback[-1] + period / 2)]
    times, errors = phase_errors(reference, feedback)
    if times.size != reference.size:
        raise MeasureError(f"{reference.size - times.size} ref edges have no fb edge within half a period")
    charge = filter_charge(vctrl, columns["nz"][1], c1_f, c2_f)
    edges, charges = cycle_charges(time, charge, c1_f + c2_f, times, period)
    delays = errors[:edges.size]
    walk = points(delays, charges, skip, cycles, drop, count)
    lock, slope = fit(walk)
    return walk, lock, slope


def main(argv=None):
    parser = argparse.ArgumentParser(description="detector-pump gain at the lock point")
    parser.add_argument("file", help="wrdata file with ref, fb, vctrl and the filter capacitor's node")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True, help="the run's stop time, s")
    parser.add_argument("--first", type=float, required=True, help="the first ref edge, s")
    parser.add_argument("--skip", type=int, required=True, help="cycles before the first point")
    parser.add_argument("--cycles", type=int, required=True, help="cycles a point")
    parser.add_argument("--drop", type=int, required=True, help="cycles dropped at the start of a point")
    parser.add_argument("--points", type=int, required=True, help="points of the walk")
    parser.add_argument("--c1", type=float, required=True, help="filter capacitor behind the zero resistor, F")
    parser.add_argument("--c2", type=float, required=True, help="ripple capacitor on vctrl, F")
    parser.add_argument("--icp", type=float, required=True, help="pump current at the lock voltage and code, A")
    parser.add_argument("--fref", type=float, default=250e6)
    arguments = parser.parse_args(argv)
    try:
        if not (np.isfinite(arguments.icp) and arguments.icp > 0):
            raise MeasureError(f"a pump current of {arguments.icp:g} A")
        columns = read_columns(arguments.file, COLUMNS)
        reaches(columns["vctrl"][0], arguments.stop)
        walk, lock, slope = measure(columns, arguments.vdd, arguments.first, arguments.skip, arguments.cycles,
                                    arguments.drop, arguments.points, arguments.c1, arguments.c2,
                                    1.0 / arguments.fref)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for delay, charge in walk:
        print(f"gain: fb {delay * 1e12:+.3f} ps after ref, net charge {charge * 1e15:+.4f} fC a cycle")
    print(f"gain: lock at fb {lock * 1e12:+.3f} ps, slope {slope * 1e3:.5f} fC/ps against Icp "
          f"{arguments.icp * 1e6:.3f} uA ({arguments.icp * 1e3:.5f} fC/ps)")
    print(f"lock_delay_ps = {lock * 1e12:.4f}")
    print(f"slope_fc_per_ps = {slope * 1e3:.6g}")
    print(f"gain_ratio = {slope / arguments.icp:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
