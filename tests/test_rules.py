"""Known-answer tests of the layout rule scripts in layout/rules."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_layouts  # noqa: E402

SUMMARY = {
    "lu_b.py": re.compile(r"^LU\.b: (\d+) violations? in (\S+)$", re.M),
    "wide_metal.py": re.compile(r"^wide metal: (\d+) violations? in (\S+)$", re.M),
}


def run(script, gds, *options):
    """Run a rule script on a layout file and return the finished process."""
    return subprocess.run([sys.executable, str(RULES / script), str(gds), *options],
                          capture_output=True, text=True, timeout=120)


def violations(script, done):
    """Return the summary count and the violation lines after it."""
    lines = done.stdout.splitlines()
    matches = [index for index, line in enumerate(lines) if SUMMARY[script].match(line)]
    assert len(matches) == 1, done.stdout + done.stderr
    count = int(SUMMARY[script].match(lines[matches[0]]).group(1))
    return count, [line for line in lines[matches[0] + 1:] if line.strip()]


# LU.b cases: layout, exit code, violations

LU_CASES = [
    ("lu_far_edge_19_5", 0, 0),
    ("lu_near_edge_20_0", 1, 1),
    ("lu_diagonal_19_5", 0, 0),
    ("lu_diagonal_20_5", 1, 1),
    ("lu_inside_nwell", 0, 0),
    ("lu_no_tie", 1, 1),
    ("lu_partly_far", 1, 1),
    ("lu_pplus_in_nwell", 1, 1),
]


@pytest.mark.parametrize("case, code, count", LU_CASES)
def test_lu_b(tmp_path, case, code, count):
    done = run("lu_b.py", getattr(rule_layouts, case)(tmp_path))
    assert done.returncode == code, done.stdout + done.stderr
    found, lines = violations("lu_b.py", done)
    assert found == count == len(lines)
    assert all(" LU.b " in line for line in lines)


def test_lu_b_reports_far_part(tmp_path):
    done = run("lu_b.py", rule_layouts.lu_partly_far(tmp_path))
    found, lines = violations("lu_b.py", done)
    left, bottom, right, top = (float(number) for number in re.findall(r"-?\d+\.\d+", lines[0])[-4:])
    assert abs(left - 22.0) < 0.01 and right == 30.0 and bottom == 0.0 and top == 2.0


def test_lu_b_no_activ(tmp_path):
    done = run("lu_b.py", rule_layouts.lu_no_activ(tmp_path))
    assert done.returncode == 2
    assert not SUMMARY["lu_b.py"].search(done.stdout)


# wide metal cases: layout, exit code, rules found

WIDE_CASES = [
    ("metal1_wide_0_22", 0, []),
    ("metal1_wide_0_21", 1, ["M1.e"]),
    ("metal1_narrow_0_21", 0, []),
    ("metal1_width_0_30", 0, []),
    ("metal1_run_0_9", 0, []),
    ("metal1_run_1_0", 0, []),
    ("metal1_run_1_1", 1, ["M1.e"]),
    ("metal3_wide_0_24", 0, []),
    ("metal3_wide_0_23", 1, ["M3.e"]),
    ("metal3_narrow_0_23", 0, []),
    ("metal2_huge_0_60", 0, []),
    ("metal2_huge_0_59", 1, ["M2.f"]),
    ("topmetal2_wide_5_0", 0, []),
    ("topmetal2_wide_4_9", 1, ["TM2.bR"]),
    ("topmetal2_inductor_4_9", 0, []),
]


@pytest.mark.parametrize("case, code, rules", WIDE_CASES)
def test_wide_metal(tmp_path, case, code, rules):
    done = run("wide_metal.py", getattr(rule_layouts, case)(tmp_path))
    assert done.returncode == code, done.stdout + done.stderr
    found, lines = violations("wide_metal.py", done)
    assert found == len(rules) == len(lines)
    assert [line.split()[1] for line in lines] == rules


def test_wide_metal_no_metal(tmp_path):
    done = run("wide_metal.py", rule_layouts.no_metal(tmp_path))
    assert done.returncode == 2
    assert not SUMMARY["wide_metal.py"].search(done.stdout)


# files and cells

SCRIPTS = ["lu_b.py", "wide_metal.py"]


UNREADABLE = {
    "missing file": lambda folder: [folder / "absent.gds"],
    "garbled file": lambda folder: [rule_layouts.garbled(folder)],
    "missing cell": lambda folder: [rule_layouts.two_tops(folder), "--cell", "core"],
    "several top cells": lambda folder: [rule_layouts.two_tops(folder)],
}


@pytest.mark.parametrize("script", SCRIPTS)
@pytest.mark.parametrize("case", UNREADABLE)
def test_unreadable_input_fails(tmp_path, script, case):
    done = run(script, *UNREADABLE[case](tmp_path))
    assert done.returncode == 2
    assert not SUMMARY[script].search(done.stdout)


@pytest.mark.parametrize("script", SCRIPTS)
@pytest.mark.parametrize("cell, code", [("near", 0), ("alone", 1)])
def test_named_cell(tmp_path, script, cell, code):
    done = run(script, rule_layouts.two_tops(tmp_path), "--cell", cell)
    assert done.returncode == code, done.stdout + done.stderr
    found, lines = violations(script, done)
    assert found == code and SUMMARY[script].search(done.stdout).group(2) == cell
