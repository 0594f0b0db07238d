"""Tests of the model's parameter extraction and its f0 and gain readings."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model_f0  # noqa: E402

R = 10e3
C1 = 2.2e-12
C2 = 4.4e-12
F0 = 1 / (2 * math.pi * R * math.sqrt(C1 * C2))
FREQUENCY = np.logspace(5, 9, 401)


def biquad(frequency, f0, q):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


# Admittances of ideal passives between o, x, a and z, with R1 from o to x and R2 from x to a
def ideal_passives(frequency, c1=C1, c2=C2, r1=R, r2=R):
    s = 2j * math.pi * frequency
    passives = np.zeros((len(frequency), 4, 4), dtype=complex)
    o, x, a, z = range(4)
    passives[:, o, o] = 1 / r1 + s * c1
    passives[:, o, x] = passives[:, x, o] = -1 / r1
    passives[:, x, x] = 1 / r1 + 1 / r2
    passives[:, x, a] = passives[:, a, x] = -1 / r2
    passives[:, a, a] = 1 / r2
    passives[:, z, z] = s * c2
    return passives


def ideal_blocks(frequency, c1=C1, c2=C2, r1=R, r2=R):
    ones = np.ones(len(frequency), dtype=complex)
    zeros = np.zeros(len(frequency), dtype=complex)
    core = {"alpha_o": ones, "alpha_z": ones, "zx": zeros, "beta": ones, "gamma": zeros,
            "yz": zeros, "yo": zeros, "yoz": zeros, "yox": zeros, "buffer_gain": ones, "buffer_input": zeros}
    return ideal_passives(frequency, c1, c2, r1, r2), core


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(str(v) for v in row) + "\n" for row in rows))


# Write the passives' drive tables of one code as the passives deck does
def write_passives(folder, code, frequency, passives):
    names = ["frequency"] + [f"i{port}_{part}" for port in model_f0.PORTS for part in ("re", "im")]
    for column, port in enumerate(model_f0.PORTS):
        rows = [[f] + [value for current in passives[k, :, column] for value in (current.real, current.imag)]
                for k, f in enumerate(frequency)]
        write_table(Path(folder) / f"passives_code{code}_{port}.txt", names, rows)


def tone_text(frequency, response):
    return "".join(f"tone {tone:.9e} {value.real:.9e} {value.imag:.9e}\n" for tone, value in zip(frequency, response))


def run_model(folder, parameters, code=4, model=model_f0.MODEL):
    return model_f0.model_tones(folder, parameters, code, 1.2, model)


def fitted(frequency, passives, core):
    response_o, response_out = model_f0.compose(frequency, passives, core)
    return model_f0.model_parameters(frequency, response_o, response_out,
                                     core["buffer_gain"] * np.exp(-1j * frequency / 1e9), 0.0)


# Phase reading

def test_phase_crossing_finds_f0_of_a_biquad():
    for f0 in (2e6, 5e6):
        assert model_f0.phase_crossing(FREQUENCY, biquad(FREQUENCY, f0, 0.707)) == pytest.approx(f0, rel=2e-3)


def test_phase_crossing_fails_on_a_leading_response():
    with pytest.raises(model_f0.MeasureError):
        model_f0.phase_crossing(FREQUENCY, np.conj(biquad(FREQUENCY, 5e6, 0.707)))


# Gain at f0

def test_read_f0_gives_the_gain_of_a_biquad():
    for q in (0.6, 0.9):
        f0, gain = model_f0.read_f0(FREQUENCY, 0.98 * biquad(FREQUENCY, 5e6, q))
        assert f0 == pytest.approx(5e6, rel=2e-3)
        assert gain == pytest.approx(0.98 * q, rel=1e-3)


def test_read_f0_fails_without_a_crossing():
    with pytest.raises(model_f0.MeasureError):
        model_f0.read_f0(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 5e6))


@pytest.mark.parametrize("step_db", [0.4, -0.4])
def test_gain_error_reads_a_known_step_in_both_orders(tmp_path, step_db):
    print(f"model {step_db:+} dB against the transistors", flush=True)
    rows = [[f, h.real, h.imag] for f, h in zip(FREQUENCY, biquad(FREQUENCY, 5e6, 0.7))]
    write_table(tmp_path / "reference.txt", ["frequency", "h_re", "h_im"], rows)
    reference = model_f0.load_table(tmp_path / "reference.txt")
    _, gain_transistors = model_f0.read_f0(model_f0.scale(reference), model_f0.complex_column(reference, "h"))

    # Shift the model's f0 too, which the gain figure must not see
    tones = 5.1e6 * np.logspace(math.log10(0.7), math.log10(1.4), 25)
    text = tone_text(tones, biquad(tones, 5.1e6, 0.7 * 10 ** (step_db / 20)))
    _, gain_model = model_f0.read_f0(*model_f0.read_tones(text, len(tones)))

    assert model_f0.gain_error_db(gain_model, gain_transistors) == pytest.approx(0.4, abs=5e-3)
    assert model_f0.gain_error_db(gain_transistors, gain_model) == pytest.approx(0.4, abs=5e-3)


def test_gain_error_of_a_factor_of_two():
    assert model_f0.gain_error_db(1.4, 0.7) == pytest.approx(6.0206, abs=1e-4)
    assert model_f0.gain_error_db(0.7, 1.4) == pytest.approx(6.0206, abs=1e-4)
    assert model_f0.gain_error_db(0.7, 0.7) == 0


@pytest.mark.parametrize("gain, reference", [(0.0, 0.7), (0.7, 0.0), (-0.7, 0.7), (math.nan, 0.7), (0.7, math.inf)])
def test_gain_error_fails_on_a_bad_gain(gain, reference):
    with pytest.raises(model_f0.MeasureError):
        model_f0.gain_error_db(gain, reference)


# f0 error

@pytest.mark.parametrize("f0, reference, error", [(5.15e6, 5e6, 3.0), (4.85e6, 5e6, 3.0), (1e7, 5e6, 100.0),
                                                  (5e6, 1e7, 50.0), (5e6, 5e6, 0.0)])
def test_f0_error_reads_a_known_step_as_a_magnitude(f0, reference, error):
    assert model_f0.f0_error_pct(f0, reference) == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("f0, reference", [(0.0, 5e6), (5e6, 0.0), (-5e6, 5e6), (math.nan, 5e6), (5e6, math.inf)])
def test_f0_error_fails_on_a_bad_reading(f0, reference):
    with pytest.raises(model_f0.MeasureError):
        model_f0.f0_error_pct(f0, reference)


# Composition of ideal blocks

def test_compose_gives_the_ideal_biquad():
    parameters = fitted(FREQUENCY, *ideal_blocks(FREQUENCY))
    assert parameters["F0_HZ"] == pytest.approx(F0, rel=3e-3)
    assert parameters["Q"] == pytest.approx(math.sqrt(C2 / C1) / 2, rel=3e-3)
    assert parameters["GAIN"] == pytest.approx(1.0, rel=1e-3)


# The ideal tail at 50 MHz reads as a floor of about 0.01, which the fit takes out of Q.
def test_compose_tells_the_capacitors_apart():
    parameters = fitted(FREQUENCY, *ideal_blocks(FREQUENCY, c1=C2, c2=C1))
    assert parameters["Q"] == pytest.approx(math.sqrt(C1 / C2) / 2, rel=1e-2)


# With R2 = 2 R1, w0 = 1/sqrt(R1 R2 C1 C2) and Q = sqrt(R1 R2 C2/C1)/(R1 + R2)
def test_compose_takes_r2_from_the_x_and_a_ports():
    parameters = fitted(FREQUENCY, *ideal_blocks(FREQUENCY, r2=2 * R))
    assert parameters["F0_HZ"] == pytest.approx(F0 / math.sqrt(2), rel=3e-3)
    assert parameters["Q"] == pytest.approx(math.sqrt(2 * C2 / C1) / 3, rel=1e-2)


# A bank of k units of C1b/8 on each side moves f0 as 1.5/(1 + k/8) from code 4
def test_compose_follows_the_banks_from_code_to_code():
    fits = {}
    for code in model_f0.CODES:
        scale = (1 + code / 8) / 1.5
        fits[code] = fitted(FREQUENCY, *ideal_blocks(FREQUENCY, c1=C1 * scale, c2=C2 * scale))
    parameters = model_f0.code_parameters(fits)
    print(f"f0 ratios at codes 0 and 7: {parameters['F0_RATIO_0']:.4f}, {parameters['F0_RATIO_7']:.4f}", flush=True)
    assert parameters["F0_HZ"] == pytest.approx(F0, rel=3e-3)
    assert parameters["F0_RATIO_0"] == pytest.approx(1.5, rel=3e-3)
    assert parameters["F0_RATIO_7"] == pytest.approx(1.5 / 1.875, rel=3e-3)
    assert parameters["Q_RATIO_0"] == pytest.approx(1.0, rel=1e-2)


def test_model_parameters_take_the_highest_stop_band_gain():
    passives, core = ideal_blocks(FREQUENCY)
    response_o, _ = model_f0.compose(FREQUENCY, passives, core)
    buffer_gain = core["buffer_gain"] * np.exp(-1j * FREQUENCY / 1e9)
    for peak in (60e6, 800e6):
        bump = 0.05 * np.exp(-np.log(FREQUENCY / peak) ** 2 / 0.01)
        parameters = model_f0.model_parameters(FREQUENCY, response_o, bump + 0j, buffer_gain, 0.0)
        assert parameters["FLOOR"] == pytest.approx(0.05, rel=0.05)


# Floor path

def test_floor_path_has_its_corner_at_f0_over_the_root_of_the_floor():
    for floor in (0.01, 0.09):
        corner = 5e6 / math.sqrt(floor)
        path = model_f0.floor_path(np.array([corner, 1e3 * corner, 1e-3 * corner]), 5e6, floor)
        assert abs(path[0]) == pytest.approx(floor / math.sqrt(2), rel=1e-9)
        assert math.degrees(np.angle(path[0])) == pytest.approx(45, abs=1e-6)
        assert abs(path[1]) == pytest.approx(floor, rel=1e-5)
        assert abs(path[2]) == pytest.approx(1e-3 * floor, rel=1e-5)


@pytest.mark.parametrize("f0, floor", [(5e6, 0.0), (5e6, -0.05), (5e6, math.nan), (0.0, 0.05)])
def test_floor_path_fails_on_a_bad_floor(f0, floor):
    with pytest.raises(model_f0.MeasureError):
        model_f0.floor_path(FREQUENCY, f0, floor)


# A response that holds the model's own floor path gives back the biquad under it
@pytest.mark.parametrize("q", [0.6, 0.9])
def test_model_parameters_take_the_floor_path_out_of_the_biquad(q):
    f0, floor, gain = 5e6, 0.06, 0.98
    response_o = gain * (biquad(FREQUENCY, f0, q) + model_f0.floor_path(FREQUENCY, f0, floor))
    buffer_gain = np.exp(-1j * FREQUENCY / 1e9)
    parameters = model_f0.model_parameters(FREQUENCY, response_o, response_o * buffer_gain, buffer_gain, 0.0)
    print(f"Q {q}: fitted {parameters['Q']:.4f}, read off the whole response "
          f"{abs(model_f0.interpolate(FREQUENCY, response_o, f0)) / gain:.4f}", flush=True)
    assert parameters["F0_HZ"] == pytest.approx(f0, rel=2e-3)
    assert parameters["Q"] == pytest.approx(q, rel=2e-3)
    assert parameters["GAIN"] == pytest.approx(gain, rel=1e-3)
    assert parameters["FLOOR"] == pytest.approx(floor, rel=2e-3)


def test_model_parameters_fail_without_a_stop_band():
    frequency = np.logspace(5, 7.5, 101)
    response = biquad(frequency, 5e6, 0.7)
    with pytest.raises(model_f0.MeasureError):
        model_f0.model_parameters(frequency, response, response, np.exp(-1j * frequency / 1e9), 0.0)


def test_model_parameters_fail_on_a_zero_stop_band():
    response = biquad(FREQUENCY, 5e6, 0.7)
    response_out = np.where(FREQUENCY >= 50e6, 0, response)
    with pytest.raises(model_f0.MeasureError):
        model_f0.model_parameters(FREQUENCY, response, response_out, np.exp(-1j * FREQUENCY / 1e9), 0.0)


def test_buffer_pole_follows_its_phase():
    passives, core = ideal_blocks(FREQUENCY)
    response_o, response_out = model_f0.compose(FREQUENCY, passives, core)
    buffer_gain = 1 / (1 + 1j * FREQUENCY / 100e6)
    parameters = model_f0.model_parameters(FREQUENCY, response_o, response_out, buffer_gain, 0.0)
    assert parameters["F_BUF_HZ"] == pytest.approx(100e6, rel=1e-2)


# Parameters at every code

def code_fits(f0_at, q_at, floor_at):
    return {code: {"F0_HZ": f0_at(code), "Q": q_at(code), "GAIN": 0.99, "F_BUF_HZ": 120e6, "OFFSET_V": -1e-3,
                   "FLOOR": floor_at(code)} for code in model_f0.CODES}


def test_code_parameters_give_the_reset_values_and_ratios():
    fits = code_fits(lambda code: 5e6 * 1.5 / (1 + code / 8), lambda code: 0.70 + 0.01 * (4 - code),
                     lambda code: 0.05 * 1.5 / (1 + code / 8))
    fits[0]["GAIN"] = 0.5
    parameters = model_f0.code_parameters(fits)
    assert parameters["F0_HZ"] == pytest.approx(5e6)
    assert parameters["GAIN"] == pytest.approx(0.99)
    assert parameters["F0_RATIO_0"] == pytest.approx(1.5)
    assert parameters["F0_RATIO_7"] == pytest.approx(0.8)
    assert parameters["Q_RATIO_0"] == pytest.approx(0.74 / 0.70)
    assert parameters["Q_RATIO_7"] == pytest.approx(0.67 / 0.70)
    assert parameters["FLOOR_RATIO_1"] == pytest.approx(1.5 / 1.125)
    assert not any(name.endswith("_4") for name in parameters)


def test_code_parameters_fail_on_a_missing_code():
    fits = code_fits(lambda code: 5e6, lambda code: 0.7, lambda code: 0.05)
    del fits[7]
    with pytest.raises(model_f0.MeasureError):
        model_f0.code_parameters(fits)


# Passives tables

def test_passives_admittance_reads_each_drive_as_a_column(tmp_path):
    frequency = np.logspace(5, 9, 41)
    passives = ideal_passives(frequency, r2=2 * R)
    passives[:, 0, 2] = 1e-7j
    write_passives(tmp_path, 3, frequency, passives)
    read_frequency, read = model_f0.passives_admittance(tmp_path, 3)
    assert read_frequency == pytest.approx(frequency)
    assert read[:, 0, 2] == pytest.approx(passives[:, 0, 2])
    assert read[:, 2, 0] == pytest.approx(np.zeros(len(frequency)))
    assert read[:, 2, 1] == pytest.approx(np.full(len(frequency), -1 / (2 * R)))
    assert read == pytest.approx(passives)


def test_passives_admittance_fails_on_a_missing_drive(tmp_path):
    frequency = np.logspace(5, 9, 41)
    write_passives(tmp_path, 0, frequency, ideal_passives(frequency))
    (tmp_path / "passives_code0_z.txt").unlink()
    with pytest.raises(model_f0.MeasureError):
        model_f0.passives_admittance(tmp_path, 0)
    with pytest.raises(model_f0.MeasureError):
        model_f0.passives_admittance(tmp_path, 1)


def test_passives_admittance_fails_on_a_garbled_table(tmp_path):
    frequency = np.logspace(5, 9, 41)
    write_passives(tmp_path, 1, frequency, ideal_passives(frequency))
    path = tmp_path / "passives_code1_a.txt"
    lines = path.read_text().splitlines()
    words = lines[3].split()
    lines[3] = " ".join(words[:2] + ["abc"] + words[3:])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_f0.MeasureError):
        model_f0.passives_admittance(tmp_path, 1)


def test_passives_admittance_fails_on_a_drive_on_another_grid(tmp_path):
    frequency = np.logspace(5, 9, 41)
    write_passives(tmp_path, 0, frequency, ideal_passives(frequency))
    shifted = tmp_path / "shifted"
    shifted.mkdir()
    write_passives(shifted, 0, frequency * 1.01, ideal_passives(frequency))
    (tmp_path / "passives_code0_x.txt").write_text((shifted / "passives_code0_x.txt").read_text())
    with pytest.raises(model_f0.MeasureError):
        model_f0.passives_admittance(tmp_path, 0)


def test_passives_admittance_fails_on_a_missing_port_column(tmp_path):
    frequency = np.logspace(5, 9, 41)
    write_passives(tmp_path, 2, frequency, ideal_passives(frequency))
    path = tmp_path / "passives_code2_o.txt"
    rows = [line.split()[:-2] for line in path.read_text().splitlines()]
    path.write_text("".join(" ".join(row) + "\n" for row in rows))
    with pytest.raises(model_f0.MeasureError):
        model_f0.passives_admittance(tmp_path, 2)


# Core port solution

def test_core_ports_recover_known_ports():
    count = 3
    truth = {"alpha_o": 0.98, "alpha_z": 0.97, "zx": 40.0, "beta": 1.01, "gamma": 2e-6, "yz": 3e-6 + 1e-5j,
             "yo": 1e-6j, "yoz": -2e-7j, "yox": -3e-4j}
    runs = {}
    drives = {"o": (1.0, 0.004, 1e-4), "z": (0.003, 1.0, -2e-4), "a": (0.0, 0.0, 1e-4)}
    for name, (vo, vz, ix) in drives.items():
        vx = truth["alpha_o"] * vo - truth["alpha_z"] * vz + truth["zx"] * ix
        iz = truth["beta"] * ix + truth["gamma"] * vo + truth["yz"] * vz
        io = truth["yo"] * vo + truth["yoz"] * vz + truth["yox"] * ix
        runs[name] = {key: np.full(count, value, dtype=complex) for key, value in
                      (("vo", vo), ("vz", vz), ("vx", vx), ("ix", ix), ("iz", iz), ("io", io))}
    runs["b"] = {"vout": np.full(count, 0.99, dtype=complex), "vb": np.ones(count, dtype=complex),
                 "ib": np.full(count, 1e-6j, dtype=complex)}
    core = model_f0.core_ports(runs)
    for name, value in truth.items():
        assert core[name] == pytest.approx(np.full(count, value))
    assert core["buffer_gain"] == pytest.approx(np.full(count, 0.99))


# Readers

def test_load_table_reads_named_columns(tmp_path):
    path = tmp_path / "data.txt"
    write_table(path, ["frequency", "h_re", "h_im"], [[1e5, 1.0, -0.1], [1e6, 0.5, -0.5]])
    table = model_f0.load_table(path)
    assert model_f0.complex_column(table, "h")[1] == pytest.approx(0.5 - 0.5j)
    assert model_f0.scale(table)[0] == pytest.approx(1e5)


@pytest.mark.parametrize("text", ["", "frequency h_re h_im\n", "frequency h_re h_im\n1e5 1.0\n",
                                  "frequency h_re h_im\n1e5 1.0 abc\n", "frequency h_re h_im\n1e5 nan 0\n"])
def test_load_table_fails_on_bad_data(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(model_f0.MeasureError):
        model_f0.load_table(path)


def test_load_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(model_f0.MeasureError):
        model_f0.load_table(tmp_path / "missing.txt")


def test_complex_column_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "data.txt"
    write_table(path, ["frequency", "h_re"], [[1e5, 1.0]])
    with pytest.raises(model_f0.MeasureError):
        model_f0.complex_column(model_f0.load_table(path), "h")


def test_read_tones_reads_and_counts():
    frequency, response = model_f0.read_tones("tone 1e6 0.5 -0.5\nother\ntone 2e6 0.1 -0.9\ntones 2\n", 2)
    assert frequency[1] == pytest.approx(2e6)
    assert response[1] == pytest.approx(0.1 - 0.9j)


@pytest.mark.parametrize("text, expected", [("tone 1e6 0.5\n", 1), ("tone 1e6 x -0.5\n", 1), ("tone 1e6 0.5 -0.5\n", 2)])
def test_read_tones_fails_on_garbled_or_short_output(text, expected):
    with pytest.raises(model_f0.MeasureError):
        model_f0.read_tones(text, expected)


# The model read by its tone testbench

def test_model_tones_give_its_f0(tmp_path):
    f0 = 3.0e6
    parameters = {"F0_HZ": f0, "Q": 0.707, "GAIN": 1.0, "F_BUF_HZ": 100e6, "FLOOR": 1e-6, "OFFSET_V": 0.0}
    frequency, response = run_model(tmp_path, parameters)
    expected = biquad(FREQUENCY, f0, 0.707) / (1 + 1j * FREQUENCY / 100e6)
    assert model_f0.phase_crossing(frequency, response) == pytest.approx(model_f0.phase_crossing(FREQUENCY, expected), rel=3e-3)
    assert abs(response[0]) == pytest.approx(abs(model_f0.interpolate(FREQUENCY, expected, frequency[0])), rel=1e-2)


# The model fitted on a response with a floor must read that response's gain at f0
def test_model_fitted_with_a_floor_keeps_the_gain_at_f0(tmp_path):
    f0, q, floor, gain = 5.5e6, 0.7, 0.07, 0.97
    buffer_gain = 1 / (1 + 1j * FREQUENCY / 120e6)
    response_o = gain * (biquad(FREQUENCY, f0, q) + model_f0.floor_path(FREQUENCY, f0, floor))
    parameters = model_f0.model_parameters(FREQUENCY, response_o, response_o * buffer_gain, buffer_gain, 0.0)
    f0_reference, gain_reference = model_f0.read_f0(FREQUENCY, response_o * buffer_gain)

    f0_model, gain_model = model_f0.read_f0(*run_model(tmp_path, parameters))
    print(f"model against its response: f0 {f0_model / 1e6:.4f} and {f0_reference / 1e6:.4f} MHz, "
          f"gain {gain_model:.5f} and {gain_reference:.5f}", flush=True)
    assert f0_model == pytest.approx(f0_reference, rel=3e-3)
    assert model_f0.gain_error_db(gain_model, gain_reference) < 0.05


# The code on the tune pins picks its own f0 and Q, with the parameters named as the fit prints them
def test_model_follows_its_tune_pins(tmp_path):
    fits = code_fits(lambda code: 5e6 * 1.5 / (1 + code / 8), lambda code: 0.70 + 0.02 * (4 - code),
                     lambda code: 1e-6)
    parameters = model_f0.code_parameters(fits)
    for code in (4, 0, 7):
        f0, q = fits[code]["F0_HZ"], fits[code]["Q"]
        expected = 0.99 * biquad(FREQUENCY, f0, q) / (1 + 1j * FREQUENCY / 120e6)
        f0_reference, gain_reference = model_f0.read_f0(FREQUENCY, expected)
        f0_model, gain_model = model_f0.read_f0(*run_model(tmp_path, parameters, code))
        print(f"code {code}: f0 {f0_model / 1e6:.4f} MHz against {f0_reference / 1e6:.4f} MHz, "
              f"gain at f0 {gain_model:.4f} against {gain_reference:.4f}", flush=True)
        assert model_f0.f0_error_pct(f0_model, f0_reference) < 0.3
        assert model_f0.gain_error_db(gain_model, gain_reference) < 0.05


def test_model_tones_fail_on_a_code_without_its_ratio(tmp_path):
    parameters = {"F0_HZ": 5e6, "Q": 0.7, "GAIN": 0.99, "F_BUF_HZ": 120e6, "FLOOR": 1e-6, "OFFSET_V": 0.0}
    with pytest.raises(KeyError):
        run_model(tmp_path, parameters, 0)


CODE_CHANGE_BENCH = """`timescale 1ns / 1ps
`include "model_parameters.svh"
module code_change_tb;
    real vdd = 1.2, vss = 0.0, vin, vcm, out;
    logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, ready;
    logic [1:0] mode = 2'b00;
    logic [2:0] tune = 3'd4;
    integer n;
    dvcc_filter #(`MODEL_PARAMETERS) dut (.vdd(vdd), .vss(vss), .vin(vin), .vcm(vcm), .out(out),
                                          .clk(clk), .rst_n(rst_n), .pd(pd), .mode(mode), .tune(tune),
                                          .ready(ready));
    always #10 clk = ~clk;
    initial begin
        vin = 0.4;
        #100.5 rst_n = 1'b1;
        for (n = 0; n < 20000; n = n + 1) begin
            vin = 0.4 + 0.05 * $sin(2.0 * 3.14159265358979 * 4.0e6 * n * 1.0e-9);
            if (n == 14000) tune = 3'd0;
            #1;
            if (n >= 13000) $display("step %0d %0d %0d %.9e", n, ready, dut.tune_on, out - vcm);
        end
        $finish;
    end
