#!/usr/bin/env python3
"""Long records of dvcc_filter on its real-number model, with parameters from the typical block runs."""

import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "records"
CONFIG = "signoff/dvcc_filter.toml"
SOURCES = [ROOT / "model" / "dvcc_filter.sv", ROOT / "rtl" / "mode_ctrl.sv"]
MODES = ("low-pass", "band-pass", "high-pass", "notch")


class RecordError(Exception):
    pass


def run(command, folder=ROOT):
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


# Read a row's figure at tt from a sign-off simulation
def figure(bench, row):
    path = ROOT / "build" / "signoff" / f"dvcc_filter.sim.{bench}" / "spec" / "values.csv"
    with open(path) as table:
        for line in csv.DictReader(table):
            if line["row"] == row and line["where"] == "tt":
                return float(line["value"])
    raise RecordError(f"{path} has no {row} at tt")


# Read the model parameters that the model testbench printed at tt
def model_parameters():
    log = ROOT / "build" / "signoff" / "dvcc_filter.sim.model" / "spec" / "model" / "tt" / "command.log"
    match = re.search(r"^model parameters: (.*)$", log.read_text(), re.MULTILINE)
    if not match:
        raise RecordError(f"{log} has no model parameters")
    return {name: float(value) for name, value in (item.split() for item in match.group(1).split(", "))}


def simulate(testbench, parameters, vdd):
    header = [f"localparam real VDD = {vdd};",
              "`define RECORD_PARAMETERS " + ", ".join(f".{name}({value:.9g})" for name, value in parameters.items())]
    (FOLDER / "record_parameters.svh").write_text("\n".join(header) + "\n")
    records = ROOT / "model" / "records"
    run(["iverilog", "-g2012", "-I", str(FOLDER), "-I", str(records), "-o", f"{testbench}.vvp",
         str(records / f"{testbench}.sv"), *map(str, SOURCES)], FOLDER)
    return run(["vvp", "-n", f"{testbench}.vvp"], FOLDER)


def lines(text, word, count):
    found = [line.split()[1:] for line in text.splitlines() if line.startswith(word + " ")]
    if len(found) != count:
        raise RecordError(f"expected {count} '{word}' lines, found {len(found)}")
    return [[float(value) for value in line] for line in found]


# Tone, harmonics and noise of a long output record
def spectrum_figures(samples, step, tone):
    if len(samples) < 4096 or not np.all(np.isfinite(samples)):
        raise RecordError("the output record is short or holds a value that is not finite")
    # Four-term Blackman-Harris, whose -92 dB sidelobes keep the tone out of the noise
    phase = 2 * np.pi * np.arange(len(samples)) / len(samples)
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    frequency = np.fft.rfftfreq(len(samples), step)
    bin_width = frequency[1]
    spread = 8

    def power(at):
        centre = int(round(at / bin_width))
        return spectrum[max(centre - spread, 1):centre + spread + 1].sum(), centre

    signal, centre = power(tone)
    harmonic_power = [power(tone * h)[0] for h in range(2, 6)]
    band = (frequency >= 10e3) & (frequency <= 10e6)
    mask = band.copy()
    for h in range(1, 6):
        centre = int(round(tone * h / bin_width))
        mask[max(centre - spread, 0):centre + spread + 1] = False
    noise = spectrum[mask].sum() * band.sum() / mask.sum()
    # Parseval on one side of the spectrum: a bin sum P holds N sum(w^2) sigma^2 / 2
    norm = 2.0 / (len(samples) * (window ** 2).sum())
    return {"tone_mv": math.sqrt(2 * norm * signal) * 1e3,
            "thd_db": 10 * math.log10(sum(harmonic_power) / signal),
            "sfdr_db": 10 * math.log10(signal / max(harmonic_power)),
            "noise_uv": math.sqrt(norm * noise) * 1e6,
            "snr_db": 10 * math.log10(signal / noise)}


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    for bench in ("model", "thd", "noise"):
        run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0"])
    parameters = model_parameters()
    thd_db = figure("thd", "thd")
    noise_uv = figure("noise", "noise")

    # A cubic term at o gives HD3 = K3 A^2 / 4 for the 100 mV amplitude of the distortion testbench
    parameters["K3"] = 4 * 10 ** (thd_db / 20) / 0.1 ** 2
    parameters["NOISE_V"] = noise_uv * 1e-6
    vdd = 1.2

    # Read the distortion without noise, which would fill the harmonic bins at small amplitudes
    linearity = lines(simulate("linearity_tb", dict(parameters, NOISE_V=0.0), vdd), "linearity", 10)
    simulate("spectrum_tb", parameters, vdd)
    samples = np.loadtxt(FOLDER / "spectrum.txt")
    if len(samples) != 1048576:
        raise RecordError("the spectrum record is short")
    spectrum = spectrum_figures(samples, 1e-9, 500e3)
    changes = lines(simulate("mode_change_tb", parameters, vdd), "change", 12)

    # Every visit to a mode must settle to the same tone
    settled = {}
    for start, end, peak, amplitude in changes:
        settled.setdefault(int(end), []).append(amplitude)
    spread_db = max(20 * math.log10(max(values) / min(values)) for values in settled.values())

    write_record(parameters, thd_db, noise_uv, linearity, spectrum, changes, spread_db)
    return 0


