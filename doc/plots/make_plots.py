#!/usr/bin/env python3
# dvcc_filter datasheet plots

import argparse
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "doc/plots/plots.toml"
OUT = ROOT / "build" / "plots"
DOC = ROOT / "doc"

CORNERS = ["tt", "slow", "fast", "hot"]
COLORS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green", "hot": "tab:orange"}
MODES = ["lowpass", "bandpass", "highpass", "notch"]
MODE_NAMES = {"lowpass": "low-pass", "bandpass": "band-pass", "highpass": "high-pass", "notch": "notch"}
SAMPLES = 100

# tuning codes, with the one that reset applies
CODES = list(range(8))
RESET_CODE = 4
TARGET_F0_MHZ = 4.8

# stop-band row span, as in the low-pass measure
STOP_BAND_FROM = 50e6
STOP_BAND_TO = 1e9

# start of the mode-change plot, once the tone has settled
SHOWN_FROM_US = 8.0

SIZE = (6.4, 3.6)
STAMP = {"Software": "doc/plots/make_plots.py (generated, do not edit)"}


class PlotError(Exception):
    pass


class Run:
    """One signoff sim call, into its own folder under build/plots."""

    def __init__(self, name, bench, corners, samples=0, cores=1, sweep=None):
        self.name = name
        self.bench = bench
        self.corners = corners
        self.samples = samples
        self.cores = cores
        self.sweep = sweep
        self.folder = OUT / name
        self.figures = {}
        self.points = {}
        self.text = ""

    def command(self):
        command = ["signoff", "sim", CONFIG, self.bench, "--corner", ",".join(self.corners),
                   "--samples", str(self.samples), "-j", str(self.cores), "--out", str(self.folder)]
        if self.sweep:
            parameter, values = self.sweep
            command += ["--at", f"{parameter}={','.join(f'{value:g}' for value in values)}"]
        return command

    def execute(self):
        print(f"[{self.name}] start: {' '.join(self.command())}", flush=True)
        start = time.monotonic()
        done = subprocess.run(self.command(), cwd=ROOT, capture_output=True, text=True)
        self.text = done.stdout + done.stderr
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / f"{self.name}.log").write_text(f"{' '.join(self.command())}\n{self.text}")

        # Exit 1 only says that a row was missed, which a plot still shows.
        if done.returncode not in (0, 1):
            raise PlotError(f"{self.name}: signoff exited with {done.returncode}\n{self.text}")
        self.parse()
        print(f"[{self.name}] done in {time.monotonic() - start:.0f} s", flush=True)

    def load(self):
        log = OUT / f"{self.name}.log"
        if not log.is_file():
            raise PlotError(f"{self.name}: no earlier run in {log}")
        self.text = log.read_text()
        self.parse()

    def parse(self):
        for line in self.text.splitlines():
            match = re.match(rf"^{self.bench} (\S+?)(?: ([^:]*))?: (.*)$", line)
            if not match:
                continue
            figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", match.group(3)))
            if "ngspice" in match.group(3) or not figures:
                raise PlotError(f"{self.name}: run failed: {line}")
            self.figures[match.group(1)] = figures
            if self.sweep:
                self.points[(match.group(1), self.swept_value(match.group(2) or "", line))] = figures
        for corner in self.corners:
            if corner not in self.figures:
                raise PlotError(f"{self.name}: nothing printed at {corner}\n{self.text}")
            for value in self.sweep[1] if self.sweep else []:
                if (corner, value) not in self.points:
                    raise PlotError(f"{self.name}: nothing printed at {corner}, {self.sweep[0]}={value:g}")

    def swept_value(self, setting, line):
        match = re.fullmatch(rf"{self.sweep[0]}=([-+0-9.eE]+)", setting.strip())
        if not match:
            raise PlotError(f"{self.name}: no {self.sweep[0]} in {line!r}")
        return float(match.group(1))

    def run_folder(self, corner):
        folder = self.folder / "spec" / self.bench / corner
        if not folder.is_dir():
            raise PlotError(f"{self.name}: no run folder {folder}")
        return folder

    def point_folder(self, corner, value):
        """Folder of one swept value, named as CORNER_PARAMETER_VALUE."""
        prefix = f"{corner}_{self.sweep[0]}_"
        found = []
        for folder in (self.folder / "spec" / self.bench).glob(f"{prefix}*"):
            try:
                if folder.is_dir() and float(folder.name[len(prefix):]) == value:
                    found.append(folder)
            except ValueError:
                continue
        if len(found) != 1:
            raise PlotError(f"{self.name}: expected one run folder at {corner}, {self.sweep[0]}={value:g}, "
                            f"found {len(found)}")
        return found[0]

    def figure(self, corner, name):
        try:
            return float(self.figures[corner][name])
        except (KeyError, ValueError):
            raise PlotError(f"{self.name}: no figure {name} at {corner}") from None

    def point_figure(self, corner, value, name):
        try:
            return float(self.points[(corner, value)][name])
        except (KeyError, ValueError):
            raise PlotError(f"{self.name}: no figure {name} at {corner}, {self.sweep[0]}={value:g}") from None


