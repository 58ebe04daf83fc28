"""Quadrature measurement against clocks with known spacing and duty"""

import numpy as np
import pytest

from measure import quad
from measure.waveform import MeasureError

FREQUENCY = 3.75e9
PERIOD = 1 / FREQUENCY
VDD = 0.7


def clock(time, delay, duty=0.5, edge=15e-12, period=PERIOD):
    """A clock with linear edges; both crossings of vdd/2 lie half an edge after their start."""
    position = (time - delay) % period
    rise = np.clip(position / edge, 0.0, 1.0)
    fall = np.clip((position - duty * period) / edge, 0.0, 1.0)
    return VDD * (rise - fall)


def waves(delays_deg=(0, 90, 180, 270), duties=(0.5, 0.5, 0.5, 0.5), stop=2e-9, names=quad.PHASES):
    time = np.linspace(0, stop, 40001)
    return {name: (time, clock(time, 50e-12 + delay / 360 * PERIOD, duty))
            for name, delay, duty in zip(names, delays_deg, duties)}


def write(path, table):
    columns = []
    for name in quad.PHASES:
        columns += list(table[name])
    np.savetxt(path, np.column_stack(columns))


def test_ideal_quadrature():
    print("quad: ideal clocks give 90 deg and 50 %")
    result = quad.quadrature(waves(), VDD, 0.5e-9, 3)
    assert result["frequency_hz"] == pytest.approx(FREQUENCY, rel=1e-4)
    assert result["spacings"] == pytest.approx([90.0] * 4, abs=0.05)
    assert result["duties"] == pytest.approx([50.0] * 4, abs=0.05)


def test_known_spacing_and_duty():
    print("quad: ck90 at 93 deg, ck180 at 181 deg and 45 % duty")
    result = quad.quadrature(waves((0, 93, 181, 270), (0.5, 0.5, 0.45, 0.5)), VDD, 0.5e-9, 3)
    assert result["spacings"] == pytest.approx([93.0, 88.0, 89.0, 90.0], abs=0.05)
    assert result["duties"] == pytest.approx([50.0, 50.0, 45.0, 50.0], abs=0.05)
    assert quad.worst(result["spacings"], 90.0) == (0, pytest.approx(3.0, abs=0.05))
    assert quad.worst(result["duties"], 50.0) == (2, pytest.approx(5.0, abs=0.05))


def test_swapped_ck90_and_ck270_show_a_large_error():
    print("quad: ck90 and ck270 swapped")
    result = quad.quadrature(waves((0, 270, 180, 90)), VDD, 0.5e-9, 3)
    assert quad.worst(result["spacings"], 90.0)[1] == pytest.approx(180.0, abs=0.1)


def test_worst_over_phases_in_both_orders():
    print("quad: the worst phase is found wherever it sits")
    assert quad.worst([90.5, 88.0, 90.0, 91.5], 90.0) == (1, pytest.approx(2.0))
    assert quad.worst([91.5, 90.0, 88.0, 90.5], 90.0) == (2, pytest.approx(2.0))
    assert quad.worst([49.0, 52.5], 50.0) == (1, pytest.approx(2.5))
    assert quad.worst([52.5, 49.0], 50.0) == (0, pytest.approx(2.5))


def test_worst_over_seeds_in_both_orders(tmp_path):
    print("quad: the worst seed is found in either order")
    first = tmp_path / "first.txt"
    first.write_text("# seed phase_err_deg duty_err_pct\n5 0.4 1.2\n9 1.3 0.2\n")
    second = tmp_path / "second.txt"
    second.write_text("9 1.3 0.2\n5 0.4 1.2\n")
    for path in (first, second):
        result = quad.worst_seeds(quad.read_seeds([path]))
        assert (result["phase_seed"], result["duty_seed"]) == (9, 5)
        assert result["phase_err_deg"] == pytest.approx(1.3)
        assert result["duty_err_pct"] == pytest.approx(1.2)


def test_seed_tables_join_and_reject_repeats(tmp_path):
    one = tmp_path / "one.txt"
    one.write_text("1 0.1 0.2\n")
    two = tmp_path / "two.txt"
    two.write_text("2 0.3 0.1\n")
    assert quad.worst_seeds(quad.read_seeds([one, two]))["phase_seed"] == 2
    with pytest.raises(MeasureError):
        quad.read_seeds([one, one])


@pytest.mark.parametrize("text", ["", "# only a comment\n", "1 0.1\n", "1 nan 0.2\n", "x 0.1 0.2\n", "1 0.1 0.2 7\n"])
def test_garbled_seed_table_fails(tmp_path, text):
    path = tmp_path / "seeds.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        quad.read_seeds([path])