# Name the commit of a clean tree, which the record was made on
def commit():
    head = run(["git", "rev-parse", "--short", "HEAD"]).strip()
    if run(["git", "status", "--porcelain", "--untracked-files=no"]).strip():
        raise RecordError("the tree has uncommitted changes, so the record could not name its commit")
    return head


def write_record(parameters, thd_db, noise_uv, linearity, spectrum, changes, spread_db):
    text = ["Model records",
            "=============",
            "",
            f"This file is written by ``make model-records`` (model/records.py), here on commit {commit()}. "
            "Edit the generator, not this file.",
            "",
            "The records run the real-number model at 1.2 V with the parameters that the model testbench derived "
            f"from the typical block runs, a cubic term set from the distortion testbench ({thd_db:.1f} dB at 200 mVpp) "
            f"and output noise set from the noise testbench ({noise_uv:.0f} uVrms). "
            "All three testbenches ran at tt, with the core from its extracted layout and the other blocks as schematics. "
            "The figures below are model figures, not transistor figures.",
            "",
            "Parameters: " + ", ".join(f"{name} {value:.4g}" for name, value in parameters.items()) + ".",
            "",
            "Low-pass linearity at 500 kHz",
            "-----------------------------",
            "",
            "The input sits at vdd/3, so the output clips at vss above 0.8 Vpp. The model's noise is off here.",
            "",
            "========== ========= =========",
            "Input Vpp  Gain (dB) THD (dB)",
            "========== ========= ========="]
    text += [f"{vpp:<10.3f} {gain:<9.3f} {thd:.1f}" for vpp, gain, thd in linearity]
    text += ["========== ========= =========",
             "",
             "Output spectrum",
             "---------------",
             "",
             "One 200 mVpp tone at 500 kHz, 1,048,576 samples at 1 ns, Blackman-Harris window, noise from 10 kHz to 10 MHz.",
             "",
             "========== =========",
             "Figure     Value",
             "========== =========",
             f"Tone       {spectrum['tone_mv']:.1f} mVpk",
             f"THD        {spectrum['thd_db']:.1f} dB",
             f"SFDR       {spectrum['sfdr_db']:.1f} dB",
             f"Noise      {spectrum['noise_uv']:.0f} uVrms",
             f"SNR        {spectrum['snr_db']:.1f} dB",
             "========== =========",
             "",
             "Mode changes under signal",
             "-------------------------",
             "",
             "A 100 mVpp tone at 2 MHz runs while the mode steps through every ordered pair. The peak is the largest "
             "deviation of out from vcm in the 6 us after the change, and the tone is read over the next 4 us. "
             f"Every visit to a mode settled to the same tone within {spread_db:.3f} dB.",
             "",
             "========== ========== ========== ===========",
             "From       To         Peak (mV)  Tone (mVpk)",
             "========== ========== ========== ==========="]
    text += [f"{MODES[int(start)]:<10} {MODES[int(end)]:<10} {peak:<10.1f} {amplitude:.1f}" for start, end, peak, amplitude in changes]
    text += ["========== ========== ========== ===========", ""]
    (ROOT / "doc" / "model_records.rst").write_text("\n".join(text))
    print("wrote doc/model_records.rst", flush=True)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
