"""Register package and table from the register description"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))

import regtool  # noqa: E402

GOOD = """
addr_width = 4
data_width = 8

[[register]]
name = "DIV"
offset = 0x1
summary = "Divide ratio"

  [[register.field]]
  name = "N"
  bits = [3, 0]
  access = "rw"
  reset = 12
  min = 8
  max = 15
  summary = "Divide ratio N."

[[register]]
name = "STATUS"
offset = 0x3
summary = "Status"

  [[register.field]]
  name = "LOL"
  bits = [1, 1]
  access = "w1c"
  reset = 0
  summary = "Loss of lock."
"""


def describe(tmp_path, text):
    path = tmp_path / "regs.toml"
    path.write_text(text)
    return regtool.load(path)


def test_committed_outputs_match_the_description():
    done = subprocess.run([sys.executable, str(ROOT / "rtl" / "regtool.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_package_constants(tmp_path):
    text = regtool.package(describe(tmp_path, GOOD))
    assert "DIV_OFFSET = 4'h1;" in text
    assert "DIV_RESVAL = 8'h0c;" in text
    assert "DIV_RW_MASK = 8'h0f;" in text
    assert "DIV_RESERVED_MASK = 8'hf0;" in text
    assert "STATUS_W1C_MASK = 8'h02;" in text
    assert "STATUS_RESERVED_MASK = 8'hfd;" in text
    assert "data[3:0] >= 4'd8" in text
    assert "data[3:0] <= 4'd15" not in text


def test_table_rows(tmp_path):
    text = regtool.table(describe(tmp_path, GOOD))
    assert "   * - 0x1\n     - DIV\n     - 7:4\n     - (reserved)" in text
    assert "     - 3:0\n     - N\n     - read/write\n     - 12\n" in text
    assert "     - 1\n     - LOL\n     - write 1 to clear\n" in text


@pytest.mark.parametrize("old, new", [
    ("reset = 12", "reset = 3"),
    ("offset = 0x3", "offset = 0x1"),
    ("offset = 0x3", "offset = 0x13"),
    ('access = "w1c"', 'access = "wo"'),
    ("bits = [3, 0]", "bits = [8, 0]"),
    ("max = 15", "max = 16"),
])
def test_bad_description_fails(tmp_path, old, new):
    with pytest.raises(regtool.DescriptionError):
        describe(tmp_path, GOOD.replace(old, new, 1))


def test_overlapping_fields_fail(tmp_path):
    text = GOOD + """
  [[register.field]]
  name = "AGAIN"
  bits = [1, 0]
  access = "ro"
  summary = "Overlaps LOL."
"""
    with pytest.raises(regtool.DescriptionError):
        describe(tmp_path, text)


def test_missing_description_fails(tmp_path):
    with pytest.raises(regtool.DescriptionError):
        regtool.load(tmp_path / "none.toml")
