"""Datasheet plots from made-up tables"""

import numpy as np
import pytest

from measure import plots
from measure.waveform import MeasureError


def test_phase_noise_plot_of_a_table(tmp_path):
    table = tmp_path / "phase_noise.csv"
    offsets = np.logspace(3, 9, 13)
    rows = np.column_stack([offsets, 1e-2 / offsets ** 2, np.full(13, 1e-14)])
    np.savetxt(table, rows, delimiter=",", header="offset_hz,ring,reference", comments="")
    plots.phase_noise(table, tmp_path / "phase_noise.png")
    assert (tmp_path / "phase_noise.png").stat().st_size > 1000
    table.write_text("offset_hz,ring\n1,nan\n2,3\n")
    with pytest.raises(MeasureError):
        plots.phase_noise(table, tmp_path / "bad.png")


CORNERS = {"tt_0p70v_25c": 25, "ss_0p665v_125c": 125, "ff_0p735v_m40c": -40}
VOLTS = (0.2, 0.275, 0.35, 0.425, 0.5)


def known_curves(bands):
    return {band: [(volts, round(0.25 * band * np.exp(0.7 * (volts - 0.35)), 4)) for volts in VOLTS] for band in bands}


def write_log(path, corner, curves):
    lines = [f"ring: corner {corner} at {CORNERS[corner]} C, control points {' '.join(map(str, VOLTS))} V",
             "ring: probe, band 12 at 0.350 V, 2.9000 GHz"]
    for volts in VOLTS:
        for band, points in curves.items():
            lines.append(f"ring: band {band:2d} at {volts:.3f} V: {dict(points)[volts]:.4f} GHz")
    path.write_text("\n".join(lines) + "\nsweep_min_kvco_over_f = 0.7\n")


def test_tuning_plot_of_every_corner(tmp_path):
    print("plots: a made-up ringsweep log a corner gives its own curves in one plot")
    logs, expected = {}, {}
    for index, corner in enumerate(CORNERS):
        expected[corner] = known_curves(range(8 + index, 16 + index))
        logs[corner] = tmp_path / f"{corner}.log"
        write_log(logs[corner], corner, expected[corner])
    curves = plots.tuning(logs, tmp_path / "tuning.png")
    assert list(curves) == list(CORNERS)
    for corner in CORNERS:
        assert curves[corner] == expected[corner]
    assert 1000 < (tmp_path / "tuning.png").stat().st_size < 150_000


def test_tuning_plot_needs_every_corner_log(tmp_path):
    print("plots: a missing or wrong corner log fails the tuning plot")
    logs = {corner: tmp_path / f"{corner}.log" for corner in CORNERS}
    for corner in list(CORNERS)[:2]:
        write_log(logs[corner], corner, known_curves(range(10, 14)))
    with pytest.raises(MeasureError, match="no ringsweep log for ff_0p735v_m40c"):
        plots.tuning(logs, tmp_path / "tuning.png")
    arguments = [f"{corner}={log}" for corner, log in logs.items()]
    assert plots.main(["plots", "tuning", str(tmp_path / "tuning.png"), *arguments]) == 1
    assert not (tmp_path / "tuning.png").exists()

    write_log(logs["ff_0p735v_m40c"], "tt_0p70v_25c", known_curves(range(10, 14)))
    with pytest.raises(MeasureError, match="not ff_0p735v_m40c"):
        plots.tuning(logs, tmp_path / "tuning.png")
    logs["ff_0p735v_m40c"].write_text("ring: corner ff_0p735v_m40c at -40 C\n")
    with pytest.raises(MeasureError, match="no tuning points"):
        plots.tuning(logs, tmp_path / "tuning.png")
