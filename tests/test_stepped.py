"""Stepped oscillator transients"""
import os
import stat
import sys

import numpy as np
import pytest

from ferry import spice, stepped

FREQUENCIES = [5.0e9, 7.3e9, 6.1e9, 9.8e9]


def stepped_sine(frequencies, swing=0.7, step=0.2e-12, window=stepped.WINDOW):
    """Return a sine whose frequency steps at each window boundary, phase continuous."""
    stop = stepped.START + window * len(frequencies)
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    segment = np.clip(((time - stepped.START) // window).astype(int), 0, len(frequencies) - 1)
    phase = np.zeros_like(time)
    phase[1:] = np.cumsum(np.asarray(frequencies)[segment[:-1]] * np.diff(time))
    return time, swing / 2 * (1 + np.sin(2 * np.pi * phase))


def pwl_at(text, moments):
    words = text[text.index("pwl(") + 4:text.rindex(")")].split()
    pairs = np.array([float(word.rstrip("p")) for word in words]).reshape(-1, 2)
    return np.interp(np.asarray(moments) * 1e12, pairs[:, 0], pairs[:, 1])


def centres(count):
    return stepped.window_starts(count) + stepped.WINDOW / 2


@pytest.mark.parametrize("order", [1, -1])
def test_stepped_sine_gives_each_window_its_frequency(order):
    print("reading a stepped sine")
    frequencies = FREQUENCIES[::order]
    time, value = stepped_sine(frequencies)
    found = stepped.window_frequencies(time, value, 0.35, stepped.window_starts(len(frequencies)))
    assert found == pytest.approx(frequencies, rel=1e-4)


def test_settling_skips_the_step_between_windows():
    print("reading a window that starts on a step")
    time, value = stepped_sine([4.0e9, 8.0e9])
    starts = stepped.window_starts(2)
    late = stepped.window_frequencies(time, value, 0.35, starts - 0.3e-9, settle=0.4e-9)
    assert late[1] == pytest.approx(8.0e9, rel=1e-4)
    early = stepped.window_frequencies(time, value, 0.35, starts - 0.3e-9, settle=0.0)
    assert early[1] < 7.5e9


def test_a_window_with_too_few_edges_raises():
    print("reading windows too slow or too short")
    time, value = stepped_sine([5.0e9, 1.0e9])
    with pytest.raises(stepped.SteppedError, match="edges"):
        stepped.window_frequencies(time, value, 0.35, stepped.window_starts(2))
    time, value = stepped_sine([5.0e9])
    with pytest.raises(stepped.SteppedError, match="edges"):
        stepped.window_frequencies(time, value, 0.35, stepped.window_starts(1), settle=1.4e-9)


def test_a_record_that_ends_early_raises():
    print("reading a record shorter than its windows")
    time, value = stepped_sine(FREQUENCIES)
    with pytest.raises(stepped.SteppedError, match="after the record"):
        stepped.window_frequencies(time, value, 0.35, stepped.window_starts(len(FREQUENCIES) + 1))
    short = time < time[-1] - 0.1e-9
    with pytest.raises(stepped.SteppedError, match="after the record"):
        stepped.window_frequencies(time[short], value[short], 0.35, stepped.window_starts(len(FREQUENCIES)))


@pytest.mark.parametrize("garble", ["nan", "inf", "empty", "shape", "level", "settle", "no windows"])
def test_garbled_input_raises(garble):
    print(f"reading a garbled record ({garble})")
    time, value = stepped_sine(FREQUENCIES[:2])
    starts, level, settle = stepped.window_starts(2), 0.35, stepped.SETTLE
    if garble == "nan":
        value[500] = np.nan
    elif garble == "inf":
        time[-1] = np.inf
    elif garble == "empty":
        time, value = np.array([]), np.array([])
    elif garble == "shape":
        value = value[:-1]
    elif garble == "level":
        level = np.nan
    elif garble == "settle":
        settle = stepped.WINDOW
    else:
        starts = []
    with pytest.raises(stepped.SteppedError):
        stepped.window_frequencies(time, value, level, starts, settle=settle)


def test_stepped_source_holds_each_value_for_its_window():
    print("building a stepped source")
    text = stepped.stepped_source([0.1, 0.5, 0.3])
    assert pwl_at(text, centres(3)) == pytest.approx([0.1, 0.5, 0.3])
    assert pwl_at(text, stepped.window_starts(3)[1:] + 1e-12) == pytest.approx([0.5, 0.3])
    assert stepped.stop_time(3) == pytest.approx(stepped.START + 3 * stepped.WINDOW, abs=1e-15)
    with pytest.raises(stepped.SteppedError):
        stepped.stepped_source([])


def test_deck_steps_band_bits_and_vctrl_together():
    print("building a stepped deck")
    points = [(6, 0.161), (1, 0.35), (4, 0.539)]
    deck = stepped.stepped_deck("corner.spice", "cells.spice", 0.7, points, "trial", "1p")
    lines = {line.split()[0]: line for line in deck.splitlines() if line.strip()}
    assert pwl_at(lines["vctl"], centres(3)) == pytest.approx([0.161, 0.35, 0.539])
    for bit in range(3):
        expected = [0.7 * ((band >> bit) & 1) for band, _ in points]
        assert pwl_at(lines[f"vband{bit}"], centres(3)) == pytest.approx(expected)
    assert ".tran 1p 5.0000e-09" in deck
    assert "wrdata trial.dat v(out)" in deck and "tran_end" in deck


FAKE_NGSPICE = '''#!{python}
import re, sys
import numpy as np
sys.path[:0] = [{tests!r}, {root!r}]
from test_stepped import pwl_at, stepped_sine
deck = open(sys.argv[-1]).read()
stop = float(re.search(r"^\\.tran \\S+ (\\S+)", deck, re.M).group(1))
name = re.search(r"^wrdata (\\S+)", deck, re.M).group(1)
window = float(re.search(r"^\\*.*, (\\S+) ns windows", deck, re.M).group(1)) / 1e9
vctl = [line for line in deck.splitlines() if line.startswith("vctl")][0]
count = int(round((stop - 0.2e-9) / window))
levels = pwl_at(vctl, 0.2e-9 + window * (np.arange(count) + 0.5))
time, value = stepped_sine(1e10 * levels, window=window)
end = {end}
keep = time <= end * stop * (1 + 1e-12)
np.savetxt(name, np.column_stack([time[keep], value[keep]]), header="time v(out)", comments="")
print(f"tran_end = {{time[keep][-1]:.6e}}")
'''


def fake_ngspice(folder, monkeypatch, end):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, tests=os.path.dirname(os.path.abspath(__file__)),
                                          root=os.path.dirname(os.path.dirname(os.path.abspath(__file__))), end=end))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{script.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "osdi_path", lambda: folder / "kit.osdi")
    return {"netlist": folder / "cells.spice", "dir": folder / "run"}


