"""Loop bandwidth and phase margin at one lock point

Run as:
    python3 -m model.lockpoint --icp A --gain-ratio X --kvco HZ_PER_V --ratio N --r OHM --c1 F --c2 F

The detector and pump move gain_ratio times Icp of net charge a unit of phase
near lock, so the linear loop takes that product as its pump current.
"""

import argparse
import math
import sys

from model.loop import Loop, LoopError


def lock_point(icp_a, gain_ratio, kvco_hz_per_v, ratio, r_ohm, c1_f, c2_f, fref_hz=250e6):
    """(bandwidth_hz, phase_margin_deg) of the loop with the measured detector-pump gain."""
    if not (math.isfinite(gain_ratio) and gain_ratio > 0):
        raise LoopError(f"a detector-pump gain of {gain_ratio!r} times Icp gives no loop")
    loop = Loop(icp_a=icp_a * gain_ratio, kvco_hz_per_v=kvco_hz_per_v, ratio=ratio, r_ohm=r_ohm,
                c1_f=c1_f, c2_f=c2_f, fref_hz=fref_hz)
    return loop.bandwidth_hz(), loop.phase_margin_deg()


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop bandwidth and phase margin at one lock point")
    parser.add_argument("--icp", type=float, required=True, help="pump current at the lock voltage and code, A")
    parser.add_argument("--gain-ratio", type=float, required=True, help="detector-pump gain over Icp")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain at the lock voltage, Hz/V")
    parser.add_argument("--ratio", type=float, required=True, help="divide ratio N")
    parser.add_argument("--r", type=float, required=True, help="zero resistor, ohm")
    parser.add_argument("--c1", type=float, required=True, help="filter capacitor, F")
    parser.add_argument("--c2", type=float, required=True, help="ripple capacitor, F")
    arguments = parser.parse_args(argv)
    try:
        bandwidth, margin = lock_point(arguments.icp, arguments.gain_ratio, arguments.kvco, arguments.ratio,
                                       arguments.r, arguments.c1, arguments.c2)
    except LoopError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model: Icp {arguments.icp * 1e6:.3f} uA times {arguments.gain_ratio:.4f}, Kvco "
          f"{arguments.kvco / 1e9:.4f} GHz/V, N = {arguments.ratio:g}, R {arguments.r / 1e3:.4g} kOhm")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.5g}")
    print(f"pm_deg = {margin:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
