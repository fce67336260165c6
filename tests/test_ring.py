"""Tests of the ring noise runs"""
import numpy as np
import pytest

from ferry import measure, ring, spice

PERIOD = 125e-12
VDD = 0.7


def kicked_wave(steps, kicks, delay=0.0):
    """Return a sampled ring wave whose phase steps by each value at each kick."""
    time = np.arange(0, kicks[-1] + 6 * PERIOD, 0.25e-12)
    phase = 2 * np.pi * (time - delay) / PERIOD
    for kick, step in zip(kicks, steps):
        phase = phase + np.where(time > kick, step, 0.0)
    return time, VDD / 2 * (1 + np.sin(phase))


def test_kick_shifts_recover_a_known_phase_step_and_its_sign():
    print("reading phase steps from a synthetic kicked ring")
    kicks = ring.kick_times(PERIOD)
    steps = 0.02 * np.cos(2 * np.pi * np.arange(kicks.size) / kicks.size) + 0.005
    time, wave = kicked_wave(steps, kicks)
    phases, shifts = ring.kick_shifts(time, wave, wave, VDD, kicks, PERIOD)
    assert shifts == pytest.approx(steps, abs=2e-4)
    assert np.ptp(phases) > 5.5
    earlier = np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    expected = np.mod(2 * np.pi * kicks / PERIOD + earlier, 2 * np.pi)
    assert phases == pytest.approx(expected, abs=0.02)

    # Delayed edges are a negative shift, and a halved step reads half
    time, wave = kicked_wave(-steps / 2, kicks)
    _, shifts = ring.kick_shifts(time, wave, wave, VDD, kicks, PERIOD)
    assert shifts == pytest.approx(-steps / 2, abs=2e-4)


def test_kick_runs_share_the_phases():
    print("splitting the kicks into two runs")
    whole = ring.kick_times(PERIOD)
    parts = [ring.kick_times(PERIOD, part, 2) for part in range(2)]
    assert sum(part.size for part in parts) == whole.size
    # Each run steps two shares of a cycle a kick, and the second starts one share later
    share = PERIOD / ring.KICKS
    for part, times in enumerate(parts):
        offsets = np.mod(times - ring.SETTLE_TIME, PERIOD) / share
        assert offsets == pytest.approx(part + 2 * np.arange(times.size), abs=1e-6)
    with pytest.raises(ValueError):
        ring.kick_times(PERIOD, 2, 2)
    with pytest.raises(ValueError):
        ring.kick_times(PERIOD, 0, 7)


def test_kick_shifts_fail_without_edges():
    print("reading kicks from a stopped ring")
    kicks = ring.kick_times(PERIOD)
    time = np.arange(0, kicks[-1] + 6 * PERIOD, 1e-12)
    with pytest.raises(measure.MeasureError):
        ring.kick_shifts(time, np.zeros(time.size), np.zeros(time.size), VDD, kicks, PERIOD)


def test_kick_source_carries_the_kick_charge():
    print("checking the kick charge")
    source = ring.kick_source([1e-9, 2e-9])
    values = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    assert np.trapezoid(currents, times) == pytest.approx(2 * ring.KICK_CHARGE, rel=1e-3)
    assert source.startswith(f"ikick 0 xvco.{ring.NODES['ring'][0]} ")


def test_cycle_points_follow_one_cycle():
    print("sampling one cycle of the ring")
    time, wave = kicked_wave([0.0], [1e-9])
    points, local = ring.cycle_points(time, {"a": wave}, wave, VDD, PERIOD, 0.2e-9)
    assert local == pytest.approx(PERIOD, rel=1e-4)
    grid = 2 * np.pi * np.arange(ring.CYCLE_POINTS) / ring.CYCLE_POINTS
    assert points["a"] == pytest.approx(VDD / 2 * (1 + np.sin(grid)), abs=2e-3)


def write_point(folder, index, total, parts, frequency=ring.LOW_FREQUENCY):
    names = ["frequency", "onoise_spectrum"] + [f"onoise_n.xvco.{name}_1overf" for name in parts]
    values = [frequency, total] + list(parts.values())
    (folder / f"point{index}.dat").write_text(
        " ".join(names) + "\n" + " ".join(f"{value:.6e}" for value in values) + "\n"
        + " ".join(f"{value:.6e}" for value in [2 * frequency] + values[1:]) + "\n")


def test_node_noise_splits_white_and_flicker(tmp_path):
    print("splitting node noise into white and flicker")
    for index in range(3):
        write_point(tmp_path, index, 5e-12 * (index + 1), {"na": 3e-12 * (index + 1), "nb": 1e-13})
    white, flicker, names = ring.node_noise(tmp_path, points=3)
    assert names == ["n.xvco.na", "n.xvco.nb"]
    assert white == pytest.approx([16e-24, 64e-24, 144e-24], rel=1e-6)
    assert flicker[0] == pytest.approx(np.array([9e-24, 36e-24, 81e-24]) * 1e6, rel=1e-6)


def test_node_noise_fails_on_missing_or_garbled_points(tmp_path):
    print("feeding missing and garbled node noise")
    with pytest.raises(spice.SpiceError):
        ring.node_noise(tmp_path, points=1)
    write_point(tmp_path, 0, 1e-12, {"na": 2e-12})
    with pytest.raises(spice.SpiceError):
        ring.node_noise(tmp_path, points=1)
    write_point(tmp_path, 0, 5e-12, {"na": 3e-12}, frequency=2e6)
    with pytest.raises(spice.SpiceError):
        ring.node_noise(tmp_path, points=1)
    write_point(tmp_path, 0, float("nan"), {"na": 3e-12})
    with pytest.raises(spice.SpiceError):
        ring.node_noise(tmp_path, points=1)


def test_node_names_are_one_table():
    print("checking the probed node names")
    deck = ring.node_noise_deck({"header": "h", "netlist": "n", "vdd": VDD}, 2, 0.35,
                                {name: np.full(ring.CYCLE_POINTS, 0.3) for name in ring.NODES["ring"]}, 0.4, 0.2)
    assert f"vpbias xvco.{ring.NODES['pbias']} 0 0.400000" in deck
    assert f"vnbias xvco.{ring.NODES['nbias']} 0 0.200000" in deck
    assert ".options sparse" in deck
    assert deck.count("noise v(probe) vctl") == ring.CYCLE_POINTS
