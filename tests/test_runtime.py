"""Tests of the bench run-time summary"""

import pytest

from measure import runtime

LOG = """spice: running ring_walk (ring_walk.sp)
spice: ring_walk done in 120.5 s
ring: band 12 at 0.200 V: 2.1000 GHz
spice: probe done in 9.5 s
logic: bench done in 30.0 s
logic: whole bench took 31.0 s
model: bench took 200 s
"""


def test_sums_runs_but_not_the_bench_totals():
    seconds, count = runtime.run_seconds(LOG)
    assert seconds == pytest.approx(160.0)
    assert count == 3


def test_collects_each_folder(tmp_path):
    for corner, text in (("tt", LOG), ("ss", "spice: settle done in 60 s\n")):
        folder = tmp_path / "spec" / "loop" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    rows = dict((name, seconds) for name, seconds, _ in runtime.collect(tmp_path))
    assert rows == {"spec/loop/ss": 60.0, "spec/loop/tt": 160.0}


def test_fails_without_logs(tmp_path):
    with pytest.raises(SystemExit):
        runtime.main([str(tmp_path)])
    with pytest.raises(SystemExit):
        runtime.main([str(tmp_path / "missing")])
