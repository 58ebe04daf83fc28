"""Relock and band search on made-up curves"""

import pytest

from model import search
from model.bands import BandTable
from model.cycle import LoopParameters
from model.relock import RelockError, relock, settled_since


def table(scale=1.0):
    """Bands 8 to 15 of a ring at 0.3 GHz a band and vref, 2 GHz/V at band 10."""
    bands = {}
    for band in range(8, 16):
        bands[band] = [(volts, scale * band * 0.1e9 * (3 + (volts - 0.35) / 0.15)) for volts in (0.2, 0.275, 0.35, 0.425, 0.5)]
    return BandTable(bands, vdd=0.7, vlo=0.2, vhi=0.5)


def test_settled_since_takes_the_last_excursion():
    assert settled_since([50e-12, 30e-12, 10e-12, -25e-12, 5e-12, 1e-12], 20e-12) == 4
    assert settled_since([5e-12, -5e-12], 20e-12) == 0
    assert settled_since([5e-12, None, 5e-12], 20e-12) == 2
    assert settled_since([5e-12, 30e-12], 20e-12) is None


def test_relock_after_standby():
    print("relock: band 10, N = 12, 100 us standby")
    result = relock(table(), LoopParameters(leakage_a=-2e-9, wake_s=3e-9), 10, 12, 3)
    print(f"relock: {result['relock_s'] * 1e6:.3f} us, first error {result['first_error_s'] * 1e12:.0f} ps")
    assert result["drifted_v"] - result["locked_v"] == pytest.approx(-2e-9 * 100e-6 / 10.5e-12, rel=1e-2)
    assert 0.05e-6 < result["relock_s"] < 1e-6
    # the pump waits for the first divided edge, which comes late by the divider's latency beyond one period
    assert 0 < result["first_error_s"] < 2e-9


@pytest.mark.parametrize("leakage", [5e-9, -20e-9])
def test_more_leakage_takes_longer(leakage):
    quiet = relock(table(), LoopParameters(leakage_a=0.0), 10, 12, 3)["relock_s"]
    leaky = relock(table(), LoopParameters(leakage_a=leakage), 10, 12, 3)["relock_s"]
    assert leaky > quiet


def test_weaker_pump_takes_longer():
    strong = relock(table(), LoopParameters(icp_a=41e-6), 10, 12, 3)["relock_s"]
    weak = relock(table(), LoopParameters(icp_a=10e-6), 10, 12, 3)["relock_s"]
    assert weak > strong


def test_relock_that_never_settles_fails():
    with pytest.raises(RelockError):
        relock(table(), LoopParameters(), 10, 12, 3, tolerance_s=0.01e-12, run_s=0.5e-6)


def test_search_picks_the_nearest_band():
    bands = table()
    assert search.pick(bands, 3.0e9, 0.35) == 10
    assert search.pick(bands, 3.1e9, 0.35) == 10
    assert search.pick(bands, 3.2e9, 0.35) == 11
    assert search.pick(bands, 10e9, 0.35) is None


def test_drift_margin_of_a_warmer_ring():
    shape = table()
    # 5 % slower at the lock temperature: N = 12 in band 10 moves up by 3.0/2.85 - 1 of 0.45 V
    taken = {band: {0.35: 0.95 * shape.frequency_hz(band, 0.35)} for band in shape.codes}
    warm = search.shifted(shape, taken)
    rows = search.drift_margins(shape, warm, (0.2, 0.35, 0.5))
    by_ratio = {ratio: (band, locked, margin) for ratio, band, locked, margin in rows}
    band, locked, margin = by_ratio[12]
    assert band == 10
    assert locked == pytest.approx(0.35 + 0.45 * (3.0 / 2.85 - 1), abs=1e-3)
    assert margin == pytest.approx(0.5 - locked, abs=1e-9)


def test_drift_beyond_the_window_is_negative():
    shape = table()
    taken = {band: {0.35: 0.6 * shape.frequency_hz(band, 0.35)} for band in shape.codes}
    rows = search.drift_margins(shape, search.shifted(shape, taken), (0.2, 0.35, 0.5))
    assert min(margin for _, _, _, margin in rows) < 0


def test_band_without_a_point_takes_its_neighbours_scale():
    shape = table()
    warm = search.shifted(shape, {9: {0.35: 0.9 * shape.frequency_hz(9, 0.35)},
                                  12: {0.35: 0.8 * shape.frequency_hz(12, 0.35)}})
    assert warm.frequency_hz(10, 0.35) == pytest.approx(0.9 * shape.frequency_hz(10, 0.35))
    assert warm.frequency_hz(11, 0.35) == pytest.approx(0.8 * shape.frequency_hz(11, 0.35))


def test_scale_follows_the_points_across_the_window():
    shape = table()
    # 2 % fast at vlo and 6 % fast at vhi: 4 % at vref, and held beyond the points
    taken = {10: {0.2: 1.02 * shape.frequency_hz(10, 0.2), 0.5: 1.06 * shape.frequency_hz(10, 0.5)}}
    warm = search.shifted(shape, taken)
    assert warm.frequency_hz(10, 0.2) == pytest.approx(1.02 * shape.frequency_hz(10, 0.2))
    assert warm.frequency_hz(10, 0.35) == pytest.approx(1.04 * shape.frequency_hz(10, 0.35))
    assert warm.frequency_hz(10, 0.5) == pytest.approx(1.06 * shape.frequency_hz(10, 0.5))
    reversed_points = {10: {0.5: 1.06 * shape.frequency_hz(10, 0.5), 0.2: 1.02 * shape.frequency_hz(10, 0.2)}}
    assert search.shifted(shape, reversed_points).frequency_hz(10, 0.275) == pytest.approx(
        1.03 * shape.frequency_hz(10, 0.275))


def test_drift_without_points_fails():
    with pytest.raises(search.SearchError):
        search.shifted(table(), {})


def test_lock_voltage_takes_the_rising_part_of_a_dipping_band():
    bands = BandTable({15: [(0.2, 2.665e9), (0.275, 2.652e9), (0.35, 2.712e9), (0.425, 2.743e9), (0.5, 2.85e9)]},
                      vdd=0.7, vlo=0.2, vhi=0.5)
    assert search.lock_voltage(bands, 15, 2.8e9) == pytest.approx(0.425 + 0.075 * 57 / 107, abs=1e-3)
    assert search.lock_voltage(bands, 15, 2.7e9) == pytest.approx(0.275 + 0.075 * 48 / 60, abs=1e-3)
    assert search.lock_voltage(bands, 15, 2.6e9) < 0.2
    falling = BandTable({15: [(0.2, 2.8e9), (0.35, 2.6e9), (0.5, 2.9e9)]}, vdd=0.7, vlo=0.2, vhi=0.5)
    assert search.lock_voltage(falling, 15, 2.7e9) == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(search.SearchError):
        search.lock_voltage(BandTable({15: [(0.2, 2.8e9), (0.5, 2.7e9)]}, vdd=0.7, vlo=0.2, vhi=0.5), 15, 2.75e9)
