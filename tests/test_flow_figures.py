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

ANNOTATION = """Found 3 unannotated drivers.
 clkload0/Y
 clkload1/Y
 clkload2/Y
Found 0 partially unannotated drivers.
unconnected driver: clkload0/Y
unconnected driver: clkload1/Y
unconnected driver: clkload2/Y
"""

FANOUT_12 = """max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
_12_/Y                                    8     12     -4 (VIOLATED)
"""

# As OpenSTA prints them, with a blank slack for a fanout one over its limit
EVERY_LIMIT = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
_59_/A1                                 0.05    0.34   -0.29 (VIOLATED)
place18/X                               0.05    0.30   -0.25 (VIOLATED)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
place18/X                                 4      8     -4 (VIOLATED)
_52_/Y                                    4      5        (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
place18/X                               0.01    0.05   -0.04 (VIOLATED)

reset_sync_n$_DFF_PN0_/Q                0.01    0.05   -0.04 (VIOLATED)
"""

TWO_UNCONSTRAINED = """Warning: There are 2 unconstrained endpoints.
  mode_meta[0]$_DFF_PN0_/D
  mode_meta[1]$_DFF_PN0_/D
"""

ONE_INPUT_DELAY = """Warning: There is 1 input port missing set_input_delay.
  tune[2]
"""

SPEF_WARNING = "[WARNING STA-1650] mode_ctrl_slow.spef line 1455, net _nonet_ not found.\n"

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

LYRDB_ITEM = """  <item>
   <tags/>
   <category>'{rule}'</category>
   <cell>mode_ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (10.2,4.1;10.2,4.6)|(10.32,4.6;10.32,4.1)</value>
   </values>
  </item>
"""

LYRDB = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <description>Main DRC Run Report at</description>
 <top-cell>mode_ctrl</top-cell>
 <categories>
  <category>
   <name>M1.b</name>
   <description>8.1.M1.b : Min. Metal1 space or notch is 0.18 um</description>
  </category>
  <category>
   <name>V1.b</name>
   <description>8.2.V1.b : Min. Via1 space is 0.22 um</description>
  </category>
 </categories>
 <cells>
  <cell>
   <name>mode_ctrl</name>
  </cell>
 </cells>
 <items>
{items} </items>
</report-database>
"""


def lyrdb(*rules):
    return LYRDB.format(items="".join(LYRDB_ITEM.format(rule=rule) for rule in rules))


CLEAN = lyrdb()


def timing(setup, hold, units=UNITS, check_types="", check_setup="", spef="", annotation=ANNOTATION):
    return (f"{units}read_spef begin\n{spef}read_spef end\n{annotation}"
            f"worst slack max {setup}\nworst slack min {hold}\nStartpoint: mode_sync[0]\n"
            f"check_types begin\n{check_types}check_types end\ncheck_setup begin\n{check_setup}check_setup end\n")


def clean_checks():
    return CHECKS.format(antenna=0, unrouted=0)


def test_known_answer():
    print("known answer: one negative hold slack, two DRC, one antenna")
    reports = {"slow": timing("14.9655", "0.3408"), "fast": timing("15.4559", "-0.2500")}
    worst, violations, slacks, _ = flow_figures.figures(reports, DRC_TWO, CHECKS.format(antenna=1, unrouted=0), CLEAN)
    assert worst == pytest.approx(-0.25, abs=1e-9)
    assert violations == 3
    assert slacks["slow"] == pytest.approx((14.9655, 0.3408))
    assert slacks["fast"] == pytest.approx((15.4559, -0.25))


def test_clean_reports():
    print("clean: empty DRC reports, no antenna or unrouted net, dummy loads without a net")
    reports = {"slow": timing("14.9655", "0.3408"), "fast": timing("15.4559", "0.1100")}
    worst, violations, _, counts = flow_figures.figures(reports, "", clean_checks(), CLEAN)
    assert worst == pytest.approx(0.11, abs=1e-9)
    assert violations == 0
    assert set(counts.values()) == {0}


@pytest.mark.parametrize("smallest", ["slow setup", "slow hold", "fast setup", "fast hold"])
def test_picks_the_worst_slack(smallest):
    print(f"worst slack: {smallest}")
    values = {"slow setup": 3.0, "slow hold": 2.0, "fast setup": 4.0, "fast hold": 1.5}
    values[smallest] = 0.75
    reports = {corner: timing(values[f"{corner} setup"], values[f"{corner} hold"]) for corner in ("slow", "fast")}
    worst, _, _, _ = flow_figures.figures(reports, "", clean_checks(), CLEAN)
    assert worst == pytest.approx(0.75, abs=1e-9)


def test_counts_every_kind_of_violation():
    print("violations: DRC, antenna and unrouted nets add up")
    reports = {"slow": timing("1.0", "1.0")}
    _, violations, _, _ = flow_figures.figures(reports, DRC_TWO, CHECKS.format(antenna=4, unrouted=5), CLEAN)
    assert violations == 11


def test_fanout_and_unconstrained_endpoints():
    print("known answer: a fanout of 12 against 8 and two unconstrained endpoints give 3")
    reports = {"slow": timing("14.9655", "0.3408", check_types=FANOUT_12, check_setup=TWO_UNCONSTRAINED)}
    worst, violations, _, counts = flow_figures.figures(reports, "", clean_checks(), CLEAN)
    assert violations == 3
    assert counts["slew, capacitance and fanout"] == 1
    assert counts["setup check"] == 2
    assert worst == pytest.approx(0.3408, abs=1e-9)


def test_every_limit_violator_counts():
    print("check types: two slew, two fanout and two capacitance violators")
    reports = {"slow": timing("1.0", "1.0", check_types=EVERY_LIMIT)}
    _, violations, _, _ = flow_figures.figures(reports, "", clean_checks(), CLEAN)
    assert violations == 6


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_corners_add_up(order):
    print(f"corners: limit violators at {order[0]}, setup findings at {order[1]}")
    reports = {order[0]: timing("1.0", "1.0", check_types=FANOUT_12),
               order[1]: timing("1.0", "1.0", check_setup=TWO_UNCONSTRAINED + ONE_INPUT_DELAY)}
    _, violations, _, counts = flow_figures.figures(reports, DRC_TWO, clean_checks(), lyrdb("M1.b"))
    assert counts["slew, capacitance and fanout"] == 1
    assert counts["setup check"] == 3
    assert violations == 1 + 3 + 2 + 1


@pytest.mark.parametrize("report", [
    timing("1.0", "1.0", spef=SPEF_WARNING),
    timing("1.0", "1.0", spef="Warning: mode_ctrl_slow.spef line 12, unknown keyword *XYZ.\n"),
    timing("1.0", "1.0", annotation=ANNOTATION.replace("Found 3", "Found 4").replace(" clkload2/Y\n",
                                                                                       " clkload2/Y\n _56_/Y\n")),
    timing("1.0", "1.0", annotation=ANNOTATION.replace("unconnected driver: clkload1/Y\n", "")),
    timing("1.0", "1.0", annotation=ANNOTATION.replace("Found 0 partially unannotated drivers.",
                                                       "Found 1 partially unannotated driver.\n _56_/Y")),
    timing("1.0", "1.0", annotation=ANNOTATION.replace("Found 3", "Found 5")),
    timing("1.0", "1.0", annotation=""),
    timing("1.0", "1.0").replace("read_spef begin\n", ""),
    timing("1.0", "1.0").replace("read_spef end\n", "read_spef end\nread_spef end\n"),
])
def test_parasitics_problem_fails(report):
    print("a read_spef message or a net without parasitics must fail")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures({"slow": report}, "", clean_checks(), CLEAN)


@pytest.mark.parametrize("report", [
    "",
    timing("14.9655", "0.3408").replace("worst slack min 0.3408\n", ""),
    timing("nan", "0.3408"),
    timing("14.9655", "0.34 ns"),
    timing("INF", "0.3408"),
    timing("14.9655", "0.3408", units=UNITS.replace("1ns", "1ps")),
    timing("14.9655", "0.3408") + "worst slack min -3.0\n",
    timing("1.0", "1.0").replace("check_types end\n", ""),
    timing("1.0", "1.0").replace("check_setup begin\n", ""),
    timing("1.0", "1.0", check_types="Error: unknown corner\n"),
    timing("1.0", "1.0", check_types=FANOUT_12.replace("(VIOLATED)", "(VIOLATED")),
    timing("1.0", "1.0", check_setup="Warning: There are some unconstrained endpoints.\n"),
    timing("1.0", "1.0", check_setup="mode_meta[0]$_DFF_PN0_/D\n"),
])
def test_garbled_timing_fails(report):
    print("garbled timing report must fail")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures({"slow": report}, "", clean_checks(), CLEAN)


@pytest.mark.parametrize("drc", ["Segmentation fault\n", "\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"])
def test_garbled_drc_fails(drc):
    print("garbled DRC report must fail")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures({"slow": timing("1.0", "1.0")}, drc, clean_checks(), CLEAN)


@pytest.mark.parametrize("checks", ["", CHECKS.format(antenna=0, unrouted="some").replace("unrouted nets: some\n", "")])
def test_garbled_checks_fail(checks):
    print("checks log without its counts must fail")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures({"slow": timing("1.0", "1.0")}, "", checks, CLEAN)


@pytest.mark.parametrize("rules, count", [((), 0), (("M1.b",), 1), (("M1.b", "V1.b", "M1.b"), 3)])
def test_klayout_errors_known_answer(rules, count):
    print(f"KLayout DRC: {count} markers")
    _, violations, _, counts = flow_figures.figures({"slow": timing("1.0", "1.0")}, "", clean_checks(), lyrdb(*rules))
    assert counts["KLayout DRC"] == count
    assert violations == count
    assert flow_figures.klayout_errors(lyrdb(*rules)) == {rule: rules.count(rule) for rule in rules}


@pytest.mark.parametrize("report", [
    "",
    lyrdb("M1.b")[:-40],
    "Segmentation fault\n",
    lyrdb("M1.b").replace("report-database", "netlist-database"),
    lyrdb("M1.b").replace(" <items>\n", "").replace(" </items>\n", ""),
    lyrdb("M1.b").replace("<category>'M1.b'</category>", ""),
    lyrdb("M1.b").replace("<item>", "<marker>").replace("</item>", "</marker>"),
])
def test_garbled_klayout_report_fails(report):
    print("garbled KLayout DRC report must fail")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures({"slow": timing("1.0", "1.0")}, "", clean_checks(), report)


def write_reports(folder):
    (folder / "slow.rpt").write_text(timing("14.9655", "0.3408"))
    (folder / "fast.rpt").write_text(timing("15.4559", "0.1100", check_setup=TWO_UNCONSTRAINED))
    (folder / "drc.rpt").write_text(DRC_TWO)
    (folder / "checks.log").write_text(CHECKS.format(antenna=0, unrouted=1))
    (folder / "drc.lyrdb").write_text(lyrdb("M1.b", "V1.b"))
    return ["--timing", "slow", str(folder / "slow.rpt"), "--timing", "fast", str(folder / "fast.rpt"),
            "--drc", str(folder / "drc.rpt"), "--checks", str(folder / "checks.log"),
            "--klayout", str(folder / "drc.lyrdb")]


def test_prints_two_figures(tmp_path, capsys):
    print("command line: two figure lines")
    assert flow_figures.main(write_reports(tmp_path)) == 0
    output = capsys.readouterr().out
    figures = re.findall(r"(?m)^(\w+) = (\S+)$", output)
    assert figures == [("worst_slack_ns", "0.1100"), ("violations", "7")]


@pytest.mark.parametrize("missing", ["fast.rpt", "drc.rpt", "checks.log", "drc.lyrdb"])
def test_missing_report_fails(tmp_path, capsys, missing):
    print(f"command line: missing {missing} must fail")
    arguments = write_reports(tmp_path)
    (tmp_path / missing).unlink()
    assert flow_figures.main(arguments) != 0
    assert " = " not in capsys.readouterr().out


def test_spef_warning_prints_no_figure(tmp_path, capsys):
    print("command line: a read_spef warning stops the figures")
    arguments = write_reports(tmp_path)
    (tmp_path / "slow.rpt").write_text(timing("14.9655", "0.3408", spef=SPEF_WARNING))
    assert flow_figures.main(arguments) != 0
    assert " = " not in capsys.readouterr().out
