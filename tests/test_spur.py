"""Reference spur measurement on made-up control waves"""

import math

import numpy as np
import pytest

from measure import spur
from measure.waveform import MeasureError

PERIOD = 4e-9
FREF = 250e6
STEP = 2e-12


def control(amplitudes, ramp=0.0, cycles=8, level=0.35):
    """A control wave of the given harmonic amplitudes (V) on a ramp (V a cycle)."""
    time = np.arange(0, cycles * PERIOD + STEP / 2, STEP)
    value = level + ramp * time / PERIOD
    for harmonic, amplitude in enumerate(amplitudes, start=1):
        value = value + amplitude * np.cos(2 * np.pi * harmonic * time / PERIOD + 0.3 * harmonic)
    return time, value


def clocks(time, delay):
    """ref and fb as 0.7 V square waves, fb later by delay, with 20 ps edges."""
    def square(shift):
        phase = np.mod(time - shift - 1e-9, PERIOD)
        rising = np.clip(phase / 20e-12, 0, 1)
        falling = np.clip((phase - PERIOD / 2) / 20e-12, 0, 1)
        return 0.7 * (rising - falling)
    return square(0.0), square(delay)


def write_wave(path, time, value, delay=-2e-12):
    reference, feedback = clocks(time, delay)
    table = np.column_stack([time, reference, time, feedback, time, value, time, value])
    np.savetxt(path, table)


def test_known_ripple_gives_known_spur():
    time, value = control([100e-6, 30e-6])
    amplitudes = spur.ripple(time, value, 0.0, PERIOD, 8, 3)
    assert amplitudes == pytest.approx([100e-6, 30e-6, 0.0], abs=0.2e-6)
    # 2 GHz/V and 100 uV at 250 MHz: index 8e-4, sideband 4e-4 or -67.96 dBc
    assert spur.spur_dbc(2e9, 100e-6, 1, FREF) == pytest.approx(-67.959, abs=0.01)
    assert spur.spur_dbc(2e9, 30e-6, 2, FREF) == pytest.approx(-84.437, abs=0.01)


def test_double_kvco_raises_spur_by_six_db():
    low = spur.spur_dbc(1e9, 50e-6, 1, FREF)
    high = spur.spur_dbc(2e9, 50e-6, 1, FREF)
    assert high - low == pytest.approx(6.0206, abs=1e-3)


def test_worst_harmonic_in_both_orders():
    assert spur.worst({1: -60.0, 2: -55.0, 3: -70.0}) == (2, -55.0)
    assert spur.worst({3: -70.0, 2: -55.0, 1: -60.0}) == (2, -55.0)
    assert spur.worst({1: -50.0, 2: -65.0}) == (1, -50.0)
    assert spur.worst({2: -65.0, 1: -50.0}) == (1, -50.0)
    assert spur.worst({2: -50.0, 1: -50.0}) == (1, -50.0)


def test_drift_of_known_ramp_is_found_and_removed():
    time, value = control([100e-6], ramp=40e-6)
    assert spur.drift(time, value, 0.0, PERIOD, 8) == pytest.approx(40e-6, rel=1e-4)
    time, value = control([100e-6], ramp=-40e-6)
    assert spur.drift(time, value, 0.0, PERIOD, 8) == pytest.approx(-40e-6, rel=1e-4)
    # A ramp of 40 uV a cycle left in would read as about 13 uV at the first harmonic
    amplitudes = spur.ripple(time, value, 0.0, PERIOD, 8, 2)
    assert amplitudes == pytest.approx([100e-6, 0.0], abs=0.2e-6)


def test_window_must_lie_inside_wave():
    time, value = control([100e-6], cycles=4)
    with pytest.raises(MeasureError):
        spur.ripple(time, value, 0.0, PERIOD, 8, 2)
    with pytest.raises(MeasureError):
        spur.drift(time, value, -1e-9, PERIOD, 2)


