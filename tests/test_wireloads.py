"""Tests of the doubled wire load report"""
import pytest

from tools import wireloads

RANGE = {"name": "ugb", "figure": "model.ugb_mhz", "min": 9.0, "max": 15.0}
FLOOR = {"name": "band_high", "figure": "vco.f_high_ghz", "min": 8.0}
CEILING = {"name": "band_low", "figure": "vco.f_low_ghz", "max": 6.4}


def test_margin_is_the_distance_inside_the_nearer_limit():
    print("margins of known figures against one-sided and two-sided limits")
    assert wireloads.margin(RANGE, 12.5) == pytest.approx(2.5)
    assert wireloads.margin(RANGE, 10.0) == pytest.approx(1.0)
    assert wireloads.margin(RANGE, 16.0) == pytest.approx(-1.0)
    assert wireloads.margin(FLOOR, 11.0) == pytest.approx(3.0)
    assert wireloads.margin(CEILING, 6.0) == pytest.approx(0.4)
    assert wireloads.margin(CEILING, 7.0) == pytest.approx(-0.6)
    with pytest.raises(ValueError):
        wireloads.margin({"name": "none", "figure": "x.y"}, 1.0)


def test_worst_picks_the_least_margin_in_either_order():
    print("picking the worst of unequal figures, both orders")
    assert wireloads.worst(RANGE, [14.5, 10.0]) == 14.5
    assert wireloads.worst(RANGE, [10.0, 14.5]) == 14.5
    assert wireloads.worst(FLOOR, [9.0, 8.5]) == 8.5
    assert wireloads.worst(FLOOR, [8.5, 9.0]) == 8.5
    assert wireloads.worst(CEILING, [5.0, 6.1]) == 6.1
    assert wireloads.worst(RANGE, []) is None


def test_values_read_by_corner_and_garbled_input_fails(tmp_path):
    print("reading values.csv with a corner and a parameter in its where column")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "ugb,tt cwire=3e-16,12.5,MHz,schematic\n"
                                         "ugb,tt cwire=3e-16,13.0,MHz,schematic\n"
                                         "ugb,ff,14.0,MHz,schematic\n")
    values = wireloads.read_values(tmp_path)
    assert values[("ugb", "tt")] == [12.5, 13.0]
    assert values[("ugb", "ff")] == [14.0]
    (tmp_path / "values.csv").write_text("row,where,value\nugb,tt,nan-ish\n")
    with pytest.raises(wireloads.RunError):
        wireloads.read_values(tmp_path)
    (tmp_path / "values.csv").write_text("name,value\nugb,1\n")
    with pytest.raises(wireloads.RunError):
        wireloads.read_values(tmp_path)
    with pytest.raises(wireloads.RunError):
        wireloads.read_values(tmp_path / "missing")


def test_a_row_missing_at_2x_is_a_miss():
    print("a row with no figure at the doubled wire load is listed")
    base = {("ugb", "tt"): [12.0], ("ugb", "ss"): [12.0], ("ugb", "ff"): [12.0]}
    doubled = {("ugb", "tt"): [12.5], ("ugb", "ss"): [15.5]}
    lines, misses = wireloads.row_table([RANGE], base, doubled)
    assert misses == [("ugb", "ss"), ("ugb", "ff")]
    assert "| ugb | 9 to 15 | tt | 12 | 3 | 12.5 | 2.5 | 0.5 |" in lines
    assert any("**miss**" in line and "| ss |" in line for line in lines)


def test_ring_detail_needs_every_band():
    print("reading the model bench's band table from its log")
    text = "\n".join(f"vco band {band}: 1.0 2.0 3.0 4.0 5.0 GHz at 0.23 0.36 0.50 0.64 0.77 of vdd"
                     for band in range(8))
    text += ("\nreference 250 MHz: band 2, gain count 290, code 38, vctrl 0.3 V\n"
             "reference 250 MHz: unity gain 12.640 MHz, margin 61.66 deg\n"
             "jitter from ring: 1.035 ps rms\njitter_ps = 1.701\n")
    detail = wireloads.ring_detail(text)
    assert detail["bands"][7] == [1.0, 2.0, 3.0, 4.0, 5.0]
    assert detail["trims"][250] == {"band": 2, "count": 290, "code": 38, "ugb": 12.64, "pm": 61.66}
    assert detail["jitter"]["ring"] == 1.035
    with pytest.raises(wireloads.RunError):
        wireloads.ring_detail(text.replace("vco band 7", "vco bond 7"))


def test_a_stretch_row_is_printed_but_not_a_miss():
    print("a stretch row over its bar at 2x")
    stretch = {"name": "jitter_stretch", "figure": "model.jitter_ps", "max": 4.0, "stretch": True}
    lines, misses = wireloads.row_table([stretch], {("jitter_stretch", "tt"): [3.0]},
                                        {("jitter_stretch", "tt"): [4.5]})
    assert ("jitter_stretch", "ss") not in misses and ("jitter_stretch", "tt") not in misses
    assert any("| tt | 3 | 1 | 4.5 | −0.5 **miss** |" in line for line in lines)


def test_a_bench_run_again_is_read_first(tmp_path):
    print("a run in two folders: the bench run again on its own comes first")
    again, whole = tmp_path / "again", tmp_path / "whole"
    for folder in (again, whole):
        folder.mkdir()
    (again / "values.csv").write_text("row,where,value\nband_low,tt cwire=3e-16,4.6\n")
    (whole / "values.csv").write_text("row,where,value\nband_low,tt cwire=3e-16,9.9\nugb,tt cwire=3e-16,12.5\n")
    values = wireloads.read_values([again, whole])
    assert values[("band_low", "tt")] == [4.6]
    assert values[("ugb", "tt")] == [12.5]
    (whole / "model" / "tt_cwire_3e-16").mkdir(parents=True)
    (whole / "model" / "tt_cwire_3e-16" / "command.log").write_text("ugb_mhz = 12.5\n")
    assert wireloads.bench_log([again, whole], "model", "tt") == "ugb_mhz = 12.5\n"
    with pytest.raises(wireloads.RunError):
        wireloads.bench_log([again, whole], "vco", "tt")
    (again / "values.csv").unlink()
    with pytest.raises(wireloads.RunError):
        wireloads.read_values([again, whole])


def test_a_deck_voided_at_its_corner_gives_no_figure(tmp_path):
    print("a deck that printed a figure before ngspice stopped it")
    (tmp_path / "values.csv").write_text("row,where,value\n")
    (tmp_path / "buf" / "ss_temp_0.0").mkdir(parents=True)
    (tmp_path / "buf" / "ss_temp_0.0" / "run.log").write_text("duty_error_pct = 4.46\nError: op failed\n")
    (tmp_path / "cp" / "ss").mkdir(parents=True)
    (tmp_path / "cp" / "ss" / "command.log").write_text("spe_ps = 58.5\n")
    duty = {"name": "buffer_duty", "figure": "buf.duty_error_pct", "max": 5.0}
    spe = {"name": "spe_pump", "figure": "cp.spe_ps", "min": -50.0, "max": 50.0}
    assert wireloads.row_values(tmp_path, {}, duty, "ss") == []
    assert wireloads.row_values(tmp_path, {}, spe, "ss") == [58.5]
