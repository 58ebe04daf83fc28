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
    arguments = parser.parse_args(argv)
    try:
        _delay(arguments)
    except MeasureError as error:
        print(f"buffer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
