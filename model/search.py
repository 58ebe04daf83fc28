"""Band search and drift"""

import numpy as np

from model.bands import BandTable

RATIOS = range(8, 16)


class SearchError(ValueError):
    """A search or drift that the measured bands cannot answer."""


def target_hz(ratio, fref_hz=250e6):
    return ratio * fref_hz


def pick(bands, target, vref, codes=None):
    """The band the search settles on: the one whose frequency at vref lies nearest the target,
    or an end band that reaches the target at vlo or vhi. None when no band reaches it."""
    codes = list(codes if codes is not None else bands.codes)
    if not codes:
        raise SearchError("no band to search")
    nearest = min(codes, key=lambda band: (abs(bands.frequency_hz(band, vref) - target), band))
    low, high = bands.frequency_hz(nearest, bands.vlo), bands.frequency_hz(nearest, bands.vhi)
    if low <= target <= high:
        return nearest
    return None


def bracketed(bands, target, vref):
    """True when measured bands lie on both sides of the target at vref."""
    values = [bands.curves[band](vref) for band in bands.codes]
    return min(values) <= target <= max(values)


def estimate_band(bands, target, vref):
    """Band code, as a real number, whose frequency at vref would be the target, from the
    measured band nearest it and the frequency's proportion to the band code."""
    nearest = min(bands.codes, key=lambda band: abs(bands.curves[band](vref) - target))
    return nearest * target / bands.curves[nearest](vref)


def lock_voltage(bands, band, target):
    """Control voltage at which a band reaches the target on a rising part of its curve,
    extrapolated past the window along the secant across it."""
    volts = np.linspace(bands.vlo, bands.vhi, 301)
    frequencies = np.array([bands.frequency_hz(band, volt) for volt in volts])
    secant = (frequencies[-1] - frequencies[0]) / (volts[-1] - volts[0])
    if secant <= 0:
        raise SearchError(f"band {band} does not rise across the window")
    for index in range(volts.size - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if high > low and low <= target <= high:
            return float(volts[index] + (target - low) / (high - low) * (volts[index + 1] - volts[index]))
    if target < frequencies.min():
        return bands.vlo - (frequencies[0] - target) / secant
    if target > frequencies.max():
        return bands.vhi + (target - frequencies[-1]) / secant
    raise SearchError(f"band {band} reaches {target / 1e9:.3f} GHz only where it falls with vctrl")


def filled(raw, vref, least, vdd, vlo, vhi):
    """BandTable of the bands measured at least points, with the bands measured at vref
    alone added as the nearest full band scaled to their frequency there."""
    full = {band: sorted(points.items()) for band, points in raw.items() if len(points) >= least}
    if not full:
        raise SearchError(f"no band is measured at {least} points")
    table = BandTable(full, vdd, vlo, vhi)
    bands = dict(full)
    for band, points in raw.items():
        if band in full or round(vref, 6) not in points:
            continue
        nearest = min(full, key=lambda measured: (abs(measured - band), measured))
        scale = points[round(vref, 6)] / table.frequency_hz(nearest, vref)
        bands[band] = [(volts, hertz * scale) for volts, hertz in full[nearest]]
    return BandTable(bands, vdd, vlo, vhi)


def shifted(corner, taken):
    """The corner's curves scaled band by band to pass through the points taken at another
    temperature ({band: {vctrl: frequency}}). The scale is linear in vctrl between a band's points
    and held beyond them. A band without a point takes the scales of the nearest band that has one."""
    if not taken:
        raise SearchError("no point at the other temperature")
    scales = {}
    for band, points in taken.items():
        volts = sorted(points)
        scales[band] = (volts, [points[v] / corner.frequency_hz(band, v) for v in volts])
    bands = {}
    for band, curve in corner.curves.items():
        nearest = min(scales, key=lambda measured: (abs(measured - band), measured))
        volts, ratios = scales[nearest]
        bands[band] = [(v, hertz * float(np.interp(v, volts, ratios))) for v, hertz in zip(curve.volts, curve.hertz)]
    return BandTable(bands, corner.vdd, corner.vlo, corner.vhi)


def drift_margins(search_bands, lock_bands, window, fref_hz=250e6):
    """[(ratio, band, locked vctrl, margin)] of a search on one set of curves and a lock on another.
    The margin is the distance of the locked vctrl from the nearer window end. A ratio that
    the band nearest it at vref does not reach at the search temperature has band None."""
    vlo, vref, vhi = window
    rows = []
    for ratio in RATIOS:
        target = target_hz(ratio, fref_hz)
        band = pick(search_bands, target, vref)
        if band is None:
            rows.append((ratio, None, None, None))
            continue
        locked = lock_voltage(lock_bands, band, target)
        rows.append((ratio, band, locked, min(locked - vlo, vhi - locked)))
    return rows
