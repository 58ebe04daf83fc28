"""Model against transistors on a phase step"""

import argparse
import math
import sys

import numpy as np

from measure import waveform
from model.bands import BandTable
from model.cycle import Plant
from model.sequence import SequenceError, loop_parameters


class StepError(ValueError):
    """Phase errors that cannot be compared."""


def model_errors(bands, parameters, band, ratio, trim, vctrl_v, first_error_s, cycles, enable_cycle=1):
    """Phase error at each ref edge of a model started with fb first_error_s after ref edge 0
    and the pump enabled from ref edge enable_cycle."""
    plant = Plant(bands, parameters)
    plant.start_in_lock(band, ratio, trim, vctrl_v, first_error_s)
    errors = []
    for cycle in range(cycles):
        plant.edge(dict(band=band, ratio=ratio, trim=trim, pump_en=int(cycle >= enable_cycle), ring_en=1,
                        bias_en=1, div_rst_n=1, vc_lo=0, vc_mid=0, vc_hi=0))
        if plant.phase_error_s is None:
            raise StepError(f"the model lost its fb edge at ref edge {cycle}")
        errors.append(plant.phase_error_s)
    return errors


def mismatch_pct(transistor_errors, model_errors_s):
    """RMS difference over the RMS of the transistors' errors on the same samples, in percent."""
    transistor = np.asarray(transistor_errors, float)
    model = np.asarray(model_errors_s, float)
    if transistor.shape != model.shape or transistor.size < 2:
        raise StepError(f"{transistor.size} transistor samples against {model.size} from the model")
    if np.any(~np.isfinite(transistor)) or np.any(~np.isfinite(model)):
        raise StepError("a phase error is not a number")
    scale = math.sqrt(np.mean(transistor ** 2))
    if scale == 0:
        raise StepError("the transistors' phase error is zero on every sample")
    return 100 * math.sqrt(np.mean((model - transistor) ** 2)) / scale


def _pairs(text, what):
    try:
        values = [float(value) for value in text.split(",") if value]
    except ValueError:
        raise StepError(f"{what} '{text}' is not a list of numbers") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the model with a transistor run started off lock")
    parser.add_argument("file", help="wrdata file of the transistor run (ref, fb, ckd, vctrl, supply)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--ratio", type=int, required=True)
    parser.add_argument("--trim", type=int, default=3)
    parser.add_argument("--vstart", type=float, required=True, help="the control voltage the run starts at")
    parser.add_argument("--volts", required=True, help="control voltages of the ring curve")
    parser.add_argument("--ghz", required=True, help="the ring's frequencies at those voltages")
    parser.add_argument("--icp", required=True, help="the pump current at those voltages, A")
    parser.add_argument("--filter", required=True, help="R (Ohm), C1 and C2 (F) of the loop filter")
    parser.add_argument("--enable", type=int, default=1, help="the first ref edge with the pump on")
    parser.add_argument("--release", type=float, default=0.0,
                        help="time of the divider's release, s: fb edges up to it are no divided edges")
    parser.add_argument("--gain-ratio", type=float, default=1.0,
                        help="charge the detector and pump move a unit of phase near lock, over Icp")
    parser.add_argument("--offset", type=float, default=0.0,
                        help="static phase offset of the loop in lock, s (fb less ref), from its settling run")
    arguments = parser.parse_args(argv)
    try:
        volts = _pairs(arguments.volts, "control voltages")
        ghz = _pairs(arguments.ghz, "frequencies")
        icp = _pairs(arguments.icp, "pump currents")
        passives = _pairs(arguments.filter, "filter values")
        if len(passives) != 3:
            raise StepError(f"the filter needs R, C1 and C2, not {passives}")
        resistor, c1, c2 = passives
        if not len(volts) == len(ghz) == len(icp) or len(volts) < 2:
            raise StepError("the curve and pump currents need equal lists of two points or more")
        bands = BandTable({arguments.band: [(v, f * 1e9) for v, f in zip(volts, ghz)]},
                          vdd=arguments.vdd, vlo=min(volts), vhi=max(volts))
        parameters = loop_parameters(arguments.gain_ratio, icp_a=icp[len(icp) // 2], r_ohm=resistor, c1_f=c1,
                                     c2_f=c2, icp_curve=tuple(zip(volts, icp)), static_offset_s=arguments.offset)
        columns = waveform.read_columns(arguments.file, ["ref", "fb", "ckd", "vctrl", "supply"])
        waveform.reaches(columns["ref"][0], arguments.stop)
        level = arguments.vdd / 2
        feedback = waveform.crossings(*columns["fb"], level)
        _, transistor = waveform.phase_errors(waveform.crossings(*columns["ref"], level),
                                              feedback[feedback > arguments.release])
        model = model_errors(bands, parameters, arguments.band, arguments.ratio, arguments.trim, arguments.vstart,
                             transistor[0], transistor.size, arguments.enable)
        for cycle, (measured, modelled) in enumerate(zip(transistor, model)):
            print(f"step: ref edge {cycle:2d}: transistors {measured * 1e12:+8.2f} ps, model {modelled * 1e12:+8.2f} ps")
        compared = slice(arguments.enable, None)
        print(f"step: compared from ref edge {arguments.enable}, the first with the pump on")
        print(f"step_mismatch_pct = {mismatch_pct(transistor[compared], model[compared]):.4g}")
    except (StepError, SequenceError, waveform.MeasureError, ValueError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
