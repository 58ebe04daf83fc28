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


FLOW_LOG = """flow: step synth
flow: done in 10.7 min, CPU 10.5 min (user and system of every step)
setup_slack_ns = 0.271303
"""


def test_flow_counts_its_cpu_as_one_run():
    seconds, count = runtime.run_seconds(FLOW_LOG)
    assert seconds == pytest.approx(630.0)
    assert count == 1


def test_bench_without_a_readable_run_fails(tmp_path, capsys):
    for bench, text in (("loop", LOG), ("flow", "flow: done in 10.7 min\n")):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    assert runtime.main([str(tmp_path)]) == 1
    assert "spec/flow/tt" in capsys.readouterr().err
