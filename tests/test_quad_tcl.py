"""Quad bench procedures: the search for 3.75 GHz and the sample copies"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def tcl(script, tmp_path):
    path = tmp_path / "script.tcl"
    path.write_text("source benches/lib/quad.tcl\n" + script)
    print(f"tcl: running {path}")
    return subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def search(tmp_path, law, limit=8, start=18):
    script = (f"set ::calls 0\nproc measure {{band volts}} {{ incr ::calls; return [expr {{{law}}}] }}\n"
              f"puts \"found [quad::search measure {{0.2 0.5}} {limit} {start}]\"\nputs \"calls $::calls\"\n")
    return tcl(script, tmp_path)


def found(result):
    for line in result.stdout.splitlines():
        if line.startswith("found "):
            return [float(value) for value in line.split()[1:]]
    raise AssertionError(f"no result in {result.stdout!r} {result.stderr!r}")



def test_search_lands_within_tolerance(tmp_path):
    result = search(tmp_path, "0.2e9 * $band * (1 + 0.67 * ($volts - 0.35))")
    band, vctrl, frequency = found(result)
    assert band == 19
    assert abs(frequency / 3.75e9 - 1) <= 0.002
    assert abs(0.2e9 * 19 * (1 + 0.67 * (vctrl - 0.35)) - frequency) < 1e3


def test_search_from_a_far_band(tmp_path):
    print("quad: from band 4 on a ring of 0.15 GHz per band code")
    band, _, frequency = found(search(tmp_path, "0.15e9 * $band * (1 + 0.5 * ($volts - 0.35))", start=4))
    assert band == 25
    assert abs(frequency / 3.75e9 - 1) <= 0.002


def test_search_is_bounded_by_its_run_count(tmp_path):
    print("quad: a search that cannot converge within two runs")
    result = search(tmp_path, "0.2e9 * $band * (1 + 0.67 * ($volts - 0.35))", limit=2, start=10)
    assert result.returncode != 0
    assert "within 2 runs" in result.stderr


def test_search_fails_outside_the_window(tmp_path):
    print("quad: a ring too slow for any band")
    result = search(tmp_path, "0.05e9 * $band * (1 + 0.67 * ($volts - 0.35))")
    assert result.returncode != 0


def test_search_fails_on_a_falling_gain(tmp_path):
    result = search(tmp_path, "0.2e9 * $band * (1 - 0.67 * ($volts - 0.35))")
    assert result.returncode != 0
    assert "does not rise" in result.stderr


def test_copies_offset_every_cell(tmp_path):
    print("quad: seeded copies carry offsets, the nominal copies none")
    cells = tmp_path / "cells.sp"
    cells.write_text("".join(f".subckt {cell} a b\nN1 a b 0 0 nmos_lvt l=20n nfin=1\n.ends\n"
                             for cell in ("vq_bias", "vq_ring", "vq_cml2cmos")))
    script = (f"mismatch::read_cells {cells}\nexpr {{srand(7)}}\nputs [quad::copies 0.010]\n"
              "puts \"counts [mismatch::counts]\"\nputs [quad::copies 0.0]\n")
    result = tcl(script, tmp_path)
    assert result.returncode == 0, result.stderr
    text = result.stdout
    for name in ("vq_bias_quad", "vq_ring_quad", "vq_cml2cmos_ck0", "vq_cml2cmos_ck270", "vq_cml2cmos_dummy4n"):
        assert f".subckt {name} " in text
    assert "counts vq_bias 1 vq_ring 1 vq_cml2cmos 8" in text
    seeded, nominal = text.split("counts")
    zero = re.compile(r"delvtrand=-?0\.000000\b")
    assert len(zero.findall(seeded)) == 0
    assert len(zero.findall(nominal)) == 10


def test_copies_of_one_block_share_the_draws(tmp_path):
    print("quad: offsets on the ring alone match the ring's offsets of the whole draw")
    cells = tmp_path / "cells.sp"
    cells.write_text("".join(f".subckt {cell} a b\nN1 a b 0 0 nmos_lvt l=20n nfin=1\n.ends\n"
                             for cell in ("vq_bias", "vq_ring", "vq_cml2cmos")))
    script = (f"mismatch::read_cells {cells}\nexpr {{srand(7)}}\nputs [quad::copies 0.010]\nputs split\n"
              "expr {srand(7)}\nputs [quad::copies 0.010 vq_ring]\n")
    result = tcl(script, tmp_path)
    assert result.returncode == 0, result.stderr
    whole, ring = result.stdout.split("split")
    offsets = re.compile(r"\.subckt (\S+).*?delvtrand=(-?[\d.]+)", re.S)
    whole, ring = dict(offsets.findall(whole)), dict(offsets.findall(ring))
    assert ring["vq_ring_quad"] == whole["vq_ring_quad"] != "0.000000"
    assert abs(float(ring["vq_bias_quad"])) == 0.0
    assert abs(float(ring["vq_cml2cmos_ck0"])) == 0.0


def test_copies_reject_an_unknown_cell(tmp_path):
    result = tcl("quad::copies 0.010 nokit_cell\n", tmp_path)
    assert result.returncode != 0
    assert "nokit_cell" in result.stderr
