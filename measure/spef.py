"""Scaled wire capacitance of a SPEF"""

import argparse
import math
import sys
from pathlib import Path


class SpefError(ValueError):
    pass


def value_of(text, what, number):
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"spef: line {number}: {what} reads {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise SpefError(f"spef: line {number}: {what} reads {text!r}")
    return value


def scaled(value, factor):
    return format(value * factor, ".9g")


def scale(text, factor):
    """The SPEF text with every net's total and every ground and coupling
    capacitance multiplied by factor, and a count of what was scaled."""
    if not math.isfinite(factor) or factor <= 0:
        raise SpefError(f"spef: scale factor {factor}")
    lines = text.split("\n")
    if not lines or not lines[0].startswith("*SPEF"):
        raise SpefError("spef: no *SPEF header on the first line")

    out = []
    section = "header"
    net = None
    count = dict(nets=0, caps=0, before=0.0, after=0.0)
    units = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        keyword = words[0] if words else ""

        # Header, name map and ports pass through
        if section in ("header", "between"):
            if keyword == "*C_UNIT":
                if len(words) != 3:
                    raise SpefError(f"spef: line {number}: unparsed unit {line!r}")
                units = True
            if keyword == "*R_NET":
                raise SpefError(f"spef: line {number}: reduced nets (*R_NET) are not handled")
            if keyword != "*D_NET":
                out.append(line)
                continue

        # Net total
        if keyword == "*D_NET":
            if section not in ("header", "between"):
                raise SpefError(f"spef: line {number}: *D_NET inside net {net}")
            if len(words) != 3:
                raise SpefError(f"spef: line {number}: unparsed net line {line!r}")
            net = words[1]
            total = value_of(words[2], f"total of {net}", number)
            out.append(line[:line.rindex(words[2])] + scaled(total, factor))
            count["nets"] += 1
            count["before"] += total
            count["after"] += total * factor
            section = "net"
            continue
        if keyword in ("*CONN", "*RES", "*INDUC"):
            section = keyword[1:].lower()
            out.append(line)
            continue
        if keyword == "*CAP":
            section = "cap"
            out.append(line)
            continue
        if keyword == "*END":
            section = "between"
            net = None
            out.append(line)
            continue

        # Ground (index node value) and coupling (index node node value) capacitance
        if section == "cap" and words:
            if len(words) not in (3, 4) or not words[0].isdigit():
                raise SpefError(f"spef: line {number}: unparsed capacitance {line!r} in {net}")
            value = value_of(words[-1], f"capacitance in {net}", number)
            out.append(line[:line.rindex(words[-1])] + scaled(value, factor))
            count["caps"] += 1
            continue
        out.append(line)

    if not units:
        raise SpefError("spef: no *C_UNIT in the header")
    if section != "between":
        raise SpefError(f"spef: the file ends inside net {net}" if net else "spef: no *D_NET in the file")
    return "\n".join(out), count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="SPEF to read")
    parser.add_argument("target", type=Path, help="scaled SPEF to write")
    parser.add_argument("--factor", type=float, required=True, help="capacitance scale")
    options = parser.parse_args(argv)

    if not options.source.is_file():
        sys.exit(f"spef: cannot read {options.source}")
    try:
        text, count = scale(options.source.read_text(), options.factor)
    except SpefError as error:
        sys.exit(f"{error} ({options.source})")
    options.target.parent.mkdir(parents=True, exist_ok=True)
    options.target.write_text(text)
    print(f"spef: {count['nets']} nets and {count['caps']} capacitances of {options.source} scaled by "
          f"{options.factor:g}, net totals {count['before']:.6g} to {count['after']:.6g} in C_UNIT")
    print(f"spef: written to {options.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
