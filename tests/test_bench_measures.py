"""Bench reductions on hand-made simulator output"""

import math
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
VOLTS = [round(0.2 + 0.01 * index, 2) for index in range(31)]

# Swap spice::run_deck for a Tcl proc named fake as soon as a bench has sourced
# the library, so the bench runs end to end without ngspice.
STUB = r"""
rename source source_file
proc source {path} {
    uplevel 1 [list source_file $path]
    if {[file tail $path] eq "spice.tcl"} {
        proc ::spice::run_deck {deck params {name ""} {levels {}}} {
            if {$name eq ""} {
                set name [file rootname [file tail $deck]]
            }
            set channel [open [file join $::env(SIGNOFF_DIR) $name.params.spice] w]
            puts -nonewline $channel $params
            close $channel
            set output [fake $name $params]
            spice::check $name $output 0 $name.log
            return $output
        }
    }
}
"""

# Copy the files given for a run into the bench folder and return its log
GIVEN = r"""
proc fake {name body} {
    set folder [file join $::env(GIVEN) $name]
    foreach path [glob -nocomplain -directory $folder *] {
        file copy -force $path $::env(SIGNOFF_DIR)
    }
    set log [file join $::env(GIVEN) $name.log]
    if {[file exists $log]} {
        return [spice::slurp $log]
    }
    return ""
}
"""


def environment(tmp_path, **extra):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    values = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt_0p70v_25c",
              "SIGNOFF_TEMP": "25", "SIGNOFF_PROCESS": "tt", "SIGNOFF_CSPREAD": "1", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(CASES / "standby_cells.sp"), "GIVEN": str(tmp_path / "given")}
    values.update(extra)
    return {**os.environ, **values}


def tclsh(script, tmp_path, **extra):
    path = tmp_path / "script.tcl"
    path.write_text(script)
    return subprocess.run(["tclsh", str(path)], cwd=ROOT, env=environment(tmp_path, **extra),
                          capture_output=True, text=True, timeout=30)


def call(script, tmp_path, **extra):
    """Stdout of a script that must succeed."""
    done = tclsh(script, tmp_path, **extra)
    assert done.returncode == 0, done.stderr
    return done.stdout


def procs(path, *names):
    """Text of the named top-level procs of a bench."""
    text = (ROOT / path).read_text()
    found = []
    for name in names:
        match = re.search(rf"^proc {re.escape(name)} .*?^}}$", text, re.S | re.M)
        assert match, f"no proc {name} in {path}"
        found.append(match.group(0))
    return "source benches/lib/spice.tcl\n" + "\n".join(found) + "\n"


def given(tmp_path, logs=None, files=None):
    """Write the logs and files that each fake run hands back."""
    folder = tmp_path / "given"
    folder.mkdir(exist_ok=True)
    for name, text in (logs or {}).items():
        (folder / f"{name}.log").write_text(text)
    for name, contents in (files or {}).items():
        (folder / name).mkdir(exist_ok=True)
        for file, text in contents.items():
            (folder / name / file).write_text(text)


def bench(name, tmp_path, fake=GIVEN, **extra):
    return tclsh(STUB + fake + f"\nsource_file benches/{name}.tcl\n", tmp_path, **extra)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def fails(done, message):
    assert done.returncode != 0
    assert message in done.stderr, done.stderr


def log(values):
    return "".join(f"{name} = {value:.9e}\n" for name, value in values.items())


# ---- fold ----

def fold_curve(low=(0, 0, 0), high=(0, 0, 0), tails=None, rows=61):
    """Sweep of the three folds: 10 uA at vref 0.35 V rising 20 uA/V each side,
    less low[k] or high[k] uA on that side of vref for case k."""
    names = ["v-sweep", "v(vref1)", "fold_power"]
    for index in (1, 2, 3):
        names += [f"i(vout{index})", "vds_n", "vdsat_n", "share_n", "vds_p", "vdsat_p", "share_p"]
    lines = [" ".join(names)]
    for step in range(rows):
        vctrl = round(0.05 + 0.01 * step, 2)
        row = [vctrl, 0.35, 21.7e-6]
        for case in range(3):
            current = 10 + 20 * abs(vctrl - 0.35) - (low[case] if vctrl < 0.35 else high[case])
            tail = [0.15, 0.10, 0.5, 0.15, 0.10, 0.5]
            for (where, index, offset), values in (tails or {}).items():
                if where == vctrl and index == case + 1:
                    tail[offset:offset + 3] = values
            row += [current * 1e-6] + tail
        lines.append(" ".join(f"{value:.9e}" for value in row))
    return "\n".join(lines) + "\n"


def fold(tmp_path, curve):
    given(tmp_path, files={"fold_sweep": {"fold_curve.txt": curve}})
    return bench("fold", tmp_path)


def test_fold_current_interpolates_one_case(tmp_path):
    script = procs("benches/fold.tcl", "current")
    script += "set table {}\n"
    for line in fold_curve(low=(0, 2, 0)).splitlines()[1:]:
        script += f"lappend table {{{line}}}\n"
    script += "puts [current $table 1 0.205]\nputs [current $table 2 0.05]\nputs [current $table 1 0.35]\n"
    assert [float(value) for value in call(script, tmp_path).split()] == pytest.approx([12.9, 14.0, 10.0])


@pytest.mark.parametrize("vctrl", [0.04, 0.66])
def test_fold_current_outside_the_sweep_fails(tmp_path, vctrl):
    script = procs("benches/fold.tcl", "current")
    script += "set table {{0.05 0.35 0 1e-6} {0.06 0.35 0 2e-6}}\n"
    script += f"current $table 1 {vctrl}\n"
    fails(tclsh(script, tmp_path), "outside the sweep")


@pytest.mark.parametrize("low, high, shoulder, top", [
    ((0, 1.5, 0), (0, 0, 0.75), 3.5 / 15, 1.3),
    ((0, 0, 0.75), (0.75, 1.5, 0), 2.75 / 15, 12.25 / 9.25),
    ((0, 0, 1.5), (0.5, 0.75, 0), 3.5 / 15, 12.5 / 9.5),
])
def test_fold_top_and_worst_low_shoulder(tmp_path, low, high, shoulder, top):
    found = figures(fold(tmp_path, fold_curve(low, high)))
    assert found["fold_top_ratio"] == pytest.approx(top, rel=1e-5)
    assert found["shoulder_err_pct"] == pytest.approx(100 * shoulder, rel=1e-5)


@pytest.mark.parametrize("early, late", [(0.13, 0.14), (0.14, 0.13)])
def test_fold_tail_margin_counts_only_steering_tails_in_the_window(tmp_path, early, late):
    tails = {(0.21, 1, 0): [early, 0.10, 0.2], (0.49, 3, 3): [late, 0.10, 0.2],
             (0.40, 2, 0): [0.105, 0.10, 0.01], (0.10, 1, 0): [0.101, 0.10, 0.5]}
    found = figures(fold(tmp_path, fold_curve(tails=tails)))
    assert found["tail_margin_min_mv"] == pytest.approx(30)


def test_fold_tail_below_saturation_gives_a_negative_margin(tmp_path):
    found = figures(fold(tmp_path, fold_curve(tails={(0.45, 1, 3): [0.08, 0.10, 0.3]})))
    assert found["tail_margin_min_mv"] == pytest.approx(-20)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "curve has 60 rows"),
    (lambda text: text.replace("2.170000000e-05", "bad", 1), "is not a number"),
    (lambda text: text.replace("1.600000000e-05", "nan", 1), "non-numeric"),
    (lambda text: re.sub(r" \S+\n", "\n", text, count=3), "fields"),
])
def test_fold_garbled_curve_fails(tmp_path, change, message):
    fails(fold(tmp_path, change(fold_curve())), message)


def test_fold_missing_curve_fails(tmp_path):
    given(tmp_path)
    assert bench("fold", tmp_path).returncode != 0


# ---- pfd ----

ERRORS = [0, 1, -1, 2, -2, 5, -5, 10, -10, 50, -50]


def pfd_run(error, gain=0.04, offset=-0.05, dead=0, swapped=False):
    """Edges (s) and charge (C) of one phase error in ps: up rises with ref at
    5 ns, dn with fb, both fall 30 ps after the later one."""
    up, down = 5000.0, 5000.0 + error
    if swapped:
        up, down = down, up
    fall = max(up, down) + 30
    charge = offset + (gain * error if abs(error) > dead else 0)
    edges = {"up_rise": up, "dn_rise": down, "up_fall": fall, "dn_fall": fall,
             "upb_fall": up + 2, "dnb_fall": down + 3}
    return {"charge": charge * 1e-15, **{name: time * 1e-12 for name, time in edges.items()}}


def pfd_log(runs):
    values = {}
    for index, run in enumerate(runs):
        values.update({f"{name}_{index}": value for name, value in run.items()})
    return log(values)


def pfd_runs(runs):
    """Tcl list of run dicts."""
    items = []
    for error, run in zip(ERRORS, runs):
        items.append("{error %s %s}" % (error, " ".join(f"{name} {value!r}" for name, value in run.items())))
    return "set runs [list " + " ".join(items) + "]\n"


PFD = ("run_at", "overlap_ps", "gain", "ordering_errors", "dead_zone_ps")


def test_pfd_overlap_either_edge_first(tmp_path):
    script = procs("benches/pfd.tcl", *PFD)
    script += "puts [overlap_ps {up_rise 1e-9 dn_rise 1.01e-9 up_fall 1.04e-9 dn_fall 1.05e-9}]\n"
    script += "puts [overlap_ps {up_rise 1.01e-9 dn_rise 1e-9 up_fall 1.05e-9 dn_fall 1.04e-9}]\n"
    assert [float(value) for value in call(script, tmp_path).split()] == pytest.approx([30, 30])


def test_pfd_gain_removes_the_offset_and_keeps_the_sign(tmp_path):
    script = procs("benches/pfd.tcl", *PFD)
    script += pfd_runs([pfd_run(error, gain=0.04, offset=0.3) for error in ERRORS])
    script += "puts [gain $runs 2]\nputs [gain $runs 50]\n"
    script += pfd_runs([pfd_run(error, gain=-0.04) for error in ERRORS])
    script += "puts [gain $runs 50]\n"
    assert [float(value) for value in call(script, tmp_path).split()] == pytest.approx([0.04, 0.04, -0.04])


