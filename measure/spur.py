"""Reference spur from the control voltage's ripple at lock

The ripple of vctrl at k times the reference frequency frequency-modulates the
oscillator. With Kvco in Hz/V and V_k the ripple's amplitude at k f_ref, the
modulation index is Kvco V_k / (k f_ref), and each first sideband lies
20 log10(Kvco V_k / (2 k f_ref)) below the carrier (narrowband FM).
"""

import argparse
import math
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, phase_errors, read_columns, reaches

COLUMNS = ["ref", "fb", "vctrl", "nz"]


def window(time, value, start, period, cycles):
    """Check that whole cycles from start lie inside the wave, and return the stop time."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal, non-trivial arrays")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the wave holds a value that is not a number")
    if cycles < 2 or period <= 0:
        raise MeasureError(f"{cycles} cycles of {period:g} s is no window")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the wave ({time[0]:g}..{time[-1]:g} s)")
    return stop


def cycle_means(time, value, start, period, cycles):
    """Mean of the wave over each cycle of the window, linear between samples."""
    window(time, value, start, period, cycles)
    time, value = np.asarray(time, float), np.asarray(value, float)
    means = []
    for cycle in range(cycles):
        low = start + cycle * period
        high = low + period
        inside = (time > low) & (time < high)
        grid = np.concatenate(([low], time[inside], [high]))
        samples = np.interp(grid, time, value)
        means.append(float(np.trapezoid(samples, grid)) / period)
    return np.array(means)


def drift(time, value, start, period, cycles):
    """Linear drift of the wave in V a cycle, from a line through its cycle means.

    A whole cycle's mean holds none of the periodic ripple, so a ramp under the
    ripple is found exactly.
    """
    means = cycle_means(time, value, start, period, cycles)
    slope, _ = np.polyfit(np.arange(cycles, dtype=float), means, 1)
    return float(slope)


def filter_charge(vctrl, node, c1_f, c2_f):
    """Voltage of the filter's whole charge, (C1 v(nz) + C2 v(vctrl)) / (C1 + C2).

    The zero resistor only moves charge between C1 and C2, so this voltage
    steps by the pump's net charge a cycle over C1 + C2 and holds none of the
    slow exchange between the two capacitors after the pump starts.
    """
    if c1_f <= 0 or c2_f <= 0:
        raise MeasureError(f"filter capacitors of {c1_f:g} and {c2_f:g} F")
    vctrl, node = np.asarray(vctrl, float), np.asarray(node, float)
    if vctrl.shape != node.shape:
        raise MeasureError("vctrl and the filter node must be sampled alike")
    return (c1_f * node + c2_f * vctrl) / (c1_f + c2_f)


def ripple(time, value, start, period, cycles, harmonics, points=256):
    """Amplitude (V) of the wave at each harmonic of 1/period, after its linear drift is removed.

    The window is resampled at points a cycle and its drift, taken from the
    cycle means, is subtracted before the discrete Fourier transform, so a
    ramp leaks into no harmonic.
    """
    stop = window(time, value, start, period, cycles)
    if harmonics < 1 or harmonics >= points // 2:
        raise MeasureError(f"{harmonics} harmonics cannot be taken at {points} points a cycle")
    slope = drift(time, value, start, period, cycles)
    count = cycles * points
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, np.asarray(time, float), np.asarray(value, float))
    samples = samples - slope * (grid - start) / period
    spectrum = np.fft.rfft(samples) / count
    return [2.0 * float(abs(spectrum[harmonic * cycles])) for harmonic in range(1, harmonics + 1)]


def spur_dbc(kvco_hz_per_v, amplitude_v, harmonic, fref_hz):
    """Sideband of a ripple at harmonic times fref, in dBc, by narrowband FM."""
    if kvco_hz_per_v <= 0 or fref_hz <= 0 or harmonic < 1:
        raise MeasureError(f"Kvco {kvco_hz_per_v:g} Hz/V, harmonic {harmonic} and fref {fref_hz:g} Hz give no spur")
    if amplitude_v <= 0:
        raise MeasureError(f"a ripple of {amplitude_v:g} V at harmonic {harmonic} gives no spur")
    return 20.0 * math.log10(kvco_hz_per_v * amplitude_v / (2.0 * harmonic * fref_hz))


def worst(spurs):
    """The highest spur as (harmonic, dBc) from {harmonic: dBc}, the lower harmonic on a tie."""
    if not spurs:
        raise MeasureError("no spur to pick from")
    harmonic = max(sorted(spurs), key=lambda key: (spurs[key], -key))
    return harmonic, spurs[harmonic]


def feedback_delay(columns, vdd, start, stop):
    """Mean delay (s) of fb's rising edges after ref's inside the window."""
    reference = crossings(*columns["ref"], vdd / 2)
    feedback = crossings(*columns["fb"], vdd / 2)
    times, errors = phase_errors(reference, feedback)
    inside = (times >= start) & (times < stop)
    if not np.any(inside):
        raise MeasureError(f"no paired ref and fb edges between {start:g} and {stop:g} s")
    return float(np.mean(errors[inside]))


def _read(arguments):
    columns = read_columns(arguments.file, COLUMNS)
    reaches(columns["vctrl"][0], arguments.stop)
    return columns


def _drift(arguments):
    columns = _read(arguments)
    period = 1.0 / arguments.fref
    time, vctrl = columns["vctrl"]
    if not np.array_equal(time, columns["nz"][0]):
        raise MeasureError("vctrl and the filter node do not share a time axis")
    charge = filter_charge(vctrl, columns["nz"][1], arguments.c1, arguments.c2)
    slope = drift(time, charge, arguments.start, period, arguments.cycles)
    delay = feedback_delay(columns, arguments.vdd, arguments.start, arguments.start + arguments.cycles * period)
    print(f"fb_delay_ps = {delay * 1e12:.5f}")
    print(f"charge_drift_uv = {slope * 1e6:.6g}")


def _spur(arguments):
    columns = _read(arguments)
    period = 1.0 / arguments.fref
    time, value = columns["vctrl"]
    slope = drift(time, value, arguments.start, period, arguments.cycles)
    amplitudes = ripple(time, value, arguments.start, period, arguments.cycles, arguments.harmonics)
    delay = feedback_delay(columns, arguments.vdd, arguments.start, arguments.start + arguments.cycles * period)
    print(f"spur: {arguments.cycles} cycles from {arguments.start * 1e9:.3f} ns, drift of {slope * 1e6:.4g} uV a cycle removed")
    spurs = {}
    for harmonic, amplitude in enumerate(amplitudes, start=1):
        spurs[harmonic] = spur_dbc(arguments.kvco, amplitude, harmonic, arguments.fref)
        print(f"spur: harmonic {harmonic}, ripple {amplitude * 1e6:.4g} uV, sideband {spurs[harmonic]:.2f} dBc")
    harmonic, level = worst(spurs)
    print(f"fb_delay_ps = {delay * 1e12:.5f}")
    print(f"drift_uv = {slope * 1e6:.6g}")
    for index, amplitude in enumerate(amplitudes, start=1):
        print(f"ripple_{index}_uv = {amplitude * 1e6:.6g}")
        print(f"spur_{index}_dbc = {spurs[index]:.4f}")
    print(f"worst_harmonic = {harmonic}")
    print(f"ref_spur_dbc = {level:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference spur from the control voltage at lock")
    commands = parser.add_subparsers(dest="command", required=True)
    drift_command = commands.add_parser("drift", help="drift of the filter's charge a cycle and the fb delay")
    drift_command.add_argument("--c1", type=float, required=True, help="filter capacitor behind the zero resistor, F")
    drift_command.add_argument("--c2", type=float, required=True, help="ripple capacitor on vctrl, F")
    spur_command = commands.add_parser("spur", help="ripple at each harmonic and its sideband")
    spur_command.add_argument("--kvco", type=float, required=True, help="oscillator gain at lock, Hz/V")
    spur_command.add_argument("--harmonics", type=int, default=5)
    for command in (drift_command, spur_command):
        command.add_argument("file", help="wrdata file with ref, fb, vctrl and the filter capacitor's node")
        command.add_argument("--vdd", type=float, required=True)
        command.add_argument("--stop", type=float, required=True, help="the run's stop time, s")
        command.add_argument("--start", type=float, required=True, help="start of the settled cycles, s")
        command.add_argument("--cycles", type=int, required=True)
        command.add_argument("--fref", type=float, default=250e6)
    arguments = parser.parse_args(argv)
    try:
        {"drift": _drift, "spur": _spur}[arguments.command](arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
