import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CORNERS = (ROOT / "tests" / "cases" / "flow_corners.rpt").read_text()
ROUTE = (ROOT / "tests" / "cases" / "flow_route.log").read_text()


def path(corner, delay, slack):
    return (f"Startpoint: x1[0] (rising edge-triggered flip-flop clocked by ckl)\n"
            f"Endpoint: x1[1] (rising edge-triggered flip-flop clocked by ckl)\n"
            f"Path Group: ckl\nPath Type: {delay}\nCorner: {corner}\n\n"
            f"                                    {slack:.3f}   slack (MET)\n\n")


def report(slacks, paths=None):
    """A corner report with the given worst slack in each section, or the given paths."""
    text = ""
    for corner in ("slow", "fast"):
        for check, delay in (("setup", "max"), ("hold", "min")):
            text += f"\n=====\ncorner {corner} {check}\n-----\n"
            if paths and (corner, check) in paths:
                text += paths[corner, check]
            else:
                text += path(corner, delay, slacks[corner, check])
    return text


SLACKS = {("slow", "setup"): 190.0, ("slow", "hold"): 0.8,
          ("fast", "setup"): 198.0, ("fast", "hold"): 0.2}


# KNOWN REPORTS

def test_known_corner_report():
    slacks = flow.corner_slacks(CORNERS)
    assert slacks["slow", "setup"] == pytest.approx(194.795)
    assert slacks["slow", "hold"] == pytest.approx(0.843)
    assert slacks["fast", "setup"] == pytest.approx(198.079)
    assert slacks["fast", "hold"] == pytest.approx(0.221)


def test_known_route_log():
    assert flow.route_violations(ROUTE) == 0


def test_figures_are_named_by_check_and_corner(tmp_path):
    (tmp_path / "6_corners.rpt").write_text(report(SLACKS))
    (tmp_path / "5_2_route.log").write_text(ROUTE)
    values = flow.figures(tmp_path, tmp_path)
    assert values == {"route_violations": "0",
                      "setup_slack_slow_ns": "190", "hold_slack_slow_ns": "0.8",
                      "setup_slack_fast_ns": "198", "hold_slack_fast_ns": "0.2"}


# WORST OF SEVERAL

@pytest.mark.parametrize("first, second", [(3.5, 0.25), (0.25, 3.5)])
def test_worst_path_in_either_order(first, second):
    paths = {("fast", "hold"): path("fast", "min", first) + path("fast", "min", second)}
    assert flow.corner_slacks(report(SLACKS, paths))["fast", "hold"] == 0.25


def test_violated_slack_is_read():
    text = report(SLACKS).replace("0.200   slack (MET)", "-0.150   slack (VIOLATED)")
    assert flow.corner_slacks(text)["fast", "hold"] == -0.15


@pytest.mark.parametrize("last, expected", [(("3", "2"), 5), (("0", "4"), 4)])
def test_last_route_counts_are_added(last, expected):
    log = ROUTE.replace("Number of violations = 0.", f"Number of violations = {last[0]}.")
    log += f"[INFO ANT-0002] Found {last[1]} net violations.\n"
    assert flow.route_violations(log) == expected


# SWAPS

def test_setup_and_hold_sections_are_not_swapped():
    slacks = flow.corner_slacks(report(SLACKS))
    assert slacks["slow", "setup"] == 190.0 and slacks["slow", "hold"] == 0.8


def test_hold_path_under_setup_fails():
    text = report(SLACKS, {("slow", "setup"): path("slow", "min", 1.0)})
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(text)


def test_fast_path_under_slow_fails():
    text = report(SLACKS, {("slow", "hold"): path("fast", "min", 1.0)})
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(text)


def test_slow_and_fast_sections_are_not_swapped():
    slacks = flow.corner_slacks(CORNERS)
    assert slacks["slow", "hold"] > slacks["fast", "hold"]
    assert slacks["slow", "setup"] < slacks["fast", "setup"]


# DAMAGED REPORTS

def test_missing_section_fails():
    text = CORNERS.split("corner fast hold")[0]
    with pytest.raises(flow.ReportError, match="fast hold"):
        flow.corner_slacks(text)


def test_empty_section_fails():
    text = report(SLACKS, {("slow", "setup"): "No paths found.\n"})
    with pytest.raises(flow.ReportError, match="no path"):
        flow.corner_slacks(text)


def test_garbled_slack_fails():
    text = CORNERS.replace("0.221   slack (MET)", "0.2x1   slack (MET)")
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(text)


def test_repeated_section_fails():
    text = report(SLACKS) + "\ncorner slow setup\n" + path("slow", "max", 5.0)
    with pytest.raises(flow.ReportError, match="twice"):
        flow.corner_slacks(text)


def test_unknown_corner_fails():
    text = report(SLACKS).replace("corner fast hold", "corner typical hold")
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("line", ["DRT-0199", "ANT-0002"])
def test_route_log_without_a_count_fails(line):
    log = "\n".join(text for text in ROUTE.splitlines() if line not in text)
    with pytest.raises(flow.ReportError):
        flow.route_violations(log)


def test_missing_report_file_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text(ROUTE)
    with pytest.raises(flow.ReportError):
        flow.figures(tmp_path, tmp_path)
