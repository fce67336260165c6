"""Tests of the lock bench's timing helpers"""
import sys
from pathlib import Path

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
    assert used == "2p"
    assert tried == ["2.5p", "2p"]


def test_behavioural_run_that_stops_at_every_step_fails(monkeypatch, tmp_path):
    print("checking that a behavioural run stopping at every step fails")

    def always_stop(deck, folder, name, stop=None, timeout=None):
        raise lock.spice.SpiceError(f"{name}: ngspice exit code 1, after 'Timestep too small'")

    monkeypatch.setattr(lock.calibration.spice, "run", always_stop)
    with pytest.raises(lock.spice.SpiceError):
        lock.calibration.run_with_steps(lambda size: size, lock.BEHAVIOURAL_STEPS,
                                        {"dir": tmp_path}, "settle200", 1e-7)


def test_step_model_takes_the_gain_measured_in_pulses(monkeypatch, tmp_path):
    print("checking that the step model's gain comes from the pulsed run at the locked point")
    (tmp_path / "cells.spice").write_text(".subckt lf a vss\nC1 a vss 16p\n.ends\n")
    (tmp_path / "netlist.spice").write_text(f".include {tmp_path / 'cells.spice'}\n")
    env = {"header": tmp_path / "header.spice", "netlist": tmp_path / "netlist.spice", "vdd": 0.735,
           "rfac": 0.63, "cfac": 0.66, "dir": tmp_path}
    asked = {}

    def measured(header, cells, vdd, rfac, cfac, code, vctrl, reference, folder, name, errors):
        asked.update(cells=cells, vdd=vdd, code=code, vctrl=vctrl, reference=reference, errors=errors)
        return {"near": 41.5e-6, "plus": None, "minus": None, "table": {0.0: 0.0, 5e-12: 0.2e-15, -5e-12: -0.2e-15},
                "offset": 0.0, "slopes": {5e-12: 41.5e-6}, "nominal": 40e-6, "code": code, "vctrl": vctrl,
                "ratios": {"near": 41.5 / 40}}

    monkeypatch.setattr(lock.pulsed, "measure", measured)
    assert lock.phase_detector_gain(env, 200e6, 34, 0.3012, "200") == 41.5e-6
    assert (asked["code"], asked["vctrl"], asked["reference"]) == (34, 0.3012, 200e6)
    assert asked["errors"] == lock.pulsed.NEAR_ERRORS
    assert ".subckt lf a vss" in asked["cells"] and ".include" not in asked["cells"]
