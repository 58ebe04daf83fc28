"""Quadrature spacing and duty cycle

Phase spacings are taken in the named order ck0, ck90, ck180, ck270, so a
clock out of its place shows as a spacing error near 180 degrees rather than
being sorted back into line.
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

from measure.waveform import MeasureError, crossings, reaches, read_columns

PHASES = ("ck0", "ck90", "ck180", "ck270")


def cycles_of(waves, vdd, start, cycles):
    """Rising edges of ck0 that open the first `cycles` whole periods after start.

    The wave must run on for a third of a period after the last of them, so
    that ck270 falls once more.
    """
    level = vdd / 2
    edges = crossings(*waves["ck0"], level)
    edges = edges[edges >= start]
    if edges.size < cycles + 1:
        raise MeasureError(f"ck0 has {max(edges.size - 1, 0)} whole periods after {start:g} s, {cycles} needed")
    return edges[:cycles + 1]


def quadrature(waves, vdd, start, cycles):
    """Mean frequency, phase angles, spacings and duty cycles over the cycles.

    Each clock must rise exactly once in every period of ck0 and fall within a
    period of that edge; a clock that misses an edge or toggles twice is a
    garbled wave. The duty cycle is taken over ck0's period.
    """
    for name in PHASES:
        if name not in waves:
            raise MeasureError(f"no wave of {name}")
    level = vdd / 2
    opens = cycles_of(waves, vdd, start, cycles)
    periods = np.diff(opens)
    angles = {name: [] for name in PHASES}
    duties = {name: [] for name in PHASES}
    for name in PHASES:
        rises = crossings(*waves[name], level)
        falls = crossings(*waves[name], level, rising=False)
        for begin, period in zip(opens[:-1], periods):
            end = begin + period
            # Take ck0's own edge as its rise, since a crossing can land on either side of the boundary
            inside = rises[(rises >= begin - 1e-3 * period) & (rises < end - 1e-3 * period)]
            if inside.size != 1:
                raise MeasureError(f"{name} rises {inside.size} times in the period from {begin:g} s")
            rise = inside[0]
            fall = falls[falls > rise]
            if fall.size == 0 or fall[0] >= rise + period:
                raise MeasureError(f"{name} does not fall within a period of its edge at {rise:g} s")
            angles[name].append(360.0 * ((rise - begin) / period % 1.0))
            duties[name].append(100.0 * (fall[0] - rise) / period)
    angle = {name: float(np.mean(values)) for name, values in angles.items()}
    spacings = []
    for index, name in enumerate(PHASES):
        after = PHASES[(index + 1) % 4]
        spacings.append((angle[after] - angle[name]) % 360.0)
    duty = [float(np.mean(duties[name])) for name in PHASES]
    return {"frequency_hz": float(1.0 / np.mean(periods)), "angles": angle, "spacings": spacings, "duties": duty}


def worst(values, target):
    """Index and size of the largest |value - target|; the first one wins a tie."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or a value that is not a number, to pick the worst of")
    errors = np.abs(values - target)
    index = int(np.argmax(errors))
    return index, float(errors[index])


def read_seeds(paths):
    """Rows of seed tables ('seed phase_err_deg duty_err_pct'), one seed a row, over several files."""
    rows = {}
    for path in paths:
        try:
            text = pathlib.Path(path).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from None
        for number, line in enumerate(text.splitlines(), start=1):
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split()
            try:
                seed, phase, duty = int(words[0]), float(words[1]), float(words[2])
            except (IndexError, ValueError):
                raise MeasureError(f"{path}, line {number}: not 'seed phase_err duty_err': {line!r}") from None
            if len(words) != 3 or not (math.isfinite(phase) and math.isfinite(duty)):
                raise MeasureError(f"{path}, line {number}: garbled row {line!r}")
            if seed in rows:
                raise MeasureError(f"seed {seed} appears twice")
            rows[seed] = (phase, duty)
    if not rows:
        raise MeasureError("no seed rows")
    return rows


def worst_seeds(rows):
    """Worst phase and duty error over the seeds, each with its seed."""
    seeds = sorted(rows)
    phase_index, phase = worst([rows[seed][0] for seed in seeds], 0.0)
    duty_index, duty = worst([rows[seed][1] for seed in seeds], 0.0)
    return {"phase_err_deg": phase, "phase_seed": seeds[phase_index],
            "duty_err_pct": duty, "duty_seed": seeds[duty_index]}


