"""Tests of the flow's report reading"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


ROUTE = case("flow_route.log")
SLOW = case("flow_timing_slow.rpt")
FAST = case("flow_timing_fast.rpt")

SETUP_ROWS = ("up_p[3] (output)                      764.3000  716.2500   48.0500 (MET)\n"
              "dn_n[7] (output)                      764.3000  715.9000   48.4000 (MET)\n")


def swap(text, first, second):
    assert first in text and second in text
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


def group(text, header):
    start = text.index(header)
    end = text.index("\n\n", text.index("-----", start)) + 2
    return text[start:end]


# routing violations

def test_route_takes_the_last_pass():
    assert flow_report.route_violations(ROUTE) == 2


def test_route_clean_pass():
    assert flow_report.route_violations(ROUTE.split("[INFO GRT-0012]")[0]) == 0


@pytest.mark.parametrize("log", [
    "",
    "[INFO DRT-0198] Complete detail routing.\n",
    ROUTE.replace("Number of violations = 2.", "Number of violations = two."),
    ROUTE.replace("Number of violations = 14.", "Number of violations = -14."),
    ROUTE[:ROUTE.rindex("[INFO DRT-0198]")],
])
def test_route_refuses_missing_garbled_or_unfinished(log):
    with pytest.raises(ReportError):
        flow_report.route_violations(log)


# slack

def test_setup_known_answer():
    assert flow_report.worst_slack(SLOW, "setup") == pytest.approx(48.05, abs=1e-9)
    assert flow_report.worst_slack(FAST, "setup") == pytest.approx(52.5, abs=1e-9)


def test_hold_keeps_its_sign():
    assert flow_report.worst_slack(SLOW, "hold") == pytest.approx(-0.15, abs=1e-9)
    assert flow_report.worst_slack(FAST, "hold") == pytest.approx(0.21, abs=1e-9)


def test_setup_worst_row_in_either_order():
    first, second = SETUP_ROWS.splitlines()
    swapped = swap(SLOW, first, second)
    assert swapped != SLOW
    assert flow_report.worst_slack(swapped, "setup") == pytest.approx(48.05, abs=1e-9)


def test_hold_worst_group_in_either_order():
    asynchronous = group(SLOW, "min_delay/hold group asynchronous")
    clock = group(SLOW, "min_delay/hold group clk")
    swapped = swap(SLOW, asynchronous, clock)
    assert swapped.index("hold group clk") < swapped.index("hold group asynchronous")
    assert flow_report.worst_slack(swapped, "hold") == pytest.approx(-0.15, abs=1e-9)

    # Make the asynchronous group the worse one
    worse = SLOW.replace("    0.9000    1.5000    0.6000 (MET)", "    0.9000    0.4000   -0.5000 (VIOLATED)")
    assert flow_report.worst_slack(worse, "hold") == pytest.approx(-0.5, abs=1e-9)
    swapped = swap(worse, group(worse, "min_delay/hold group asynchronous"), clock)
    assert flow_report.worst_slack(swapped, "hold") == pytest.approx(-0.5, abs=1e-9)


def test_setup_and_hold_tables_are_kept_apart():
    hold_only = SLOW.replace(group(SLOW, "max_delay/setup group asynchronous"), "")
    hold_only = hold_only.replace(group(hold_only, "max_delay/setup group clk"), "")
    with pytest.raises(ReportError):
        flow_report.worst_slack(hold_only, "setup")
    assert flow_report.worst_slack(hold_only, "hold") == pytest.approx(-0.15, abs=1e-9)


@pytest.mark.parametrize("report", [
    "",
    "No paths found.\n",
    SLOW.replace("48.0500 (MET)", "48.05OO (MET)"),
    SLOW.replace("  716.2500   48.0500", "  716.2500   -48.0500"),
    SLOW.replace("   48.0500 (MET)", "   48.0500 (VIOLATED)"),
    SLOW.replace("764.3000  716.2500", "716.2500  764.3000"),
    SLOW.replace(SETUP_ROWS, ""),
    SLOW.replace("Endpoint                                 Delay     Delay     Slack\n", ""),
])
def test_setup_refuses_missing_or_garbled(report):
    with pytest.raises(ReportError):
        flow_report.worst_slack(report, "setup")


def test_hold_refuses_a_row_with_swapped_columns():
    swapped = SLOW.replace("0.6000    0.4500   -0.1500", "0.4500    0.6000   -0.1500")
    with pytest.raises(ReportError):
        flow_report.worst_slack(swapped, "hold")


# electrical and antenna violations

def test_corner_violations_known_answer():
    assert flow_report.corner_violations(SLOW) == 1 + 2 + 0 + 3
    assert flow_report.corner_violations(FAST) == 0


@pytest.mark.parametrize("report", [
    SLOW.replace("max fanout violation count 0\n", ""),
    SLOW.replace("max slew violation count 1\n", "max slew violation count 1\nmax slew violation count 1\n"),
    SLOW.replace("max capacitance violation count 2", "max capacitance violation count 2.0"),
    SLOW.replace("[INFO ANT-0001] Found 3 pin violations.\n", ""),
    SLOW.replace("[INFO ANT-0002] Found 1 net violations.\n", ""),
    SLOW.replace("Found 3 pin violations", "Found -3 pin violations"),
])
def test_corner_violations_refuse_missing_or_garbled(report):
    with pytest.raises(ReportError):
        flow_report.corner_violations(report)


# figures

def test_figures_known_answers():
    figures = flow_report.figures(ROUTE, {"slow": SLOW, "fast": FAST})
    assert figures == pytest.approx({
        "violations": 2 + 6,
        "setup_slack_slow_ns": 48.05,
        "hold_slack_slow_ns": -0.15,
        "setup_slack_fast_ns": 52.5,
        "hold_slack_fast_ns": 0.21,
    }, abs=1e-9)


def test_figures_take_the_worse_corner_in_either_order():
    swapped = flow_report.figures(ROUTE, {"slow": FAST, "fast": SLOW})
    assert swapped["violations"] == 2 + 6
    assert swapped["setup_slack_slow_ns"] == pytest.approx(52.5, abs=1e-9)
    assert swapped["hold_slack_fast_ns"] == pytest.approx(-0.15, abs=1e-9)


def test_figures_refuse_a_missing_corner():
    with pytest.raises(ReportError):
        flow_report.figures(ROUTE, {"slow": SLOW})


def test_read_refuses_a_missing_or_empty_report(tmp_path):
    with pytest.raises(ReportError):
        flow_report.read(tmp_path / "timing_slow.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(ReportError):
        flow_report.read(tmp_path / "empty.rpt")
    (tmp_path / "known.rpt").write_text(FAST)
    assert flow_report.read(tmp_path / "known.rpt") == FAST
