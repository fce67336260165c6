"""Pump bench decks"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cp  # noqa: E402
from ferry import spice  # noqa: E402

CELLS = "".join(f".subckt {cell} a vss\n.ends\n" for cell in ("pfd", "bias", "cp", "lf", "vco", "lockwin"))


def test_window_spans_the_pump_window():
    print("checking the three vctrl levels")
    assert cp.window(0.7) == pytest.approx([0.15, 0.35, 0.55])
    assert cp.window(0.665) == pytest.approx([0.15, 0.3325, 0.515])


def test_suffixes_differ_by_sign_and_seed():
    print("checking the subcircuit suffixes")
    names = {cp.suffix_of(sign, seed) for sign in (+1, -1) for seed in (None, 11, 23)}
    assert len(names) == 6


def test_cells_with_includes_read_in(tmp_path):
    print("checking that the bench reads the cells that its netlist includes")
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "netlist.spice").write_text(f".include {tmp_path / 'cells.spice'}\n")
    assert ".subckt lockwin a vss" in cp.cell_text({"netlist": tmp_path / "netlist.spice"})


def test_a_missing_cell_fails(tmp_path):
    print("checking that a netlist without the filter fails")
    (tmp_path / "netlist.spice").write_text(CELLS.replace(".subckt lf ", ".subckt lf2 "))
    with pytest.raises(spice.SpiceError):
        cp.cell_text({"netlist": tmp_path / "netlist.spice"})
