"""Tests of the charge pump measurements"""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ferry import cpmeasure

CELLS = """* three cells
.subckt cp up dn ibias vctrl vdd vss
Nus3a su3 vbp nus3b vdd pmos_slvt nfin=4
Nrusa rsu vbp nrusb vdd pmos_slvt nfin=16
Nds0a vctrl ibias nds0b vss nmos_lvt nfin=16
Nrdsa rep ibias nrdsb vss nmos_lvt nfin=16
Nina da rep tn vss nmos_slvt nfin=8
Ninb db vctrl tn vss nmos_slvt nfin=8
Nmrd vbp dm vss vss nmos_lvt nfin=8
Nbu1p ub1 upb vdd vdd pmos_lvt nfin=2
Nxup xu up vdd vdd pmos_lvt nfin=2
Cz vdd vbz {1p*cfac}
.ends
.subckt pfd ref fb up dn vdd vss
Nnau au ref au_m vss nmos_lvt nfin=2
Nnad ad fb ad_m vss nmos_lvt nfin=2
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
    print("checking the hurting-direction offsets on the pump and the PFD")
    values = shifts(cpmeasure.add_mismatch(CELLS, None, "_a", sign=+1))
    assert values["Nus3a"] == pytest.approx(0.015)
    assert values["Nrusa"] == pytest.approx(-0.015)
    assert values["Nds0a"] == pytest.approx(-0.015)
    assert values["Nrdsa"] == pytest.approx(0.015)
    assert values["Nina"] == pytest.approx(-0.015)
    assert values["Ninb"] == pytest.approx(0.015)
    assert values["Nmrd"] == pytest.approx(0.015)
    assert values["Nbu1p"] == pytest.approx(0.015)
    assert values["Nnau"] == pytest.approx(0.015)
    assert values["Nnad"] == pytest.approx(-0.015)
    assert values["Nxup"] == 0
    assert values["Nx"] == 0
    flipped = shifts(cpmeasure.add_mismatch(CELLS, None, "_b", sign=-1))
    assert flipped["Nus3a"] == pytest.approx(-0.015)
    assert flipped["Nrdsa"] == pytest.approx(-0.015)
    assert flipped["Nnad"] == pytest.approx(0.015)


def test_every_group_names_a_device_of_its_cell():
    print("checking that each offset group matches a device of the drawn cells")
    names = {}
    for cell in ("cp", "pfd"):
        path = Path(__file__).resolve().parent.parent / "cells" / f"{cell}.sch"
        names[cell] = [name.lower() for name in re.findall(r"\{name=(N\w+) model=", path.read_text())]
    for cell, pattern, _ in cpmeasure.OFFSET_GROUPS:
        assert any(re.search(pattern, name) for name in names[cell]), (cell, pattern)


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
        draws.append((values["Nus3a"], values["Nds0a"]))
    spread = np.std(np.array(draws), axis=0)
    assert spread[0] == pytest.approx(0.025 / 2, rel=0.15)
    assert spread[1] == pytest.approx(0.025 / 4, rel=0.15)


def test_seeds_add_to_the_offsets():
    print("checking that a seed adds to the hurting-direction offset")
    plain = shifts(cpmeasure.add_mismatch(CELLS, cpmeasure.seeded(5), "_s"))
    pushed = shifts(cpmeasure.add_mismatch(CELLS, cpmeasure.seeded(5), "_s", sign=-1))
    assert pushed["Nus3a"] - plain["Nus3a"] == pytest.approx(-0.015, abs=1e-6)
    assert pushed["Nds0a"] - plain["Nds0a"] == pytest.approx(0.015, abs=1e-6)


def test_subcircuits_and_calls_are_renamed():
    print("checking renamed subcircuits and continuation lines")
    text = cpmeasure.add_mismatch(CELLS, None, "_s3")
    assert ".subckt cp_s3 up dn" in text
    assert ".subckt top_s3 a" in text
    assert "xcp a a a a vdd vss cp_s3" in text
    assert "Nx a a vss vss nmos_lvt nfin=1 delvtrand=0" in text
    assert "Cz vdd vbz {1p*cfac}" in text


def test_static_phase_error_sign():
    print("checking the sign and size of the static phase error")
    assert cpmeasure.static_phase_error(1e-15, 100e-6) == pytest.approx(-10e-12)
    assert cpmeasure.static_phase_error(-2e-15, 20e-6) == pytest.approx(100e-12)
    for charge, gain in [(1e-15, 0.0), (1e-15, -30e-6), (math.nan, 30e-6), (1e-15, math.inf)]:
        with pytest.raises(ValueError):
            cpmeasure.static_phase_error(charge, gain)


def test_worst_keeps_sign():
    print("checking the worst value keeps its sign")
    assert cpmeasure.worst_signed([3.0, -7.5, 6.0]) == -7.5
    assert cpmeasure.worst_signed([-7.5, 3.0, 8.0]) == 8.0


def test_hurting_sign_in_both_orders():
    print("checking the hurting sign of each condition")
    errors = {(+1, (31, 0)): 12e-12, (-1, (31, 0)): -20e-12,
              (+1, (41, 2)): -30e-12, (-1, (41, 2)): 5e-12}
    assert cpmeasure.hurting_signs(errors) == {(31, 0): -1, (41, 2): +1}
    swapped = {(-sign, condition): value for (sign, condition), value in errors.items()}
    assert cpmeasure.hurting_signs(swapped) == {(31, 0): +1, (41, 2): -1}


@pytest.mark.parametrize("errors", [
    {},
    {(+1, (31, 0)): 12e-12},
    {(+1, (31, 0)): 12e-12, (-1, (31, 0)): math.nan},
    {(+1, (31, 0)): 12e-12, (-1, (41, 0)): 3e-12},
])
def test_hurting_sign_needs_both_signs(errors):
    print(f"asking for hurting signs from {errors}")
    with pytest.raises(ValueError):
        cpmeasure.hurting_signs(errors)


def test_worst_condition_in_both_orders():
    print("checking the worst condition")
    errors = {"a": 10e-12, "b": -25e-12, "c": 24e-12}
    assert cpmeasure.worst_condition(errors) == "b"
    assert cpmeasure.worst_condition(dict(reversed(list(errors.items())))) == "b"
    assert cpmeasure.worst_condition({"a": 26e-12, "b": -25e-12}) == "a"
    with pytest.raises(ValueError):
        cpmeasure.worst_condition({})
    with pytest.raises(ValueError):
        cpmeasure.worst_condition({"a": math.nan, "b": 1e-12})


def test_nominal_current_scales_with_supply_and_resistor():
    print("checking the nominal pump current")
    assert cpmeasure.nominal_current(31, 0.70, 1.0) == pytest.approx(27.9e-6)
    assert cpmeasure.nominal_current(63, 0.735, 0.63) == pytest.approx(94.5e-6)
    assert cpmeasure.nominal_current(41, 0.665, 1.37) == pytest.approx(0.9e-6 * 41 * 0.95 / 1.37)
