"""Tests of the loop constants"""
import numpy as np
import pytest

from ferry import loop


def phase_margin(icp, kvco, **filter_values):
    crossing = loop.unity_gain(icp, kvco, **filter_values)
    return 180 + np.angle(loop.open_loop(crossing, icp, kvco, **filter_values), deg=True)


def test_peak_margin_for_b_18_is_64_2_degrees():
    c1, c2 = 18e-12, 1e-12
    zero = 1 / (2 * np.pi * loop.R1 * c1)
    target = zero * np.sqrt(19)
    icp_kvco = 1.0
    for _ in range(60):
        icp_kvco *= target / loop.unity_gain(icp_kvco, 1.0, c1=c1, c2=c2)
    assert phase_margin(icp_kvco, 1.0, c1=c1, c2=c2) == pytest.approx(64.2, abs=0.05)


def test_trim_puts_unity_gain_at_12_mhz():
    for kvco in (1.5e9, 4e9, 9e9):
        icp = loop.pump_code(kvco) * loop.UNIT_CURRENT
        assert loop.unity_gain(icp, kvco) == pytest.approx(12e6, rel=0.04)


def test_pump_code_follows_the_design_range_and_saturates():
    assert loop.pump_code(9e9) == pytest.approx(32, abs=1)
    assert loop.pump_code(1.5e9) == pytest.approx(194, abs=2)
    assert loop.pump_code(0.5e9) == 255
    with pytest.raises(ValueError):
        loop.pump_code(0.0)
    with pytest.raises(ValueError):
        loop.pump_code(float("nan"))
