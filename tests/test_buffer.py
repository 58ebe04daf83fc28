"""Buffer delay from the ring crossing, and the deterministic offset of one device group"""

import pathlib
import subprocess

import numpy as np
import pytest

from measure import buffer
from measure.waveform import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 1 / 3.75e9
VDD = 0.7
TIME = np.linspace(0, 2e-9, 40001)


def taps(phase=0.0):
    """Ring taps crossing at phase (a fraction of the period) and half a period later."""
    swing = 0.1 * np.sin(2 * np.pi * (TIME / PERIOD - phase))
    return 0.5 + swing, 0.5 - swing


def clock(rise, fall):
    """A clock that rises at rise and falls at fall in every period, either order."""
    high = (TIME - rise) % PERIOD < (fall - rise) % PERIOD
    return np.where(high, VDD, 0.0)


def test_known_rise_and_fall_delays():
    print("buffer: 25 ps rising and 31 ps falling after the crossings")
    positive, negative = taps()
    output = clock(25e-12, PERIOD / 2 + 31e-12)
    rise, fall = buffer.delays(TIME, positive, negative, output, VDD, 0.3e-9)
    assert rise == pytest.approx(25e-12, abs=0.2e-12)
    assert fall == pytest.approx(31e-12, abs=0.2e-12)


def test_swapped_taps_read_half_a_period_more():
    print("buffer: the same clock against swapped taps")
    positive, negative = taps()
    output = clock(25e-12, PERIOD / 2 + 31e-12)
    rise, fall = buffer.delays(TIME, negative, positive, output, VDD, 0.3e-9)
    assert rise == pytest.approx(PERIOD / 2 + 25e-12, abs=0.2e-12)
    assert fall == pytest.approx(PERIOD / 2 + 31e-12, abs=0.2e-12)


def test_missing_output_edge_fails():
    positive, negative = taps()
    output = clock(25e-12, PERIOD / 2 + 31e-12)
    output[(TIME > 1.0e-9) & (TIME < 1.3e-9)] = 0.0
    with pytest.raises(MeasureError, match="edges after the input crossing"):
        buffer.delays(TIME, positive, negative, output, VDD, 0.3e-9)


def test_no_crossings_after_start_fails():
    positive, negative = taps()
    with pytest.raises(MeasureError, match="fewer than two"):
        buffer.delays(TIME, positive, negative, clock(25e-12, 160e-12), VDD, 1.9e-9)


def write(path, delays):
    """A wrdata file of ck0 to ck270 with the given rise delays, and the taps o1 and o3."""
    o1p, o1n = taps()
    o3p, o3n = taps(0.25)
    clocks = {"ck0": clock(delays[0], PERIOD / 2 + delays[0]),
              "ck90": clock(PERIOD / 4 + delays[1], 3 * PERIOD / 4 + delays[1]),
              "ck180": clock(PERIOD / 2 + delays[2], delays[2]),
              "ck270": clock(3 * PERIOD / 4 + delays[3], PERIOD / 4 + delays[3])}
    columns = []
    for wave in [clocks["ck0"], clocks["ck90"], clocks["ck180"], clocks["ck270"], o1p, o1n, o3p, o3n]:
        columns += [TIME, wave]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("delays, worst", [((20e-12, 22e-12, 24e-12, 30e-12), 30.0),
                                           ((30e-12, 24e-12, 22e-12, 20e-12), 30.0)])
