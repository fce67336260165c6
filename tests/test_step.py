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


def test_pinned_response_starts_at_the_first_error():
    model = step.Loop(ICP, KVCO, REFERENCE)
    for frequency_error in (-4e6, 0.0, 3e6):
        errors = step.pinned_response(model, 32e-12, 10, frequency_error, -8e-12)
        assert errors[0] == pytest.approx(32e-12, abs=1e-15)
        assert errors[-1] < 20e-12
    unpinned = model.response(40e-12, 10, 3e6, -8e-12)
    assert unpinned[0] < 32e-12


def test_model_error_is_small_for_the_model_itself():
    model = step.Loop(ICP, KVCO, REFERENCE)
    measured = model.response(300e-12, 40, 3e6, -5e-12)
    error, modelled = step.model_error(model, measured, -5e-12, 3e6)
    assert error < 0.1
    assert modelled == pytest.approx(measured, abs=1e-14)


def test_model_error_shows_a_low_loop_gain():
    model = step.Loop(ICP, KVCO, REFERENCE)
    for share in (0.54, 0.25):
        slow = step.Loop(share * ICP, KVCO, REFERENCE)
        check = slow.response(40e-12, 10, 2e6, -8e-12)
        assert step.model_error(model, check, -8e-12, 2e6)[0] > 20
        settling = slow.response(300e-12, 60, 0.0, -8e-12)
        assert step.model_error(model, settling, -8e-12, 0.0)[0] > 20
    right = model.response(40e-12, 10, 2e6, -8e-12)
    assert step.model_error(model, right, -8e-12, 2e6)[0] < 5


def test_model_error_shows_a_wrong_ring_gain_or_frequency():
    model = step.Loop(ICP, KVCO, REFERENCE)
    measured = step.Loop(ICP, 2 * KVCO, REFERENCE).response(300e-12, 40, 0.0)
    assert step.model_error(model, measured, 0.0, 0.0)[0] > 20
    small = step.Loop(ICP, 2 * KVCO, REFERENCE).response(40e-12, 10, 0.0)
    assert step.model_error(model, small, 0.0, 0.0)[0] > 20
    drifting = model.response(40e-12, 10, 8e6)
    assert step.model_error(model, drifting, 0.0, 0.0)[0] > 20
    assert step.model_error(model, drifting, 0.0, -8e6)[0] > step.model_error(model, drifting, 0.0, 0.0)[0]


def test_settled_error_takes_off_the_tail():
    model = step.Loop(ICP, KVCO, REFERENCE)
    measured = model.response(300e-12, 40, 0.0, -8e-12)
    window = np.arange(11, 28)
    assert abs(np.mean(measured[window]) + 8e-12) > 1e-12
    assert step.settled_error(model, measured, window) == pytest.approx(-8e-12, abs=0.05e-12)
    rising = model.response(300e-12, 40, 0.0, 6e-12)
    assert step.settled_error(model, rising, window) == pytest.approx(6e-12, abs=0.05e-12)
    with pytest.raises(step.StepError):
        step.settled_error(model, measured, np.arange(30, 45))
    with pytest.raises(step.StepError):
        step.settled_error(model, measured[:3], [1])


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
        step.model_error(model, [1e-12, np.nan, 0.0, 0.0], 0.0, 0.0)
    with pytest.raises(step.StepError):
        step.model_error(model, [], 0.0, 0.0)
    with pytest.raises(step.StepError):
        step.model_error(model, [0.0, 1e-12, 0.0, 0.0], 0.0, 0.0)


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


def test_gain_ratio_fit_recovers_the_share_of_the_gain():
    model = step.Loop(ICP, KVCO, REFERENCE)
    for share in (1.0, 0.54, 0.25, 1.3):
        measured = step.Loop(share * ICP, KVCO, REFERENCE).response(40e-12, 10, 2e6, 12e-12)
        assert step.gain_ratio_fit(model, measured, 12e-12, 2e6) == pytest.approx(share, rel=0.01)
    # a ring gain that is twice too high reads as twice the gain
    fast = step.Loop(ICP, 2 * KVCO, REFERENCE).response(40e-12, 10, 0.0, 12e-12)
    assert step.gain_ratio_fit(model, fast, 12e-12, 0.0) == pytest.approx(2.0, rel=0.05)


def test_gain_ratio_fit_of_an_open_loop_or_garbled_run():
    model = step.Loop(ICP, KVCO, REFERENCE)
    drifting = 40e-12 + np.arange(10) * 0.5e-12
    assert step.gain_ratio_fit(model, drifting, 0.0, 0.0) < 0.1
    with pytest.raises(step.StepError):
        step.gain_ratio_fit(model, [40e-12, np.nan, 1e-12, 0.0], 0.0, 0.0)
    with pytest.raises(step.StepError):
        step.gain_ratio_fit(model, [40e-12, 30e-12, 20e-12], 0.0, 0.0)
