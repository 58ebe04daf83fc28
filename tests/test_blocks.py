"""Block measurements for the loop model on made-up simulator output"""

import numpy as np
import pytest

from measure import blocks
from measure.waveform import MeasureError


def impedance(frequencies, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequencies)
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


@pytest.mark.parametrize("r,c1,c2", [(8e3, 10e-12, 0.5e-12), (9.2e3, 11e-12, 0.55e-12), (6.8e3, 9e-12, 0.45e-12)])
def test_filter_values_of_a_known_filter(r, c1, c2):
    frequencies = [1e4, 5.0005e7, 1e8]
    found = blocks.filter_values(frequencies, impedance(frequencies, r, c1, c2))
    assert found == pytest.approx((r, c1, c2), rel=1e-6)


def test_filter_values_tell_the_capacitors_apart():
    frequencies = [1e4, 5.0005e7, 1e8]
    r, c1, c2 = blocks.filter_values(frequencies, impedance(frequencies, 8e3, 5e-12, 5e-12))
    assert c1 == pytest.approx(5e-12, rel=1e-6) and c2 == pytest.approx(5e-12, rel=1e-6)


def test_filter_that_is_not_a_filter_fails():
    frequencies = np.array([1e4, 5e7, 1e8])
    with pytest.raises(MeasureError):
        blocks.filter_values(frequencies, 1 / (2j * np.pi * frequencies * 1e-12) + 1e3 * frequencies / 1e4)


def write(path, rows):
    np.savetxt(path, np.asarray(rows))


def pump_folder(tmp_path, up=41e-6, down=41e-6, leak=-0.2e-9):
    volts = np.round(np.arange(0.15, 0.5501, 0.01), 3)
    frequencies = np.array([1e4, 5.0005e7, 1e8])
    z = impedance(frequencies, 8e3, 10e-12, 0.5e-12)
    write(tmp_path / "filter.txt", np.column_stack([frequencies, z.real, frequencies, z.imag]))
    write(tmp_path / "pump_up.txt", np.column_stack([volts, np.full(volts.size, up)]))
    write(tmp_path / "pump_down.txt", np.column_stack([volts, np.full(volts.size, down)]))
    write(tmp_path / "preset.txt", [[0.34, -1e-6], [0.35, 0.0], [0.36, 1e-6]])
    write(tmp_path / "leak.txt", np.column_stack([volts, leak * (1 + volts)]))
    return tmp_path


def test_pump_lines(tmp_path):
    folder = pump_folder(tmp_path, up=40e-6, down=42e-6)
    assert blocks.filter_lines(folder)[0] == "filter_r_ohm = 8000"
    lines = blocks.pump_lines(folder, 0.35)
    assert "pump: at 0.350 V: 41.000 uA" in lines
    assert "preset_kohm = 10" in lines
    assert "hold_leak_na = -0.27" in lines
    assert any(line.startswith("pump_mismatch_max_pct = 4.87") for line in lines)


def test_pump_flowing_the_wrong_way_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.pump_lines(pump_folder(tmp_path, down=-41e-6), 0.35)


def test_missing_pump_file_fails(tmp_path):
    folder = pump_folder(tmp_path)
    (folder / "leak.txt").unlink()
    with pytest.raises(MeasureError):
        blocks.pump_lines(folder, 0.35)


def write_spectra(folder):
    """Ring spectra at two points of the cycle and the pump's, flat over three frequencies"""
    frequencies = np.array([1e3, 1e6, 1e9])
    for name, values in (("common", (1e-12, 2e-12)), ("differential", (3e-12, 4e-12))):
        rows = np.concatenate([np.column_stack([frequencies, np.full(3, value)]) for value in values])
        write(folder / f"ringnoise_{name}.txt", rows)
    write(folder / "pumpnoise.txt", np.column_stack([frequencies, np.full(3, 5e-12)]))


def test_spectra_split_and_square(tmp_path):
    write_spectra(tmp_path)
    lines = blocks.noise_lines(tmp_path, [0.0, 0.5])
    assert lines[0] == "noise: frequencies: 1000 1e+06 1e+09"
    assert lines[2] == "noise: ring common at 0.5000 of the cycle: 4e-24 4e-24 4e-24"
    assert lines[3] == "noise: ring differential at 0.0000 of the cycle: 9e-24 9e-24 9e-24"
    assert lines[5] == "noise: pump on: 2.5e-23 2.5e-23 2.5e-23"
    with pytest.raises(MeasureError):
        blocks.noise_lines(tmp_path, [0.0, 0.3, 0.6])


def test_mirrored_spectra_repeat_half_a_cycle_on(tmp_path):
    write_spectra(tmp_path)
    lines = blocks.noise_lines(tmp_path, [0.0, 0.25], mirror=True)
    assert lines[1:5] == ["noise: ring common at 0.0000 of the cycle: 1e-24 1e-24 1e-24",
                          "noise: ring common at 0.2500 of the cycle: 4e-24 4e-24 4e-24",
                          "noise: ring common at 0.5000 of the cycle: 1e-24 1e-24 1e-24",
                          "noise: ring common at 0.7500 of the cycle: 4e-24 4e-24 4e-24"]
    assert lines[8] == "noise: ring differential at 0.7500 of the cycle: 1.6e-23 1.6e-23 1.6e-23"
    assert lines[9] == "noise: pump on: 2.5e-23 2.5e-23 2.5e-23"


def test_mirrored_points_past_half_a_cycle_fail(tmp_path):
    assert blocks.main(["noise", str(tmp_path), "--positions", "0.0,0.6", "--mirror"]) == 1
