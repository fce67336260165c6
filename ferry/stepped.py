"""Stepped oscillator transients"""
import time as clock
from pathlib import Path

import numpy as np

from ferry import calibration, spice

START = 0.2e-9
WINDOW = 1.6e-9
SETTLE = 0.4e-9
EDGE = 20e-12

# A deck held at one vctrl steps only the band bits, after which the ring settles within
# the 0.4 ns, so its windows are shorter. At 1.3 ns a window still holds three edges
# after settling down to 3.4 GHz, against 4.55 GHz for the slowest middle-tap band of
# the hold bench at ss.
BAND_WINDOW = 1.3e-9

# Each corner's steps, first to last. The first gives at least 50 steps a cycle of the
# fastest band that the hold bench runs there (9.5, 9.4 and 12.4 GHz at tt, ss and ff),
# and a run whose fastest window breaks that rule goes again at the next step. At ss a
# 2 ps step moved hold_margin_mv by 0.6 mV, so ss takes 1.5 ps as tt does.
CORNER_STEPS = {"tt": ["1.5p", "1p", "0.5p"], "ss": ["1.5p", "1p", "0.5p"], "ff": ["1p", "0.5p"]}
STEPS = ["1p", "0.5p"]
CYCLE_STEPS = 50


class SteppedError(ValueError):
    """A stepped run or waveform that cannot give a frequency per window."""


def stepped_source(values, window=WINDOW):
    """Return a PWL that holds each value for one window, with short steps between."""
    if len(values) == 0:
        raise SteppedError("no values to step through")
    pairs = [(0.0, values[0])]
    for index in range(1, len(values)):
        boundary = START + index * window
        pairs += [(boundary - EDGE, values[index - 1]), (boundary, values[index])]
    return "pwl(" + " ".join(f"{moment * 1e12:.1f}p {value:.6f}" for moment, value in pairs) + ")"


def stop_time(count, window=WINDOW):
    return round((START + count * window) * 1e12) * 1e-12


def window_starts(count, window=WINDOW):
    return START + window * np.arange(count)


def deck_window(points):
    """Return the window of a deck: the short one when every point shares one vctrl."""
    return BAND_WINDOW if len({vctrl for _, vctrl in points}) == 1 else WINDOW


def stepped_corner_steps(env):
    return list(CORNER_STEPS.get(env.get("corner"), STEPS))


def step_seconds(step):
    if not step.endswith("p"):
        raise SteppedError(f"step {step!r} is not in ps")
    return spice.spice_number(step)


def stepped_deck(header, netlist, vdd, points, name, step, window=WINDOW):
    """Deck of the ring and its buffer stepping through (band, vctrl) points."""
    bits = [[vdd * bit for bit in calibration.band_bits(band)] for band, _ in points]
    lines = [f"* stepped oscillator points {name}, {window * 1e9:g} ns windows",
             f".include {header}", f".include {netlist}",
             f"vsup vdd 0 {vdd:.4f}",
             f"ven en 0 {vdd:.4f}",
             f"vsettle settle 0 {vdd:.4f}",
             f"vctl ctl 0 {stepped_source([vctrl for _, vctrl in points], window)}"]
    lines += [f"vband{bit} band{bit} 0 {stepped_source([row[bit] for row in bits], window)}" for bit in range(3)]
    lines += ["xvco ctl band0 band1 band2 en settle out div vdd 0 vco",
              "xbuf out clkp clkn vdd 0 clkbuf",
              "cp clkp 0 {20f}", "cn clkn 0 {20f}",
              "Ndn divl div 0 0 nmos_lvt nfin=2",
              "Ndp divl div vdd vdd pmos_lvt nfin=2",
              # Start from the settled bias, which the ring's vfix filter takes up to about 850 ns to reach
              ".ic v(xvco.ring0)=0",
              f".tran {step} {stop_time(len(points), window):.4e}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {name}.dat v(out)",
              "let tend = time[length(time)-1]", 'echo "tran_end = $&tend"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def window_frequencies(time, value, level, starts, width=WINDOW, settle=SETTLE):
    """Return the frequency in each window from its rising crossings after settle.

    Each window runs from start to start + width. Fails when a window holds
    fewer than three crossings after settle.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise SteppedError("time and value must be 1-D arrays of one length")
    if starts.ndim != 1 or starts.size == 0:
        raise SteppedError("no windows")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.all(np.isfinite(starts))):
        raise SteppedError("waveform or windows hold a non-finite value")
    if not np.isfinite(level):
        raise SteppedError("the crossing level is not finite")
    if np.any(np.diff(time) <= 0):
        raise SteppedError("time does not rise")
    if not 0 <= settle < width:
        raise SteppedError("settle must lie inside the window")
    if starts[-1] + width > time[-1] * (1 + 1e-9):
        raise SteppedError("the last window ends after the record")

    # Find every rising crossing
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    edges = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])

    # Count whole periods inside each window
    frequencies = []
    for start in starts:
        inside = edges[(edges >= start + settle) & (edges < start + width)]
        if inside.size < 3:
            raise SteppedError(f"window at {start * 1e9:.2f} ns holds {inside.size} edges after settling")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def run_order(points):
    """Return the points in the order they run, and where each given point runs.

    The points run grouped by vctrl, so that only a band steps between most windows.
    The ring's bias lines follow a vctrl step with a time constant near 0.55 ns at ss,
    longer than the settling time of a window, so the first point after each vctrl step
    runs twice and only its second window is read.
    """
    if len(points) == 0:
        raise SteppedError("no points to run")
    order = sorted(range(len(points)), key=lambda index: points[index][1])
    running, positions = [], [0] * len(points)
    for index in order:
        if running and points[index][1] != running[-1][1]:
            running.append(points[index])
        positions[index] = len(running)
        running.append(points[index])
    return running, positions


def point_frequencies(env, header, vdd, points, name, steps=None, window=None):
    """Return the frequency of each (band, vctrl) point from one stepped transient.

    The steps default to the corner's and the window to the deck's. A run whose
    fastest window has fewer than CYCLE_STEPS steps a cycle runs again from the
    next step.
    """
    running, positions = run_order(points)
    window = deck_window(running) if window is None else window
    steps = stepped_corner_steps(env) if steps is None else list(steps)
    began = clock.monotonic()
    while True:
        step = calibration.run_with_steps(
            lambda step: stepped_deck(header, env["netlist"], vdd, running, name, step, window),
            steps, env, name, stop_time(len(running), window))
        wave = spice.read_wrdata(Path(env["dir"]) / f"{name}.dat")
        frequencies = window_frequencies(wave["time"], wave["v(out)"], vdd / 2, window_starts(len(running), window),
                                         width=window)
        later = steps[steps.index(step) + 1:]
        if CYCLE_STEPS * step_seconds(step) * frequencies.max() <= 1 or not later:
            break
        print(f"{name}: {frequencies.max() / 1e9:.2f} GHz is under {CYCLE_STEPS} steps a cycle at a {step} step, "
              f"running again", flush=True)
        steps = later
    print(f"{name}: {len(points)} points in {len(running)} windows of {window * 1e9:g} ns at a {step} step "
          f"in {clock.monotonic() - began:.0f} s", flush=True)
    return frequencies[positions]
