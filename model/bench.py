"""Loop model bench"""

import argparse
import math
import re
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

from model import noise, search, sequence, trim
from model.cycle import LoopParameters
from model.figures import BenchLog, FigureError
from model.loop import Loop, LoopError
from model.relock import RelockError, relock

FREF_HZ = 250e6
FIRST_GUESS = 10
REFERENCE_FLOOR_DBC = -150.0
STANDBY_S = 100e-6
RELOCK_RUN_S = 2e-6

# Dwell of the first walk's first point (from park), and of its two probes of the
# settling after a control step and after a band step. Later points dwell for the
# settling measured there, scaled to their own step, and two periods at 80 % of their
# band's frequency at vref, within the bounds, and a later walk's first point adds the
# wake-up. A ring that has not settled within a probe gets the longest dwell.
# The timed period is the last whole one before the end, and it opens up to two periods
# before the end, so a dwell of one period let it open before the settling or the step.
DWELL_START = 4e-9
DWELL_PROBE = 4.5e-9
DWELL_TIMING = 0.6e-9
DWELL_LEAST = 0.6e-9
DWELL_MOST = 5e-9
TIMING_PERIODS = 1
GUARD_PERIODS = 1

# The band probe steps from FIRST_GUESS by one code, and the control probe from vref to vhi
BAND_PROBE_STEP = 1 / 10

# Drift walks settle to twice the probes' 0.1 % tolerance. Their points feed drift_margin alone,
# where 0.2 % of frequency moves a lock voltage by about 3 mV against margins of 70 mV or more.
DRIFT_TOLERANCE = 2

# Impulse sensitivity: kicks into o1p, spaced by four periods and a fraction
KICKS = 20
KICK_CHARGE = 0.5e-15

# Switching stages between the ring and the pump that add edge jitter: three in the
# ckd buffer, three in the divider's output, three on each side of the detector
EDGE_STAGES = 12

NUMBER = r"[-+0-9.eE]+"
SETTLE_LINE = re.compile(rf"^settle: after ({NUMBER}) of the (band|control) probe's step: ({NUMBER}) ns\s*$")
ISF_LINE = re.compile(rf"^isf: at ({NUMBER}) of the cycle: ({NUMBER}) rad/C\s*$")
NOISE_LINE = re.compile(rf"^noise: (ring (common|differential) at ({NUMBER}) of the cycle|pump on|frequencies): ((?:\s*{NUMBER})+)\s*$")


class BenchError(ValueError):
    """Measurements that cannot give a figure."""


def window(log):
    """vlo, vref, vhi and the five walk points across the window."""
    vlo, vref, vhi = log.value("vlo_v"), log.value("vref_v"), log.value("vhi_v")
    if not vlo < vref < vhi:
        raise BenchError(f"window levels {vlo}, {vref}, {vhi} V are out of order")
    points = [vlo, (vlo + vref) / 2, vref, (vref + vhi) / 2, vhi]
    return vlo, vref, vhi, [round(point, 3) for point in points]


def other_temperatures(temperature):
    """The temperature ends where the drift locks after a search at the corner's temperature,
    or both ends at the typical corner."""
    if temperature >= 100:
        return [-40.0]
    if temperature <= -20:
        return [125.0]
    return [-40.0, 125.0]


def targets():
    return [(ratio, search.target_hz(ratio, FREF_HZ)) for ratio in search.RATIOS]


def _has(points, volts):
    return round(volts, 6) in points


