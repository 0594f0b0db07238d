"""Flow figures of mode_ctrl"""

import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report is missing")
    return path.read_text(errors="replace")


def only_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def finite(value, what):
    if not re.fullmatch(NUMBER, value):
        raise ReportError(f"{what}: cannot read {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ReportError(f"{what}: {value} is not a finite number")
    return number


def corner_slacks(text):
    """Return (setup, hold) worst slack in ns from one corner's timing report."""
    # Refuse any time unit other than ns
    unit = only_match(r"^\s*time\s+(\S+)\s*$", text, "time unit")
    if unit != "1ns":
        raise ReportError(f"time unit is {unit}, not 1ns")

    setup = only_match(r"^worst slack max (\S+)\s*$", text, "setup slack")
    hold = only_match(r"^worst slack min (\S+)\s*$", text, "hold slack")
    return finite(setup, "setup slack"), finite(hold, "hold slack")


def drc_violations(text):
    """Count the violations in a detailed-route DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.strip().startswith("violation type:"):
            count += 1
        elif not (count and line[0].isspace()):
            raise ReportError(f"DRC report: cannot read {line.strip()!r}")
    return count


def check_counts(text):
    """Return (antenna, unrouted) counts from the checks log."""
    antenna = only_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", text, "antenna check")
    unrouted = only_match(r"^unrouted nets: (\d+)\s*$", text, "unrouted nets")
    return int(antenna), int(unrouted)


def figures(timing, drc, checks):
    """Return (worst slack in ns, violations, slacks by corner) from report texts.

    timing maps a corner's name to the text of its timing report.
    """
    if not timing:
        raise ReportError("no corner was timed")
    slacks = {corner: corner_slacks(text) for corner, text in timing.items()}
    worst = min(min(pair) for pair in slacks.values())
    antenna, unrouted = check_counts(checks)
    violations = drc_violations(drc) + antenna + unrouted
    return worst, violations, slacks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs=2, action="append", metavar=("CORNER", "REPORT"), required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--checks", required=True)
    arguments = parser.parse_args(argv)

    try:
        timing = {corner: read(path) for corner, path in arguments.timing}
        worst, violations, slacks = figures(timing, read(arguments.drc), read(arguments.checks))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    # Print each corner, then the two figures
    for corner, (setup, hold) in slacks.items():
        print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"worst_slack_ns = {worst:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