def _wave(arguments):
    waves = read_columns(arguments.file, list(PHASES))
    reaches(waves["ck0"][0], arguments.stop)
    result = quadrature(waves, arguments.vdd, arguments.start, arguments.cycles)
    print(f"frequency_ghz = {result['frequency_hz'] / 1e9:.6f}")
    for index, name in enumerate(PHASES):
        print(f"spacing_{name}_{PHASES[(index + 1) % 4]}_deg = {result['spacings'][index]:.5f}")
    for name, duty in zip(PHASES, result["duties"]):
        print(f"duty_{name}_pct = {duty:.5f}")
    spacing_index, phase_error = worst(result["spacings"], 90.0)
    duty_index, duty_error = worst(result["duties"], 50.0)
    print(f"phase_err_deg = {phase_error:.5f}")
    print(f"phase_err_pair = {spacing_index}")
    print(f"duty_err_pct = {duty_error:.5f}")
    print(f"duty_err_clock = {duty_index}")


def _settle(arguments):
    """Cycle by cycle spacing and duty errors after the enable, and when they stay settled."""
    waves = read_columns(arguments.file, list(PHASES))
    reaches(waves["ck0"][0], arguments.stop)
    opens = crossings(*waves["ck0"], arguments.vdd / 2)
    opens = opens[opens > arguments.enable]
    if opens.size < 4:
        raise MeasureError("fewer than three whole periods after the enable")
    errors = []
    for first in range(opens.size - 2):
        cut = {name: _until(wave, opens[first + 2]) for name, wave in waves.items()}
        result = quadrature(cut, arguments.vdd, opens[first], 1)
        errors.append((opens[first], worst(result["spacings"], 90.0)[1], worst(result["duties"], 50.0)[1]))
    final_phase, final_duty = errors[-1][1], errors[-1][2]
    settled = len(errors) - 1
    while settled > 0 and abs(errors[settled - 1][1] - final_phase) <= arguments.phase_tolerance \
            and abs(errors[settled - 1][2] - final_duty) <= arguments.duty_tolerance:
        settled -= 1
    for time, phase, duty in errors:
        print(f"quad: cycle from {(time - arguments.enable) * 1e9:.4f} ns after enable, "
              f"spacing error {phase:.4f} deg, duty error {duty:.4f} %")
    print(f"settle_ns = {(errors[settled][0] - arguments.enable) * 1e9:.4f}")


def _until(wave, stop):
    time, value = wave
    keep = time <= stop
    return time[keep], value[keep]


def _worst(arguments):
    result = worst_seeds(read_seeds(arguments.files))
    print(f"phase_err_deg = {result['phase_err_deg']:.5f}")
    print(f"phase_err_seed = {result['phase_seed']}")
    print(f"duty_err_pct = {result['duty_err_pct']:.5f}")
    print(f"duty_err_seed = {result['duty_seed']}")


def chunks(folder, corner):
    """Seed rows, failed seeds and chunks without a table of one corner's chunk runs.

    Each chunk NAME has its progress log NAME.txt and its run folder NAME/,
    where the bench leaves spec/quad/CORNER/quad_seeds.txt.
    """
    folder = pathlib.Path(folder)
    logs = sorted(folder.glob("chunk*.txt"))
    if not logs:
        raise MeasureError(f"no chunk logs in {folder}")
    tables, failed, missing = [], [], []
    for log in logs:
        table = folder / log.stem / "spec" / "quad" / corner / "quad_seeds.txt"
        text = log.read_text()
        command = folder / log.stem / "spec" / "quad" / corner / "command.log"
        if command.is_file():
            text += command.read_text()
        failed += [int(seed) for seed in re.findall(r"^quad: seed (\d+) failed", text, flags=re.MULTILINE)]
        if table.is_file() and len(table.read_text().strip().splitlines()) > 1:
            tables.append(table)
        else:
            missing.append(log.stem)
    rows = read_seeds(tables) if tables else {}
    return rows, sorted(set(failed)), missing


