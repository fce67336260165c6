"""Tests of the charge pump measurements"""
import math
import re

import numpy as np
import pytest

from ferry import cpmeasure

CELLS = """* two cells
.subckt cp up dn ibias vctrl vdd vss
Nupc0a mp0 vbp sp0 vdd pmos_lvt nfin=4
Ndnc0a vctrl ibias mn0 vss nmos_lvt nfin=16
Nampa da rep tn vss nmos_slvt nfin=8
Nampb vbp vctrl tn vss nmos_slvt nfin=8
C1 ibias vss {1p*cfac}
.ends
.subckt top a vdd vss
Nx a
+ a vss vss nmos_lvt nfin=1
xcp a a a a vdd vss cp
.ends
"""


def shifts(text):
    """Return the delvtrand of each device by name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(N\w+) .* delvtrand=(\S+)$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_offsets_push_up_against_down():
    print("checking the hurting-direction offsets")
    values = shifts(cpmeasure.add_mismatch(CELLS, None, "_a", sign=+1))
    assert values["Nupc0a"] == pytest.approx(0.015)
    assert values["Ndnc0a"] == pytest.approx(-0.015)
    assert values["Nampa"] == pytest.approx(-0.015)
    assert values["Nampb"] == 0
    flipped = shifts(cpmeasure.add_mismatch(CELLS, None, "_b", sign=-1))
    assert flipped["Nupc0a"] == pytest.approx(-0.015)


def test_seeds_repeat_and_scale_with_fins():
    print("checking seeded mismatch")
    first = shifts(cpmeasure.add_mismatch(CELLS, cpmeasure.seeded(5), "_s"))
    second = shifts(cpmeasure.add_mismatch(CELLS, cpmeasure.seeded(5), "_s"))
    other = shifts(cpmeasure.add_mismatch(CELLS, cpmeasure.seeded(6), "_s"))
    assert first == second
    assert first != other
    draws = []
    for seed in range(400):
        values = shifts(cpmeasure.add_mismatch(CELLS, cpmeasure.seeded(seed), "_s"))
        draws.append((values["Nupc0a"], values["Ndnc0a"]))
    spread = np.std(np.array(draws), axis=0)
    assert spread[0] == pytest.approx(0.025 / 2, rel=0.15)
    assert spread[1] == pytest.approx(0.025 / 4, rel=0.15)


def test_subcircuits_and_calls_are_renamed():
    print("checking renamed subcircuits and continuation lines")
    text = cpmeasure.add_mismatch(CELLS, None, "_s3")
    assert ".subckt cp_s3 up dn" in text
    assert ".subckt top_s3 a" in text
    assert "xcp a a a a vdd vss cp_s3" in text
    assert "Nx a a vss vss nmos_lvt nfin=1 delvtrand=0" in text
    assert "C1 ibias vss {1p*cfac}" in text


def test_period_charge_of_a_pulse():
    print("checking the charge of a trapezoid pulse")
    time = np.array([0.0, 1e-9, 1.01e-9, 1.03e-9, 1.04e-9, 5e-9])
    current = np.array([0.0, 0.0, 100e-6, 100e-6, 0.0, 0.0])
    charge = cpmeasure.period_charge(time, current, 0.5e-9, 4.5e-9)
    assert charge == pytest.approx(100e-6 * 30e-12, rel=1e-9)
    with pytest.raises(ValueError):
        cpmeasure.period_charge(time, current, 0.0, 6e-9)


def test_period_charge_of_leakage():
    print("checking the charge of a steady leakage")
    time = np.linspace(0, 5e-9, 11)
    charge = cpmeasure.period_charge(time, np.full(11, 2e-9), 0.0, 5e-9)
    assert charge == pytest.approx(1e-17)


def test_static_phase_error_sign():
    print("checking the sign of the static phase error")
    assert cpmeasure.static_phase_error(1e-15, 100e-6) == pytest.approx(-10e-12)
    assert cpmeasure.static_phase_error(-2e-15, 20e-6) == pytest.approx(100e-12)
    with pytest.raises(ValueError):
        cpmeasure.static_phase_error(1e-15, 0)


def test_worst_keeps_sign():
    print("checking the worst value keeps its sign")
    assert cpmeasure.worst_signed([3.0, -7.5, 6.0]) == -7.5
    assert cpmeasure.worst_signed([-7.5, 3.0, 6.0]) == -7.5
    assert cpmeasure.worst_signed([-2.0, 9.0, 1.0]) == 9.0
    assert cpmeasure.worst_signed([9.0, -2.0, 1.0]) == 9.0
    with pytest.raises(ValueError):
        cpmeasure.worst_signed([])


def test_mismatch_and_nominal():
    print("checking mismatch and nominal current")
    assert cpmeasure.mismatch_pct(105.0, 95.0) == pytest.approx(10.0)
    assert cpmeasure.mismatch_pct(95.0, 105.0) == pytest.approx(10.0)
    assert cpmeasure.mismatch_pct(80e-6, 120e-6) == pytest.approx(40.0)
    assert cpmeasure.nominal_current(255, 0.70, 1.0) == pytest.approx(229.5e-6)
    assert cpmeasure.nominal_current(31, 0.665, 1.37) == pytest.approx(
        0.9e-6 * 31 * 0.95 / 1.37)
    assert not math.isnan(cpmeasure.nominal_current(1, 0.735, 0.63))


def test_garbled_inputs_raise():
    print("checking that garbled inputs raise")
    time = np.linspace(0, 5e-9, 11)
    with pytest.raises(ValueError):
        cpmeasure.period_charge(time, np.full(10, 1e-6), 0.0, 5e-9)
    with pytest.raises(ValueError):
        cpmeasure.period_charge(time, np.full(11, np.nan), 0.0, 5e-9)
    with pytest.raises(ValueError):
        cpmeasure.period_charge([], [], 0.0, 5e-9)
    with pytest.raises(ValueError):
        cpmeasure.static_phase_error(float("nan"), 100e-6)
    with pytest.raises(ValueError):
        cpmeasure.static_phase_error(1e-15, float("inf"))
    with pytest.raises(ValueError):
        cpmeasure.worst_signed([1.0, float("nan")])
    with pytest.raises(ValueError):
        cpmeasure.mismatch_pct(float("nan"), 1.0)
    with pytest.raises(ValueError):
        cpmeasure.mismatch_pct(0.0, 0.0)
