"""Relock after standby"""

from model.cycle import Plant
from model.search import lock_voltage
from model.sequence import SequenceError, acquire, settled_since

__all__ = ["RelockError", "WAKE_CYCLES", "pins", "relock", "settled_since"]


class RelockError(ValueError):
    """A relock that never settles within the run."""


def pins(band, ratio, trim, **changes):
    values = dict(band=band, ratio=ratio, trim=trim, pump_en=1, ring_en=1, bias_en=1, div_rst_n=1,
                  vc_lo=0, vc_mid=0, vc_hi=0)
    values.update(changes)
    return values


# Ref cycles that the sequencer's WAKE state gives the ring before it releases the divider
WAKE_CYCLES = 16


def relock(bands, parameters, band, ratio, trim, standby_s=100e-6, tolerance_s=20e-12,
           settle_cycles=WAKE_CYCLES, lock_cycles=1000, run_s=2e-6):
    """Lock, hold in standby, wake and relock. Returns the time from the ref edge that
    leaves standby until the phase error stays within tolerance, and the errors after it.

    On wake the ring is enabled at once, and settle_cycles later ACQUIRE releases the divider
    and enables the pump as the cold start does (model.sequence.acquire).
    """
    period = 1 / parameters.fref_hz
    target = ratio * parameters.fref_hz
    plant = Plant(bands, parameters)
    plant.start_in_lock(band, ratio, trim, lock_voltage(bands, band, target), 0.0)
    for _ in range(lock_cycles):
        plant.edge(pins(band, ratio, trim))
    locked = plant.vctrl_v

    # Standby: pump off, ring gated, divider held
    for _ in range(round(standby_s / period)):
        plant.edge(pins(band, ratio, trim, pump_en=0, ring_en=0, div_rst_n=0))
    drifted = plant.vctrl_v

    # Wake
    if settle_cycles * period < parameters.wake_s:
        raise RelockError(f"the ring needs {parameters.wake_s * 1e9:.1f} ns to start, more than the "
                          f"{settle_cycles} cycles of the wake")
    errors = []
    for _ in range(settle_cycles):
        plant.edge(pins(band, ratio, trim, pump_en=0, div_rst_n=0))
        errors.append(plant.phase_error_s)
    try:
        acquired, _, enabled = acquire(plant, band, ratio, trim, round(run_s / period) - settle_cycles)
    except SequenceError as error:
        raise RelockError(str(error)) from None
    errors += acquired
    index = settled_since(errors, tolerance_s)
    if index is None or index > len(errors) - 50:
        raise RelockError(f"the phase error does not stay within {tolerance_s * 1e12:.0f} ps within {run_s * 1e6:.1f} us")
    return {
        "relock_s": index * period,
        "locked_v": locked,
        "drifted_v": drifted,
        "errors": errors,
        "first_error_s": next((error for error in errors if error is not None), None),
        "enabled": settle_cycles + enabled,
    }
