"""Buffer delay from the ring's differential crossing"""

import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, read_columns, reaches

# Each clock and the ring taps its buffer reads, positive input first
TAPS = {"ck0": ("o1p", "o1n"), "ck90": ("o3p", "o3n"), "ck180": ("o1n", "o1p"), "ck270": ("o3n", "o3p")}


def delays(time, positive, negative, output, vdd, start):
    """Mean delay from each crossing of positive over negative to the output's rise, and of
    the reverse crossing to its fall, over the crossings after start.

    Every crossing must be followed by its output edge before the next crossing of the
    same direction, otherwise the wave is rejected.
    """
    difference = np.asarray(positive, float) - np.asarray(negative, float)
    result = []
    for rising in (True, False):
        inputs = crossings(time, difference, 0.0, rising)
        outputs = crossings(time, output, vdd / 2, rising)
        inputs = inputs[inputs >= start]
        if inputs.size < 2:
            raise MeasureError(f"fewer than two {'rising' if rising else 'falling'} input crossings after {start:g} s")
        values = []
        for begin, end in zip(inputs[:-1], inputs[1:]):
            inside = outputs[(outputs > begin) & (outputs <= end)]
            if inside.size != 1:
                raise MeasureError(f"the output has {inside.size} edges after the input crossing at {begin:g} s")
            values.append(inside[0] - begin)
        result.append(float(np.mean(values)))
    return tuple(result)


def admittance(time, voltage, current, frequency, start, stop):
    """Capacitance and conductance of the fundamental of current over voltage, over the whole
    periods between start and stop. current flows into the load."""
    time, voltage, current = (np.asarray(values, float) for values in (time, voltage, current))
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise MeasureError(f"no whole period of {frequency:g} Hz between {start:g} and {stop:g} s")
    end = start + periods / frequency
    if time[0] > start or time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"the waveform does not cover {start:g} to {end:g} s")
    grid = np.linspace(start, end, 200 * periods, endpoint=False)
    rotation = np.exp(-2j * np.pi * frequency * grid)
    voltage_phasor = np.mean(np.interp(grid, time, voltage) * rotation)
    current_phasor = np.mean(np.interp(grid, time, current) * rotation)
    if abs(voltage_phasor) == 0:
        raise MeasureError("the voltage has no component at the frequency")
    ratio = current_phasor / voltage_phasor
    return float(ratio.imag / (2 * np.pi * frequency)), float(ratio.real)


def _load(arguments):
    waves = read_columns(arguments.file, ["voltage", "current"])
    reaches(waves["voltage"][0], arguments.stop)
    capacitance, conductance = admittance(waves["voltage"][0], waves["voltage"][1], waves["current"][1],
                                          arguments.frequency, arguments.start, arguments.stop)
    print(f"input_cap_ff = {capacitance * 1e15:.4f}")
    print(f"input_conductance_us = {conductance * 1e6:.4f}")


def _delay(arguments):
    names = list(TAPS) + ["o1p", "o1n", "o3p", "o3n"]
    waves = read_columns(arguments.file, names)
    reaches(waves["ck0"][0], arguments.stop)
    time = waves["ck0"][0]
    worst = 0.0
    for clock, (positive, negative) in TAPS.items():
        rise, fall = delays(time, waves[positive][1], waves[negative][1], waves[clock][1], arguments.vdd, arguments.start)
        print(f"delay_{clock}_rise_ps = {rise * 1e12:.3f}")
        print(f"delay_{clock}_fall_ps = {fall * 1e12:.3f}")
        worst = max(worst, rise, fall)
    print(f"delay_ps = {worst * 1e12:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="buffer delay from the ring crossing")
    commands = parser.add_subparsers(dest="command", required=True)
    delay = commands.add_parser("delay", help="delays of ck0 to ck270 from their ring taps")
    delay.add_argument("file", help="wrdata file with ck0, ck90, ck180, ck270, o1p, o1n, o3p and o3n")
    delay.add_argument("--vdd", type=float, required=True)
    delay.add_argument("--stop", type=float, required=True, help="the run's stop time, s")
    delay.add_argument("--start", type=float, required=True, help="first input crossing measured, s")
    load = commands.add_parser("load", help="input capacitance and conductance of one buffer input")
    load.add_argument("file", help="wrdata file with the node voltage and the current into the input")
    load.add_argument("--frequency", type=float, required=True, help="Hz")
    load.add_argument("--start", type=float, required=True, help="s")
    load.add_argument("--stop", type=float, required=True, help="the run's stop time, s")
    arguments = parser.parse_args(argv)
    try:
        {"delay": _delay, "load": _load}[arguments.command](arguments)
    except MeasureError as error:
        print(f"buffer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
