"""Flow bench report tests"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def path(corner, kind, slack):
    mark = "VIOLATED" if slack.startswith("-") else "MET"
    return (f"Startpoint: a\nEndpoint: b\nPath Group: clk\nPath Type: {kind}\nCorner: {corner}\n"
            f"  Delay    Time   Description\n           {slack}   slack ({mark})\n\n")


def report(paths):
    """A corner report with the given paths for each check and corner, and one path of 1.000 elsewhere."""
    text = ""
    for corner in ("slow", "fast"):
        for check, kind in (("setup", "max"), ("hold", "min")):
            text += f"\n==== {check} {corner}\n"
            for slack in paths.get((check, corner), ["1.000"]):
                text += path(corner, kind, slack)
    return text


# corner report

def test_reads_known_slacks():
    slacks = flow.corner_slacks(case("flow_corner_slack.rpt"))
    assert slacks == {("setup", "slow"): 0.448, ("hold", "slow"): 0.344,
                      ("setup", "fast"): 2.084, ("hold", "fast"): 0.107}


def test_swapped_corners_raise():
    text = case("flow_corner_slack.rpt")
    swapped = text.replace("==== setup slow", "==== setup other").replace("==== setup fast", "==== setup slow")
    swapped = swapped.replace("==== setup other", "==== setup fast")
    with pytest.raises(ValueError, match="corner"):
        flow.corner_slacks(swapped)


def test_negative_slack_keeps_its_sign():
    text = case("flow_corner_slack.rpt").replace("0.344   slack (MET)", "-0.344   slack (VIOLATED)")
    assert flow.corner_slacks(text)[("hold", "slow")] == -0.344


@pytest.mark.parametrize("order", [["0.250", "-0.120"], ["-0.120", "0.250"]])
def test_worst_path_in_either_order(order):
    slacks = flow.corner_slacks(report({("setup", "fast"): order}))
    assert slacks[("setup", "fast")] == -0.120
    assert slacks[("setup", "slow")] == 1.0


def test_missing_section_raises():
    text = case("flow_corner_slack.rpt")
    with pytest.raises(ValueError, match="hold section at fast"):
        flow.corner_slacks(text[:text.index("==== hold fast")])


def test_hold_path_in_setup_section_raises():
    text = report({}).replace("Path Type: max", "Path Type: min", 1)
    with pytest.raises(ValueError, match="type"):
        flow.corner_slacks(text)


@pytest.mark.parametrize("old, new", [
    ("0.344   slack (MET)", "0.3.44   slack (MET)"),
    ("0.344   slack (MET)", "-0.344   slack (MET)"),
    ("0.344   slack (MET)", "0.344   slack (VIOLATED)"),
    ("0.344   slack (MET)", ""),
    ("Corner: fast", "Corner:"),
])
def test_garbled_report_raises(old, new):
    text = case("flow_corner_slack.rpt").replace(old, new, 1)
    with pytest.raises(ValueError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("text", [
    "",
    "\n==== setup slow\nNo paths found.\n",
    report({}).replace("==== hold slow", "==== hold typical"),
    report({}) + "\n==== setup slow\n" + path("slow", "max", "1.000"),
    "Startpoint: a\n" + report({}),
])
def test_incomplete_report_raises(text):
    with pytest.raises(ValueError):
        flow.corner_slacks(text)


# route

def test_reads_route_violations():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 3


def test_clean_route_is_zero():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations(log, "") == 0


def test_antenna_nets_count():
    log = case("flow_route.log")
    head, tail = log.rsplit("Found 0 net violations.", 1)
    assert flow.route_violations(head + "Found 2 net violations." + tail, case("flow_route_drc.rpt")) == 5


@pytest.mark.parametrize("log, drc", [
    (case("flow_route.log"), ""),
    (case("flow_route.log").split("[INFO DRT-0198]")[0], case("flow_route_drc.rpt")),
    (case("flow_route.log").split("[INFO DRT-0180]")[0], case("flow_route_drc.rpt")),
    (case("flow_route.log").replace("[INFO DRT-0199]", "[INFO DRT-0000]"), case("flow_route_drc.rpt")),
    (case("flow_route.log"), case("flow_route_drc.rpt").replace("violation type:", "violation:", 1)),
])
def test_route_reports_that_disagree_or_stop_raise(log, drc):
    with pytest.raises(ValueError):
        flow.route_violations(log, drc)


# derate and die

def test_reads_derates():
    text = "create_clock -name clk -period 10.0000 [get_ports {clk}]\nset_timing_derate -early 0.9500\n" \
           "set_timing_derate -late 1.0500\n"
    assert flow.derates(text) == {"early": 0.95, "late": 1.05}


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500 [get_cells x]\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\nset_timing_derate -late 1.1000\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late one\n",
])
def test_bad_derates_raise(text):
    with pytest.raises(ValueError):
        flow.derates(text)


def test_die_width_and_height():
    text = "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 300000 200000 ) ;\n"
    assert flow.die_size(text) == (300.0, 200.0)
    with pytest.raises(ValueError):
        flow.die_size("VERSION 5.8 ;\n")


def test_missing_reports_raise(tmp_path):
    with pytest.raises(ValueError):
        flow.read_figures(str(tmp_path))
