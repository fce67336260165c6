"""Tests of the clock and loop measurements"""
import numpy as np
import pytest

from ferry import measure


def square(frequency, duration, step=1e-12, phase=0.0, vdd=0.7):
    time = np.arange(0, duration, step)
    value = np.where(np.sin(2 * np.pi * frequency * time + phase) >= 0, vdd, 0.0)
    return time, value


def test_crossings_find_rising_and_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.5, rising=True) == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.5, rising=False) == pytest.approx([2.5])


def test_crossings_reject_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([1.0, 0.0], [0.0, 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0], [0.0], 0.5)


def test_pulse_widths_of_a_known_pulse_train():
    time = np.arange(0, 100e-12, 0.1e-12)
    value = np.where((time % 25e-12) < 7e-12, 0.7, 0.0)
    widths = measure.pulse_widths(time, value, 0.35)
    assert widths == pytest.approx(np.full(widths.size, 7e-12), abs=0.2e-12)


def test_phase_error_sign_is_positive_for_a_lagging_feedback():
    reference = np.arange(10) * 4e-9
    feedback = reference + 30e-12
    assert measure.pair_edges(reference, feedback, 4e-9) == pytest.approx(np.full(10, 30e-12))
    assert measure.pair_edges(feedback, reference, 4e-9) == pytest.approx(np.full(10, -30e-12))


def test_pairing_fails_on_a_missing_edge():
    reference = np.arange(10) * 4e-9
    with pytest.raises(measure.MeasureError):
        measure.pair_edges(reference, reference[:-1], 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.pair_edges([], [], 4e-9)


def test_mean_power_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, -2e-3)
    assert measure.mean_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, current, 0.7, 5e-9, 20e-9)


def test_spur_of_a_known_phase_modulation():
    carrier, spur = 8e9, 250e6
    for level in (-40.0, -30.0):
        phase_peak = 2 * 10 ** (level / 20)
        index = np.arange(int(64e-9 * carrier))
        ideal = index / carrier
        edges = ideal + phase_peak / (2 * np.pi * carrier) * np.sin(2 * np.pi * spur * ideal)
        assert measure.spur_dbc(edges, spur) == pytest.approx(level, abs=0.2)


def test_spur_needs_a_long_enough_record():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(8) / 8e9, 250e6)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(20) / 8e9, 250e6)


def test_settling_time_of_a_decaying_error():
    times = np.arange(200) * 4e-9
    errors = 300e-12 * np.exp(-times / 40e-9)
    expected = -40e-9 * np.log(5e-12 / 300e-12)
    assert measure.settling_time(times, errors, 5e-12, 0.0) == pytest.approx(expected, abs=4e-9)


def test_settling_time_fails_when_the_error_never_settles():
    times = np.arange(100) * 4e-9
    errors = np.where(np.arange(100) % 2, 50e-12, -50e-12)
    errors[-1] = 400e-12
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, errors, 5e-12, 0.0)


def test_lock_decision_needs_phase_and_frequency():
    period = 4e-9
    reference = np.arange(16) * period
    locked, error = measure.lock_decision(reference, reference + 10e-12, period, 5e-12, 1e-3)
    assert locked and error == pytest.approx(np.full(16, 10e-12))

    drifting = reference + np.arange(16) * 2e-12
    assert not measure.lock_decision(reference, drifting, period, 5e-12, 1e-3)[0]

    slipping = reference * 1.01
    assert not measure.lock_decision(reference, slipping, period, 5e-12, 1e-3)[0]

    assert not measure.lock_decision(reference, reference[:-1], period, 5e-12, 1e-3)[0]


