# dvcc_filter crossing runs

import argparse
import json
import os
import re
import resource
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"

EXTREMES = ["slow", "fast"]
RAMP_TIMES = ["50n", "1m"]
TIME_LIMIT_S = 3600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER}(?:\.\.{NUMBER})?)$")
ROW = re.compile(rf"row (\w+), (met|missed)\b[^:]*: ({NUMBER})(?: (\S+))? \(([^)]*)\) at (.+)")
BOUND = re.compile(rf"at (least|most) ({NUMBER})$")


class CaseError(Exception):
    pass


def load_chain(path):
    chain = []
    while path:
        table = tomllib.loads((ROOT / path).read_text())
        chain.append((path, table))
        path = table.get("include")
    return chain


# Split a row's limit text into its lower and upper bound
def bounds(limit):
    lower = upper = None
    for part in limit.split(", "):
        match = BOUND.match(part)
        if not match:
            raise CaseError(f"unread limit {limit!r}")
        if match.group(1) == "least":
            lower = float(match.group(2))
        else:
            upper = float(match.group(2))
    return lower, upper


# Read one case's signoff output into its runs, rows and netlist note
def read_case(text, bench, corner, expected_rows=()):
    runs = []
    rows = []
    note = None
    for line in text.splitlines():
        run = re.match(rf"{re.escape(bench)} ({re.escape(corner)}\b[^:]*): (.*)$", line)
        if run:
            if run.group(2).startswith("ngspice:"):
                raise CaseError(f"run voided: {line}")
            figures = []
            for item in run.group(2).split(", "):
                match = FIGURE.match(item)
                if not match:
                    raise CaseError(f"unread figure {item!r} in: {line}")
                figures.append([match.group(1), match.group(2)])
            runs.append({"where": run.group(1), "figures": figures})
        elif line.startswith("row "):
            match = ROW.fullmatch(line)
            if not match:
                raise CaseError(f"unread row line: {line}")
            name, state, value, unit, limit, where = match.groups()
            lower, upper = bounds(limit)
            rows.append({"name": name, "state": state, "value": float(value), "unit": unit or "",
                         "limit": limit, "lower": lower, "upper": upper, "where": where})
        elif line.startswith("Not a sign-off. "):
            match = re.match(r"Not a sign-off\. (.*?); runs in", line)
            note = match.group(1) if match else line
    if not runs:
        raise CaseError(f"no figures printed for {bench} at {corner}")
    if note is None:
        raise CaseError("no netlist note printed")
    missing = [name for name in expected_rows if name not in {row["name"] for row in rows}]
    if missing:
        raise CaseError(f"rows not printed: {', '.join(missing)}")
    return {"runs": runs, "rows": rows, "note": note}


def read_log(path, bench, corner, expected_rows=()):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CaseError(f"log not read: {error}") from error
    return read_case(text, bench, corner, expected_rows)


# List the crossing corners, the testbenches with corners and the rows that each one prints
def plan(chain):
    crossing_corners = [corner["name"] for corner in chain[0][1].get("corner", [])]
    own_benches = {bench["name"] for bench in chain[0][1].get("bench", [])}
    benches = [bench["name"] for _, table in reversed(chain) for bench in table.get("bench", [])
               if "no_corners" not in bench and bench["name"] not in own_benches]
    rows = {}
    for path, table in chain:
        for row in table.get("spec", []):
            if path.endswith(".limits.toml"):
                origin = "stretch" if row.get("stretch") else "locked"
            else:
                origin = "crossing" if path == CONFIG else "project"
            # Rows with samples are left out by --samples 0, and pinning replaces a supply that a row sets.
            rows[row["name"]] = {"bench": row["figure"].split(".")[0], "origin": origin,
                                 "corners": row.get("corners"), "sampled": "samples" in row,
                                 "sets_supply": "vdd" in row.get("at", {}), "about": row.get("about", "")}
    return crossing_corners, benches, rows


def cases(crossing_corners, benches):
    listed = []
    for corner in crossing_corners:
        for bench in benches:
            listed.append((f"{bench}-{corner}", bench, corner, []))
    for corner in EXTREMES:
        listed.append((f"mode_ac-{corner}", "mode_ac", corner, []))
    for corner in EXTREMES:
        for ramp_time in RAMP_TIMES:
            listed.append((f"startup_ramp-{ramp_time}-{corner}", "startup_ramp", corner, [f"ramp_time={ramp_time}"]))
    return listed


