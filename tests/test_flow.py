"""What the flow script reads from ORFS and OpenSTA, on logs from a real run."""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "flow" / "flow.py"

spec = importlib.util.spec_from_file_location("klavo_flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# slack from report_worst_slack

def test_slacks_of_one_corner():
    assert flow.parse_slacks(case("flow_sta_slow.txt")) == {"setup": 78.7416, "hold": 0.2531}
    assert flow.parse_slacks(case("flow_sta_fast.txt")) == {"setup": 79.4707, "hold": 0.1066}


def test_worst_over_corners_in_either_order():
    slow = flow.parse_slacks(case("flow_sta_slow.txt"))
    fast = flow.parse_slacks(case("flow_sta_fast.txt"))
    expected = {"setup": 78.7416, "hold": 0.1066}
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == expected
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == expected


def test_negative_slack_wins():
    slacks = {"slow": {"setup": -0.5, "hold": 0.2}, "fast": {"setup": 3.0, "hold": -0.01}}
    assert flow.worst_slacks(slacks) == {"setup": -0.5, "hold": -0.01}


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


def test_missing_hold_line_fails():
    with pytest.raises(flow.FlowError, match="hold"):
        flow.parse_slacks(case("flow_sta_no_hold.txt"))


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="INF"):
        flow.parse_slacks(case("flow_sta_inf.txt"))


def test_repeated_slack_line_fails():
    with pytest.raises(flow.FlowError, match="two"):
        flow.parse_slacks(case("flow_sta_slow.txt") + "\nworst slack max 1.0\n")


def test_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slacks("")


# detailed-route violations

def test_clean_route():
    assert flow.parse_drc_errors(case("flow_route_metrics.json")) == 0


def test_violations_left_by_the_router():
    assert flow.parse_drc_errors(case("flow_route_metrics_violations.json")) == 3


@pytest.mark.parametrize("name", [
    "flow_route_metrics_no_total.json",
    "flow_route_metrics_truncated.json",
    "flow_route_metrics_text.json",
])
def test_unreadable_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.parse_drc_errors(case(name))


# Liberty of each corner

def test_slow_liberty_from_the_flow():
    files = flow.parse_lib_files(case("flow_lib_files_slow.txt"), "slow")
    assert [Path(name).name for name in files] == ["sg13g2_stdcell_slow_1p08V_125C.lib"]


def test_other_corner_is_not_taken():
    with pytest.raises(flow.FlowError, match="FAST_LIB_FILES"):
        flow.parse_lib_files(case("flow_lib_files_slow.txt"), "fast")


def test_empty_liberty_list_fails():
    with pytest.raises(flow.FlowError, match="empty"):
        flow.parse_lib_files(case("flow_lib_files_empty.txt"), "slow")