def test_worst_delay_over_the_clocks_in_both_orders(tmp_path, capsys, delays, worst):
    path = tmp_path / "taps.txt"
    write(path, delays)
    assert buffer.main(["delay", str(path), "--vdd", "0.7", "--stop", "2e-9", "--start", "0.3e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["delay_ps"]) == pytest.approx(worst, abs=0.2)
    assert float(printed["delay_ck90_rise_ps"]) == pytest.approx(delays[1] * 1e12, abs=0.2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "taps.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 x 1e-9 0.3\n")
    assert buffer.main(["delay", str(path), "--vdd", "0.7", "--stop", "1e-9", "--start", "0"]) == 1


def test_short_run_fails(tmp_path):
    path = tmp_path / "taps.txt"
    write(path, (20e-12,) * 4)
    assert buffer.main(["delay", str(path), "--vdd", "0.7", "--stop", "3e-9", "--start", "0.3e-9"]) == 1


COPIES = """.subckt vq_cml2cmos_ck0 vdd vss en inp inn out
Ninvpn_1 bp ap vss vss nmos_lvt l=20n nfin=1 delvtrand=0.001000
Ninvpn_2 bp ap vss vss nmos_lvt l=20n nfin=1 delvtrand=-0.002000
Ninvpp_1 bp ap vdd vdd pmos_lvt l=20n nfin=1 delvtrand=0.003000
Nxpn bp bn vss vss nmos_lvt l=20n nfin=1 delvtrand=0.004000
.ends vq_cml2cmos_ck0
.subckt vq_cml2cmos_ck90 vdd vss en inp inn out
Ninvpn_1 bp ap vss vss nmos_lvt l=20n nfin=1 delvtrand=0.005000
.ends vq_cml2cmos_ck90
"""


def shift(tmp_path, copy, device):
    path = tmp_path / "script.tcl"
    (tmp_path / "copies.sp").write_text(COPIES)
    path.write_text("source benches/lib/spice.tcl\nsource benches/lib/mismatch.tcl\n"
                    f"lassign [mismatch::shift [spice::slurp {tmp_path / 'copies.sp'}] {copy} [list {device} {device}_*] 0.010] text hits\n"
                    "puts \"hits $hits\"\nputs $text\n")
    print(f"buffer: shifting {device} in {copy}")
    return subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=30)


def test_shift_sets_every_unit_of_one_device_in_one_copy(tmp_path):
    done = shift(tmp_path, "vq_cml2cmos_ck0", "Ninvpn")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "hits 2"
    assert "Ninvpn_1 bp ap vss vss nmos_lvt l=20n nfin=1 delvtrand=0.010000" in lines
    assert "Ninvpn_2 bp ap vss vss nmos_lvt l=20n nfin=1 delvtrand=0.010000" in lines
    # the PMOS of the same inverter and the other copy keep their offsets
    assert "Ninvpp_1 bp ap vdd vdd pmos_lvt l=20n nfin=1 delvtrand=0.003000" in lines
    assert "Ninvpn_1 bp ap vss vss nmos_lvt l=20n nfin=1 delvtrand=0.005000" in lines


def test_shift_of_a_single_instance(tmp_path):
    done = shift(tmp_path, "vq_cml2cmos_ck0", "Nxpn")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "hits 1"


@pytest.mark.parametrize("copy, device", [("vq_cml2cmos_ck0", "Nmissing"), ("vq_cml2cmos_ck180", "Ninvpn")])
def test_shift_of_an_absent_device_fails(tmp_path, copy, device):
    done = shift(tmp_path, copy, device)
    assert done.returncode != 0
    assert "no transistor of" in done.stderr


@pytest.mark.parametrize("capacitance, conductance", [(1.2e-15, 2e-6), (0.3e-15, -1e-6)])
def test_admittance_of_a_known_load(capacitance, conductance):
    print(f"buffer: {capacitance * 1e15} fF and {conductance * 1e6} uS at 3.75 GHz")
    frequency = 3.75e9
    omega = 2 * np.pi * frequency
    voltage = 0.5 + 0.1 * np.sin(omega * TIME + 0.3)
    current = capacitance * 0.1 * omega * np.cos(omega * TIME + 0.3) + conductance * (voltage - 0.5)
    found = buffer.admittance(TIME, voltage, current, frequency, 0.5e-9, 1.9e-9)
    assert found[0] == pytest.approx(capacitance, rel=1e-3)
    assert found[1] == pytest.approx(conductance, rel=1e-3, abs=1e-9)


def test_admittance_needs_a_whole_period():
    voltage = np.sin(2 * np.pi * 3.75e9 * TIME)
    with pytest.raises(MeasureError, match="no whole period"):
        buffer.admittance(TIME, voltage, voltage, 3.75e9, 1.9e-9, 2.0e-9)


def test_load_command_prints_and_rejects_a_short_file(tmp_path, capsys):
    omega = 2 * np.pi * 3.75e9
    voltage = 0.5 + 0.1 * np.sin(omega * TIME)
    current = 1e-15 * 0.1 * omega * np.cos(omega * TIME)
    path = tmp_path / "load.txt"
    np.savetxt(path, np.column_stack([TIME, voltage, TIME, current]))
    assert buffer.main(["load", str(path), "--frequency", "3.75e9", "--start", "0.5e-9", "--stop", "2e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["input_cap_ff"]) == pytest.approx(1.0, rel=1e-3)
    assert buffer.main(["load", str(path), "--frequency", "3.75e9", "--start", "0.5e-9", "--stop", "3e-9"]) == 1