class Settling:
    """Settling after a band step, after a control step, and from park, as the first walk's probes
    measured them. A step of a given fraction of its probe's step takes the settling measured for
    the least listed fraction that covers it."""

    def __init__(self, log):
        vlo, vref, vhi, _ = window(log)
        self.control_probe = vhi - vref
        curves = {"band": {1.0: log.value("settle_band_ns") * 1e-9},
                  "control": {1.0: log.value("settle_control_ns") * 1e-9}}
        for line in log.lines("settle:"):
            match = SETTLE_LINE.match(line)
            if not match:
                raise BenchError(f"garbled settling line: {line!r}")
            curves[match[2]][float(match[1])] = float(match[3]) * 1e-9
        self.curves = {name: sorted((fraction, None if settle > DWELL_PROBE - DWELL_TIMING else settle)
                                    for fraction, settle in curve.items())
                       for name, curve in curves.items()}
        self.park = log.value("wake_ns") * 1e-9 + max(self.after("band", 1.0), self.after("control", 1.0))

    def after(self, name, fraction):
        if fraction <= 0:
            return 0.0
        for listed, settle in self.curves[name]:
            if fraction <= listed + 1e-9:
                return DWELL_MOST if settle is None else settle
        return DWELL_MOST

    def step(self, before, after, tolerance=1):
        """Settling from point (band, vctrl) before to point after, to tolerance times the probes'."""
        (band_before, volts_before), (band_after, volts_after) = before, after
        band = abs(band_after / band_before - 1) / BAND_PROBE_STEP / tolerance
        control = abs(volts_after - volts_before) / self.control_probe / tolerance
        return max(self.after("band", band), self.after("control", control))


def _frequency_guess(frequencies, band):
    """A band's frequency at vref, measured or scaled by code from the nearest measured band."""
    if band in frequencies:
        return frequencies[band]
    if not frequencies:
        return None
    nearest = min(frequencies, key=lambda code: (abs(code - band), code))
    return frequencies[nearest] * band / nearest


def _plan(points, settling=None, frequencies=None, tolerance=1):
    """[(band, volts, dwell)] of a walk. A point that names no dwell settles from the step to it,
    and is then timed over TIMING_PERIODS periods after GUARD_PERIODS more; the first point settles from park."""
    planned = []
    previous = None
    for index, (band, volts, dwell) in enumerate(points):
        if dwell is None:
            guess = _frequency_guess(frequencies or {}, band)
            timing = (TIMING_PERIODS + GUARD_PERIODS) / (0.8 * guess) if guess else DWELL_TIMING
            settle = settling.park if index == 0 else settling.step(previous, (band, volts), tolerance)
            dwell = min(max(settle + timing, DWELL_LEAST), DWELL_MOST)
        planned.append((band, volts, dwell))
        previous = (band, volts)
    return planned


def _walk(name, temperature, points, settling=None, frequencies=None, tolerance=1):
    """Request text of a walk."""
    items = [f"{band}:{volts:.3f}:{dwell:.3g}" for band, volts, dwell in _plan(points, settling, frequencies, tolerance)]
    where = "corner" if temperature is None else f"{temperature:g}"
    return f"walk {name} {where} {','.join(items)}"


def _shortest(orders, settling, frequencies):
    """The order of points whose walk takes the least time."""
    return min(orders, key=lambda points: sum(dwell for _, _, dwell in _plan(points, settling, frequencies)))


def _snake(rows):
    """The rows' points in turn, every other row that holds any reversed."""
    points = []
    for index, row in enumerate([row for row in rows if row]):
        points += row if index % 2 == 0 else row[::-1]
    return points


def _estimate(at_vref, target):
    """Band code whose frequency at vref would be the target, from the nearest measured one."""
    nearest = min(at_vref, key=lambda band: abs(at_vref[band] - target))
    return nearest * target / at_vref[nearest]


def _bracket(estimate):
    return {max(1, min(31, math.floor(estimate))), max(1, min(31, math.ceil(estimate)))}


def corner_table(log):
    """The corner's curves: the bands measured across the window, and those measured at vref alone."""
    vlo, _, vhi, volts = window(log)
    return search.filled(log.raw("ring"), volts[2], len(volts), log.value("vdd_v"), vlo, vhi)


