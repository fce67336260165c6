"""Tests of the pump noise run"""
import math
import re

import pytest

from ferry import pumpcurrent

ENV = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}


def test_noise_deck_sets_the_six_code_bits_and_holds_vctrl():
    print("checking the pump noise deck")
    deck = pumpcurrent.pump_noise_deck(ENV, 37, 0.3125, "dec 10 1e3 1e9")
    levels = dict(re.findall(r"^vcode(\d) code\d 0 (\S+)$", deck, re.MULTILINE))
    assert levels == {"0": "0.7", "1": "0", "2": "0.7", "3": "0", "4": "0", "5": "0.7"}
    assert re.search(r"^xcp up upb dn dnb code0 code1 code2 code3 code4 code5 ibias vctrl vdd 0 cp$",
                     deck, re.MULTILINE)
    assert re.search(r"^vx vctrl 0 0\.312500 ac 1$", deck, re.MULTILINE)
    assert re.search(r"^vup up 0 0\.7$", deck, re.MULTILINE)
    assert re.search(r"^vdn dn 0 0\.7$", deck, re.MULTILINE)


@pytest.mark.parametrize("code, vctrl", [
    (64, 0.35), (-1, 0.35), (3.0, 0.35), (True, 0.35), (None, 0.35),
    (31, math.nan), (31, math.inf), (31, 0.0), (31, 0.7), (31, -0.1), (31, "0.35"),
])
def test_out_of_range_points_fail_before_a_run(code, vctrl):
    print(f"asking for noise at code {code!r} and {vctrl!r}")
    with pytest.raises(ValueError):
        pumpcurrent.pump_noise(ENV, code, vctrl)
