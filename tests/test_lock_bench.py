"""Tests of the lock bench's timing helpers"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lock  # noqa: E402


def test_reference_edge_and_release_on_the_falling_edge():
    for reference in (200e6, 250e6):
        period = 1 / reference
        edge = 11e-9 - 300e-12
        delay, release = lock.reference_timing(reference, edge, driver=6e-12)
        assert 0 <= delay < period
        # the source crosses mid-supply 5 ps after its delay, the drivers add 6 ps
        assert (delay + 5e-12 + 6e-12 - edge) / period == pytest.approx(round((delay + 11e-12 - edge) / period), abs=1e-9)
        assert release == pytest.approx(edge - period / 2)


def test_divider_state_covers_every_stage():
    line = lock.divider_state("xpll.xdiv.", 0.7)
    assert line.startswith(".ic ")
    for stage in range(1, 6):
        assert f"v(xpll.xdiv.xd{stage}.x)=0.0000" in line
        assert f"v(xpll.xdiv.xd{stage}.a)=0.7000" in line


def test_cpu_time_is_read_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text("Reference value :  1e-9ngspice_cpu_s = 12.50\n")
    assert lock.cpu_seconds({"dir": tmp_path}, "run") == 12.5
    (tmp_path / "bad.log").write_text("tran_end = 1e-9\n")
    with pytest.raises(lock.spice.SpiceError):
        lock.cpu_seconds({"dir": tmp_path}, "bad")


def test_figure_names_of_the_second_reference():
    assert lock.figure_name("spe_ps", 250e6, True) == "spe_ps"
    assert lock.figure_name("spe_ps", 200e6, False) == "spe_200mhz_ps"
    assert lock.figure_name("locked", 200e6, False) == "locked_200mhz"
    assert lock.figure_name("spur_dbc", 225e6, False) == "spur_225mhz_dbc"


def test_behavioural_run_that_stops_runs_again_at_a_shorter_step(monkeypatch, tmp_path):
    print("checking the retry of a behavioural run that stops")
    tried = []

    def stop_at_first_step(deck, folder, name, stop=None, timeout=None):
        tried.append(deck)
        if deck == lock.BEHAVIOURAL_STEPS[0]:
            raise lock.spice.SpiceError(f"{name}: ngspice exit code 1, after 'Timestep too small'")
        return {}

    monkeypatch.setattr(lock.calibration.spice, "run", stop_at_first_step)
    used = lock.calibration.run_with_steps(lambda size: size, lock.BEHAVIOURAL_STEPS,
                                           {"dir": tmp_path}, "settle200", 1e-7)
    assert used == lock.BEHAVIOURAL_STEPS[1]
    assert tried == lock.BEHAVIOURAL_STEPS[:2]


def test_behavioural_run_that_stops_at_every_step_fails(monkeypatch, tmp_path):
    print("checking that a behavioural run stopping at every step fails")

    def always_stop(deck, folder, name, stop=None, timeout=None):
        raise lock.spice.SpiceError(f"{name}: ngspice exit code 1, after 'Timestep too small'")

    monkeypatch.setattr(lock.calibration.spice, "run", always_stop)
    with pytest.raises(lock.spice.SpiceError):
        lock.calibration.run_with_steps(lambda size: size, lock.BEHAVIOURAL_STEPS,
                                        {"dir": tmp_path}, "settle200", 1e-7)


def test_step_model_takes_the_gain_measured_in_pulses(monkeypatch, tmp_path):
    print("checking that the step model's gain comes from the pulsed run at the pump's balance")
    (tmp_path / "cells.spice").write_text(".subckt lf a vss\nC1 a vss 16p\n.ends\n")
    (tmp_path / "netlist.spice").write_text(f".include {tmp_path / 'cells.spice'}\n")
    env = {"header": tmp_path / "header.spice", "netlist": tmp_path / "netlist.spice", "vdd": 0.735,
           "rfac": 0.63, "cfac": 0.66, "dir": tmp_path}
    asked = []

    # 25 uA a second up to 10 ps, 40 uA beyond, and -0.65 fC a cycle at zero error
    def charge(error):
        knee = 10e-12
        if abs(error) <= knee:
            return 25e-6 * error
        return np.sign(error) * (25e-6 * knee + 40e-6 * (abs(error) - knee))

    def measured(header, cells, vdd, rfac, cfac, code, vctrl, reference, folder, name, errors):
        asked.append(dict(cells=cells, code=code, vctrl=vctrl, reference=reference, errors=errors))
        table = {0.0: 0.0, **{error: charge(error) for error in errors}}
        return {"near": 25e-6, "plus": None, "minus": None, "table": table, "offset": -0.65e-15,
                "slopes": {5e-12: 25e-6}, "nominal": 24e-6, "code": code, "vctrl": vctrl,
                "ratios": {"near": 25 / 24}}

    monkeypatch.setattr(lock.pulsed, "measure", measured)
    gain, balance = lock.phase_detector_gain(env, 200e6, 34, 0.3012, "200")
    assert gain == pytest.approx(40e-6, rel=1e-6)
    assert balance == pytest.approx(10e-12 + 0.4e-15 / 40e-6, abs=0.05e-12)
    # the first run around 26 ps finds the balance below it and runs again around 19.9 ps
    assert [(call["code"], call["vctrl"], call["reference"]) for call in asked] == [(34, 0.3012, 200e6)] * 3
    assert asked[0]["errors"] == lock.pulsed.NEAR_ERRORS
    low, high = asked[1]["errors"][2:]
    assert low == pytest.approx(21e-12) and high == pytest.approx(31e-12)
    low, high = asked[2]["errors"][2:]
    assert low == pytest.approx(14.9e-12) and high == pytest.approx(24.9e-12)
    assert ".subckt lf a vss" in asked[0]["cells"] and ".include" not in asked[0]["cells"]

def test_stepped_reference_moves_the_edges_from_the_step_on():
    print("checking the reference source's phase step")
    reference, vdd = 250e6, 0.7
    period = 1 / reference
    first = 11e-9 - 27e-12
    step_edge = first + 3 * period - 40e-12
    delay, _ = lock.reference_timing(reference, first)
    lines = lock.stepped_reference(reference, delay, step_edge, 40e-12, 40e-9, vdd)
    values = [float(value) for value in lines[0].split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) >= 0)
    # each rise starts where the level leaves 0 for vdd; it reaches the PFD 5 ps plus the drivers later
    rises = times[1:][(levels[:-1] == 0) & (levels[1:] == vdd)] - lock.pulsed.EDGE
    arrivals = rises + lock.DRIVER_DELAY + 5e-12
    before = arrivals[arrivals < step_edge - period / 2]
    after = arrivals[arrivals >= step_edge - period / 2]
    assert np.min(np.abs(before - first)) == pytest.approx(0, abs=1e-15)
    assert after[0] == pytest.approx(step_edge, abs=1e-15)
    assert np.diff(after) == pytest.approx(np.full(after.size - 1, period), abs=1e-15)
    assert after[0] - before[-1] == pytest.approx(period - 40e-12, abs=1e-15)


def test_every_load_inverter_output_carries_a_wire(monkeypatch):
    print("checking that no inverter output of the transistor deck is left bare")
    monkeypatch.setattr(lock, "includes", lambda env: "")
    monkeypatch.setattr(lock, "lf_c1_node", lambda: "vc1")
    presets = {"band": 2, "code": 31, "operating_point": {"ibias": 0.31, "xcp.vmid": 0.35}}
    source = lock.reference_source(250e6, 1e-9)
    deck = lock.transistor_deck({"vdd": 0.7}, 250e6, presets, (0.3646, 0.3646), source, None,
                                9.1e-9, "2p", "check250_open")
    lines = deck.splitlines()
    outputs = [line.split()[2] for line in lines if line.endswith("drive_inv") and line.startswith("x")]
    assert outputs == ["refmid", "ref", "fbl", "div4l", "div16l"]
    for node in outputs:
        assert any(line.split()[:3][1:] == [node, "0"] and line.startswith("c") for line in lines), node
    assert ".tran 0.5p 9.100000e-09 0 2p" in lines


def test_behavioural_deck_loads_its_inverters_and_sets_the_charge_tolerance(monkeypatch):
    print("checking the behavioural deck's inverter loads and truncation options")
    monkeypatch.setattr(lock, "includes", lambda env: "")
    monkeypatch.setattr(lock, "lf_c1_node", lambda: "vc1")
    presets = {"code": 31, "vctrl": 0.3646, "kvco": 8.3e9}
    source = lock.reference_source(250e6, 1e-9)
    deck = lock.behavioural_deck({"vdd": 0.7}, 250e6, presets, source, 9e-9, 20e-9, "10p", "settle250")
    lines = deck.splitlines()
    outputs = [line.split()[2] for line in lines if line.endswith("drive_inv") and line.startswith("x")]
    assert outputs == ["refmid", "ref", "fbl"]
    for node in outputs:
        assert any(line.split()[:3][1:] == [node, "0"] and line.startswith("c") for line in lines), node
    assert f".option klu {lock.BEHAVIOURAL_OPTIONS}" in lines
    assert ".tran 0.5p 2.000000e-08 0 10p" in lines


def test_transistor_deck_keeps_the_default_charge_tolerance(monkeypatch):
    print("checking that the transistor deck runs at ngspice's own tolerances")
    monkeypatch.setattr(lock, "includes", lambda env: "")
    monkeypatch.setattr(lock, "lf_c1_node", lambda: "vc1")
    presets = {"band": 2, "code": 31, "operating_point": {"ibias": 0.31}}
    deck = lock.transistor_deck({"vdd": 0.7}, 250e6, presets, (0.3646, 0.3646), lock.reference_source(250e6, 1e-9),
                                None, 9.1e-9, "2p", "check250_open")
    assert ".option klu" in deck.splitlines()
    assert "chgtol" not in deck