def configuration():
    """The configuration and every file that it includes."""
    tables = []
    path = CONFIG
    while path:
        tables.append(tomllib.loads((ROOT / path).read_text()))
        path = tables[-1].get("include")
    return tables


def corner_setting(corner):
    for table in configuration():
        for setting in table.get("corner", []):
            if setting["name"] == corner:
                return setting
    raise PlotError(f"no corner {corner} in the configuration")


def stop_band_limit():
    for table in configuration():
        for row in table.get("spec", []):
            if row["name"] == "lp_stop":
                return float(row["max"])
    raise PlotError("no lp_stop row in the configuration")


def corner_label(corner):
    setting = corner_setting(corner)
    return f"{corner} ({setting['process']}, {setting['vdd']:g} V, {setting['temp']:g} C)"


def core_view(folder):
    """Whether the run simulated the drawn core's extraction or its schematic."""
    cells = folder / "cells.spice"
    text = read_text(cells)
    if re.search(r"(?m)^\* core, extracted", text):
        return "extracted core"
    if re.search(r"(?m)^\* core$", text):
        return "schematic core"
    raise PlotError(f"cannot tell how the core was simulated in {cells}")


def read_text(path):
    if not path.is_file():
        raise PlotError(f"missing {path}")
    return path.read_text()


def read_columns(path):
    """Columns of a wrdata file with vector names, by name."""
    if not path.is_file():
        raise PlotError(f"missing data {path}")
    with path.open() as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise PlotError(f"unreadable data {path}")
    return {name: data[:, index] for index, name in enumerate(names)}


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=100, metadata=STAMP)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)", flush=True)


def plain_ticks(axes):
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))


def gain_floor(lowest):
    """Lower gain limit that leaves room below the deepest point."""
    return 10 * np.floor(lowest / 10) - 5


def same_view(views):
    if len(set(views)) != 1:
        raise PlotError(f"runs differ in their core: {views}")
    return views[0]


def finish_bode_axes(gain_axes, phase_axes, lowest, legend_size, legend_columns):
    gain_axes.set_ylabel("Gain (dB)")
    gain_axes.set_ylim(gain_floor(lowest), 5)
    gain_axes.legend(fontsize=legend_size, loc="lower left", ncol=legend_columns)
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_yticks([0, -45, -90, -135, -180])
    phase_axes.set_xlabel("Frequency (MHz)")
    phase_axes.set_xlim(0.1, 100)
    plain_ticks(phase_axes)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)


def plot_lowpass(runs):
    run = runs["lowpass"]
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    views = []
    lowest = 0
    for corner in CORNERS:
        folder = run.run_folder(corner)
        views.append(core_view(folder))
        data = read_columns(folder / "lowpass.txt")
        band = (data["frequency"] >= 1e5) & (data["frequency"] <= 1e8)
        lowest = min(lowest, data["gain_db"][band].min())
        f0 = run.figure(corner, "lp_f0_mhz")
        q = run.figure(corner, "lp_q")
        label = f"{corner_label(corner)}: f0 {f0:.2f} MHz, Q {q:.3f}"
        megahertz = data["frequency"][band] / 1e6
        gain_axes.semilogx(megahertz, data["gain_db"][band], color=COLORS[corner], label=label)
        phase_axes.semilogx(megahertz, data["phase_deg"][band], color=COLORS[corner])
    finish_bode_axes(gain_axes, phase_axes, lowest, 7, 1)
    gain_axes.set_title(f"Low-pass response, out against vin, at the four locked corners, {same_view(views)}", fontsize=9)
    figure.tight_layout(pad=0.4)
    save(figure, "lowpass_corners.png")