def report(groups, title, run, output, plot):
    """A Markdown summary of many seeds at each corner and a histogram of both errors."""
    lines = [f"# {title}", "", f"Run: {run}.", "",
             "Every figure is from schematic simulation in ngspice, one transient a seed from park.", ""]
    samples = {}
    for corner, folder in groups.items():
        rows, failed, missing = chunks(folder, corner)
        lines += [f"## {corner}", ""]
        if rows:
            result = worst_seeds(rows)
            seeds = sorted(rows)
            phases = np.array([rows[seed][0] for seed in seeds])
            duties = np.array([rows[seed][1] for seed in seeds])
            samples[corner] = (phases, duties)
            lines += [f"{len(seeds)} seeds measured.", "",
                      "| figure | worst | seed | mean | standard deviation |", "|---|---|---|---|---|",
                      f"| spacing error (deg) | {result['phase_err_deg']:.4f} | {result['phase_seed']} "
                      f"| {phases.mean():.4f} | {_deviation(phases):.4f} |",
                      f"| duty error (%) | {result['duty_err_pct']:.4f} | {result['duty_seed']} "
                      f"| {duties.mean():.4f} | {_deviation(duties):.4f} |", "",
                      "| seed | spacing error (deg) | duty error (%) |", "|---|---|---|"]
            lines += [f"| {seed} | {rows[seed][0]:.4f} | {rows[seed][1]:.4f} |"
                      for seed in sorted(seeds, key=lambda seed: -rows[seed][0])[:5]]
            lines.append("")
        else:
            lines += ["No seed was measured.", ""]
        lines.append(f"Failed seeds: {', '.join(str(seed) for seed in failed) or 'none'}.")
        if missing:
            lines.append(f"Chunks that left no seed table: {', '.join(missing)}.")
        lines.append("")
    pathlib.Path(output).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(output).write_text("\n".join(lines))
    print(f"quad: {output}")
    if not samples:
        raise MeasureError("no corner has a measured seed")
    from measure import plots
    plots.quad_histogram(samples, title, plot)


def _deviation(values):
    return float(values.std(ddof=1)) if values.size > 1 else 0.0


def _report(arguments):
    groups = {}
    for group in arguments.group:
        corner, separator, folder = group.partition("=")
        if not separator or not corner or not folder:
            raise MeasureError(f"group '{group}' is not CORNER=FOLDER")
        groups[corner] = folder
    report(groups, arguments.title, arguments.run, arguments.output, arguments.plot)


def main(argv=None):
    parser = argparse.ArgumentParser(description="quadrature measurements")
    commands = parser.add_subparsers(dest="command", required=True)
    wave = commands.add_parser("wave", help="spacing and duty of ck0 to ck270 over the last cycles of a run")
    settle = commands.add_parser("settle", help="spacing and duty error cycle by cycle after the enable")
    for command in (wave, settle):
        command.add_argument("file", help="wrdata file with ck0, ck90, ck180 and ck270")
        command.add_argument("--vdd", type=float, required=True)
        command.add_argument("--stop", type=float, required=True, help="the run's stop time, s")
    wave.add_argument("--start", type=float, required=True, help="start of the measured cycles, s, a period and a half more before the stop")
    wave.add_argument("--cycles", type=int, required=True)
    settle.add_argument("--enable", type=float, required=True, help="time of the enable, s")
    settle.add_argument("--phase-tolerance", type=float, default=0.05, help="deg")
    settle.add_argument("--duty-tolerance", type=float, default=0.05, help="%%")
    worst_command = commands.add_parser("worst", help="worst spacing and duty error over seed tables")
    worst_command.add_argument("files", nargs="+")
    report_command = commands.add_parser("report", help="Markdown summary and histogram of chunked seed runs")
    report_command.add_argument("--group", action="append", required=True, help="CORNER=FOLDER of chunk runs")
    report_command.add_argument("--title", required=True)
    report_command.add_argument("--run", required=True, help="the command that made the runs")
    report_command.add_argument("--output", required=True)
    report_command.add_argument("--plot", required=True)
    arguments = parser.parse_args(argv)
    try:
        {"wave": _wave, "settle": _settle, "worst": _worst, "report": _report}[arguments.command](arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
