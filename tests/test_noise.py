"""Tests of the loop noise model"""
import math

import numpy as np
import pytest

from model import loop, noise

GRID = np.logspace(3, 9, 61)


def test_one_over_f_squared_profile_gives_its_closed_form_jitter():
    print("integrating a 1/f^2 profile")
    level = 1e-2
    density = level / GRID ** 2
    expected = math.sqrt(level * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * 8e9)
    assert noise.jitter(GRID, density) == pytest.approx(expected, rel=1e-9)
    assert noise.jitter(GRID, 4 * density) == pytest.approx(2 * expected, rel=1e-9)
    assert noise.jitter(GRID, density, carrier=4e9) == pytest.approx(2 * expected, rel=1e-9)


def test_flat_and_one_over_f_profiles_integrate_exactly():
    print("integrating flat and 1/f profiles")
    assert noise.integrate(GRID, np.full(GRID.size, 3e-12)) == pytest.approx(3e-12 * (100e6 - 10e3))
    assert noise.integrate(GRID, 5e-9 / GRID) == pytest.approx(5e-9 * math.log(1e4))


def test_integral_stops_at_its_band():
    print("checking the integration band")
    density = np.full(GRID.size, 1.0)
    assert noise.integrate(GRID, density, start=1e6, stop=2e6) == pytest.approx(1e6)
    with pytest.raises(noise.NoiseDataError):
        noise.integrate(GRID, density, start=1e2, stop=1e6)
    with pytest.raises(noise.NoiseDataError):
        noise.integrate(GRID, density, start=1e6, stop=1e10)


@pytest.mark.parametrize("frequency, density", [
    ([], []),
    ([1e3], [1.0]),
    ([1e3, 1e4, 1e5], [1.0, float("nan"), 1.0]),
    ([1e3, 1e4, 1e5], [1.0, float("inf"), 1.0]),
    ([1e3, 1e4, 1e5], [1.0, -1e-20, 1.0]),
    ([1e3, 1e4, 1e5], [1.0, 0.0, 1.0]),
    ([1e3, 1e5, 1e4], [1.0, 1.0, 1.0]),
    ([1e3, 1e3, 1e4], [1.0, 1.0, 1.0]),
    ([-1e3, 1e4, 1e5], [1.0, 1.0, 1.0]),
    ([1e3, 1e4, 1e5], [1.0, 1.0]),
    ([[1e3, 1e4], [1e5, 1e6]], [[1.0, 1.0], [1.0, 1.0]]),
    (["a", "b"], [1.0, 1.0]),
])
def test_garbled_noise_data_fails(frequency, density):
    print(f"feeding garbled noise data {frequency} {density}")
    with pytest.raises(noise.NoiseDataError):
        noise.jitter(frequency, density, start=1e3, stop=1e4)


def test_reference_profile_meets_its_two_figures():
    print("checking the reference profile")
    single = noise.reference_phase(np.array([10e3, 1e9])) / 2
    assert 10 * np.log10(single[0]) == pytest.approx(-130, abs=0.05)
    assert 10 * np.log10(single[1]) == pytest.approx(-150, abs=0.05)
    assert 10 * np.log10(noise.reference_phase(100e3) / 2) == pytest.approx(-139.6, abs=0.1)


def test_transfers_reach_their_limits():
    print("checking the noise transfers at the ends of the band")
    icp, kvco, reference = 60e-6, 4e9, 250e6
    values = {"r1": loop.R1, "c1": loop.C1, "c2": loop.C2}
    low = noise.transfers(np.array([1e2, 1e9]), icp, kvco, reference, **values)
    assert low["reference"][0] == pytest.approx(loop.DIVIDE ** 2, rel=1e-3)
    assert low["pump"][0] == pytest.approx((2 * math.pi * loop.DIVIDE / icp) ** 2, rel=1e-3)
    assert low["oscillator"][0] < 1e-6
    assert low["oscillator"][1] == pytest.approx(1, rel=3e-3)
    assert low["vctrl"][1] == pytest.approx((kvco / 1e9) ** 2, rel=1e-2)
    assert low["reference"][1] < 1e-2 * loop.DIVIDE ** 2


def test_resistor_transfer_reaches_vctrl_through_c2():
    print("checking R1's transfer to vctrl")
    low, high = noise.resistor_to_vctrl([1.0, 1e12], loop.R1, loop.C1, loop.C2)
    assert abs(low) == pytest.approx(loop.C1 / (loop.C1 + loop.C2), rel=1e-6)
    assert abs(high) < 1e-3


def test_sources_keep_their_units():
    print("checking R1 and pump noise")
    assert noise.resistor_noise(10e3, 25) == pytest.approx(1.6465e-16, rel=1e-3)
    assert noise.resistor_noise(10e3, 100) > noise.resistor_noise(10e3, 0)
    assert noise.pump_noise(1e-22, 40e-12, 250e6) == pytest.approx(1e-24)
    with pytest.raises(noise.NoiseDataError):
        noise.pump_noise(1e-22, 5e-9, 250e6)


def test_ring_phase_from_a_flat_sensitivity():
    print("checking the ring's phase noise from its sensitivity")
    points = 16
    flat = np.full(points, 2e13)
    white = np.full(points, 1e-23)
    none = np.zeros((1, points))
    density = noise.oscillator_phase(1e6, flat, white, none, nodes=3)
    assert density == pytest.approx(3 * 4e26 * 1e-23 / (2 * math.pi * 1e6) ** 2)

    # Flicker of one device cancels on a sensitivity of zero mean
    phases = 2 * np.pi * np.arange(points) / points
    swing = 2e13 * np.sin(phases)
    flicker = np.full((1, points), 1e-15)
    assert noise.oscillator_phase(1e6, swing, np.zeros(points), flicker) == pytest.approx(0, abs=1e-30)

    # Flicker of a device that conducts only while the sensitivity is positive does not cancel
    half = np.where(np.sin(phases) > 0, 1e-15, 0.0)[None, :]
    assert noise.oscillator_phase(1e6, swing, np.zeros(points), half) > 0


def test_ring_phase_rejects_garbled_samples():
    print("feeding garbled ring samples")
    with pytest.raises(noise.NoiseDataError):
        noise.oscillator_phase(1e6, np.ones(8), np.ones(7), np.ones((1, 8)))
    with pytest.raises(noise.NoiseDataError):
        noise.oscillator_phase(1e6, np.ones(8), np.full(8, -1.0), np.ones((1, 8)))
    with pytest.raises(noise.NoiseDataError):
        noise.oscillator_phase(1e6, np.full(8, np.nan), np.ones(8), np.ones((1, 8)))


def test_periodic_fit_recovers_a_sampled_wave():
    print("fitting a periodic sensitivity")
    phases = np.sort(np.random.default_rng(3).uniform(0, 2 * np.pi, 30))
    wave = 1.0 + 2.0 * np.cos(phases) - 0.5 * np.sin(2 * phases)
    points = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    fitted = noise.periodic_samples(phases, wave, points)
    assert fitted == pytest.approx(1.0 + 2.0 * np.cos(points) - 0.5 * np.sin(2 * points), abs=1e-9)
    with pytest.raises(noise.NoiseDataError):
        noise.periodic_samples(phases[:3], wave[:3], points)
