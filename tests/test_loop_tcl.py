"""Loop bench procedures: band choice, trim code and window points"""

import pathlib
import subprocess

import numpy as np
import pytest

from model import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Ring stand-ins: the walk gives a law's frequency and logs its bands, and the
# probe reads the law scaled by a factor, as the unloaded ring reads high
STUBS = """
set ::walks {}
proc ring::probe {name points} {
    return [lmap point $points {list [expr {$::probe_factor * [ghz {*}$point]}] 0.5}]
}
proc ring::walk {name points {unit {}} {allow_dead false}} {
    lappend ::walks [lmap point $points {lindex $point 0}]
    return [lmap point $points {list [ghz {*}$point] 0.5}]
}
"""


def tcl(script, tmp_path):
    path = tmp_path / "script.tcl"
    path.write_text("source benches/lib/spice.tcl\nsource benches/lib/ring.tcl\nsource benches/lib/loop.tcl\n"
                    + script)
    print(f"tcl: running {path}")
    return subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def choose(tmp_path, law, factor=1.0, target=3e9):
    script = (STUBS + f"set ::probe_factor {factor}\nproc ghz {{band volts}} {{ return [expr {{{law}}}] }}\n"
              + f"lassign [loop::band_curve {target} {{0.2 0.35 0.5}}] band curve\n"
              + "puts \"band $band\"\nputs \"curve $curve\"\nputs \"walks [llength $::walks] [lindex $::walks end]\"\n")
    return tcl(script, tmp_path)


def fields(output, key):
    for line in output.splitlines():
        if line.startswith(key + " "):
            return line.split()[1:]
    raise AssertionError(f"no '{key}' line in {output!r}")


PROPORTIONAL = "0.2 * $band * (1 + 0.6 * ($volts - 0.35))"


def test_band_nearest_the_target_at_vref_is_walked_once(tmp_path):
    # 0.2 GHz a code at vref: band 15 gives exactly 3 GHz, and bands 15 and 16 are walked
    result = choose(tmp_path, PROPORTIONAL)
    assert result.returncode == 0, result.stderr
    assert fields(result.stdout, "band") == ["15"]
    assert fields(result.stdout, "walks") == ["1", "15", "16", "16", "15", "15", "16"]
    curve = [float(value) for value in fields(result.stdout, "curve")]
    assert curve == pytest.approx([3.0 * 0.91, 3.0, 3.0 * 1.09])


@pytest.mark.parametrize("factor, band, walks", [(1.2, "15", "3"), (0.93, "15", "2")])
def test_probe_that_reads_off_walks_again(tmp_path, factor, band, walks):
    # a probe reading 20 % high guesses bands 12 and 13, and the walks climb to 15; 7 % low, they fall from 16
    result = choose(tmp_path, PROPORTIONAL, factor)
    assert result.returncode == 0, result.stderr
    assert fields(result.stdout, "band") == [band]
    assert fields(result.stdout, "walks")[0] == walks


def test_band_search_gives_up_after_three_walks(tmp_path):
    result = choose(tmp_path, PROPORTIONAL, 1.4)
    assert result.returncode != 0
    assert "three walks" in result.stderr


@pytest.mark.parametrize("law, band", [
    # bands 14 and 15 at 2.75 and 3.25 GHz: a tie goes to the lower band
    ("(3.0 + ($band - 14.5) * 0.5) * (1 + 2.0 * ($volts - 0.35))", "14"),
    # the band below is nearer, then the band above
    ("(3.13 + ($band - 15) * 0.2) * (1 + 0.6 * ($volts - 0.35))", "14"),
    ("(2.95 + ($band - 15) * 0.2) * (1 + 0.6 * ($volts - 0.35))", "15"),
])
def test_nearest_band_and_ties(tmp_path, law, band):
    result = choose(tmp_path, law)
    assert result.returncode == 0, result.stderr
    assert fields(result.stdout, "band") == [band]


def test_band_that_misses_the_target_across_the_window_fails(tmp_path):
    # Bands 1 GHz apart that do not tune: band 3 is nearest, flat at 3.4 GHz
    result = choose(tmp_path, "1.0 * $band + 0.4 + 0.0 * $volts")
    assert result.returncode != 0
    assert "misses" in result.stderr


