"""Sequencer start of the loop"""

import argparse
import dataclasses
import sys

from model.bands import BandTable
from model.cycle import LoopParameters, Plant

# pump_en rises this many ref edges after edge e, the first ref edge after the first divided
# edge: the fb count reaches the ref domain through a two-flop Gray synchroniser (its second
# stage on e + 1) and the pin is registered once more (vq_sequencer, ACQUIRE)
PUMP_ENABLE_EDGES = 2

# CLOSE holds vctrl at vref with the ring running; the plant starts there, so a few
# cycles cover the ring's wake
CLOSE_CYCLES = 8

LOCK_TOLERANCE_S = 20e-12

# A start counts as settled once its phase error stays within this share of the lock tolerance
SETTLED_SHARE = 0.25


class SequenceError(ValueError):
    """A start that never enables the pump or never settles."""


def loop_parameters(gain_ratio=1.0, **values):
    """LoopParameters with the detector-pump gain over Icp near lock, where the model takes one."""
    if "gain_ratio" in {field.name for field in dataclasses.fields(LoopParameters)}:
        values["gain_ratio"] = gain_ratio
    elif gain_ratio != 1.0:
        raise SequenceError(f"LoopParameters takes no gain_ratio, so a detector-pump gain of {gain_ratio} x Icp cannot be modelled")
    return LoopParameters(**values)


def pins(band, ratio, trim, **changes):
    values = dict(band=band, ratio=ratio, trim=trim, pump_en=0, ring_en=1, bias_en=1, div_rst_n=1,
                  vc_lo=0, vc_mid=0, vc_hi=0)
    values.update(changes)
    return values


def settled_since(errors, tolerance_s):
    """Index of the first error from which every later one stays within tolerance, or None."""
    for index in range(len(errors) - 1, -1, -1):
        error = errors[index]
        if error is None or abs(error) > tolerance_s:
            return index + 1 if index + 1 < len(errors) else None
    return 0


def acquire(plant, band, ratio, trim, cycles):
    """ACQUIRE from the ref edge that enters it (edge 0): the divider released on edge 0,
    the pump enabled on edge e + PUMP_ENABLE_EDGES. Returns the phase error after each edge,
    e, and the edge that enabled the pump."""
    sampled = None
    enabled = None
    errors = []
    for index in range(cycles):
        pump = sampled is not None and index >= sampled + PUMP_ENABLE_EDGES
        if pump and enabled is None:
            enabled = index
        found = plant.edge(pins(band, ratio, trim, pump_en=int(pump)))
        if found and sampled is None:
            sampled = index + 1
        errors.append(plant.phase_error_s)
    if enabled is None:
        raise SequenceError(f"no divided edge enabled the pump within {cycles} ref cycles of the release")
    return errors, sampled, enabled


def cold_start(bands, parameters, band, ratio, trim, run_s=2e-6, tolerance_s=LOCK_TOLERANCE_S, release_phase=None):
    """CLOSE with vctrl at vref and the ring running, then ACQUIRE. Returns the time from the
    ref edge that enters ACQUIRE until the phase error stays within tolerance, the time until
    it stays within SETTLED_SHARE of it, e, the pump's enabling edge, the errors and the ring's
    frequency at the end.

    The first divided edge, and so the lock time, depends on the ring's phase when the divider
    is released. release_phase (a fraction of a cycle) sets that phase; without it the phase is
    what eight CLOSE cycles from the ring's start leave."""
    period = 1 / parameters.fref_hz
    vref = parameters.vref_v if parameters.vref_v is not None else (bands.vlo + bands.vhi) / 2
    plant = Plant(bands, parameters, vctrl_v=vref)
    for _ in range(CLOSE_CYCLES):
        plant.edge(pins(band, ratio, trim, vc_mid=1, div_rst_n=0))
    if release_phase is not None:
        if not 0 <= release_phase < 1:
            raise SequenceError(f"a release phase of {release_phase} is not a fraction of a cycle")
        plant.disturb(phase_s=((plant.ring_phase - release_phase) % 1) / plant.frequency_hz)
    errors, sampled, enabled = acquire(plant, band, ratio, trim, round(run_s / period))
    index = settled_since(errors, tolerance_s)
    settled = settled_since(errors, SETTLED_SHARE * tolerance_s)
    if settled is None or settled > len(errors) - 50:
        raise SequenceError(f"the cold start does not stay within {SETTLED_SHARE * tolerance_s * 1e12:.0f} ps "
                            f"within {run_s * 1e6:.1f} us")
    return {"lock_s": index * period, "settled_s": settled * period, "sampled": sampled, "enabled": enabled,
            "errors": errors, "vref_v": vref, "frequency_hz": plant.frequency_hz}


def _numbers(text, what):
    try:
        return [float(value) for value in text.split(",") if value]
    except ValueError:
        raise SequenceError(f"{what} '{text}' is not a list of numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="the loop's cold start on the sequencer's timing")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--ratio", type=int, required=True)
    parser.add_argument("--trim", type=int, default=3)
    parser.add_argument("--vref", type=float, required=True, help="the preset level of CLOSE, V")
    parser.add_argument("--volts", required=True, help="control voltages of the ring curve")
    parser.add_argument("--ghz", required=True, help="the ring's frequencies at those voltages")
    parser.add_argument("--icp", required=True, help="the pump current at those voltages, A")
    parser.add_argument("--filter", required=True, help="R (Ohm), C1 and C2 (F) of the loop filter")
    parser.add_argument("--gain-ratio", type=float, default=1.0,
                        help="charge the detector and pump move a unit of phase near lock, over Icp")
    parser.add_argument("--run", type=float, default=2e-6, help="length of the modelled start, s")
    arguments = parser.parse_args(argv)
    try:
        volts = _numbers(arguments.volts, "control voltages")
        ghz = _numbers(arguments.ghz, "frequencies")
        icp = _numbers(arguments.icp, "pump currents")
        passives = _numbers(arguments.filter, "filter values")
        if len(passives) != 3:
            raise SequenceError(f"the filter needs R, C1 and C2, not {passives}")
        if not len(volts) == len(ghz) == len(icp) or len(volts) < 2:
            raise SequenceError("the curve and pump currents need equal lists of two points or more")
        bands = BandTable({arguments.band: [(v, f * 1e9) for v, f in zip(volts, ghz)]},
                          vdd=arguments.vdd, vlo=min(volts), vhi=max(volts))
        resistor, c1, c2 = passives
        parameters = loop_parameters(arguments.gain_ratio, icp_a=icp[len(icp) // 2], r_ohm=resistor, c1_f=c1,
                                     c2_f=c2, icp_curve=tuple(zip(volts, icp)), vref_v=arguments.vref)
        result = cold_start(bands, parameters, arguments.band, arguments.ratio, arguments.trim, arguments.run)
        first = next(error for error in result["errors"][result["enabled"]:] if error is not None)
        print(f"start: divider released on ref edge 0, first ref edge after the first divided edge {result['sampled']}, "
              f"pump on from edge {result['enabled']}, first pump pulse on {first * 1e12:+.1f} ps")
        print(f"cold_lock_us = {result['lock_s'] * 1e6:.4g}")
        print(f"cold_settled_us = {result['settled_s'] * 1e6:.4g}")
    except (SequenceError, ValueError) as error:
        print(f"start: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
