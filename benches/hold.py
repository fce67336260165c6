#!/usr/bin/env python3
"""Held-band bench"""
import atexit
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ferry import hold, measure, pulsed, spice, stepped  # noqa: E402

WORKERS = 2
GAIN_REFERENCE = 225e6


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


def run_points(env, end, points, name):
    """Return the frequency of each (band, vctrl) point at one end, from one transient."""
    header = end_header(env, end, name)
    frequencies = stepped.point_frequencies(env, header, end.vdd, points, name)
    print(f"{name}: ran at {end}", flush=True)
    return frequencies


def run_ends(env, ends, points_for, name):
    """Run one stepped deck for each end, two at a time."""
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_points, env, end, points_for(end), f"{name}{index}")
                for index, end in enumerate(ends)]
        return [job.result() for job in jobs]


def cell_text(env):
    """Return the bench's cells with their includes read in."""
    parts = []
    for line in Path(env["netlist"]).read_text().splitlines():
        if line.lower().startswith(".include"):
            parts.append(Path(line.split(None, 1)[1].strip().strip('"')).read_text())
        else:
            parts.append(line)
    return "\n".join(parts)


def gain_tables(env, ends, codes, levels):
    """Measure the gain ratio near zero in pulses at each end, code and level, two runs at a time."""
    cells = cell_text(env)
    jobs = [(index, code, step) for index in range(len(ends)) for code in codes for step in range(len(levels[index]))]

    def run(job):
        index, code, step = job
        end = ends[index]
        vctrl = levels[index][step]
        name = f"kpd{index}_c{code}_l{step}"
        header = end_header(env, end, name)
        result = pulsed.measure(header, cells, end.vdd, env["rfac"], env["cfac"], code, vctrl,
                                GAIN_REFERENCE, Path(env["dir"]) / name, name, errors=pulsed.NEAR_ERRORS)
        print(f"hold {end}: code {code}, vctrl {vctrl:.4f} V: Kpd {result['near'] * 1e6:.2f} uA, "
              f"ratio {result['ratios']['near']:.3f} to {result['nominal'] * 1e6:.2f} uA nominal", flush=True)
        return job, result["ratios"]["near"]

    with ThreadPoolExecutor(WORKERS) as pool:
        ratios = dict(pool.map(run, jobs))
    return [hold.GainTable(tuple(codes), tuple(levels[index]),
                           tuple(tuple(ratios[(index, code, step)] for step in range(len(levels[index])))
                                 for code in codes))
            for index in range(len(ends))]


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

    # Measure the phase detector gain over the span of trimmed codes and held vctrl
    # The held bandwidth takes Kpd measured in pulses through the PFD and pump, never code
    # times unit, because the charge a cycle departs from the DC current near zero error.
    # The levels span the held points at each end rather than the outer taps, because at
    # 0.23 of vdd the pump's zero-error charge was still settling after 12 cycles at tt.
    codes = sorted(set(hold.code_span(hold.held_code(point, ends, curves) for point in points)))
    levels = [hold.gain_levels(points, ends, index) for index in range(len(ends))]
    print("hold: the held bandwidth takes the phase detector gain measured in pulses (+-5 ps) at codes "
          + " and ".join(map(str, codes)) + ", at the least and greatest held vctrl of each end ("
          + "; ".join(f"{end}: " + " ".join(f"{level:.3f}" for level in end_levels) + " V"
                      for end, end_levels in zip(ends, levels))
          + "), interpolated in vctrl and code for each held point", flush=True)
    tables = gain_tables(env, ends, codes, levels)

    # Bandwidth at every held point
    bandwidths = []
    for point in points:
        code, ugb, margin = hold.held_bandwidth(point, ends, curves, env["rfac"], env["cfac"], tables)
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
    atexit.register(spice.report_cpu)
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, hold.HoldError, ValueError) as error:
        print(f"hold bench failed: {error}")
        sys.exit(1)
