"""Ring noise grouping on made-up noise plots and waves"""

import math

import numpy as np
import pytest

from measure import ringnoise
from measure.waveform import MeasureError


def raw_plot(vectors, frequencies=(1e6, 1e8)):
    """One plot of an ASCII raw file, vectors as {name: [density per frequency]}."""
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.10e}")
        lines += [f"\t{vectors[name][point]:.10e}" for name in vectors]
        lines.append("")
    return "\n".join(lines) + "\n"


def plot_of(parts):
    """Vectors of a plot whose devices have the given densities, with total and generator parts."""
    vectors = {"inoise_spectrum": [1.0, 1.0]}
    total = [0.0, 0.0]
    for device, values in parts.items():
        vectors[f"onoise_{device}"] = values
        vectors[f"onoise_{device}_thermal"] = values
        total = [sum_ + value ** 2 for sum_, value in zip(total, values)]
    vectors["onoise_spectrum"] = [math.sqrt(value) for value in total]
    return vectors


def test_groups_by_instance():
    assert ringnoise.group_of("n.xring.nmainn1_0") == "main pairs"
    assert ringnoise.group_of("n.xring.nfeedp3_4") == "feed pairs"
    assert ringnoise.group_of("n.xring.nmaintail2_1") == "main tails"
    assert ringnoise.group_of("n.xring.nfeedtail2_1") == "feed tails"
    assert ringnoise.group_of("r.xring.rloadp4_3") == "load resistors"
    assert ringnoise.group_of("r.xring.rvi") == "control amplifier and Rvi"
    assert ringnoise.group_of("n.xring.nvicopy") == "control amplifier and Rvi"
    assert ringnoise.group_of("n.xring.nmaindiode") == "tail references"
    assert ringnoise.group_of("n.xring.nmainref") == "tail references"
    assert ringnoise.group_of("r.xring.rpref") == "tail references"
    assert ringnoise.group_of("n.xring.nviout") == "control amplifier and Rvi"
    assert ringnoise.group_of("r.xring.rprefx") == "other ring devices"
    assert ringnoise.group_of("n.xring.nmainlift1_0") == "lifts"
    assert ringnoise.group_of("n.xring.ngbp3") == "band and enable logic"
    assert ringnoise.group_of("n.xbias.nmain1") == "vq_bias"
    assert ringnoise.group_of("n.xck90.xx.ninp1") == "buffers"
    assert ringnoise.group_of("n.nfold") == "other"


def test_sums_squares_by_group(tmp_path):
    parts = {"n.xring.nmainn1_0": [3e-12, 1e-12], "n.xring.nmainp1_0": [4e-12, 1e-12],
             "r.xring.rloadp1_0": [1e-12, 2e-12]}
    path = tmp_path / "noise.raw"
    path.write_text(raw_plot(plot_of(parts)))
    plot, = ringnoise.read_raw(path)
    found, total = ringnoise.groups(plot, 0)
    assert total == pytest.approx(26e-24)
    assert found["main pairs"] == pytest.approx(25e-24)
    assert found["load resistors"] == pytest.approx(1e-24)
    found, total = ringnoise.groups(plot, 1)
    assert found["main pairs"] == pytest.approx(2e-24)
    assert found["load resistors"] == pytest.approx(4e-24)