def run_case(name, bench, corner, settings, corners, expected_rows):
    # Pin the temperature and supply, because rows that sweep their own would add runs off the crossing.
    pinned = [f"temp={corners[corner]['temp']}", f"vdd={corners[corner]['vdd']}"] + settings
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(OUT / name)]
    for setting in pinned:
        command += ["--at", setting]
    outcome = {"name": name, "bench": bench, "corner": corner, "settings": settings, "command": " ".join(command)}

    # Run in a session of its own, so that a time-out ends ngspice too
    started = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        text, _ = process.communicate(timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        text, _ = process.communicate()
        text += f"\ntimed out after {TIME_LIMIT_S} s\n"
    outcome["seconds"] = round(time.monotonic() - started, 1)
    log = OUT / f"{name}.log"
    log.write_text(f"{outcome['command']}\n{text}")

    # Read the log back, so that the summary holds exactly what was kept
    try:
        if process.returncode not in (0, 1):
            errors = [line for line in text.splitlines() if line.strip()]
            raise CaseError(f"signoff exited with {process.returncode}: {errors[-1] if errors else 'no output'}")
        outcome.update(read_log(log, bench, corner, expected_rows))
        outcome["ran"] = True
    except CaseError as error:
        outcome.update({"ran": False, "reason": str(error), "runs": [], "rows": []})
    return outcome, text


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def summary_lines(outcomes, rows):
    lines = []
    for outcome in outcomes:
        missed = [f"{row['name']} {row['value']:g} {row['unit']} ({rows.get(row['name'], {}).get('origin', 'unknown')})"
                  for row in outcome["rows"] if row["state"] == "missed"]
        if outcome["ran"]:
            lines.append(f"{outcome['name']:32} ran            {outcome['note']}; missed: {', '.join(missed) or 'none'}")
        else:
            lines.append(f"{outcome['name']:32} COULD NOT RUN  {outcome['reason']}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2, help="cases run at once, one core each")
    arguments = parser.parse_args()
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    chain = load_chain(CONFIG)
    corners = {corner["name"]: corner for _, table in chain for corner in table.get("corner", [])}
    crossing_corners, benches, rows = plan(chain)
    listed = cases(crossing_corners, benches)
    OUT.mkdir(parents=True, exist_ok=True)
    commit = git("rev-parse", "--short", "HEAD")
    clean = not git("status", "--porcelain", "--untracked-files=no")
    print(f"== {len(listed)} cases on {commit}{'' if clean else ' with uncommitted changes'}, "
          f"{arguments.workers} at a time", flush=True)

    # Run every case, going on after a failure
    printing = threading.Lock()
    finished = []

    def work(case):
        name, bench, corner, settings = case
        expected = [row for row, about in rows.items()
                    if about["bench"] == bench and not about["sampled"]]
        outcome, text = run_case(name, bench, corner, settings, corners, expected)
        with printing:
            finished.append(name)
            state = "ran" if outcome["ran"] else "FAILED to run"
            print(f"== [{len(finished)}/{len(listed)}] {name}: {state} in {outcome['seconds']} s", flush=True)
            print(text, end="", flush=True)
            if not outcome["ran"]:
                print(f"FAILED to run: {name}: {outcome['reason']}", flush=True)
        return outcome

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        outcomes = list(pool.map(work, listed))
    wall_s = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = usage.ru_utime + usage.ru_stime

    # Keep the summary in case order
    summary = {"commit": commit, "clean": clean, "workers": arguments.workers, "wall_s": round(wall_s),
               "cpu_s": round(cpu_s), "rows": rows, "cases": outcomes}
    (OUT / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    lines = summary_lines(outcomes, rows)
    (OUT / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n== crossing summary\n" + "\n".join(lines))
    print(f"wall time {wall_s / 60:.1f} min, CPU time {cpu_s / 60:.1f} min, {arguments.workers} workers")
    failed = [outcome["name"] for outcome in outcomes if not outcome["ran"]]
    if failed:
        print(f"{len(failed)} of {len(outcomes)} cases could not run: {', '.join(failed)}")
        return 1
    print(f"all {len(outcomes)} cases ran")
    return 0


if __name__ == "__main__":
    sys.exit(main())
