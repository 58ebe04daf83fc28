"""Sequencer start of the model's loop"""

import pytest

from model import sequence
from model.bands import BandTable
from model.cycle import LoopParameters, Plant
from model.relock import relock

PERIOD = 4e-9


def table():
    """Band 10 runs 3.0 GHz at 0.35 V with 2 GHz/V."""
    return BandTable({10: [(0.2, 2.7e9), (0.35, 3.0e9), (0.5, 3.3e9)]}, vdd=0.7, vlo=0.2, vhi=0.5)


class Recorder(Plant):
    """A plant that keeps the pins and the fb edges of every ref edge."""

    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.history = []
        self.moved = []

    def edge(self, pins):
        before = self.charge
        found = super().edge(pins)
        self.history.append((dict(pins), found))
        self.moved.append(self.charge - before)
        return found

    @property
    def charge(self):
        return self.filter.c1 * self._v1 + self.filter.c2 * self._v2


def closed(ratio, vctrl_v=0.35):
    """A plant in CLOSE: ring running at vctrl_v, divider held, preset on."""
    plant = Recorder(table(), LoopParameters(wake_s=0.0, leakage_a=0.0), vctrl_v=vctrl_v)
    for _ in range(4):
        plant.edge(sequence.pins(10, ratio, 3, vc_mid=1, div_rst_n=0))
    plant.history.clear()
    plant.moved.clear()
    return plant


@pytest.mark.parametrize("ratio, first_period", [(8, 0), (12, 1)])
def test_pump_waits_two_edges_after_the_first_divided_edge(ratio, first_period):
    # about 10 clock cycles at N = 8 and 14 at N = 12 from the release: before and after ref edge 1
    print(f"sequence: N = {ratio}, first divided edge expected in ref period {first_period}")
    plant = closed(ratio)
    _, sampled, enabled = sequence.acquire(plant, 10, ratio, 3, 12)
    periods = [index for index, (_, found) in enumerate(plant.history) if found]
    assert periods[0] == first_period
    assert sampled == first_period + 1
    assert enabled == sampled + sequence.PUMP_ENABLE_EDGES
    levels = [pins["pump_en"] for pins, _ in plant.history]
    assert levels == [0] * enabled + [1] * (12 - enabled)
    assert all(pins["div_rst_n"] == 1 for pins, _ in plant.history)


def test_first_pump_pulse_carries_the_phase_error_only():
    plant = closed(12)
    errors, _, enabled = sequence.acquire(plant, 10, 12, 3, 8)
    moved = plant.moved[enabled]
    error = errors[enabled]
    print(f"sequence: first pump pulse on {error * 1e12:.1f} ps moves {moved * 1e15:.2f} fC")
    assert 0 < error < PERIOD / 4
    assert all(abs(step) < 1e-18 for step in plant.moved[:enabled])
    icp = LoopParameters().icp_at(0.35, 3)
    assert moved == pytest.approx(icp * error, rel=0.05)
    assert moved < 0.2 * icp * PERIOD


def test_cold_start_settles_and_reports_its_edges():
    result = sequence.cold_start(table(), LoopParameters(vref_v=0.35), 10, 12, 3)
    print(f"sequence: cold start locks in {result['lock_s'] * 1e6:.3f} us, pump on from edge {result['enabled']}")
    assert result["enabled"] == result["sampled"] + sequence.PUMP_ENABLE_EDGES
    assert 0 < result["lock_s"] < result["settled_s"] < 1e-6
    assert all(abs(error) <= 20e-12 for error in result["errors"][round(result["lock_s"] / PERIOD):])
    assert all(abs(error) <= 5e-12 for error in result["errors"][round(result["settled_s"] / PERIOD):])


@pytest.mark.parametrize("phase", [0.0, 0.25, 0.9])
def test_cold_start_releases_the_divider_at_the_phase_given(phase):
    # band 10 runs 3 GHz at vref, so the first divided edge comes (14 - phase) cycles and the
    # divider's delay after the release, and ref edge 1 pairs with it
    parameters = LoopParameters(vref_v=0.35, leakage_a=0.0)
    result = sequence.cold_start(table(), parameters, 10, 12, 3, release_phase=phase)
    expected = (14 - phase) / 3e9 + parameters.fb_delay_s - PERIOD
    print(f"sequence: release at phase {phase}, first error {result['errors'][1] * 1e12:.1f} ps, "
          f"expected {expected * 1e12:.1f} ps")
    assert result["errors"][0] is None
    assert result["errors"][1] == pytest.approx(expected, abs=0.5e-12)
    assert result["frequency_hz"] == pytest.approx(3e9, rel=1e-4)


@pytest.mark.parametrize("phase", [-0.1, 1.0])
def test_cold_start_refuses_a_phase_outside_a_cycle(phase):
    with pytest.raises(sequence.SequenceError):
        sequence.cold_start(table(), LoopParameters(vref_v=0.35), 10, 12, 3, release_phase=phase)


def test_cold_start_from_off_vref_takes_longer():
    near = sequence.cold_start(table(), LoopParameters(vref_v=0.35), 10, 12, 3)["lock_s"]
    far = sequence.cold_start(table(), LoopParameters(vref_v=0.40), 10, 12, 3)["lock_s"]
    assert far > near


def test_relock_enables_the_pump_after_the_sampled_edge():
    result = relock(table(), LoopParameters(leakage_a=-2e-9, wake_s=3e-9), 10, 12, 3)
    errors = result["errors"]
    first = next(index for index, error in enumerate(errors) if error is not None)
    print(f"sequence: relock pairs its first edge at {first}, pump on from {result['enabled']}")
    assert result["enabled"] == first + 1 + sequence.PUMP_ENABLE_EDGES
    assert 0 < result["relock_s"] < 1e-6


def test_start_that_never_divides_fails():
    plant = closed(12)
    plant.disturb(frequency_scale=1e-3)
    with pytest.raises(sequence.SequenceError):
        sequence.acquire(plant, 10, 12, 3, 6)


def test_command_prints_the_cold_lock(capsys):
    volts = [0.2, 0.35, 0.5]
    code = sequence.main(["--vdd", "0.7", "--band", "10", "--ratio", "12", "--vref", "0.35",
                          "--volts", ",".join(map(str, volts)), "--ghz", "2.7,3.0,3.3",
                          "--icp", "41e-6,41e-6,41e-6", "--filter", "8e3,10e-12,0.5e-12"])
    output = capsys.readouterr().out
    assert code == 0
    assert 0 < float(output.split("cold_lock_us = ")[1].split()[0]) < float(output.split("cold_settled_us = ")[1]) < 1


def test_command_with_garbled_curve_fails(capsys):
    code = sequence.main(["--vdd", "0.7", "--band", "10", "--ratio", "12", "--vref", "0.35",
                          "--volts", "0.2,0.5", "--ghz", "2.7,x", "--icp", "41e-6,41e-6", "--filter", "8e3,10e-12,0.5e-12"])
    assert code == 1
