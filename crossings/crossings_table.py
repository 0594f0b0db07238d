#!/usr/bin/env python3
# dvcc_filter crossing results tables

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = ROOT / "build" / "crossings" / "summary.json"
OUTPUT = ROOT / "doc" / "crossings_results.rst"


class TableError(Exception):
    pass


def load_summary(path):
    try:
        summary = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"summary not read: {error}") from error
    try:
        for key in ("commit", "clean", "workers", "wall_s", "cpu_s", "rows", "cases"):
            summary[key]
        for case in summary["cases"]:
            for key in ("name", "bench", "corner", "settings", "ran", "runs", "rows"):
                case[key]
            if not case["ran"]:
                case["reason"]
            for row in case["rows"]:
                if row["state"] not in ("met", "missed"):
                    raise TableError(f"{case['name']}: row {row['name']} is {row['state']!r}")
                float(row["value"])
                row["lower"], row["upper"], row["unit"], row["limit"]
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"summary garbled: {error!r}") from error
    if not summary["cases"]:
        raise TableError("summary holds no case")
    return summary


# Margin to the nearer bound, negative when missed
def margin(row):
    margins = []
    if row["lower"] is not None:
        margins.append(row["value"] - row["lower"])
    if row["upper"] is not None:
        margins.append(row["upper"] - row["value"])
    if not margins:
        raise TableError(f"row {row['name']} has no bound")
    return min(margins)


def worst(entries):
    if not entries:
        raise TableError("no value to pick a worst from")
    return min(entries, key=lambda entry: margin(entry[1]))


def number(value):
    return f"{value:.4g}"


# Name the commit of a clean tree that the run was made on
def run_commit(summary):
    if not summary["clean"]:
        raise TableError(f"the run was made on {summary['commit']} with uncommitted changes")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    if status.strip():
        raise TableError("the tree has uncommitted changes")
    changed = subprocess.run(["git", "diff", "--name-only", summary["commit"], "HEAD", "--", ".", ":!doc"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    if changed.strip():
        raise TableError(f"files outside doc have changed since the run on {summary['commit']}: "
                         + ", ".join(changed.split()))
    return summary["commit"]


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def case_label(case):
    return ", ".join([case["corner"]] + case["settings"])


def kind(about):
    if about.get("corners"):
        return f"{about['origin']}, {' and '.join(about['corners'])} only"
    return about["origin"]


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# Name the blocks that signoff took from their schematics
def netlist_sentence(notes):
    blocks = set()
    others = []
    for note in notes:
        if note.startswith("Schematic of "):
            blocks.update(note.removeprefix("Schematic of ").split(", "))
        else:
            others.append(note)
    text = []
    if blocks:
        text.append(f"signoff simulated {words(sorted(blocks))} from their schematics wherever a testbench holds them, "
                    "and every other block from its extracted layout.")
    if others:
        text.append("Its other netlist notes were: " + "; ".join(others) + ".")
    return " ".join(text)


# One line for each row: its worst case and the cases that miss it
def rows_table(summary):
    order = ["locked", "stretch", "project", "crossing"]
    shown = {name: about for name, about in sorted(summary["rows"].items(), key=lambda item: order.index(item[1]["origin"])
                                                   if item[1]["origin"] in order else len(order))
             if not about.get("sets_supply")}
    found = {}
    for case in summary["cases"]:
        for row in case["rows"]:
            if row["name"] in shown:
                found.setdefault(row["name"], []).append((case, row))
    lines = []
    for name, about in shown.items():
        entries = found.get(name)
        if not entries:
            continue
        case, row = worst(entries)
        missed = [case_label(entry_case) for entry_case, entry_row in entries if entry_row["state"] == "missed"]
        lines.append([name, kind(about), row["limit"] + (f" {row['unit']}" if row["unit"] else ""),
                      f"{number(row['value'])} {row['unit']}".strip(), f"{case['bench']} at {case_label(case)}",
                      f"{len(missed)} of {len(entries)}: {', '.join(missed)}" if missed else f"none of {len(entries)}"])
    return list_table(["Row", "Kind", "Limit", "Worst", "Worst case", "Missed at"], lines, [12, 10, 14, 9, 18, 37])


# One table for each testbench, a line for each case
def bench_tables(summary):
    benches = []
    for case in summary["cases"]:
        if case["bench"] not in benches:
            benches.append(case["bench"])
    text = []
    for bench in benches:
        listed = [case for case in summary["cases"] if case["bench"] == bench]
        columns = []
        for case in listed:
            for row in case["rows"]:
                if not summary["rows"].get(row["name"], {}).get("sets_supply") and row["name"] not in columns:
                    columns.append(row["name"])
        by_rows = bool(columns)
        if not by_rows:
            for case in listed:
                for run in case["runs"]:
                    columns += [name for name, _ in run["figures"] if name not in columns]
        units = {row["name"]: row["unit"] for case in listed for row in case["rows"]}
        header = ["Case"] + [f"{name} ({units[name]})" if units.get(name) else name for name in columns]
        lines = []
        for case in listed:
            if not case["ran"]:
                lines.append([case_label(case), f"could not run: {case['reason']}"] + [""] * (len(columns) - 1))
                continue
            cells = []
            for name in columns:
                if by_rows:
                    entries = [(case, row) for row in case["rows"] if row["name"] == name]
                    if not entries:
                        cells.append("not printed")
                        continue
                    _, row = worst(entries)
                    cells.append(number(row["value"]) + (" missed" if row["state"] == "missed" else ""))
                else:
                    values = [value for run in case["runs"] for figure, value in run["figures"] if figure == name]
                    cells.append(", ".join(values) or "not printed")
            lines.append([case_label(case)] + cells)
        title = f"{bench} ({'rows' if by_rows else 'figures, no row'})"
        text += [title, "~" * len(title), ""] + list_table(header, lines)
    return text


def render(summary, commit):
    cases = summary["cases"]
    failed = [case for case in cases if not case["ran"]]
    notes = sorted({case["note"] for case in cases if case["ran"]})
    supply_rows = [name for name, about in summary["rows"].items() if about.get("sets_supply")]
    ran = (f"All {len(cases)} cases ran." if not failed else
           f"{len(failed)} of {len(cases)} cases could not run: {', '.join(case['name'] for case in failed)}.")
    text = [".. Written by ``make crossings-table`` (crossings/crossings_table.py) from build/crossings/summary.json. "
            "Edit the generator, not this file.",
            "",
            f"The run below was made with ``make crossings`` on commit {commit}, with {summary['workers']} workers, "
            f"in {summary['wall_s'] / 60:.0f} min ({summary['cpu_s'] / 60:.0f} min of CPU time). {ran}",
            ""]
    if notes:
        text += [netlist_sentence(notes), ""]
    text += ["The worst case of a row is the one nearest its limit, or furthest past it. A row marked tt only "
             "is bound by the specification at tt alone, so its miss at a crossing is for information. "
             "A missed value is marked missed.",
             ""]
    if supply_rows:
        text += [f"{words(supply_rows)} {'is' if len(supply_rows) == 1 else 'are'} left out, because "
                 "the crossing's supply replaces the supply that each sets.", ""]
    text += ["Rows", "~~~~", ""] + rows_table(summary) + bench_tables(summary)
    return "\n".join(text).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--summary", default=str(SUMMARY))
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args()
    print(f"reading {arguments.summary}", flush=True)
    summary = load_summary(arguments.summary)
    commit = run_commit(summary)
    Path(arguments.output).write_text(render(summary, commit))
    print(f"wrote {arguments.output} from the run on {commit}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, subprocess.CalledProcessError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)
