"""Known answers for the reader of the flow's reports."""

import shutil
from pathlib import Path

import pytest

from flow.cosim import CosimError, bridge_delays, deadline_margin, deadlines
from flow.report import (ReportError, clock_to_output, decision_path, figures, read_figures, route_violations, section,
                         sections)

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
    assert found["gate_deadline_ns"] == pytest.approx(0.5525)
    assert found["data_deadline_ns"] == pytest.approx(0.5273)
    assert found["falling_edge_ns"] == pytest.approx(1.0)


def test_worst_from_the_other_corner():
    found = figures(text("fast_setup.rpt"), text("clean_drc.rpt"))
    assert found["setup_slack_ns"] == pytest.approx(-0.0620)
    assert found["hold_slack_ns"] == pytest.approx(0.0870)
    assert found["gating_hold_slack_ns"] == pytest.approx(0.0870)
    assert found["data_deadline_ns"] == pytest.approx(0.5410)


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


# Decision deadlines of the routed register and of the d_cosim wrapper

def decision_section(corner="slow"):
    return section(sections(text("slow_setup.rpt")), f"decision to flip-flops {corner}")


def test_decision_path():
    assert decision_path(decision_section()) == pytest.approx({"input_delay": 0.5, "slack": 0.0273, "capture": 1.0})
    assert decision_path(decision_section("fast"))["slack"] == pytest.approx(0.3188)


@pytest.mark.parametrize("old, new", [
    ("0.0273   slack (MET)", "0.0273   slack"),
    ("input external delay", "external delay"),
    ("(rising edge-triggered flip-flop clocked by clk')", "(positive level-sensitive latch clocked by clk)"),
    ("Startpoint: up (input port", "Startpoint: rst_n (input port"),
])
def test_bad_decision_path_fails(old, new):
    report = decision_section()
    assert old in report
    with pytest.raises(ReportError):
        decision_path(report.replace(old, new))


def test_unequal_input_delays_fail():
    report = text("slow_setup.rpt")
    fast = report.index("== decision to flip-flops fast")
    edited = report[:fast] + report[fast:].replace("0.5000    0.5000 v input external delay",
                                                   "0.4000    0.4000 v input external delay", 1)
    assert edited != report
    with pytest.raises(ReportError):
        figures(edited, text("clean_drc.rpt"))


def register_case():
    return text("register.spice")


def test_wrapper_deadlines():
    delays = bridge_delays(register_case())
    assert delays["clock"] == [pytest.approx((20e-12, 20e-12))]
    assert delays["gate"] == [pytest.approx((456e-12, 460e-12))] * 2
    assert delays["next"] == [pytest.approx((493e-12, 493e-12))] * 2
    # The earlier of a bridge's two delays lets a change in latest
    assert deadlines(register_case(), 1.0) == pytest.approx({"cosim_gate_deadline_ns": 0.564,
                                                             "cosim_data_deadline_ns": 0.527})
    assert deadlines(register_case(), 2.0)["cosim_data_deadline_ns"] == pytest.approx(1.527)


def test_margin_takes_the_tighter_deadline():
    routed = {"gate_deadline_ns": 0.5649, "data_deadline_ns": 0.5273}
    assert deadline_margin({**routed, "cosim_gate_deadline_ns": 0.564, "cosim_data_deadline_ns": 0.527}) == \
        pytest.approx(0.0003)
    assert deadline_margin({**routed, "cosim_gate_deadline_ns": 0.565, "cosim_data_deadline_ns": 0.500}) == \
        pytest.approx(-0.0001)
    assert deadline_margin({**routed, "cosim_gate_deadline_ns": 0.500, "cosim_data_deadline_ns": 0.5283}) == \
        pytest.approx(-0.001)


def test_swapped_copies_miss_the_gate_deadline():
    swapped = register_case().replace("[d_up_gate d_down_gate] register_gate", "[d_up_gate d_down_gate] register_next")
    swapped = swapped.replace("[d_up d_down] register_next", "[d_up d_down] register_gate")
    found = {"gate_deadline_ns": 0.5649, "data_deadline_ns": 0.5273, **deadlines(swapped, 1.0)}
    assert found["cosim_data_deadline_ns"] == pytest.approx(0.564)
    assert deadline_margin(found) < 0


@pytest.mark.parametrize("old, new", [
    ("rise_delay=456p fall_delay=0.46n", "rise_delay=456p"),
    ("[up down] [d_up_gate d_down_gate]", "[down up] [d_up_gate d_down_gate]"),
    ("[d_rst_n d_clk d_up_gate d_down_gate d_up d_down]", "[d_rst_n d_clk d_up d_down]"),
    ("rise_delay=456p", "rise_delay={gate}"),
    ("alogic", "* alogic"),
])
def test_bad_wrapper_fails(old, new):
    assert old in register_case()
    with pytest.raises(CosimError):
        deadlines(register_case().replace(old, new), 1.0)