def next_request(log, temperature):
    """The next measurement the model needs, or 'done'."""
    vlo, vref, vhi, volts = window(log)
    raw = log.raw("ring")

    # First walk, from park: plans the bands and times the wake-up and the settling
    if not raw:
        return _walk("ring_first", None, [(FIRST_GUESS, volts[2], DWELL_START), (FIRST_GUESS, volts[4], DWELL_PROBE),
                                          (FIRST_GUESS + 1, volts[4], DWELL_PROBE)])
    settling = Settling(log)

    # vref of the two codes around the estimate for every target
    at_vref = {band: points[volts[2]] for band, points in raw.items() if _has(points, volts[2])}
    # Estimated from the first walk's band alone, one band more below the lowest and above the
    # highest estimate saves a second walk where the scaling by code misses
    wanted = set()
    estimates = [_estimate(at_vref, target) for _, target in targets()]
    for estimate in estimates:
        wanted |= _bracket(estimate)
    if len(at_vref) == 1:
        wanted |= _bracket(min(estimates) - 1) | _bracket(max(estimates) + 1)
    missing = [(band, volts[2], None) for band in sorted(wanted - set(at_vref))]
    if missing:
        return _walk("ring_vref", None, missing, settling, at_vref)

    # The whole window in every band that the search picks
    picks = sorted({min(at_vref, key=lambda band: (abs(at_vref[band] - target), band)) for _, target in targets()})
    # Snake through the window band by band, or through the bands level by level, whichever
    # settles sooner, so that a step of one keeps the other
    by_band = _snake([[(band, point, None) for point in volts if not _has(raw[band], point)] for band in picks])
    by_level = _snake([[(band, point, None) for band in picks if not _has(raw[band], point)] for point in volts])
    if by_band:
        return _walk("ring_window", None, _shortest([by_band, by_level], settling, at_vref), settling, at_vref)

    # Every picked band at both window ends at each other temperature, walked end by end so that
    # only the band steps between most points
    corner = corner_table(log)
    bands = sorted({band for band in (search.pick(corner, target, vref) for _, target in targets()) if band is not None})
    for other in other_temperatures(temperature):
        taken = log.raw("ring", other)
        points = []
        for index, end in enumerate((vlo, vhi)):
            order = bands if index % 2 == 0 else bands[::-1]
            points += [(band, round(end, 3), None) for band in order if not _has(taken.get(band, {}), round(end, 3))]
        if points:
            return _walk(f"drift_{'m' if other < 0 else ''}{abs(other):g}c", other, points, settling, at_vref,
                         DRIFT_TOLERANCE)

    # Detector-pump gain at the N = 12 lock point, at every corner
    target = search.target_hz(12, FREF_HZ)
    band = search.pick(corner, target, vref)
    if band is None:
        raise BenchError("no band reaches 3 GHz")
    locked = search.lock_voltage(corner, band, target)
    _, code = trim.code_from_frequencies(corner.frequency_hz(band, vlo), corner.frequency_hz(band, vhi), 12)
    if code is None:
        raise BenchError(f"band {band} ends in CAL_FAIL at N = 12")
    if not log.has("gain_ratio"):
        return f"gain {band} {locked:.4f} {code}"

    # Impulse sensitivity and device noise at 3 GHz, at the typical corner
    if len(other_temperatures(temperature)) == 2 and not log.lines("isf:"):
        period = 1 / target
        start = min(max(settling.park + DWELL_TIMING, DWELL_LEAST), DWELL_START)
        kicks = [start + index * (4 * period + period / KICKS) for index in range(KICKS)]
        stop = kicks[-1] + 5 * period
        times = ",".join(f"{kick:.6g}" for kick in kicks)
        return f"isf isf {band} {locked:.4f} {stop:.6g} {times} {KICK_CHARGE:g} {code}"
    return "done"


