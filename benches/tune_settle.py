#!/usr/bin/env python3
"""Settling and excursion of out after each tuning-code change, against its settled waveform."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def time_value(text):
    number = float(text)
    if not math.isfinite(number):
        raise ValueError(f"{text} is not finite")
    return number


# Read an ngspice wrdata table of time and one vector
def load_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path.name}, line {number}: expected time and value, found {line!r}")
        try:
            times.append(time_value(words[0]))
            values.append(time_value(words[1]))
        except ValueError as error:
            raise MeasureError(f"{path.name}, line {number}: {error}") from error
    if len(times) < 2:
        raise MeasureError(f"{path.name} holds no waveform")
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{path.name}: time does not rise")
    return times, np.array(values)


# The settled waveform is the last tone period before the next change, repeated back
# to the change, so a step and a change of swing both count.
def settled_period(times, values, start, end, period):
    window_start = end - period
    if not (times[0] <= start < window_start and end <= times[-1]):
        raise MeasureError(f"the change at {start:g} s and its settled period before {end:g} s lie outside the data")
    window = (times >= window_start) & (times < end)
    settled = values[window]
    swing = float(settled.max() - settled.min())
    if swing <= 0:
        raise MeasureError(f"out does not swing before {end:g} s")
    return settled, swing


def settled_reference(times, values, moments, end, period):
    window_start = end - period
    periods = np.ceil((window_start - moments) / period - 1e-9)
    # interpolate from one sample before the settled period, so its start is not clamped
    grid = (times >= window_start - np.median(np.diff(times))) & (times < end)
    return np.interp(moments + periods * period, times[grid], values[grid])


# Time from a change until out stays within the tolerance of its settled waveform
def settle_time(times, values, start, end, period, tolerance=0.01):
    _, swing = settled_period(times, values, start, end, period)
    span = (times >= start) & (times < end - period)
    moments = times[span]
    reference = settled_reference(times, values, moments, end, period)
    outside = np.abs(values[span] - reference) > tolerance * swing
    if not outside.any():
        return 0.0, swing
    return float(moments[outside][-1] - start), swing


# Largest excursion of out within the span after a change, signed, negative below
# Beyond the tone counts from the crest and trough of the settled period. Off the
# waveform counts from the settled waveform repeated back.
def excursion(times, values, start, end, period, span=1e-6):
    settled, _ = settled_period(times, values, start, end, period)
    if start + span > end - period:
        raise MeasureError(f"the {span * 1e6:g} us after the change at {start:g} s run into its settled period")
    near = (times >= start) & (times <= start + span)
    above = float(values[near].max() - settled.max())
    below = float(settled.min() - values[near].min())
    beyond = above if above >= below else -below
    if max(above, below) <= 0:
        beyond = 0.0

    difference = values[near] - settled_reference(times, values, times[near], end, period)
    off = float(difference[np.argmax(np.abs(difference))])
    return beyond, off


def excursions(times, values, changes, end, period):
    bounds = list(changes[1:]) + [end]
    return [excursion(times, values, start, stop, period) for start, stop in zip(changes, bounds)]


def settle_times(times, values, changes, end, period):
    bounds = list(changes[1:]) + [end]
    return [settle_time(times, values, start, stop, period) for start, stop in zip(changes, bounds)]


# Read the change times, the end of the last settled period and the tone period that the deck wrote
def load_times(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        key, values = words[0], words[1:]
        if key not in ("changes", "end", "period") or key in found or not values:
            raise MeasureError(f"{path.name}, line {number}: unread line {line!r}")
        if key != "changes" and len(values) != 1:
            raise MeasureError(f"{path.name}, line {number}: expected one time, found {line!r}")
        try:
            found[key] = [time_value(word) for word in values]
        except ValueError as error:
            raise MeasureError(f"{path.name}, line {number}: {error}") from error
    missing = [key for key in ("changes", "end", "period") if key not in found]
    if missing:
        raise MeasureError(f"{path.name} gives no {', '.join(missing)}")
    changes = found["changes"]
    if sorted(changes) != changes:
        raise MeasureError("the change times must rise")
    return changes, found["end"][0], found["period"][0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--times", default=None, help="change times, end and period (default: tune_change_times.txt in SIGNOFF_DIR)")
    parser.add_argument("--data", default=None, help="waveform table (default: tune_change.txt in SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        times_file = Path(arguments.times) if arguments.times else folder / "tune_change_times.txt"
        changes, end, period = load_times(times_file)
        data = Path(arguments.data) if arguments.data else folder / "tune_change.txt"
        times, values = load_waveform(data)
        results = settle_times(times, values, changes, end, period)
        moved = excursions(times, values, changes, end, period)
    except (MeasureError, ValueError) as error:
        print(f"tune_settle: {error}", file=sys.stderr)
        return 1

    # Print each change, then the worst
    for number, (change, (settle, swing), (beyond, off)) in enumerate(zip(changes, results, moved), start=1):
        side = f"{abs(beyond) * 1e3:.2f} mV " + ("above the crest" if beyond > 0 else "below the trough") if beyond else "inside the tone"
        print(f"change {number} at {change * 1e6:.2f} us: settled swing {swing * 1e3:.2f} mV, within 1% after {settle * 1e6:.3f} us, "
              f"{side}, {off * 1e3:.2f} mV off the settled waveform")
    for number, (beyond, _) in enumerate(moved, start=1):
        print(f"excursion_{number}_mv = {beyond * 1e3:.3f}")
    print(f"settle_us = {max(settle for settle, _ in results) * 1e6:.4f}")
    print(f"excursion_mv = {max(abs(beyond) for beyond, _ in moved) * 1e3:.3f}")
    print(f"deviation_mv = {max(abs(off) for _, off in moved) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
