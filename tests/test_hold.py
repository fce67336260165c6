"""Tests of the held-band margin and bandwidth"""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ferry import hold, spice
from model import loop, trim

GAIN = 10e9
CENTRES = 7.8e9 - 0.4e9 * np.arange(8)


def linear_end(vdd, drift, gain=GAIN):
    """Return middle-tap frequencies and five-tap curves of straight bands moved by drift."""
    middle = CENTRES + drift
    curves = {band: middle[band] + gain * (hold.TAPS - 0.5) * vdd for band in range(8)}
    return middle, curves


def two_ends(drift_b=-0.3e9, gain_b=GAIN):
    ends = [hold.End(0.0, 0.735), hold.End(100.0, 0.665)]
    middle_a, curves_a = linear_end(0.735, 0.0)
    middle_b, curves_b = linear_end(0.665, drift_b, gain_b)
    return ends, [middle_a, middle_b], [curves_a, curves_b]


def test_margin_of_straight_bands_with_a_known_drift():
    ends, middles, curves = two_ends()
    points = hold.held_points(ends, middles, curves, targets=[7.0e9])
    assert len(points) == 2
    worst = hold.worst_margin(points)

    # Band 2 kept cold at 0.735 V needs 0.3625 V hot at 0.665 V, 152.5 mV below the window's top
    assert (worst.kept_at, worst.moved_to, worst.band) == (0, 1, 2)
    assert worst.vctrl == pytest.approx(0.3625, abs=1e-6)
    assert worst.margin == pytest.approx(0.1525, abs=1e-6)
    assert worst.gain == pytest.approx(GAIN, rel=1e-6)

    # Band 1 kept hot sits 40 mV below the middle tap cold, 177.5 mV above the window's bottom
    other = [point for point in points if point is not worst][0]
    assert other.band == 1
    assert other.margin == pytest.approx(0.1775, abs=1e-6)


def test_worst_margin_in_both_orders():
    ends, middles, curves = two_ends()
    forward = hold.worst_margin(hold.held_points(ends, middles, curves, targets=[7.0e9]))
    backward = hold.worst_margin(hold.held_points(ends[::-1], middles[::-1], curves[::-1], targets=[7.0e9]))
    assert forward.margin == pytest.approx(backward.margin, abs=1e-9)
    assert ends[forward.moved_to] == ends[::-1][backward.moved_to] == hold.End(100.0, 0.665)
    points = hold.held_points(ends, middles, curves, targets=[7.0e9])
    assert hold.worst_margin(points[::-1]).margin == pytest.approx(0.1525, abs=1e-6)


def test_a_target_beyond_the_held_band_gives_a_negative_margin():
    ends, middles, curves = two_ends(drift_b=-2.0e9)
    points = hold.held_points(ends, middles, curves, targets=[7.0e9])
    worst = hold.worst_margin(points)
    assert not worst.reached
    top = 0.77 * 0.665
    top_frequency = CENTRES[2] - 2.0e9 + GAIN * (0.77 - 0.5) * 0.665
    assert worst.margin == pytest.approx(-(7.0e9 - top_frequency) / GAIN, abs=1e-6)
    assert worst.vctrl > top
    assert worst.margin < 0


def test_a_target_below_the_held_band_gives_a_negative_margin():
    vctrl, gain, margin, reached = hold.held_point(0.7, linear_end(0.7, 0.0)[1][0], 5.0e9)
    bottom = CENTRES[0] + GAIN * (0.23 - 0.5) * 0.7
    assert not reached
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert margin == pytest.approx(-(bottom - 5.0e9) / GAIN, abs=1e-9)
    assert vctrl < 0.23 * 0.7


def test_a_point_just_inside_the_taps_keeps_the_window_margin():
    curve = linear_end(0.7, 0.0)[1][3]
    vctrl, _, margin, reached = hold.held_point(0.7, curve, curve[-1] - 1e6)
    assert reached
    assert margin == pytest.approx(0.7 - 0.15 - 0.77 * 0.7 + 1e-4, abs=1e-7)


def test_search_keeps_the_nearest_middle_tap():
    middle = CENTRES.copy()
    assert hold.keep_band(middle, 7.19e9) == 2
    assert hold.keep_band(middle, 7.21e9) == 1
    assert hold.kept_bands([middle, middle + 0.2e9], targets=[7.81e9, 6.5e9]) == [0, 3, 4]


def test_trimmed_loop_sits_at_the_trim_target():
    ends = [hold.End(0.0, 0.7), hold.End(100.0, 0.7)]
    middles = [linear_end(0.7, 0.0, 6e9)[0], linear_end(0.7, -0.1e9, 6e9)[0]]
    curves = [linear_end(0.7, 0.0, 6e9)[1], linear_end(0.7, -0.1e9, 6e9)[1]]
    points = hold.held_points(ends, middles, curves, targets=[7.2e9])
    for point in points:
        _, ugb, margin = hold.held_bandwidth(point, ends, curves, 1.0, 1.0, unit_tables(ends))
        assert ugb == pytest.approx(11.25e6, rel=0.05)
        assert margin > 45


