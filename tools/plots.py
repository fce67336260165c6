#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TAPS = [0.23, 0.36, 0.50, 0.64, 0.77]
BAND_LINE = re.compile(r"vco band (\d+): ([-+0-9.e ]+) GHz")


def tuning_curves(run_log, vdd, output):
    """Plot each band's frequency at the preset taps from the vco bench's log."""
    bands = {}
    for line in Path(run_log).read_text().splitlines():
        match = BAND_LINE.search(line)
        if match:
            bands[int(match.group(1))] = [float(value) for value in match.group(2).split()]
    if len(bands) != 8 or any(len(values) != len(TAPS) for values in bands.values()):
        raise SystemExit(f"{run_log}: expected five frequencies for each of eight bands")
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for band, values in sorted(bands.items()):
        axes.plot(np.array(TAPS) * vdd, values, marker="o", label=f"band {band}")
    axes.axhspan(6.4, 8.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def lock_transient(phase_file, output):
    """Plot the phase error after the 300 ps reference step."""
    data = np.loadtxt(phase_file)
    if data.ndim != 2 or data.shape[0] < 8:
        raise SystemExit(f"{phase_file}: too few phase error samples")
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.plot((data[:, 0] - data[0, 0]) * 1e9, data[:, 1] * 1e12, marker=".")
    axes.set_xlabel("time after the step (ns)")
    axes.set_ylabel("fb minus reference (ps)")
    axes.grid(True, color="0.85")
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py SPEC_FOLDER VDD OUTPUT_FOLDER")
    spec, vdd, output = Path(sys.argv[1]), float(sys.argv[2]), Path(sys.argv[3])
    output.mkdir(parents=True, exist_ok=True)
    print("plotting tuning curves")
    tuning_curves(spec / "vco/tt/run.log", vdd, output / "tuning_tt.png")
    print("plotting the lock transient")
    lock_transient(spec / "lock/tt/settle_phase_error.txt", output / "lock_tt.png")


if __name__ == "__main__":
    main()
