"""Block measurements for the loop model"""

import argparse
import math
import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares

from measure.waveform import MeasureError, read_table as table


def filter_values(frequencies, impedance):
    """R, C1 and C2 of a series R-C1 with C2 across, fitted to its impedance."""
    frequencies = np.asarray(frequencies, float)
    impedance = np.asarray(impedance, complex)
    omega = 2 * np.pi * frequencies
    total = -1 / (omega[0] * impedance[0].imag)
    ripple = -1 / (omega[-1] * impedance[-1].imag)

    def model(values):
        r, c1, c2 = np.exp(values)
        s = 1j * omega
        return 1 / (s * c2 + s * c1 / (1 + s * r * c1))

    def residual(values):
        ratio = model(values) / impedance - 1
        return np.concatenate((ratio.real, ratio.imag))

    guess = np.log([abs(impedance[-1].real) + 1.0, max(total - ripple, total / 2), ripple])
    fit = least_squares(residual, guess, xtol=1e-14, ftol=1e-14)
    if not fit.success or np.max(np.abs(residual(fit.x))) > 1e-3:
        raise MeasureError("the filter's impedance does not fit a series R-C1 with C2 across")
    return tuple(float(value) for value in np.exp(fit.x))


def resistance(volts, currents):
    """Slope resistance of a current against voltage, end to end."""
    if currents[-1] == currents[0]:
        raise MeasureError("the preset current does not change with the voltage")
    return float((volts[-1] - volts[0]) / (currents[-1] - currents[0]))


def filter_lines(folder):
    """Filter values from the file of the filter deck."""
    rows = table(pathlib.Path(folder) / "filter.txt", 4)
    r, c1, c2 = filter_values(rows[:, 0], rows[:, 1] + 1j * rows[:, 3])
    return [f"filter_r_ohm = {r:.6g}", f"filter_c1_pf = {c1 * 1e12:.6g}", f"filter_c2_pf = {c2 * 1e12:.6g}"]


def pump_lines(folder, vref):
    """Pump, preset and leakage lines from the files of the pump deck."""
    folder = pathlib.Path(folder)
    lines = []
    up = table(folder / "pump_up.txt", 2)
    down = table(folder / "pump_down.txt", 2)
    if up.shape != down.shape or np.any(np.abs(up[:, 0] - down[:, 0]) > 1e-9):
        raise MeasureError("the up and down sweeps differ in their points")
    if np.any(up[:, 1] <= 0) or np.any(down[:, 1] <= 0):
        raise MeasureError("a pump current does not flow the right way")
    for volts, current in zip(up[:, 0], (up[:, 1] + down[:, 1]) / 2):
        lines.append(f"pump: at {volts:.3f} V: {current * 1e6:.3f} uA")
    mismatch = np.max(np.abs(up[:, 1] - down[:, 1]) / ((up[:, 1] + down[:, 1]) / 2))
    lines.append(f"pump_mismatch_max_pct = {100 * mismatch:.4g}")
    preset = table(folder / "preset.txt", 2)
    lines.append(f"preset_kohm = {resistance(preset[:, 0], preset[:, 1]) / 1e3:.6g}")
    leak = table(folder / "leak.txt", 2)
    for volts, current in leak:
        lines.append(f"leak: at {volts:.3f} V: {current * 1e9:.5f} nA")
    lines.append(f"hold_leak_na = {np.interp(vref, leak[:, 0], leak[:, 1]) * 1e9:.6g}")
    return lines


def spectra(path, count):
    """count spectra appended one after another in a wrdata file, as (frequencies, A^2/Hz)."""
    rows = table(path, 2)
    if rows.shape[0] % count:
        raise MeasureError(f"{path} holds {rows.shape[0]} rows, not {count} equal spectra")
    size = rows.shape[0] // count
    frequencies = rows[:size, 0]
    found = []
    for index in range(count):
        part = rows[index * size:(index + 1) * size]
        if np.any(np.abs(part[:, 0] / frequencies - 1) > 1e-6):
            raise MeasureError(f"spectrum {index} of {path} is taken at other frequencies")
        found.append(part[:, 1] ** 2)
    return frequencies, found


def noise_lines(folder, positions, mirror=False):
    """Noise lines of the ring's common and differential currents at its bias points, and of the pump.
    With mirror, the bias points cover the first half of the cycle, and each spectrum is printed again
    half a cycle later, where every ring node holds its complement's level."""
    folder = pathlib.Path(folder)
    frequencies, common = spectra(folder / "ringnoise_common.txt", len(positions))
    others = [spectra(folder / "ringnoise_differential.txt", len(positions)), spectra(folder / "pumpnoise.txt", 1)]
    for other, _ in others:
        if other.shape != frequencies.shape or np.any(np.abs(other / frequencies - 1) > 1e-6):
            raise MeasureError("the ring and pump noise are taken at different frequencies")
    lines = ["noise: frequencies: " + " ".join(f"{value:.6g}" for value in frequencies)]
    for name, densities in (("common", common), ("differential", others[0][1])):
        pairs = list(zip(positions, densities))
        if mirror:
            pairs += [(position + 0.5, density) for position, density in pairs]
        for position, density in pairs:
            lines.append(f"noise: ring {name} at {position:.4f} of the cycle: " + " ".join(f"{value:.6g}" for value in density))
    lines.append("noise: pump on: " + " ".join(f"{value:.6g}" for value in others[1][1][0]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="block measurements for the loop model")
    parser.add_argument("command", choices=["filter", "pump", "noise"])
    parser.add_argument("folder")
    parser.add_argument("--vref", type=float)
    parser.add_argument("--positions", default="", help="cycle positions of the ring's bias points, comma separated")
    parser.add_argument("--mirror", action="store_true", help="the bias points cover half the cycle; repeat them half a cycle on")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "filter":
            lines = filter_lines(arguments.folder)
        elif arguments.command == "pump":
            if arguments.vref is None:
                raise MeasureError("pump needs --vref")
            lines = pump_lines(arguments.folder, arguments.vref)
        else:
            try:
                positions = [float(value) for value in arguments.positions.split(",") if value]
            except ValueError:
                raise MeasureError(f"positions '{arguments.positions}' are not numbers") from None
            if not positions or any(not math.isfinite(value) for value in positions):
                raise MeasureError("noise needs the bias points' positions")
            if arguments.mirror and max(positions) >= 0.5:
                raise MeasureError("mirrored bias points must lie in the first half of the cycle")
            lines = noise_lines(arguments.folder, positions, arguments.mirror)
    except MeasureError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
