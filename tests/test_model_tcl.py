"""Model bench procedures on made-up netlists"""

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

BUFFER = """* cells
.subckt vq_other vdd vss a
Nx a a vss vss nmos_lvt l=20n nfin=1
.ends vq_other
.subckt vq_cml2cmos vdd vss iref inp inn out
Nbias iref iref vss vss nmos_lvt l=40n nfin=1
Ntail1 tail iref vss vss nmos_lvt l=40n nfin=5
Ntail2 tail iref vss vss nmos_lvt l=40n nfin=5
Ninp1 diffn inp tail vss nmos_lvt l=20n nfin=1
Ninp2 diffn inp tail vss nmos_lvt l=20n nfin=1
Ninn1 diffp inn tail vss nmos_lvt l=20n nfin=1
Ninn2 diffp inn tail vss nmos_lvt l=20n nfin=1
Rloadp vdd diffp {6k*rspread}
Rloadn vdd diffn {6k*rspread}
Nlatchpn1 latchp diffn vss vss nmos_lvt l=20n nfin=2
Nlatchpp1 latchp diffn vdd vdd pmos_lvt l=20n nfin=1
Ndriven1 drive latchp vss vss nmos_lvt l=20n nfin=2
Noutn1 out drive vss vss nmos_lvt l=20n nfin=4
Cw1 tail vss {cwire}
Cw4 latchp vss {cwire}
.ends vq_cml2cmos
"""


def tcl(script, tmp_path):
    path = tmp_path / "script.tcl"
    path.write_text("source benches/lib/spice.tcl\nsource benches/lib/model.tcl\n" + script)
    return subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=30)


