import os

import pytest

import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return flow.read_text(os.path.join(CASES, name))


def test_route_clean():
    assert flow.route_violations(case("flow_route.log")) == 0


def test_route_reads_the_last_iteration():
    assert flow.route_violations(case("flow_route_left.log")) == 3


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_garbled.log"])
def test_route_bad_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name))


def test_route_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        case("flow_nothing.rpt")


@pytest.mark.parametrize("name", ["flow_timing.rpt", "flow_timing_reversed.rpt"])
def test_worst_setup_in_either_order(name):
    assert flow.worst_slack(case(name), "setup") == pytest.approx(3.210, abs=1e-6)


@pytest.mark.parametrize("name", ["flow_timing.rpt", "flow_timing_reversed.rpt"])
def test_negative_hold_stays_negative(name):
    assert flow.worst_slack(case(name), "hold") == pytest.approx(-0.042, abs=1e-6)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_timing_garbled.rpt"), "setup")


def test_no_paths_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_timing_no_paths.rpt"), "hold")


def test_missing_section_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_timing.rpt"), "recovery")


def test_verdict_against_sign_fails():
    text = case("flow_timing.rpt").replace("0.310   slack (MET)", "0.310   slack (VIOLATED)")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "hold")
