import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "drytwin_flow.py"
spec = importlib.util.spec_from_file_location("drytwin_flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

VIOLATION = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer Metal2
"""


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def timing_log(setup, hold):
    return f"Startpoint: dec_a\nworst paths\ndrytwin setup {setup}\ndrytwin hold {hold}\n"


# Route violations

def test_violations_counted_and_matched_with_last_log_count():
    assert flow.route_violations(VIOLATION * 3, route_log(48, 17, 3)) == 3


def test_clean_route_gives_zero():
    assert flow.route_violations("", route_log(28, 0)) == 0


def test_report_and_log_disagreeing_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(VIOLATION, route_log(4, 0))


def test_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", "[INFO DRT-0180] Post processing.\n")


# Slack of one corner

def test_slacks_read_with_sign():
    assert flow.corner_slacks(timing_log("0.1234", "-0.0420")) == {"setup": 0.1234, "hold": -0.042}


def test_missing_hold_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("drytwin setup 0.5000\n")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(timing_log("0.5000", "n/a"))


def test_untimed_design_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(timing_log("1e+30", "0.2000"))


# Worst over corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_taken_separately_for_setup_and_hold(order):
    slacks = {"slow": {"setup": -0.25, "hold": 0.4}, "fast": {"setup": 1.5, "hold": 0.03}}
    assert flow.worst_slacks({corner: slacks[corner] for corner in order}) == {"setup": -0.25, "hold": 0.03}


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})