def plot_tune(runs):
    run = runs["tune"]
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    colors = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(CODES)))
    views = []
    lowest = 0
    for code, color in zip(CODES, colors):
        folder = run.point_folder("tt", code)
        views.append(core_view(folder))
        data = read_columns(folder / "lowpass.txt")
        band = (data["frequency"] >= 1e5) & (data["frequency"] <= 1e8)
        lowest = min(lowest, data["gain_db"][band].min())
        f0 = run.point_figure("tt", code, "lp_f0_mhz")
        q = run.point_figure("tt", code, "lp_q")
        label = f"code {code}{' (reset)' if code == RESET_CODE else ''}: f0 {f0:.2f} MHz, Q {q:.3f}"
        megahertz = data["frequency"][band] / 1e6
        gain_axes.semilogx(megahertz, data["gain_db"][band], color=color, label=label)
        phase_axes.semilogx(megahertz, data["phase_deg"][band], color=color)

    # mark the f0 that the code is chosen for
    for axes in (gain_axes, phase_axes):
        axes.axvline(TARGET_F0_MHZ, color="black", linestyle=":", linewidth=0.8)
    phase_axes.text(TARGET_F0_MHZ * 1.05, -170, f"{TARGET_F0_MHZ:g} MHz", fontsize=7)

    finish_bode_axes(gain_axes, phase_axes, lowest, 6, 2)
    gain_axes.set_title(f"Low-pass response at every tuning code at {corner_label('tt')}, {same_view(views)}",
                        fontsize=9)
    figure.tight_layout(pad=0.4)
    save(figure, "tune_tt.png")


def plot_stop_band(runs):
    run = runs["lowpass"]
    limit = stop_band_limit()
    figure, axes = plt.subplots(figsize=SIZE)
    views = []
    lowest = limit
    for corner in CORNERS:
        folder = run.run_folder(corner)
        views.append(core_view(folder))
        data = read_columns(folder / "lowpass.txt")
        band = data["frequency"] >= 1e6
        lowest = min(lowest, data["gain_db"][band].min())
        highest = run.figure(corner, "lp_stop_db")
        label = f"{corner_label(corner)}: highest {highest:.1f} dB"
        axes.semilogx(data["frequency"][band] / 1e6, data["gain_db"][band], color=COLORS[corner], label=label)
    axes.hlines(limit, STOP_BAND_FROM / 1e6, STOP_BAND_TO / 1e6, colors="black", linestyles="--",
                label=f"stop-band row, {limit:g} dB from {STOP_BAND_FROM / 1e6:g} MHz")
    axes.set_xlim(1, STOP_BAND_TO / 1e6)
    axes.set_ylim(gain_floor(lowest), 5)
    finish_gain_plot(figure, axes, "lower left", f"Low-pass stop band at the four locked corners, {same_view(views)}",
                     "stopband_corners.png")


# Label a gain plot against frequency and save it
def finish_gain_plot(figure, axes, legend_place, title, name):
    plain_ticks(axes)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain from vin to out (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc=legend_place)
    axes.set_title(title, fontsize=9)
    figure.tight_layout(pad=0.4)
    save(figure, name)


def plot_modes(runs):
    run = runs["modes"]
    folder = run.run_folder("tt")
    labels = {
        "lowpass": "low-pass",
        "bandpass": f"band-pass: peak {run.figure('tt', 'bp_peak_db'):.2f} dB at {run.figure('tt', 'bp_peak_mhz'):.2f} MHz",
        "highpass": f"high-pass: -3 dB at {run.figure('tt', 'hp_3db_mhz'):.2f} MHz",
        "notch": f"notch: {run.figure('tt', 'notch_depth_db'):.1f} dB deep at {run.figure('tt', 'notch_mhz'):.2f} MHz",
    }
    figure, axes = plt.subplots(figsize=SIZE)
    lowest = 0
    for mode in MODES:
        data = read_columns(folder / f"{mode}.txt")
        axes.semilogx(data["frequency"] / 1e6, data["gain_db"], label=labels[mode])
        lowest = min(lowest, data["gain_db"].min())
    axes.set_xlim(0.1, 100)
    axes.set_ylim(gain_floor(lowest) - 5, 5)
    finish_gain_plot(figure, axes, "lower right", f"The four modes at {corner_label('tt')}, {core_view(folder)}",
                     "modes_tt.png")


