"""Flow bench: report readers and the script around a stand-in flow"""

import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = CASES / "flow_corners.rpt"
ROUTE = CASES / "flow_route.json"
FINISH = CASES / "flow_finish.rpt"


def tcl(script, tmp_path):
    path = tmp_path / "script.tcl"
    path.write_text("source flow/reports.tcl\n" + script)
    return subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=30)


def read(reader, path, tmp_path):
    """Run one reader on a file and return the finished process."""
    return tcl(f"puts [flowreport::{reader} [flowreport::slurp {path}] {path}]", tmp_path)


def test_corner_report_gives_each_slack(tmp_path):
    done = read("corner_slack", CORNERS, tmp_path)
    assert done.returncode == 0, done.stderr
    print(done.stdout)
    assert done.stdout.strip() == "setup {slow 812.345 fast 1450.000} hold {slow 45.120 fast 18.765}"


@pytest.mark.parametrize("values,expected", [
    ("slow 812.345 fast 1450.0", "slow 812.345"),
    ("fast 1450.0 slow 812.345", "slow 812.345"),
    ("slow 45.12 fast -3.5", "fast -3.5"),
    ("fast -3.5 slow 45.12", "fast -3.5"),
])
def test_worst_corner_in_either_order(tmp_path, values, expected):
    done = tcl(f"puts [flowreport::worst {{{values}}}]", tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == expected


def test_route_metrics_give_the_last_count(tmp_path):
    done = read("route_violations", ROUTE, tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "3"


def test_final_report_gives_power_at_each_corner(tmp_path):
    done = read("power", FINISH, tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["slow", "9.08e-05", "fast", "1.43e-04"]


@pytest.mark.parametrize("reader,case,change,message", [
    ("corner_slack", CORNERS, ("hold fast 18.765\n", ""), "no hold slack at fast"),
    ("corner_slack", CORNERS, ("setup fast 1450.000", "setup fast 1450.0 ps"), "unparsed line"),
    ("corner_slack", CORNERS, ("hold slow 45.120", "hold slow 4x5.12"), "reads '4x5.12'"),
    ("corner_slack", CORNERS, ("setup slow 812.345", "setup slow 1e+30"), "no constrained setup path"),
    ("route_violations", ROUTE, ('"detailedroute__route__drc_errors": 3,\n', ""), "no single"),
    ("route_violations", ROUTE, ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3x"'),
     "reads"),
    ("power", FINISH, ("finish report_power", "finish report_area"), "no report_power section"),
    ("power", FINISH, ("Corner: fast", "Corner: typical"), "no power total at fast"),
    ("power", FINISH, ("Total                  9.96e-05", "Total                  9.96e-0x"), "reads '9.96e-0x'"),
    ("power", FINISH, ("4.29e-05   1.14e-07   1.43e-04 100.0%", "4.29e-05   1.43e-04"), "unparsed power line"),
])
def test_missing_or_garbled_report_fails(tmp_path, reader, case, change, message):
    text = case.read_text()
    assert change[0] in text
    path = tmp_path / case.name
    path.write_text(text.replace(change[0], change[1], 1))
    done = read(reader, path, tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert message in done.stderr


def test_missing_report_file_fails(tmp_path):
    done = read("power", tmp_path / "6_finish.rpt", tmp_path)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


STAND_IN = """\
RESULT := $(WORK_HOME)/reports/asap7/vq_logic/base
LOGS := $(WORK_HOME)/logs/asap7/vq_logic/base
finish:
\t@echo "Running floorplan.tcl, stage 2_1_floorplan"
\t@echo "[INFO DRT-0199]   Number of violations = 3."
\t@test -z "$(FAIL_STEP)" || exit 2
\tmkdir -p $(RESULT) $(LOGS)
\tcp $(CASES)/flow_corners.rpt $(RESULT)/6_corners.rpt
\tcp $(CASES)/flow_finish.rpt $(RESULT)/6_finish.rpt
\tcp $(CASES)/flow_route.json $(LOGS)/5_2_route.json
\t@test -z "$(DROP)" || rm $(DROP:%=$(RESULT)/%)
"""


def stand_in_flow(tmp_path, **settings):
    """Run flow/flow.tcl with a Makefile in place of ORFS that copies the cases."""
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(STAND_IN)
    folder = tmp_path / "run"
    folder.mkdir()
    env = dict(os.environ, FLOW_HOME=str(home), SIGNOFF_DIR=str(folder), CASES=str(CASES), **settings)
    done = subprocess.run(["tclsh", "flow/flow.tcl"], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)
    print(done.stdout, done.stderr)
    return done


def test_script_prints_the_figures(tmp_path):
    done = stand_in_flow(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert figures == {
        "setup_slack_ns": "0.812345",
        "setup_slack_slow_ns": "0.812345",
        "setup_slack_fast_ns": "1.45",
        "hold_slack_ns": "0.018765",
        "hold_slack_slow_ns": "0.04512",
        "hold_slack_fast_ns": "0.018765",
        "route_violations": "3",
        "power_slow_mw": "0.0908",
        "power_fast_mw": "0.143",
    }
    assert "flow: step 2_1_floorplan" in done.stdout


def test_script_fails_with_the_flow(tmp_path):
    done = stand_in_flow(tmp_path, FAIL_STEP="1")
    assert done.returncode != 0
    assert "the flow failed" in done.stderr
    assert " = " not in done.stdout


def test_script_fails_without_a_report(tmp_path):
    done = stand_in_flow(tmp_path, DROP="6_corners.rpt")
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("shift,passes", [(0.0, True), (1.9, True), (-1.9, True), (2.5, False), (-2.5, False)])
def test_slack_check_against_the_flow_report(tmp_path, shift, passes):
    script = (f"set reference [flowreport::corner_slack [flowreport::slurp {CORNERS}] {CORNERS}]\n"
              f"set slack $reference\n"
              f"dict set slack hold fast [expr {{[dict get $slack hold fast] + {shift}}}]\n"
              f"flowreport::agree $slack $reference 2.0 {CORNERS}\n"
              f"puts agreed\n")
    done = tcl(script, tmp_path)
    print(done.stdout, done.stderr)
    assert (done.returncode == 0) == passes
    assert ("agreed" in done.stdout) == passes
    if not passes:
        assert "hold slack at fast" in done.stderr and "more than 2.0 ps apart" in done.stderr
