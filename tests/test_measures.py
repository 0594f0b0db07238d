"""Known-answer tests of the project's own measures in benches/meas."""

import math
import re
import subprocess
from pathlib import Path

import pytest

MEAS = Path(__file__).resolve().parent.parent / "benches" / "meas"
CASES = Path(__file__).resolve().parent / "cases"


def control_deck(netlist, commands, measure, after=""):
    """A deck of the netlist whose control block runs the commands, then the measure file, then after."""
    return f"* measure case\n{netlist}.control\n{commands}.include MEAS/{measure}.ctl\n{after}.endc\n.end\n"


def run_deck(folder, text):
    """Run a deck in ngspice and return its printed 'name = number' values."""
    deck = folder / "case.sp"
    deck.write_text(text.replace("MEAS", str(MEAS)))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    values = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout):
        values[name.lower()] = float(number)
    return values, done.stdout + done.stderr


def known_source(f0, q, gain, params=""):
    """Parameters of a known biquad and a 1 V source at the vin pin, behind 1 Ohm into 1 Ohm, scaled by gain into node a."""
    return f""".param f0={f0} q={q} k={gain}
.param cval=10p
.param lval='1/(4*3.14159265359*3.14159265359*f0*f0*cval)'
.param rval='sqrt(lval/cval)/q'
{params}Vsig vin2 0 dc 0 ac 2
Rsrc vin2 vin 1
Rload vin 0 1
Ein a 0 vin 0 {{k}}
"""


# low-pass AC measure

def lowpass_deck(f0, q, gain, order=2, feedthrough=0.0):
    """A known low-pass from the vin pin to out, plus an optional flat path that sets a stop-band floor."""
    stage = "L1 m lp {lval}\nC1 lp 0 {cval}" if order == 2 else "C1 m 0 {cval}\nRo m lp 1"
    return control_deck(known_source(f0, q, gain) + f"""R1 a m {{rval}}
{stage}
Eout out 0 vol='v(lp)+{feedthrough}*v(vin)'
""", f"""ac dec 200 10k 1g
""", "lowpass_ac")


def analytic_stop_db(f0, q, gain, feedthrough):
    """Highest gain of the known low-pass plus its flat path from 50 MHz to 1 GHz, on a fine grid."""
    highest = -1e9
    for step in range(2001):
        frequency = 50e6 * (20 ** (step / 2000))
        x = frequency / f0
        response = gain / complex(1 - x * x, x / q) + feedthrough
        highest = max(highest, 20 * math.log10(abs(response)))
    return highest


@pytest.mark.parametrize("f0, q, gain", [(4.8e6, 0.72, 1.0), (3.0e6, 1.1, 0.9)])
def test_lowpass_known_answer(tmp_path, f0, q, gain):
    values, _ = run_deck(tmp_path, lowpass_deck(f0, q, gain))
    assert values["lp_f0_mhz"] == pytest.approx(f0 / 1e6, rel=0.005)
    assert values["lp_q"] == pytest.approx(q, rel=0.005)
    assert values["lp_gain_100k_db"] == pytest.approx(20 * math.log10(gain), abs=0.02)
    assert values["lp_stop_db"] == pytest.approx(analytic_stop_db(f0, q, gain, 0.0), abs=0.05)


@pytest.mark.parametrize("feedthrough", [0.03, -0.01])
def test_lowpass_stop_band_floor(tmp_path, feedthrough):
    # a flat path of 0.03 sets a floor near -30.5 dB that the second-order fall no longer hides
    values, _ = run_deck(tmp_path, lowpass_deck(4.8e6, 0.72, 1.0, feedthrough=feedthrough))
    assert values["lp_stop_db"] == pytest.approx(analytic_stop_db(4.8e6, 0.72, 1.0, feedthrough), abs=0.05)


def test_lowpass_first_order_has_no_f0(tmp_path):
    values, _ = run_deck(tmp_path, lowpass_deck(4.8e6, 0.72, 1.0, order=1))
    assert "lp_f0_mhz" not in values


def test_lowpass_missing_output_fails(tmp_path):
    values, log = run_deck(tmp_path, lowpass_deck(4.8e6, 0.72, 1.0).replace("Eout out ", "Eout outx "))
    assert "lp_f0_mhz" not in values
    assert re.search(r"(?i)error", log)


# phase margin by double injection

def loop_deck(a0, p1, p2, rin="1e9"):
    """Two-stage transconductance loop with unity feedback, a 100 Ohm driver, broken at the gate side node g."""
    return control_deck(f"""Vb g d dc 0 ac 0
Ib 0 d dc 0 ac 0
Rin g 0 {rin}
G1 0 n1 g 0 {a0}
R1 n1 0 1
C1 n1 0 {1 / (2 * math.pi * p1)}
G2 0 d2 n1 0 1
R2 d2 0 1
C2 d2 0 {1 / (2 * math.pi * p2)}
Eo dr 0 0 d2 1
Ro dr d 100
""", f"""set break = Vb
set inject = Ib
set gate = g
set drive = d
""", "loop_gain", f"""print pm f_unity
""")