def test_nearest_errors_take_the_closer_edge_either_side():
    reference = np.array([10.0, 20.0, 30.0])
    feedback = np.array([9.0, 22.0, 29.5, 41.0])
    assert measure.nearest_errors(reference, feedback) == pytest.approx([-1.0, 2.0, -0.5])
    assert measure.nearest_errors(feedback[:3], reference) == pytest.approx([1.0, -2.0, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.nearest_errors([], feedback)


def test_lock_decision_rejects_a_band_just_over_its_width():
    period = 4e-9
    reference = np.arange(16) * period
    wobble = np.where(np.arange(16) % 2, 3.5e-12, -3.5e-12)
    assert not measure.lock_decision(reference, reference + wobble, period, 5e-12, 1e-3)[0]
    assert measure.lock_decision(reference, reference + wobble / 2, period, 5e-12, 1e-3)[0]


def test_lock_decision_and_pairing_reject_nan():
    reference = np.arange(16) * 4e-9
    feedback = reference.copy()
    feedback[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.lock_decision(reference, feedback, 4e-9, 5e-12, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.pair_edges(reference, feedback, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.nearest_errors(reference, feedback)


def test_mean_power_uses_only_its_window():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time >= 2e-9) & (time <= 6e-9), -2e-3, -10e-3)
    assert measure.mean_power(time, current, 0.7, 2.5e-9, 5.5e-9) == pytest.approx(1.4e-3, rel=1e-6)
    assert measure.mean_power(time, current, 0.7, 7e-9, 9.5e-9) == pytest.approx(7e-3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, current, 0.7, np.nan, 6e-9)


def test_settling_time_rejects_nan():
    times = np.arange(200) * 4e-9
    errors = 300e-12 * np.exp(-times / 40e-9)
    errors[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, errors, 5e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, np.full(200, np.nan), 5e-12, 0.0)


def test_spur_rejects_a_nan_edge():
    edges = np.arange(512) / 8e9
    edges[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(edges, 250e6)


def test_phase_spur_of_a_known_modulation():
    spur = 250e6
    time = np.sort(np.concatenate([np.linspace(0, 80e-9, 30001), [1.234e-9, 55.5e-9]]))
    for level in (-44.0, -30.0):
        cycles = 2 * 10 ** (level / 20) / (2 * np.pi)
        phase = 3e-3 * time / 1e-9 + cycles * np.sin(2 * np.pi * spur * time + 0.7)
        assert measure.phase_spur_dbc(time, phase, spur, 10e-9, 74e-9) == pytest.approx(level, abs=0.05)

    # A ripple at twice the reference is not the reference spur.
    phase = 1e-3 * np.sin(2 * np.pi * 2 * spur * time)
    assert measure.phase_spur_dbc(time, phase, spur, 10e-9, 74e-9) < -100


def test_phase_spur_rejects_a_bad_record():
    time = np.linspace(0, 80e-9, 1001)
    phase = np.zeros(time.size)
    with pytest.raises(measure.MeasureError):
        measure.phase_spur_dbc(time, phase, 250e6, 70e-9, 90e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_spur_dbc(time, phase, 250e6, 10e-9, 14e-9)
    phase[3] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.phase_spur_dbc(time, phase, 250e6, 10e-9, 74e-9)


def test_worst_magnitude_keeps_sign_in_either_order():
    assert measure.worst_magnitude([3.0, -7.0]) == -7.0
    assert measure.worst_magnitude([-7.0, 3.0]) == -7.0
    assert measure.worst_magnitude([12.0, 5.0]) == 12.0
    assert measure.worst_magnitude([5.0, 12.0]) == 12.0
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude([])
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude([1.0, np.nan])


def test_edge_frequency_of_a_known_clock():
    edges = 1e-9 + np.arange(20) / 8e9
    assert measure.edge_frequency(edges, 0.0, 1.0) == pytest.approx(8e9, rel=1e-9)
    feedback = 1e-9 + np.arange(5) / 250e6
    assert measure.edge_frequency(feedback, 0.0, 1.0, divide=32) == pytest.approx(8e9, rel=1e-9)
    # only the edges inside the window count
    assert measure.edge_frequency(np.append(edges, 5e-9), 0.0, 4e-9) == pytest.approx(8e9, rel=1e-9)


def test_edge_frequency_with_too_few_or_garbled_edges_fails():
    edges = 1e-9 + np.arange(20) / 8e9
    with pytest.raises(measure.MeasureError):
        measure.edge_frequency(edges[:1], 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.edge_frequency(edges, 0.0, 1.0, least=32)
    garbled = edges.copy()
    garbled[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.edge_frequency(garbled, 0.0, 1.0)