def test_bandwidth_follows_the_moved_gain_and_supply():
    ends, middles, curves = two_ends(gain_b=2 * GAIN)
    points = hold.held_points(ends, middles, curves, targets=[7.0e9])
    point = [p for p in points if p.moved_to == 1][0]
    code, ugb, _ = hold.held_bandwidth(point, ends, curves, 1.37, 1.34, unit_tables(ends))

    # Rebuild the trim cold and the loop hot by hand
    reference = 7.0e9 / 32
    curve = curves[0][point.band]
    delta = math.floor(curve[3] / 4 * 192 / reference) - math.floor(curve[1] / 4 * 192 / reference)
    assert code == trim.pump_code(delta, trim.kcal_for(reference))
    icp = code * 9e-3 * 0.665 / 0.70 / (10e3 * 1.37)
    expected, _ = loop.sampled_margins(icp, 2 * GAIN, reference, r1=10e3 * 1.37,
                                       c1=16e-12 * 1.34, c2=0.2e-12 * 1.34)
    assert ugb == pytest.approx(expected, rel=1e-6)

    # Compare with the same point at the cold gain
    ends, middles, curves = two_ends()
    same = [p for p in hold.held_points(ends, middles, curves, targets=[7.0e9]) if p.moved_to == 1][0]
    _, single, _ = hold.held_bandwidth(same, ends, curves, 1.37, 1.34, unit_tables(ends))
    assert ugb / single > 1.6


def unit_tables(ends, ratio=1.0):
    return [hold.GainTable((1, 63), (0.23 * end.vdd, 0.5 * end.vdd, 0.77 * end.vdd), ((ratio,) * 3,) * 2)
            for end in ends]


def test_bandwidth_takes_the_measured_gain_of_the_end_it_moved_to():
    ends, middles, curves = two_ends()
    point = [p for p in hold.held_points(ends, middles, curves, targets=[7.0e9]) if p.moved_to == 1][0]
    _, nominal, _ = hold.held_bandwidth(point, ends, curves, 1.0, 1.0, unit_tables(ends))
    halved = [unit_tables(ends)[0], unit_tables(ends, 0.5)[1]]
    _, half, _ = hold.held_bandwidth(point, ends, curves, 1.0, 1.0, halved)
    _, other, _ = hold.held_bandwidth(point, ends, curves, 1.0, 1.0, [unit_tables(ends, 0.5)[0], unit_tables(ends)[1]])
    assert half / nominal == pytest.approx(0.5, rel=0.15)
    assert other == pytest.approx(nominal, rel=1e-9)
    with pytest.raises(hold.HoldError):
        hold.held_bandwidth(point, ends, curves, 1.0, 1.0, unit_tables(ends)[:1])


def test_gain_ratio_is_linear_in_vctrl_and_code():
    table = hold.GainTable((10, 50), (0.2, 0.4, 0.6), ((0.8, 1.0, 1.2), (1.0, 1.1, 0.9)))
    assert hold.gain_ratio(table, 10, 0.4) == pytest.approx(1.0)
    assert hold.gain_ratio(table, 10, 0.3) == pytest.approx(0.9)
    assert hold.gain_ratio(table, 50, 0.5) == pytest.approx(1.0)
    assert hold.gain_ratio(table, 30, 0.2) == pytest.approx(0.9)
    assert hold.gain_ratio(table, 20, 0.5) == pytest.approx(0.75 * 1.1 + 0.25 * 1.0)

    # Hold the outer levels and codes beyond the measured span
    assert hold.gain_ratio(table, 10, 0.1) == pytest.approx(0.8)
    assert hold.gain_ratio(table, 60, 0.7) == pytest.approx(0.9)
    single = hold.GainTable((31,), (0.2, 0.6), ((0.9, 1.1),))
    assert hold.gain_ratio(single, 5, 0.4) == pytest.approx(1.0)


def test_code_span_in_both_orders():
    assert hold.code_span([12, 40, 25]) == (12, 40)
    assert hold.code_span([40, 25, 12]) == (12, 40)
    with pytest.raises(hold.HoldError):
        hold.code_span([])