@pytest.mark.parametrize("dead, expected", [(0, 0), (2, 2), (5, 5)])
def test_pfd_dead_zone(tmp_path, dead, expected):
    script = procs("benches/pfd.tcl", *PFD)
    script += pfd_runs([pfd_run(error, dead=dead) for error in ERRORS])
    script += "puts [dead_zone_ps $runs 50]\n"
    assert float(call(script, tmp_path)) == expected


@pytest.mark.parametrize("weak", [10, -10])
def test_pfd_dead_zone_takes_a_weak_side_either_way(tmp_path, weak):
    runs = [pfd_run(error) for error in ERRORS]
    runs[ERRORS.index(weak)]["charge"] = pfd_run(weak, gain=0.015)["charge"]
    script = procs("benches/pfd.tcl", *PFD) + pfd_runs(runs) + "puts [dead_zone_ps $runs 50]\n"
    assert float(call(script, tmp_path)) == 10


@pytest.mark.parametrize("error, field", [(10, "edges"), (-50, "edges"), (5, "charge"), (-10, "charge")])
def test_pfd_ordering_counts_a_swapped_edge_or_sign(tmp_path, error, field):
    runs = [pfd_run(each) for each in ERRORS]
    index = ERRORS.index(error)
    if field == "edges":
        runs[index] = pfd_run(error, swapped=True)
    else:
        runs[index]["charge"] = -runs[index]["charge"] - 0.1e-15
    script = procs("benches/pfd.tcl", *PFD) + pfd_runs(runs) + "puts [ordering_errors $runs]\n"
    assert call(script, tmp_path).split()[-1] == "1"


def test_pfd_ordering_ignores_errors_below_5_ps(tmp_path):
    runs = [pfd_run(error, swapped=abs(error) < 5) for error in ERRORS]
    script = procs("benches/pfd.tcl", *PFD) + pfd_runs(runs) + "puts [ordering_errors $runs]\n"
    assert call(script, tmp_path).strip() == "0"


def test_pfd_bench_figures(tmp_path):
    given(tmp_path, {"pfd": pfd_log([pfd_run(error, dead=1) for error in ERRORS])})
    found = figures(bench("pfd", tmp_path))
    assert found["reset_pulse_ps"] == pytest.approx(30)
    assert found["up_skew_ps"] == pytest.approx(2)
    assert found["dn_skew_ps"] == pytest.approx(3)
    assert found["zero_charge_fc"] == pytest.approx(-0.05)
    assert found["gain_ratio_2ps"] == pytest.approx(1.0)
    assert found["dead_zone_ps"] == 1
    assert found["order_errors"] == 0


def test_pfd_bench_fails_on_a_swapped_edge(tmp_path):
    runs = [pfd_run(error, swapped=error == -10) for error in ERRORS]
    given(tmp_path, {"pfd": pfd_log(runs)})
    done = bench("pfd", tmp_path)
    assert done.returncode == 1
    assert "order_errors = 1" in done.stdout
    assert "wrong order at -10 ps" in done.stdout


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^dn_fall_3 = .*\n", "", text, flags=re.M), "no value of dn_fall_3"),
    (lambda text: re.sub(r"^(charge_7 = ).*$", r"\1failed", text, flags=re.M), "not a number"),
    (lambda text: text + "Error: measure charge_2 out of interval\n", "pfd failed"),
])
def test_pfd_bench_garbled_log_fails(tmp_path, change, message):
    given(tmp_path, {"pfd": change(pfd_log([pfd_run(error) for error in ERRORS]))})
    fails(bench("pfd", tmp_path), message)


# ---- pump ----

def table(values, volts=VOLTS):
    return "".join(f" {point:.9e}  {value:.9e}\n" for point, value in zip(volts, values))


def pump(tmp_path, up=None, down=None, dummy=None, hold=None, charges=None, step=2e-3, lock=None, trimmed=None,
         hot=None, volts=VOLTS, **extra):
    up = up or [20e-6 + 10e-6 * (volts - 0.2) for volts in VOLTS]
    down = down or [20e-6] * 31
    dummy = dummy or [0.0] * 31
    hold = hold or [1e-10] * 31
    hot = hot or [1e-9] * 31
    files = {"pump_up.txt": up, "pump_down.txt": down, "pump_dummy.txt": dummy, "pump_hold.txt": hold,
             "pump_hold_125c.txt": hot}
    for code in (0, 7):
        scale = (5 + code) / 8
        for name, values in (("up", up), ("down", down)):
            if isinstance(values, str):
                values = [20e-6] * 31
            files[f"pump_{name}_k{code}.txt"] = [scale * value for value in values]
    files.update(trimmed or {})
    values = {}
    for index, charge in enumerate(charges or [0.1e-15] * 5):
        values.update({f"charge_{index}": charge, f"up_rise_{index}": 5e-9, f"dn_rise_{index}": 5.001e-9,
                       f"up_fall_{index}": 5.041e-9, f"dn_fall_{index}": 5.041e-9})
    logs = {"pump_lock": (lock or (lambda text: text))(log(values)),
            "pump_step": log({"vctrl_before": 0.35, "vctrl_after": 0.35 + step})}
    given(tmp_path, logs, {"pump_sweep": {name: text if isinstance(text, str) else table(text, volts)
                                          for name, text in files.items()}})
    return bench("pump", tmp_path, **extra)


def test_pump_table_at_interpolates(tmp_path):
    script = procs("benches/pump.tcl", "table_at")
    script += "set rows {{0.2 1.0} {0.3 3.0} {0.4 2.0}}\n"
    script += "puts [table_at $rows 0.25]\nputs [table_at $rows 0.2]\nputs [table_at $rows 0.38]\n"
    assert [float(value) for value in call(script, tmp_path).split()] == pytest.approx([2.0, 1.0, 2.2])
    fails(tclsh(script + "table_at $rows 0.41\n", tmp_path), "outside the sweep")


