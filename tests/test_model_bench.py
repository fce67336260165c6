"""Tests of the model bench's band file"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

PATH = Path(__file__).resolve().parent.parent / "benches" / "model.py"
SPEC = importlib.util.spec_from_file_location("model_bench", PATH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

ENV = {"corner": "ss", "vdd": 0.665, "temp": 100.0}
FILTER = {"r1": 13.7e3, "c1": 9.78e-12, "c2": 0.55e-12}


def test_band_file_fills_what_calibration_reads():
    print("writing a band file")
    middle = np.linspace(9e9, 5e9, 8)
    curves = {3: (None, np.array([6.0e9, 6.5e9, 7.0e9, 7.5e9, 8.0e9]))}
    outer = {(0, 4): 9.9e9, (7, 0): 4.4e9}
    data = bench.band_file(ENV, middle, curves, outer, 0.91e-6, FILTER)
    assert data["taps"] == [0.23, 0.36, 0.5, 0.64, 0.77]
    assert data["bands_hz"][3] == [6.0e9, 6.5e9, 7.0e9, 7.5e9, 8.0e9]
    assert data["bands_hz"][0] == [None, None, 9e9, None, 9.9e9]
    assert data["bands_hz"][7] == [4.4e9, None, 5e9, None, None]
    assert data["bands_hz"][5] == [None, None, pytest.approx(6.142857e9), None, None]
    assert (data["corner"], data["vdd"], data["temp"]) == ("ss", 0.665, 100.0)
    assert data["unit_current_a"] == 0.91e-6
    assert data["r1"] == 13.7e3 and data["c2"] == 0.55e-12


def test_missing_time_stepped_model_gives_no_lock_time(tmp_path, monkeypatch):
    print("calling a missing time-stepped model")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    assert bench.run_timestep(tmp_path / "curves.json") is None


def fake_timestep(root, body):
    (root / "model").mkdir()
    (root / "model" / "__init__.py").write_text("")
    (root / "model" / "timestep.py").write_text(body)


def test_lock_time_is_read_from_the_time_stepped_model(tmp_path, monkeypatch):
    print("calling a stand-in time-stepped model")
    fake_timestep(tmp_path, "import sys\nassert sys.argv[1:] == ['--curves', 'c.json', '--reference', '200e6']\n"
                            "print('lock_time_us = 4.25')\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    assert bench.run_timestep("c.json") == 4.25


def test_failed_time_stepped_model_gives_no_lock_time(tmp_path, monkeypatch):
    print("calling a stand-in time-stepped model that fails")
    fake_timestep(tmp_path, "print('lock_time_us = 4.25')\nraise SystemExit(2)\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    assert bench.run_timestep("c.json") is None
