"""Tests of the datasheet's table of f0 at every code."""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "tune_codes.py"
CORNERS = ["tt", "slow", "fast", "hot"]


def write_runs(folder, scale=1.0, skip=None, garble=None):
    for corner_number, corner in enumerate(CORNERS):
        for temperature in (0, 110):
            run = folder / f"{corner}_temp_{temperature}"
            run.mkdir(parents=True)
            lines = []
            for code in range(8):
                value = f"{scale * (1 + 0.1 * corner_number) * 7.2 / (1 + code / 8):.6e}"
                if (corner, temperature, code) == garble:
                    value = "seven"
                if (corner, temperature, code) != skip:
                    lines.append(f"f0_code{code}_mhz = {value}")
            (run / "run.log").write_text("\n".join(lines) + "\n")


def run(folder, out, commit="1234abc"):
    done = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(folder), "--commit", commit, "--out", str(out)],
                          capture_output=True, text=True, timeout=60)
    return done.returncode


def test_table_known_answer(tmp_path):
    write_runs(tmp_path / "runs")
    assert run(tmp_path / "runs", tmp_path / "table.rst") == 0
    text = (tmp_path / "table.rst").read_text()
    assert "commit 1234abc" in text
    rows = [line.split() for line in text.splitlines() if line[:1].isdigit()]
    assert len(rows) == 8
    # code 4 of tt is 7.2 / 1.5 = 4.80 MHz and the nearest code there
    assert rows[4][:6] == ["4", "(reset)", "4.80*", "4.80*", "5.28", "5.28"]
    # slow runs 10% higher, so code 5 (4.87 MHz) is nearest there
    assert rows[5][3] == "4.87*" and rows[5][1] == "4.43"


def test_table_with_a_missing_code_fails(tmp_path):
    write_runs(tmp_path / "runs", skip=("hot", 110, 7))
    assert run(tmp_path / "runs", tmp_path / "table.rst") != 0
    assert not (tmp_path / "table.rst").exists()


def test_table_with_a_garbled_value_fails(tmp_path):
    write_runs(tmp_path / "runs", garble=("fast", 0, 2))
    assert run(tmp_path / "runs", tmp_path / "table.rst") != 0


def test_table_without_a_commit_fails(tmp_path):
    write_runs(tmp_path / "runs")
    assert run(tmp_path / "runs", tmp_path / "table.rst", commit="latest") != 0
