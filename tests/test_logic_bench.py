"""Reductions of the logic bench: power report, reset test and case results"""

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

POWER = """Warning 1212: asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz line 13178, timing group from output port.
Clock                   Period          Waveform
----------------------------------------------------
ref                       4.00        0.00      2.00
fb                        4.00        0.00      2.00
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.551358e-05 2.904523e-06 3.228206e-08 4.845038e-05  72.2%
Combinational        9.040051e-06 9.596641e-06 5.828417e-08 1.869498e-05  27.8%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                5.455362e-05 1.250116e-05 9.056613e-08 6.714535e-05 100.0%
"""

RESET = """reset: 4383 checks, 0 outputs unknown
reset: unknown outputs 0
"""

RESULTS = """case cold_start_8 passed 12 failed 0 missed 0
case loss_of_lock passed 20 failed 2 missed 1
failed loss_of_lock: loss of lock flag set STATUS 0x51
failed loss_of_lock: relock: locks at N = 12 still SEARCH after 6000 cycles
missed loss_of_lock: relock: ring at N times ref 3.0100 GHz
"""


def tcl(script, tmp_path):
    path = tmp_path / "script.tcl"
    path.write_text("source benches/lib/spice.tcl\nsource benches/lib/logic.tcl\n" + script)
    return subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=30)


def value(script, tmp_path):
    done = tcl(script, tmp_path)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


def braced(text):
    return "{" + text + "}"


def test_power_total_in_watts(tmp_path):
    total = float(value(f"puts [logic::power_total {braced(POWER)} 4.0 power.log]", tmp_path))
    assert total == pytest.approx(6.714535e-05)


@pytest.mark.parametrize("old, new", [
    ("Combinational        9.040051e-06", "Combinational        fast"),
    ("Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%\n", ""),
    ("Total                5.455362e-05", "Totals               5.455362e-05"),
    ("ref                       4.00", "ref                       0.004"),
    ("fb                        4.00        0.00      2.00\n", ""),
    ("timing group from output port.", "cell DFFHQNx1_ASAP7_75t_R not found."),
    ("Group", "Error: no power table\nGroup"),
    ("6.714535e-05 100.0%", "0.000000e+00 100.0%"),
])
def test_power_report_that_is_wrong_fails(tmp_path, old, new):
    assert old in POWER
    done = tcl(f"puts [logic::power_total {braced(POWER.replace(old, new, 1))} 4.0 power.log]", tmp_path)
    assert done.returncode != 0


def test_unknown_outputs_counted(tmp_path):
    assert value(f"puts [logic::unknown_outputs {braced(RESET)} reset.log]", tmp_path) == "0"
    three = RESET.replace("outputs 0", "outputs 3")
    assert value(f"puts [logic::unknown_outputs {braced(three)} reset.log]", tmp_path) == "3"


@pytest.mark.parametrize("text", ["", "reset: unknown outputs 0\n", RESET + "reset: unknown outputs 1\n"])
def test_reset_log_without_a_single_count_fails(tmp_path, text):
    assert tcl(f"puts [logic::unknown_outputs {braced(text)} reset.log]", tmp_path).returncode != 0


def test_case_results(tmp_path):
    script = f"""set data [logic::results {braced(RESULTS)}]
puts [dict get $data cold_start_8 passed]
puts [llength [dict get $data loss_of_lock failed]]
puts [lindex [dict get $data loss_of_lock failed] 1]
puts [dict get $data loss_of_lock missed]
"""
    assert value(script, tmp_path).splitlines() == [
        "12", "2", "loss_of_lock: relock: locks at N = 12 still SEARCH after 6000 cycles",
        "{loss_of_lock: relock: ring at N times ref 3.0100 GHz}"]


@pytest.mark.parametrize("text", [
    RESULTS.replace("failed 2", "failed 3"),
    RESULTS.replace("missed 1", "missed 0"),
    RESULTS.replace("failed 0 missed 0", "failed 0"),
    RESULTS + "cold_start_8 passed\n",
])
def test_garbled_case_results_fail(tmp_path, text):
    assert tcl(f"logic::results {braced(text)}", tmp_path).returncode != 0
