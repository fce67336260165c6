#!/usr/bin/env python3
"""Held-band bench"""
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ferry import calibration, hold, measure, spice  # noqa: E402

WORKERS = 2
START = 0.2e-9
WINDOW = 1.6e-9
SETTLE = 0.4e-9
EDGE = 20e-12
STEPS = ["1p", "0.5p"]


def end_header(env, end, name):
    """Write the corner's header with the end's temperature and supply, and return its path."""
    text = Path(env["header"]).read_text()
    text, temps = re.subn(r"^\.temp\s+\S+\s*$", f".temp {end.temp:g}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={end.vdd:.4f}", text,
                             flags=re.MULTILINE)
    if temps != 1 or supplies != 1:
        raise spice.SpiceError(f"header {env['header']} has {temps} .temp and {supplies} vdd lines, not one each")
    path = Path(env["dir"]) / f"{name}_header.spice"
    path.write_text(text)
    return path


def stepped_source(values):
    """Return a PWL that holds each value for one window, with short steps between."""
    pairs = [(0.0, values[0])]
    for index in range(1, len(values)):
        boundary = START + index * WINDOW
        pairs += [(boundary - EDGE, values[index - 1]), (boundary, values[index])]
    return "pwl(" + " ".join(f"{moment * 1e12:.1f}p {value:.6f}" for moment, value in pairs) + ")"


def stop_time(count):
    return round((START + count * WINDOW) * 1e12) * 1e-12


def stepped_deck(env, end, points, name, step):
    """Deck of the ring and its buffer stepping through (band, vctrl) points at one end."""
    header = end_header(env, end, name)
    bits = [[end.vdd * bit for bit in calibration.band_bits(band)] for band, _ in points]
    lines = [f"* held-band points {name}",
             f".include {header}", f".include {env['netlist']}",
             f"vsup vdd 0 {end.vdd:.4f}",
             f"ven en 0 pwl(0 0 40p 0 60p {end.vdd:.4f})",
             f"vsettle settle 0 {end.vdd:.4f}",
             f"vctl ctl 0 {stepped_source([vctrl for _, vctrl in points])}"]
    lines += [f"vband{bit} band{bit} 0 {stepped_source([row[bit] for row in bits])}" for bit in range(3)]
    lines += ["xvco ctl band0 band1 band2 en settle out div vdd 0 vco",
              "xbuf out clkp clkn vdd 0 clkbuf",
              "cp clkp 0 {20f}", "cn clkn 0 {20f}",
              "Ndn divl div 0 0 nmos_lvt nfin=2",
              "Ndp divl div vdd vdd pmos_lvt nfin=2",
              f".tran {step} {stop_time(len(points)):.4e}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {name}.dat v(out)",
              "let tend = time[length(time)-1]", 'echo "tran_end = $&tend"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def run_points(env, end, points, name):
    """Return the frequency of each (band, vctrl) point at one end, from one transient."""
    stop = stop_time(len(points))
    began = time.monotonic()
    calibration.run_with_steps(lambda step: stepped_deck(env, end, points, name, step), STEPS, env, name, stop)
    seconds = time.monotonic() - began
    wave = spice.read_wrdata(Path(env["dir"]) / f"{name}.dat")
    starts = START + WINDOW * np.arange(len(points))
    frequencies = hold.window_frequencies(wave["time"], wave["v(out)"], end.vdd / 2, starts, WINDOW, SETTLE)
    print(f"{name}: {len(points)} points at {end} in {seconds:.0f} s", flush=True)
    return frequencies


def run_ends(env, ends, points_for, name):
    """Run one stepped deck for each end, two at a time."""
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_points, env, end, points_for(end), f"{name}{index}")
                for index, end in enumerate(ends)]
        return [job.result() for job in jobs]


def ghz(values):
    return " ".join(f"{value / 1e9:.4f}" for value in values)


def main():
    began = time.monotonic()
    env = spice.corner()
    ends = hold.operating_ends()
    print(f"hold bench at {env['corner']}: process {env['process']}, rfac {env['rfac']}, cfac {env['cfac']}, "
          f"ends " + ", ".join(str(end) for end in ends), flush=True)

    # Measure every band at the middle tap
    middles = run_ends(env, ends, lambda end: [(band, hold.TAPS[hold.MIDDLE] * end.vdd)
                                               for band in range(hold.BANDS)], "middle")
    for end, middle in zip(ends, middles):
        print(f"hold {end}: middle tap " + ghz(middle) + " GHz for bands 0 to 7", flush=True)

    # Measure the kept bands at the other taps
    bands = hold.kept_bands(middles)
    print("hold: kept bands " + " ".join(str(band) for band in bands), flush=True)
    others = [index for index in range(len(hold.TAPS)) if index != hold.MIDDLE]
    taps = run_ends(env, ends, lambda end: [(band, hold.TAPS[index] * end.vdd)
                                            for band in bands for index in others], "taps")
    curves = []
    for end, middle, values in zip(ends, middles, taps):
        values = np.asarray(values).reshape(len(bands), len(others))
        curves.append({band: np.insert(row, hold.MIDDLE, middle[band]) for band, row in zip(bands, values)})
        for band in bands:
            print(f"hold {end}: band {band}: {ghz(curves[-1][band])} GHz at "
                  + " ".join(f"{tap:.2f}" for tap in hold.TAPS) + " of vdd", flush=True)

    # Margin of every held point
    points = hold.held_points(ends, middles, curves)
    worst = hold.worst_margin(points)
    missed = [point for point in points if not point.reached]
    print(f"hold: {len(points)} held points, {len(missed)} beyond the taps of the held band")
    print(f"hold: least margin at {worst.target / 1e9:.2f} GHz, band {worst.band} kept at "
          f"{ends[worst.kept_at]} and held at {ends[worst.moved_to]}, vctrl {worst.vctrl:.4f} V")

    # Bandwidth at every held point
    bandwidths = []
    for point in points:
        code, ugb, margin = hold.held_bandwidth(point, ends, curves, env["rfac"], env["cfac"])
        bandwidths.append((ugb, point, code, margin))
    low = min(bandwidths, key=lambda item: item[0])
    high = max(bandwidths, key=lambda item: item[0])
    for label, (ugb, point, code, margin) in (("least", low), ("greatest", high)):
        print(f"hold: {label} bandwidth at {point.target / 1e9:.2f} GHz, band {point.band} kept at "
              f"{ends[point.kept_at]} with code {code}, held at {ends[point.moved_to]}, vctrl {point.vctrl:.4f} V, "
              f"gain {point.gain / 1e9:.3f} GHz/V, phase margin {margin:.1f} deg")

    print(f"hold: bench took {(time.monotonic() - began) / 60:.1f} minutes")
    print(f"hold_margin_mv = {worst.margin * 1e3:.2f}")
    print(f"hold_ugb_mhz = {low[0] / 1e6:.3f}")
    print(f"hold_ugb_mhz = {high[0] / 1e6:.3f}")
    print(f"hold_ugb_min_mhz = {low[0] / 1e6:.3f}")
    print(f"hold_ugb_max_mhz = {high[0] / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, hold.HoldError, ValueError) as error:
        print(f"hold bench failed: {error}")
        sys.exit(1)
