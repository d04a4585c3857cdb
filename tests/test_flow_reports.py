import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# CORNER SLACKS
def test_corner_slacks_known_answer():
    slacks = reports.corner_slacks(case("flow_corners.rpt"))
    assert slacks == {
        ("slow", "setup"): pytest.approx(0.41),
        ("slow", "hold"): pytest.approx(0.33),
        ("fast", "setup"): pytest.approx(1.20),
        ("fast", "hold"): pytest.approx(-0.12),
    }


def test_worst_corner_either_order():
    # setup is worst at slow and hold at fast in one file, the other way round in the other
    first = reports.corner_slacks(case("flow_corners.rpt"))
    second = reports.corner_slacks(case("flow_corners_fast_first.rpt"))
    for corners in (["slow", "fast"], ["fast", "slow"]):
        assert reports.worst_over_corners(first, corners, "setup") == pytest.approx(0.41)
        assert reports.worst_over_corners(first, corners, "hold") == pytest.approx(-0.12)
        assert reports.worst_over_corners(second, corners, "setup") == pytest.approx(-0.07)
        assert reports.worst_over_corners(second, corners, "hold") == pytest.approx(0.09)


def test_missing_corner_section_fails():
    slacks = reports.corner_slacks(case("flow_corners_missing.rpt"))
    reports.worst_over_corners(slacks, ["slow", "fast"], "setup")
    with pytest.raises(reports.ReportError, match="hold slack for corner fast"):
        reports.worst_over_corners(slacks, ["slow", "fast"], "hold")


def test_garbled_slack_fails():
    with pytest.raises(reports.ReportError, match="not a number"):
        reports.corner_slacks(case("flow_corners_garbled.rpt"))


def test_empty_section_fails():
    text = "slack slow setup\nGroup  Slack\n-----------------------------\nNo paths found.\n"
    with pytest.raises(reports.ReportError, match="no path group"):
        reports.corner_slacks(text)


# ROUTE, CELLS, AREA, CPU
def test_route_violations_last_iteration():
    assert reports.route_violations(case("flow_route.log")) == 0
    assert reports.route_violations(case("flow_route_left.log")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(reports.ReportError, match="no count"):
        reports.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_route_log_cut_short_fails():
    text = case("flow_route.log").split("Complete detail routing")[0]
    with pytest.raises(reports.ReportError, match="end of routing"):
        reports.route_violations(text)
    # a later pass that did not finish
    text = case("flow_route.log") + "[INFO DRT-0199]   Number of violations = 5.\n"
    with pytest.raises(reports.ReportError, match="end of routing"):
        reports.route_violations(text)


def test_cells_and_area_known_answer():
    text = case("flow_final.log")
    assert reports.cell_usage(text) == 7419
    assert reports.design_area(text) == pytest.approx(76543)


def test_final_log_without_cell_report_fails():
    with pytest.raises(reports.ReportError, match="cell type report"):
        reports.cell_usage("Design area 76543 um^2 50% utilization.\n")
    with pytest.raises(reports.ReportError, match="design area"):
        reports.design_area(case("flow_final.log").replace("Design area", "Area"))


def test_cpu_seconds_known_answer():
    assert reports.cpu_seconds(case("flow_time.txt")) == pytest.approx(544.25)


def test_cpu_seconds_garbled_fails():
    with pytest.raises(reports.ReportError, match="not a number"):
        reports.cpu_seconds(case("flow_time_garbled.txt"))


# COMMAND LINE
def run_script(corner_report):
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "reports.py"),
         "--corner-report", str(CASES / corner_report),
         "--route-log", str(CASES / "flow_route.log"),
         "--final-log", str(CASES / "flow_final.log"),
         "--time-record", str(CASES / "flow_time.txt"),
         "--corners", "slow fast"],
        capture_output=True, text=True)


def test_script_prints_every_figure():
    result = run_script("flow_corners.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 0.410",
        "hold_slack_ns = -0.120",
        "route_violations = 0",
        "cells = 7419",
        "area_um2 = 76543",
        "flow_cpu_seconds = 544.2",
    ]


def test_script_fails_on_missing_section():
    result = run_script("flow_corners_missing.rpt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "hold slack for corner fast" in result.stderr


def test_script_fails_on_missing_file():
    result = run_script("flow_corners_absent.rpt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
