"""Log readers of benches/lib/spice.tcl"""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

LOG = """Operating point
vref = 3.500000e-01
xpfd.a = 0.1
up = 0.7
vdd#branch = -1.0e-03
note = text
"""


def nodesets(leave=""):
    script = f"source benches/lib/spice.tcl\nputs -nonewline [spice::nodesets {{{LOG}}} {{{leave}}}]\n"
    print("tcl: spice::nodesets with pattern", repr(leave))
    result = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_every_numeric_level_becomes_a_nodeset():
    assert nodesets() == ".nodeset v(vref)=3.500000e-01\n.nodeset v(xpfd.a)=0.1\n.nodeset v(up)=0.7\n"


def test_nodes_that_match_the_pattern_are_left_out():
    assert nodesets(r"^(up|dn)$|^xpfd\.") == ".nodeset v(vref)=3.500000e-01\n"
