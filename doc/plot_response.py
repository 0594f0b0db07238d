#!/usr/bin/env python3
"""Plot the typical low-pass, band-pass and high-pass responses at out for the datasheet."""

import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODES = {"low-pass": ("vdd", "0", "0", "0", "vdd", "vdd"),
         "band-pass": ("0", "0", "vdd", "vdd", "vdd", "0"),
         "high-pass": ("0", "vdd", "vdd", "vdd", "0", "0")}


def deck(levels, data):
    pins = " ".join(f"p{k}" for k in range(6))
    sources = "\n".join(f"Vp{k} p{k} 0 {{{level}}}" if level == "vdd" else f"Vp{k} p{k} 0 0" for k, level in enumerate(levels))
    models = "\n".join(f".lib {KIT}/models/corner{part}.lib {section}" for part, section in
                       (("MOSlv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ")))
    return f"""* typical response
{models}
.temp 27
.param vdd=1.2
.include {ROOT}/cells/filter.spice
Vdd vdd 0 {{vdd}}
Evin vin1 0 vcm 0 1
Vsig vin2 vin1 dc 0 ac 1
Rsrc vin2 vin 100
{sources}
Xdut vdd 0 vin vcm out {pins} filter
Cload out 0 2p
.control
ac dec 40 100k 1g
let gain = db(v(out)/v(vin))
wrdata {data} gain
.endc
.end
"""


def main():
    folder = ROOT / "build" / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, levels in MODES.items():
        print(f"simulating {name}")
        data = folder / f"{name}.txt"
        (folder / f"{name}.sp").write_text(deck(levels, data))
        subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, check=True, capture_output=True)
        frequency, gain = np.loadtxt(data, usecols=(0, 1), unpack=True)
        axes.semilogx(frequency / 1e6, gain, label=name)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain from vin to out (dB)")
    axes.set_ylim(-60, 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("dvcc_filter at tt, 1.2 V, 27 C, schematic core")
    figure.tight_layout()
    output = ROOT / "doc" / "response_tt.png"
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    sys.exit(main())
