"""Pump trim rule against hand-worked cases"""

import math

import pytest

from model import trim


def test_counts_are_whole_feedback_edges():
    assert trim.count(3.0e9, 12) == 256
    assert trim.count(2.99e9, 12) == 255
    assert trim.count(3.0e9, 12, cycles=64) == 64


@pytest.mark.parametrize("spread,expected", [
    (51, 3),    # 8 * 51 = 408 = (5 + 3) * 51
    (102, 0),   # the ring tunes twice as far: the least current
    (34, 7),    # 408 / 12 = 34: the most current
    (45, 4),    # 9 * 45 = 405 against 10 * 45 = 450
    (58, 2),    # 7 * 58 = 406 against 8 * 58 = 464
])
def test_code_for_a_spread(spread, expected):
    assert trim.code(spread, 51) == expected


@pytest.mark.parametrize("spread,target,expected", [
    (48, 39, 1),   # 8 * 39 = 312 lies halfway between 6 * 48 and 7 * 48
    (16, 11, 0),   # 8 * 11 = 88 lies halfway between 5 * 16 and 6 * 16
])
def test_ties_go_to_the_smaller_code(spread, target, expected):
    assert trim.code(spread, target) == expected


def test_ring_that_does_not_tune_fails_calibration():
    assert trim.code(12, 51) is None
    assert trim.code(13, 51) is not None
    assert trim.code(0, 51) is None


def test_code_from_frequencies():
    spread, code = trim.code_from_frequencies(2.7e9, 3.3e9, 12)
    assert spread == math.floor(256 * 3.3 / 3.0) - math.floor(256 * 2.7 / 3.0)
    assert code == trim.code(spread)


def test_scale_of_codes():
    assert trim.scale(3) == 1.0
    assert trim.scale(0) == 0.625
    assert trim.scale(7) == 1.5
    with pytest.raises(trim.TrimError):
        trim.scale(8)


def test_garbled_inputs_fail():
    with pytest.raises(trim.TrimError):
        trim.code(51.0)
    with pytest.raises(trim.TrimError):
        trim.count(float("nan"), 12)
    with pytest.raises(trim.TrimError):
        trim.read_cases("trim: tt ratio 12 band 10 spread 51 bw_mhz 1/2 3/4\n")


def ranges(scale):
    """Bandwidth ranges of the eight codes for a band whose gain at code 3 is scale."""
    return [(12e6 * scale * trim.scale(k), 16e6 * scale * trim.scale(k)) for k in range(8)]


def test_derived_target_centres_the_bandwidths():
    # Two corners whose untrimmed gain differs by 1.6; the spread follows the gain
    cases = [("ss", 12, 17, 40, ranges(0.8)), ("ff", 12, 9, 64, ranges(1.28))]
    target, value = trim.derive(cases)
    print(f"trim: target {target}, within x {math.exp(value):.3f} of the middle")
    for _, _, _, spread, bandwidths in cases:
        low, high = bandwidths[trim.code(spread, target)]
        assert low > 10e6 and high < 20e6
    assert trim.offset(cases, target) == value
    assert all(trim.offset(cases, other) is None or trim.offset(cases, other) >= value for other in range(20, 121))
    assert trim.margin(cases, target) > 0


def test_derived_target_reads_both_orders():
    cases = [("ss", 12, 17, 40, ranges(0.8)), ("ff", 12, 9, 64, ranges(1.28))]
    assert trim.derive(cases) == trim.derive(cases[::-1])


def test_a_band_without_bandwidth_is_left_out():
    dead = [(0.0, 5e6)] * 8
    cases = [("ss", 12, 17, 40, ranges(0.8)), ("ss", 13, 18, 40, dead)]
    assert trim.derive(cases) == trim.derive(cases[:1])


def test_trim_lines_round_trip():
    line = "trim: tt_0p70v_25c ratio 12 band 10 spread 51 bw_mhz " + " ".join(
        f"{low / 1e6:.3f}/{high / 1e6:.3f}" for low, high in ranges(1.0))
    cases = trim.read_cases("other\n" + line + "\n")
    assert cases[0][:4] == ("tt_0p70v_25c", 12, 10, 51)
    assert cases[0][4][3] == pytest.approx((12e6, 16e6), rel=1e-3)
