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
SETTLING = {"bias_pole_hz": 14.6e3, "bias_short_s": 62e-9, "preset_ohms": [470.0, 600.0, 680.0, 650.0, 550.0]}
SETTLE_LOG = Path(__file__).resolve().parent / "cases" / "vco_settle_tt.txt"


GAIN = 8e9
LEVELS = np.array([0.23, 0.36, 0.5, 0.64, 0.77]) * 0.7


def straight_table():
    """Return eight straight bands 0.4 GHz apart, band 6 at 6.4 GHz on the middle tap."""
    middle = 8.8e9 - 0.4e9 * np.arange(8)
    return middle[:, None] + GAIN * (LEVELS - 0.35)[None, :]


def test_band_file_holds_every_band_at_every_tap():
    print("writing a band file")
    table = straight_table()
    data = bench.band_file(ENV, table, 0.91e-6, FILTER, SETTLING)
    assert data["taps"] == [0.23, 0.36, 0.5, 0.64, 0.77]
    assert len(data["bands_hz"]) == 8
    assert data["bands_hz"][0] == pytest.approx(list(table[0]))
    assert data["bands_hz"][7] == pytest.approx(list(table[7]))
    assert data["bands_hz"][6][2] == pytest.approx(6.4e9)
    assert all(isinstance(value, float) for row in data["bands_hz"] for value in row)
    assert (data["corner"], data["vdd"], data["temp"]) == ("ss", 0.665, 100.0)
    assert data["unit_current_a"] == 0.91e-6
    assert data["r1"] == 13.7e3 and data["c2"] == 0.55e-12
    assert data["bias_pole_hz"] == 14.6e3 and data["preset_ohms"][2] == 680.0


def test_settle_log_gives_the_band_file_keys():
    print("reading the settle circuit's lines")
    keys = bench.settle_keys(SETTLE_LOG.read_text().splitlines(), FILTER)
    assert keys["bias_pole_hz"] == pytest.approx(26.4279e3)
    assert keys["bias_short_s"] == pytest.approx(32.6571e-9)
    assert keys["preset_ohms"][0] == pytest.approx(5.45474e-9 / 10.33e-12)
    assert keys["preset_ohms"][4] == pytest.approx(6.33086e-9 / 10.33e-12)


@pytest.mark.parametrize("drop", ["vco bias pole", "vco bias time constant", "vco preset to 0.64"])
def test_settle_log_without_a_line_raises(drop):
    print(f"reading the settle circuit's lines without '{drop}'")
    lines = [line for line in SETTLE_LOG.read_text().splitlines() if drop not in line]
    with pytest.raises(ValueError):
        bench.settle_keys(lines, FILTER)


@pytest.mark.parametrize("key", sorted(SETTLING))
def test_band_file_without_settling_raises(key):
    print(f"writing a band file without {key}")
    settling = {name: value for name, value in SETTLING.items() if name != key}
    with pytest.raises(ValueError):
        bench.band_file(ENV, straight_table(), 0.91e-6, FILTER, settling)


def test_trim_picks_the_nearest_band_and_its_code():
    print("trimming straight bands")
    table = straight_table()
    point = bench.trimmed_band(200e6, LEVELS, table)
    assert point["band"] == 6
    assert point["delta"] == 1724 - 1347
    assert point["code"] == 32
    assert point["vctrl"] == pytest.approx(0.35, abs=1e-6)
    assert point["slope"] == pytest.approx(GAIN, rel=1e-6)

    # Pick the nearer middle tap from either side
    assert bench.trimmed_band(6.5e9 / 32, LEVELS, table)["band"] == 6
    assert bench.trimmed_band(6.7e9 / 32, LEVELS, table)["band"] == 5
    assert bench.trimmed_band(8.75e9 / 32, LEVELS, table)["band"] == 0


def test_pulsed_errors_give_every_figure():
    print("checking the pulsed errors of the model bench")
    errors = bench.PULSED_ERRORS
    pulsed = bench.pulsed
    assert {pulsed.NEAR, -pulsed.NEAR, pulsed.FAR, -pulsed.FAR} <= set(errors)
    _, per_cycle, blocks = pulsed.schedule(200e6, errors)

    # Run the same cycles as the full set up to the end of the -5 ps block
    full_cycles, full_blocks = pulsed.schedule(200e6, pulsed.ERRORS)[1:]
    lead = [index for error, index in blocks if error == -pulsed.NEAR][0]
    assert list(per_cycle[:lead + 1]) == list(full_cycles[:lead + 1])

    # Give the gains from a charge table of the schedule
    table = {error: error * 36e-6 for error, _ in blocks}
    result = pulsed.gains(table)
    assert result["near"] == pytest.approx(36e-6)
    assert result["plus"] == pytest.approx(36e-6)
    assert result["minus"] == pytest.approx(36e-6)


@pytest.mark.parametrize("garble", ["nan", "inf", "null", "seven bands", "four taps", "falling", "empty"])
def test_garbled_band_table_raises(garble):
    print(f"writing a band file from a garbled table ({garble})")
    table = straight_table().astype(object)
    if garble == "nan":
        table[3, 1] = np.nan
    elif garble == "inf":
        table[0, 4] = np.inf
    elif garble == "null":
        table[5, 0] = None
    elif garble == "seven bands":
        table = table[:7]
    elif garble == "four taps":
        table = table[:, :4]
    elif garble == "falling":
        table[2, 3] = table[2, 1]
    else:
        table = np.array([])
    with pytest.raises((ValueError, TypeError)):
        bench.band_file(ENV, table, 0.91e-6, FILTER, SETTLING)
    with pytest.raises((ValueError, TypeError)):
        bench.trimmed_band(200e6, LEVELS, table)


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan"), float("inf")])
def test_bad_unit_current_raises(current):
    print(f"writing a band file with a unit current of {current} A")
    with pytest.raises(ValueError):
        bench.band_file(ENV, straight_table(), current, FILTER, SETTLING)


def test_missing_time_stepped_model_gives_no_lock_time(tmp_path, monkeypatch):
    print("calling a missing time-stepped model")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    assert bench.run_timestep(tmp_path / "curves.json") is None


def fake_timestep(root, body):
    (root / "ferry").mkdir()
    (root / "ferry" / "__init__.py").write_text("")
    (root / "ferry" / "closed_loop.py").write_text(body)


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
