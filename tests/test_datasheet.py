"""Tests of the datasheet's generated parts and the crossing table"""
import pytest

from tools import crossings, datasheet, wireloads


def test_replace_part_needs_one_marker_pair():
    print("replacing the lines between one begin and end marker")
    text = "a\n<!-- begin results: generated -->\nold\n<!-- end results -->\nb\n"
    assert datasheet.replace_part(text, "results", "new") == \
        "a\n<!-- begin results: generated -->\nnew\n<!-- end results -->\nb\n"
    with pytest.raises(ValueError):
        datasheet.replace_part("no markers\n", "results", "new")
    with pytest.raises(ValueError):
        datasheet.replace_part(text + text, "results", "new")


def test_spread_gives_least_to_greatest_in_either_order():
    print("one figure, or the least and greatest of several")
    assert datasheet.spread([12.5]) == "12.5"
    assert datasheet.spread([14.1, 12.3]) == "12.3 to 14.1"
    assert datasheet.spread([12.3, 14.1]) == "12.3 to 14.1"
    assert datasheet.spread([]) == "none"


def test_results_mark_pending_rows_and_missing_corners(tmp_path):
    print("a results table from a run folder with one row missing at ff")
    (tmp_path / "signoff").mkdir()
    for name in wireloads.LIMIT_FILES:
        (tmp_path / name).write_text((wireloads.ROOT / name).read_text())
    (tmp_path / "signoff" / "pending").write_text("ferry:spec:band_low  a reason\n")
    run = tmp_path / "spec"
    run.mkdir()
    (run / "values.csv").write_text("row,where,value,unit,netlist\n"
                                    "band_low,tt,4.5,GHz,schematic\nband_low,ss,3.7,GHz,schematic\n"
                                    "ugb,tt,12.6,MHz,schematic\nugb,tt,12.3,MHz,schematic\n"
                                    "ugb,ss,11.9,MHz,schematic\nugb,ff,14.1,MHz,schematic\n")
    lines = datasheet.results_lines(tmp_path, run)
    band_low = next(line for line in lines if line.startswith("| band_low |"))
    ugb = next(line for line in lines if line.startswith("| ugb |"))
    assert "| 4.5 | 3.7 | none | none at some corner | vco bench, schematic | pending |" in band_low
    assert "| 12.3 to 12.6 | 11.9 | 14.1 | 0.9 | model bench, model | met |" in ugb
    (run / "values.csv").write_text("row,where,value\nugb,tt,twelve\n")
    with pytest.raises(wireloads.RunError):
        datasheet.results_lines(tmp_path, run)


def test_crossings_list_a_missing_run_as_a_miss(tmp_path):
    print("a crossing whose run left no values.csv")
    name, _, corner = crossings.CROSSINGS[0][:3]
    (tmp_path / name / "spec").mkdir(parents=True)
    (tmp_path / name / "spec" / "values.csv").write_text(
        f"row,where,value,unit,netlist\nlockwin_window,{corner} temp=0,50,ps,schematic\n")
    lines, misses, runs = crossings.crossing_lines(wireloads.ROOT, tmp_path)
    row = next(line for line in lines if line.startswith("| lockwin_window |"))
    assert "50 (−15, **miss**)" in row
    assert ("lockwin_window", name) in misses
    assert all(isinstance(runs[other], wireloads.RunError) for other, *_ in crossings.CROSSINGS[1:])
    assert ("lockwin_window", crossings.CROSSINGS[1][0]) in misses


MODEL_LOG = """reference 200 MHz: band 5, gain count 309, code 39, vctrl 0.3607 V, local gain 6.734 GHz/V
reference 200 MHz: code 39, vctrl 0.3607 V, nominal 35.10 uA; +0.2134 fC a cycle at zero error, and over that
reference 200 MHz: Kpd 27.17 uA near zero (ratio 0.774), 35.44 uA from 0 to +50 ps (1.010), 15.86 uA from -50 to 0 ps (0.452)
reference 250 MHz: code 31, vctrl 0.3647 V, nominal 27.90 uA; +0.0967 fC a cycle at zero error, and over that
reference 250 MHz: Kpd 26.28 uA near zero (ratio 0.942), 29.71 uA from 0 to +50 ps (1.065), 16.99 uA from -50 to 0 ps (0.609)
"""


def test_pump_points_read_each_reference_and_fail_on_a_gap(tmp_path):
    print("the pump's locked points and gains from a model bench log")
    log = tmp_path / "command.log"
    log.write_text(MODEL_LOG)
    points = datasheet.pump_points(log)
    assert list(points) == [200, 250]
    assert points[200] == (39, 0.3607, 35.10, 27.17, 35.44, 15.86)
    assert points[250][3:] == (26.28, 29.71, 16.99)
    log.write_text("\n".join(line for line in MODEL_LOG.splitlines() if "250 MHz: Kpd" not in line))
    with pytest.raises(ValueError):
        datasheet.pump_points(log)
    log.write_text("nothing here\n")
    with pytest.raises(ValueError):
        datasheet.pump_points(log)
