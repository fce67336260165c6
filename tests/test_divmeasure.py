"""Tests of the divider measurements"""
import numpy as np
import pytest

from ferry import divmeasure

VDD = 0.7
STEP = 1e-12


def square(time, period, delay=0.0, rise=10e-12):
    """Return a trapezoidal clock of the given period, rising first at delay."""
    phase = np.mod(time - delay, period)
    wave = np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1)
    return np.where(time < delay, 0.0, VDD * wave)


def chain(period=100e-12, cycles=112, delay=7e-12):
    """Return an input clock and ideal divide-by-4, 16 and 32 outputs."""
    time = np.arange(0, cycles * period, STEP)
    clock = square(time, period)
    outputs = {
        "fb": (square(time, 32 * period, delay), 32),
        "div4": (square(time, 4 * period, delay), 4),
        "div16": (square(time, 16 * period, delay), 16),
    }
    return time, clock, outputs


# Edges
def test_edges_rising_and_falling():
    print("edges of a 100 ps clock rising at 0, 100, 200 ps")
    time = np.arange(0, 1e-9, STEP)
    wave = square(time, 100e-12, delay=20e-12)
    rises = divmeasure.edges(time, wave, VDD)
    falls = divmeasure.edges(time, wave, VDD, rising=False)
    assert rises[:3] == pytest.approx([25e-12, 125e-12, 225e-12], abs=0.1e-12)
    assert falls[:3] == pytest.approx([75e-12, 175e-12, 275e-12], abs=0.1e-12)


def test_edges_ignore_small_glitch():
    print("a glitch to half the supply is not an edge")
    time = np.arange(0, 400e-12, STEP)
    wave = square(time, 200e-12, delay=50e-12)
    wave[(time > 170e-12) & (time < 180e-12)] = 0.5 * VDD
    assert divmeasure.edges(time, wave, VDD).size == 2


def test_edges_reject_garbled_input():
    print("garbled waveforms fail")
    time = np.arange(0, 100e-12, STEP)
    with pytest.raises(divmeasure.MeasureError):
        divmeasure.edges(time, np.zeros(time.size - 1), VDD)
    with pytest.raises(divmeasure.MeasureError):
        divmeasure.edges(time[::-1], np.zeros(time.size), VDD)
    wave = np.zeros(time.size)
    wave[5] = np.nan
    with pytest.raises(divmeasure.MeasureError):
        divmeasure.edges(time, wave, VDD)
    with pytest.raises(divmeasure.MeasureError):
        divmeasure.edges([], [], VDD)


# Frequency
def test_frequency_known_clock():
    print("8 GHz clock reads 8 GHz")
    time = np.arange(0, 3e-9, 0.5e-12)
    wave = square(time, 125e-12, delay=5e-12)
    assert divmeasure.frequency(time, wave, VDD, 1e-9, 8) == pytest.approx(8e9, rel=1e-4)


def test_frequency_needs_enough_periods():
    print("too few periods after start-up fails")
    time = np.arange(0, 3e-9, 0.5e-12)
    wave = square(time, 1e-9, delay=5e-12)
    with pytest.raises(divmeasure.MeasureError):
        divmeasure.frequency(time, wave, VDD, 1e-9, 8)


# Division
def test_division_correct_chain_passes():
    print("ideal divide-by-32 chain passes")
    time, clock, outputs = chain()
    passed, reason = divmeasure.check_division(time, clock, outputs, VDD, 2)
    assert passed, reason


def test_division_wrong_ratio_fails():
    print("a divide-by-16 on fb fails, and so does a divide-by-64")
    time, clock, outputs = chain()
    wrong = dict(outputs, fb=(outputs["div16"][0], 32))
    passed, reason = divmeasure.check_division(time, clock, wrong, VDD, 2)
    assert not passed and "16" in reason
    time, clock, outputs = chain(cycles=200)
    wrong = dict(outputs, fb=(square(time, 64 * 100e-12, 7e-12), 32))
    passed, _ = divmeasure.check_division(time, clock, wrong, VDD, 2)
    assert not passed


def test_division_tap_miscount_fails():
    print("div4 dividing by 2 fails")
    time, clock, outputs = chain()
    wrong = dict(outputs, div4=(square(time, 200e-12, 7e-12), 4))
    passed, reason = divmeasure.check_division(time, clock, wrong, VDD, 2)
    assert not passed and reason.startswith("div4")


def test_division_short_swing_fails():
    print("an output that stops at 0.8 of the supply fails")
    time, clock, outputs = chain()
    weak = dict(outputs, div16=(0.1 * VDD + 0.75 * outputs["div16"][0], 16))
    passed, reason = divmeasure.check_division(time, clock, weak, VDD, 2)
    assert not passed and "swing" in reason


def test_division_short_run_fails():
    print("a run too short for two fb periods fails")
    time, clock, outputs = chain(cycles=60)
    passed, reason = divmeasure.check_division(time, clock, outputs, VDD, 2)
    assert not passed and "periods" in reason


def test_division_start_skips_power_up():
    print("an early wrong period before start is not judged")
    time, clock, outputs = chain(cycles=140)
    fb = outputs["fb"][0].copy()
    fb[(time > 2.0e-9) & (time < 2.2e-9)] = VDD
    wrong = dict(outputs, fb=(fb, 32))
    assert not divmeasure.check_division(time, clock, wrong, VDD, 2)[0]
    assert divmeasure.check_division(time, clock, wrong, VDD, 2, start=2.5e-9)[0]


def test_division_rejects_missing_input():
    print("no outputs, or a garbled clock, fails")
    time, clock, outputs = chain()
    with pytest.raises(divmeasure.MeasureError):
        divmeasure.check_division(time, clock, {}, VDD, 2)
    with pytest.raises(divmeasure.MeasureError):
        divmeasure.check_division(time, clock[:-3], outputs, VDD, 2)


# Sweep limit
def test_sweep_limit_in_both_orders():
    print("last pass before the first failure, rising and falling sweeps")
    rising = [(10e9, True), (10.2e9, True), (10.4e9, False), (10.6e9, True)]
    falling = [(4.75e9, True), (4.5e9, True), (4.25e9, False), (4.0e9, True)]
    assert divmeasure.sweep_limit(rising) == 10.2e9
    assert divmeasure.sweep_limit(falling) == 4.5e9
    assert divmeasure.sweep_limit([(10e9, False), (10.2e9, True)]) is None
    assert divmeasure.sweep_limit([(10e9, True), (10.2e9, True)]) == 10.2e9


# Power
def test_average_power_known_current():
    print("1 mA drawn half the time at 0.7 V reads 350 uW")
    time = np.arange(0, 1e-9, 0.5e-12)
    current = -1e-3 * square(time, 100e-12) / VDD
    power = divmeasure.average_power(time, current, VDD, 100e-12, 900e-12)
    assert power == pytest.approx(350e-6, rel=1e-3)


def test_average_power_window_outside_run_fails():
    print("a window past the end of the run fails")
    time = np.arange(0, 1e-9, 0.5e-12)
    with pytest.raises(divmeasure.MeasureError):
        divmeasure.average_power(time, np.zeros(time.size), VDD, 0.5e-9, 2e-9)
