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
