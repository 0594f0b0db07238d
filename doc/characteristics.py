#!/usr/bin/env python3
"""Write the datasheet's electrical characteristics from a sign-off run's values."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/dvcc_filter.limits.toml", "signoff/dvcc_filter.toml", "signoff/core.limits.toml", "signoff/core.toml")

# What each row's testbench simulates
SOURCES = {
    "model_f0": "model against extracted leaves",
    "model_gain": "model against extracted leaves",
    "model_f0_code0": "model against extracted leaves",
    "model_f0_code7": "model against extracted leaves",
    "switch_ron": "extracted in_switch",
    "overlap": "extracted in_switch",
    "logic_bench": "RTL and model in Icarus",
    "logic_gates": "routed netlist in Icarus",
    "bank_o_load": "extracted passives",
    "bank_z_load": "extracted passives",
    "bank_zero": "extracted passives",
    "passives_ratio": "extracted passives",
    "flow_slack": "routed netlist",
    "flow_drc": "routed layout",
    "core_transfer": "extracted core",
    "core_area": "core layout",
}
DEFAULT_SOURCE = "extracted leaves"


class TableError(Exception):
    pass


def rows_of(path):
    data = tomllib.loads(path.read_text())
    return [row for row in data.get("spec", [])]


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def number(value):
    return f"{value:.4g}"


# Gather the values of each row, with the typical ones apart
def collect(paths):
    values = {}
    for path in paths:
        with open(path) as table:
            reader = csv.DictReader(table)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} is not a values table")
            for line in reader:
                try:
                    value = float(line["value"])
                except ValueError as error:
                    raise TableError(f"{path}: row {line['row']} has value {line['value']!r}") from error
                values.setdefault(line["row"], []).append((line["where"], value))
    return values


def characteristics(rows, values):
    lines = []
    for row in rows:
        found = values.get(row["name"])
        if not found:
            lines.append((row, "not measured", "", "", ""))
            continue
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where == "tt" or where.startswith("tt ")]
        typ = "" if not typical else number(typical[0]) if len(typical) == 1 else f"{number(min(typical))} to {number(max(typical))}"
        lines.append((row, number(min(numbers)), typ, number(max(numbers)), SOURCES.get(row["name"], DEFAULT_SOURCE)))
    return lines


def render(lines, run):
    header = ("Figure", "Min", "Typ", "Max", "Unit", "Limit", "Simulated")
    table = [header] + [(row.get("about", row["name"]), low, typ, high, row.get("unit", ""), limit(row), source)
                        for row, low, typ, high, source in lines]
    widths = [max(len(line[k]) for line in table) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [f".. Written by doc/characteristics.py from the {run}. Edit the generator, not this file.", "", rule,
            " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table[1:]]
    return "\n".join(text + [rule, ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the run that made the values, e.g. 'CI run of 1234abc'")
    parser.add_argument("--values", nargs="+", required=True, help="spec/values.csv of each configuration")
    parser.add_argument("--output", default=str(ROOT / "doc" / "characteristics.rst"))
    arguments = parser.parse_args()
    rows = []
    for config in CONFIGS:
        rows += [row for row in rows_of(ROOT / config) if not row.get("stretch")]
    stretch = []
    for config in CONFIGS:
        stretch += [row for row in rows_of(ROOT / config) if row.get("stretch")]
    values = collect(arguments.values)
    Path(arguments.output).write_text(render(characteristics(rows + stretch, values), arguments.run))
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, KeyError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        sys.exit(1)
