"""Band table from ring bench logs"""

import json
import subprocess
import sys

import pytest

from measure.bandtable import TableError, dumps, make_table, read_points
from model.bands import BandTable

COMMAND = "signoff sim signoff/vane_quad.toml ring --corner tt_0p70v_25c"
HEADER = "ring: corner tt_0p70v_25c at 125 C, window 0.20 to 0.500 V\n"
ENDS = """spice: running ring_b10
ring: band 10  2.646 GHz at 0.200 V, 3.198 GHz at 0.500 V, swing 268 to 277 mV
ring: band  7  1.881 GHz at 0.200 V, 2.450 GHz at 0.500 V, swing 263 to 261 mV
ring: bands 7 to 10 cover 2.0 to 3.75 GHz
ring: bands  7 and  8 overlap 48.4 %
f_low_ghz = 1.617
"""
POINTS = """ring: band 12 at 0.500 V: 3.5680 GHz
ring: band 12 at 0.200 V: 3.0350 GHz, swing 273 mV
ring: band 12 at 0.350 V: 3.3000 GHz
"""


def test_window_ends_in_hertz():
    table = make_table(HEADER + ENDS, 0.7, COMMAND)
    assert table["bands"]["10"] == [[0.2, pytest.approx(2.646e9)], [0.5, pytest.approx(3.198e9)]]
    assert table["bands"]["7"] == [[0.2, pytest.approx(1.881e9)], [0.5, pytest.approx(2.450e9)]]
    assert (table["vdd"], table["vlo"], table["vhi"]) == (0.7, 0.2, 0.5)
    assert table["generated_by"] == "measure/bandtable.py"
    assert "125 C" in table["source"] and "tt_0p70v_25c" in table["source"] and COMMAND in table["source"]


def test_points_sorted_by_control_voltage():
    table = make_table(HEADER + POINTS, 0.7, COMMAND)
    volts = [point[0] for point in table["bands"]["12"]]
    hertz = [point[1] for point in table["bands"]["12"]]
    assert volts == [0.2, 0.35, 0.5]
    assert hertz == [pytest.approx(3.035e9), pytest.approx(3.3e9), pytest.approx(3.568e9)]


def test_both_forms_in_one_log_agree():
    text = HEADER + ENDS + "ring: band 10 at 0.200 V: 2.6460 GHz\n"
    assert make_table(text, 0.7, COMMAND)["bands"]["10"][0][1] == pytest.approx(2.646e9)


def test_table_reads_back_into_the_model():
    table = BandTable.from_dict(json.loads(dumps(make_table(HEADER + ENDS + POINTS, 0.7, COMMAND))))
    assert table.frequency_hz(10, 0.35) == pytest.approx((2.646e9 + 3.198e9) / 2)
    assert table.frequency_hz(12, 0.35) == pytest.approx(3.3e9)
    assert table.codes == [7, 10, 12]


def test_window_follows_the_supply():
    table = make_table(HEADER + ENDS, 0.665, COMMAND)
    assert table["vhi"] == pytest.approx(0.465)


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER + "ring: band 10 at 0.200 V: nan GHz\n",
    HEADER + "ring: band 10  2.646 GHz at 0.200 V, fast GHz at 0.500 V\n",
    HEADER + "ring: band 10 at 0.200 V: 2.6460 GHz\nring: band 10 at 0.200 V: 2.9000 GHz\n",
    HEADER + "ring: band 10 at 0.200 V: 2.6460 GHz\n",
    HEADER + "ring: band 40 at 0.200 V: 2.6 GHz\nring: band 40 at 0.500 V: 3.1 GHz\n",
    ENDS,
])
def test_garbled_or_short_log_fails(text):
    with pytest.raises(TableError):
        make_table(text, 0.7, COMMAND)


def test_header_is_read():
    _, corner = read_points(HEADER + ENDS)
    assert corner == ("tt_0p70v_25c", 125.0)


def test_command_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(HEADER + ENDS)
    table = tmp_path / "bands.json"
    done = subprocess.run([sys.executable, "-m", "measure.bandtable", str(log), str(table), "--vdd", "0.7",
                           "--command", COMMAND], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "2 bands, 4 points" in done.stdout
    assert BandTable.read(table).frequency_hz(7, 0.5) == pytest.approx(2.45e9)

    missing = subprocess.run([sys.executable, "-m", "measure.bandtable", str(tmp_path / "none.log"), str(table),
                              "--vdd", "0.7", "--command", COMMAND], capture_output=True, text=True)
    assert missing.returncode != 0 and "none.log" in missing.stderr


MODEL = """ring: corner tt_0p70v_25c at 25 C
ring: band 10 at 0.200 V: 2.6000 GHz
ring: band 10 at 0.500 V: 3.2000 GHz
ring: band 10 at 0.200 V: 2.7000 GHz at -40 C
ring: band 10 at 0.500 V: 3.3000 GHz at -40 C
ring: band 10 at 0.500 V: 3.1000 GHz at 125 C
ring: band 10 at 0.200 V: 2.5000 GHz at 125 C
"""


def test_points_of_another_temperature():
    command = "signoff sim signoff/vane_quad.toml model --corner tt_0p70v_25c"
    corner = make_table(MODEL, 0.7, command, bench="model bench")
    assert corner["bands"]["10"] == [[0.2, pytest.approx(2.6e9)], [0.5, pytest.approx(3.2e9)]]
    assert corner["source"].startswith("model bench, schematic, corner tt_0p70v_25c at 25 C")
    hot = make_table(MODEL, 0.7, command, temperature=125, bench="model bench")
    assert hot["bands"]["10"] == [[0.2, pytest.approx(2.5e9)], [0.5, pytest.approx(3.1e9)]]
    assert "at 125 C" in hot["source"]
    cold = make_table(MODEL, 0.7, command, temperature=-40)
    assert cold["bands"]["10"] == [[0.2, pytest.approx(2.7e9)], [0.5, pytest.approx(3.3e9)]]
    assert make_table(MODEL, 0.7, command, temperature=25)["bands"] == corner["bands"]
    with pytest.raises(TableError):
        make_table(MODEL, 0.7, command, temperature=85)


def test_band_not_timed_at_both_ends_is_left_out(capsys):
    text = MODEL + "ring: band 12 at 0.350 V: 3.3000 GHz\nring: band 12 at 0.500 V: 3.5000 GHz\n"
    text += "ring: band 14 at 0.200 V: 3.5000 GHz\n"
    table = make_table(text, 0.7, "signoff sim signoff/vane_quad.toml model --corner tt_0p70v_25c")
    assert list(table["bands"]) == ["10"]
    assert "band 12, 14 not timed at both window ends, left out" in capsys.readouterr().out
    with pytest.raises(TableError):
        make_table("ring: corner tt_0p70v_25c at 25 C\nring: band 12 at 0.350 V: 3.3000 GHz\n", 0.7, "x")
