"""Tests of the phase step model"""
import numpy as np
import pytest

from model import loop, step

REFERENCE = 250e6
KVCO = 4e9
ICP = loop.gain_product_for() / (KVCO * loop.R1)


def proportional_loop():
    # A huge C1 and a tiny C2 leave a first-order sampled loop with known steps.
    return step.Loop(ICP, KVCO, REFERENCE, c1=1.0, c2=1e-17)


def test_gain_per_cycle_formula():
    model = step.Loop(ICP, KVCO, REFERENCE)
    assert model.gain_per_cycle() == pytest.approx(ICP * loop.R1 * KVCO / (32 * REFERENCE))
    assert 0.3 < model.gain_per_cycle() < 0.35


def test_first_order_loop_with_a_lagging_fb():
    model = proportional_loop()
    gain = model.gain_per_cycle()
    errors = model.response(40e-12, 8)
    expected = 40e-12 * (1 + gain) ** -(np.arange(8) + 1.0)
    assert errors == pytest.approx(expected, rel=2e-3)


def test_first_order_loop_with_a_leading_fb():
    model = proportional_loop()
    gain = model.gain_per_cycle()
    errors = model.response(-40e-12, 8)
    expected = -40e-12 * (1 - gain) ** np.arange(8)
    assert errors == pytest.approx(expected, rel=2e-3)


def test_settles_to_the_static_error():
    model = step.Loop(ICP, KVCO, REFERENCE)
    errors = model.response(300e-12, 200, 1e6, -10e-12)
    assert errors[0] > 250e-12
    assert errors[-1] == pytest.approx(-10e-12, abs=0.5e-12)
    assert step.settling_cycles(errors, 5e-12, final=-10e-12) < 80


def test_settle_time_of_the_nominal_loop():
    model = step.Loop(ICP, KVCO, REFERENCE)
    time = step.settle_time(model, 300e-12, 5e-12)
    assert 150e-9 < time < 400e-9
    assert step.settle_time(model, 300e-12, 20e-12) < time


def test_settling_cycles_of_a_known_list():
    errors = np.array([30.0, -12.0, 6.0, -2.0, 1.0, 0.5, 0.2, 0.1])
    assert step.settling_cycles(errors, 5.0, final=0.0) == 3
    assert step.settling_cycles(errors, 1.5, final=0.0) == 4
    with pytest.raises(step.StepError):
        step.settling_cycles(np.array([1.0, 2.0, 30.0]), 5.0, final=0.0)
    with pytest.raises(step.StepError):
        step.settling_cycles(np.array([1.0, np.nan, 0.0]), 5.0)


def test_fit_recovers_the_frequency_error():
    model = step.Loop(ICP, KVCO, REFERENCE)
    measured = model.response(300e-12, 40, 3e6, -5e-12)
    frequency_error, modelled, difference = step.fit_response(model, measured, -5e-12)
    assert frequency_error == pytest.approx(3e6, rel=0.02)
    assert difference < 0.5e-12
    assert step.model_error_pct(model, measured, -5e-12) < 1


def test_model_error_shows_a_wrong_ring_gain():
    model = step.Loop(ICP, KVCO, REFERENCE)
    measured = step.Loop(ICP, 2 * KVCO, REFERENCE).response(300e-12, 40, 0.0)
    assert step.model_error_pct(model, measured) > 20
    small = step.Loop(ICP, 2 * KVCO, REFERENCE).response(40e-12, 10, 0.0)
    assert step.model_error_pct(model, small) > 20


def test_bad_values_raise():
    with pytest.raises(step.StepError):
        step.Loop(-ICP, KVCO, REFERENCE)
    with pytest.raises(step.StepError):
        step.Loop(ICP, np.nan, REFERENCE)
    model = step.Loop(ICP, KVCO, REFERENCE)
    with pytest.raises(step.StepError):
        model.response(np.nan, 10)
    with pytest.raises(step.StepError):
        model.response(3e-9, 10)
    with pytest.raises(step.StepError):
        step.fit_response(model, [1e-12, np.nan, 0.0, 0.0])
    with pytest.raises(step.StepError):
        step.fit_response(model, [])


def test_quiet_time_of_the_nominal_loop():
    model = step.Loop(ICP, KVCO, REFERENCE)
    wide = step.quiet_time(model, 300e-12, 64e-9, 10e-12)
    narrow = step.quiet_time(model, 300e-12, 64e-9, 2.5e-12)
    assert 20e-9 < wide < narrow < 300e-9
    errors = model.response(300e-12, 200)
    first = int(round(narrow * REFERENCE))
    assert np.ptp(errors[first:first + 17]) <= 2.5e-12
    assert np.ptp(errors[first - 1:first + 16]) > 2.5e-12
    with pytest.raises(step.StepError):
        step.quiet_time(model, 300e-12, 64e-9, 0.0)