def analytic_pm(a0, p1, p2):
    low, high = p1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = a0 / math.sqrt((1 + (middle / p1) ** 2) * (1 + (middle / p2) ** 2))
        low, high = (middle, high) if gain > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2)), low


@pytest.mark.parametrize("a0, p1, p2", [(1000, 1e5, 150e6), (300, 1e6, 60e6)])
def test_phase_margin_known_answer(tmp_path, a0, p1, p2):
    values, _ = run_deck(tmp_path, loop_deck(a0, p1, p2))
    expected, unity = analytic_pm(a0, p1, p2)
    assert values["pm"] == pytest.approx(expected, abs=1.0)
    assert values["f_unity"] == pytest.approx(unity, rel=0.02)


def test_phase_margin_loaded_break(tmp_path):
    # 1 kOhm at the gate side against the 100 Ohm driver scales the loop gain by 1/1.1
    values, _ = run_deck(tmp_path, loop_deck(1000, 1e5, 150e6, rin="1k"))
    assert values["pm"] == pytest.approx(analytic_pm(1000 / 1.1, 1e5, 150e6)[0], abs=1.0)


def test_phase_margin_without_unity_crossing_fails(tmp_path):
    values, _ = run_deck(tmp_path, loop_deck(0.5, 1e5, 150e6))
    assert "pm" not in values


# tone amplitude and worst error of the modes bench

def tone_deck(amplitude, frequency, drift, start, periods):
    return control_deck(f"""B1 a 0 v = {amplitude}*sin(2*pi*{frequency}*time+0.3) + {drift}*time/10u + 0.4
R1 a 0 1k
""", f"""tran 1n 10u 0 1n
let vtone = v(a)
let ftone = {frequency}
let tstart = {start}
let periods = {periods}
""", "tone_amplitude", f"""print amp
""")


@pytest.mark.parametrize("amplitude, frequency", [(0.1, 4.8e6), (0.02, 9.6e6), (0.05, 500e3)])
def test_tone_amplitude_known_answer(tmp_path, amplitude, frequency):
    periods = max(1, round(2e-6 * frequency))
    values, _ = run_deck(tmp_path, tone_deck(amplitude, frequency, 0.002, 5e-6, periods))
    assert values["amp"] == pytest.approx(amplitude, rel=0.01)


def test_tone_window_outside_run_fails(tmp_path):
    values, _ = run_deck(tmp_path, tone_deck(0.1, 4.8e6, 0, 12e-6, 5))
    assert "amp" not in values or values["amp"] == 0


def worst_deck(gains, ideals):
    lines = [f"let gains_db[{k}] = {gain}\nlet ideal_db[{k}] = {ideal}" for k, (gain, ideal) in enumerate(zip(gains, ideals))]
    return control_deck(f"""V1 a 0 1
R1 a 0 1
""", f"""op
let gains_db = vector({len(gains)})
let ideal_db = vector({len(gains)})
{chr(10).join(lines)}
""", "worst_error")


@pytest.mark.parametrize("gains, ideals, worst", [
    ([0.1, -13.5, -0.3], [0.0, -12.3, 0.0], 1.2),
    ([-0.3, -13.5, 0.1], [0.0, -12.3, 0.0], 1.2),
    ([-12.3, 0.9, 0.0], [-12.3, 0.0, -0.2], 0.9),
    ([0.0, -0.2, -11.1], [0.9, -0.2, -12.3], 1.2),
])
def test_worst_error_picks_largest_either_sign(tmp_path, gains, ideals, worst):
    values, _ = run_deck(tmp_path, worst_deck(gains, ideals))
    assert values["worst_err_db"] == pytest.approx(worst, abs=1e-6)


# start-up settling and left-over start-up current

def settling_deck(tau, kick, start="1u", stop="20u", settle_from=None):
    """A reference current that rises from start with time constant tau, and a constant start-up current."""
    origin = f'set settle_from = "{settle_from}"\n' if settle_from is not None else ""
    return control_deck(f"""B1 r 0 v = (time < {start}) ? 0 : 6u*(1-exp(-(time-{start})/{tau}))
B2 k 0 v = {kick}*6u
R1 r 0 1
R2 k 0 1
""", f"""tran 5n {stop} 0 5n
let iref = v(r)
let ikick = v(k)
{origin}""", "settling")


@pytest.mark.parametrize("tau, kick", [(0.5e-6, 0.002), (2e-6, 0.03)])
def test_settling_known_answer(tmp_path, tau, kick):
    values, _ = run_deck(tmp_path, settling_deck(tau, kick))
    assert values["settle_us"] == pytest.approx(1 + tau * math.log(20) * 1e6, rel=0.02)
    assert values["kick_pct"] == pytest.approx(kick * 100, rel=0.01)