def test_no_ripple_gives_no_spur():
    with pytest.raises(MeasureError):
        spur.spur_dbc(2e9, 0.0, 1, FREF)
    with pytest.raises(MeasureError):
        spur.spur_dbc(-2e9, 1e-6, 1, FREF)
    with pytest.raises(MeasureError):
        spur.worst({})


def test_command_prints_spur_delay_and_worst(tmp_path, capsys):
    time, value = control([100e-6, 250e-6], ramp=5e-6)
    path = tmp_path / "hold.txt"
    write_wave(path, time, value, delay=-2e-12)
    code = spur.main(["spur", str(path), "--vdd", "0.7", "--stop", f"{time[-1]:.6e}", "--start", "0",
                      "--cycles", "8", "--kvco", "2e9", "--harmonics", "3"])
    output = capsys.readouterr().out
    assert code == 0
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(figures["ripple_1_uv"]) == pytest.approx(100, abs=0.3)
    assert float(figures["ripple_2_uv"]) == pytest.approx(250, abs=0.3)
    assert float(figures["drift_uv"]) == pytest.approx(5, rel=1e-3)
    assert float(figures["fb_delay_ps"]) == pytest.approx(-2.0, abs=0.05)
    # 250 uV at 500 MHz lies 20 log10(2.5 / 2) = 1.9 dB above 100 uV at 250 MHz
    expected = 20 * math.log10(2e9 * 250e-6 / (2 * 2 * FREF))
    assert int(figures["worst_harmonic"]) == 2
    assert float(figures["ref_spur_dbc"]) == pytest.approx(expected, abs=0.02)


def test_missing_short_or_garbled_wave_fails(tmp_path):
    arguments = ["--vdd", "0.7", "--stop", "3.2e-08", "--start", "0", "--cycles", "8", "--kvco", "2e9"]
    assert spur.main(["spur", str(tmp_path / "none.txt")] + arguments) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0 0.35 0 0.35\n1e-12 0 1e-12 x 1e-12 0.35 1e-12 0.35\n")
    assert spur.main(["spur", str(garbled)] + arguments) == 1
    time, value = control([100e-6], cycles=4)
    short = tmp_path / "short.txt"
    write_wave(short, time, value)
    assert spur.main(["spur", str(short)] + arguments) == 1
    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.column_stack([time, value]))
    assert spur.main(["spur", str(narrow)] + arguments) == 1


def test_filter_charge_holds_the_net_drift_alone():
    # Charge moving from C2 to C1 after the pump starts cancels in the weighted sum
    time = np.arange(0, 8 * PERIOD + STEP / 2, STEP)
    cycle = time / PERIOD
    net = -12e-6 * cycle
    exchange = 60e-6 * np.exp(-cycle / 1.2)
    node = 0.35 + net - exchange / 20
    vctrl = 0.35 + net + exchange + 80e-6 * np.cos(2 * np.pi * cycle)
    charge = spur.filter_charge(vctrl, node, 10e-12, 0.5e-12)
    assert spur.drift(time, charge, 0.0, PERIOD, 8) == pytest.approx(-12e-6, rel=1e-3)
    # Swapping the capacitors weights the exchange wrongly and misses the drift
    swapped = spur.filter_charge(vctrl, node, 0.5e-12, 10e-12)
    assert abs(spur.drift(time, swapped, 0.0, PERIOD, 8) + 12e-6) > 1e-6
    with pytest.raises(MeasureError):
        spur.filter_charge(vctrl, node, 0.0, 0.5e-12)


def test_drift_command_reads_the_charge_and_delay(tmp_path, capsys):
    time, value = control([100e-6], ramp=-3e-6)
    path = tmp_path / "hold.txt"
    write_wave(path, time, value, delay=1.5e-12)
    assert spur.main(["drift", str(path), "--vdd", "0.7", "--stop", f"{time[-1]:.6e}", "--start", "0",
                      "--cycles", "8", "--c1", "10e-12", "--c2", "0.5e-12"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["charge_drift_uv"]) == pytest.approx(-3.0, rel=1e-3)
    assert float(figures["fb_delay_ps"]) == pytest.approx(1.5, abs=0.05)
