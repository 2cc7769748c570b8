"""Tests of the flow bench's reading of its OpenROAD reports and logs."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

# tb/run.py is also imported as run, so this one is loaded under a name of its own
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_worst_slack_over_groups():
    assert flow_run.worst_slack(CASES / "setup_slow.rpt") == pytest.approx(-13.13)


@pytest.mark.parametrize("name", ["setup_garbled.rpt", "hold_none.rpt", "hold_empty.rpt", "absent.rpt"])
def test_unreadable_slack_report_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack(CASES / name)


def test_route_violations_after_last_iteration():
    assert flow_run.route_violations(CASES / "route.log") == 3


@pytest.mark.parametrize("name", ["route_cut.log", "absent.log"])
def test_route_log_without_count_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(CASES / name)


def test_unconstrained_endpoints():
    assert flow_run.unconstrained_endpoints(CASES / "checks_clean.rpt") == 0
    assert flow_run.unconstrained_endpoints(CASES / "checks_unconstrained.rpt") == 2


@pytest.mark.parametrize("name", ["checks_unclocked.rpt", "checks_cut.rpt", "absent.rpt"])
def test_other_findings_or_cut_check_report_fail(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.unconstrained_endpoints(CASES / name)


def test_placed_instances():
    assert flow_run.placed_instances(CASES / "instances.rpt") == 27412


@pytest.mark.parametrize("name", ["instances_garbled.rpt", "hold_empty.rpt", "absent.rpt"])
def test_unreadable_instance_report_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.placed_instances(CASES / name)


def test_only_a_setup_miss_beyond_the_estimate_error_stops_the_flow():
    error = flow_run.GRT_ERROR_PS
    assert flow_run.missed_after_grt({"slow": -error - 5.0, "fast": 240.0}) == [f"slow {-error - 5.0:.1f} ps"]
    assert flow_run.missed_after_grt({"slow": 240.0, "fast": -error - 5.0}) == [f"fast {-error - 5.0:.1f} ps"]
    assert flow_run.missed_after_grt({"slow": -error + 5.0, "fast": 5.0}) == []


def test_a_stopped_block_prints_only_the_bound_of_each_missed_setup():
    error = flow_run.GRT_ERROR_PS
    bounds = flow_run.setup_bounds({"slow": -140.7, "fast": 238.7})
    assert bounds == {"setup_slack_slow_ps": pytest.approx(-140.7 + error)}
    assert bounds["setup_slack_slow_ps"] < 0
    assert flow_run.setup_bounds({"slow": -error + 1.0, "fast": 5.0}) == {}