def test_settling_never_reached_fails(tmp_path):
    values, _ = run_deck(tmp_path, settling_deck(50e-6, 0.0))
    assert "settle_us" not in values or values["settle_us"] > 16


@pytest.mark.parametrize("start, stop", [("3u", "30u"), ("50n", "22u")])
def test_settling_from_the_ramp_end(tmp_path, start, stop):
    # timed from settle_from, with the final values read over the last 2 us of a longer or shorter run
    values, _ = run_deck(tmp_path, settling_deck(1e-6, 0.004, start=start, stop=stop, settle_from=start))
    assert values["settle_us"] == pytest.approx(math.log(20), rel=0.02)
    assert values["kick_pct"] == pytest.approx(0.4, rel=0.01)


def test_settling_done_before_the_ramp_end_reads_zero(tmp_path):
    values, _ = run_deck(tmp_path, settling_deck(0.2e-6, 0.0, settle_from="5u"))
    assert values["settle_us"] == 0


def test_settling_with_a_garbled_origin_fails(tmp_path):
    values, _ = run_deck(tmp_path, settling_deck(1e-6, 0.0, settle_from="ramp_end"))
    assert "settle_us" not in values


# start-up current read through a replica

def kick_deck(gate_late, drain_late, gate_node="xdut.xcore.xbias_st"):
    """Start-up gate and drain that step to their late values at 10 us, and a 1 kOhm replica between them."""
    return control_deck(f"""V1 {gate_node} 0 pwl(0 0.3 10u 0.3 10.1u {gate_late})
V2 xdut.xcore.pbias 0 pwl(0 0.2 10u 0.2 10.1u {drain_late})
Vgkick gkick 0 dc 0
Vdkick dkick 0 dc 0
Rkick dkick gkick 1k
""", """tran 50n 20u
""", "kick", """let ikick_value = ikick[length(ikick)-1]
print ikick_value st_final pbias_final
""")


@pytest.mark.parametrize("gate, drain", [(0.1, 0.6), (0.7, 0.45)])
def test_kick_known_answer(tmp_path, gate, drain):
    # only the last 2 us count, so the early 0.3 and 0.2 V are ignored
    values, _ = run_deck(tmp_path, kick_deck(gate, drain))
    assert values["st_final"] == pytest.approx(gate, abs=1e-4)
    assert values["pbias_final"] == pytest.approx(drain, abs=1e-4)
    assert values["ikick_value"] == pytest.approx(abs(drain - gate) / 1e3, rel=0.001)


def test_kick_without_start_up_gate_fails(tmp_path):
    values, _ = run_deck(tmp_path, kick_deck(0.1, 0.6, gate_node="xdut.xcore.other"))
    assert "ikick_value" not in values


# distortion and noise

def thd_deck(square):
    return control_deck(f"""V1 a 0 sin(0 1 500k)
B1 b 0 v = v(a)+{square}*v(a)*v(a)
R1 b 0 1k
""", f"""tran 2n 10u 0 2n
let vout = v(b)
""", "thd")


def test_thd_known_answer(tmp_path):
    # v + 0.01 v^2 on a 1 V tone puts 0.5% into the second harmonic: -46.0 dB
    values, _ = run_deck(tmp_path, thd_deck(0.01))
    assert values["thd_db"] == pytest.approx(20 * math.log10(0.005), abs=0.1)


def test_thd_of_a_clean_tone_is_low(tmp_path):
    values, _ = run_deck(tmp_path, thd_deck(0))
    assert values["thd_db"] < -80


def test_noise_of_a_resistor(tmp_path):
    # 10 kOhm at 27 C over 10 kHz to 10 MHz: sqrt(4kTR*B) = 40.7 uV
    deck = control_deck("""Vsig a 0 dc 0 ac 1
R1 a out 10k
""", """noise v(out) Vsig dec 50 10k 10meg
""", "noise")
    values, _ = run_deck(tmp_path, deck)
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 10e3 * (10e6 - 10e3)) * 1e6
    assert values["out_noise_uv"] == pytest.approx(expected, rel=0.02)


# whole-circuit tone gain, switch on-resistance, supply current and offset

