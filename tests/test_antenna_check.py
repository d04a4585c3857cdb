import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(CASES))

import antenna_check  # noqa: E402
import check_layouts  # noqa: E402
from extraction import CheckError  # noqa: E402


# MAGIC'S REPORT
def test_report_gives_each_violation_with_its_ratio():
    violations = antenna_check.read_report((CASES / "antenna_report.log").read_text())
    assert [v["plane"] for v in violations] == ["metal3", "metal2 contact"]
    assert violations[0]["ratio"] == pytest.approx(1542.31)
    assert violations[0]["limit"] == pytest.approx(400)
    assert violations[0]["gate"] == (-15, 920, 15, 1020)
    assert violations[1]["ratio"] == pytest.approx(40.5)
    assert violations[1]["limit"] == pytest.approx(36)


def test_clean_report_has_no_violation():
    assert antenna_check.read_report((CASES / "antenna_clean.log").read_text()) == []


@pytest.mark.parametrize("case", ["antenna_garbled.log", "antenna_no_report.log", "antenna_truncated.log"])
def test_unread_or_missing_report_fails(case):
    with pytest.raises(CheckError):
        antenna_check.read_report((CASES / case).read_text())


def test_a_stray_line_in_the_report_fails():
    text = (CASES / "antenna_clean.log").read_text().replace("   100 gates analyzed.",
                                                               "Antenna ratio on metal1 too large")
    with pytest.raises(CheckError, match="unread line"):
        antenna_check.read_report(text)


# MAGIC ON DRAWN CASES
def test_long_line_on_a_gate_fails_on_both_metals(tmp_path):
    gds = check_layouts.planted_gate(tmp_path / "planted.gds")
    violations = antenna_check.check(gds, "planted_gate", tmp_path, CASES / "planted_gate.spice")
    assert [(v["net"], v["plane"]) for v in violations] == [("longnet", "metal1"), ("longnet", "metal2")]
    # met1 sidewall: the line's perimeter times its 0.36 um thickness over the 0.15 by 0.42 um gate
    expected = 2 * (200.0 - 0.35 + 1.21 - 0.92) * 0.36 / (0.15 * 0.42)
    assert violations[0]["ratio"] == pytest.approx(expected, rel=0.01)
    assert violations[0]["at"] == pytest.approx((0.425, 0.0))


def test_tie_down_diode_passes(tmp_path):
    gds = check_layouts.planted_gate(tmp_path / "planted.gds", diode=True)
    assert antenna_check.check(gds, "planted_gate_diode", tmp_path, CASES / "planted_gate.spice") == []


def test_layout_that_differs_from_the_signed_off_netlist_fails(tmp_path):
    gds = check_layouts.planted_gate(tmp_path / "planted.gds")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((CASES / "planted_gate.spice").read_text().replace("w=0.42", "w=0.84", 1))
    with pytest.raises(CheckError, match="differ"):
        antenna_check.check(gds, "planted_gate", tmp_path, netlist)


def test_missing_magic_fails(tmp_path, monkeypatch):
    gds = check_layouts.planted_gate(tmp_path / "planted.gds")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckError, match="Magic is not installed"):
        antenna_check.check(gds, "planted_gate", tmp_path, CASES / "planted_gate.spice")


@pytest.mark.parametrize("case, message", [("antenna_no_report.log", "no antenna report"),
                                           ("antenna_garbled.log", "unread")])
def test_magic_run_without_a_readable_report_fails(tmp_path, monkeypatch, case, message):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "magic"
    fake.write_text(f"#!/bin/sh\ncat {CASES / case}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    gds = check_layouts.planted_gate(tmp_path / "planted.gds")
    with pytest.raises(CheckError, match=message):
        antenna_check.check(gds, "planted_gate", tmp_path, CASES / "planted_gate.spice")
