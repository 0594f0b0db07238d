"""Known-answer tests of the plate and resistor ratio measure in benches/meas."""

import re
import subprocess
from pathlib import Path

import pytest

MEASURE = Path(__file__).resolve().parent.parent / "benches" / "meas" / "plate_ratio.ctl"


def ratio_deck(c1s, c2s, r1, r2):
    """A deck that sets the measure's inputs, includes it and prints its figures."""
    lines = [f"let c1s[{k}] = {c1}\nlet c2s[{k}] = {c2}" for k, (c1, c2) in enumerate(zip(c1s, c2s))]
    return f"""* ratio case
V1 a 0 1
R1 a 0 1
.control
op
let c1s = vector({len(c1s)})
let c2s = vector({len(c2s)})
{chr(10).join(lines)}
let r1 = {r1}
let r2 = {r2}
.include {MEASURE}
print ratio_err_pct r_ratio
.endc
.end
"""


def run_deck(folder, text):
    """Run a deck in ngspice and return its printed 'name = number' values."""
    deck = folder / "case.sp"
    deck.write_text(text)
    print(f"running {deck}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=60)
    return {name.lower(): float(number)
            for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout)}


def test_known_answer(tmp_path):
    # C2/(2 C1) of 1.004, 0.995 and 1.002, and R1/R2 of 1.003: the worst is 0.5%
    c1s = [1.45e-12, 2.17e-12, 2.72e-12]
    c2s = [2 * 1.45e-12 * 1.004, 2 * 2.17e-12 * 0.995, 2 * 2.72e-12 * 1.002]
    values = run_deck(tmp_path, ratio_deck(c1s, c2s, 9630.0 * 1.003, 9630.0))
    assert values["ratio_err_pct"] == pytest.approx(0.5, rel=1e-4)
    assert values["r_ratio"] == pytest.approx(1.003, rel=1e-6)


@pytest.mark.parametrize("r1, r2, percent", [(9630.0 * 1.02, 9630.0, 2.0), (9630.0, 9630.0 * 1.02, 100 * (1 - 1 / 1.02))])
def test_resistor_ratio_in_either_order(tmp_path, r1, r2, percent):
    c1s = [1.45e-12, 2.17e-12, 2.72e-12]
    c2s = [2 * c for c in c1s]
    values = run_deck(tmp_path, ratio_deck(c1s, c2s, r1, r2))
    assert values["ratio_err_pct"] == pytest.approx(percent, rel=1e-4)


@pytest.mark.parametrize("errors, percent", [([1.003, 0.99, 1.0], 1.0), ([1.0, 1.003, 1.012], 1.2)])
def test_worst_code_in_either_order(tmp_path, errors, percent):
    c1s = [1.45e-12, 2.17e-12, 2.72e-12]
    c2s = [2 * c * error for c, error in zip(c1s, errors)]
    values = run_deck(tmp_path, ratio_deck(c1s, c2s, 9630.0, 9630.0))
    assert values["ratio_err_pct"] == pytest.approx(percent, rel=1e-4)


def test_c2_against_c1_not_twice(tmp_path):
    # equal plates are a ratio of one half, an error of 50%, which a factor of 2 slip would hide
    c1s = [1.45e-12, 2.17e-12, 2.72e-12]
    values = run_deck(tmp_path, ratio_deck(c1s, c1s, 9630.0, 9630.0))
    assert values["ratio_err_pct"] == pytest.approx(50.0, rel=1e-4)


def test_flipped_sign_fails_the_row(tmp_path):
    c1s = [1.45e-12, 2.17e-12, 2.72e-12]
    c2s = [-2 * c for c in c1s]
    values = run_deck(tmp_path, ratio_deck(c1s, c2s, 9630.0, 9630.0))
    assert values["ratio_err_pct"] == pytest.approx(200.0, rel=1e-4)


def test_missing_capacitances_print_nothing(tmp_path):
    text = ratio_deck([1.45e-12], [2.9e-12], 9630.0, 9630.0).replace("let c1s", "let other")
    values = run_deck(tmp_path, text)
    assert "ratio_err_pct" not in values


def test_zero_capacitance_is_no_pass(tmp_path):
    values = run_deck(tmp_path, ratio_deck([0.0, 2.17e-12, 2.72e-12], [2.9e-12, 4.34e-12, 5.44e-12], 9630.0, 9630.0))
    assert "ratio_err_pct" not in values or values["ratio_err_pct"] > 1
