"""Tests of the check run's lock criterion"""
import numpy as np
import pytest

from ferry import measure
from model import loop, step

REFERENCE = 250e6
PERIOD = 1 / REFERENCE
KVCO = 4e9
ICP = loop.gain_product_for() / (KVCO * loop.R1)
FILTER = (loop.R1, loop.C1, loop.C2)


def closed_loop_edges(kvco=KVCO, frequency_error=2e6, static=-8e-12, cycles=10):
    model = step.Loop(ICP, kvco, REFERENCE)
    errors = model.response(40e-12, cycles, frequency_error, static)
    reference = 5e-9 + np.arange(cycles) * PERIOD
    return reference, reference + errors


def clock_edges(feedback, divide):
    spans = [np.linspace(start, stop, divide + 1)[:-1] for start, stop in zip(feedback[:-1], feedback[1:])]
    return np.concatenate(spans + [feedback[-1:]])


def expected_gain(kvco=KVCO):
    return step.Loop(ICP, kvco, REFERENCE).gain_per_cycle()


def check(reference, feedback, clock):
    return measure.lock_check(reference, feedback, clock, PERIOD, 32, expected_gain(), *FILTER)


def test_gain_fit_recovers_the_model_gain_and_static_error():
    for kvco in (KVCO, 2 * KVCO, KVCO / 2):
        reference, feedback = closed_loop_edges(kvco)
        gain, static = measure.loop_gain_fit(reference, feedback, PERIOD, *FILTER)
        assert gain == pytest.approx(expected_gain(kvco), rel=0.05)
        assert static == pytest.approx(-8e-12, abs=1e-12)


def test_locked_loop_passes():
    reference, feedback = closed_loop_edges()
    result = check(reference, feedback, clock_edges(feedback, 32))
    assert result["locked"] and result["count_ok"]
    assert result["ratio"] == pytest.approx(1.0, abs=0.05)


def test_wrong_divide_ratios_fail_on_the_count():
    for divide in (31, 33):
        # The ring runs at 32 times the reference, so fb drifts a 31st or 33rd of a period a cycle.
        drift = 32 / divide - 1
        reference, feedback = closed_loop_edges(frequency_error=drift * 32 * REFERENCE)
        result = check(reference, feedback, clock_edges(feedback, divide))
        assert not result["count_ok"] and not result["locked"]


def test_open_loop_fails_on_the_gain():
    reference = 5e-9 + np.arange(10) * PERIOD
    feedback = reference + 40e-12 - np.arange(10) * 3e-12
    result = check(reference, feedback, clock_edges(feedback, 32))
    assert result["count_ok"] and not result["locked"]
    assert abs(result["gain"]) < 0.02


def test_reversed_ring_gain_fails():
    weights = measure.correction_weights(9, PERIOD, *FILTER)
    errors = [40e-12]
    for cycle in range(9):
        history = np.dot(np.array(errors)[::-1], weights[:cycle + 1])
        errors.append(errors[-1] + 1e-12 + expected_gain() * history)
    reference = 5e-9 + np.arange(10) * PERIOD
    feedback = reference + np.array(errors)
    result = check(reference, feedback, clock_edges(feedback, 32))
    assert result["count_ok"] and not result["locked"]
    assert result["gain"] < 0


def test_half_and_double_gain_bound_the_window():
    reference, feedback = closed_loop_edges(KVCO / 2.5)
    assert not check(reference, feedback, clock_edges(feedback, 32))["locked"]
    reference, feedback = closed_loop_edges(KVCO * 2.5)
    assert not check(reference, feedback, clock_edges(feedback, 32))["locked"]


def test_missing_edge_fails_and_garbled_edges_raise():
    reference, feedback = closed_loop_edges()
    clock = clock_edges(feedback, 32)
    assert not check(reference, feedback[:-1], clock)["locked"]
    broken = feedback.copy()
    broken[4] = np.nan
    with pytest.raises(measure.MeasureError):
        check(reference, broken, clock)
    with pytest.raises(measure.MeasureError):
        check(reference, feedback, np.array([np.inf]))
    with pytest.raises(measure.MeasureError):
        measure.loop_gain_fit(reference[:4], feedback[:4], PERIOD, *FILTER)
    with pytest.raises(measure.MeasureError):
        measure.lock_check(reference, feedback, clock, PERIOD, 32, np.nan, *FILTER)