def test_tone_gain_known_answer(tmp_path):
    deck = control_deck("""V1 a 0 sin(0.4 0.1 500k)
B1 b 0 v = 0.4+0.9*(v(a)-0.4)
R1 b 0 1k
""", """tran 2n 10u 0 2n
let vout = v(b)
let vsrc = v(a)-0.4
""", "tone_gain")
    values, _ = run_deck(tmp_path, deck)
    assert values["lp_gain_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)


def ron_deck(r_sig, r_ref):
    return control_deck(f"""Vbase sigb 0 0.4
Vswing sig sigb dc 0
Rsig sig node_sig {r_sig}
Isig 0 node_sig dc 10u
Vvcm vcm 0 0.4
Rref vcm node_ref {r_ref}
Iref 0 node_ref dc 10u
Rr2 r2a 0 10k
Vr2 r2a 0 dc 0.1
""", f"""dc Vswing -0.1 0.1 0.01
""", "ron")


@pytest.mark.parametrize("r_sig, r_ref, percent", [(150, 50, 1.5), (50, 150, 1.5), (400, 20, 4.0)])
def test_ron_picks_the_worse_gate(tmp_path, r_sig, r_ref, percent):
    values, _ = run_deck(tmp_path, ron_deck(r_sig, r_ref))
    assert values["ron_pct"] == pytest.approx(percent, rel=0.001)


def test_ron_without_r2_fails(tmp_path):
    values, _ = run_deck(tmp_path, ron_deck(150, 50).replace("Vr2 r2a 0 dc 0.1\n", ""))
    assert "ron_pct" not in values


def test_supply_current_known_answer(tmp_path):
    deck = control_deck("""Vdd vdd 0 1.2
R1 vdd 0 2k
""", """tran 100n 20u
""", "supply")
    values, _ = run_deck(tmp_path, deck)
    assert values["idd_ua"] == pytest.approx(600, rel=0.001)


@pytest.mark.parametrize("offset", [0.0025, -0.004])
def test_offset_keeps_its_sign(tmp_path, offset):
    deck = control_deck(f"""V1 vcm 0 0.4
V2 out vcm {offset}
""", f"""tran 100n 12u
""", "offset")
    values, _ = run_deck(tmp_path, deck)
    assert values["vos_mv"] == pytest.approx(offset * 1e3, abs=1e-6)


# DVCC current transfer and reference impedance

@pytest.mark.parametrize("gain, pole, error", [(1.0, 1e12, 0.0), (1.03, 1e12, 3.0), (1.0, 20e6, 100 * (1 - 1 / math.sqrt(1.25)))])
def test_current_transfer_known_answer(tmp_path, gain, pole, error):
    deck = control_deck(f"""Vx a 0 dc 0 ac 1
R1 a 0 1k
F1 0 zf Vx {gain}
Rz zf 0 1
Cz zf 0 {1 / (2 * math.pi * pole)}
Gz 0 z zf 0 1
Vz z 0 dc 0
""", f"""ac dec 50 1meg 100meg
""", "current_transfer")
    values, _ = run_deck(tmp_path, deck)
    assert values["zx_err_10m_pct"] == pytest.approx(error, abs=0.05)


@pytest.mark.parametrize("load, r2, percent", [
    ("R1 na 0 450", 9000, 5.0),
    ("R1 na 0 400", 10000, 4.0),
    # 500 Ohm with 100 pF falls with frequency, so the largest value is the one at 10 kHz
    ("R1 na 0 500\nC1 na 0 100p", 10000, 5.0),
])
def test_reference_impedance_known_answer(tmp_path, load, r2, percent):
    deck = control_deck(f"""Iprobe 0 na dc 0 ac 1
{load}
""", f"""set r2_value = "{r2}"
ac dec 20 10k 10meg
""", "ref_impedance")
    values, _ = run_deck(tmp_path, deck)
    assert values["zref_pct"] == pytest.approx(percent, rel=0.001)


# ideal mode response, Z conductance and error, supply rejection

def test_ideal_response_matches_butterworth_values(tmp_path):
    # 500 kHz and 2 f0 low-pass, f0 and f0/4 band-pass, 2 f0 and f0/2 high-pass
    deck = control_deck("""V1 a 0 1
R1 a 0 1
""", """op
let x = vector(6)
let x[0] = 500k/4.8meg
let x[1] = 2
let x[2] = 1
let x[3] = 0.25
let x[4] = 2
let x[5] = 0.5
""", "ideal_response", """print ideal_db[0] ideal_db[1] ideal_db[2] ideal_db[3] ideal_db[4] ideal_db[5]
""")
    _, log = run_deck(tmp_path, deck)
    found = [float(value) for value in re.findall(r"(?m)^ideal_db\[\d\] = (\S+)", log)]
    assert found == pytest.approx([0.0, -12.30, 0.0, -9.05, -0.26, -12.30], abs=0.01)


@pytest.mark.parametrize("resistance, microsiemens", [("500k", 2.0), ("250k", 4.0)])
def test_z_conductance_known_answer(tmp_path, resistance, microsiemens):
    deck = control_deck(f"""Vz z 0 dc 0 ac 0
R1 z 0 {resistance}
""", f"""alter Vz acmag=1
ac dec 10 10k 1meg
""", "z_conductance")
    values, _ = run_deck(tmp_path, deck)
    assert values["gz_us"] == pytest.approx(microsiemens, rel=0.001)


@pytest.mark.parametrize("current, nanoamps", [("150n", 150.0), ("-40n", -40.0)])
def test_z_error_keeps_its_sign(tmp_path, current, nanoamps):
    # a source pushing current into a_set flows through Va_dc from a_set to a_dc
    deck = control_deck(f"""Va_dc a_set a_dc dc 0
Ra a_dc 0 1k
I1 0 a_set dc {current}
""", f"""op
""", "z_error")
    values, _ = run_deck(tmp_path, deck)
    assert values["zerr_na"] == pytest.approx(nanoamps, rel=0.001)


@pytest.mark.parametrize("ripple, decibels", [(0.0316228, 30.0), (0.1, 20.0)])
def test_psrr_known_answer(tmp_path, ripple, decibels):
    deck = control_deck(f"""Vdd vdd 0 dc 1.2 ac 1
E1 out 0 vdd 0 {ripple}
""", f"""ac dec 20 100k 10meg
""", "psrr")
    values, _ = run_deck(tmp_path, deck)
    assert values["psrr_1m_db"] == pytest.approx(decibels, abs=0.01)


# band-pass, high-pass and notch of the mode AC bench

def mode_deck(kind, f0, q, gain, depth_db=None, sweep="ac dec 1000 100k 100meg", peak_hz=None):
    """A series RLC from the vin pin, read across R (band-pass, inverted as in the filter), L (high-pass) or L and C
    (notch, with a resistor below C that limits the depth to depth_db)."""
    ratio = 10 ** (depth_db / 20) if depth_db else 1e12
    networks = {
        "bandpass": "L1 a m {lval}\nC1 m tap {cval}\nR1 tap 0 {rval}",
        "highpass": "C1 a m {cval}\nR1 m tap {rval}\nL1 tap 0 {lval}",
        "notch": "R1 a tap {rval-rzval}\nL1 tap m {lval}\nC1 m n {cval}\nRz n 0 {rzval}",
    }
    sign = -1 if kind == "bandpass" else 1
    measure = "bandpass_ac" if kind == "bandpass" else "highpass_ac" if kind == "highpass" else "notch_ac"
    origin = f'set peak_hz = "{peak_hz}"\n' if peak_hz is not None else ""
    return control_deck(known_source(f0, q, gain, f".param rzval='rval/{ratio}'\n") + f"""{networks[kind]}
Eout out 0 tap 0 {sign}
""", f"""{sweep}
{origin}""", measure)


def biquad(x, q, gain, kind, depth_db=None):
    denominator = complex(1 - x * x, x / q)
    if kind == "bandpass":
        return -gain * complex(0, x / q) / denominator
    if kind == "highpass":
        return -gain * x * x / denominator
    ratio = 10 ** (depth_db / 20)
    return gain * complex(1 - x * x, x / q / ratio) / denominator


def sweep_grid(start=100e3, stop=100e6, per_decade=1000):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (step / per_decade) for step in range(count + 1)]


