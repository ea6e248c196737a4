# ============================================================================
# test_seq_flow.py   routed DRC and slack from the flow's reports
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import seq_flow  # noqa: E402
from seq_flow import FlowError  # noqa: E402


def case(name):
    return CASES / f"seq_flow_{name}"


# ----------------------------------------------------------------------------
# Detailed-route DRC
# ----------------------------------------------------------------------------

def test_clean_route_reads_zero():
    assert seq_flow.drc_violations(case("drc_clean.rpt"), case("route_clean.json")) == 0


def test_three_violations_counted():
    assert seq_flow.drc_violations(case("drc_three.rpt"), case("route_three.json")) == 3


def test_report_and_metric_must_agree():
    with pytest.raises(FlowError, match="gives 0 violations"):
        seq_flow.drc_violations(case("drc_three.rpt"), case("route_clean.json"))
    with pytest.raises(FlowError, match="gives 3 violations"):
        seq_flow.drc_violations(case("drc_clean.rpt"), case("route_three.json"))


@pytest.mark.parametrize("report, metrics", [
    ("missing.rpt", "route_clean.json"),
    ("drc_clean.rpt", "missing.json"),
])
def test_missing_drc_input_fails(report, metrics):
    with pytest.raises(FlowError, match="missing"):
        seq_flow.drc_violations(case(report), case(metrics))


@pytest.mark.parametrize("report, metrics", [
    ("drc_garbled.rpt", "route_clean.json"),
    ("drc_truncated.rpt", "route_three.json"),
    ("drc_clean.rpt", "route_garbled.json"),
    ("drc_clean.rpt", "sta_setup.rpt"),
])
def test_garbled_drc_input_fails(report, metrics):
    with pytest.raises(FlowError):
        seq_flow.drc_violations(case(report), case(metrics))


# ----------------------------------------------------------------------------
# Slack at one corner
# ----------------------------------------------------------------------------
# Setup is the worse in one case, hold in the other, and the third gives the
# lines in the other order with a negative setup slack.

@pytest.mark.parametrize("name, worst", [
    ("sta_setup.rpt", 0.2148),
    ("sta_hold.rpt", 0.1244),
    ("sta_reversed.rpt", -0.3170),
])
def test_worst_of_setup_and_hold(name, worst):
    assert seq_flow.corner_slack(case(name)) == pytest.approx(worst, abs=1e-6)


def test_missing_timing_report_fails():
    with pytest.raises(FlowError, match="missing"):
        seq_flow.corner_slack(case("sta_missing.rpt"))


@pytest.mark.parametrize("name, reason", [
    ("sta_truncated.rpt", "only for"),
    ("sta_garbled.rpt", "not a number"),
    ("sta_inf.rpt", "nothing was timed"),
    ("sta_unannotated.rpt", "no parasitics"),
    ("sta_check_setup.rpt", "check_setup is not clean"),
    ("drc_three.rpt", "annotation"),
])
def test_garbled_timing_report_fails(name, reason):
    with pytest.raises(FlowError, match=reason):
        seq_flow.corner_slack(case(name))


# ----------------------------------------------------------------------------
# Corner Liberty from the flow's settings
# ----------------------------------------------------------------------------

def test_corner_liberty_read_from_make():
    text = case("make_print.txt").read_text()
    assert seq_flow.make_variable(text, "SLOW_LIB_FILES").endswith("ss_n40C_1v60.lib")
    assert seq_flow.make_variable(text, "FAST_LIB_FILES").endswith("ff_n40C_1v95.lib")
    with pytest.raises(FlowError):
        seq_flow.make_variable(text, "TYPICAL_LIB_FILES")
