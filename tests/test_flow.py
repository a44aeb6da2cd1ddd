import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def case(name):
    return (CASES / name).read_text()


# Detailed route count

def test_clean_route_takes_the_last_iteration():
    # The router passes through 32 and 4 violations before it ends clean
    assert flow_run.route_violations(case("flow_route_clean.log"), case("flow_route_clean.rpt")) == 0


def test_first_pass_route_counts_32():
    log = case("flow_route_first_pass.log")
    assert flow_run.route_violations(log, case("flow_route_first_pass.rpt")) == 32


def test_missing_report_fails():
    with pytest.raises(FlowError, match="report is missing"):
        flow_run.route_violations(case("flow_route_clean.log"), None)


def test_log_cut_before_the_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow_run.route_violations(case("flow_route_cut.log"), case("flow_route_clean.rpt"))


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError, match="lists 32"):
        flow_run.route_violations(case("flow_route_clean.log"), case("flow_route_first_pass.rpt"))


# Slack per corner

def test_slow_corner_slacks():
    slacks = flow_run.corner_slacks(case("flow_timing_slow.log"), "slow")
    assert slacks == {"setup": pytest.approx(399.0699), "hold": pytest.approx(0.4482)}


def test_log_of_another_corner_fails():
    with pytest.raises(FlowError, match="0 setup lines"):
        flow_run.corner_slacks(case("flow_timing_slow.log"), "fast")


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="setup"):
        flow_run.corner_slacks(case("flow_timing_garbled.log"), "slow")


@pytest.mark.parametrize("value", ["INF", "1e+30", "-1e30", "0.44ns"])
def test_slack_without_a_path_fails(value):
    log = f"timing slow setup {value}\ntiming slow hold 0.4482\n"
    with pytest.raises(FlowError):
        flow_run.corner_slacks(log, "slow")


def test_empty_timing_log_fails():
    with pytest.raises(FlowError):
        flow_run.corner_slacks("", "slow")
