"""Tests of the crossing runs' log reader, case list and results tables."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))

import crossings_table  # noqa: E402
import run_crossings  # noqa: E402

LOG = ROOT / "tests" / "cases" / "crossing_ac.log"


def read(text, expected=("lp_f0", "lp_q", "lp_stop")):
    return run_crossings.read_case(text, "ac", "ff_low_hot", expected)


# Log reader

def test_the_reader_gives_the_figures_rows_and_note_of_a_known_log():
    case = run_crossings.read_log(LOG, "ac", "ff_low_hot", ["lp_f0", "lp_q", "lp_stop"])
    run, = case["runs"]
    assert run["where"] == "ff_low_hot temp=110.0 vdd=1.08"
    assert dict(run["figures"]) == {"lp_gain_100k_db": "-0.25", "f0_hz": "4.5e+06", "span": "1.5e+07..2.5e+07",
                                    "lp_stop_db": "-24.5", "lp_f0_mhz": "4.5", "lp_q": "0.7"}
    rows = {row["name"]: row for row in case["rows"]}
    assert (rows["lp_f0"]["state"], rows["lp_f0"]["value"], rows["lp_f0"]["unit"]) == ("met", 4.5, "MHz")
    assert (rows["lp_f0"]["lower"], rows["lp_f0"]["upper"]) == (3.5, 6.5)
    assert (rows["lp_q"]["value"], rows["lp_q"]["unit"]) == (0.7, "")
    assert (rows["lp_stop"]["state"], rows["lp_stop"]["value"], rows["lp_stop"]["upper"]) == ("missed", -24.5, -30.0)
    assert rows["lp_stop"]["lower"] is None
    assert case["note"] == "Schematic of in_switch, vcm_ref, out_buf"


def test_the_reader_takes_only_its_own_bench_and_corner():
    text = LOG.read_text().replace("ac ff_low_hot", "ac ff_low_hot_2")
    with pytest.raises(run_crossings.CaseError, match="no figures"):
        read(text)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(run_crossings.CaseError, match="not read"):
        run_crossings.read_log(tmp_path / "absent.log", "ac", "ff_low_hot")


@pytest.mark.parametrize("old, new", [
    ("ac ff_low_hot temp=110.0 vdd=1.08: lp_gain", "ac ff_low_hot temp=110.0 vdd=1.08: ngspice: timestep too small\nlp_gain"),
    ("ac ff_low_hot temp=110.0 vdd=1.08: ", "ac slow temp=0.0 vdd=1.08: "),
    ("lp_q=0.7", "lp_q=abc"),
    ("met on the schematic: 4.5 MHz", "met on the schematic: four MHz"),
    ("(at most -30)", "(at best -30)"),
    ("row lp_q, met on the schematic: 0.7 (at least 0.6, at most 0.85)", "row lp_q, not measured"),
    ("row lp_q, met", "row lp_q, passed"),
    ("Not a sign-off.", "Done."),
])
def test_a_garbled_log_fails(old, new):
    text = LOG.read_text()
    assert old in text
    with pytest.raises(run_crossings.CaseError):
        read(text.replace(old, new))


def test_a_row_that_was_not_printed_fails():
    with pytest.raises(run_crossings.CaseError, match="lp_gain"):
        read(LOG.read_text(), ("lp_f0", "lp_q", "lp_gain", "lp_stop"))


# Case list

def test_every_bench_with_corners_runs_at_every_crossing_corner():
    chain = [(run_crossings.CONFIG, {"corner": [{"name": "ff_low_hot"}, {"name": "tt_low_hot"}],
                                     "bench": [{"name": "mode_ac"}],
                                     "spec": [{"name": "ramp_startup", "figure": "startup_ramp.settle_us"}]}),
             ("signoff/dvcc_filter.toml", {"bench": [{"name": "ac"}, {"name": "logic", "no_corners": "RTL"},
                                                     {"name": "later"}],
                                           "spec": [{"name": "lp_stop", "figure": "ac.lp_stop_db"}]}),
             ("signoff/dvcc_filter.limits.toml", {"spec": [
                 {"name": "thd", "figure": "later.thd_db", "corners": ["tt"]},
                 {"name": "mc_f0", "figure": "ac.lp_f0_mhz", "samples": 100},
                 {"name": "lowvdd_f0", "figure": "ac.lp_f0_mhz", "at": {"vdd": 1.0}, "stretch": True}]})]
    corners, benches, rows = run_crossings.plan(chain)
    assert corners == ["ff_low_hot", "tt_low_hot"]
    assert benches == ["ac", "later"]
    names = [name for name, *_ in run_crossings.cases(corners, benches)]
    assert names[:4] == ["ac-ff_low_hot", "later-ff_low_hot", "ac-tt_low_hot", "later-tt_low_hot"]
    assert len(names) == 4 + 2 + 4
    assert {name: about["origin"] for name, about in rows.items()} == {
        "ramp_startup": "crossing", "lp_stop": "project", "thd": "locked", "mc_f0": "locked", "lowvdd_f0": "stretch"}
    assert rows["mc_f0"]["sampled"] and rows["lowvdd_f0"]["sets_supply"] and rows["thd"]["corners"] == ["tt"]


# Results tables

def row(value, lower=None, upper=None, name="thd"):
    return {"name": name, "state": "met", "value": value, "unit": "dB", "limit": "", "lower": lower, "upper": upper}


@pytest.mark.parametrize("first, second, picked", [
    (row(-42.0, upper=-40), row(-38.0, upper=-40), -38.0),
    (row(50.0, lower=45), row(62.0, lower=45), 50.0),
    (row(-0.45, -0.5, 0.3), row(0.28, -0.5, 0.3), 0.28),
])
def test_the_worst_is_nearest_the_limit_in_either_order(first, second, picked):
    assert crossings_table.worst([("a", first), ("b", second)])[1]["value"] == picked
    assert crossings_table.worst([("b", second), ("a", first)])[1]["value"] == picked


def test_a_row_without_a_bound_fails():
    with pytest.raises(crossings_table.TableError):
        crossings_table.worst([("a", row(1.0))])


def summary(clean=True):
    missed = dict(row(-38.2, upper=-40), state="missed", limit="at most -40", where="tt_low_hot")
    return {"commit": "1234abc", "clean": clean, "workers": 2, "wall_s": 600, "cpu_s": 1200,
            "rows": {"thd": {"bench": "thd", "origin": "locked", "corners": None, "sampled": False,
                             "sets_supply": False, "about": "THD"}},
            "cases": [{"name": "thd-tt_low_hot", "bench": "thd", "corner": "tt_low_hot", "settings": [], "ran": True,
                       "note": "Schematic of in_switch", "runs": [{"where": "tt_low_hot", "figures": [["thd_db", "-38.2"]]}],
                       "rows": [missed]},
                      {"name": "thd-ff_low_hot", "bench": "thd", "corner": "ff_low_hot", "settings": [], "ran": False,
                       "reason": "no figures printed for thd at ff_low_hot", "runs": [], "rows": []}]}


def test_the_tables_name_the_commit_list_a_case_that_could_not_run_and_mark_a_miss(tmp_path):
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(summary()))
    text = crossings_table.render(crossings_table.load_summary(path), "1234abc")
    assert "commit 1234abc" in text
    assert "1 of 2 cases could not run: thd-ff_low_hot" in text
    assert "could not run: no figures printed for thd at ff_low_hot" in text
    assert "-38.2 missed" in text
    assert "1 of 1: tt_low_hot" in text


@pytest.mark.parametrize("text", ["", "{", json.dumps({"commit": "1234abc"}), json.dumps(dict(summary(), cases=[])),
                                  json.dumps(summary()).replace('"missed"', '"not measured"')])
def test_a_missing_or_garbled_summary_fails(tmp_path, text):
    path = tmp_path / "summary.json"
    if text:
        path.write_text(text)
    with pytest.raises(crossings_table.TableError):
        crossings_table.load_summary(path)


def test_a_run_on_a_tree_with_uncommitted_changes_is_refused():
    with pytest.raises(crossings_table.TableError, match="uncommitted"):
        crossings_table.run_commit(summary(clean=False))
