"""Known-answer tests of the settling and excursion measures of the tune_change testbench."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "tune_settle.py"
PERIOD = 2e-6


def write_wave(folder, steps, end=18e-6, step=2e-9):
    """A 200 mVpp, 500 kHz tone with a decaying step (size, time constant) at each change time."""
    times = np.arange(0, end + step / 2, step)
    values = 0.4 + 0.1 * np.sin(2 * math.pi * times / PERIOD)
    for start, (size, tau) in steps.items():
        after = times >= start
        values[after] += size * np.exp(-(times[after] - start) / tau)
    path = folder / "wave.txt"
    path.write_text("".join(f"{time:.9e} {value:.9e}\n" for time, value in zip(times, values)))
    return path


def write_times(folder, changes, end):
    path = folder / "times.txt"
    path.write_text(f"changes {' '.join(f'{change:g}' for change in changes)}\nend {end:g}\nperiod {PERIOD:g}\n")
    return path


def run(path, changes, end=18e-6, times=None):
    times = times or write_times(path.parent, changes, end)
    arguments = [sys.executable, str(SCRIPT), "--times", str(times), "--data", str(path)]
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures


def expected_us(size, tau):
    # the step falls to 1% of the 200 mV swing
    return tau * math.log(abs(size) / 2e-3) * 1e6


def test_settle_known_answer(tmp_path):
    path = write_wave(tmp_path, {2e-6: (0.05, 0.2e-6)})
    status, figures = run(path, [2e-6], end=10e-6)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(expected_us(0.05, 0.2e-6), abs=0.01)


def test_settle_of_a_negative_step(tmp_path):
    path = write_wave(tmp_path, {2e-6: (-0.08, 0.5e-6)})
    status, figures = run(path, [2e-6], end=10e-6)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(expected_us(0.08, 0.5e-6), abs=0.01)


@pytest.mark.parametrize("first, second", [((0.05, 0.1e-6), (0.05, 0.6e-6)), ((0.05, 0.6e-6), (0.05, 0.1e-6))])
def test_settle_picks_the_slower_change_in_either_order(tmp_path, first, second):
    path = write_wave(tmp_path, {2e-6: first, 10e-6: second})
    status, figures = run(path, [2e-6, 10e-6])
    assert status == 0
    assert figures["settle_us"] == pytest.approx(expected_us(0.05, 0.6e-6), abs=0.01)


def test_settle_without_a_step_reads_zero(tmp_path):
    path = write_wave(tmp_path, {})
    status, figures = run(path, [2e-6, 10e-6])
    assert status == 0
    assert figures["settle_us"] == pytest.approx(0, abs=1e-9)


def test_settle_with_a_missing_table_fails(tmp_path):
    status, figures = run(tmp_path / "none.txt", [2e-6])
    assert status != 0 and not figures


def test_settle_with_a_garbled_line_fails(tmp_path):
    path = write_wave(tmp_path, {2e-6: (0.05, 0.2e-6)})
    lines = path.read_text().splitlines()
    lines[100] = lines[100].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    status, figures = run(path, [2e-6])
    assert status != 0 and not figures


def test_settle_past_the_data_fails(tmp_path):
    path = write_wave(tmp_path, {2e-6: (0.05, 0.2e-6)}, end=8e-6)
    status, figures = run(path, [2e-6], end=10e-6)
    assert status != 0 and not figures


def test_settle_with_a_missing_times_file_fails(tmp_path):
    path = write_wave(tmp_path, {2e-6: (0.05, 0.2e-6)})
    status, figures = run(path, [2e-6], end=10e-6, times=tmp_path / "none.txt")
    assert status != 0 and not figures


@pytest.mark.parametrize("text", ["changes 2e-06\nend 1e-05\n", "changes 2e-06\nend 1e-05 2e-05\nperiod 2e-06\n",
                                  "changes 2e-06\nend abc\nperiod 2e-06\n", "changes 1e-05 2e-06\nend 1.8e-05\nperiod 2e-06\n",
                                  "changes 2e-06\nfinish 1e-05\nperiod 2e-06\n"])
def test_settle_with_a_garbled_times_file_fails(tmp_path, text):
    path = write_wave(tmp_path, {2e-6: (0.05, 0.2e-6)})
    times = tmp_path / "times.txt"
    times.write_text(text)
    status, figures = run(path, [2e-6], end=10e-6, times=times)
    assert status != 0 and not figures


# The tone's trough falls at 1.5 us and its crest at 0.5 us in every 2 us period.
@pytest.mark.parametrize("change, step", [(3.5e-6, -0.05), (2.5e-6, 0.03)])
def test_excursion_beyond_the_trough_or_crest(tmp_path, change, step):
    # a step at the trough (3.5 us) falls below it, one at the crest (2.5 us) rises above it
    path = write_wave(tmp_path, {change: (step, 0.05e-6)})
    status, figures = run(path, [change], end=10e-6)
    assert status == 0
    assert figures["excursion_1_mv"] == pytest.approx(step * 1e3, abs=0.5)
    assert figures["excursion_mv"] == pytest.approx(abs(step) * 1e3, abs=0.5)
    assert figures["deviation_mv"] == pytest.approx(abs(step) * 1e3, abs=0.5)


def test_excursion_inside_the_tone_reads_zero(tmp_path):
    path = write_wave(tmp_path, {3.5e-6: (0.05, 0.05e-6)})
    status, figures = run(path, [3.5e-6], end=10e-6)
    assert status == 0
    assert figures["excursion_1_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["deviation_mv"] == pytest.approx(50, abs=0.5)


def test_excursion_after_the_span_is_left_out(tmp_path):
    path = write_wave(tmp_path, {3.5e-6: (-0.01, 0.05e-6), 5.5e-6: (-0.05, 0.05e-6)})
    status, figures = run(path, [3.5e-6], end=10e-6)
    assert status == 0
    assert figures["excursion_mv"] == pytest.approx(10, abs=0.5)


@pytest.mark.parametrize("first, second", [(-0.03, -0.06), (-0.06, -0.03)])
def test_excursion_picks_the_larger_change_in_either_order(tmp_path, first, second):
    path = write_wave(tmp_path, {3.5e-6: (first, 0.05e-6), 11.5e-6: (second, 0.05e-6)})
    status, figures = run(path, [3.5e-6, 11.5e-6])
    assert status == 0
    assert figures["excursion_1_mv"] == pytest.approx(first * 1e3, abs=0.5)
    assert figures["excursion_2_mv"] == pytest.approx(second * 1e3, abs=0.5)
    assert figures["excursion_mv"] == pytest.approx(60, abs=0.5)
    assert figures["deviation_mv"] == pytest.approx(60, abs=0.5)


def test_excursion_into_the_settled_period_fails(tmp_path):
    path = write_wave(tmp_path, {7.5e-6: (-0.05, 0.05e-6)})
    status, figures = run(path, [7.5e-6], end=10e-6)
    assert status != 0 and not figures
