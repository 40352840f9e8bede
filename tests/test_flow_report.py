import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""
ROUTE_REPORT = """violation type: Short
\tsrcs: net:_101_ net:_102_
\tbbox = ( 10.2, 4.3 ) - ( 10.4, 4.5 ) on Layer Metal2
violation type: Cut Spacing
\tsrcs: net:_7_
\tbbox = ( 2.1, 8.0 ) - ( 2.3, 8.2 ) on Layer Via1
"""


# FIGURE LINES
def test_figures_are_read_with_sign():
    text = "read_liberty\nfigure setup_slack_ns -4.7321\nfigure hold_slack_ns 0.0850\n"
    found = flow.read_figures(text, ("setup_slack_ns", "hold_slack_ns"))
    assert found == {"setup_slack_ns": pytest.approx(-4.7321), "hold_slack_ns": pytest.approx(0.085)}


def test_missing_figure_fails():
    with pytest.raises(flow.FlowError):
        flow.read_figures("figure setup_slack_ns 0.1\n", ("setup_slack_ns", "power_mw"))


def test_garbled_figure_fails():
    with pytest.raises(flow.FlowError):
        flow.read_figures("figure power_mw nan-ish\n", ("power_mw",))
    with pytest.raises(flow.FlowError):
        flow.read_figures("figure power_mw\n", ("power_mw",))


def test_repeated_figure_fails():
    with pytest.raises(flow.FlowError):
        flow.read_figures("figure power_mw 1.0\nfigure power_mw 2.0\n", ("power_mw",))


# FINE PATH
def test_fine_path_from_the_capture_to_the_fine_registers():
    figures = {"fine_path_starts": 8.0, "fine_path_ends": 32.0, "fine_path_slack_ns": 1.25}
    assert flow.fine_path_slack(figures) == pytest.approx(1.25)


def test_fine_path_from_other_registers_fails():
    for starts, ends in ((24.0, 32.0), (0.0, 32.0), (8.0, 31.0), (8.0, 0.0)):
        figures = {"fine_path_starts": starts, "fine_path_ends": ends, "fine_path_slack_ns": 1.0}
        with pytest.raises(flow.FlowError):
            flow.fine_path_slack(figures)


def test_fine_path_counts_are_required():
    with pytest.raises(flow.FlowError):
        flow.read_figures("figure setup_slack_ns 0.2\nfigure fine_path_slack_ns 1.0\n",
                          flow.CORNER_FIGURES["slow"])


# ROUTE AND ANTENNAS
def test_route_count_is_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG, ROUTE_REPORT) == 2


def test_clean_route_reads_zero():
    log = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(log, "") == 0


def test_route_log_and_report_must_agree():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG, ROUTE_REPORT.split("violation type: Cut")[0])
    with pytest.raises(flow.FlowError):
        flow.route_violations("Total wire length = 1200 um\n", "")


def test_antenna_counts_keep_nets_and_pins_apart():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.antenna_violations(log) == (3, 5)


def test_missing_antenna_count_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


def test_annotation_leaves_out_open_dummy_loads():
    report = "Found 3 unannotated drivers.\n clkload0/Y\n clkload12/X\n _4021_/Y\n" \
             "Found 0 partially unannotated drivers.\n"
    assert flow.unannotated_drivers(report) == ["_4021_/Y"]
    assert flow.unannotated_drivers("Found 0 unannotated drivers.\n") == []


def test_annotation_report_must_be_whole():
    with pytest.raises(flow.FlowError):
        flow.unannotated_drivers("report_parasitic_annotation\n")
    with pytest.raises(flow.FlowError):
        flow.unannotated_drivers("Found 2 unannotated drivers.\n clkload0/Y\n")
