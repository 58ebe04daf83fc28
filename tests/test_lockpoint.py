"""Loop at one lock point with the measured detector-pump gain"""

import pytest

from model import lockpoint
from model.loop import Loop, LoopError


def test_gain_acts_as_pump_current():
    print("lockpoint: a gain of 1.3 against 1.3 times Icp")
    with_gain = lockpoint.lock_point(40e-6, 1.3, 2.1e9, 12, 8e3, 10e-12, 0.5e-12)
    loop = Loop(icp_a=52e-6, kvco_hz_per_v=2.1e9, ratio=12, r_ohm=8e3, c1_f=10e-12, c2_f=0.5e-12)
    assert with_gain == pytest.approx((loop.bandwidth_hz(), loop.phase_margin_deg()), rel=1e-9)


def test_budget_loop_gives_budget_figures():
    bandwidth, margin = lockpoint.lock_point(41e-6, 1.0, 2.0e9, 12, 8e3, 10e-12, 0.5e-12)
    assert bandwidth == pytest.approx(13.98e6, rel=2e-3)
    assert margin == pytest.approx(59.3, abs=0.1)


def test_quarter_resistor_loses_the_margin():
    _, margin = lockpoint.lock_point(41e-6, 1.07, 2.0e9, 12, 2e3, 10e-12, 0.5e-12)
    assert margin < 50


@pytest.mark.parametrize("gain", [0.0, -1.07, float("nan")])
def test_no_gain_fails(gain):
    with pytest.raises(LoopError):
        lockpoint.lock_point(41e-6, gain, 2.0e9, 12, 8e3, 10e-12, 0.5e-12)


def test_command_prints_both_figures(capsys):
    code = lockpoint.main(["--icp", "41e-6", "--gain-ratio", "1.0", "--kvco", "2e9", "--ratio", "12", "--r", "8000",
                           "--c1", "10e-12", "--c2", "0.5e-12"])
    output = capsys.readouterr().out
    assert code == 0
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(figures["bandwidth_mhz"]) == pytest.approx(13.98, abs=0.03)
    assert float(figures["pm_deg"]) == pytest.approx(59.3, abs=0.1)
    assert lockpoint.main(["--icp", "41e-6", "--gain-ratio", "-1", "--kvco", "2e9", "--ratio", "12", "--r", "8000",
                           "--c1", "10e-12", "--c2", "0.5e-12"]) == 1