@pytest.mark.parametrize("text, message", [
    (table([1.0] * 30), "holds 30 points"),
    (table([1.0] * 31).replace("1.000000000e+00", "x", 1), "garbled row"),
    (table([1.0] * 31) + "0.51 1.0 2.0\n", "garbled row"),
])
def test_pump_read_table_refuses_a_bad_file(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    script = procs("benches/pump.tcl", "read_table") + f"read_table {path}\n"
    fails(tclsh(script, tmp_path), message)


@pytest.mark.parametrize("swap", [False, True])
def test_pump_bench_currents_and_worst_mismatch(tmp_path, swap):
    up = [20e-6 + 10e-6 * (volts - 0.2) for volts in VOLTS]
    down = [20e-6] * 31
    if swap:
        up, down = down, up
    dummy = [0.0] * 31
    dummy[5], dummy[20] = (2e-3, -3e-3) if swap else (-3e-3, 2e-3)
    hold = [1e-10] * 31
    hold[10], hold[25] = (1e-9, -2e-9) if swap else (-2e-9, 1e-9)
    hot = [1e-9] * 31
    hot[3], hot[28] = (5e-9, -7e-9) if swap else (-7e-9, 5e-9)
    found = figures(pump(tmp_path, up, down, dummy, hold, hot=hot))
    assert found["icp_low_ua"] == pytest.approx(20)
    assert found["icp_mid_ua"] == pytest.approx(20.75)
    assert found["icp_high_ua"] == pytest.approx(21.5)
    assert found["icp_mismatch_max_pct"] == pytest.approx(200 * 3 / 43, rel=1e-5)
    assert found["dummy_error_max_mv"] == pytest.approx(3)
    assert found["hold_leak_na"] == pytest.approx(2)
    assert found["hold_leak_125c_na"] == pytest.approx(7)


@pytest.mark.parametrize("index, expected", [(0, 25.0), (4, 100 * 0.2 / (21.5 * 0.04))])
def test_pump_bench_net_charge_worst_either_end(tmp_path, index, expected):
    charges = [0.1e-15] * 5
    charges[index] = -0.2e-15
    found = figures(pump(tmp_path, charges=charges))
    assert found["net_charge_max_pct"] == pytest.approx(expected, rel=1e-5)


def test_pump_bench_exact_trim_reads_zero(tmp_path):
    found = figures(pump(tmp_path))
    assert found["trim_err_max_pct"] == pytest.approx(0, abs=1e-6)
    assert found["trim_shape_change_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("code, other", [(0, 7), (7, 0)])
def test_pump_bench_trim_error_either_code(tmp_path, code, other):
    up = [20e-6] * 31
    down = [20e-6] * 31
    scale = (5 + code) / 8
    moved = [scale * 20e-6] * 31
    moved[10] *= 1.04
    found = figures(pump(tmp_path, up, down, trimmed={f"pump_up_k{code}.txt": moved,
                                                      f"pump_down_k{code}.txt": [scale * 20e-6] * 31}))
    assert found["trim_err_max_pct"] == pytest.approx(2.0, rel=1e-4)
    assert found["trim_shape_change_pct"] == pytest.approx(2.0, rel=1e-4)


def test_pump_bench_trim_ignores_points_outside_the_window(tmp_path):
    up = [20e-6] * 31
    moved = [1.5 * 20e-6] * 31
    moved[30] *= 1.5
    found = figures(pump(tmp_path, up, up, trimmed={"pump_up_k7.txt": moved}, SIGNOFF_VDD="0.665"))
    assert found["trim_err_max_pct"] < 1e-6


def test_pump_bench_trim_shape_change(tmp_path):
    up = [20e-6] * 31
    moved = [0.625 * 20e-6] * 31
    moved[15] *= 0.9
    found = figures(pump(tmp_path, up, up, trimmed={"pump_up_k0.txt": moved, "pump_down_k0.txt": moved}))
    # a current 10 % low at vref alone moves the shape against vref by 1/0.9 everywhere else
    assert found["trim_shape_change_pct"] == pytest.approx(100 / 9, rel=1e-4)
    assert found["trim_err_max_pct"] == pytest.approx(10, rel=1e-4)


def test_pump_bench_step_against_icp_over_c(tmp_path):
    found = figures(pump(tmp_path))
    expected = 21.5e-6 * 1e-9 / 10.5e-12
    assert found["step_mv"] == pytest.approx(2.0)
    assert found["step_expected_mv"] == pytest.approx(expected * 1e3, rel=1e-5)
    assert found["step_ratio"] == pytest.approx(2e-3 / expected, rel=1e-5)


def test_pump_bench_fails_on_a_falling_step(tmp_path):
    done = pump(tmp_path, step=-2e-3)
    assert done.returncode == 1
    assert "stepped the wrong way" in done.stderr


@pytest.mark.parametrize("arguments, message", [
    ({"up": [20e-6] * 12 + [0.0] + [20e-6] * 18}, "no current at vctrl = 3.2"),
    ({"down": table([20e-6] * 30)}, "holds 30 points"),
    ({"trimmed": {"pump_down_k7.txt": table([20e-6] * 29)}}, "holds 29 points"),
    ({"lock": lambda text: text.replace("up_fall_2 = 5.041", "up_fall_2 = 5.0005")}, "no reset pulse"),
    ({"lock": lambda text: re.sub(r"^charge_3 = .*\n", "", text, flags=re.M)}, "no value of charge_3"),
])
def test_pump_bench_garbled_input_fails(tmp_path, arguments, message):
    fails(pump(tmp_path, **arguments), message)


# ---- quadnom ----

# The ring runs at 0.28 GHz per band code at vctrl 0.35 V with 80 % more per
# volt. Each clock rises at its given angle of ck0 and has its given duty.
QUADNOM = r"""
namespace eval given {
    variable angles {ck0 0 ck90 90 ck180 180 ck270 270}
    variable duties {ck0 50 ck90 50 ck180 50 ck270 50}
    variable caps {o1p 68 o1n 68 o2p 68 o2n 68 o3p 68 o3n 68 o4p 68 o4n 68}
    variable parked ""
    variable drop_parked 0
}
proc fake {name body} {
    set log ""
    if {[string match quadnom_b*_levels $name]} {
        append given::parked "$name\n"
        if {$given::drop_parked} {
            return ""
        }
        foreach node [dict keys $given::caps] {
            append log "$node = 0.35\nxring.vr = 0.3\n"
        }
        return $log
    }
    if {$name ne "quadnom_cap" && ![string match "*.nodeset v(o1p)=0.35*" $body]} {
        error "$name runs without the parked levels"
    }
    if {$name eq "quadnom_cap"} {
        dict for {node cap} $given::caps {
            append log "cap_$node = [expr {$cap * 1e-15}]\n"
        }
        return $log
    }
    set band 0
    foreach {- bit level} [regexp -all -inline {Vb(\d) b\d 0 (\S+)} $body] {
        if {$level ne "0"} {
            incr band [expr {1 << $bit}]
        }
    }
    regexp {Vctrl vctrl 0 (\S+)} $body -> vctrl
    set period [expr {1.0 / (0.28e9 * $band * (1 + 0.8 * ($vctrl - 0.35)))}]
    foreach clock {ck0 ck90 ck180 ck270} {
        set rise [expr {(0.1 + [dict get $given::angles $clock] / 360.0) * $period}]
        set fall [expr {$rise + [dict get $given::duties $clock] / 100.0 * $period}]
        foreach edge {rise fall} start [list $rise $fall] {
            set first [expr {ceil((2e-9 - $start) / $period)}]
            for {set k 1} {$k <= 5} {incr k} {
                append log "${edge}_${clock}_$k = [expr {$start + ($first + $k - 1) * $period}]\n"
            }
        }
    }
    append log "buffer_current = -1.3e-3\n"
    return $log
}
"""


def quadnom(tmp_path, angles=None, duties=None, caps=None):
    settings = ""
    for name, values in (("angles", angles), ("duties", duties), ("caps", caps)):
        for key, value in (values or {}).items():
            settings += f"dict set given::{name} {key} {value}\n"
    return bench("quadnom", tmp_path, QUADNOM + settings)


def test_quadnom_search_and_figures(tmp_path):
    found = figures(quadnom(tmp_path, caps={"o3n": 69}))
    assert found["band"] == 13
    assert found["vctrl_v"] == pytest.approx(0.35 + (3.75 / 3.64 - 1) / 0.8, abs=1e-5)
    assert found["freq_ghz"] == pytest.approx(3.75, rel=1e-4)
    assert found["phase_err_deg"] == pytest.approx(0, abs=1e-6)
    assert found["duty_err_pct"] == pytest.approx(0, abs=1e-6)
    assert found["node_cap_ff"] == pytest.approx(68.125)
    assert found["node_cap_spread_pct"] == pytest.approx(100 / 68.125, rel=1e-5)
    assert found["buffer_power_mw"] == pytest.approx(0.91)


@pytest.mark.parametrize("angles, expected", [({"ck90": 91}, 1.0), ({"ck270": 268.5}, 1.5),
                                              ({"ck180": 178}, 2.0)])
def test_quadnom_worst_spacing(tmp_path, angles, expected):
    assert figures(quadnom(tmp_path, angles))["phase_err_deg"] == pytest.approx(expected, abs=1e-6)


def test_quadnom_swapped_phases_fail(tmp_path):
    fails(quadnom(tmp_path, {"ck90": 270, "ck270": 90}), "phases rise in the order ck0 ck270 ck180 ck90")


@pytest.mark.parametrize("duties", [{"ck90": 48.8, "ck180": 51.5}, {"ck90": 51.5, "ck180": 48.8},
                                    {"ck270": 48.5}])
def test_quadnom_worst_duty(tmp_path, duties):
    assert figures(quadnom(tmp_path, duties=duties))["duty_err_pct"] == pytest.approx(1.5, abs=1e-6)


def test_quadnom_capacitance_probes_are_coupled(tmp_path):
    figures(quadnom(tmp_path))
    params = (tmp_path / "run" / "quadnom_cap.params.spice").read_text()
    nodes = ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n"]
    for node in nodes:
        assert f"Cprobe_{node} {node} probe_{node} 1u\nVprobe_{node} probe_{node} 0 dc 0 ac 0\n" in params
    assert not re.search(r"^V\w+ o\d[pn] ", params, re.M)
    assert not (tmp_path / "run" / "quadnom_op.params.spice").exists()


def test_quadnom_missing_capacitance_fails(tmp_path):
    fails(quadnom(tmp_path, caps={"o2p": 0}), "o2p shows no capacitance")


def test_quadnom_solves_each_band_parked_once(tmp_path):
    done = bench("quadnom", tmp_path, QUADNOM + "rename exit real_exit\n"
                 + 'proc exit {args} {puts "parked: [string trim $given::parked]"; real_exit {*}$args}\n')
    figures(done)
    runs = re.findall(r"^quadnom: run \d+, band (\d+),", done.stdout, re.M)
    parked = re.findall(r"quadnom_b(\d+)_levels", done.stdout)
    assert len(runs) > len(set(runs))
    assert sorted(parked) == sorted(set(runs))


def test_quadnom_missing_parked_levels_fail(tmp_path):
    fails(bench("quadnom", tmp_path, QUADNOM + "set given::drop_parked 1\n"), "no parked levels")


def test_quadnom_missing_edge_fails(tmp_path):
    fake = QUADNOM.replace('append log "buffer_current', 'regsub {fall_ck180_3 = \\S+\\n} $log {} log\n    append log "buffer_current')
    fails(bench("quadnom", tmp_path, fake), "no value of fall_ck180_3")


# ---- standby ----

OUTPUTS = ["ck0", "ck90", "ck180", "ck270", "ckd", "dummy2", "dummy4p", "dummy4n"]
MISMATCH = "source benches/lib/spice.tcl\nsource benches/lib/mismatch.tcl\n"


def standby(tmp_path, moved=None, supply=None, ratio=1.25, drop=None, stopped=None, **extra):
    """Every output parked, low ones within 2 mV and high ones within 5 mV of
    their rail, except the (high, low) levels moved by seed and output. A seed
    in stopped ends its first run with the given line and gives its levels in a
    second run."""
    logs = {"standby_check": log({"current_ratio": ratio}),
            "standby_nominal_25c": log({node: 0.35 for node in ("o1p", "o1n", "o4p", "o4n", "ck0")})}
    for seed in range(1, 21):
        logs[f"standby_{seed}_25c"] = log({node: 0.35 for node in ("o1p", "o1n", "o4p", "o4n", "ck0")})
        values = {}
        for stage in range(1, 5):
            values.update({f"park_o{stage}p": 0.3, f"park_o{stage}n": 0.5})
        for number, output in enumerate(OUTPUTS):
            high, low = (0.002, -0.001) if number % 2 else (0.701, 0.695)
            high, low = (moved or {}).get((seed, output), (high, low))
            values.update({f"high_{output}": high, f"low_{output}": low})
        values["buffer_current"] = -(supply or {}).get(seed, 2e-6)
        text = log(values)
        if drop and drop[0] == seed:
            text = re.sub(rf"^{drop[1]} = .*\n", "", text, flags=re.M)
        logs[f"standby_{seed}"] = text
        if seed in (stopped or {}):
            logs[f"standby_{seed}"] = stopped[seed]
            logs[f"standby_{seed}_fine"] = text
    given(tmp_path, logs)
    return bench("standby", tmp_path, **extra)


@pytest.mark.parametrize("first, second", [(4, 15), (15, 4)])
def test_standby_worst_output_and_current(tmp_path, first, second):
    moved = {(first, "ck90"): (0.09, -0.001), (second, "dummy4n"): (0.701, 0.64)}
    done = standby(tmp_path, moved, supply={first: 5e-6, second: 3e-6})
    found = figures(done)
    assert found["unparked_outputs"] == 1
    assert found["parked_worst_mv"] == pytest.approx(90)
    assert found["parked_margin_mv"] == pytest.approx(-20)
    assert found["standby_current_ua"] == pytest.approx(5)
    assert f"seed {first}, 15 offsets" in done.stdout
    assert "not parked: ck90" in done.stdout


def test_standby_parked_outputs(tmp_path):
    found = figures(standby(tmp_path))
    assert found["unparked_outputs"] == 0
    assert found["parked_worst_mv"] == pytest.approx(5)
    assert found["parked_margin_mv"] == pytest.approx(65)


def test_standby_offsets_every_transistor_of_every_copy(tmp_path):
    figures(standby(tmp_path))
    copies = (tmp_path / "run" / "standby_cells_1.sp").read_text()
    devices = [line for line in copies.splitlines() if line.startswith("N")]
    assert len(devices) == 15
    assert all(re.search(r" delvtrand=-?0\.\d{6}$", line) for line in devices)
    assert len({line.split("=")[-1] for line in devices}) == 15
    assert "Xs1 vdd vss o4n o4p o1p o1n vq_stage_ring_Xs1" in copies
    assert ".subckt vq_stage_ring_Xs2 " in copies
    assert "l=40n nfin=2 delvtrand" in copies


@pytest.mark.parametrize("form, lines", [(None, 4), ("instances", 4), ("mean", 1)])
def test_standby_units_set_the_form_of_a_unit_group(tmp_path, form, lines):
    print(f"standby: the ring's diode as m=4 with STANDBY_UNITS={form}")
    cells = tmp_path / "cells.sp"
    cells.write_text((CASES / "standby_cells.sp").read_text().replace("nfin=8\n", "nfin=2 m=4\n"))
    done = standby(tmp_path, SIGNOFF_NETLIST=str(cells), **({"STANDBY_UNITS": form} if form else {}))
    assert figures(done)["unparked_outputs"] == 0
    copies = (tmp_path / "run" / "standby_cells_1.sp").read_text()
    assert len(re.findall(r"^Ndiode(_\d)? ", copies, re.M)) == lines
    assert "seed 1, 18 offsets" in done.stdout


def test_standby_unknown_units_fail(tmp_path):
    fails(standby(tmp_path, STANDBY_UNITS="nokit"), "STANDBY_UNITS holds 'nokit'")


def test_mismatch_read_cells_joins_lines_and_drops_comments(tmp_path):
    script = MISMATCH + f"puts [mismatch::read_cells {CASES / 'standby_cells.sp'}]\n"
    cells = call(script, tmp_path)
    assert "{N2 ir en vss vss nmos_lvt l=40n nfin=2}" in cells
    assert "mirror" not in cells
    assert "R1 vref vss 1k" in cells


UNIT_CELLS = (".subckt vq_x vdd vss a b\nNa a b vss vss nmos_lvt l=40n nfin=8 m=3 $ three units\n"
              "Nb b b vss vss nmos_lvt l=40n nfin=2\nR1 a b 1k\n.ends vq_x\n")


def units(tmp_path, form):
    cells = tmp_path / "cells.sp"
    cells.write_text(UNIT_CELLS)
    script = MISMATCH + f"mismatch::read_cells {cells}\nmismatch::form {form}\nexpr {{srand(3)}}\n"
    script += "mismatch::spread vq_x s1 0.01\nputs [mismatch::text]\nputs \"counts [mismatch::counts]\"\n"
    return call(script, tmp_path)


def test_mismatch_writes_each_unit_of_a_multiplier_with_its_own_offset(tmp_path):
    text = units(tmp_path, "instances")
    lines = [line for line in text.splitlines() if line.startswith("Na")]
    assert [line.split()[0] for line in lines] == ["Na_1", "Na_2", "Na_3"]
    assert all("m=" not in line and " nfin=8 delvtrand=" in line for line in lines)
    assert len({line.split("=")[-1] for line in lines}) == 3
    assert "counts vq_x 4" in text


def test_mismatch_gives_a_multiplier_the_mean_of_its_unit_offsets(tmp_path):
    print("mismatch: an m=3 line at the mean of the three offsets its units draw when written out")
    written = units(tmp_path, "instances")
    text = units(tmp_path, "mean")
    offsets = {line.split()[0]: float(line.split("delvtrand=")[1]) for line in written.splitlines()
               if line.startswith("N")}
    lines = [line for line in text.splitlines() if line.startswith("N")]
    assert [line.split()[0] for line in lines] == ["Na", "Nb"]
    assert " nfin=8 m=3 delvtrand=" in lines[0]
    mean = sum(offsets[f"Na_{unit}"] for unit in (1, 2, 3)) / 3
    assert float(lines[0].split("delvtrand=")[1]) == pytest.approx(mean, abs=1e-6)
    assert float(lines[1].split("delvtrand=")[1]) == offsets["Nb"]
    assert "counts vq_x 4" in text


def test_mismatch_refuses_an_unknown_form(tmp_path):
    done = tclsh(MISMATCH + "mismatch::form nokit\n", tmp_path)
    assert done.returncode != 0
    assert "mean or instances, not 'nokit'" in done.stderr


def test_mismatch_refuses_a_multiplier_that_is_no_count(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt vq_x vdd vss a b\nNa a b vss vss nmos_lvt l=40n nfin=8 m=2.5\n.ends vq_x\n")
    script = MISMATCH + f"mismatch::read_cells {cells}\nmismatch::spread vq_x s1 0.01\n"
    done = tclsh(script, tmp_path)
    assert done.returncode != 0
    assert "not a unit count" in done.stderr


# ---- quadsens ----

# The ring runs at 0.2 GHz per band code at vctrl 0.35 V with 67 % more per
# volt. Each shifted unit of the ring copy (N for a line with m=N) moves ck90 by 0.5 deg and each of
# the ck0 buffer copy moves ck0's duty cycle by 0.1 %. Waves are square, in
# steps of a 2000th of a period.
QUADSENS = r"""
proc fake {name body} {
    if {[string match *_check $name]} {
        return "current_ratio = 1.18\n"
    }
    if {[string match *_levels $name]} {
        return "o1p = 0.35\nxring.vr = 0.3\n"
    }
    set band 0
    foreach {- bit level} [regexp -all -inline {Vb(\d) b\d 0 (\S+)} $body] {
        if {$level ne "0"} {
            incr band [expr {1 << $bit}]
        }
    }
    regexp {Vc vctrl 0 (\S+)} $body -> vctrl
    regexp {set quad_stop = (\S+)} $body -> stop
    regexp {set quad_wave = (\S+)} $body -> wave
    set ring 0
    set buffer 0
    set copy ""
    foreach line [split $body "\n"] {
        regexp {^\.subckt (\S+)} $line -> copy
        if {[string match "*delvtrand=0.010000*" $line]} {
            set units 1
            regexp {\sm=(\d+)} $line -> units
            if {$copy eq "vq_ring_quad"} {incr ring $units}
            if {$copy eq "vq_cml2cmos_ck0"} {incr buffer $units}
        }
    }
    set frequency [expr {0.2e9 * $band * (1 + 0.67 * ($vctrl - 0.35))}]
    set angles [list 0 [expr {90 + 0.5 * $ring}] 180 270]
    set duties [list [expr {50 + 0.1 * $buffer}] 50 50 50]
    set step [expr {1.0 / $frequency / 2000}]
    set channel [open $wave w]
    for {set time 0.0} {$time <= $stop + $step} {set time [expr {$time + $step}]} {
        set row {}
        foreach angle $angles duty $duties {
            set phase [expr {fmod($time * $frequency - $angle / 360.0 + 10.0, 1.0)}]
            lappend row $time [expr {$phase < $duty / 100.0 ? 0.7 : 0.0}]
        }
        puts $channel [join $row " "]
    }
    close $channel
    return ""
}
"""


def quadsens(tmp_path, groups="ring_main_pair ring_references ck0_inverter_p"):
    return bench("quadsens", tmp_path, QUADSENS, SIGNOFF_NETLIST=str(CASES / "quadsens_cells.sp"),
                 QUADSENS_GROUPS=groups)


def test_quadsens_changes_follow_the_shifted_units(tmp_path):
    print("quadsens: three groups on a fake ring whose ck90 and ck0 duty follow the shifted units")
    done = quadsens(tmp_path)
    found = figures(done)
    assert found["band"] == 19
    assert found["ring_main_pair_spacing_deg"] == pytest.approx(0.5 * 17, abs=0.2)
    assert found["ring_references_spacing_deg"] == pytest.approx(0.5 * 13, abs=0.2)
    assert found["ring_main_pair_duty_pct"] == pytest.approx(0.0, abs=0.05)
    assert found["ck0_inverter_p_duty_pct"] == pytest.approx(0.2, abs=0.05)
    assert found["ck0_inverter_p_spacing_deg"] == pytest.approx(0.0, abs=0.2)
    assert "ring_main_pair, 17 units" in done.stdout
    table = (tmp_path / "run" / "quadsens.txt").read_text().splitlines()
    assert [line.split()[0] for line in table[1:]] == ["ring_main_pair", "ring_references", "ck0_inverter_p"]


def test_quadsens_unknown_group_fails(tmp_path):
    fails(quadsens(tmp_path, "nokit_group"), "no group 'nokit_group'")


def test_quadsens_group_that_matches_nothing_fails(tmp_path):
    fails(bench("quadsens", tmp_path, QUADSENS, SIGNOFF_NETLIST=str(CASES / "standby_cells.sp"),
                QUADSENS_GROUPS="ring_main_pair"), "matches Nmainp1_*")


def quad(tmp_path, **extra):
    return bench("quad", tmp_path, QUADSENS, SIGNOFF_NETLIST=str(CASES / "quadsens_cells.sp"),
                 QUAD_SEEDS="101 102", **extra)


def test_quad_window_holds_one_cycle_after_the_settle(tmp_path):
    print("quad: two seeds on the fake ring, one cycle from 1.52 ns")
    done = quad(tmp_path)
    found = figures(done)
    assert found["phase_err_deg"] == pytest.approx(0.0, abs=0.2)
    assert found["seeds"] == 2
    assert "measures one period of ck0 from 1.520 ns, stopping at 2.253 ns" in done.stdout
    params = (tmp_path / "run" / "quad_seed102.params.spice").read_text()
    assert "set quad_stop = 2.2533e-09" in params


def test_quad_stop_for_a_settling_study(tmp_path):
    done = quad(tmp_path, QUAD_STOP_NS="3.0")
    figures(done)
    assert "set quad_stop = 3.0000e-09" in (tmp_path / "run" / "quad_seed101.params.spice").read_text()


@pytest.mark.parametrize("stop", ["1.0", "soon"])
def test_quad_stop_inside_the_window_fails(tmp_path, stop):
    fails(quad(tmp_path, QUAD_STOP_NS=stop), f"QUAD_STOP_NS holds '{stop}'")


@pytest.mark.parametrize("form, lines", [(None, 8), ("instances", 8), ("mean", 1)])
def test_quad_units_set_the_form_of_a_unit_group(tmp_path, form, lines):
    print(f"quad: the ring's Nin (m=8) with QUAD_UNITS={form}")
    done = quad(tmp_path, **({"QUAD_UNITS": form} if form else {}))
    figures(done)
    params = (tmp_path / "run" / "quad_seed101.params.spice").read_text()
    ring = params.split(".subckt vq_ring_quad ")[1].split(".ends")[0]
    assert len(re.findall(r"^Nin(_\d)? ", ring, re.M)) == lines
    assert ("Nin iref iref vss vss nmos_lvt l=40n nfin=1 m=8 delvtrand=" in ring) == (lines == 1)


def test_quad_unknown_units_fail(tmp_path):
    fails(quad(tmp_path, QUAD_UNITS="nokit"), "QUAD_UNITS holds 'nokit'")


SHIFT_CELLS = (".subckt vq_x vdd vss a b\nNmainp1_4 a b vss vss nmos_slvt l=40n nfin=8 m=3\n"
               "Nmainn1_4 b a vss vss nmos_slvt l=40n nfin=8 m=3\nNmainp3_4 a b vss vss nmos_slvt l=40n nfin=8\n"
               "R1 a b 1k\n.ends vq_x\n.subckt vq_y a b\nNmainp1_4 a b 0 0 nmos_lvt l=20n nfin=1\n.ends vq_y\n")


def shift(tmp_path, copy, patterns, form="mean"):
    cells = tmp_path / "cells.sp"
    cells.write_text(SHIFT_CELLS)
    script = MISMATCH + f"mismatch::read_cells {cells}\nmismatch::form {form}\nexpr {{srand(3)}}\n"
    script += "mismatch::spread vq_x s1 0.0\nmismatch::spread vq_y s1 0.0\n"
    script += f"lassign [mismatch::shift [mismatch::text] {copy} {{{patterns}}} 0.01] text moved\n"
    script += "puts $text\nputs \"moved $moved\"\n"
    return tclsh(script, tmp_path)


def shifted(done):
    """Offsets of the first copy by instance name, and the second copy's text."""
    assert done.returncode == 0, done.stderr
    text, copy_y = done.stdout.split(".subckt vq_y_s1")
    offsets = dict(line.split()[0:1] + [line.split("delvtrand=")[1]] for line in text.splitlines()
                   if line.startswith("N"))
    assert "R1 a b 1k" in text
    return offsets, copy_y


def test_mismatch_shift_moves_every_unit_of_the_matched_lines_only(tmp_path):
    print("mismatch: +10 mV on one side of stage 1 in one copy, units written out")
    done = shift(tmp_path, "vq_x_s1", "Nmainp1_*", "instances")
    offsets, copy_y = shifted(done)
    assert [offsets[f"Nmainp1_4_{unit}"] for unit in (1, 2, 3)] == ["0.010000"] * 3
    assert all(float(offsets[f"Nmainn1_4_{unit}"]) == 0.0 for unit in (1, 2, 3))
    assert float(offsets["Nmainp3_4"]) == 0.0
    assert "delvtrand=0.010000" not in copy_y
    assert "moved 3" in done.stdout


def test_mismatch_shift_moves_a_multiplier_line_as_its_units(tmp_path):
    print("mismatch: +10 mV on one side of stage 1 in one copy, one line a unit group")
    done = shift(tmp_path, "vq_x_s1", "Nmainp1_*")
    offsets, copy_y = shifted(done)
    assert offsets == {"Nmainp1_4": "0.010000", "Nmainn1_4": "0.000000", "Nmainp3_4": "0.000000"}
    assert "Nmainp1_4 a b vss vss nmos_slvt l=40n nfin=8 m=3 delvtrand=0.010000" in done.stdout
    assert "delvtrand=0.010000" not in copy_y
    assert "moved 3" in done.stdout


@pytest.mark.parametrize("form", ["mean", "instances"])
def test_mismatch_shift_takes_several_patterns(tmp_path, form):
    done = shift(tmp_path, "vq_x_s1", "Nmainp3_4 Nmainn1_*", form)
    assert done.returncode == 0, done.stderr
    assert "moved 4" in done.stdout


@pytest.mark.parametrize("copy, patterns", [("vq_x_s1", "Nfeed*"), ("nokit_copy", "Nmainp1_*")])
def test_mismatch_shift_that_matches_nothing_fails(tmp_path, copy, patterns):
    done = shift(tmp_path, copy, patterns)
    assert done.returncode != 0
    assert "matches" in done.stderr


def test_mismatch_gaussian_has_unit_sigma(tmp_path):
    script = MISMATCH + "expr {srand(7)}\nset sum 0.0\nset squares 0.0\n"
    script += "for {set k 0} {$k < 20000} {incr k} {set x [mismatch::gaussian]; set sum [expr {$sum + $x}]; "
    script += "set squares [expr {$squares + $x * $x}]}\n"
    script += "puts [expr {$sum / 20000}]\nputs [expr {sqrt($squares / 20000)}]\n"
    mean, sigma = (float(value) for value in call(script, tmp_path).split())
    assert abs(mean) < 0.03
    assert sigma == pytest.approx(1.0, abs=0.03)


STOPPED = 'doAnalyses: TRAN:  Timestep too small; time = 1.36e-09, timestep = 2.5e-23: trouble with node "xbias.enb"\n'


def test_standby_judges_a_stopped_seed_from_its_rerun(tmp_path):
    done = standby(tmp_path, {(7, "ck90"): (0.3, -0.001)}, stopped={7: STOPPED})
    found = figures(done)
    assert found["unparked_outputs"] == 1
    assert found["parked_worst_mv"] == pytest.approx(300)
    assert "seed 7 stopped at a 20 ps step, rerun at 2 ps" in done.stdout
    assert done.stdout.count("rerun") == 1


def test_standby_stopped_seed_parked_in_its_rerun(tmp_path):
    found = figures(standby(tmp_path, stopped={12: STOPPED}))
    assert found["unparked_outputs"] == 0
    assert found["parked_worst_mv"] == pytest.approx(5)


def test_standby_other_failure_is_not_rerun(tmp_path):
    done = standby(tmp_path, stopped={4: "Error: unknown subckt: xring\n"})
    fails(done, "standby_4 failed")
    assert "rerun" not in done.stdout


def test_standby_fails_when_delvtrand_does_nothing(tmp_path):
    fails(standby(tmp_path, ratio=1.01), "delvtrand does not move")


def test_standby_fails_on_a_missing_level(tmp_path):
    fails(standby(tmp_path, drop=(12, "low_ckd")), "no value of low_ckd")


def test_standby_fails_on_a_missing_cell(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(re.sub(r"\.subckt vq_cml2cmos.*", "", (CASES / "standby_cells.sp").read_text(), flags=re.S))
    given(tmp_path, {"standby_check": "current_ratio = 1.25\n"})
    fails(bench("standby", tmp_path, SIGNOFF_NETLIST=str(netlist)), "no cell vq_cml2cmos")


# ---- ring ----

# Band b runs at 0.2 b GHz at 0.20 V and 0.25 b GHz at 0.50 V unless given.
# The probe reads the same ring, and every walk is logged in given::walks.
RING = r"""
namespace eval given {
    variable bands {}
    variable walks {}
    variable references {0.20 0.35 0.50}
}
proc given::frequency {band vctrl} {
    set ends [list [expr {0.2 * $band}] [expr {0.25 * $band}]]
    if {[dict exists $given::bands $band]} {
        set ends [dict get $given::bands $band]
    }
    return [lindex $ends [expr {$vctrl > 0.35}]]
}
rename source source_file
proc source {path} {
    uplevel 1 [list source_file $path]
    if {[file tail $path] eq "loop.tcl"} {
        proc ::loop::references {} {
            return $given::references
        }
    }
    if {[file tail $path] eq "ring.tcl"} {
        proc ::ring::probe {name points {unit {}}} {
            return [lmap point $points {list [given::frequency {*}$point] 0.3}]
        }
        proc ::ring::cover {name points {unit {}}} {
            lappend given::walks $points
            set results {}
            foreach point $points {
                set frequency [given::frequency {*}$point]
                if {$frequency <= 0} {
                    error "ring: band [lindex $point 0] did not oscillate at [lindex $point 1] V"
                }
                lappend results [list $frequency 0.3]
            }
            return $results
        }
        proc ::ring::walk {args} {
            error "ring: the ring bench walked the whole buffers"
        }
    }
}
"""


def ring(tmp_path, bands=None, after="", settings=""):
    settings += "".join(f"dict set given::bands {band} {{{ends}}}\n" for band, ends in (bands or {}).items())
    script = RING + settings + "\nsource benches/ring.tcl\n" + after
    return tclsh(script, tmp_path)


def test_ring_range_and_least_overlap(tmp_path):
    done = ring(tmp_path)
    found = figures(done)
    assert "bands 10 to 15 cover" in done.stdout
    assert found["f_low_ghz"] == pytest.approx(1.8)
    assert found["f_high_ghz"] == pytest.approx(4.0)
    assert found["overlap_min_pct"] == pytest.approx(60)


def test_ring_walks_only_what_the_rows_need(tmp_path):
    done = ring(tmp_path, after="puts \"walks: $given::walks\"\n")
    walks = re.search(r"walks: (.*)", done.stdout).group(1)
    low = re.findall(r"\{(\d+) 0.200\}", walks)
    high = re.findall(r"\{(\d+) 0.500\}", walks)
    assert low == [str(band) for band in range(9, 16)]
    assert high == [str(band) for band in range(16, 9, -1)]


def test_ring_window_is_the_bias_window_rounded_inward(tmp_path):
    done = ring(tmp_path, after="puts \"walks: $given::walks\"\n",
                settings="set given::references {0.2127 0.35 0.4871}\n")
    assert "window 0.213 to 0.487 V" in done.stdout
    walks = re.search(r"walks: (.*)", done.stdout).group(1)
    assert set(re.findall(r"\{\d+ (0\.\d+)\}", walks)) == {"0.213", "0.487"}


def test_ring_least_overlap_later_in_the_range(tmp_path):
    found = figures(ring(tmp_path, {13: "2.95 3.25"}))
    assert found["overlap_min_pct"] == pytest.approx(100 * 0.05 / 0.3, rel=1e-5)


def test_ring_walks_again_when_the_prediction_misses(tmp_path):
    # band 10 runs fast, so band 9 is the lowest that reaches 2.0 GHz and 8 its neighbour
    done = ring(tmp_path, {10: "2.05 2.55"}, after="puts \"walks: [llength $given::walks]\"\n")
    found = figures(done)
    assert "bands 9 to 15 cover" in done.stdout
    assert "walks: 2" in done.stdout
    assert found["f_low_ghz"] == pytest.approx(1.6)


@pytest.mark.parametrize("bands, message", [({11: "0 2.75"}, "did not oscillate"),
                                            ({12: "2.4 2.3"}, "falls from 2.4 to 2.3")])
def test_ring_bad_band_fails(tmp_path, bands, message):
    fails(ring(tmp_path, bands), message)


def test_ring_without_a_band_reaching_the_top_fails(tmp_path):
    bands = {band: f"{0.2 * band} {0.1 * band}" for band in range(1, 32)}
    done = ring(tmp_path, bands)
    assert done.returncode != 0


def test_ring_bits_of_a_band(tmp_path):
    script = "source benches/lib/ring.tcl\nputs [ring::bits 5]\nring::bits 32\n"
    done = tclsh(script, tmp_path)
    assert re.findall(r"Vb(\d) b\d 0 (\S+)", done.stdout) == [
        ("0", "{vdd}"), ("1", "0"), ("2", "{vdd}"), ("3", "0"), ("4", "0")]
    fails(done, "not a code from 0 to 31")


def test_ring_unit_between_the_window_ends(tmp_path):
    script = "source benches/lib/ring.tcl\n"
    script += "puts [ring::unit_at 0.15 0.4]\n"
    script += "puts [ring::unit_at {{0.5 0.3} {0.2 0.2}} 0.35]\n"
    script += "puts [ring::unit_at {{0.2 0.2} {0.5 0.3}} 0.1]\n"
    script += "puts [ring::unit_at {{0.2 0.2} {0.5 0.3}} 0.6]\n"
    assert [float(value) for value in call(script, tmp_path).split()] == pytest.approx([0.15, 0.25, 0.2, 0.3])


def test_ring_schedule_sizes_each_dwell_from_the_period(tmp_path):
    script = "source benches/lib/spice.tcl\nsource benches/lib/ring.tcl\n"
    script += "lassign [ring::schedule {{10 0.2} {20 0.2} {20 0.5}} 0.1] starts windows stop\n"
    script += "puts \"$starts | $windows | $stop\"\n"
    starts, windows, stop = call(script, tmp_path).split("|")
    starts = [float(value) for value in starts.split()]
    windows = [float(value) for value in windows.split()]
    # wake before the first point, half a period of settling after a band step,
    # and a control settling time after the control step
    assert windows[1] - starts[0] == pytest.approx(1.2e-9)
    assert windows[4] - starts[1] == pytest.approx(20e-12 + 0.5 * 0.5e-9)
    assert windows[7] - starts[2] == pytest.approx(20e-12 + 0.5 * 0.5e-9 + 1.0e-9)
    # each window holds five eighths of a period and a margin
    assert windows[2] - windows[1] == pytest.approx(5.5 / 8 * 1e-9)
    assert windows[5] - windows[4] == pytest.approx(5.5 / 8 * 0.5e-9)
    assert [windows[0], windows[3], windows[6]] == pytest.approx([value + 20e-12 for value in starts])
    assert float(stop) == pytest.approx(windows[-1])


def test_ring_pwl_steps_at_each_start(tmp_path):
    script = "source benches/lib/spice.tcl\nsource benches/lib/ring.tcl\n"
    script += "puts [ring::pwl Vc vctrl {0 1e-9 2e-9} {0.2 0.2 0.5}]\n"
    text = call(script, tmp_path)
    values = [float(value) for value in re.search(r"pwl\((.*)\)", text).group(1).split()]
    assert values == pytest.approx([0, 0.2, 1e-9, 0.2, 1.02e-9, 0.2, 2e-9, 0.2, 2.02e-9, 0.5])


# spice::run_deck and the measurement are faked: the levels run gives two node
# levels, and the walk's measurement reads the given lines
RUN = r"""
namespace eval given {
    variable measured "frequency_ghz = 2.5\nswing_v = 0.31\nfrequency_ghz = 3.0\nswing_v = 0.29\n"
    variable params {}
}
source benches/lib/spice.tcl
source benches/lib/ring.tcl
proc spice::run_deck {deck params {name ""} {levels {}}} {
    lappend given::params $params
    return "o1p = 1.0e-4\no1n = 0.69\nxring.enb = 0.7\nvc#branch = 1e-9\n"
}
rename exec real_exec
proc exec {args} {
    if {[lrange $args 0 3] eq {python3 -m measure.waveform walk}} {
        return $given::measured
    }
    return [real_exec {*}$args]
}
"""


def test_ring_walk_reads_each_point_and_starts_from_the_parked_levels(tmp_path):
    script = RUN + "puts [ring::walk ring_test {{10 0.2} {12 0.2}} 0.2]\nputs [lindex $given::params end]\n"
    out = call(script, tmp_path)
    assert "ring: band 10 at 0.200 V: 2.5000 GHz" in out
    assert "ring: band 12 at 0.200 V: 3.0000 GHz" in out
    assert "{2.5 0.31} {3.0 0.29}" in out
    assert ".nodeset v(o1p)=1.0e-4" in out and ".nodeset v(xring.enb)=0.7" in out
    assert "vc#branch" not in out.split("{3.0 0.29}")[1]
    assert "Cl_ckd ckd 0 10f" in out


def test_ring_cover_keeps_ck0_whole_and_copies_the_other_buffers(tmp_path):
    script = RUN + "puts [ring::cover ring_test {{10 0.2} {12 0.2}} 0.2]\nputs [lindex $given::params end]\n"
    out = call(script, tmp_path)
    assert "ring: band 10 at 0.200 V: 2.5000 GHz" in out
    assert "{2.5 0.31} {3.0 0.29}" in out
    assert ".subckt vq_cml2cmos_input vdd vss en inp inn out" in out
    assert "Cl_ck0 ck0 0 10f" in out
    assert "Cl_ckd" not in out and "Cl_ck90" not in out
    assert ".nodeset v(o1p)=1.0e-4" in out


def test_ring_cover_deck_keeps_ck0_whole_alone():
    deck = (ROOT / "benches" / "ring_cover.sp").read_text()
    buffers = re.findall(r"^X(ck\w+|dummy\w+) .* (vq_cml2cmos\w*)$", deck, re.M)
    assert len(buffers) == 8
    assert [name for name, cell in buffers if cell == "vq_cml2cmos"] == ["ck0"]
    walk = (ROOT / "benches" / "ring_walk.sp").read_text()
    assert re.findall(r"^X(?:ck|dummy)\w+ (.*) vq_cml2cmos", walk, re.M) == \
        re.findall(r"^X(?:ck|dummy)\w+ (.*) vq_cml2cmos\w*$", deck, re.M)


def test_ring_probe_prints_apart_from_the_walk(tmp_path):
    out = call(RUN + "ring::probe ring_test {{10 0.2} {12 0.2}} 0.2\n", tmp_path)
    assert "ring: probe, band 10 at 0.200 V, 2.5000 GHz" in out
    assert not re.search(r"ring: band +\d+ at", out)


@pytest.mark.parametrize("measured, message", [
    ("frequency_ghz = 2.5\nswing_v = 0.31\n", "gave 1 frequencies for 2 points"),
    ("frequency_ghz = 2.5\nswing_v = 0.31\nfrequency_ghz = 0.000000\nswing_v = 0\n", "band 12 did not oscillate"),
    ("frequency_ghz = 2.5\nswing_v = 0.31\nfrequency_ghz = nan\nswing_v = 0.29\n", "reads frequency 'nan'"),
])
def test_ring_walk_refuses_a_bad_measurement(tmp_path, measured, message):
    script = RUN + f"set given::measured \"{measured}\"\nring::walk ring_test {{{{10 0.2}} {{12 0.2}}}} 0.2\n"
    fails(tclsh(script, tmp_path), message)


@pytest.mark.parametrize("points, message", [("{{0 0.2}}", "band 0 does not oscillate"),
                                             ("{{32 0.2}}", "not a code from 0 to 31"),
                                             ("{{10 1.5}}", "not a level in volts"),
                                             ("{10 0.2}", "is not a band and a control voltage"),
                                             ("{}", "no point to walk")])
def test_ring_walk_refuses_a_bad_point(tmp_path, points, message):
    fails(tclsh(RUN + f"ring::walk ring_test {points} 0.2\n", tmp_path), message)


# ---- ringsweep ----

# Band b runs at 0.2 b GHz at 0.35 V, rising linearly by 70 % of that per volt,
# unless a point is given dead; the wake measurement reads given::settle.
RINGSWEEP = r"""
namespace eval given {
    variable dead {}
    variable settle "settle_ns = 1.25"
}
proc given::frequency {band vctrl} {
    if {[lsearch -exact $given::dead "$band $vctrl"] >= 0} {
        return 0.0
    }
    return [expr {0.2 * $band * (1 + 0.7 * ($vctrl - 0.35))}]
}
rename source source_file
proc source {path} {
    uplevel 1 [list source_file $path]
    if {[file tail $path] eq "ring.tcl"} {
        proc ::ring::probe {name points {unit {}}} {
            return [lmap point $points {list [given::frequency {*}$point] 0.3}]
        }
        proc ::ring::walk {name points {unit {}} {allow_dead false}} {
            return [lmap point $points {list [given::frequency {*}$point] 0.25}]
        }
    }
}
rename exec real_exec
proc exec {args} {
    if {[lrange $args 0 3] eq {python3 -m measure.waveform settle}} {
        return $given::settle
    }
    return [real_exec {*}$args]
}
"""


def ringsweep(tmp_path, settings=""):
    return tclsh(RINGSWEEP + settings + "\nsource_file benches/ringsweep.tcl\n", tmp_path)


def test_ringsweep_bands_and_kvco(tmp_path):
    done = ringsweep(tmp_path)
    found = figures(done)
    assert "bands 10 11 12 14 15 16 17 19 are nearest" in done.stdout
    assert found["sweep_min_kvco_over_f"] == pytest.approx(math.log(1.105 / 0.895) / 0.3, rel=1e-6)
    assert found["sweep_max_kvco_over_f"] == pytest.approx(found["sweep_min_kvco_over_f"])
    assert found["kvco_shape_low"] == pytest.approx(1.0)
    assert found["kvco_shape_high"] == pytest.approx(1.0)
    assert found["sweep_nonmonotonic"] == 0
    assert found["sweep_dead_points"] == 0
    assert found["swing_min_mv"] == pytest.approx(250)
    assert found["wake_ns"] == pytest.approx(1.25)
    assert "ring: band 10 Kvco/f 0.782 0.739 0.700 0.665 0.633 /V" in done.stdout


def test_ringsweep_counts_a_dead_point_and_a_falling_step(tmp_path):
    found = figures(ringsweep(tmp_path, 'lappend given::dead "14 0.4250"\n'))
    assert found["sweep_dead_points"] == 1
    assert found["sweep_nonmonotonic"] == 1


def test_ringsweep_needs_the_wake_time(tmp_path):
    fails(ringsweep(tmp_path, 'set given::settle "measure: the ring did not settle"\n'), "no value of settle_ns")


def test_ring_reach_of_a_power_law(tmp_path):
    script = "set low_volts 0.20\nset high_volts 0.500\nset bottom 2.0\nset top 3.75\nset probe_bands {12 20}\n"
    script += procs("benches/ring.tcl", "reach", "predict").replace("source benches/lib/spice.tcl\n", "")
    # f = 0.3 b^0.9 at the low end and 0.35 b^0.9 at the high end
    script += "set probed [dict create]\n"
    for band in (12, 20):
        script += f"dict set probed {{{band} 0.20}} [expr {{0.3 * pow({band}, 0.9)}}]\n"
        script += f"dict set probed {{{band} 0.500}} [expr {{0.35 * pow({band}, 0.9)}}]\n"
    script += "puts [reach 12 [dict get $probed {12 0.20}] 20 [dict get $probed {20 0.20}] 2.0]\n"
    script += "puts [predict $probed]\n"
    out = call("source benches/lib/spice.tcl\n" + script, tmp_path).split("\n")
    assert float(out[0]) == pytest.approx((2.0 / 0.3) ** (1 / 0.9), rel=1e-6)
    assert out[1].split() == [str(int((2.0 / 0.3) ** (1 / 0.9))), str(int((3.75 / 0.35) ** (1 / 0.9)) + 1)]


# ---- divider ----

def test_div_periods_rounds_or_refuses(tmp_path):
    script = "source benches/lib/div.tcl\n"
    for interval in (12.0, 12.2, 11.8, 12.3, 11.7, 6.0):
        script += f"puts [div::periods [expr {{{interval} * 1e-9 / 3}}] [expr {{1e-9 / 3}}]]\n"
    assert call(script, tmp_path).split() == ["12", "12", "12", "-1", "-1", "6"]


def test_div_code_and_range(tmp_path):
    script = "source benches/lib/div.tcl\nputs [div::code 8]\nputs [div::code 13]\nputs [div::code 15]\n"
    assert call(script, tmp_path).splitlines() == ["0 0 0", "1 0 1", "1 1 1"]
    for ratio in (7, 16, 12.5):
        fails(tclsh(f"source benches/lib/div.tcl\ndiv::code {ratio}\n", tmp_path), "outside 8 to 15")


def test_div_request_waveform(tmp_path):
    script = "source benches/lib/spice.tcl\nsource benches/lib/div.tcl\nputs [div::request {0 1e-9 5e-9 6e-9}]\n"
    assert call(script, tmp_path).split() == ["0", "0", "1e-09", "0", "1.015e-09", "0.7", "5e-09", "0.7",
                                              "5.005e-09", "0", "6e-09", "0", "6.015e-09", "0.7"]


# ckd rises 20 ps after each multiple of its period. rst_sync rises 25 ps after
# the second ckd edge past the release, and fb 40 ps after N periods from there.
DIVRESET = r"""
namespace eval given {
    variable delays {}
    variable slips {}
    variable drop {}
}
proc fake {name body} {
    regexp {divreset_n(\d+)} $name -> ratio
    set period [expr {1.0 / 3e9}]
    set log ""
    foreach {- kind phase td} [regexp -all -inline {\.meas tran (edge|sync)(\d+) when \S+ \S+ td=(\S+)n} $body] {
        set after [expr {$td * 1e-9}]
        set next [expr {ceil(($after - 20e-12) / $period) * $period + 20e-12}]
        if {$kind eq "edge"} {
            append log "edge$phase = $next\n"
            continue
        }
        set released [expr {$next + $period}]
        set delay 40e-12
        if {[dict exists $given::delays $ratio,$phase]} {
            set delay [dict get $given::delays $ratio,$phase]
        }
        lassign {0 0} slip_first slip_second
        if {[dict exists $given::slips $ratio,$phase]} {
            lassign [dict get $given::slips $ratio,$phase] slip_first slip_second
        }
        set first [expr {$released + ($ratio + $slip_first) * $period + $delay}]
        set second [expr {$first + ($ratio + $slip_second) * $period}]
        append log "sync$phase = [expr {$released + 25e-12}]\nfirst$phase = $first\n"
        if {"$ratio,$phase" ne $given::drop} {
            append log "second$phase = $second\n"
        }
    }
    return $log
}
"""


def divreset(tmp_path, settings=""):
    return bench("divreset", tmp_path, DIVRESET + settings)


def test_divreset_clean_release(tmp_path):
    found = figures(divreset(tmp_path))
    assert found["release_wrong"] == 0
    assert found["release_cases"] == 48
    assert found["release_fb_delay_ps"] == pytest.approx(40)


@pytest.mark.parametrize("late", ["12,3", "15,15"])
def test_divreset_latest_fb(tmp_path, late):
    settings = f"dict set given::delays {late} 55e-12\ndict set given::delays 8,0 45e-12\n"
    assert figures(divreset(tmp_path, settings))["release_fb_delay_ps"] == pytest.approx(55)


@pytest.mark.parametrize("slips", [["8,7 {1 0}"], ["12,0 {0 -1}"], ["15,9 {-1 0}", "12,4 {0 1}"]])
def test_divreset_counts_wrong_releases(tmp_path, slips):
    settings = "".join(f"dict set given::slips {slip}\n" for slip in slips)
    done = divreset(tmp_path, settings)
    assert figures(done)["release_wrong"] == len(slips)
    assert done.stdout.count(" WRONG") == len(slips)


def test_divreset_missing_edge_fails(tmp_path):
    fails(divreset(tmp_path, "set given::drop 12,5\n"), "no value of second5")


# An ideal chain on the walk's own clock and ratio pins: released on the second
# clock edge after the request, each fb edge 30 ps after the edge that launches
# it, N sampled just after that edge, plus the extra periods given by fb edge number.
DIVSPEED = r"""
namespace eval given {
    variable extra {}
    variable current "chain_current = -2e-5\n"
    variable stopped {}
}
proc given::level {points time} {
    set level 0
    foreach {at value} $points {
        if {[string trimright $at p] * 1e-12 <= $time + 1e-15} {
            set level $value
        }
    }
    return [expr {$level > 0.35}]
}
proc fake {name body} {
    if {$name eq "divspeed_walk" && $given::stopped ne {}} {
        return $given::stopped
    }
    regexp {Vclock source 0 pwl\(([^)]*)\)} $body -> clock
    set edges {}
    set points [split [regsub -all {\s+} [string trim $clock] " "] " "]
    for {set index 0} {$index < [llength $points]} {incr index 8} {
        lappend edges [expr {[string trimright [lindex $points $index] p] * 1e-12}]
    }
    foreach pin {p0 p1 p2} {
        regexp "V$pin $pin 0 pwl\\((\[^)\]*)\\)" $body -> pins($pin)
    }
    regexp {Vrequest request 0 pwl\(\S+ \S+ \S+ \S+ (\S+)} $body -> request
    set after 0
    while {[lindex $edges $after] < $request} {
        incr after
    }
    set edge [expr {$after + 1}]
    set fb {}
    while {1} {
        set time [lindex $edges $edge]
        set ratio 8
        foreach pin {p0 p1 p2} weight {1 2 4} {
            incr ratio [expr {$weight * [given::level $pins($pin) [expr {$time + 100e-12}]]}]
        }
        set next [expr {$edge + $ratio}]
        set number [expr {[llength $fb] + 1}]
        if {[dict exists $given::extra $number]} {
            incr next [dict get $given::extra $number]
        }
        if {$next >= [llength $edges]} {
            break
        }
        lappend fb [expr {[lindex $edges $next] + 30e-12}]
        set edge $next
    }
    set log ""
    foreach {- name count} [regexp -all -inline {\.meas tran (fb\d+) when v\(fb\)=\S+ rise=(\d+)} $body] {
        if {$count <= [llength $fb]} {
            append log "$name = [lindex $fb [expr {$count - 1}]]\n"
        }
    }
    return $log$given::current
}
"""


def divspeed(tmp_path, settings=""):
    return bench("divspeed", tmp_path, DIVSPEED + settings)


def test_divspeed_counts_and_power(tmp_path):
    done = divspeed(tmp_path)
    found = figures(done)
    assert found["wrong_counts"] == 0
    assert found["div_runs"] == 10
    assert found["chain_power_uw"] == pytest.approx(14)
    assert "N 8 at 2000 MHz counts 8 8 8" in done.stdout
    assert "N 12 at 3003 MHz counts 12 12 12" in done.stdout
    assert "N 15 at 4878 MHz counts 15 15 15" in done.stdout
    assert "WRONG" not in done.stdout


def test_div_walk_sources(tmp_path):
    script = "source benches/lib/spice.tcl\nsource benches/lib/div.tcl\n"
    script += "puts [div::period 3e9]\nputs [div::period 2e9]\n"
    script += "puts [div::clock {{0 500e-12} {500e-12 333e-12}}]\n"
    script += "puts [div::pin 0 {{0 8} {18e-9 9} {30e-9 10} {42e-9 11}}]\nputs [div::pin 2 {{0 8} {18e-9 9}}]\n"
    lines = call(script, tmp_path).splitlines()
    assert float(lines[0]) == pytest.approx(333e-12)
    assert float(lines[1]) == pytest.approx(500e-12)
    assert lines[2] == "pwl(0p 0 15p 0.7 250p 0.7 265p 0 500p 0 515p 0.7 666p 0.7 681p 0)"
    assert lines[3] == "pwl(0 0 18000p 0 18015p 0.7 30000p 0.7 30015p 0 42000p 0 42015p 0.7)"
    assert lines[4] == "pwl(0 0)"


def test_divspeed_deck_walks_every_case(tmp_path):
    done = divspeed(tmp_path, "proc given::keep {name body} {}\n")
    figures(done)


@pytest.mark.parametrize("extra, wrong", [
    ({"2": 1}, ["N 8 at 2000 MHz counts 9 8 8 WRONG"]),
    ({"13": 1, "17": -1}, ["N 11 at 2755 MHz counts 11 11 12 WRONG", "N 13 at 3257 MHz counts 12 13 13 WRONG"]),
    ({"31": -1}, ["N 15 at 4878 MHz counts 15 15 14 WRONG"]),
    ({"29": -1}, ["N 15 at 4878 MHz counts 14 15 15 WRONG"]),
])
def test_divspeed_counts_cases_with_a_wrong_count(tmp_path, extra, wrong):
    settings = "".join(f"dict set given::extra {edge} {periods}\n" for edge, periods in extra.items())
    done = divspeed(tmp_path, settings)
    for line in wrong:
        assert line in done.stdout
    assert figures(done)["wrong_counts"] == done.stdout.count(" WRONG") == len(wrong)


def test_divspeed_reruns_a_stopped_walk_at_3_ps(tmp_path):
    stopped = 'doAnalyses: TRAN:  Timestep too small; time = 3.55e-09, timestep = 6.25e-24: trouble with node "clock_pre"'
    done = divspeed(tmp_path, "dict set given::extra 31 -1\nset given::stopped {%s}\n" % stopped)
    assert "the walk stopped at a 4 ps step, rerun at 3 ps" in done.stdout
    assert figures(done)["wrong_counts"] == 1


def test_divspeed_other_failure_is_not_rerun(tmp_path):
    done = divspeed(tmp_path, "set given::stopped {Error: unknown subckt: xchain}\n")
    fails(done, "divspeed_walk failed")
    assert "rerun" not in done.stdout


def test_divspeed_missing_edge_fails(tmp_path):
    fails(divspeed(tmp_path, "dict set given::extra 31 40\n"), "no value of fb31")


def test_divspeed_missing_current_fails(tmp_path):
    fails(divspeed(tmp_path, "set given::current {}\n"), "no value of chain_current")



# ---- bias ----

BIAS_OPERATING = {"pump_ua": 10.0, "ring_ua": 20.0, "vlo_v": 0.2013, "vref_v": 0.35,
                  "vhi_v": 0.499, "power_uw": 50.0, "pump_low_ua": 10.2, "ring_low_ua": 20.1,
                  "pump_high_ua": 9.9, "ring_high_ua": 19.3, "off_na": 0.5}


def bias(tmp_path, starts=None, operating=None):
    """Every start settles within 1 % of the operating point unless given."""
    logs = {"bias_op": log({**BIAS_OPERATING, **(operating or {})}),
            "bias_preset": log({"vlo_final": 0.2, "vlo_rise_mv": 3.0, "preset_ns_value": 121.0})}
    for run, start in (("bias_fast", "fast"), ("bias_slow", "slow"), ("bias_enable", "late")):
        values = {f"{start}_pump_ua": 10.1, f"{start}_ring_ua": 19.9}
        values.update((starts or {}).get(start, {}))
        logs[run] = log(values)
    given(tmp_path, logs)
    return bench("bias", tmp_path)


def test_bias_figures_and_worst_compliance(tmp_path):
    done = bias(tmp_path)
    found = figures(done)
    assert found["iref_pump_ua"] == pytest.approx(10)
    assert found["iref_ring_ua"] == pytest.approx(20)
    assert "iref_cml_ua" not in found
    assert found["vlo_mv"] == pytest.approx(201.3)
    assert found["vlo_err_mv"] == pytest.approx(1.3)
    assert found["vhi_err_mv"] == pytest.approx(1.0)
    assert found["bias_power_uw"] == pytest.approx(50)
    assert found["startup_ok"] == 1
    assert "worst compliance spread 4.0 %" in done.stdout
    assert "pump output 10.20 uA at 0.25 V, 9.90 uA at 0.45 V (3.0 %)" in done.stdout
    assert "settles within 5 mV of vlo 120 ns" in done.stdout


def test_bias_compliance_worst_in_the_other_order(tmp_path):
    done = bias(tmp_path, operating={"pump_low_ua": 9.5, "pump_high_ua": 10.1, "ring_high_ua": 20.2})
    assert "worst compliance spread 6.0 %" in done.stdout


@pytest.mark.parametrize("starts", [{"fast": {"fast_ring_ua": 20.5}}, {"late": {"late_ring_ua": 19.5}},
                                    {"slow": {"slow_pump_ua": 9.75}}])
def test_bias_start_off_by_more_than_2_percent(tmp_path, starts):
    assert figures(bias(tmp_path, starts))["startup_ok"] == 0


@pytest.mark.parametrize("text, message", [("slow_pump_ua = 10\n", "no value of slow_ring_ua"),
                                           ("slow_pump_ua = 10\nslow_ring_ua = x\n",
                                            "not a number")])
def test_bias_bad_start_log_fails(tmp_path, text, message):
    bias(tmp_path)
    (tmp_path / "given" / "bias_slow.log").write_text(text)
    fails(bench("bias", tmp_path), message)


ENABLE_STOPPED = 'doAnalyses: TRAN:  Timestep too small; time = 1.00001e-06, timestep = 1.25e-22: trouble with node "stepb"\n'


@pytest.mark.parametrize("moved, expected", [(False, 1), (True, 0)])
def test_bias_stopped_enable_step_runs_again_at_20_ps(tmp_path, moved, expected):
    bias(tmp_path)
    folder = tmp_path / "given"
    rerun = (folder / "bias_enable.log").read_text()
    if moved:
        rerun = rerun.replace("late_ring_ua = 1.99", "late_ring_ua = 1.9")
    (folder / "bias_enable_20p.log").write_text(rerun)
    (folder / "bias_enable.log").write_text(ENABLE_STOPPED)
    done = bench("bias", tmp_path)
    assert figures(done)["startup_ok"] == expected
    assert "running it again at 20 ps" in done.stdout


def test_bias_enable_step_stopped_twice_fails(tmp_path):
    bias(tmp_path)
    (tmp_path / "given" / "bias_enable.log").write_text(ENABLE_STOPPED)
    (tmp_path / "given" / "bias_enable_20p.log").write_text(ENABLE_STOPPED)
    fails(bench("bias", tmp_path), "bias_enable_20p failed")


def test_bias_enable_step_other_failure_is_not_rerun(tmp_path):
    bias(tmp_path)
    (tmp_path / "given" / "bias_enable.log").write_text("Error: unknown subckt: x1\n")
    done = bench("bias", tmp_path)
    fails(done, "bias_enable failed")
    assert "again" not in done.stdout


# ---- biasmc ----

def biasmc(tmp_path, moved=None, drop=None, ratio=1.2):
    """Nominal bias 10 and 20 uA and a 200/350/500 mV ladder; every seed
    equal to it except the values moved by (seed, name)."""
    nominal = {"pump_ua": 10.0, "ring_ua": 20.0, "vref_mv": 350.0, "vlo_mv": 200.0, "vhi_mv": 500.0}
    values = {}
    for case in range(21):
        for name, value in nominal.items():
            values[f"{name}_{case}"] = (moved or {}).get((case, name), value)
    text = log(values)
    if drop:
        text = re.sub(rf"^{drop} = .*\n", "", text, flags=re.M)
    given(tmp_path, {"biasmc_check": log({"current_ratio": ratio}), "biasmc": text})
    return bench("biasmc", tmp_path)


@pytest.mark.parametrize("first, second", [(4, 15), (15, 4)])
def test_biasmc_worst_current_either_order(tmp_path, first, second):
    done = biasmc(tmp_path, {(first, "pump_ua"): 10.8, (second, "ring_ua"): 18.2})
    found = figures(done)
    assert found["worst_current_err_pct"] == pytest.approx(9.0)
    assert found["worst_current_seed"] == second
    assert found["worst_vref_err_pct"] == pytest.approx(0)
    assert found["worst_window_err_mv"] == pytest.approx(0)


def test_biasmc_reference_and_window(tmp_path):
    found = figures(biasmc(tmp_path, {(3, "vref_mv"): 357.0, (9, "vhi_mv"): 494.0, (12, "vlo_mv"): 203.0}))
    assert found["worst_vref_err_pct"] == pytest.approx(2.0)
    assert found["worst_window_err_mv"] == pytest.approx(6.0)
    assert found["worst_current_err_pct"] == pytest.approx(0)


def test_biasmc_offsets_every_transistor_of_each_seed(tmp_path):
    figures(biasmc(tmp_path))
    copies = (tmp_path / "run" / "biasmc.params.spice").read_text()
    for seed in (1, 20):
        assert f".subckt vq_bias_seed{seed} " in copies
    devices = [line for line in copies.splitlines() if line.startswith("N")]
    assert devices and all(re.search(r" delvtrand=-?0\.\d{6}$", line) for line in devices)
    assert len({line.split("=")[-1] for line in devices}) == len(devices)


@pytest.mark.parametrize("drop, message", [("ring_ua_7", "no value of ring_ua_7"), ("vhi_mv_0", "no value of vhi_mv_0")])
def test_biasmc_missing_value_fails(tmp_path, drop, message):
    fails(biasmc(tmp_path, drop=drop), message)


def test_biasmc_dead_nominal_bias_fails(tmp_path):
    fails(biasmc(tmp_path, {(0, "ring_ua"): 0.0}), "sources no ring current")


def test_biasmc_fails_when_delvtrand_does_nothing(tmp_path):
    fails(biasmc(tmp_path, ratio=1.0), "delvtrand does not move")