# Loop figures
def kvco_curve(bands, band):
    """Kvco (Hz/V) of a measured band as the slope of a shape-preserving fit through its points."""
    curve = bands.curves[band]
    return PchipInterpolator(curve.volts, curve.hertz).derivative()


def sweep_points(vlo, vref, vhi, peak):
    grid = list(np.linspace(vlo, vhi, 25)) + [vref, peak]
    return sorted(set(round(volts, 6) for volts in grid))


def loop_at(parameters, kvco_hz_per_v, volts, code, ratio):
    """The linear loop at a control voltage. Near lock the detector and pump move gain_ratio
    times Icp of charge a unit of phase, so that product stands for the pump current."""
    return Loop(icp_a=parameters.icp_at(volts, code) * parameters.gain_ratio, kvco_hz_per_v=kvco_hz_per_v,
                ratio=ratio, r_ohm=parameters.r_ohm, c1_f=parameters.c1_f, c2_f=parameters.c2_f, fref_hz=FREF_HZ)


def locking(log, corner):
    """[(ratio, target, band, spread, code)] of the ratios for which the search finds a band.
    A ratio whose nearest band at vref does not reach it is left out; one whose band counts too
    small a spread has code None, as the trim ends in CAL_FAIL there. Both are printed."""
    vlo, vref, vhi, _ = window(log)
    found = []
    for ratio, target in targets():
        band = search.pick(corner, target, vref)
        if band is None:
            print(f"model: N = {ratio:2d}: the band nearest {target / 1e9:.3f} GHz at vref does not reach it between "
                  f"vlo and vhi, so the loop cannot lock there")
            continue
        spread, code = trim.code_from_frequencies(corner.frequency_hz(band, vlo), corner.frequency_hz(band, vhi), ratio)
        if code is None:
            print(f"model: N = {ratio:2d}: band {band} counts a spread of {spread}, so the trim ends in CAL_FAIL")
        found.append((ratio, target, band, spread, code))
    return found


def dynamics(log, parameters, corner, name, locked):
    """Bandwidth, phase margin and gain spread over the picked bands, the window and the trim
    code of each band, with a trim line for every ratio. A point where the ring does not
    rise gives no loop, and counts as zero bandwidth and phase margin."""
    vlo, vref, vhi, _ = window(log)
    rows = []
    products = []
    untrimmed = []
    for ratio, target, band, spread, code in locked:
        slope = kvco_curve(corner, band)
        fine = np.linspace(vlo, vhi, 121)
        gains = [slope(volts) * parameters.icp_at(volts, 3 if code is None else code) / ratio for volts in fine]
        peak = float(fine[int(np.argmax(gains))])
        ranges = []
        for candidate in trim.CODES:
            bandwidths = []
            for volts in sweep_points(vlo, vref, vhi, peak):
                kvco = float(slope(volts))
                if kvco <= 0:
                    bandwidth, margin = 0.0, 0.0
                else:
                    loop = loop_at(parameters, kvco, volts, candidate, ratio)
                    bandwidth, margin = loop.bandwidth_hz(), loop.phase_margin_deg()
                bandwidths.append(bandwidth)
                if candidate == code:
                    rows.append((ratio, band, code, volts, kvco, parameters.icp_at(volts, code), bandwidth, margin))
                    products.append(kvco * parameters.icp_at(volts, code) / ratio)
                    untrimmed.append(kvco * parameters.icp_at(volts, 3) / ratio)
            ranges.append((min(bandwidths), max(bandwidths)))
        print(f"trim: {name} ratio {ratio} band {band} spread {spread} bw_mhz "
              + " ".join(f"{low / 1e6:.3f}/{high / 1e6:.3f}" for low, high in ranges))
        if code is None:
            continue
        mine = [row for row in rows if row[0] == ratio]
        slowest = min(mine, key=lambda row: row[6])
        fastest = max(mine, key=lambda row: row[6])
        if slowest[4] <= 0:
            print(f"model: N = {ratio:2d}: band {band} falls with vctrl at {slowest[3]:.3f} V, so the loop is not stable there")
        print(f"model: N = {ratio:2d}, band {band:2d}, spread {spread}, code {code}: bandwidth {slowest[6] / 1e6:.2f} MHz "
              f"at {slowest[3]:.3f} V to {fastest[6] / 1e6:.2f} MHz at {fastest[3]:.3f} V, phase margin "
              f"{min(row[7] for row in mine):.1f} deg or more, gain peak at {peak:.3f} V")
    if min(products) <= 0:
        return rows, None, None
    return rows, max(products) / min(products), max(untrimmed) / min(untrimmed)


