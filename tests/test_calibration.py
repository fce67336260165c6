"""Tests of the calibration read-outs"""
import numpy as np
import pytest

from ferry import calibration, spice

LEVELS = np.array([0.23, 0.36, 0.50, 0.64, 0.77]) * 0.7


def test_trim_gain_uses_the_inner_taps():
    curve = 6e9 + 4e9 * (LEVELS - 0.35)
    curve[0] -= 1e9
    curve[-1] += 1e9
    assert calibration.trim_gain(LEVELS, curve) == pytest.approx(4e9, rel=1e-9)


def test_locked_point_on_a_straight_band():
    curve = 7e9 + 5e9 * (LEVELS - 0.35)
    vctrl, slope = calibration.locked_point(LEVELS, curve, 7.5e9)
    assert vctrl == pytest.approx(0.45, abs=1e-6)
    assert slope == pytest.approx(5e9, rel=1e-6)


def test_locked_point_on_a_curved_band_takes_the_local_gain():
    curve = 6e9 + 2e10 * (LEVELS - 0.1) ** 2
    vctrl, slope = calibration.locked_point(LEVELS, curve, 6e9 + 2e10 * 0.3 ** 2)
    assert vctrl == pytest.approx(0.4, abs=1e-6)
    assert slope == pytest.approx(2 * 2e10 * 0.3, rel=1e-6)


def test_locked_point_rejects_a_target_outside_the_band_or_a_falling_curve():
    curve = 7e9 + 5e9 * (LEVELS - 0.35)
    with pytest.raises(spice.SpiceError):
        calibration.locked_point(LEVELS, curve, 9e9)
    with pytest.raises(spice.SpiceError):
        calibration.locked_point(LEVELS, curve, 6e9)
    with pytest.raises(spice.SpiceError):
        calibration.locked_point(LEVELS, curve[::-1].copy(), 7.5e9)


def test_band_bits_are_binary_with_band0_as_bit_zero():
    assert calibration.band_bits(0) == [0, 0, 0]
    assert calibration.band_bits(1) == [1, 0, 0]
    assert calibration.band_bits(6) == [0, 1, 1]


def test_band_curve_reuses_the_middle_tap(monkeypatch):
    asked = []

    stopped = []

    def fake(env, points, name, workers, stops):
        asked.extend(points)
        stopped.extend(stops)
        return np.array([1e9 * (index + 1) for index in range(len(points))])

    monkeypatch.setattr(calibration, "oscillator_frequencies", fake)
    levels, curve = calibration.band_curve({"vdd": 0.7}, 3, "gain", middle=7.5e9)
    assert len(asked) == 4 and all(band == 3 for band, _ in asked)
    assert 0.5 * 0.7 not in [level for _, level in asked]
    assert curve == pytest.approx([1e9, 2e9, 7.5e9, 3e9, 4e9])
    assert stopped == pytest.approx([4.2e-9, 3.46e-9, 2.94e-9, 2.94e-9])
    with pytest.raises(spice.SpiceError):
        calibration.band_curve({"vdd": 0.7}, 3, "gain", middle=np.nan)


def test_steps_fall_back_only_on_a_short_step(monkeypatch, tmp_path):
    print("retrying a deck at a finer step after a short-step stop")
    tried = []

    def fake_run(deck, folder, name, stop=None, timeout=None):
        tried.append(deck)
        if deck == "2p":
            raise calibration.spice.SpiceError(f"{name}: Timestep too small")

    monkeypatch.setattr(calibration.spice, "run", fake_run)
    env = {"dir": tmp_path}
    assert calibration.run_with_steps(lambda step: step, ["2p", "1p"], env, "trial", 1e-9) == "1p"
    assert tried == ["2p", "1p"]
    assert calibration.run_with_steps(lambda step: step, ["1p", "2p"], env, "trial", 1e-9) == "1p"
    with pytest.raises(calibration.spice.SpiceError):
        calibration.run_with_steps(lambda step: step, ["2p"], env, "trial", 1e-9)


def test_corner_steps_start_at_the_second_step_at_ff():
    print("choosing the first maximum step at each corner")
    steps = ["2p", "1p"]
    assert calibration.corner_steps({"corner": "tt"}, steps) == ["2p", "1p"]
    assert calibration.corner_steps({"corner": "ss"}, steps) == ["2p", "1p"]
    assert calibration.corner_steps({"corner": "ff"}, steps) == ["1p"]
    # A single step is kept at every corner
    assert calibration.corner_steps({"corner": "ff"}, ["2.5p"]) == ["2.5p"]
    with pytest.raises(KeyError):
        calibration.corner_steps({}, steps)


def test_tap_stops_leave_room_for_twenty_edges():
    print("checking the stops of the outer taps' runs")
    for middle in (4.6e9, 6.33e9, 7.88e9, 12.4e9):
        for tap, ratio in zip((0, 1, 3, 4), (0.82, 0.90, 1.10, 1.19)):
            stop = calibration.tap_stop(middle, tap)
            assert stop <= calibration.OSCILLATOR_STOP
            assert stop == calibration.OSCILLATOR_STOP or stop >= 20.5 / (ratio * middle)
    assert calibration.tap_stop(3e9, 0) == calibration.OSCILLATOR_STOP
    assert calibration.tap_stop(7.88e9, 3) == pytest.approx(2.8e-9)


def test_middle_stops_cover_the_slow_corner():
    print("checking the stops of the middle-tap runs against the bands at ss")
    slow = [7.57e9, 6.97e9, 6.42e9, 5.97e9, 5.53e9, 5.18e9, 4.86e9, 4.59e9]
    stops = [calibration.middle_stop(band) for band in range(8)]
    assert np.all(np.diff(stops) > 0)
    assert max(stops) <= calibration.OSCILLATOR_STOP
    for stop, frequency in zip(stops, slow):
        assert stop >= 20.5 / frequency


def square_wave(frequency, stop):
    time = np.arange(0, stop, 1e-12)
    return {"time": time, "v(out)": 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * frequency * time - 1.0))}


def test_short_oscillator_run_runs_again_without_edge_nineteen(monkeypatch, tmp_path):
    print("checking that a short oscillator run without rising edge 19 runs to the full stop")
    stops = []
    monkeypatch.setattr(calibration, "run_with_steps", lambda deck, steps, env, name, stop: stops.append(stop))
    monkeypatch.setattr(calibration.spice, "read_wrdata", lambda path: square_wave(5e9, stops[-1]))
    env = {"dir": tmp_path, "vdd": 0.7}
    frequency = calibration.oscillator_frequency(env, 7, 0.161, "gain200_0", stop=3.5e-9)
    assert stops == [3.5e-9, calibration.OSCILLATOR_STOP]
    assert frequency == pytest.approx(5e9, rel=1e-3)
    stops.clear()
    calibration.oscillator_frequency(env, 7, 0.161, "gain200_0", stop=4.5e-9)
    assert stops == [4.5e-9]


def test_oscillator_deck_ends_at_its_stop():
    env = {"header": "header.spice", "netlist": "cells.spice"}
    assert ".tran 1p 6e-09" in calibration.oscillator_deck(env, 2, 0.35, "bands2", "1p")
    assert ".tran 1p 2.8e-09" in calibration.oscillator_deck(env, 2, 0.35, "gain250_3", "1p", 2.8e-9)
