"""Pump bench decks"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cp  # noqa: E402

ENV = {"vdd": 0.7}


def pwl_points(line):
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return list(zip(values[::2], values[1::2]))


def test_pfd_held_in_reset_until_released():
    print("checking the PFD's enable in the pump deck")
    text = cp.drivers(ENV, True, "_x")
    pfd = next(line for line in text.splitlines() if line.startswith("xpfd"))
    enable = pfd.split()[3]
    assert enable != "vdd"
    source = next(line for line in text.splitlines() if line.split()[1] == enable)
    points = pwl_points(source)
    assert points[0] == (0.0, 0.0)
    high = [time for time, level in points if level == ENV["vdd"]]
    assert high and min(high) < cp.EDGE
    assert all(level == 0.0 for time, level in points if time <= cp.START)


def test_own_drivers_have_no_pfd():
    print("checking the pulse drivers")
    text = cp.drivers(ENV, False, "_x")
    assert "xpfd" not in text
    assert "pfd_en" not in text
