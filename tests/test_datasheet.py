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
