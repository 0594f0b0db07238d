"""Flow figures of mode_ctrl"""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

LIMIT_HEADER = re.compile(r"(?:max|min) (?:slew|capacitance|fanout)")
LIMIT_COLUMNS = re.compile(r"Pin\s+Limit\s+(?:Slew|Cap|Fanout)\s+Slack")
LIMIT_VIOLATOR = re.compile(rf"\S+\s+{NUMBER}\s+{NUMBER}\s+(?:{NUMBER}\s*)?\(VIOLATED\)")
SETUP_FINDING = re.compile(r"Warning: There (?:is|are) (\d+) (.+)\.")
UNANNOTATED = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers?\.")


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


def section(text, name):
    """Return the lines between the marks 'NAME begin' and 'NAME end'."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == f"{name} begin"]
    ends = [index for index, line in enumerate(lines) if line.strip() == f"{name} end"]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ReportError(f"{name}: expected one section, found {len(begins)} begin and {len(ends)} end marks")
    return lines[begins[0] + 1:ends[0]]


def limit_violators(lines):
    """Count the pins that report_check_types -violators lists."""
    count = 0
    for line in lines:
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        if LIMIT_VIOLATOR.fullmatch(stripped):
            count += 1
        elif not (LIMIT_HEADER.fullmatch(stripped) or LIMIT_COLUMNS.fullmatch(stripped)):
            raise ReportError(f"check types: cannot read {stripped!r}")
    return count


def setup_findings(lines):
    """Count the items of each check_setup warning, such as unconstrained endpoints."""
    count = 0
    listed = None
    for line in lines:
        if not line.strip():
            continue
        found = SETUP_FINDING.fullmatch(line.strip())
        if found:
            count += int(found.group(1))
            listed = found.group(2)
        elif listed is None or not line[0].isspace():
            raise ReportError(f"check setup: cannot read {line.strip()!r}")
    return count


def check_annotation(text):
    """Refuse a read_spef message and any net driver left without parasitics.

    A driver pin with no net at all (a clock tree's dummy load) has nothing to annotate.
    """
    messages = [line.strip() for line in section(text, "read_spef") if line.strip()]
    if messages:
        raise ReportError(f"read_spef: {messages[0]}" + (f" and {len(messages) - 1} more" if len(messages) > 1 else ""))

    unconnected = set(re.findall(r"^unconnected driver: (\S+)\s*$", text, re.MULTILINE))
    lines = text.splitlines()
    headers = [(index, UNANNOTATED.fullmatch(line.strip())) for index, line in enumerate(lines)]
    headers = [(index, found) for index, found in headers if found]
    kinds = [found.group(2) for _, found in headers]
    if kinds != ["unannotated", "partially unannotated"]:
        raise ReportError(f"parasitic annotation: expected its two counts, found {kinds}")

    for index, found in headers:
        count = int(found.group(1))
        pins = [line.strip() for line in lines[index + 1:index + 1 + count]]
        if len(pins) != count or not all(pin and " " not in pin for pin in pins):
            raise ReportError(f"parasitic annotation: {count} {found.group(2)} drivers, but their list is cut short")
        if found.group(2) == "partially unannotated" and pins:
            raise ReportError(f"parasitic annotation: {count} drivers partially without parasitics, first {pins[0]}")
        missing = [pin for pin in pins if pin not in unconnected]
        if missing:
            raise ReportError(f"parasitic annotation: {len(missing)} nets without parasitics, first at {missing[0]}")


def corner_figures(text):
    """Return (setup slack, hold slack, limit violators, setup findings) from one corner's timing report."""
    # Refuse any time unit other than ns
    unit = only_match(r"^\s*time\s+(\S+)\s*$", text, "time unit")
    if unit != "1ns":
        raise ReportError(f"time unit is {unit}, not 1ns")

    check_annotation(text)
    setup = only_match(r"^worst slack max (\S+)\s*$", text, "setup slack")
    hold = only_match(r"^worst slack min (\S+)\s*$", text, "hold slack")
    violators = limit_violators(section(text, "check_types"))
    findings = setup_findings(section(text, "check_setup"))
    return finite(setup, "setup slack"), finite(hold, "hold slack"), violators, findings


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


def klayout_errors(text):
    """Return the markers of a KLayout report database, counted by rule."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise ReportError("KLayout DRC report: not a report database with categories and items")

    rules = Counter()
    for item in items:
        rule = (item.findtext("category") or "").strip().strip("'")
        if item.tag != "item" or not rule:
            raise ReportError(f"KLayout DRC report: cannot read a <{item.tag}> without a rule")
        rules[rule] += 1
    return rules


def check_counts(text):
    """Return (antenna, unrouted) counts from the checks log."""
    antenna = only_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", text, "antenna check")
    unrouted = only_match(r"^unrouted nets: (\d+)\s*$", text, "unrouted nets")
    return int(antenna), int(unrouted)


def figures(timing, drc, checks, klayout):
    """Return (worst slack in ns, violations, slacks by corner, counts by kind) from report texts.

    timing maps a corner's name to the text of its timing report, and klayout is the
    text of the KLayout DRC report database. Limit violators and setup findings add up
    over the corners.
    """
    if not timing:
        raise ReportError("no corner was timed")
    corners = {corner: corner_figures(text) for corner, text in timing.items()}
    slacks = {corner: values[:2] for corner, values in corners.items()}
    worst = min(min(pair) for pair in slacks.values())

    antenna, unrouted = check_counts(checks)
    counts = {
        "route DRC": drc_violations(drc),
        "antenna": antenna,
        "unrouted": unrouted,
        "KLayout DRC": sum(klayout_errors(klayout).values()),
        "slew, capacitance and fanout": sum(values[2] for values in corners.values()),
        "setup check": sum(values[3] for values in corners.values()),
    }
    return worst, sum(counts.values()), slacks, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs=2, action="append", metavar=("CORNER", "REPORT"), required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--checks", required=True)
    parser.add_argument("--klayout", required=True)
    arguments = parser.parse_args(argv)

    try:
        timing = {corner: read(path) for corner, path in arguments.timing}
        worst, violations, slacks, counts = figures(timing, read(arguments.drc), read(arguments.checks),
                                                    read(arguments.klayout))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    # Print each corner and each kind of violation, then the two figures
    for corner, (setup, hold) in slacks.items():
        print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print("violations by kind: " + ", ".join(f"{kind} {count}" for kind, count in counts.items()))
    print(f"worst_slack_ns = {worst:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
