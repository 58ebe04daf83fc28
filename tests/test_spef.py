"""Tests of the SPEF capacitance scaler"""

import pathlib
import subprocess
import sys

import pytest

from measure import spef

ROOT = pathlib.Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "spef_small.spef"


def test_known_file_gives_known_output():
    text = SMALL.read_text()
    out, count = spef.scale(text, 2.0)
    changed = {(before, after) for before, after in zip(text.split("\n"), out.split("\n")) if before != after}
    print(sorted(changed))
    assert changed == {
        ("*D_NET *1 0.25", "*D_NET *1 0.5"),
        ("1 *1 0.05", "1 *1 0.1"),
        ("2 *1:1 0.125", "2 *1:1 0.25"),
        ("3 *1:1 *3:2 0.075", "3 *1:1 *3:2 0.15"),
        ("*D_NET *3 0.175", "*D_NET *3 0.35"),
        ("1 *3:1 0.1", "1 *3:1 0.2"),
        ("2 *3:2 *1:1 0.075", "2 *3:2 *1:1 0.15"),
        ("*D_NET *2 3e-2", "*D_NET *2 0.06"),
        ("1 *2:1 3e-2", "1 *2:1 0.06"),
    }
    assert count["nets"] == 3 and count["caps"] == 6
    assert count["before"] == pytest.approx(0.455)
    assert count["after"] == pytest.approx(0.91)


def capacitances(text):
    """Net totals and capacitances in file order, and the resistor lines."""
    values, resistors, section = [], [], None
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["*D_NET"]:
            values.append(float(words[2]))
        elif words[:1] in (["*CAP"], ["*RES"], ["*END"]):
            section = words[0]
        elif words and section == "*CAP":
            values.append(float(words[-1]))
        elif words and section == "*RES":
            resistors.append(line)
    return values, resistors


@pytest.mark.parametrize("factor", [1.0, 2.0, 0.5])
def test_every_capacitance_moves_by_the_factor_and_no_resistance(factor):
    before, resistors = capacitances(SMALL.read_text())
    after, kept = capacitances(spef.scale(SMALL.read_text(), factor)[0])
    assert len(after) == len(before) == 9
    assert [b / a for a, b in zip(before, after)] == pytest.approx([factor] * 9, rel=1e-9)
    assert kept == resistors


def test_command_writes_the_doubled_copy(tmp_path):
    target = tmp_path / "x2.spef"
    done = subprocess.run([sys.executable, "-m", "measure.spef", str(SMALL), str(target), "--factor", "2"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "3 nets and 6 capacitances" in done.stdout
    assert target.read_text() == spef.scale(SMALL.read_text(), 2.0)[0]


@pytest.mark.parametrize("change,message", [
    (("1 *1 0.05", "1 *1 0.0x5"), "reads '0.0x5'"),
    (("1 *1 0.05", "1 *1 -0.05"), "reads '-0.05'"),
    (("1 *1 0.05", "1 *1 nan"), "reads 'nan'"),
    (("1 *1 0.05", "1 *1 0.04:0.05:0.06"), "reads '0.04:0.05:0.06'"),
    (("2 *1:1 0.125", "2 *1:1 *3:1 *3:2 0.125"), "unparsed capacitance"),
    (("2 *1:1 0.125", "*1:1 0.125"), "unparsed capacitance"),
    (("*D_NET *3 0.175", "*D_NET *3"), "unparsed net line"),
    (("*D_NET *3 0.175", "*D_NET *3 big"), "reads 'big'"),
    (("*C_UNIT 1 FF\n", ""), "no *C_UNIT"),
    (('*SPEF "ieee 1481-1999"\n', ""), "no *SPEF header"),
    (("*D_NET *2 3e-2", "*R_NET *2 3e-2"), "reduced nets"),
    (("3 *1:1 *3:2 0.075\n*RES\n1 *1 *1:1 12.5\n2 *1:1 *4:A 8\n*END", "3 *1:1 *3:2 0.075"), "inside net *1"),
])
def test_garbled_file_fails(change, message):
    text = SMALL.read_text()
    assert change[0] in text
    with pytest.raises(spef.SpefError, match=message.replace("*", r"\*")):
        spef.scale(text.replace(change[0], change[1], 1), 2.0)


def test_truncated_or_empty_file_fails():
    text = SMALL.read_text()
    with pytest.raises(spef.SpefError, match="ends inside net"):
        spef.scale(text[:text.rindex("*END")], 2.0)
    with pytest.raises(spef.SpefError, match="no \\*D_NET"):
        spef.scale(text[:text.index("*D_NET")], 2.0)
    with pytest.raises(spef.SpefError):
        spef.scale("", 2.0)


@pytest.mark.parametrize("factor", [0.0, -2.0, float("nan")])
def test_bad_factor_fails(factor):
    with pytest.raises(spef.SpefError, match="scale factor"):
        spef.scale(SMALL.read_text(), factor)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.spef", str(tmp_path / "none.spef"),
                           str(tmp_path / "x2.spef"), "--factor", "2"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stderr)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not (tmp_path / "x2.spef").exists()
