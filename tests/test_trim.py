"""Tests of the integer pump trim"""
import math

import pytest

from model import loop, trim


def test_trim_holds_the_gain_product():
    for reference in (200e6, 250e6):
        kcal = trim.kcal_for(reference)
        kvco = 6e9
        vdd = 0.665
        low = trim.gain_count(7.0e9, reference)
        high = trim.gain_count(7.0e9 + kvco * trim.TAP_SPAN * vdd, reference)
        code = trim.pump_code(high - low, kcal)
        product = code * trim.UNIT_DROP * vdd / trim.VDD_TYPICAL * kvco
        assert product == pytest.approx(loop.gain_product_for(trim.TRIM_UGB), rel=0.03)


def test_kcal_at_200_mhz():
    assert trim.kcal_for(200e6) == pytest.approx(12039, abs=2)
    assert trim.kcal_for(250e6) < trim.kcal_for(200e6)


def test_trimmed_crossing_sits_below_the_nominal():
    kvco, reference, vdd = 5e9, 200e6, trim.VDD_TYPICAL
    delta = trim.gain_count(7.0e9 + kvco * trim.TAP_SPAN * vdd, reference) - trim.gain_count(7.0e9, reference)
    icp = trim.pump_code(delta, trim.kcal_for(reference)) * trim.UNIT_DROP / loop.R1
    crossing = loop.unity_gain(icp, kvco)
    assert crossing == pytest.approx(11.25e6, rel=0.03)
    assert crossing < 0.97 * loop.UGB_TARGET


def test_code_rounds_and_saturates():
    assert trim.CODE_MAX == 63
    assert trim.pump_code(10, 104) == 10
    assert trim.pump_code(10, 105) == 11
    assert trim.pump_code(292, 12039) == 41
    assert trim.pump_code(10, 634) == 63
    assert trim.pump_code(10, 635) == 63
    assert trim.pump_code(10, 5000) == 63


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        trim.pump_code(0, 12039)
    with pytest.raises(ValueError):
        trim.pump_code(-3, 12039)
    with pytest.raises(TypeError):
        trim.pump_code(67.0, 12039)
    with pytest.raises(ValueError):
        trim.kcal_for(math.inf)
    with pytest.raises(ValueError):
        trim.kcal_for(float("nan"))
    with pytest.raises(ValueError):
        trim.gain_count(float("nan"), 200e6)