@pytest.mark.parametrize("f0, q, gain", [(4.8e6, 0.72, 0.8), (3.0e6, 2.0, 1.2)])
def test_bandpass_known_answer(tmp_path, f0, q, gain):
    values, _ = run_deck(tmp_path, mode_deck("bandpass", f0, q, gain))
    assert values["bp_peak_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert values["bp_peak_mhz"] == pytest.approx(f0 / 1e6, rel=0.003)


def test_bandpass_missing_output_fails(tmp_path):
    values, log = run_deck(tmp_path, mode_deck("bandpass", 4.8e6, 0.72, 1.0).replace("Eout out ", "Eout outx "))
    assert "bp_peak_db" not in values and "bp_peak_mhz" not in values
    assert re.search(r"(?i)error", log)


def highpass_edge(f0, q, gain):
    """Frequency of the first rising crossing of the high-pass 3 dB below its gain at 4 f0, by bisection."""
    edge = abs(biquad(4, q, gain, "highpass")) / 10 ** (3 / 20)
    low, high = 0.01, 1.0
    while abs(biquad(high, q, gain, "highpass")) < edge:
        high *= 1.1
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(biquad(middle, q, gain, "highpass")) < edge else (low, middle)
    return low * f0


@pytest.mark.parametrize("f0, q, gain", [(4.8e6, 0.72, 1.0), (3.0e6, 1.5, 0.7)])
def test_highpass_known_answer(tmp_path, f0, q, gain):
    values, _ = run_deck(tmp_path, mode_deck("highpass", f0, q, gain, peak_hz=f0))
    assert values["hp_gain_4x_db"] == pytest.approx(20 * math.log10(abs(biquad(4, q, gain, "highpass"))), abs=0.01)
    assert values["hp_3db_mhz"] == pytest.approx(highpass_edge(f0, q, gain) / 1e6, rel=0.003)


def test_highpass_without_peak_frequency_fails(tmp_path):
    values, _ = run_deck(tmp_path, mode_deck("highpass", 4.8e6, 0.72, 1.0))
    assert "hp_gain_4x_db" not in values and "hp_3db_mhz" not in values


@pytest.mark.parametrize("f0, q, depth_db", [(4.8e6, 0.72, 30.0), (2.5e6, 1.2, 15.0)])
def test_notch_known_answer(tmp_path, f0, q, depth_db):
    values, _ = run_deck(tmp_path, mode_deck("notch", f0, q, 1.0, depth_db=depth_db))
    grid = sweep_grid()
    responses = [abs(biquad(frequency / f0, q, 1.0, "notch", depth_db)) for frequency in grid]
    lowest = min(range(len(grid)), key=lambda step: responses[step])
    expected = 20 * math.log10(abs(biquad(100e3 / f0, q, 1.0, "notch", depth_db)) / responses[lowest])
    assert values["notch_depth_db"] == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(depth_db, abs=0.1)
    assert values["notch_mhz"] == pytest.approx(f0 / 1e6, rel=0.003)


def test_notch_sweep_without_pass_band_fails(tmp_path):
    values, _ = run_deck(tmp_path, mode_deck("notch", 4.8e6, 0.72, 1.0, depth_db=30.0, sweep="ac dec 1000 1meg 100meg"))
    assert "notch_depth_db" not in values


# overlap of the input switch's two gates

def pulse(start, rise, top, fall, level):
    """PWL points of a trapezoid that starts at start (ns) and reaches level (uA)."""
    return [(start, 0), (start + rise, level), (start + rise + top, level), (start + rise + top + fall, 0)]


def pwl_text(*pulses):
    points = [(0.0, 0)] + [point for shape in pulses for point in shape]
    return " ".join(f"{time:.4f}n {level}u" for time, level in points)


def overlap_deck(sig_pulses, ref_pulses, window="2n", swaps=("1n", "5n"), stop="7n", currents=("isig", "iref")):
    """Ideal currents out of sig and into ref, in uA as volts across 1 Ohm, swapped at 1 ns and 5 ns."""
    lets = "".join(f"let {name} = v({node})\n" for name, node in zip(currents, ("s", "r")))
    return control_deck(f"""Vsig s 0 pwl({pwl_text(*sig_pulses)})
Vref r 0 pwl({pwl_text(*ref_pulses)})
""", f"""tran 1p {stop} 0 1p
{lets}let first_swap = {swaps[0]}
let second_swap = {swaps[1]}
let swap_window = {window}
""", "overlap", """print q_first q_second
""")


# Out of sig: 100 uA from 1.2 ns for 0.4 ns (30 fC alone). Into ref: a 40 uA plateau from 1.1 to 2.0 ns
# (40 fC alone). The smaller is sig below 40 uA up to 1.24 ns and after 1.56 ns and ref between, so
# 0.8 + 12.8 + 0.8 = 14.4 fC.
SIG_FORWARD = pulse(1.2, 0.1, 0.2, 0.1, 100)
REF_FORWARD = pulse(1.0, 0.1, 0.9, 0.1, 40)
# Both flow the other way: sig takes a 30 uA triangle over 0.4 ns (6 fC) inside ref's -50 uA plateau.
SIG_BACKWARD = pulse(5.1, 0.1, 0.0, 0.3, -30)
REF_BACKWARD = pulse(5.0, 0.05, 0.5, 0.05, -50)


def shifted(shape, by):
    return [(time + by, level) for time, level in shape]


def test_overlap_known_answer(tmp_path):
    print("overlap: 14.4 fC forward at the first swap, 6 fC backward at the second")
    values, _ = run_deck(tmp_path, overlap_deck([SIG_FORWARD, SIG_BACKWARD], [REF_FORWARD, REF_BACKWARD]))
    assert values["q_first"] == pytest.approx(14.4e-15, rel=0.01)
    assert values["q_second"] == pytest.approx(6.0e-15, rel=0.01)
    assert values["overlap_fc"] == pytest.approx(14.4, rel=0.01)


def test_overlap_picks_the_worse_swap_in_either_order(tmp_path):
    print("overlap: the same two swaps in the other order")
    sig = [shifted(SIG_BACKWARD, -4), shifted(SIG_FORWARD, 4)]
    ref = [shifted(REF_BACKWARD, -4), shifted(REF_FORWARD, 4)]
    values, _ = run_deck(tmp_path, overlap_deck(sig, ref))
    assert values["q_first"] == pytest.approx(6.0e-15, rel=0.01)
    assert values["q_second"] == pytest.approx(14.4e-15, rel=0.01)
    assert values["overlap_fc"] == pytest.approx(14.4, rel=0.01)


@pytest.mark.parametrize("case, sig, ref", [
    ("ref alone", [], [REF_FORWARD, REF_BACKWARD]),
    ("sig alone", [SIG_FORWARD, SIG_BACKWARD], []),
    ("opposite ways", [SIG_FORWARD], [[(time, -level) for time, level in REF_FORWARD]]),
    ("one after the other", [pulse(1.1, 0.1, 0.2, 0.1, 100)], [pulse(1.6, 0.1, 0.9, 0.1, 40)]),
])
def test_overlap_of_one_gate_alone_reads_zero(tmp_path, case, sig, ref):
    print(f"overlap: {case}")
    values, _ = run_deck(tmp_path, overlap_deck(sig, ref))
    assert values["overlap_fc"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("case, changes", [
    ("no ref current", {"currents": ("isig", "iref_missing")}),
    ("window past the run", {"stop": "6n"}),
    ("windows that overlap", {"window": "5n", "stop": "12n"}),
    ("garbled window", {"window": "two_ns"}),
])
def test_overlap_with_missing_or_garbled_input_fails(tmp_path, case, changes):
    print(f"overlap: {case}")
    values, _ = run_deck(tmp_path, overlap_deck([SIG_FORWARD], [REF_FORWARD], **changes))
    assert "overlap_fc" not in values


# tuning steps, reach and spread of Q

def steps_deck(f0s, qs):
    lines = [f"let f0s[{k}] = {f0}\nlet qs[{k}] = {q}" for k, (f0, q) in enumerate(zip(f0s, qs))]
    return control_deck("""V1 a 0 1
R1 a 0 1
""", f"""op
let f0s = vector({len(f0s)})
let qs = vector({len(qs)})
{chr(10).join(lines)}
""", "tune_steps")


NOMINAL_F0S = [7.2e6 / (1 + k / 8) for k in range(8)]


def test_tune_steps_known_answer(tmp_path):
    # f0 falling as 1/(1 + k/8) steps by 1/(8 + k): 12.5% first, 7.14% last, and code 4 hits 4.8 MHz
    qs = [0.72, 0.71, 0.70, 0.74, 0.70, 0.69, 0.71, 0.70]
    values, _ = run_deck(tmp_path, steps_deck(NOMINAL_F0S, qs))
    assert values["step_max_pct"] == pytest.approx(12.5, rel=1e-4)
    assert values["step_min_pct"] == pytest.approx(100 / 14, rel=1e-4)
    assert values["best_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["q_min"] == pytest.approx(0.69, abs=1e-9)
    assert values["q_max"] == pytest.approx(0.74, abs=1e-9)


@pytest.mark.parametrize("qs, low, high", [
    ([0.60, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7, 0.86], 0.60, 0.86),
    ([0.86, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7, 0.60], 0.60, 0.86),
])
def test_tune_steps_q_spread_in_either_order(tmp_path, qs, low, high):
    values, _ = run_deck(tmp_path, steps_deck(NOMINAL_F0S, qs))
    assert values["q_min"] == pytest.approx(low, abs=1e-9)
    assert values["q_max"] == pytest.approx(high, abs=1e-9)


def test_tune_steps_rising_step_reads_negative(tmp_path):
    # code 3 above code 2: the step from 2 to 3 is a rise of 5%
    f0s = list(NOMINAL_F0S)
    f0s[3] = f0s[2] * 1.05
    values, _ = run_deck(tmp_path, steps_deck(f0s, [0.7] * 8))
    assert values["step_min_pct"] == pytest.approx(100 * (1 / 1.05 - 1), rel=1e-4)


def test_tune_steps_reach_of_the_nearest_code(tmp_path):
    # every code 10% high except code 5, 3% low: the best code reads 3%
    f0s = [f0 * 1.1 for f0 in NOMINAL_F0S]
    f0s[5] = 4.8e6 * 0.97
    values, _ = run_deck(tmp_path, steps_deck(f0s, [0.7] * 8))
    assert values["best_err_pct"] == pytest.approx(3.0, rel=1e-4)


def test_tune_steps_without_q_fails(tmp_path):
    deck = steps_deck(NOMINAL_F0S, [0.7] * 8).replace("let qs = vector", "let q_values = vector").replace("let qs[", "let q_values[")
    values, _ = run_deck(tmp_path, deck)
    assert "q_min" not in values


# load of the banks beyond their drawn capacitors

def load_deck(loads, drawn):
    lines = [f"let loads[{k}] = {load}\nlet drawn[{k}] = {value}" for k, (load, value) in enumerate(zip(loads, drawn))]
    return control_deck("""V1 a 0 1
R1 a 0 1
""", f"""op
let loads = vector({len(loads)})
let drawn = vector({len(drawn)})
{chr(10).join(lines)}
""", "worst_load", """print worst_load_pct
""")


@pytest.mark.parametrize("loads, drawn, percent", [
    ([20e-15, 90e-15], [1.4e-12, 3.0e-12], 3.0),
    ([90e-15, 20e-15], [3.0e-12, 1.4e-12], 3.0),
    ([70e-15, 30e-15], [1.4e-12, 3.0e-12], 5.0),
])
def test_worst_load_picks_the_largest_share(tmp_path, loads, drawn, percent):
    values, _ = run_deck(tmp_path, load_deck(loads, drawn))
    assert values["worst_load_pct"] == pytest.approx(percent, rel=1e-6)


def test_worst_load_without_drawn_values_fails(tmp_path):
    values, _ = run_deck(tmp_path, load_deck([20e-15], [1.4e-12]).replace("let drawn[0]", "let other[0]").replace("let drawn = vector", "let other = vector"))
    assert "worst_load_pct" not in values


# zero of a series gate and capacitor

def zero_deck(resistance, capacitance, frequency="100meg", swap=False):
    """Admittance of a series R and C at one frequency, read by the measure."""
    tail = "let dy_re = yre\nlet dy_im = yim\n" if not swap else "let dy_re = yim\nlet dy_im = yre\n"
    return control_deck(f"""V1 a 0 dc 0 ac 1
R1 a m {resistance}
C1 m 0 {capacitance}
""", f"""ac lin 1 {frequency} {frequency}
let yre = -real(i(V1))
let yim = -imag(i(V1))
{tail}let f_meas = {frequency}
""", "series_zero", """print zero_hz
""")


@pytest.mark.parametrize("resistance, capacitance", [(300, 1.5e-12), (1500, 0.4e-12)])
def test_series_zero_known_answer(tmp_path, resistance, capacitance):
    values, _ = run_deck(tmp_path, zero_deck(resistance, capacitance))
    assert values["zero_hz"] == pytest.approx(1 / (2 * math.pi * resistance * capacitance), rel=1e-4)


def test_series_zero_with_swapped_parts_is_wrong(tmp_path):
    # real and imaginary parts swapped give another answer, so a swap cannot pass for the right one
    resistance, capacitance = 300, 1.5e-12
    values, _ = run_deck(tmp_path, zero_deck(resistance, capacitance, swap=True))
    assert values["zero_hz"] != pytest.approx(1 / (2 * math.pi * resistance * capacitance), rel=0.1)


def test_series_zero_without_admittance_fails(tmp_path):
    values, _ = run_deck(tmp_path, zero_deck(300, 1.5e-12).replace("let dy_im = yim", "let other = yim"))
    assert "zero_hz" not in values


# input current in power-down

def input_deck(volts, source="Vsig"):
    return control_deck(f"""V1 vin1 0 0.4
{source} vin2 vin1 dc {volts}
R1 vin2 0 100meg
""", """tran 100n 20u
""", "input_current")


@pytest.mark.parametrize("volts", [-0.5, 0.5])
def test_input_current_known_answer_either_sign(tmp_path, volts):
    # 0.4 V plus the source across 100 MOhm
    values, _ = run_deck(tmp_path, input_deck(volts))
    assert values["vin_off_na"] == pytest.approx(abs(0.4 + volts) / 100e6 * 1e9, rel=0.001)


def test_input_current_without_source_fails(tmp_path):
    values, _ = run_deck(tmp_path, input_deck(0.5, source="Vother"))
    assert "vin_off_na" not in values


# wake-up from power-down

def wake_deck(ready_at, level_mv, amplitude_ratio, pd_fall=2e-6):
    """ready rises at ready_at; out carries a 500 kHz tone whose level and amplitude are off by the given
    amounts for one period from ready_at and settled from then on."""
    return control_deck(f"""Vready ready 0 pwl(0 0 {ready_at} 0 {ready_at + 1e-9} 1.2)
Bout out 0 v = 0.4 + (time < {ready_at + 2e-6} ? {level_mv * 1e-3} : 0)
+ + 0.1*(time < {ready_at + 2e-6} ? {amplitude_ratio} : 1)*sin(2*pi*500k*(time-{ready_at}))
""", f"""tran 2n 20u 0 2n
let vready = v(ready)
let vtone = v(out)
let ftone = 500k
let settled_periods = 2
let pd_fall = {pd_fall}
let ready_threshold = 0.6
""", "wake_up")


@pytest.mark.parametrize("level_mv, ratio", [(3.0, 1.02), (-1.5, 0.97)])
def test_wake_up_known_answer(tmp_path, level_mv, ratio):
    values, _ = run_deck(tmp_path, wake_deck(7e-6, level_mv, ratio))
    assert values["wake_us"] == pytest.approx(5.0, abs=0.01)
    assert values["level_err_mv"] == pytest.approx(abs(level_mv), rel=0.02)
    assert values["amp_err_pct"] == pytest.approx(abs(ratio - 1) * 100, rel=0.02)


def test_wake_up_settled_reads_zero(tmp_path):
    values, _ = run_deck(tmp_path, wake_deck(7e-6, 0.0, 1.0))
    assert values["level_err_mv"] < 0.01
    assert values["amp_err_pct"] < 0.01


def test_wake_up_ready_before_pd_falls_fails(tmp_path):
    # a ready edge before pd falls is not a wake-up
    values, _ = run_deck(tmp_path, wake_deck(1e-6, 3.0, 1.02, pd_fall=2e-6))
    assert "wake_us" not in values
