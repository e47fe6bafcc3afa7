import pytest

from righolt import seq_flow

ROUTE = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""
VIOLATION = """violation type: Short
    srcs: net1 net2
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
"""


def test_route_counts_the_last_iteration():
    assert seq_flow.route_violations(ROUTE.format(last=0), "") == 0
    assert seq_flow.route_violations(ROUTE.format(last=2), VIOLATION * 2) == 2


@pytest.mark.parametrize("log, report", [
    (ROUTE.format(last=2), VIOLATION),
    (ROUTE.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""), ""),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
])
def test_route_missing_or_inconsistent_fails(log, report):
    with pytest.raises(seq_flow.Failure):
        seq_flow.route_violations(log, report)


def test_slacks_known_answer():
    text = "Startpoint: x\nsetup_slack_ns = 27.5084\nhold_slack_ns = -0.0812\n"
    assert seq_flow.corner_slacks(text, "fast") == {"setup_slack_ns": 27.5084, "hold_slack_ns": -0.0812}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 27.5\n",
    "setup_slack_ns = 27.5\nhold_slack_ns = INF\n",
    "setup_slack_ns = 27.5\nhold_slack_ns = 1e+30\n",
    "setup_slack_ns = 27.5\nhold_slack_ns = 0.3\nhold_slack_ns = 0.3\n",
    "setup_slack_ns = 27.5\nhold_slack_ns = abc\n",
])
def test_slacks_missing_or_garbled_fails(text):
    with pytest.raises(seq_flow.Failure):
        seq_flow.corner_slacks(text, "slow")


def test_worst_in_both_orders():
    slow = {"setup_slack_ns": 27.5, "hold_slack_ns": 1.3}
    fast = {"setup_slack_ns": 28.9, "hold_slack_ns": 0.34}
    expected = {"setup_slack_ns": 27.5, "hold_slack_ns": 0.34}
    assert seq_flow.worst({"slow": slow, "fast": fast}) == expected
    assert seq_flow.worst({"fast": fast, "slow": slow}) == expected


def test_no_corner_fails():
    with pytest.raises(seq_flow.Failure):
        seq_flow.worst({})
