"""Known answers for the reader of the flow's reports."""

import shutil
from pathlib import Path

import pytest

from flow.report import ReportError, clock_to_output, figures, read_figures, route_violations, section, sections

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_routed_run():
    found = figures(text("slow_setup.rpt"), text("clean_drc.rpt"))
    assert found["setup_slack_ns"] == pytest.approx(-0.1412)
    assert found["hold_slack_ns"] == pytest.approx(0.2061)
    assert found["gating_setup_slack_ns"] == pytest.approx(0.0525)
    assert found["gating_hold_slack_ns"] == pytest.approx(2.2079)
    assert found["clock_to_output_ns"] == pytest.approx(1.0612)
    assert found["violations"] == 0


def test_worst_from_the_other_corner():
    found = figures(text("fast_setup.rpt"), text("clean_drc.rpt"))
    assert found["setup_slack_ns"] == pytest.approx(-0.0620)
    assert found["hold_slack_ns"] == pytest.approx(0.0870)
    assert found["gating_hold_slack_ns"] == pytest.approx(0.0870)


def test_every_violation_counts():
    found = figures(text("fast_setup.rpt"), text("short_drc.rpt"))
    assert (found["route_drc"], found["antenna_nets"], found["electrical"]) == (2, 1, 2)
    assert found["violations"] == 5


def test_output_from_the_rising_edge_fails():
    with pytest.raises(ReportError):
        clock_to_output(section(sections(text("rising_output.rpt")), "output slow"))


@pytest.mark.parametrize("name", ["garbled_slack.rpt", "no_gating_setup.rpt"])
def test_bad_register_report_fails(name):
    with pytest.raises(ReportError):
        figures(text(name), text("clean_drc.rpt"))


def test_missing_section_fails():
    report = text("slow_setup.rpt")
    cut = report[:report.index("== hold fast")]
    with pytest.raises(ReportError):
        figures(cut, text("clean_drc.rpt"))


def test_empty_register_report_fails():
    with pytest.raises(ReportError):
        figures("", text("clean_drc.rpt"))


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        route_violations(text("garbled_drc.rpt"))


def test_missing_report_fails(tmp_path):
    shutil.copy(CASES / "slow_setup.rpt", tmp_path / "6_register.rpt")
    with pytest.raises(OSError):
        read_figures(tmp_path)
    shutil.copy(CASES / "clean_drc.rpt", tmp_path / "5_route_drc.rpt")
    assert read_figures(tmp_path)["setup_slack_ns"] == pytest.approx(-0.1412)
