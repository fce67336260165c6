"""Tests of the pump current run"""
import math
import re

import pytest

from ferry import pumpcurrent, spice

ENV = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}


def test_deck_sets_the_code_bits_and_holds_vctrl():
    print("checking the pump deck")
    deck = pumpcurrent.pump_deck(ENV, 5, 0.3125)
    levels = dict(re.findall(r"^vcode(\d) code\d 0 (\S+)$", deck, re.MULTILINE))
    assert levels == {"0": "0.7", "1": "0", "2": "0.7", "3": "0", "4": "0", "5": "0"}
    assert re.search(r" code5 ibias vctrl vdd 0 cp$", deck, re.MULTILINE)
    assert re.search(r"^vx vctrl 0 0\.312500$", deck, re.MULTILINE)
    assert re.search(r"^vup up 0 0\.7$", deck, re.MULTILINE)
    assert re.search(r"^vdn dn 0 0$", deck, re.MULTILINE)
    assert deck.index("pump_up") < deck.index("alter vdn dc = 0.7") < deck.index("pump_both")


def test_currents_take_down_as_the_difference():
    print("reading up and down currents")
    up, down = pumpcurrent.currents_from({"pump_up": 100e-6, "pump_both": 4e-6})
    assert up == pytest.approx(100e-6)
    assert down == pytest.approx(96e-6)
    up, down = pumpcurrent.currents_from({"pump_up": 96e-6, "pump_both": -4e-6})
    assert (up, down) == (pytest.approx(96e-6), pytest.approx(100e-6))


@pytest.mark.parametrize("figures", [
    {},
    {"pump_up": 100e-6},
    {"pump_both": 1e-6},
    {"pump_up": math.nan, "pump_both": 1e-6},
    {"pump_up": math.inf, "pump_both": 1e-6},
    {"pump_up": -50e-6, "pump_both": -100e-6},
    {"pump_up": 50e-6, "pump_both": 60e-6},
])
def test_missing_or_wrong_currents_fail(figures):
    print(f"reading garbled pump figures {figures}")
    with pytest.raises(spice.SpiceError):
        pumpcurrent.currents_from(figures)


@pytest.mark.parametrize("code, vctrl", [
    (64, 0.35), (256, 0.35), (-1, 0.35), (3.0, 0.35), (True, 0.35), (None, 0.35),
    (31, math.nan), (31, math.inf), (31, 0.0), (31, 0.7), (31, -0.1), (31, "0.35"),
])
def test_out_of_range_points_fail_before_a_run(code, vctrl):
    print(f"asking for code {code!r} at {vctrl!r}")
    with pytest.raises(ValueError):
        pumpcurrent.pump_current(ENV, code, vctrl)
