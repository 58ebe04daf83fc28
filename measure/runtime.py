"""Run time of every bench run under a sign-off folder"""

import argparse
import pathlib
import re
import sys

RUN_LINE = re.compile(r"^(spice|logic): (\S+)(?: \(.*\))? done in ([0-9.]+) s$")
FLOW_LINE = re.compile(r"^flow: done in [0-9.]+ min, CPU ([0-9.]+) min\b")


def run_seconds(log_text):
    """Sum the single-thread runs that a bench's log reports, and count them"""
    seconds = 0.0
    count = 0
    for line in log_text.splitlines():
        match = RUN_LINE.match(line.strip())
        if match:
            seconds += float(match.group(3))
            count += 1
            continue

        # The flow bench reports the CPU of all its steps as one run
        match = FLOW_LINE.match(line.strip())
        if match:
            seconds += 60.0 * float(match.group(1))
            count += 1
    return seconds, count


def collect(folder):
    """Return (run folder, seconds, runs) for every command.log below folder"""
    rows = []
    for log in sorted(pathlib.Path(folder).rglob("command.log")):
        seconds, count = run_seconds(log.read_text(errors="replace"))
        rows.append((str(log.parent.relative_to(folder)), seconds, count))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a sign-off output folder, such as build/signoff")
    arguments = parser.parse_args(argv)

    # Read every bench log
    folder = pathlib.Path(arguments.folder)
    if not folder.is_dir():
        sys.exit(f"runtime: no folder {folder}")
    rows = collect(folder)
    if not rows:
        sys.exit(f"runtime: no command.log under {folder}")

    # Print one line a bench run and the total
    total = 0.0
    unread = []
    for name, seconds, count in rows:
        print(f"{name}: {seconds / 60:.1f} min in {count} runs")
        total += seconds
        if count == 0:
            unread.append(name)
    print(f"total: {total / 60:.1f} min in {len(rows)} bench runs")

    # Fail where a bench logged no run that could be read, since its time is unknown
    for name in unread:
        print(f"runtime: no run time could be read in {name}/command.log", file=sys.stderr)
    return 1 if unread else 0


if __name__ == "__main__":
    sys.exit(main())
