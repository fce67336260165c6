"""Tests of the bench time table"""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import benchtime  # noqa: E402


def make_run(folder, cpu_lines, first=1000.0, last=1300.0, log="command.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text("".join(f"{line}\n" for line in cpu_lines))
    (folder / "a.sp").write_text("* deck\n")
    os.utime(folder / "a.sp", (first, first))
    os.utime(folder / log, (last, last))
    return folder


def test_known_run(tmp_path):
    folder = make_run(tmp_path / "spec" / "cp" / "tt", ["spe_ps = 64.7", "bench_cpu_s = 120.0"])
    assert benchtime.run_cpu(folder) == pytest.approx(120.0)
    assert benchtime.run_wall(folder) == pytest.approx(300.0)


def test_last_cpu_line_counts(tmp_path):
    folder = make_run(tmp_path / "r", ["bench_cpu_s = 5.0", "bench_cpu_s = 120.0"])
    assert benchtime.run_cpu(folder) == pytest.approx(120.0)


def test_deck_log(tmp_path):
    folder = make_run(tmp_path / "r", ["pulse_ps = 29.6", "bench_cpu_s = 61.5"], log="run.log")
    assert benchtime.run_cpu(folder) == pytest.approx(61.5)


@pytest.mark.parametrize("lines", [[], ["pulse_ps = 29.6"], ["bench_cpu_s = fast"], ["bench_cpu_s = -3"]])
def test_unreadable_cpu_fails(tmp_path, lines):
    folder = make_run(tmp_path / "r", lines)
    with pytest.raises(benchtime.BenchTimeError):
        benchtime.run_cpu(folder)


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "r"
    folder.mkdir()
    (folder / "a.sp").write_text("* deck\n")
    with pytest.raises(benchtime.BenchTimeError):
        benchtime.run_cpu(folder)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(benchtime.BenchTimeError):
        benchtime.collect(tmp_path)


@pytest.mark.parametrize("order", [("cp", "pfd"), ("pfd", "cp")])
def test_table_orders_and_totals(tmp_path, order):
    cpu = {"cp": 600.0, "pfd": 120.0}
    for bench in order:
        for corner in ("tt", "ss"):
            make_run(tmp_path / "spec" / bench / corner, [f"bench_cpu_s = {cpu[bench]}"])
    make_run(tmp_path / "faults" / "slip" / "run" / "spec" / "pfd" / "tt", ["bench_cpu_s = 60"])
    text = benchtime.table(benchtime.collect(tmp_path))
    lines = text.splitlines()
    assert lines[2].startswith("| spec | `cp` | 10.0 | 5.0 | 10.0 | 5.0 | 20.0 |")
    assert lines[3].startswith("| spec | `pfd` | 2.0 |")
    assert lines[4].startswith("| slip | `pfd` | 1.0 |")
    assert "24.0 minutes in the spec check, 1.0 in the faults, 25.0 in all" in text
