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


def tuning_curves(run_log, vdd, output, title=None):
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
    if title:
        axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def lock_transient(phase_file, output):
    """Plot the phase error after the 300 ps reference step, with the model started from the run where given."""
    data = np.loadtxt(phase_file, ndmin=2)
    if data.shape[0] < 8 or data.shape[1] not in (2, 3) or not np.all(np.isfinite(data)):
        raise SystemExit(f"{phase_file}: expected at least eight rows of two or three finite columns")
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    after = (data[:, 0] - data[0, 0]) * 1e9
    axes.plot(after, data[:, 1] * 1e12, marker=".", linestyle="none", label="settling run")
    if data.shape[1] == 3:
        axes.plot(after, data[:, 2] * 1e12, label="model from the run's first error")
        axes.legend(fontsize=8)
    axes.set_xlabel("time after the step (ns)")
    axes.set_ylabel("fb minus reference (ps)")
    axes.grid(True, color="0.85")
    figure.tight_layout()
    figure.savefig(output)


def phase_noise(profile_file, output):
    """Plot the output phase noise of each source and their sum from the model bench's table."""
    path = Path(profile_file)
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if names[0] != "frequency" or "total" not in names or data.shape[1] != len(names) or data.shape[0] < 8:
        raise SystemExit(f"{profile_file}: expected a frequency column, the sources and their total")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0):
        raise SystemExit(f"{profile_file}: densities must be finite and positive")
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for index, name in enumerate(names[1:], start=1):
        style = {"color": "black", "linewidth": 2} if name == "total" else {}
        axes.semilogx(data[:, 0], 10 * np.log10(data[:, index] / 2), label=name.replace("_", " "), **style)
    band = (data[:, 0] >= 10e3) & (data[:, 0] <= 100e6)
    levels = 10 * np.log10(data[band, 1:] / 2)
    axes.set_xlim(10e3, 100e6)
    axes.set_ylim(np.floor(levels.min() / 10) * 10, np.ceil(levels.max() / 10) * 10 + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 8.0 GHz (dBc/Hz)")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
# The corners' supplies, as in the specification's limits
CORNER_VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}


def log_figure(path, name):
    """Return the last 'name = number' figure of a bench log."""
    found = [float(value) for key, value in FIGURE.findall(Path(path).read_text()) if key == name]
    if not found:
        raise SystemExit(f"{path}: no figure {name}")
    return found[-1]


def power_by_block(spec, output):
    """Plot the power of the blocks that have their own figure at tt, beside the PLL's total in lock."""
    parts = [("ring, band 3\nmiddle tap", log_figure(spec / "vco/tt/run.log", "power_mw")),
             ("buffer\n(buf bench)", log_figure(spec / "buf/tt/run.log", "power_uw") / 1e3),
             ("divider\nat 8 GHz", log_figure(spec / "div/tt/command.log", "div_power_uw") / 1e3),
             ("PLL in lock\nat 8 GHz", log_figure(spec / "lock/tt/command.log", "power_mw"))]
    if any(not np.isfinite(value) or value <= 0 for _, value in parts):
        raise SystemExit("every power must be finite and positive")
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.bar(range(len(parts)), [value for _, value in parts], color=["C0", "C1", "C2", "0.4"])
    axes.set_xticks(range(len(parts)), [name for name, _ in parts], fontsize=8)
    for index, (_, value) in enumerate(parts):
        axes.text(index, value, f"{value:.3f}", ha="center", va="bottom", fontsize=8)
    axes.set_ylabel("power at tt (mW)")
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py SPEC_FOLDER OUTPUT_FOLDER")
    spec, output = Path(sys.argv[1]), Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    for corner, supply in CORNER_VDD.items():
        print(f"plotting tuning curves at {corner}")
        tuning_curves(spec / f"vco/{corner}/run.log", supply, output / f"tuning_{corner}.png",
                      f"{corner}, {supply:.3f} V (vco bench, schematic)")
    print("plotting the power by block")
    power_by_block(spec, output / "power_tt.png")
    print("plotting the lock transient")
    lock_transient(spec / "lock/tt/settling250_model.txt", output / "lock_tt.png")
    print("plotting phase noise by source at ss")
    phase_noise(spec / "model/ss/phase_noise_ss.txt", output / "phase_noise_ss.png")


if __name__ == "__main__":
    main()
