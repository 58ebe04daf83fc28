"""Results table from the output of `signoff sim`

Each bench prints a line 'BENCH CORNER: name=value, name=value'. The table
lists every figure with the bench and corner that made it. Every figure here
comes from schematic simulation in ngspice.
"""

import re
import sys


def figures(text):
    """[(bench, corner, name, value)] from the summary lines of a run."""
    found = []
    for line in text.splitlines():
        match = re.match(r"^(\w+) (\w+): (.*)$", line)
        if not match or "=" not in match[3]:
            continue
        for pair in match[3].split(", "):
            name, _, value = pair.partition("=")
            found.append((match[1], match[2], name.strip(), value.strip()))
    return found


def table(rows):
    lines = ["| bench | corner | figure | value |", "|---|---|---|---|"]
    lines += [f"| {bench} | {corner} | {name} | {value} |" for bench, corner, name, value in rows]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python -m measure.results RUN_OUTPUT TABLE", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        rows = figures(handle.read())
    if not rows:
        print(f"results: no figures in {argv[1]}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("Figures from schematic simulation in ngspice (`make`), by bench and corner.\n\n")
        handle.write(table(rows))
    print(f"results: {len(rows)} figures written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
