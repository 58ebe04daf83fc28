"""Ring noise by device group"""

import argparse
import math
import re
import sys

from measure.walk import RING_NODES, levels
from measure.waveform import MeasureError, read_columns, reaches

GENERATORS = {"1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal"}

# Instance names of vq_ring by group, matched after the last dot
RING_GROUPS = [
    ("main pairs", r"nmain[np]\d"),
    ("feed pairs", r"nfeed[np]\d"),
    ("main tails", r"nmaintail\d"),
    ("feed tails", r"nfeedtail\d"),
    ("run switches", r"nrun\d"),
    ("top switches", r"ntop[np]\d"),
    ("load resistors", r"rload[np]\d"),
    ("lifts", r"n(main|feed)lift\d"),
    ("tail references", r"(n(in|psink|prefdiode|mainref|maindiode|feeddiode|rundiode|mainoff|feedoff)"
                        r"|rpref)$"),
    ("control amplifier and Rvi", r"(n(ntail|nplus|nminus|ptail|pplus|pminus|nleft|nright|pleft|pright|pcross|ncross"
                                  r"|up|down|drive|vidiode|viout|vibase|vicopy|vitrim)|rvi)$"),
    ("band and enable logic", r"n(bb[np]|bi[np]|sel[pqnm]|ge[np]|gb[np]|lg[pqnm])\d|n(en[pn]|rundrive[pn]|parkdrive[pn])$"),
    ("park devices", r"n(park[pn]|balance[pn])\d"),
]


def group_of(device):
    """Group of one noise source, from its instance path (n.xring.nmainn1_0, r.xbias.rset)."""
    path = device.split(".")
    if len(path) < 2:
        return "other"
    if path[1] == "xring" and len(path) == 3:
        for name, pattern in RING_GROUPS:
            if re.match(pattern, path[2]):
                return name
        return "other ring devices"
    if path[1] == "xbias":
        return "vq_bias"
    if path[1].startswith(("xck", "xdummy")):
        return "buffers"
    return "other"


def read_raw(path):
    """Plots of an ASCII ngspice raw file as a list of {name: [values]}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Plotname:"):
            index += 1
            continue
        count = points = None
        index += 1
        while index < len(lines) and lines[index] != "Variables:":
            key, _, value = lines[index].partition(":")
            if key == "No. Variables":
                count = int(value)
            elif key == "No. Points":
                points = int(value)
            index += 1
        if count is None or points is None or index >= len(lines):
            raise MeasureError(f"{path}: a plot has no variable or point count")
        names = []
        for line in lines[index + 1:index + 1 + count]:
            words = line.split()
            if len(words) < 2:
                raise MeasureError(f"{path}: garbled variable line '{line}'")
            names.append(words[1])
        index += 1 + count
        if index >= len(lines) or lines[index] != "Values:":
            raise MeasureError(f"{path}: no values after the variables")
        index += 1
        numbers = []
        while index < len(lines) and len(numbers) < count * points:
            words = lines[index].split()
            if words:
                try:
                    numbers.append(float(words[-1]))
                except ValueError:
                    raise MeasureError(f"{path}: '{lines[index]}' is not a value") from None
            index += 1
        if len(numbers) != count * points:
            raise MeasureError(f"{path}: a plot holds {len(numbers)} values, expected {count * points}")
        plot = {}
        for position, name in enumerate(names):
            plot.setdefault(name, [numbers[point * count + position] for point in range(points)])
        plots.append(plot)
    if not plots:
        raise MeasureError(f"{path} holds no plot")
    return plots


def devices(plot, point):
    """Squared noise density (units^2/Hz) of each device at one frequency point, generators summed."""
    found = {}
    for name, values in plot.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if device.rsplit("_", 1)[-1] in GENERATORS and f"onoise_{device.rsplit('_', 1)[0]}" in plot:
            continue
        found[device] = values[point] ** 2
    if not found:
        raise MeasureError("the plot has no device noise")
    return found


def groups(plot, point):
    """Squared noise density (units^2/Hz) of each group at one frequency point, and the total."""
    if "onoise_spectrum" not in plot:
        raise MeasureError("the plot has no onoise_spectrum")
    total = plot["onoise_spectrum"][point] ** 2
    found = {}
    for device, value in devices(plot, point).items():
        group = group_of(device)
        found[group] = found.get(group, 0.0) + value
    parts = sum(found.values())
    if not math.isclose(parts, total, rel_tol=0.02):
        raise MeasureError(f"the devices add up to {parts:.4g}, the total is {total:.4g}")
    return found, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring noise by device group")
    parser.add_argument("command", choices=["levels", "groups"])
    parser.add_argument("file", help="wrdata file of a ring walk, or an ASCII raw file of noise plots")
    parser.add_argument("--columns", default=",".join(RING_NODES), help="names of the wrdata file's vectors")
    parser.add_argument("--stop", type=float, help="the walk's stop time, s")
    parser.add_argument("--end", type=float, help="levels are taken over the last period before this time, s")
    parser.add_argument("--count", type=int, default=4)
    parser.add_argument("--plots", default="", help="names of the raw file's plots, comma separated")
    parser.add_argument("--devices", type=int, default=0, help="also list this many of the largest devices")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "levels":
            if arguments.stop is None or arguments.end is None:
                raise MeasureError("levels needs --stop and --end")
            columns = read_columns(arguments.file, arguments.columns.split(","))
            missing = [node for node in RING_NODES if node not in columns]
            if missing:
                raise MeasureError(f"no column for {', '.join(missing)}")
            time = columns["o1p"][0]
            reaches(time, arguments.stop)
            for position, values in levels(time, columns, 0.0, arguments.end, arguments.count):
                print(f"level: at {position:.4f} of the cycle: " + " ".join(f"{value:.6f}" for value in values))
        else:
            plots = read_raw(arguments.file)
            names = [name for name in arguments.plots.split(",") if name]
            if len(names) != len(plots):
                raise MeasureError(f"{arguments.file} holds {len(plots)} plots, {len(names)} names given")
            for name, plot in zip(names, plots):
                frequencies = plot.get("frequency")
                if not frequencies:
                    raise MeasureError(f"plot {name} has no frequency")
                for point, frequency in enumerate(frequencies):
                    found, total = groups(plot, point)
                    print(f"noise: {name} at {frequency:.4g} Hz: total {math.sqrt(total):.4e} /rtHz")
                    for group, value in sorted(found.items(), key=lambda item: -item[1]):
                        print(f"noise: {name} at {frequency:.4g} Hz: {group}: {math.sqrt(value):.4e} /rtHz, "
                              f"{100 * value / total:.1f} %")
                    largest = sorted(devices(plot, point).items(), key=lambda item: -item[1])[:arguments.devices]
                    for device, value in largest:
                        print(f"device: {name} at {frequency:.4g} Hz: {device}: {math.sqrt(value):.4e} /rtHz, "
                              f"{100 * value / total:.1f} %")
    except MeasureError as error:
        print(f"ringnoise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