def test_points_run_through_a_stand_in_simulator(tmp_path, monkeypatch):
    print("running stepped points through a stand-in simulator")
    env = fake_ngspice(tmp_path, monkeypatch, 1.0)
    points = [(0, 0.7), (5, 0.45), (2, 0.6)]
    found = stepped.point_frequencies(env, tmp_path / "corner.spice", 0.7, points, "trial")
    assert found == pytest.approx([7.0e9, 4.5e9, 6.0e9], rel=1e-4)


def test_points_at_one_vctrl_run_in_short_windows(tmp_path, monkeypatch):
    print("running stepped points at one vctrl through a stand-in simulator")
    env = fake_ngspice(tmp_path, monkeypatch, 1.0)
    points = [(band, 0.6) for band in range(4)]
    found = stepped.point_frequencies(env, tmp_path / "corner.spice", 0.7, points, "trial")
    assert found == pytest.approx([6.0e9] * 4, rel=1e-4)
    deck = (tmp_path / "run" / "trial.sp").read_text()
    assert f".tran 1p {stepped.START + 4 * stepped.BAND_WINDOW:.4e}" in deck


def test_a_run_under_fifty_steps_a_cycle_runs_again(tmp_path, monkeypatch, capsys):
    print("running a stand-in simulator at too coarse a step")
    env = fake_ngspice(tmp_path, monkeypatch, 1.0)
    found = stepped.point_frequencies(env, tmp_path / "corner.spice", 0.7, [(0, 0.7), (5, 0.45)], "trial",
                                      steps=["5p", "1p"])
    assert found == pytest.approx([7.0e9, 4.5e9], rel=1e-4)
    assert ".tran 1p " in (tmp_path / "run" / "trial.sp").read_text()
    assert "running again" in capsys.readouterr().out


def test_deck_window_and_corner_steps():
    print("choosing the window and the steps")
    assert stepped.deck_window([(0, 0.35), (4, 0.35)]) == stepped.BAND_WINDOW
    assert stepped.deck_window([(0, 0.35), (4, 0.5)]) == stepped.WINDOW
    for corner, fastest in (("tt", 9.5e9), ("ss", 9.4e9), ("ff", 12.4e9)):
        steps = stepped.stepped_corner_steps({"corner": corner})
        assert stepped.CYCLE_STEPS * stepped.step_seconds(steps[0]) * fastest <= 1
        assert steps[-1] == "0.5p"
    assert stepped.stepped_corner_steps({}) == stepped.STEPS
    with pytest.raises(stepped.SteppedError):
        stepped.step_seconds("1n")


def test_a_run_that_ended_early_raises(tmp_path, monkeypatch):
    print("running a stand-in simulator that stops early")
    env = fake_ngspice(tmp_path, monkeypatch, 0.8)
    with pytest.raises(spice.SpiceError, match="before"):
        stepped.point_frequencies(env, tmp_path / "corner.spice", 0.7, [(0, 0.7), (5, 0.45)], "trial")
    with pytest.raises(stepped.SteppedError):
        stepped.point_frequencies(env, tmp_path / "corner.spice", 0.7, [], "trial")


def test_points_run_grouped_by_vctrl_with_a_settling_window():
    print("ordering points by vctrl with a repeated window after each step")
    points = [(0, 0.5), (1, 0.2), (2, 0.5), (3, 0.2), (4, 0.35)]
    running, positions = stepped.run_order(points)
    assert running == [(1, 0.2), (3, 0.2), (4, 0.35), (4, 0.35), (0, 0.5), (0, 0.5), (2, 0.5)]
    assert positions == [5, 0, 6, 1, 3]
    for index, position in enumerate(positions):
        assert running[position] == points[index]
        assert position == 0 or running[position - 1][1] == points[index][1]


def test_points_at_one_vctrl_run_once_each():
    running, positions = stepped.run_order([(7, 0.35), (2, 0.35), (5, 0.35)])
    assert running == [(7, 0.35), (2, 0.35), (5, 0.35)]
    assert positions == [0, 1, 2]
    with pytest.raises(stepped.SteppedError):
        stepped.run_order([])