def plot_offset(runs):
    run = runs["offset"]
    values = []
    views = []
    for sample in range(1, SAMPLES + 1):
        folder = run.run_folder(f"slow_sample_{sample}")
        match = re.search(r"(?m)^vos_mv\s*=\s*(\S+)", read_text(folder / "run.log"))
        if not match:
            raise PlotError(f"{run.name}: no vos_mv in {folder}")
        values.append(float(match.group(1)))
        views.append(core_view(folder))
    values = np.array(values)
    mean = values.mean()
    sigma = values.std(ddof=1)

    # check against the sigma that the mc_offset row judged
    judged = re.search(r"(?m)^row mc_offset, [^:]*: ([-+0-9.eE]+) mV", run.text)
    if not judged:
        raise PlotError(f"{run.name}: signoff printed no mc_offset row")
    print(f"offset: mean {mean:.3f} mV, sigma {sigma:.3f} mV, row sigma {float(judged.group(1)):.3f} mV", flush=True)
    if abs(sigma - float(judged.group(1))) > 1e-3:
        raise PlotError(f"{run.name}: the samples read here disagree with the mc_offset row")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=20, color="tab:blue", alpha=0.75, edgecolor="white",
              label=f"{SAMPLES} samples: mean {mean:.2f} mV, sigma {sigma:.2f} mV")
    axes.axvline(mean, color="black", linestyle="--", label="mean")
    axes.set_xlabel("Output offset, out minus vcm (mV)")
    axes.set_ylabel("Samples")
    axes.set_ylim(0, 1.3 * axes.get_ylim()[1])
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Output offset over mismatch at {corner_label('slow')}, {same_view(views)}", fontsize=9)
    figure.tight_layout(pad=0.4)
    save(figure, "offset_slow.png")


def plot_startup(runs):
    run = runs["startup"]
    folder = run.run_folder("tt")
    data = read_columns(folder / "startup.txt")
    microseconds = data["time"] * 1e6
    vcm_time = run.figure("tt", "vcm_settle_us")
    out_time = run.figure("tt", "out_settle_us")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(microseconds, data["supply"], color="tab:gray", label="vdd")
    axes.plot(microseconds, data["common_mode"], color="tab:orange", label=f"vcm, within 1% from {vcm_time:.1f} us")
    axes.plot(microseconds, data["output"], color="tab:blue", linestyle="--",
              label=f"out, within 1% from {out_time:.1f} us")
    axes.set_xlim(0, microseconds[-1])
    axes.set_ylim(-0.05, 1.35)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="center right")
    axes.set_title(f"Start-up from a 1 us supply ramp at {corner_label('tt')}, whole circuit, {core_view(folder)}",
                   fontsize=9)
    figure.tight_layout(pad=0.4)
    save(figure, "startup_tt.png")


def stack_logic(axes, microseconds, traces, supply):
    """Draw each (trace, name) as a logic trace, the first at the top."""
    for level, (trace, name) in enumerate(reversed(traces)):
        axes.plot(microseconds, level + 0.6 * trace / supply, linewidth=0.9)
    axes.set_yticks([level + 0.3 for level in range(len(traces))])
    axes.set_yticklabels([name for _, name in reversed(traces)], fontsize=7)
    axes.set_ylim(-0.3, len(traces) - 0.1)


def mode_starts(data, supply):
    """Times in us at which the mode pins take each code of MODES in turn."""
    code = 2 * (data["mode1"] > supply / 2) + (data["mode0"] > supply / 2)
    starts = []
    for wanted, mode in enumerate(MODES):
        at = np.flatnonzero(code == wanted)
        if at.size == 0 or (starts and data["time"][at[0]] * 1e6 <= starts[-1]):
            raise PlotError(f"the mode pins never step to {MODE_NAMES[mode]} in turn")
        starts.append(data["time"][at[0]] * 1e6)
    return starts