def drift(log, corner, temperature):
    """Least distance of the locked vctrl from the window ends, search at one end and lock at the other."""
    vlo, vref, vhi, _ = window(log)
    ends = other_temperatures(temperature)
    shifted = {other: search.shifted(corner, log.raw("ring", other)) for other in ends}
    pairs = [(None, ends[0])] if len(ends) == 1 else [(ends[0], ends[1]), (ends[1], ends[0])]
    least = None
    for searched, locking in pairs:
        search_bands = corner if searched is None else shifted[searched]
        where = "the corner" if searched is None else f"{searched:g} C"
        for ratio, band, locked, margin in search.drift_margins(search_bands, shifted[locking], (vlo, vref, vhi), FREF_HZ):
            if band is None:
                print(f"drift: N = {ratio:2d}: the band nearest it at vref does not reach it at {where}")
                continue
            print(f"drift: N = {ratio:2d}, band {band:2d} searched at {where}, locks at {locked:.4f} V at "
                  f"{locking:g} C, {margin * 1e3:.1f} mV from the window end")
            least = margin if least is None else min(least, margin)
    if least is None:
        raise BenchError("the search locks at no ratio at either temperature")
    return least


# Noise
def noise_lines(log):
    """Frequencies, the ring's common and differential spectra by cycle position, and the pump's while on."""
    frequencies, ring, pump = None, {"common": [], "differential": []}, None
    for line in log.lines("noise:"):
        match = NOISE_LINE.match(line)
        if not match:
            raise BenchError(f"garbled noise line: {line!r}")
        values = np.array([float(value) for value in match[4].split()])
        if np.any(~np.isfinite(values)):
            raise BenchError(f"noise line holds a value that is not a number: {line!r}")
        if match[1] == "frequencies":
            frequencies = values
        elif match[1] == "pump on":
            pump = values
        else:
            ring[match[2]].append((float(match[3]), values))
    if frequencies is None or pump is None or min(len(found) for found in ring.values()) < 4:
        raise BenchError("the log lacks the noise frequencies, the pump's spectrum or the ring's bias points")
    for values in [pump] + [values for found in ring.values() for _, values in found]:
        if values.size != frequencies.size:
            raise BenchError("a noise spectrum and its frequencies differ in length")
    spectra = {name: [(position, frequencies, values) for position, values in found] for name, found in ring.items()}
    return frequencies, spectra, pump


def sensitivity_lines(log):
    found = []
    for line in log.lines("isf:"):
        match = ISF_LINE.match(line)
        if not match:
            raise BenchError(f"garbled impulse sensitivity line: {line!r}")
        found.append((float(match[1]), float(match[2])))
    if len(found) < KICKS // 2:
        raise BenchError(f"only {len(found)} impulse sensitivity samples")
    return found