@pytest.mark.parametrize("low, high, ratio", [(2.80, 3.25, 12), (3.25, 2.80, 12), (2.0, 2.5, 8), (3.0, 3.03, 12)])
def test_trim_code_follows_the_model(tmp_path, low, high, ratio):
    spread, code = trim.code_from_frequencies(low * 1e9, high * 1e9, ratio)
    result = tcl(f"puts [loop::trim_code {low} {high} {ratio}]\n", tmp_path)
    if code is None:
        assert result.returncode != 0
        assert "CAL_FAIL" in result.stderr
    else:
        assert result.returncode == 0, result.stderr
        assert result.stdout.split() == [str(spread), str(code)]


def test_trim_code_known_answer(tmp_path):
    # counts 238 and 277 over 256 cycles at N = 12: spread 39, and (5 + k) * 39 nearest 8 * S_T at k
    target = 8 * trim.SPREAD_TARGET
    expected = min(range(8), key=lambda k: (abs((5 + k) * 39 - target), k))
    result = tcl("puts [loop::trim_code 2.79 3.25 12]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["39", str(expected)]
    assert expected == 7


def test_trim_code_of_garbled_frequency_fails(tmp_path):
    result = tcl("puts [loop::trim_code abc 3.25 12]\n", tmp_path)
    assert result.returncode != 0


def test_band_walks_take_the_given_steps_and_the_probe_does_not(tmp_path):
    stubs = STUBS.replace("proc ring::walk {name points {unit {}} {allow_dead false}} {\n",
                          "proc ring::walk {name points {unit {}} {allow_dead false}} {\n    puts \"walk steps $ring::steps\"\n")
    stubs = stubs.replace("proc ring::probe {name points} {\n", "proc ring::probe {name points} {\n    puts \"probe steps $ring::steps\"\n")
    script = (stubs + f"set ::probe_factor 1.0\nproc ghz {{band volts}} {{ return [expr {{{PROPORTIONAL}}}] }}\n"
              + "lassign [loop::band_curve 3e9 {0.2 0.35 0.5} {1.5p 1p}] band curve\nputs \"after $ring::steps\"\n")
    result = tcl(script, tmp_path)
    assert result.returncode == 0, result.stderr
    assert fields(result.stdout, "probe") == ["steps", "2p", "1.5p", "1p"]
    assert fields(result.stdout, "walk") == ["steps", "1.5p", "1p"]
    assert fields(result.stdout, "after") == ["2p", "1.5p", "1p"]


def test_halves_puts_midpoints_between(tmp_path):
    result = tcl("puts [loop::halves {0.2 0.33 0.5}]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [float(value) for value in result.stdout.split()] == pytest.approx([0.2, 0.265, 0.33, 0.415, 0.5])


def test_stepped_run_without_a_2ps_transient_fails(tmp_path):
    result = tcl("loop::run_stepped nothing {tran 1p 10n 0 3p}\n", tmp_path)
    assert result.returncode != 0
    assert "no 2 ps transient" in result.stderr


def test_target_just_below_the_pair_keeps_its_lower_band(tmp_path):
    # 2.99 GHz lies under band 15's 3.0 GHz, and band 14 would give 2.8 GHz, so no second walk
    result = choose(tmp_path, PROPORTIONAL, target=2.99e9)
    assert result.returncode == 0, result.stderr
    assert fields(result.stdout, "band") == ["15"]
    assert fields(result.stdout, "walks")[0] == "1"


RUNS = """
set ::decks {}
proc spice::run_deck {deck text {name ""} {levels {}}} {
    lappend ::decks $text
    if {[llength $::decks] <= $::failures} {
        error "spice: $name failed: Error: Transient op failed, timestep too small (see $name.log)"
    }
    return ok
}
"""

DECK = "Vdd vdd 0 {vdd}\\nVdrive vdrive 0 {vdd}\\nVpump pump_en 0 0\\n.control\\ntran 1p 2e-9 0 2p\\n.endc\\n"


def test_failed_operating_point_is_raised_at_once(tmp_path):
    script = RUNS + f"set ::failures 1\nloop::run_stepped hold \"{DECK}\"\n"
    result = tcl(script, tmp_path)
    assert result.returncode != 0
    assert "Transient op failed" in result.stderr
    assert "smaller one" not in result.stdout


LEVELS = (".ic v(vdd) = 0.7\\n.ic v(xpll.xbias.pbias) = 0.25\\n.ic v(xpll.xring.preff) = 0.33\\n"
          ".ic v(xpll.xck0.sharp) = 0.7\\n.ic v(xpll.xdiv.fb_d) = 0\\n.ic v(xpll.xpfd.reset) = 0.7\\n"
          ".ic v(xpll.up) = 0.7\\n.ic v(xpll.vctrl) = 0.35\\n")

HOLD = ("Vdd vdd 0 {vdd}\\n.ic v(xpll.up)=0 v(xpll.dn)=0 v(xpll.upb)=0.7 v(xpll.dnb)=0.7 v(xpll.vctrl)=0.3 "
        "v(xpll.xlpf.nz)=0.3\\n.control\\nsave v(ref)\\ntran 1p 2e-9 0 2p\\nwrdata hold.txt v(ref)\\n.endc\\n")


def test_start_levels_leave_out_the_stand_ins_and_the_detector(tmp_path):
    result = tcl(f"dict for {{node volts}} [loop::node_levels \"{LEVELS}\"] {{ puts \"$node $volts\" }}\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:-1] == ["vdd 0.7", "xpll.xbias.pbias 0.25", "xpll.xring.preff 0.33",
                                             "xpll.vctrl 0.35"]


def test_start_levels_without_the_bias_fail(tmp_path):
    result = tcl("loop::node_levels {.ic v(vdd) = 0.7}\n", tmp_path)
    assert result.returncode != 0
    assert "no bias or ring node" in result.stderr


def test_handover_starts_every_other_node_at_its_level(tmp_path):
    script = f"puts [loop::handover \"{DECK}\" [loop::node_levels \"{LEVELS}\"]]\n"
    result = tcl(script.replace("\\n.control", "\\n.ic v(xpll.vctrl)=0.3\\n.control", 1), tmp_path)
    assert result.returncode == 0, result.stderr
    assert "Vdd vdd 0 {vdd}" in result.stdout
    assert "tran 1p 2e-9 0 2p uic" in result.stdout
    assert "\n.ic v(xpll.xbias.pbias)=0.25\n.ic v(xpll.xring.preff)=0.33\n.control" in result.stdout
    assert "v(xpll.vctrl)=0.35" not in result.stdout
    assert "v(vdd)=" not in result.stdout


def test_handover_gives_no_level_to_a_node_that_a_source_holds(tmp_path):
    # vload and vdrive are held by loop_transistor.sp's own sources; a level there stops a KLU run
    levels = LEVELS.replace(".ic v(vdd) = 0.7", ".ic v(vload) = 0.7\\n.ic v(vdrive) = 0.69\\n.ic v(off) = 0")
    result = tcl(f"puts [loop::handover \"{DECK}\" [loop::node_levels \"{levels}\"]]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "v(vload)=" not in result.stdout and "v(vdrive)=" not in result.stdout and "v(off)=" not in result.stdout
    assert ".ic v(xpll.xbias.pbias)=0.25\n" in result.stdout


def test_core_levels_keep_the_bias_fold_and_pump(tmp_path):
    levels = LEVELS + ".ic v(xpll.xfold.refd) = 0.21\\n.ic v(xpll.xpump.sink) = 0.32\\n"
    result = tcl(f"puts [loop::core_levels [loop::node_levels \"{levels}\"]]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["xpll.xbias.pbias", "0.25", "xpll.xfold.refd", "0.21", "xpll.xpump.sink", "0.32"]

    result = tcl("loop::core_levels {xpll.vctrl 0.35 vdd 0.7}\n", tmp_path)
    assert result.returncode != 0
    assert "no bias, fold or pump node" in result.stderr


def test_guessed_gives_no_nodeset_to_a_node_that_a_source_holds(tmp_path):
    result = tcl(f"puts [loop::guessed \"{DECK}\" {{vload 0.7 xpll.xbias.pbias 0.25}}]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert ".nodeset v(xpll.xbias.pbias)=0.25\n.control" in result.stdout
    assert "v(vload)" not in result.stdout


def solved(tmp_path, failures, which):
    # every run_deck call fails its operating point until the given count; the stand-in levels are stubbed
    script = (RUNS + f"set ::failures {failures}\n"
              + f"proc loop::start_levels {{text {{name hold_levels}}}} {{ return [loop::node_levels \"{LEVELS}\"] }}\n"
              + f"puts \"path [loop::run_solved hold \"{DECK}\" 2p stand hold_levels {which}]\"\n"
              + "puts \"decks [llength $::decks]\"\nputs [lindex $::decks end]\n")
    return tcl(script, tmp_path)


def test_run_solved_takes_each_path_in_turn(tmp_path):
    result = solved(tmp_path, 0, "core")
    assert result.returncode == 0, result.stderr
    assert fields(result.stdout, "path") == ["solved"] and fields(result.stdout, "decks") == ["1"]

    # core nodesets carry the bias level and leave the ring's to the deck
    result = solved(tmp_path, 1, "core")
    assert result.returncode == 0, result.stderr
    assert fields(result.stdout, "path") == ["guessed"] and fields(result.stdout, "decks") == ["2"]
    assert ".nodeset v(xpll.xbias.pbias)=0.25\n.control" in result.stdout
    assert "xring" not in result.stdout.split("decks")[1]

    result = solved(tmp_path, 1, "all")
    assert result.returncode == 0, result.stderr
    assert ".nodeset v(xpll.xring.preff)=0.33\n" in result.stdout

    result = solved(tmp_path, 2, "core")
    assert result.returncode == 0, result.stderr
    assert fields(result.stdout, "path") == ["started"] and fields(result.stdout, "decks") == ["3"]
    assert "tran 1p 2e-9 0 2p uic" in result.stdout and ".ic v(xpll.xring.preff)=0.33\n" in result.stdout


def test_run_solved_fails_where_every_path_fails(tmp_path):
    result = solved(tmp_path, 3, "core")
    assert result.returncode != 0
    assert "Transient op failed" in result.stderr

    result = solved(tmp_path, 0, "some")
    assert result.returncode != 0
    assert "not core or all" in result.stderr


def test_held_nodes_are_the_transistor_deck_sources(tmp_path):
    result = tcl("puts [loop::held_nodes]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["vdd", "vdrive", "vload", "en", "off"]


def test_handover_steps_down_and_keeps_its_start(tmp_path):
    runs = ("set ::decks {}\nproc spice::run_deck {deck text {name \"\"} {levels {}}} {\n    lappend ::decks $text\n"
            "    if {[llength $::decks] == 1} { error \"spice: $name failed: Timestep too small\" }\n    return ok\n}\n")
    script = runs + f"loop::run_stepped hold [loop::handover \"{DECK}\" [loop::node_levels \"{LEVELS}\"]]\n"
    result = tcl(script + "puts [lindex $::decks end]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "tran 1p 2e-9 0 1.5p uic" in result.stdout


def test_handover_without_a_transient_fails(tmp_path):
    result = tcl(f"loop::handover {{Vdd vdd 0 {{vdd}}}} [loop::node_levels \"{LEVELS}\"]\n", tmp_path)
    assert result.returncode != 0


def test_start_levels_solve_two_picoseconds_with_the_detector_free(tmp_path):
    levels = LEVELS.replace("\\n", "\n")
    script = (f"set ::env(SIGNOFF_DIR) {tmp_path}\nproc spice::run_deck {{deck text {{name \"\"}} {{levels {{}}}}}} {{\n    puts $text\n"
              f"    set channel [open [file join {tmp_path} hold_levels.txt] w]\n"
              f"    puts $channel {{{levels}}}\n    close $channel\n}}\n"
              f"puts [dict size [loop::start_levels \"{HOLD}\"]]\n")
    result = tcl(script, tmp_path)
    assert result.returncode == 0, result.stderr
    assert ".ic v(xpll.vctrl)=0.3 v(xpll.xlpf.nz)=0.3\n" in result.stdout
    assert "v(xpll.up)=" not in result.stdout
    assert f"tran 1p 2p 0 1p\nwrnodev {tmp_path}/hold_levels.txt\n" in result.stdout
    assert "wrdata" not in result.stdout
    assert result.stdout.split()[-1] == "4"


def test_start_levels_need_a_detector_start(tmp_path):
    result = tcl(f"set ::env(SIGNOFF_DIR) {tmp_path}\nloop::start_levels \"{DECK}\"\n", tmp_path)
    assert result.returncode != 0
    assert "detector start" in result.stderr


def test_detector_free_moves_the_detector_start_to_nodesets(tmp_path):
    result = tcl(f"puts [loop::detector_free \"{HOLD}\"]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (".nodeset v(xpll.up)=0 v(xpll.dn)=0 v(xpll.upb)=0.7 v(xpll.dnb)=0.7\n"
            ".ic v(xpll.vctrl)=0.3 v(xpll.xlpf.nz)=0.3\n") in result.stdout


def test_detector_free_without_a_detector_start_fails(tmp_path):
    result = tcl(f"loop::detector_free \"{DECK}\"\n", tmp_path)
    assert result.returncode != 0


def test_other_failure_is_not_retried(tmp_path):
    script = ("proc spice::run_deck {deck text {name \"\"} {levels {}}} { error \"spice: $name failed: Error: unknown subckt\" }\n"
              + f"loop::run_stepped hold \"{DECK}\"\n")
    result = tcl(script, tmp_path)
    assert result.returncode != 0
    assert "unknown subckt" in result.stderr


def test_stepped_run_starts_at_the_given_step(tmp_path):
    runs = "set ::decks {}\nproc spice::run_deck {deck text {name \"\"} {levels {}}} {\n    lappend ::decks $text\n    return ok\n}\n"
    result = tcl(runs + f"loop::run_stepped hold \"{DECK}\" 1.5p\nputs [llength $::decks]\nputs [lindex $::decks 0]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[0] == "1"
    assert "tran 1p 2e-9 0 1.5p\n" in result.stdout
    refused = tcl(runs + f"loop::run_stepped hold \"{DECK}\" 3p\n", tmp_path)
    assert refused.returncode != 0
    assert "not one of the maximum steps" in refused.stderr


@pytest.mark.parametrize("steps, least", [(["2p"], "2p"), (["2p", "1.5p"], "1.5p"), (["1p", "2p"], "1p")])
def test_walked_step_takes_the_smallest_walk(tmp_path, steps, least):
    for index, step in enumerate(steps):
        (tmp_path / f"loop_walk_{index + 1}.params.spice").write_text(f".control\nset walk_step = {step}\n.endc\n")
    (tmp_path / "loop_walk_1_levels.params.spice").write_text(".control\nset walk_step = 1p\n.endc\n")
    result = tcl(f"set ::env(SIGNOFF_DIR) {tmp_path}\nputs [loop::walked_step]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == least


def test_walked_step_without_a_walk_fails(tmp_path):
    result = tcl(f"set ::env(SIGNOFF_DIR) {tmp_path}\nloop::walked_step\n", tmp_path)
    assert result.returncode != 0
    assert "no band walk" in result.stderr


@pytest.mark.parametrize("ghz, sampled", [(3.0, 2), (3.5, 1), (2.5, 2)])
def test_settle_enables_the_pump_two_edges_after_the_sampled_one(tmp_path, ghz, sampled):
    print(f"loop: fitted divider at {ghz} GHz, 13.65 cycles from its release")
    result = tcl(f"puts [loop::settle_times 13.65 {ghz}]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    release, first, edge, enable = (float(value) for value in result.stdout.split())
    assert release == pytest.approx(0.55e-9)
    assert first == pytest.approx(0.55e-9 + 13.65 / (ghz * 1e9))
    assert edge == sampled
    assert 0.5e-9 + (edge - 1) * 4e-9 < first < 0.5e-9 + edge * 4e-9
    assert enable == pytest.approx(0.5e-9 + (edge + 2) * 4e-9 + 50e-12)


def settle_wave(path, first):
    """ref from 0.5 ns every 4 ns and fb from first every 4 ns, as wrdata writes them."""
    time = np.arange(0, 30e-9, 5e-12)

    def clock(start):
        phase = np.where(time >= start, ((time - start) % 4e-9) < 2e-9, False)
        return 0.7 * phase

    np.savetxt(path, np.column_stack([time, clock(0.5e-9), time, clock(first)]))
    return time[-1]


@pytest.mark.parametrize("first, passes", [(5.1e-9, True), (3.9e-9, False), (9.0e-9, False)])
def test_settle_checks_its_first_divided_edge(tmp_path, first, passes):
    path = tmp_path / "settle.txt"
    stop = settle_wave(path, first)
    result = tcl(f"set ::env(SIGNOFF_VDD) 0.7\nputs [loop::check_first_edge {path} {stop} 2]\n", tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
        assert float(result.stdout) == pytest.approx(first, abs=10e-12)
    else:
        assert result.returncode != 0
        assert "falls outside ref edges 1 and 2" in result.stderr



SETTLE_RUN = ("set ::decks {}\nproc spice::run_deck {deck text {name \"\"} {levels {}}} {\n    lappend ::decks $text\n"
              "    set failure [lindex $::failures [expr {[llength $::decks] - 1}]]\n"
              "    if {$failure ne {}} { error \"spice: $name failed: $failure\" }\n    return ok\n}\n")

SETTLE_DECK = ".ic v(up)=0 v(dn)=0 v(upb)=0.7 v(dnb)=0.7 v(vctrl)=0.35 v(xlpf.nz)=0.35\\n.control\\ntran 1p 3e-7 0 4p\\n.endc\\n"


@pytest.mark.parametrize("failures, step, runs", [
    ([], "4p", 1),
    (["Timestep too small; trouble with node release_a"], "3p", 2),
    (["Error: Transient op failed", "Timestep too small; trouble with node refin_a"], "3p", 3),
    (["Timestep too small; trouble with node refin_b", "Timestep too small; trouble with node refin_a"], "2p", 3),
])
def test_settle_frees_the_detector_and_steps_down(tmp_path, failures, step, runs):
    script = SETTLE_RUN + f"set ::failures {{{' '.join('{' + failure + '}' for failure in failures)}}}\n"
    result = tcl(script + f"puts [loop::run_settle \"{SETTLE_DECK}\"]\nputs [llength $::decks]\nputs [lindex $::decks end]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.split("\n") if not line.startswith("loop: ")]
    assert lines[:2] == [step, str(runs)]
    assert f"tran 1p 3e-7 0 {step}\n" in result.stdout
    assert (".nodeset v(up)=0" in result.stdout) == any("op failed" in failure for failure in failures)


def test_settle_starts_at_the_given_step(tmp_path):
    script = SETTLE_RUN + "set ::failures {}\n"
    result = tcl(script + f"puts [loop::run_settle \"{SETTLE_DECK}\" 3p]\nputs [llength $::decks]\nputs [lindex $::decks 0]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["3p", "1"]
    assert "tran 1p 3e-7 0 3p\n" in result.stdout
    refused = tcl(script + f"loop::run_settle \"{SETTLE_DECK}\" 5p\n", tmp_path)
    assert refused.returncode != 0
    assert "not one of the settle's maximum steps" in refused.stderr


def test_settle_that_stops_at_2ps_fails(tmp_path):
    script = SETTLE_RUN + "set ::failures {{Timestep too small} {Timestep too small} {Timestep too small}}\n"
    result = tcl(script + f"loop::run_settle \"{SETTLE_DECK}\"\n", tmp_path)
    assert result.returncode != 0
    assert "Timestep too small" in result.stderr


SETTLE = """.lib run
.nodeset v(up)=0 v(dn)=0 v(upb)=0.7 v(dnb)=0.7
.ic v(vctrl)=0.35 v(xlpf.nz)=0.35
.control
tran 1p 300n 0 4p
.endc
.endl run
"""


def braced(text):
    return "{" + text + "}"


def settle_levels_run(tmp_path, levels):
    return (f"set ::env(SIGNOFF_DIR) {tmp_path}\nset ::decks {{}}\n"
            "proc spice::run_deck {deck text {name \"\"} {levels {}}} {\n    lappend ::decks $text\n"
            f"    set channel [open [file join {tmp_path} settle_levels.txt] w]\n"
            f"    puts $channel {{{levels}}}\n    close $channel\n}}\n")


def test_settle_levels_become_nodesets_without_the_detector(tmp_path):
    print("loop: settle's fallback levels from its own 2 ps start at 25 C")
    levels = ".ic v(vref) = 0.36\n.ic v(up) = 0.7\n.ic v(xpfd.a) = 0.1\n.ic v(xpump.n1) = 0.2\n.ic v(vctrl) = 0.35"
    result = tcl(settle_levels_run(tmp_path, levels)
                 + f"puts [loop::settle_levels {braced(SETTLE)}]\nputs ==\nputs [lindex $::decks 0]\n", tmp_path)
    assert result.returncode == 0, result.stderr
    deck, solve = result.stdout.split("==\n")
    assert ".nodeset v(vref)=0.36\n" in deck and ".nodeset v(xpump.n1)=0.2\n" in deck
    assert ".nodeset v(vctrl)=0.35\n" in deck
    assert "v(up)=0.7" not in deck and "xpfd." not in deck
    assert deck.index(".nodeset v(vref)") < deck.index(".control") < deck.index("tran 1p 300n")
    assert ".temp 25" in solve and f"tran 1p 2p 0 1p\nwrnodev {tmp_path}/settle_levels.txt\n" in solve
    assert ".ic v(vctrl)=0.35 v(xlpf.nz)=0.35" in solve
    assert "tran 1p 300n" not in solve and ".nodeset" not in solve


def test_settle_levels_without_vref_fail(tmp_path):
    result = tcl(settle_levels_run(tmp_path, ".ic v(xpump.n1) = 0.2") + f"loop::settle_levels {braced(SETTLE)}\n", tmp_path)
    assert result.returncode != 0
    assert "no level of vref" in result.stderr


def test_settle_levels_without_a_level_file_fail(tmp_path):
    runs = f"set ::env(SIGNOFF_DIR) {tmp_path}\nproc spice::run_deck {{deck text {{name \"\"}} {{levels {{}}}}}} {{ return ok }}\n"
    result = tcl(runs + f"loop::settle_levels {braced(SETTLE)}\n", tmp_path)
    assert result.returncode != 0
    assert "wrote no levels" in result.stderr


def test_settle_levels_without_a_control_block_fail(tmp_path):
    runs = f"set ::env(SIGNOFF_DIR) {tmp_path}\nproc spice::run_deck {{deck text {{name \"\"}} {{levels {{}}}}}} {{ return ok }}\n"
    assert tcl(runs + "loop::settle_levels {.lib run\n.endl run\n}\n", tmp_path).returncode != 0


BUFFER = """* cells
.subckt vq_cml2cmos vdd vss iref inp inn out
Nbias iref iref vss vss nmos_lvt l=40n nfin=1
Ntail1 tail iref vss vss nmos_lvt l=40n nfin=5
Ninp1 diffn inp tail vss nmos_lvt l=20n nfin=1
Ninn1 diffp inn tail vss nmos_lvt l=20n nfin=1
Rloadp vdd diffp {6k*rspread}
Rloadn vdd diffn {6k*rspread}
Noutn1 out diffn vss vss nmos_lvt l=20n nfin=4
.ends vq_cml2cmos
"""

TOP = """.subckt vq_pll vdd vss ck0 ck90
Xring vdd vss o1p o1n o2p o2n vq_ring
Xck0 vdd vss iref_cml o1p o1n ck0 vq_cml2cmos
Xck90 vdd vss iref_cml o2p o2n ck90 vq_cml2cmos
Xckd vdd vss iref_cml o1n o1p ckd vq_cml2cmos
Xdummy2 vdd vss iref_cml o2n o2p dummy2 vq_cml2cmos
Cw1 o1p vss {cwire}
Cw2 ckd vss {cwire}
Cw3 dummy2 vss {cwire}
.ends vq_pll"""


def buffers(tmp_path, form, top=TOP, netlist=BUFFER):
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist)
    script = (f"source benches/lib/model.tcl\nset ::env(SIGNOFF_NETLIST) {cells}\n"
              f"lassign [loop::buffers {{{top}}} {form}] text outputs\nputs $text\nputs \"outputs $outputs\"\n")
    return tcl(script, tmp_path)


def test_input_copies_meter_every_unread_buffer(tmp_path):
    result = buffers(tmp_path, "input")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == ".subckt vq_cml2cmos_input vdd vss iref inp inn out"
    assert "Xck0 vcopies vss iref_cml o1p o1n ck0 vq_cml2cmos_input" in lines
    assert "Xck90 vcopies vss iref_cml o2p o2n ck90 vq_cml2cmos_input" in lines
    assert "Xdummy2 vcopies vss iref_cml o2n o2p dummy2 vq_cml2cmos_input" in lines
    assert "Xckd vdd vss iref_cml o1n o1p ckd vq_cml2cmos" in lines
    # a copy leaves its output open, so its wire load goes; the others stay
    assert "Cw3 dummy2 vss {cwire}" not in lines
    assert "Cw1 o1p vss {cwire}" in lines and "Cw2 ckd vss {cwire}" in lines
    assert lines[-3:] == ["Vcopies vdd vcopies 0", ".ends vq_pll", "outputs ck0 ck90 dummy2"]


def test_whole_buffers_are_metered_alike(tmp_path):
    result = buffers(tmp_path, "whole")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "vq_cml2cmos_input" not in result.stdout
    assert "Xck0 vcopies vss iref_cml o1p o1n ck0 vq_cml2cmos" in lines
    assert "Xckd vdd vss iref_cml o1n o1p ckd vq_cml2cmos" in lines
    assert "Cw3 dummy2 vss {cwire}" in lines
    assert lines[-3:] == ["Vcopies vdd vcopies 0", ".ends vq_pll", "outputs ck0 ck90 dummy2"]


@pytest.mark.parametrize("change,message", [
    (("Xck0 vdd vss", "Xck0 vaux vss"), "runs from vaux"),
    (("o1p o1n ck0 vq_cml2cmos", "o1p ck0 vq_cml2cmos"), "5 nets for the 6 ports"),
    (("ck0 vq_cml2cmos\nXck90 vdd vss iref_cml o2p o2n ck90 vq_cml2cmos\nXckd vdd vss iref_cml o1n o1p ckd vq_cml2cmos\n"
      "Xdummy2 vdd vss iref_cml o2n o2p dummy2 vq_cml2cmos", "ck0 vq_cml2cmos_behav"), "no buffer whose output"),
])
def test_buffers_that_cannot_be_metered_fail(tmp_path, change, message):
    top = TOP.replace(*change)
    assert top != TOP
    result = buffers(tmp_path, "input", top=top)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("netlist,message", [
    (BUFFER.replace("inn out", "inn drive"), "no port vdd or out"),
    (BUFFER.replace("vq_cml2cmos", "vq_other"), "no vq_cml2cmos"),
])
def test_buffers_need_the_buffer_ports(tmp_path, netlist, message):
    result = buffers(tmp_path, "input", netlist=netlist)
    assert result.returncode != 0
    assert message in result.stderr


def test_buffers_take_no_third_form(tmp_path):
    result = buffers(tmp_path, "behavioural")
    assert result.returncode != 0
    assert "not 'behavioural'" in result.stderr


@pytest.mark.parametrize("form,loaded", [("input", []), ("whole", ["ck0", "ck90", "ck180", "ck270"])])
def test_clock_loads_sit_on_whole_buffers_only(tmp_path, form, loaded):
    cells = tmp_path / "cells.spice"
    cells.write_text(BUFFER)
    script = (f"source benches/lib/model.tcl\nset ::env(SIGNOFF_NETLIST) {cells}\nset ::env(SIGNOFF_VDD) 0.7\n"
              f"puts [loop::transistor_deck 15 12 0.32 5e-9 {{}} {{0 0 0 20p 20p 1 2}} w.txt {{}} 4 {form}]\n")
    result = tcl(script, tmp_path)
    assert result.returncode == 0, result.stderr
    section = result.stdout.split(".lib loads\n")[1].split(".endl loads")[0]
    assert sorted({line.split()[1] for line in section.splitlines() if line.startswith("Cl_")}) == sorted(loaded)
    assert "let supply = -i(vdd) - i(v.xpll.vcopies)" in result.stdout
    assert "Vcopies vdd vcopies 0\n.ends vq_pll" in result.stdout


def test_stand_in_buffers_keep_the_metered_supply(tmp_path):
    script = ("set ::env(SIGNOFF_VDD) 0.7\n"
              "puts [loop::transistor_deck 15 12 0.32 5e-9 {} {0 0 0 20p 20p 1 2} w.txt {vq_cml2cmos vq_divchain} 4]\n")
    result = tcl(script, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "Vcopies vdd vcopies 0\n.ends vq_pll" in result.stdout
    assert "vq_cml2cmos_input" not in result.stdout
    assert result.stdout.count("Cl_ck") == 4


def test_guessed_gives_free_nodes_their_levels_as_nodesets(tmp_path):
    script = f"puts [loop::guessed \"{DECK}\" [loop::node_levels \"{LEVELS}\"]]\n"
    result = tcl(script.replace("\\n.control", "\\n.ic v(xpll.vctrl)=0.3\\n.control", 1), tmp_path)
    assert result.returncode == 0, result.stderr
    assert "tran 1p 2e-9 0 2p\n" in result.stdout
    assert "\n.nodeset v(xpll.xbias.pbias)=0.25\n.nodeset v(xpll.xring.preff)=0.33\n.control" in result.stdout
    assert "v(vdd)=" not in result.stdout
    assert "v(xpll.vctrl)=0.35" not in result.stdout
    refused = tcl("loop::guessed {tran 1p 2e-9 0 2p} {vdd 0.7}\n", tmp_path)
    assert refused.returncode != 0
    assert "no control block" in refused.stderr
