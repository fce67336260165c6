"""Tests of the loop constants"""
import numpy as np
import pytest

from ferry import spice
from model import loop, trim


def phase_margin(icp, kvco, **filter_values):
    crossing = loop.unity_gain(icp, kvco, **filter_values)
    return 180 + np.angle(loop.open_loop(crossing, icp, kvco, **filter_values), deg=True)


def test_peak_margin_for_b_18_is_64_2_degrees():
    c1, c2 = 18e-12, 1e-12
    zero = 1 / (2 * np.pi * loop.R1 * c1)
    target = zero * np.sqrt(19)
    icp_kvco = 1.0
    for _ in range(60):
        icp_kvco *= target / loop.unity_gain(icp_kvco, 1.0, c1=c1, c2=c2)
    assert phase_margin(icp_kvco, 1.0, c1=c1, c2=c2) == pytest.approx(64.2, abs=0.05)


def test_trim_puts_unity_gain_at_12_mhz():
    for kvco in (5e9, 7e9, 9e9):
        icp = loop.pump_code(kvco) * loop.UNIT_CURRENT
        assert loop.unity_gain(icp, kvco) == pytest.approx(12e6, rel=0.04)


def test_pump_code_follows_the_design_range_and_saturates():
    assert loop.pump_code(9e9) == pytest.approx(30, abs=1)
    assert loop.pump_code(5e9) == pytest.approx(55, abs=1)
    assert loop.pump_code(4e9) == trim.CODE_MAX
    assert loop.pump_code(0.5e9) == trim.CODE_MAX
    with pytest.raises(ValueError):
        loop.pump_code(0.0)
    with pytest.raises(ValueError):
        loop.pump_code(float("nan"))
    with pytest.raises(ValueError):
        loop.pump_code(float("inf"))
    with pytest.raises(ValueError):
        loop.pump_code(-4e9)


def test_sampled_loop_matches_the_continuous_loop_far_below_the_reference():
    icp, kvco = loop.pump_code(5e9) * loop.UNIT_CURRENT, 5e9
    continuous = loop.open_loop(1e6, icp, kvco)
    sampled = loop.sampled_loop(1e6, icp, kvco, 250e6)[0]
    assert abs(sampled) == pytest.approx(abs(continuous), rel=0.01)


def test_sampled_double_integrator_has_its_closed_form():
    # A pure double integrator A/s**2 sampled at fs sums to -A / (2 fs**2) at fs / 4.
    icp, kvco, c1, reference = 10e-6, 2e9, 5e-12, 250e6
    gain = icp * kvco / (c1 * loop.DIVIDE)
    sampled = loop.sampled_loop(reference / 4, icp, kvco, reference, aliases=20000, r1=0.0, c1=c1, c2=0.0)[0]
    assert sampled.real == pytest.approx(-gain / (2 * reference ** 2), rel=1e-3)
    assert abs(sampled.imag) < 1e-6 * abs(sampled.real)


def test_sampling_costs_a_few_degrees_and_more_at_the_slower_reference():
    icp, kvco = loop.pump_code(5e9) * loop.UNIT_CURRENT, 5e9
    crossing = loop.unity_gain(icp, kvco)
    continuous = phase_margin(icp, kvco)
    margins = {}
    for reference in (200e6, 250e6):
        ugb, margins[reference] = loop.sampled_margins(icp, kvco, reference)
        assert ugb == pytest.approx(crossing, rel=0.05)
        assert 0.5 < continuous - margins[reference] < 6
    assert margins[200e6] < margins[250e6]


def test_sampled_margins_reject_a_loop_too_fast_for_its_reference():
    with pytest.raises(ValueError):
        loop.sampled_margins(trim.CODE_MAX * loop.UNIT_CURRENT, 9e9, 20e6)
    with pytest.raises(ValueError):
        loop.sampled_loop(150e6, 1e-6, 1e9, 250e6)


LF = """* generated
.subckt other a b
R1 a b 1
.ends
.subckt lf vctrl vbot vss vdd
R1 vctrl vc1 {10k*rfac}
C1 vc1 vss {7.3p*cfac}
C2 vctrl vss {0.41p*cfac}
Ncx a b c d nmos_lvt nfin=2
.ends
"""


def test_peak_margin_formula_for_b_18():
    b = 18
    c = np.sqrt(1 + b)
    assert np.degrees(np.arctan(b * c / (1 + b + c ** 2))) == pytest.approx(64.2, abs=0.05)


def test_filter_is_read_from_the_netlist_with_its_spread():
    print("reading the filter from a netlist")
    values = spice.filter_values(LF, 1.37, 0.66)
    assert values["r1"] == pytest.approx(13.7e3)
    assert values["c1"] == pytest.approx(7.3e-12 * 0.66)
    assert values["c2"] == pytest.approx(0.41e-12 * 0.66)
    plain = spice.filter_values(LF.replace("{10k*rfac}", "22meg").replace("{0.41p*cfac}", "1e-13"), 2, 2)
    assert plain["r1"] == pytest.approx(22e6)
    assert plain["c2"] == pytest.approx(1e-13)


@pytest.mark.parametrize("change", [
    ("C2 vctrl vss {0.41p*cfac}\n", ""),
    ("{7.3p*cfac}", "{7.3p*wfac}"),
    ("{7.3p*cfac}", "{cfac*7.3p}"),
    ("{10k*rfac}", "{-10k*rfac}"),
    ("{10k*rfac}", "ten"),
    (".subckt lf ", ".subckt lg "),
])
def test_unreadable_filter_fails(change):
    print(f"reading a filter with {change}")
    with pytest.raises(ValueError):
        spice.filter_values(LF.replace(*change), 1.0, 1.0)
    assert spice.spice_number("7.3p") == pytest.approx(7.3e-12)
