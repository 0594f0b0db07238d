"""Tests of the mode_ctrl flow figures"""

import importlib.util
import re
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parent.parent / "flow" / "flow_figures.py"
spec = importlib.util.spec_from_file_location("flow_figures", SOURCE)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

UNITS = """ time 1ns
 capacitance 1pF
 resistance 1kohm
"""

DRC_TWO = """violation type: Short
\tsrcs: net:_12_ net:_13_
\tbbox = ( 20.16, 31.5 ) - ( 20.32, 31.66 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:clk net:_07_
\tbbox = ( 40.8, 12.18 ) - ( 40.96, 12.42 ) on Layer Metal3
"""

CHECKS = """[INFO RCX-0443] 82 nets finished
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found 2 pin violations.
unrouted nets: {unrouted}
Design area 1437 um^2 24% utilization.
"""


def timing(setup, hold, units=UNITS):
    return f"{units}worst slack max {setup}\nworst slack min {hold}\nStartpoint: mode_sync[0]\n"


def test_known_answer():
    print("known answer: one negative hold slack, two DRC, one antenna")
    reports = {"slow": timing("14.9655", "0.3408"), "fast": timing("15.4559", "-0.2500")}
    worst, violations, slacks = flow_figures.figures(reports, DRC_TWO, CHECKS.format(antenna=1, unrouted=0))
    assert worst == pytest.approx(-0.25, abs=1e-9)
    assert violations == 3
    assert slacks["slow"] == pytest.approx((14.9655, 0.3408))
    assert slacks["fast"] == pytest.approx((15.4559, -0.25))


def test_clean_reports():
    print("clean: empty DRC report, no antenna or unrouted net")
    reports = {"slow": timing("14.9655", "0.3408"), "fast": timing("15.4559", "0.1100")}
    worst, violations, _ = flow_figures.figures(reports, "", CHECKS.format(antenna=0, unrouted=0))
    assert worst == pytest.approx(0.11, abs=1e-9)
    assert violations == 0


@pytest.mark.parametrize("smallest", ["slow setup", "slow hold", "fast setup", "fast hold"])
def test_picks_the_worst_slack(smallest):
    print(f"worst slack: {smallest}")
    values = {"slow setup": 3.0, "slow hold": 2.0, "fast setup": 4.0, "fast hold": 1.5}
    values[smallest] = 0.75
    reports = {corner: timing(values[f"{corner} setup"], values[f"{corner} hold"]) for corner in ("slow", "fast")}
    worst, _, _ = flow_figures.figures(reports, "", CHECKS.format(antenna=0, unrouted=0))
    assert worst == pytest.approx(0.75, abs=1e-9)


def test_counts_every_kind_of_violation():
    print("violations: DRC, antenna and unrouted nets add up")
    reports = {"slow": timing("1.0", "1.0")}
    _, violations, _ = flow_figures.figures(reports, DRC_TWO, CHECKS.format(antenna=4, unrouted=5))
    assert violations == 11


@pytest.mark.parametrize("report", [
    "",
    timing("14.9655", "0.3408").replace("worst slack min 0.3408\n", ""),
    timing("nan", "0.3408"),
    timing("14.9655", "0.34 ns"),
    timing("INF", "0.3408"),
    timing("14.9655", "0.3408", units=UNITS.replace("1ns", "1ps")),
    timing("14.9655", "0.3408") + "worst slack min -3.0\n",
])
def test_garbled_timing_fails(report):
    print("garbled timing report must fail")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures({"slow": report}, "", CHECKS.format(antenna=0, unrouted=0))


@pytest.mark.parametrize("drc", ["Segmentation fault\n", "\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"])
def test_garbled_drc_fails(drc):
    print("garbled DRC report must fail")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures({"slow": timing("1.0", "1.0")}, drc, CHECKS.format(antenna=0, unrouted=0))


@pytest.mark.parametrize("checks", ["", CHECKS.format(antenna=0, unrouted="some").replace("unrouted nets: some\n", "")])
def test_garbled_checks_fail(checks):
    print("checks log without its counts must fail")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures({"slow": timing("1.0", "1.0")}, "", checks)


def write_reports(folder):
    (folder / "slow.rpt").write_text(timing("14.9655", "0.3408"))
    (folder / "fast.rpt").write_text(timing("15.4559", "0.1100"))
    (folder / "drc.rpt").write_text(DRC_TWO)
    (folder / "checks.log").write_text(CHECKS.format(antenna=0, unrouted=1))
    return ["--timing", "slow", str(folder / "slow.rpt"), "--timing", "fast", str(folder / "fast.rpt"),
            "--drc", str(folder / "drc.rpt"), "--checks", str(folder / "checks.log")]


def test_prints_two_figures(tmp_path, capsys):
    print("command line: two figure lines")
    assert flow_figures.main(write_reports(tmp_path)) == 0
    output = capsys.readouterr().out
    figures = re.findall(r"(?m)^(\w+) = (\S+)$", output)
    assert figures == [("worst_slack_ns", "0.1100"), ("violations", "3")]


@pytest.mark.parametrize("missing", ["fast.rpt", "drc.rpt", "checks.log"])
def test_missing_report_fails(tmp_path, capsys, missing):
    print(f"command line: missing {missing} must fail")
    arguments = write_reports(tmp_path)
    (tmp_path / missing).unlink()
    assert flow_figures.main(arguments) != 0
    assert " = " not in capsys.readouterr().out