@pytest.mark.parametrize("table", [
    hold.GainTable((10, 50), (0.2, 0.4, 0.6), ((0.8, math.nan, 1.2), (1.0, 1.1, 0.9))),
    hold.GainTable((10, 50), (0.2, 0.4, 0.6), ((0.8, 0.0, 1.2), (1.0, 1.1, 0.9))),
    hold.GainTable((10, 50), (0.2, 0.4, 0.6), ((0.8, 1.0, 1.2),)),
    hold.GainTable((50, 10), (0.2, 0.4, 0.6), ((0.8, 1.0, 1.2), (1.0, 1.1, 0.9))),
    hold.GainTable((10, 50), (0.6, 0.4, 0.2), ((0.8, 1.0, 1.2), (1.0, 1.1, 0.9))),
    hold.GainTable((10, 50), (0.2,), ((0.8,), (1.0,))),
    hold.GainTable((), (0.2, 0.4), ()),
])
def test_garbled_gain_tables_raise(table):
    with pytest.raises(hold.HoldError):
        hold.gain_ratio(table, 20, 0.3)


@pytest.mark.parametrize("garble", ["nan", "falling", "missing", "inf", "empty"])
def test_garbled_curves_raise(garble):
    ends, middles, curves = two_ends()
    curve = curves[1][2].copy()
    if garble == "nan":
        curve[2] = np.nan
    elif garble == "inf":
        curve[4] = np.inf
    elif garble == "falling":
        curve[3] = curve[1]
    elif garble == "missing":
        curve = curve[:4]
    else:
        curve = np.array([])
    curves[1][2] = curve
    with pytest.raises(hold.HoldError):
        hold.held_points(ends, middles, curves, targets=[7.0e9])


def test_garbled_sets_raise():
    ends, middles, curves = two_ends()
    with pytest.raises(hold.HoldError):
        hold.held_points(ends, [middles[0][:7], middles[1]], curves, targets=[7.0e9])
    with pytest.raises(hold.HoldError):
        hold.held_points(ends, [np.full(8, np.nan), middles[1]], curves, targets=[7.0e9])
    del curves[1][2]
    with pytest.raises(hold.HoldError):
        hold.held_points(ends, middles, curves, targets=[7.0e9])
    with pytest.raises(hold.HoldError):
        hold.worst_margin([])
    with pytest.raises(hold.HoldError):
        hold.held_point(float("nan"), linear_end(0.7, 0.0)[1][0], 7e9)


def test_a_curved_band_holds_its_measured_taps():
    curve = np.array([8.13e9, 8.36e9, 8.96e9, 9.52e9, 9.83e9])
    levels = hold.TAPS * 0.665
    for index in range(5):
        vctrl, gain, _, reached = hold.held_point(0.665, curve, curve[index])
        assert reached
        assert vctrl == pytest.approx(levels[index], abs=1e-6)
        assert gain > 0
    vctrl, gain, margin, reached = hold.held_point(0.665, curve, 10.0e9)
    end_slope = (curve[4] - curve[3]) / (levels[4] - levels[3])
    assert not reached
    assert gain == pytest.approx(end_slope, rel=1e-9)
    assert margin == pytest.approx(-(10.0e9 - curve[4]) / end_slope, abs=1e-9)


def load_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "hold.py"
    spec = importlib.util.spec_from_file_location("hold_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_end_header_moves_temperature_and_supply(tmp_path):
    bench = load_bench()
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models.pm\n.temp 100\n.param vdd=0.665\n.param rfac=1.37\n")
    env = {"header": header, "dir": tmp_path}
    text = bench.end_header(env, hold.End(0.0, 0.735), "cold").read_text()
    assert ".temp 0\n" in text and ".temp 100" not in text
    assert ".param vdd=0.7350\n" in text and ".param rfac=1.37\n" in text
    header.write_text("* ss\n.param vdd=0.665\n")
    with pytest.raises(spice.SpiceError):
        bench.end_header(env, hold.End(0.0, 0.735), "cold")


def test_gain_levels_span_the_held_points_of_each_end():
    ends = [hold.End(0.0, 0.735), hold.End(100.0, 0.665)]
    point = lambda vctrl, moved_to: hold.HeldPoint(7e9, 1 - moved_to, moved_to, 3, vctrl, 5e9, 0.1, True)
    points = [point(0.30, 0), point(0.42, 0), point(0.36, 0), point(0.40, 1), point(0.28, 1)]
    assert hold.gain_levels(points, ends, 0) == pytest.approx((0.30, 0.42))
    assert hold.gain_levels(points[::-1], ends, 0) == pytest.approx((0.30, 0.42))
    assert hold.gain_levels(points, ends, 1) == pytest.approx((0.28, 0.40))

    # Hold the levels inside the pump window and at least 20 mV apart
    beyond = [point(0.05, 1), point(0.60, 1)]
    assert hold.gain_levels(beyond, ends, 1) == pytest.approx((0.15, 0.515))
    single = [point(0.35, 0)]
    assert hold.gain_levels(single, ends, 0) == pytest.approx((0.34, 0.36))
    with pytest.raises(hold.HoldError):
        hold.gain_levels(single, ends, 1)