def plot_mode_change(runs):
    run = runs["mode_change"]
    folder = run.run_folder("tt")
    data = read_columns(folder / "mode_change.txt")
    microseconds = data["time"] * 1e6
    shown = microseconds >= SHOWN_FROM_US
    supply = corner_setting("tt")["vdd"]
    starts = mode_starts(data, supply)

    figure, (signal_axes, enable_axes) = plt.subplots(
        2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    signal_axes.plot(microseconds[shown], data["input"][shown], color="tab:gray", linewidth=0.8, label="vin")
    signal_axes.plot(microseconds[shown], data["output"][shown], color="tab:blue", linewidth=0.8, label="out")
    signal_axes.set_ylabel("Voltage (V)")
    low, high = signal_axes.get_ylim()
    signal_axes.set_ylim(low - 0.15 * (high - low), high + 0.3 * (high - low))

    # label each mode with its swing at out
    for index, mode in enumerate(MODES):
        start = max(starts[index], SHOWN_FROM_US)
        stop = starts[index + 1] if index + 1 < len(MODES) else microseconds[-1]
        swing = run.figure("tt", f"{mode}_mvpp")
        signal_axes.text((start + stop) / 2, high + 0.17 * (high - low), f"{MODE_NAMES[mode]}\n{swing:.0f} mVpp",
                         ha="center", va="center", fontsize=7)
        for axes in (signal_axes, enable_axes):
            if index > 0:
                axes.axvline(starts[index], color="black", linestyle=":", linewidth=0.8)
    signal_axes.legend(fontsize=7, loc="lower left", ncol=2)

    # stack the six enables as logic traces
    enables = ["sig_a", "sig_b", "sig_c", "ref_a", "ref_b", "ref_c"]
    stack_logic(enable_axes, microseconds[shown], [(data[name][shown], name) for name in enables], supply)
    enable_axes.set_xlabel("Time (us)")
    enable_axes.set_xlim(SHOWN_FROM_US, microseconds[-1])
    for axes in (signal_axes, enable_axes):
        axes.grid(True, axis="x", alpha=0.3)
    signal_axes.set_title(f"Mode change under a {run.figure('tt', 'tone_mhz'):g} MHz, "
                          f"{run.figure('tt', 'input_mvpp'):.0f} mVpp tone at {corner_label('tt')}, "
                          f"whole circuit, {core_view(folder)}", fontsize=8)
    figure.tight_layout(pad=0.4)
    save(figure, "mode_change_tt.png")


def plot_psrr(runs):
    run = runs["psrr"]
    figure, axes = plt.subplots(figsize=SIZE)
    views = []
    for corner in CORNERS:
        folder = run.run_folder(corner)
        views.append(core_view(folder))
        data = read_columns(folder / "psrr.txt")
        label = f"{corner_label(corner)}: {run.figure(corner, 'psrr_1m_db'):.1f} dB at 1 MHz"
        axes.semilogx(data["frequency"] / 1e6, data["rejection_db"], color=COLORS[corner], label=label)
    axes.axvline(1, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlim(0.01, 100)
    plain_ticks(axes)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Rejection from vdd to out (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Supply rejection at the four locked corners, low-pass at code 4, {same_view(views)}", fontsize=9)
    figure.tight_layout(pad=0.4)
    save(figure, "psrr_corners.png")


def plot_wake_up(runs):
    run = runs["wake_up"]
    folder = run.run_folder("tt")
    data = read_columns(folder / "wake_up.txt")
    microseconds = data["time"] * 1e6
    supply = corner_setting("tt")["vdd"]
    wake = run.figure("tt", "wake_us")
    ready_at = run.figure("tt", "t_ready") * 1e6

    figure, (signal_axes, logic_axes) = plt.subplots(
        2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    signal_axes.plot(microseconds, data["output"], color="tab:blue", linewidth=0.8, label="out")
    signal_axes.plot(microseconds, data["common_mode"], color="tab:orange", linewidth=0.8, label="vcm")
    signal_axes.plot(microseconds, data["reference"], color="tab:green", linestyle="--", linewidth=0.8, label="tap")
    signal_axes.set_ylabel("Voltage (V)")
    signal_axes.legend(fontsize=7, loc="upper left", ncol=3)

    # stack pd, the tap short and ready as logic traces
    traces = [("power_down", "pd"), ("tap_short", "tap short"), ("ready_pin", "ready")]
    stack_logic(logic_axes, microseconds, [(data[column], name) for column, name in traces], supply)
    logic_axes.set_xlabel("Time (us)")
    logic_axes.set_xlim(0, microseconds[-1])
    for axes in (signal_axes, logic_axes):
        axes.axvline(ready_at - wake, color="black", linestyle=":", linewidth=0.8)
        axes.axvline(ready_at, color="black", linestyle=":", linewidth=0.8)
        axes.grid(True, axis="x", alpha=0.3)
    signal_axes.set_title(f"Wake-up under a 500 kHz tone at {corner_label('tt')}: ready {wake:.1f} us after pd falls, "
                          f"whole circuit, {core_view(folder)}", fontsize=8)
    figure.tight_layout(pad=0.4)
    save(figure, "wake_up_tt.png")


PLOTS = {
    "lowpass": (plot_lowpass, ["lowpass"]),
    "modes": (plot_modes, ["modes"]),
    "stopband": (plot_stop_band, ["lowpass"]),
    "tune": (plot_tune, ["tune"]),
    "offset": (plot_offset, ["offset"]),
    "startup": (plot_startup, ["startup"]),
    "mode_change": (plot_mode_change, ["mode_change"]),
    "psrr": (plot_psrr, ["psrr"]),
    "wake_up": (plot_wake_up, ["wake_up"]),
}


def make_runs():
    # The offset samples take two cores and the rest one between them, so that no more than
    # three ngspice runs go at a time.
    return {
        "offset": Run("offset", "offset", ["slow"], samples=SAMPLES, cores=2),
        "mode_change": Run("mode_change", "plot_mode_change", ["tt"]),
        "startup": Run("startup", "plot_startup", ["tt"]),
        "lowpass": Run("lowpass", "plot_lowpass", CORNERS),
        "modes": Run("modes", "plot_modes", ["tt"]),
        "tune": Run("tune", "plot_lowpass", ["tt"], sweep=("code", CODES)),
        "psrr": Run("psrr", "plot_psrr", CORNERS),
        "wake_up": Run("wake_up", "plot_wake_up", ["tt"]),
    }


def run_lane(lane, failures):
    for run in lane:
        try:
            run.execute()
        except PlotError as error:
            failures.append(str(error))
            print(f"[{run.name}] FAILED", flush=True)
            return


def main():
    parser = argparse.ArgumentParser(description="Simulate and draw the datasheet plots.")
    parser.add_argument("plots", nargs="*", help=f"plots to make, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--no-sim", action="store_true", help="draw from the last runs in build/plots")
    arguments = parser.parse_args()
    chosen = arguments.plots or list(PLOTS)
    unknown = [plot for plot in chosen if plot not in PLOTS]
    if unknown:
        parser.error(f"unknown plots: {', '.join(unknown)}")
    started = time.monotonic()

    runs = make_runs()
    needed = {name for plot in chosen for name in PLOTS[plot][1]}
    failures = []
    if arguments.no_sim:
        # read the last runs
        for name in sorted(needed):
            try:
                runs[name].load()
            except PlotError as error:
                failures.append(str(error))
    else:
        # simulate what the chosen plots need, in two lanes
        lanes = [[runs[name] for name in ["offset", "wake_up", "psrr"] if name in needed],
                 [runs[name] for name in ["mode_change", "startup", "lowpass", "modes", "tune"] if name in needed]]
        threads = [threading.Thread(target=run_lane, args=(lane, failures)) for lane in lanes if lane]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1

    # draw
    for plot in chosen:
        print(f"drawing {plot}", flush=True)
        try:
            PLOTS[plot][0](runs)
        except PlotError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    print(f"all {len(chosen)} plots made in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
