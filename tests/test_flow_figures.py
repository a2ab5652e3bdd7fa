from pathlib import Path
import sys

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run_flow  # noqa: E402


def test_slacks_read_from_the_timing_log():
    log = "[INFO RCX-0040] Final 88 rc segments\nStartpoint: rst_n\nsetup_slack 5.571545\nhold_slack 0.130072\n"
    assert run_flow.slacks(log) == (5.571545, 0.130072)


def test_slacks_in_either_order_and_negative():
    assert run_flow.slacks("hold_slack -0.25\nsetup_slack 2.0\n") == (2.0, -0.25)


@pytest.mark.parametrize("log", [
    "setup_slack 5.5\n",
    "hold_slack 0.1\n",
    "",
    "setup_slack INF\nhold_slack INF\n",
    "setup_slack 5.5\nhold_slack 0.1x\n",
    "setup_slack 5.5\nsetup_slack 4.0\nhold_slack 0.1\n",
])
def test_missing_unconstrained_or_garbled_slack_fails(log):
    with pytest.raises(run_flow.FlowError):
        run_flow.slacks(log)


def test_worst_takes_least_setup_and_least_hold_from_different_corners():
    assert run_flow.worst({"slow": (5.57, 0.76), "fast": (6.90, 0.13)}) == (5.57, 0.13)
    assert run_flow.worst({"slow": (6.90, 0.13), "fast": (5.57, 0.76)}) == (5.57, 0.13)
    assert run_flow.worst({"fast": (-1.0, 0.5), "slow": (3.0, -0.2)}) == (-1.0, -0.2)


def test_worst_of_no_corner_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst({})


def test_route_violations_from_the_router_metrics():
    assert run_flow.route_violations('{"detailedroute__route__drc_errors__iter:0": 12, '
                                     '"detailedroute__route__drc_errors": 3}') == 3
    assert run_flow.route_violations('{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("metrics", [
    '{"detailedroute__route__drc_errors__iter:0": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0',
    "",
])
def test_missing_or_garbled_violation_count_fails(metrics):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(metrics)
