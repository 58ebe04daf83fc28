"""Plots for the datasheet from bench output

Reads the ring tuning sweep's log and the loop bench's waveforms from a
`signoff sim` run and writes small PNG files. Every curve is from schematic
simulation in ngspice.
"""

import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import waveform as measure  # noqa: E402


def tuning(log, output):
    """Frequency against control voltage for each band of the ring sweep."""
    curves = {}
    for band, volts, ghz in re.findall(r"ring: band +(\d+) at ([\d.]+) V: ([\d.]+) GHz", log.read_text()):
        curves.setdefault(int(band), []).append((float(volts), float(ghz)))
    if not curves:
        raise measure.MeasureError(f"no tuning points in {log}")
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for band, points in sorted(curves.items()):
        volts, ghz = zip(*points)
        axes.plot(volts, ghz, marker=".", label=f"band {band}")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning at tt (ringsweep bench, schematic)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: {output}")


def lock(folder, output, vdd=0.7):
    """Phase error per reference cycle in the settle and hold runs."""
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for name, columns, label in [("settle.txt", ["ref", "fb"], "settle (fitted oscillator and divider)"),
                                 ("hold.txt", ["ref", "fb", "ckd", "vctrl", "supply"], "transistor_hold (every block)")]:
        table = measure.read_columns(folder / name, columns)
        times, errors = measure.phase_errors(measure.crossings(*table["ref"], vdd / 2), measure.crossings(*table["fb"], vdd / 2))
        axes.plot(times * 1e9, errors * 1e12, marker=".", label=label)
    axes.axhspan(-20, 20, color="green", alpha=0.1, label="20 ps")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("phase error (ps)")
    axes.set_title("Loop at tt, 3 GHz (loop bench, schematic)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: {output}")


def phase_noise(table, output):
    """Output phase noise of the loop at 3 GHz by source, from the model bench's table."""
    try:
        with open(table) as handle:
            names = handle.readline().strip().split(",")
        rows = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {table}: {error}") from None
    if names[0] != "offset_hz" or rows.shape[1] != len(names) or rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise measure.MeasureError(f"{table} is not a phase noise table")
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    total = rows[:, 1:].sum(axis=1)
    axes.semilogx(rows[:, 0], 10 * np.log10(total / 2), color="black", label="total")
    for index, name in enumerate(names[1:], start=1):
        axes.semilogx(rows[:, 0], 10 * np.log10(np.maximum(rows[:, index], 1e-30) / 2), label=name.replace("_", " "))
    axes.axvspan(10e3, 100e6, color="grey", alpha=0.08)
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title("Phase noise at 3 GHz, tt (model estimate)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: {output}")


def quad_histogram(samples, title, output):
    """Spacing and duty error of every seed, one histogram each, a colour a corner."""
    figure, (spacing, duty) = plt.subplots(1, 2, figsize=(6, 3), dpi=100)
    phase_bins = np.histogram_bin_edges(np.concatenate([phases for phases, _ in samples.values()]), bins=20)
    duty_bins = np.histogram_bin_edges(np.concatenate([duties for _, duties in samples.values()]), bins=20)
    for corner, (phases, duties) in samples.items():
        spacing.hist(phases, bins=phase_bins, alpha=0.6, label=corner)
        duty.hist(duties, bins=duty_bins, alpha=0.6, label=corner)
    spacing.set_xlabel("|spacing - 90| (deg)")
    duty.set_xlabel("|duty - 50| (%)")
    spacing.set_ylabel("seeds")
    for axes in (spacing, duty):
        axes.grid(True, alpha=0.3)
    spacing.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    pathlib.Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plots: {output}")


def main(argv):
    if len(argv) == 4 and argv[1] == "phase-noise":
        try:
            phase_noise(pathlib.Path(argv[2]), pathlib.Path(argv[3]))
        except measure.MeasureError as error:
            print(f"plots: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 4:
        print("usage: python -m measure.plots RINGSWEEP_LOG LOOP_FOLDER PLOT_FOLDER\n"
              "       python -m measure.plots phase-noise TABLE PLOT", file=sys.stderr)
        return 2
    plots = pathlib.Path(argv[3])
    plots.mkdir(parents=True, exist_ok=True)
    try:
        tuning(pathlib.Path(argv[1]), plots / "tuning.png")
        lock(pathlib.Path(argv[2]), plots / "lock.png")
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