def jitter(log, parameters, corner, temperature, table_path=None):
    """Integrated jitter at 3 GHz by source, from the measured sensitivities and device noise."""
    vlo, vref, vhi, _ = window(log)
    ratio, target = 12, search.target_hz(12, FREF_HZ)
    band = search.pick(corner, target, vref)

    locked = search.lock_voltage(corner, band, target)
    spread, code = trim.code_from_frequencies(corner.frequency_hz(band, vlo), corner.frequency_hz(band, vhi), ratio)
    loop = loop_at(parameters, float(kvco_curve(corner, band)(locked)), locked, code, ratio)
    frequencies, ring, pump_on = noise_lines(log)
    offsets = np.logspace(3, 9, 241)

    # o1n sees o1p's sensitivity half a cycle later, so a stage's common and differential
    # noise currents see the sum and the difference of the two
    kicks = sensitivity_lines(log)
    later = noise.periodic(kicks, [position + 0.5 for position, _ in kicks])
    common = [(position, value + other) for (position, value), other in zip(kicks, later)]
    differential = [(position, value - other) for (position, value), other in zip(kicks, later)]
    stages = (noise.ring_phase_noise(offsets, common, ring["common"], nodes=4)
              + noise.ring_phase_noise(offsets, differential, ring["differential"], nodes=4))
    duty = log.value("pfd_reset_ps") * 1e-12 * FREF_HZ
    edge = math.sqrt(EDGE_STAGES) * log.value("pfd_stage_noise_uv") * 1e-6 / (log.value("pfd_slope_v_per_ps") * 1e12)
    print(f"model: edge jitter {edge * 1e15:.1f} fs from {EDGE_STAGES} stages")
    sources = {
        "ring": ("oscillator", stages),
        "pump and fold": ("pump", noise.pump_noise(offsets, frequencies, pump_on, duty)),
        "filter resistor": ("resistor", np.full(offsets.size, 4 * 1.380649e-23 * (temperature + 273.15) * parameters.r_ohm)),
        "detector and divider": ("reference", noise.timing_phase_noise(offsets, edge, FREF_HZ)),
        "reference": ("reference", noise.reference_floor(offsets, REFERENCE_FLOOR_DBC)),
    }
    outputs, jitters, total = noise.budget(loop, offsets, sources, target)
    for name, value in jitters.items():
        print(f"model: jitter from {name}: {value * 1e12:.3f} ps, {100 * (value / total) ** 2:.1f} % of the variance")
    if table_path:
        with open(table_path, "w") as handle:
            handle.write("offset_hz," + ",".join(name.replace(" ", "_") for name in outputs) + "\n")
            for index, offset in enumerate(offsets):
                handle.write(f"{offset:.6g}," + ",".join(f"{outputs[name][index]:.6g}" for name in outputs) + "\n")
    return total