def test_plots_in_order_and_largest_first(tmp_path, capsys):
    first = plot_of({"n.xring.nmainn1_0": [1e-12, 1e-12], "r.xring.rloadn1_0": [3e-12, 3e-12]})
    second = plot_of({"n.xring.nmainn1_0": [3e-12, 3e-12], "r.xring.rloadn1_0": [1e-12, 1e-12]})
    path = tmp_path / "noise.raw"
    path.write_text(raw_plot(first) + raw_plot(second))
    assert ringnoise.main(["groups", str(path), "--plots", "a,b"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if "1e+06" in line]
    assert lines[0].startswith("noise: a at 1e+06 Hz: total 3.1623e-12")
    assert "load resistors: 3.0000e-12 /rtHz, 90.0 %" in lines[1]
    assert lines[3].startswith("noise: b at 1e+06 Hz: total")
    assert "main pairs: 3.0000e-12 /rtHz, 90.0 %" in lines[4]


def test_parts_that_miss_the_total_fail(tmp_path):
    vectors = plot_of({"n.xring.nmainn1_0": [1e-12, 1e-12]})
    vectors["onoise_spectrum"] = [2e-12, 2e-12]
    path = tmp_path / "noise.raw"
    path.write_text(raw_plot(vectors))
    plot, = ringnoise.read_raw(path)
    with pytest.raises(MeasureError):
        ringnoise.groups(plot, 0)


def test_garbled_or_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        ringnoise.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "short.raw"
    text = raw_plot(plot_of({"n.xring.nmainn1_0": [1e-12, 1e-12]}))
    path.write_text(text[:len(text) // 2])
    with pytest.raises(MeasureError):
        ringnoise.read_raw(path)
    path.write_text(text.replace("1.0000000000e-12", "nonsense", 1))
    with pytest.raises(MeasureError):
        ringnoise.read_raw(path)
    path.write_text("no plot here\n")
    with pytest.raises(MeasureError):
        ringnoise.read_raw(path)


def test_plot_count_must_match_names(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_plot(plot_of({"n.xring.nmainn1_0": [1e-12, 1e-12]})))
    assert ringnoise.main(["groups", str(path), "--plots", "a,b"]) == 1


def write_walk(path, order):
    """A ring walk's wrdata file with its vectors in the given order, o1 at 2.5 GHz."""
    time = np.arange(0, 4e-9, 1e-12)
    phase = 2.5e9 * time
    shape = {"ck0": 0.7 * (np.sin(2 * np.pi * phase) > 0), "supply": np.full_like(time, 1e-3)}
    for index, node in enumerate(["o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n"]):
        stage, negative = divmod(index, 2)
        shift = stage / 8 + (0.5 if negative else 0.0)
        shape[node] = 0.5 + 0.1 * np.sin(2 * np.pi * (phase - shift))
    np.savetxt(path, np.column_stack([column for name in order for column in (time, shape[name])]))


def test_levels_follow_the_named_columns(tmp_path, capsys):
    order = ["ck0", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n", "supply"]
    path = tmp_path / "walk.txt"
    write_walk(path, order)
    assert ringnoise.main(["levels", str(path), "--columns", ",".join(order), "--stop", "3.999e-9",
                           "--end", "3.9e-9", "--count", "4"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    values = [float(value) for value in lines[1].split(":")[-1].split()]
    # A quarter cycle after o1's rising crossing o1p peaks and o1n bottoms
    assert values[0] == pytest.approx(0.6, abs=2e-3)
    assert values[1] == pytest.approx(0.4, abs=2e-3)
    write_walk(path, list(reversed(order)))
    assert ringnoise.main(["levels", str(path), "--columns", ",".join(reversed(order)), "--stop", "3.999e-9",
                           "--end", "3.9e-9", "--count", "4"]) == 0
    again = capsys.readouterr().out.splitlines()
    assert again == lines


def test_levels_need_every_ring_node(tmp_path):
    path = tmp_path / "walk.txt"
    write_walk(path, ["ck0", "o1p", "o1n"])
    assert ringnoise.main(["levels", str(path), "--columns", "ck0,o1p,o1n", "--stop", "3.999e-9",
                           "--end", "3.9e-9"]) == 1
    assert ringnoise.main(["levels", str(path), "--columns", "ck0,o1p,o1n,o2p", "--stop", "3.999e-9",
                           "--end", "3.9e-9"]) == 1


def test_largest_devices_listed_in_order(tmp_path, capsys):
    parts = {"n.xring.nmaindiode": [1e-12, 1e-12], "r.xring.rvi": [3e-12, 3e-12], "n.xring.nfeeddiode": [2e-12, 2e-12]}
    path = tmp_path / "noise.raw"
    path.write_text(raw_plot(plot_of(parts)))
    assert ringnoise.main(["groups", str(path), "--plots", "a", "--devices", "2"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("device: a at 1e+06")]
    assert len(lines) == 2
    assert "r.xring.rvi: 3.0000e-12 /rtHz, 64.3 %" in lines[0]
    assert "n.xring.nfeeddiode: 2.0000e-12 /rtHz, 28.6 %" in lines[1]