def test_missing_seed_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        quad.read_seeds([tmp_path / "none.txt"])


def test_missing_clock_fails():
    table = waves()
    del table["ck180"]
    with pytest.raises(MeasureError):
        quad.quadrature(table, VDD, 0.5e-9, 3)


@pytest.mark.parametrize("name, wave", [
    ("ck270 stuck low", lambda time: np.zeros_like(time)),
    ("ck90 at twice the frequency", lambda time: clock(time, 0.0, period=PERIOD / 2)),
])
def test_garbled_clock_fails(name, wave):
    print(f"quad: {name}")
    table = waves()
    clock_name = name.split()[0]
    table[clock_name] = (table[clock_name][0], wave(table[clock_name][0]))
    with pytest.raises(MeasureError):
        quad.quadrature(table, VDD, 0.5e-9, 3)


def test_too_few_cycles_fail():
    with pytest.raises(MeasureError):
        quad.quadrature(waves(), VDD, 1.2e-9, 3)


def test_command_line_reads_a_wave(tmp_path, capsys):
    path = tmp_path / "quad.txt"
    write(path, waves((0, 91, 183, 270)))
    assert quad.main(["wave", str(path), "--vdd", "0.7", "--stop", "2e-9", "--start", "0.5e-9", "--cycles", "3"]) == 0
    output = capsys.readouterr().out
    assert "phase_err_deg = 3.0" in output
    assert "phase_err_pair = 2" in output


def test_command_line_fails_on_a_short_or_garbled_wave(tmp_path):
    path = tmp_path / "quad.txt"
    write(path, waves())
    assert quad.main(["wave", str(path), "--vdd", "0.7", "--stop", "3e-9", "--start", "0.5e-9", "--cycles", "3"]) == 1
    path.write_text("0 0.1 0 0.2\ngarbled\n")
    assert quad.main(["wave", str(path), "--vdd", "0.7", "--stop", "2e-9", "--start", "0.5e-9", "--cycles", "3"]) == 1
    assert quad.main(["wave", str(tmp_path / "none.txt"), "--vdd", "0.7", "--stop", "2e-9",
                      "--start", "0.5e-9", "--cycles", "3"]) == 1


def test_settle_finds_a_late_step(tmp_path, capsys):
    print("quad: ck90 steps from 95 to 90 deg after 0.8 ns")
    table = waves()
    time = table["ck90"][0]
    early = clock(time, 50e-12 + 95 / 360 * PERIOD)
    table["ck90"] = (time, np.where(time < 0.8e-9, early, table["ck90"][1]))
    path = tmp_path / "quad.txt"
    write(path, table)
    assert quad.main(["settle", str(path), "--vdd", "0.7", "--stop", "2e-9", "--enable", "0"]) == 0
    settle = float(capsys.readouterr().out.split("settle_ns = ")[1])
    assert 0.6 < settle < 1.1


def chunk(folder, name, corner, rows, log=""):
    table = folder / name / "spec" / "quad" / corner
    table.mkdir(parents=True)
    (table / "quad_seeds.txt").write_text("# seed phase_err_deg duty_err_pct\n" + rows)
    (folder / f"{name}.txt").write_text(log)


def test_report_names_worst_seeds_and_failures(tmp_path):
    print("quad: a report over two chunks, one with a failed seed, and a chunk that left no table")
    corner = "tt_0p70v_25c"
    chunk(tmp_path, "chunk0", corner, "1 0.5 0.3\n2 1.7 0.1\n")
    chunk(tmp_path, "chunk1", corner, "3 0.2 0.9\n", "quad: seed 4 failed: timestep too small\n")
    (tmp_path / "chunk2.txt").write_text("quad: no band and vctrl within 8 runs\n")
    output = tmp_path / "quad200.md"
    plot = tmp_path / "quad200.png"
    quad.report({corner: tmp_path}, "Quadrature over 4 seeds", "make quad200", output, plot)
    text = output.read_text()
    assert "| spacing error (deg) | 1.7000 | 2 |" in text
    assert "| duty error (%) | 0.9000 | 3 |" in text
    assert "Failed seeds: 4." in text
    assert "Chunks that left no seed table: chunk2." in text
    assert plot.stat().st_size > 1000


def test_report_without_chunks_fails(tmp_path):
    with pytest.raises(MeasureError):
        quad.report({"tt_0p70v_25c": tmp_path}, "none", "make quad200", tmp_path / "a.md", tmp_path / "a.png")