endmodule
"""


# A code change moves the rates only, so out carries on without a jump and settles to the new code's tone
def test_model_code_change_keeps_the_state(tmp_path):
    parameters = {"F0_HZ": 5e6, "Q": 0.7, "GAIN": 1.0, "F_BUF_HZ": 200e6, "FLOOR": 1e-6, "OFFSET_V": 0.0,
                  "F0_RATIO_0": 1.5, "Q_RATIO_0": 1.0}
    (tmp_path / "code_change_tb.sv").write_text(CODE_CHANGE_BENCH)
    (tmp_path / "model_parameters.svh").write_text(
        "`define MODEL_PARAMETERS " + ", ".join(f".{name}({value:.9g})" for name, value in parameters.items()) + "\n")
    model_f0.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", "change.vvp", "code_change_tb.sv",
                  str(model_f0.MODEL), str(ROOT / "rtl" / "mode_ctrl.sv")], tmp_path, "compile.log")
    lines = [line.split()[1:] for line in model_f0.run(["vvp", "-n", "change.vvp"], tmp_path, "run.log").splitlines()
             if line.startswith("step ")]
    steps = np.array([int(line[0]) for line in lines])
    ready = np.array([int(line[1]) for line in lines])
    codes = np.array([int(line[2]) for line in lines])
    out = np.array([float(line[3]) for line in lines])
    change = int(np.argmax(codes == 0))
    assert ready.all() and codes[0] == 4 and codes[change] == 0 and change > 500

    # The faster C1 rate can raise the slope by its ratio of 1.5, and no more
    slope_before = np.max(np.abs(np.diff(out[change - 500:change])))
    slope_after = np.max(np.abs(np.diff(out[change - 1:change + 20])))
    print(f"largest step of out: {slope_before * 1e3:.3f} mV before the change, {slope_after * 1e3:.3f} mV across it",
          flush=True)
    assert slope_after < 1.6 * slope_before

    # Read the tone over eight cycles, 2 us after the change
    window = slice(change + 2000, change + 4000)
    phase = 2 * math.pi * 4e6 * (steps[window] + 1) * 1e-9
    amplitude = abs(np.sum(out[window] * np.exp(-1j * phase))) * 2 / len(phase)
    expected = 0.05 * abs(biquad(np.array([4e6]), 7.5e6, 0.7)[0] / (1 + 1j * 4e6 / 200e6))
    print(f"tone after the change {amplitude * 1e3:.3f} mV against {expected * 1e3:.3f} mV", flush=True)
    assert amplitude == pytest.approx(expected, rel=5e-3)


def test_model_with_inverted_q_misses_the_gain_at_f0(tmp_path):
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    shutil.copy(model_f0.MODEL, copy / "model")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "model_inverted_q.patch")], cwd=copy, check=True)

    # Stand the ideal response in for the transistors
    f0 = 4.85e6
    parameters = {"F0_HZ": f0, "Q": 0.7, "GAIN": 0.99, "F_BUF_HZ": 120e6, "FLOOR": 1e-6, "OFFSET_V": 0.0}
    expected = 0.99 * biquad(FREQUENCY, f0, 0.7) / (1 + 1j * FREQUENCY / 120e6)
    f0_reference, gain_reference = model_f0.read_f0(FREQUENCY, expected)

    # Read the model as built and the patched copy
    readings = {}
    for name, source in (("built", model_f0.MODEL), ("patched", copy / "model" / "dvcc_filter.sv")):
        f0_model, gain_model = model_f0.read_f0(*run_model(tmp_path / name, parameters, model=source))
        readings[name] = (model_f0.f0_error_pct(f0_model, f0_reference), model_f0.gain_error_db(gain_model, gain_reference))
        print(f"{name} model: f0 error {readings[name][0]:.3f} %, gain error {readings[name][1]:.3f} dB", flush=True)

    assert readings["built"][1] < 0.05
    assert readings["patched"][0] < 3
    assert readings["patched"][1] > 0.5


# Tool runs

@pytest.mark.parametrize("command", [["sh", "-c", "echo 'Error: no such vector vx'"], ["sh", "-c", "exit 3"]])
def test_run_fails_on_an_error_line_or_status(tmp_path, command):
    with pytest.raises(model_f0.MeasureError):
        model_f0.run(command, tmp_path, "tool.log")
    assert (tmp_path / "tool.log").is_file()


def test_run_returns_the_output_of_a_clean_run(tmp_path):
    assert model_f0.run(["sh", "-c", "echo 'reltol=1e-4 done'"], tmp_path, "tool.log").strip() == "reltol=1e-4 done"
