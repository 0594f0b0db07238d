"""Tests of the spectrum and line readers of the model records."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402

STEP = 1e-9
COUNT = 262144


def record(second, third, sigma, seed=1):
    time = np.arange(COUNT) * STEP
    tone = 2 * math.pi * 500e3 * time
    noise = np.random.default_rng(seed).normal(0.0, sigma, COUNT)
    return 0.1 * np.sin(tone) + second * np.sin(2 * tone) + third * np.sin(3 * tone) + noise


# Spectrum figures

def test_spectrum_figures_give_a_known_tone_distortion_and_noise():
    sigma = 200e-6
    figures = records.spectrum_figures(record(0.0, 1e-4, sigma), STEP, 500e3)
    assert figures["tone_mv"] == pytest.approx(100.0, rel=0.01)
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.5)
    assert figures["noise_uv"] == pytest.approx(sigma * math.sqrt(2 * (10e6 - 10e3) * STEP) * 1e6, rel=0.05)


def test_spectrum_figures_take_the_largest_harmonic_in_either_order():
    for second, third in ((1e-4, 1e-5), (1e-5, 1e-4)):
        figures = records.spectrum_figures(record(second, third, 1e-6), STEP, 500e3)
        assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.5)


@pytest.mark.parametrize("samples", [np.zeros(100), np.full(COUNT, np.nan)])
def test_spectrum_figures_fail_on_a_bad_record(samples):
    with pytest.raises(records.RecordError):
        records.spectrum_figures(samples, STEP, 500e3)


# Simulator lines

def test_lines_read_the_named_lines():
    assert records.lines("change 0 1 2.5 3.5\nother\nchange 1 2 4 5\n", "change", 2)[1] == [1.0, 2.0, 4.0, 5.0]


@pytest.mark.parametrize("text", ["change 0 1 2.5 3.5\n", "change 0 1 x 3.5\nchange 1 2 4 5\n"])
def test_lines_fail_on_missing_or_garbled_lines(text):
    with pytest.raises((records.RecordError, ValueError)):
        records.lines(text, "change", 2)
