#!/usr/bin/env python3
"""dvcc_filter model parameters from the blocks, and the model's f0 and gain there against the transistors."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "model" / "blocks"
MODEL = ROOT / "model" / "dvcc_filter.sv"
DECKS = ("passives.sp", "active.sp", "reference.sp")
RUNS = ("o", "z", "a", "b")
PORTS = ("o", "x", "a", "z")
CODES = range(8)
RESET_CODE = 4
COMPARED_CODES = (4, 0, 7)


class MeasureError(Exception):
    pass


# Read an ngspice wrdata table with vector names and one scale
def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path.name} holds no data")
    names = lines[0]
    rows = []
    for line in lines[1:]:
        if len(line) != len(names):
            raise MeasureError(f"{path.name}: a row has {len(line)} columns, not {len(names)}")
        try:
            rows.append([float(value) for value in line])
        except ValueError as error:
            raise MeasureError(f"{path.name}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def complex_column(table, name):
    try:
        return table[f"{name}_re"] + 1j * table[f"{name}_im"]
    except KeyError as error:
        raise MeasureError(f"column {error} is missing") from error


def scale(table):
    return table[next(iter(table))]


# Find where the phase first falls through a given angle, in log frequency
def phase_crossing(frequency, response, degrees=-90.0):
    phase = np.degrees(np.unwrap(np.angle(response)))
    for k in range(1, len(frequency)):
        if phase[k - 1] > degrees >= phase[k]:
            fraction = (phase[k - 1] - degrees) / (phase[k - 1] - phase[k])
            return math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1]))
    raise MeasureError(f"the phase never falls through {degrees} degrees")


def interpolate(frequency, response, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the data")
    real = np.interp(math.log(at), np.log(frequency), response.real)
    imaginary = np.interp(math.log(at), np.log(frequency), response.imag)
    return complex(real, imaginary)


# Read f0 at -90 degrees and the gain there
# Each side is read at its own f0, so the f0 error that model_f0 holds (about 0.09 dB
# per 1% near f0) stays out of the gain figure, which then holds Q and the pass-band gain.
def read_f0(frequency, response):
    f0 = phase_crossing(frequency, response)
    return f0, abs(interpolate(frequency, response, f0))


# Compare two gains in dB, as a magnitude
def gain_error_db(gain, reference):
    if not (math.isfinite(gain) and math.isfinite(reference) and gain > 0 and reference > 0):
        raise MeasureError(f"cannot compare a gain of {gain:g} with {reference:g}")
    return abs(20 * math.log10(gain / reference))


# Compare two f0 readings in percent, as a magnitude
def f0_error_pct(f0, reference):
    if not (math.isfinite(f0) and math.isfinite(reference) and f0 > 0 and reference > 0):
        raise MeasureError(f"cannot compare an f0 of {f0:g} Hz with {reference:g} Hz")
    return abs(f0 / reference - 1) * 100


# Solve x = A p on each frequency, for three runs and three unknowns
def solve_runs(columns, targets):
    matrix = np.stack([np.stack(run, axis=-1) for run in columns], axis=1)
    return np.linalg.solve(matrix, np.stack(targets, axis=-1)[..., None])[..., 0]


# Admittance matrix of the passives block at one code, ports in PORTS order
# Column k holds the currents into every port with port k driven and the others at AC ground.
def passives_admittance(folder, code):
    frequency, columns = None, []
    for port in PORTS:
        table = load_table(Path(folder) / f"passives_code{code}_{port}.txt")
        if frequency is None:
            frequency = scale(table)
        elif len(scale(table)) != len(frequency) or not np.allclose(scale(table), frequency):
            raise MeasureError(f"passives_code{code}_{port}.txt has another frequency grid")
        columns.append(np.stack([complex_column(table, f"i{name}") for name in PORTS], axis=-1))
    return frequency, np.stack(columns, axis=-1)


# Port model of the core with its wire loads
#   v(x) = alpha_o v(o) - alpha_z v(z) + zx i(x)
#   i(z) = beta i(x) + gamma v(o) + yz v(z)
#   i(o) = yo v(o) + yoz v(z) + yox i(x)
# i(x) flows from R1 and R2 into x, i(z) and i(o) from their nodes into the core.
# The core couples o to x and z, which moved f0 by about 0.4% at tt when left out, so i(o)
# keeps its terms in v(z) and i(x).
def core_ports(runs):
    first = [runs[name] for name in ("o", "z", "a")]
    voltages = [[run["vo"], -run["vz"], run["ix"]] for run in first]
    alpha_o, alpha_z, zx = solve_runs(voltages, [run["vx"] for run in first]).T
    currents = [[run["ix"], run["vo"], run["vz"]] for run in first]
    beta, gamma, yz = solve_runs(currents, [run["iz"] for run in first]).T
    inputs = [[run["vo"], run["vz"], run["ix"]] for run in first]
    yo, yoz, yox = solve_runs(inputs, [run["io"] for run in first]).T
    buffer_gain = runs["b"]["vout"] / runs["b"]["vb"]
    buffer_input = runs["b"]["ib"] / runs["b"]["vb"]
    return {"alpha_o": alpha_o, "alpha_z": alpha_z, "zx": zx, "beta": beta, "gamma": gamma,
            "yz": yz, "yo": yo, "yoz": yoz, "yox": yox,
            "buffer_gain": buffer_gain, "buffer_input": buffer_input}


# Low-pass response at o and out with input a driven, b and c at ground
# passives holds the block's admittances between o, x, a and z (PORTS order), and i(x) is
# the current that the block sends into x.
def compose(frequency, passives, core):
    o, x, a, z = (PORTS.index(name) for name in ("o", "x", "a", "z"))
    responses_o = []
    for k in range(len(frequency)):
        y = passives[k]
        # unknowns v(x), v(o), v(z), i(x); v(a) = 1
        matrix = np.array([
            [1.0, -core["alpha_o"][k], core["alpha_z"][k], -core["zx"][k]],
            [y[x, x], y[x, o], y[x, z], 1.0],
            [y[z, x], core["gamma"][k] + y[z, o], core["yz"][k] + y[z, z], core["beta"][k]],
            [y[o, x], y[o, o] + core["yo"][k] + core["buffer_input"][k], y[o, z] + core["yoz"][k], core["yox"][k]],
        ], dtype=complex)
        source = -np.array([0.0, y[x, a], y[z, a], y[o, a]], dtype=complex)
        responses_o.append(np.linalg.solve(matrix, source)[1])
    response_o = np.array(responses_o)
    return response_o, response_o * core["buffer_gain"]


# Floor path of the model at o, against its pass-band gain
# The model adds FLOOR s / (s + wf) to its biquad, with the corner wf at f0 / sqrt(FLOOR).
def floor_path(frequency, f0, floor):
    if not (f0 > 0 and floor > 0):
        raise MeasureError(f"no floor path for f0 {f0:g} Hz and a floor of {floor:g}")
    s = 1j * np.asarray(frequency)
    return floor * s / (s + f0 / math.sqrt(floor))


# Model parameters from the composed blocks
# The composed response at o already holds the feedthrough of input a, and the model adds
# its floor path to the biquad, so the biquad is fitted with that path taken out first.
# The path depends on the fit through f0 and the gain, so the fit is repeated until it settles.
def model_parameters(frequency, response_o, response_out, buffer_gain, offset):
    band = (frequency >= 50e6) & (frequency <= 1e9)
    if not band.any():
        raise MeasureError("no stop-band data")
    stop = float(np.max(np.abs(response_out[band])))
    buffer_low = abs(interpolate(frequency, buffer_gain, 100e3))

    # Fit the biquad on o less the floor path
    f0 = phase_crossing(frequency, response_o)
    low = abs(interpolate(frequency, response_o, 100e3))
    for _ in range(50):
        floor = stop / (low * buffer_low)
        biquad = response_o - low * floor_path(frequency, f0, floor)
        f0_next = phase_crossing(frequency, biquad)
        low_next = abs(interpolate(frequency, biquad, 100e3))
        settled = abs(f0_next / f0 - 1) < 1e-9 and abs(low_next / low - 1) < 1e-9
        f0, low = f0_next, low_next
        if settled:
            break
    else:
        raise MeasureError("the biquad fit does not settle")
    floor = stop / (low * buffer_low)
    q = abs(interpolate(frequency, response_o - low * floor_path(frequency, f0, floor), f0)) / low

    buffer_phase = -np.angle(interpolate(frequency, buffer_gain, f0))
    if buffer_phase <= 0:
        raise MeasureError("the buffer leads at f0")
    return {"F0_HZ": f0, "Q": q, "GAIN": low * buffer_low, "F_BUF_HZ": f0 / math.tan(buffer_phase),
            "OFFSET_V": offset, "FLOOR": floor}


# Model parameters at every code, as the reset code's values and the other codes' ratios to them
def code_parameters(fits):
    missing = [code for code in CODES if code not in fits]
    if missing:
        raise MeasureError(f"no fit at codes {missing}")
    reset = fits[RESET_CODE]
    parameters = dict(reset)
    for name, key in (("F0_HZ", "F0_RATIO"), ("Q", "Q_RATIO"), ("FLOOR", "FLOOR_RATIO")):
        for code in CODES:
            if code != RESET_CODE:
                parameters[f"{key}_{code}"] = fits[code][name] / reset[name]
    return parameters


# Read the model's tone lines
def read_tones(text, expected):
    frequency, response = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "tone":
            continue
        if len(words) != 4:
            raise MeasureError(f"garbled tone line: {line}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError as error:
            raise MeasureError(f"garbled tone line: {line}") from error
        frequency.append(values[0])
        response.append(complex(values[1], values[2]))
    if len(frequency) != expected:
        raise MeasureError(f"the model answered {len(frequency)} of {expected} tones")
    return np.array(frequency), np.array(response)


# Run a tool, keep its log, and fail on its exit status or an error line
def run(command, folder, log):
    print("running", " ".join(str(word) for word in command), flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error\b|\berror:", output, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{' '.join(str(word) for word in command)} failed, see {log}:\n{output[-2000:]}")
    return result.stdout


# Copy the decks and what they include into the run folder
def prepare(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    for variable, target in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = Path(os.environ[variable])
        if source.resolve() != (folder / target).resolve():
            shutil.copy(source, folder / target)

    # The blocks come from the sign-off netlist, so the filter and fixture drop their own includes.
    # A drawn passives block leaves its sizes out of that netlist, so the filter takes them from the schematic.
    sizes = [line for line in (ROOT / "cells/passives.spice").read_text().splitlines() if line.lower().startswith(".param")]
    for source, target, head in (("cells/filter.spice", "filter_body.spice", sizes),
                                 ("benches/lowpass.inc", "lowpass_fixture.inc", [])):
        lines = head + (ROOT / source).read_text().splitlines()
        (folder / target).write_text("\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n")
    for deck in BLOCKS.iterdir():
        shutil.copy(deck, folder / deck.name)


# Run the model on tones around its f0 at one code, driven through its tune pins
def model_tones(folder, parameters, code, vdd, model=MODEL):
    f0 = parameters["F0_HZ"] * (1.0 if code == RESET_CODE else parameters[f"F0_RATIO_{code}"])
    tones = f0 * np.logspace(math.log10(0.7), math.log10(1.4), 25)
    run_folder = Path(folder) / f"model_code{code}"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "tones.txt").write_text("".join(f"{tone:.6e}\n" for tone in tones))
    (run_folder / "model_parameters.svh").write_text(
        "`define MODEL_PARAMETERS " + ", ".join(f".{name}({value:.9g})" for name, value in parameters.items()) + "\n")
    run(["iverilog", "-g2012", "-I", str(run_folder), "-o", "model.vvp", f"-Ptb_tones.VDD={vdd}", f"-Ptb_tones.TUNE={code}",
         str(ROOT / "model" / "tb_tones.sv"), str(model), str(ROOT / "rtl" / "mode_ctrl.sv")],
        run_folder, "compile.log")
    return read_tones(run(["vvp", "-n", "model.vvp"], run_folder, "model.log"), len(tones))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    prepare(folder)

    # Simulate the blocks and the whole filter
    for deck in DECKS:
        run(["ngspice", "-b", deck], folder, deck.replace(".sp", ".log"))

    # Core and buffer ports
    runs = {}
    for name in RUNS:
        runs[name] = load_table(folder / f"active_{name}.txt")
    frequency = scale(runs["o"])
    for name, table in runs.items():
        if len(scale(table)) != len(frequency) or not np.allclose(scale(table), frequency):
            raise MeasureError(f"active_{name}.txt has another frequency grid")
        runs[name] = {key: complex_column(table, key) for key in ("vo", "vz", "vx", "ix", "iz", "io", "vout", "ib", "vb")}
    core = core_ports(runs)
    operating = load_table(folder / "active_op.txt")
    offset = float(operating["offset_o"][0] + operating["offset_buf"][0])

    # Compose the low-pass with the passives at every code and fit the biquad there
    fits = {}
    for code in CODES:
        passives_frequency, passives = passives_admittance(folder, code)
        if len(passives_frequency) != len(frequency) or not np.allclose(passives_frequency, frequency):
            raise MeasureError(f"the passives at code {code} have another frequency grid than the core")
        response_o, response_out = compose(frequency, passives, core)
        fits[code] = model_parameters(frequency, response_o, response_out, core["buffer_gain"], offset)
        print(f"code {code}: f0 {fits[code]['F0_HZ'] / 1e6:.4f} MHz, Q {fits[code]['Q']:.4f}, "
              f"floor {fits[code]['FLOOR']:.4f}", flush=True)
    parameters = code_parameters(fits)
    print("model parameters: " + ", ".join(f"{name} {value:.6g}" for name, value in parameters.items()), flush=True)

    # Read f0 and the gain there the same way on the model and the transistors
    errors = {}
    for code in COMPARED_CODES:
        reference = load_table(folder / f"reference_code{code}.txt")
        f0_transistors, gain_transistors = read_f0(scale(reference), complex_column(reference, "h"))
        f0_model, gain_model = read_f0(*model_tones(folder, parameters, code, vdd))
        print(f"code {code}: f0 transistors {f0_transistors / 1e6:.4f} MHz, model {f0_model / 1e6:.4f} MHz; "
              f"gain at f0 transistors {gain_transistors:.5f}, model {gain_model:.5f}", flush=True)
        errors[code] = (f0_error_pct(f0_model, f0_transistors), gain_error_db(gain_model, gain_transistors))

    print(f"f0_err_pct = {errors[RESET_CODE][0]:.4f}")
    print(f"gain_err_db = {errors[RESET_CODE][1]:.4f}")
    print(f"f0_err_code0_pct = {errors[0][0]:.4f}")
    print(f"f0_err_code7_pct = {errors[7][0]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
