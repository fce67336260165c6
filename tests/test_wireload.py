"""Tests of the wire-load pass"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import wireload  # noqa: E402

CELL = """.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2
N2 y mid vss vss nmos_lvt nfin=2
R1 mid a {1k*rfac}
.ends
"""


def test_local_nets_get_the_wire_load_and_ports_do_not():
    text = wireload.add_wire_load(CELL)
    assert "Cwire_mid mid vss {cwire}" in text
    assert "Cwire_y " not in text and "Cwire_a " not in text
    assert text.count("{cwire}") == 1


def test_continued_lines_and_instances_are_read():
    text = wireload.add_wire_load(".subckt top in out vdd vss\nx1 in n1 vdd\n+ vss inv\nx2 n1 out vdd vss inv\n.ends\n")
    assert text.count("{cwire}") == 1 and "Cwire_n1 n1 vss" in text


def test_a_cell_without_vss_or_ends_fails():
    with pytest.raises(ValueError):
        wireload.add_wire_load(".subckt inv a y vdd gnd\n.ends\n")
    with pytest.raises(ValueError):
        wireload.add_wire_load(".subckt inv a y vdd vss\nN1 y a vdd vdd pmos_lvt nfin=2\n")
