"""Plots for the datasheet from bench output

Reads the ring tuning sweep's logs (one a corner) and the loop bench's
waveforms from `signoff sim` runs and writes small PNG files. Every curve is from schematic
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


def read_tuning(log, corner):
    """Frequency points of each band, {band: [(vctrl, GHz), ...]}, from one corner's ringsweep log."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise measure.MeasureError(f"no ringsweep log for {corner}: {error}") from None
    header = re.search(r"^ring: corner (\S+) at (\S+) C", text, re.MULTILINE)
    if header is None:
        raise measure.MeasureError(f"{log} does not name its corner")
    if header.group(1) != corner:
        raise measure.MeasureError(f"{log} is a run at {header.group(1)}, not {corner}")
    dead = re.findall(r"ring: band +(\d+) at ([\d.]+) V: does not oscillate", text)
    if dead:
        raise measure.MeasureError(f"{log}: band {dead[0][0]} does not oscillate at {dead[0][1]} V")
    curves = {}
    for band, volts, ghz in re.findall(r"ring: band +(\d+) at ([\d.]+) V: ([\d.]+) GHz", text):
        curves.setdefault(int(band), []).append((float(volts), float(ghz)))
    if not curves:
        raise measure.MeasureError(f"no tuning points in {log}")
    for band in curves:
        curves[band].sort()
    return curves


def tuning(logs, output):
    """Frequency against control voltage for each band, a panel for each corner's ringsweep log."""
    corners = {corner: read_tuning(log, corner) for corner, log in logs.items()}
    if not corners:
        raise measure.MeasureError("no ringsweep log given")
    figure, panels = plt.subplots(1, len(corners), figsize=(3.4 * len(corners), 3.6), dpi=100, sharey=True,
                                  squeeze=False)
    for axes, (corner, curves) in zip(panels[0], corners.items()):
        for band, points in sorted(curves.items()):
            volts, ghz = zip(*points)
            line, = axes.plot(volts, ghz, marker=".")
            axes.annotate(str(band), (volts[-1], ghz[-1]), xytext=(4, 0), textcoords="offset points",
                          fontsize=7, va="center", color=line.get_color())
        axes.axhspan(2.0, 3.75, color="green", alpha=0.08)
        axes.margins(x=0.12)
        axes.set_xlabel("vctrl (V)")
        axes.set_title(corner, fontsize=9)
        axes.grid(True, alpha=0.3)
        print(f"plots: {corner}, bands {min(curves)} to {max(curves)}, {sum(map(len, curves.values()))} points")
    panels[0][0].set_ylabel("frequency (GHz)")
    figure.suptitle("Ring tuning by band, 2.0 to 3.75 GHz shaded (ringsweep bench, schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: {output}")
    return corners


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
    usage = ("usage: python -m measure.plots tuning PLOT CORNER=RINGSWEEP_LOG [CORNER=RINGSWEEP_LOG ...]\n"
             "       python -m measure.plots lock LOOP_FOLDER PLOT\n"
             "       python -m measure.plots phase-noise TABLE PLOT")
    if len(argv) < 4 or argv[1] not in ("tuning", "lock", "phase-noise") or (argv[1] != "tuning" and len(argv) != 4):
        print(usage, file=sys.stderr)
        return 2
    output = pathlib.Path(argv[-1] if argv[1] != "tuning" else argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    try:
        if argv[1] == "tuning":
            logs = {}
            for pair in argv[3:]:
                corner, _, log = pair.partition("=")
                if not corner or not log or corner in logs:
                    print(usage, file=sys.stderr)
                    return 2
                logs[corner] = pathlib.Path(log)
            tuning(logs, output)
        elif argv[1] == "lock":
            lock(pathlib.Path(argv[2]), output)
        else:
            phase_noise(pathlib.Path(argv[2]), output)
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
