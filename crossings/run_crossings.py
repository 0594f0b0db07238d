# dvcc_filter crossing runs

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"

CROSSING_CORNERS = ["ss_bcs_cold", "ff_wcs_hot", "ff_low_hot", "ss_wcs_hot", "fs_typ", "sf_typ"]
BLOCK_BENCHES = ["ac", "dvcc", "switch", "vcmz", "stab", "startup"]
EXTREMES = ["slow", "fast"]
RAMP_TIMES = ["50n", "1m"]


def load_chain(path):
    """The configuration and every file that it includes, outermost first, each with its path."""
    chain = []
    while path:
        table = tomllib.loads((ROOT / path).read_text())
        chain.append((path, table))
        path = table.get("include")
    return chain


def cases():
    """Every case as (name, bench, corner, extra --at settings)."""
    listed = []
    for corner in CROSSING_CORNERS:
        for bench in BLOCK_BENCHES:
            listed.append((f"{bench}-{corner}", bench, corner, []))
    for corner in EXTREMES:
        listed.append((f"mode_ac-{corner}", "mode_ac", corner, []))
    for corner in EXTREMES:
        for ramp_time in RAMP_TIMES:
            listed.append((f"startup_ramp-{ramp_time}-{corner}", "startup_ramp", corner, [f"ramp_time={ramp_time}"]))
    return listed


def run_case(name, bench, corner, settings, corners):
    """Run one case at its corner and return its outcome."""
    # Pin the temperature and supply, because rows that sweep their own would add runs off the crossing.
    pinned = [f"temp={corners[corner]['temp']}", f"vdd={corners[corner]['vdd']}"] + settings
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "2", "--out", str(OUT / name)]
    for setting in pinned:
        command += ["--at", setting]
    print(f"== {name}: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    print(text, end="", flush=True)
    (OUT / f"{name}.log").write_text(f"{' '.join(command)}\n{text}")

    # sort the printed rows
    rows = re.findall(r"(?m)^row (\w+), (met|missed|not measured)\b", text)
    voided = re.search(rf"(?m)^{bench} {corner}\b[^:]*: ngspice:", text) is not None
    figures = re.search(rf"(?m)^{bench} {corner}\b[^:]*: \w+=", text) is not None
    note = re.search(r"(?m)^Not a sign-off\. (.*?); runs in", text)
    ran = done.returncode in (0, 1) and figures and not voided and all(state != "not measured" for _, state in rows)
    return {"ran": ran, "rows": rows, "note": note.group(1) if note else "no netlist note"}


def main():
    chain = load_chain(CONFIG)
    corners = {corner["name"]: corner for _, table in chain for corner in table.get("corner", [])}
    origin = {}
    for path, table in chain:
        for row in table.get("spec", []):
            if path.endswith(".limits.toml"):
                origin[row["name"]] = "stretch" if row.get("stretch") else "locked"
            else:
                origin[row["name"]] = "crossing" if path == CONFIG else "own"
    OUT.mkdir(parents=True, exist_ok=True)

    # run every case, going on after a failure
    outcomes = {}
    for name, bench, corner, settings in cases():
        outcomes[name] = run_case(name, bench, corner, settings, corners)
        if not outcomes[name]["ran"]:
            print(f"FAILED to run: {name}", flush=True)

    # summarise
    lines = []
    for name, outcome in outcomes.items():
        missed = [f"{row} ({origin.get(row, 'unknown')})" for row, state in outcome["rows"] if state == "missed"]
        state = "ran" if outcome["ran"] else "COULD NOT RUN"
        lines.append(f"{name:28} {state:14} {outcome['note']}; missed: {', '.join(missed) or 'none'}")
    summary = "\n".join(lines) + "\n"
    (OUT / "summary.txt").write_text(summary)
    print("\n== crossing summary\n" + summary, end="")
    failed = [name for name, outcome in outcomes.items() if not outcome["ran"]]
    if failed:
        print(f"{len(failed)} of {len(outcomes)} cases could not run: {', '.join(failed)}")
        return 1
    print(f"all {len(outcomes)} cases ran")
    return 0


if __name__ == "__main__":
    sys.exit(main())
