"""Tests of the routed block's figures"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SLOW = (CASES / "flow_timing_slow.txt").read_text()
FAST = (CASES / "flow_timing_fast.txt").read_text()
ROUTE = (CASES / "flow_route.txt").read_text()


def test_corner_slacks_in_ns():
    print("slacks of one corner from a ps report")
    slow = figures.corner_figures(SLOW)
    assert slow["setup"] == pytest.approx(-0.0125, rel=1e-6)
    assert slow["hold"] == pytest.approx(0.04924, rel=1e-6)
    assert slow["max_slew_violations"] == 1
    assert slow["antenna_violations"] == 0


def test_time_unit_of_the_report():
    print("the same slack reported in ns")
    text = SLOW.replace(" time 1ps", " time 1ns")
    assert figures.worst_slack(text, "setup") == pytest.approx(-12.5, rel=1e-6)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_either_order(order):
    print(f"worse slacks with the corners in the order {order}")
    logs = {"slow": SLOW, "fast": FAST}
    result = figures.summary({name: logs[name] for name in order}, ROUTE)
    assert result["setup_slack_ns"] == pytest.approx(-0.0125, rel=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(-0.0034, rel=1e-6)


def test_violations_add_up():
    print("router, slew, capacitance and antenna counts")
    result = figures.summary({"slow": SLOW, "fast": FAST}, ROUTE)
    assert result["route_violations"] == 3
    assert result["max_slew_violations"] == 1
    assert result["max_capacitance_violations"] == 2
    assert result["antenna_violations"] == 1
    assert result["violations"] == 7


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("ferry done\n", ""),
    SLOW.replace("worst slack max -12.500", "worst slack max INF"),
    SLOW.replace("worst slack min 49.240\n", ""),
    SLOW.replace(" time 1ps\n", ""),
    SLOW.replace("ferry max_slew_violations 1", "ferry max_slew_violations"),
    SLOW.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
])
def test_garbled_timing_log_fails(text):
    print("a timing log with a part missing or garbled")
    with pytest.raises(ValueError):
        figures.corner_figures(text)


@pytest.mark.parametrize("text", [
    "",
    ROUTE.replace("[INFO DRT-0180] Post processing.\n", ""),
    "\n".join(line for line in ROUTE.splitlines() if "Number of violations" not in line),
])
def test_garbled_route_log_fails(text):
    print("a detailed routing log that stops early or has no count")
    with pytest.raises(ValueError):
        figures.route_violations(text)


def test_no_corners_fails():
    print("a summary without corner logs")
    with pytest.raises(ValueError):
        figures.summary({}, ROUTE)


def test_run_without_the_flow_fails(tmp_path):
    print("the run script with no FLOW_HOME")
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--out", str(tmp_path)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