def test_input_stage_keeps_what_loads_the_ring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BUFFER)
    done = tcl(f"puts [model::input_stage {netlist}]", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().splitlines()
    print("\n".join(lines))
    assert lines[0] == ".subckt vq_cml2cmos_input vdd vss iref inp inn out"
    assert lines[-1] == ".ends vq_cml2cmos_input"
    body = lines[1:-1]
    names = sorted(line.split()[0] for line in body)
    assert names == ["Cw1", "Cw4", "Nbias", "Ninn2", "Ninp2", "Nlatchpn1", "Nlatchpp1", "Ntail2", "Rloadn", "Rloadp"]
    # repeated instances merge into one device of their summed fins
    assert "Ninp2 diffn inp tail vss nmos_lvt l=20n nfin=2" in body
    assert "Ntail2 tail iref vss vss nmos_lvt l=40n nfin=10" in body


COUPLED = """* cells
.subckt vq_cml2cmos vdd vss en inp inn out
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 $ drives the park gates
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1
Nparkpn inp enb ap vss nmos_lvt l=20n nfin=1
Nparkpp inp en ap vdd pmos_lvt l=20n nfin=1
Nparknn inn enb an vss nmos_lvt l=20n nfin=1
Nparknp inn en an vdd pmos_lvt l=20n nfin=1
Ccp inp ap {4f*cspread}
Ccn inn an {4f*cspread}
Rfp ap bp {200k*rspread}
Rfn an bn {200k*rspread}
Ninvpn bp ap vss vss nmos_lvt l=20n nfin=1 m=4 $ a comment
Ninvnn bn an vss vss nmos_lvt l=20n nfin=1 m=4
Nxpn bp bn vss vss nmos_lvt l=20n nfin=1
Nmidn mid bn vss vss nmos_lvt l=20n nfin=1 m=3
Noutn out mid vss vss nmos_lvt l=20n nfin=4 m=2
Cw1 enb vss {cwire}
Cw2 ap vss {cwire}
Cw4 bp vss {cwire}
.ends vq_cml2cmos
"""


def test_input_stage_of_a_coupled_buffer(tmp_path):
    print("model: input stage of a buffer with coupling capacitors and park switches")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(COUPLED)
    done = tcl(f"puts [model::input_stage {netlist}]", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().splitlines()
    assert lines[0] == ".subckt vq_cml2cmos_input vdd vss en inp inn out"
    body = lines[1:-1]
    names = sorted(line.split()[0] for line in body)
    assert names == ["Ccn", "Ccp", "Cw1", "Cw2", "Cw4", "Nenbn", "Nenbp", "Ninvnn", "Ninvpn", "Nmidn",
                     "Nparknn", "Nparknp", "Nparkpn", "Nparkpp", "Nxpn", "Rfn", "Rfp"]
    assert "Ninvpn bp ap vss vss nmos_lvt l=20n nfin=1 m=4" in body


def test_input_stage_keeps_the_loads_behind_a_feedback_resistor(tmp_path):
    print("model: a coupled buffer's copy keeps what loads its inverter outputs, not the driver")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(COUPLED)
    done = tcl(f"puts [model::input_stage {netlist}]", tmp_path)
    assert done.returncode == 0, done.stderr
    body = done.stdout.strip().splitlines()[1:-1]
    assert "Nxpn bp bn vss vss nmos_lvt l=20n nfin=1" in body
    assert "Nmidn mid bn vss vss nmos_lvt l=20n nfin=1 m=3" in body
    assert "Cw4 bp vss {cwire}" in body
    assert not any(line.startswith("Noutn") for line in body)


def test_input_stage_keeps_the_wire_loads_of_what_it_drives(tmp_path):
    print("model: every net that the copy drives keeps its wire load")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(COUPLED.replace("Cw4 bp vss {cwire}", "Cw4 bp vss {cwire}\nCw6 mid vss {cwire}\nCw8 out vss {cwire}"))
    done = tcl(f"puts [model::input_stage {netlist}]", tmp_path)
    assert done.returncode == 0, done.stderr
    body = done.stdout.strip().splitlines()[1:-1]
    assert "Cw6 mid vss {cwire}" in body and "Cw1 enb vss {cwire}" in body
    assert "Cw8 out vss {cwire}" not in body


def test_input_stage_without_the_buffer_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BUFFER.split(".subckt vq_cml2cmos")[0])
    done = tcl(f"model::input_stage {netlist}", tmp_path)
    assert done.returncode != 0
    assert "no vq_cml2cmos" in done.stderr


@pytest.mark.parametrize("times,levels,expected", [
    ("{0 1e-9 2e-9}", "{0.2 0.2 0.5}", "pwl(0 0.2 2e-09 0.2 2.02e-09 0.5)"),
    ("{0 1e-9 2e-9}", "{0 0.7 0}", "pwl(0 0 1e-09 0 1.02e-09 0.7 2e-09 0.7 2.02e-09 0)"),
])
def test_pwl_steps_only_where_the_level_changes(tmp_path, times, levels, expected):
    done = tcl(f"puts [model::pwl {times} {levels}]", tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == expected


def stopped_walk(tmp_path, partial, message="doAnalyses: TRAN:  Timestep too small"):
    """A walk of three 2 ns points whose runs all stop with their step too small at 4.5 ns."""
    import sys

    import numpy as np

    netlist = tmp_path / "cells.spice"
    netlist.write_text(BUFFER)
    time = np.arange(0, 4.5e-9, 1e-12)
    frequency = np.where(time < 2e-9, 2.5e9, 3.0e9)
    phase = np.cumsum(frequency) * 1e-12
    columns = []
    for index in range(8):
        stage, negative = divmod(index, 2)
        columns += [time, 0.5 + 0.1 * np.sin(2 * np.pi * (phase - stage / 8 - (0.5 if negative else 0.0)))]
    np.savetxt(tmp_path / "partial.txt", np.column_stack(columns))
    script = f"""
source benches/lib/ring.tcl
set runs {{}}
proc spice::run_deck {{deck params name}} {{
    global runs
    if {{[string match *_levels $name]}} {{
        return "o1p = 0.1\nxring.enb = 0.7\n"
    }}
    regexp {{walk_step = (\\S+)}} $params -> step
    lappend runs $step
    file copy -force {tmp_path / "partial.txt"} [file join [spice::env SIGNOFF_DIR] $name.txt]
    error "spice: $name: {message}"
}}
set failed [catch {{model::walk window_3 {{{{10 0.35 2e-9}} {{11 0.35 2e-9}} {{11 0.5 2e-9}}}} {{}} {{}} 0 {partial}}} result]
puts "failed $failed runs $runs next [dict get $model::first_step window]"
if {{!$failed}} {{
    puts "frequencies [dict get $result frequencies] ends [dict get $result ends]"
    set runs {{}}
    catch {{model::walk window_4 {{{{11 0.5 2e-9}}}} {{}} {{}} 0 1}}
    catch {{model::walk drift_5 {{{{11 0.5 2e-9}}}} {{}} {{}} 0 1}}
    puts "then $runs"
}}
"""
    environment = {"PATH": f"{pathlib.Path(sys.executable).parent}:/usr/bin:/bin", "SIGNOFF_VDD": "0.7",
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    path = tmp_path / "script.tcl"
    path.write_text("source benches/lib/spice.tcl\nsource benches/lib/model.tcl\n" + script)
    return subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60, env=environment)


def test_partial_walk_keeps_the_points_finished_before_its_stop(tmp_path):
    done = stopped_walk(tmp_path, 1)
    assert done.returncode == 0, done.stderr
    print(done.stdout)
    assert "failed 0 runs 2p next 1" in done.stdout
    frequencies = [float(value) for value in done.stdout.split("frequencies ")[1].split(" ends")[0].split()]
    assert frequencies == pytest.approx([2.5e9, 3.0e9], rel=1e-3)
    assert "ends 2e-9 4e-9" in done.stdout
    assert "keeping the 2 points finished before" in done.stdout
    # the rest of the window starts at 1.5 ps, while another walk starts at 2 ps again
    assert "then 1.5p 2p" in done.stdout


def test_whole_walk_that_stops_at_every_step_fails(tmp_path):
    done = stopped_walk(tmp_path, 0)
    assert "failed 1 runs 2p 1.5p 1p" in done.stdout, done.stdout + done.stderr


def test_walk_whose_operating_point_fails_runs_again_at_a_smaller_step(tmp_path):
    done = stopped_walk(tmp_path, 0, "Error: Transient op failed, timestep too small")
    assert "failed 1 runs 2p 1.5p 1p" in done.stdout, done.stdout + done.stderr


def test_every_walk_starts_from_the_parked_levels(tmp_path):
    import sys

    import numpy as np

    netlist = tmp_path / "cells.spice"
    netlist.write_text(BUFFER)
    time = np.arange(0, 4.5e-9, 1e-12)
    columns = []
    for index in range(8):
        stage, negative = divmod(index, 2)
        columns += [time, 0.5 + 0.1 * np.sin(2 * np.pi * (2.5e9 * time - stage / 8 - (0.5 if negative else 0.0)))]
    np.savetxt(tmp_path / "wave.txt", np.column_stack(columns))
    script = f"""
source benches/lib/ring.tcl
set levels 0
proc spice::run_deck {{deck params name}} {{
    global levels
    if {{[string match *_levels $name]}} {{
        incr levels
        return "o1p = 0.1\\nxring.enb = 0.7\\n"
    }}
    puts "$name nodeset [regexp {{\\.nodeset v\\(o1p\\)=0\\.1\\n}} $params] temp [regexp {{\\.temp -40}} $params]"
    file copy -force {tmp_path / "wave.txt"} [file join [spice::env SIGNOFF_DIR] $name.txt]
    return ""
}}
model::walk ring_first_1 {{{{10 0.35 2e-9}} {{10 0.5 2e-9}}}}
model::walk drift_m40c_2 {{{{10 0.35 2e-9}}}} -40
puts "levels $levels"
"""
    environment = {"PATH": f"{pathlib.Path(sys.executable).parent}:/usr/bin:/bin", "SIGNOFF_VDD": "0.7",
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    path = tmp_path / "script.tcl"
    path.write_text("source benches/lib/spice.tcl\nsource benches/lib/model.tcl\n" + script)
    done = subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode == 0, done.stderr
    assert "ring_first_1 nodeset 1 temp 0" in done.stdout
    assert "drift_m40c_2 nodeset 1 temp 1" in done.stdout
    assert "levels 1" in done.stdout