def figures(log, name, temperature, table_path=None):
    if not log.has("gain_ratio"):
        raise BenchError("the log holds no detector-pump gain (gain_ratio)")
    parameters = LoopParameters.from_log(log)
    corner = corner_table(log)
    print(f"model: filter R {parameters.r_ohm / 1e3:.3f} kOhm, C1 {parameters.c1_f * 1e12:.3f} pF, "
          f"C2 {parameters.c2_f * 1e12:.4f} pF, wake {parameters.wake_s * 1e9:.2f} ns, "
          f"hold leakage {parameters.leakage_a * 1e9:.3f} nA")
    print(f"model: the detector and pump move {parameters.gain_ratio:.4f} times Icp near lock, and the loop takes that")
    print(f"model: code 7 gives {log.value('trim_ratio_7'):.4f} of the pump current of code 3, against 1.5 in the model")
    found = locking(log, corner)
    locked = [case for case in found if case[4] is not None]
    print(f"unlocked_ratios = {len(targets()) - len(locked)}")
    if not locked:
        raise BenchError("the search and trim lock at no ratio")
    rows, spread, untrimmed = dynamics(log, parameters, corner, name, found)
    bandwidths = [row[6] for row in rows]
    margins = [row[7] for row in rows]
    print(f"bw_min_mhz = {min(bandwidths) / 1e6:.4g}")
    print(f"bw_max_mhz = {max(bandwidths) / 1e6:.4g}")
    print(f"pm_min_deg = {min(margins):.4g}")
    if spread is None:
        print("model: Kvco*Icp/N reaches zero where a band falls with vctrl, so kicp_spread has no value")
    else:
        print(f"model: Kvco*Icp/N spread {untrimmed:.3f} without the trim")
        print(f"kicp_spread = {spread:.4g}")
    print(f"drift_margin_mv = {drift(log, corner, temperature) * 1e3:.4g}")

    # Relock at every ratio the search locks, with the hold leakage at the locked voltage
    worst = 0.0
    for ratio, target, band, _, code in locked:
        voltage = search.lock_voltage(corner, band, target)
        parameters.leakage_a = leakage_at(log, voltage)
        try:
            result = relock(corner, parameters, band, ratio, code, standby_s=STANDBY_S, run_s=RELOCK_RUN_S)
        except RelockError as error:
            print(f"model: relock at N = {ratio:2d}: {error}, so relock_us is printed as that run's length")
            worst = max(worst, RELOCK_RUN_S)
            continue
        print(f"model: relock at N = {ratio:2d}: {result['relock_s'] * 1e6:.3f} us, vctrl drifts "
              f"{(result['drifted_v'] - result['locked_v']) * 1e3:.2f} mV, first error "
              f"{result['first_error_s'] * 1e12:.0f} ps")
        worst = max(worst, result["relock_s"])
    print(f"relock_us = {worst * 1e6:.4g}")

    # Cold start from CLOSE at vref through ACQUIRE, the pump on from edge e + 2
    slowest = 0.0
    for ratio, target, band, _, code in locked:
        try:
            result = sequence.cold_start(corner, parameters, band, ratio, code, run_s=RELOCK_RUN_S)
        except sequence.SequenceError as error:
            print(f"model: cold start at N = {ratio:2d}: {error}, so cold_lock_us is printed as that run's length")
            slowest = max(slowest, RELOCK_RUN_S)
            continue
        print(f"model: cold start at N = {ratio:2d}: divider released on ACQUIRE's first ref edge, pump on from "
              f"edge {result['enabled']} (e = {result['sampled']}), {result['lock_s'] * 1e6:.3f} us to 20 ps")
        slowest = max(slowest, result["lock_s"])
    print(f"cold_lock_us = {slowest * 1e6:.4g}")

    if len(other_temperatures(temperature)) == 2:
        total = jitter(log, parameters, corner, temperature, table_path)
        print("model: jitter is an estimate from the ring's impulse sensitivity and the device noise of .noise runs")
        print(f"jitter_ps = {total * 1e12:.4g}")
    else:
        print("model: jitter is estimated at the typical corner only")


def leakage_at(log, volts):
    """Hold leakage into vctrl at 125 C, linear between the measured points."""
    points = []
    for line in log.lines("leak:"):
        match = re.match(rf"^leak: at ({NUMBER}) V: ({NUMBER}) nA\s*$", line)
        if not match:
            raise BenchError(f"garbled leakage line: {line!r}")
        points.append((float(match[1]), float(match[2]) * 1e-9))
    if len(points) < 2:
        raise BenchError("the log holds fewer than two leakage points")
    points.sort()
    return float(np.interp(volts, [v for v, _ in points], [i for _, i in points]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model bench: the next measurement, or the figures")
    parser.add_argument("command", choices=["next", "figures"])
    parser.add_argument("log", help="measured lines of the bench so far")
    parser.add_argument("--temp", type=float, required=True, help="the corner's temperature, C")
    parser.add_argument("--corner", default="corner", help="the corner's name, for the trim lines")
    parser.add_argument("--table", help="file for the output phase noise by source")
    arguments = parser.parse_args(argv)
    try:
        log = BenchLog.read(arguments.log)
        if arguments.command == "next":
            print(next_request(log, arguments.temp))
        else:
            figures(log, arguments.corner, arguments.temp, arguments.table)
    except (BenchError, FigureError, LoopError, search.SearchError, trim.TrimError, noise.NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
