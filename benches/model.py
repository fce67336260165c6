#!/usr/bin/env python3
"""Loop model after trim"""
import atexit
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ferry import calibration, measure, pulsed, pumpcurrent, ring, spice, stepped  # noqa: E402
from model import loop, noise, timestep, trim  # noqa: E402
from tools import curves  # noqa: E402

REFERENCES = [200e6, 225e6, 250e6]
NOISE_REFERENCE = 250e6
LOCK_REFERENCE = 200e6
WORKERS = 2
PULSED_WORKERS = 3
# The band table runs in five stepped transients side by side, one for each tap with the
# eight bands, so no window follows a vctrl step and no deck depends on another's share
BAND_WORKERS = 5

# The pump conducts for the PFD's reset pulse each cycle. The longest pulse of
# the pfd bench over the corners (39.6 ps at ss) is taken at every corner, so
# the pump's share of the jitter is not understated.
RESET_PULSE = 40e-12

# Only the +-5 and +-50 ps blocks give figures. The +-2 ps pair still runs first, because the
# +-5 ps charges depend on the pump's history. Without it Kpd near zero moved by up to 1.9 % at tt.
PULSED_ERRORS = (2e-12, -2e-12, 5e-12, -5e-12, 50e-12, -50e-12)

NOISE_GRID = np.logspace(3, 9, 121)
TAP_ORDER = sorted(calibration.TAPS.values())
MIDDLE = 2
BANDS = 8


def netlist_text(env):
    """Return the bench's cells with their includes read in."""
    parts = []
    for line in Path(env["netlist"]).read_text().splitlines():
        if line.lower().startswith(".include"):
            parts.append(Path(line.split(None, 1)[1].strip().strip('"')).read_text())
        else:
            parts.append(line)
    return "\n".join(parts)


def band_table(env):
    """Return the five tap voltages and every band's frequency at each, from stepped transients."""
    levels = np.array(TAP_ORDER) * env["vdd"]
    decks = [[(band, level) for band in range(BANDS)] for level in levels]
    # Keep the oscillator runs' steps and the 1.6 ns windows, because a band table 0.03 % off
    # moved gain counts by one, and at 250 MHz at tt that took the pump code from 31 to 32
    # and pd_gain_ratio from 1.234 to 1.052
    with ThreadPoolExecutor(BAND_WORKERS) as pool:
        jobs = [pool.submit(stepped.point_frequencies, env, env["header"], env["vdd"], points, f"bands{index}",
                            calibration.corner_steps(env, stepped.STEPS), stepped.WINDOW)
                for index, points in enumerate(decks)]
        # One column a tap, one row a band
        values = np.column_stack([job.result() for job in jobs])
    return levels, check_table(values)


def check_table(table):
    """Return the band table, checked: every band at every tap, finite, positive and rising."""
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, len(TAP_ORDER)):
        raise ValueError(f"the band table has shape {table.shape}, not ({BANDS}, {len(TAP_ORDER)})")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("the band table holds a frequency that is not finite and positive")
    falling = [band for band in range(BANDS) if np.any(np.diff(table[band]) <= 0)]
    if falling:
        raise ValueError("bands " + " ".join(map(str, falling)) + " do not rise with vctrl")
    return table


def trimmed_band(reference, levels, table):
    """Return the band nearest the target, its pump code as the logic trims it, and the locked point."""
    table = check_table(table)
    target = loop.DIVIDE * reference
    band = int(np.argmin(np.abs(table[:, MIDDLE] - target)))
    curve = table[band]
    low = trim.gain_count(float(curve[1]), reference)
    high = trim.gain_count(float(curve[3]), reference)
    code = trim.pump_code(high - low, trim.kcal_for(reference))
    vctrl, slope = calibration.locked_point(levels, curve, target)
    return {"reference": reference, "band": band, "delta": high - low, "code": code,
            "vctrl": float(vctrl), "slope": slope}


def band_file(env, table, unit_current, filter_values, settling):
    """Return the band curve file of the corner, every band at every tap."""
    table = check_table(table)
    if not (np.isfinite(unit_current) and unit_current > 0):
        raise ValueError(f"unit current {unit_current} A is not finite and positive")
    record = {"corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"], "taps": TAP_ORDER,
              "bands_hz": [[float(value) for value in row] for row in table],
              "unit_current_a": float(unit_current), **filter_values, **settling}
    timestep.check_curves(record)
    return record


def settle_keys(lines, filter_values):
    """Return the band file's settling keys from the settle circuit's log lines."""
    pole, short, preset = curves.parse_settling(lines)
    capacitance = filter_values["c1"] + filter_values["c2"]
    return {"bias_pole_hz": pole, "bias_short_s": short, "preset_ohms": [tau / capacitance for tau in preset]}


def settle_constants(env, filter_values):
    """Run the oscillator bench's settle circuit at the corner and return the band file's settling keys."""
    folder = env["dir"] / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settle_head.spice").write_text(f"* corner header and cells\n.include {env['header']}\n"
                                              f".include {env['netlist']}\n")
    spice.run((ROOT / "benches" / "vco_settle.sp").read_text(), folder, "settle")
    return settle_keys((folder / "settle.log").read_text().splitlines(), filter_values)


def run_timestep(curve_path):
    """Run the time-stepped model on the band file and return its lock time, or None when absent."""
    if not (ROOT / "ferry" / "closed_loop.py").is_file():
        print("lock time: ferry/closed_loop.py is not in this tree, so no lock time was modelled")
        return None
    command = [sys.executable, "-m", "ferry.closed_loop", "--curves", str(curve_path),
               "--reference", f"{LOCK_REFERENCE / 1e6:g}e6"]
    print("lock time: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    print(result.stdout + result.stderr, end="", flush=True)
    figures = spice.parse_figures(result.stdout)
    if result.returncode != 0 or "lock_time_us" not in figures:
        print(f"lock time: the time-stepped model gave no lock_time_us (exit code {result.returncode})")
        return None
    return figures["lock_time_us"]


def jitter_by_source(env, point, icp, filter_values, kick_result, bias, pump):
    """Return the output phase density of each source at the noise point, and the jitter of each (s)."""
    frequency = NOISE_GRID
    transfer = noise.transfers(frequency, icp, point["slope"], point["reference"], **filter_values)
    sensitivity, white, flicker = kick_result
    bias_frequency, bias_density = bias
    pump_frequency, pump_density = pump
    sources = {
        "reference": ("reference", noise.reference_phase(frequency)),
        "pump": ("pump", noise.pump_noise(np.exp(np.interp(np.log(frequency), np.log(pump_frequency),
                                                           np.log(pump_density))),
                                          RESET_PULSE, point["reference"])),
        "R1": ("r1", np.full(frequency.size, noise.resistor_noise(filter_values["r1"], env["temp"]))),
        "ring bias": ("vctrl", np.exp(np.interp(np.log(frequency), np.log(bias_frequency), np.log(bias_density)))),
        "ring": ("oscillator", noise.oscillator_phase(frequency, sensitivity, white, flicker)),
    }
    shares = noise.output_noise(frequency, sources, transfer)
    return frequency, shares, {name: noise.jitter(frequency, density) for name, density in shares.items()}


def main():
    began = time.monotonic()
    env = spice.corner()
    print(f"loop model at {env['corner']}: oscillator, PFD, pump and bias on transistors, then the sampled loop "
          f"with the phase detector gain measured in pulses", flush=True)
    filter_values = spice.filter_values(netlist_text(env), env["rfac"], env["cfac"])
    print(f"filter from its netlist: R1 {filter_values['r1'] / 1e3:.2f} kohm, C1 {filter_values['c1'] * 1e12:.3f} pF, "
          f"C2 {filter_values['c2'] * 1e12:.3f} pF", flush=True)

    # Run every band at every tap
    levels, table = band_table(env)
    for band, curve in enumerate(table):
        print(f"vco band {band}: " + " ".join(f"{value / 1e9:.3f}" for value in curve)
              + " GHz at " + " ".join(f"{tap:.2f}" for tap in TAP_ORDER) + " of vdd", flush=True)

    # Trim the band at each reference
    points = {}
    failed = []
    for reference in REFERENCES:
        try:
            points[reference] = trimmed_band(reference, levels, table)
        except (spice.SpiceError, measure.MeasureError, ValueError) as error:
            print(f"reference {reference / 1e6:.0f} MHz: no trimmed loop, {error}", flush=True)
            failed.append(f"trim at {reference / 1e6:.0f} MHz")

    # Measure the phase detector gain in pulses at each locked point
    cells = netlist_text(env)

    def measured(point):
        name = f"kpd{point['reference'] / 1e6:.0f}"
        try:
            return point, pulsed.measure(env["header"], cells, env["vdd"], env["rfac"], env["cfac"], point["code"],
                                         point["vctrl"], point["reference"], env["dir"] / name, name,
                                         errors=PULSED_ERRORS)
        except (spice.SpiceError, ValueError) as error:
            return point, error

    gains = {}
    with ThreadPoolExecutor(PULSED_WORKERS) as pool:
        for point, result in pool.map(measured, list(points.values())):
            reference = point["reference"]
            label = f"reference {reference / 1e6:.0f} MHz"
            print(f"{label}: band {point['band']}, gain count {point['delta']}, code {point['code']}, "
                  f"vctrl {point['vctrl']:.4f} V, local gain {point['slope'] / 1e9:.3f} GHz/V", flush=True)
            if isinstance(result, Exception):
                print(f"{label}: no phase detector gain, {result}", flush=True)
                failed.append(f"phase detector gain at {reference / 1e6:.0f} MHz")
                del points[reference]
                continue
            gains[reference] = result["near"]
            print("\n".join(pulsed.report(result, label)), flush=True)
            for key in ("near", "plus", "minus"):
                print(f"pd_gain_ratio = {result['ratios'][key]:.4f}", flush=True)

    # Sampled loop at each reference
    for reference, point in points.items():
        try:
            ugb, margin = loop.sampled_margins(gains[reference], point["slope"], reference, **filter_values)
        except ValueError as error:
            print(f"reference {reference / 1e6:.0f} MHz: no margins, {error}")
            failed.append(f"margins at {reference / 1e6:.0f} MHz")
            continue
        print(f"reference {reference / 1e6:.0f} MHz: unity gain {ugb / 1e6:.3f} MHz, margin {margin:.2f} deg")
        print(f"ugb_mhz = {ugb / 1e6:.3f}")
        print(f"pm_deg = {margin:.2f}", flush=True)

    # Write the band file and run the time-stepped model
    lock_time = None
    if LOCK_REFERENCE in points:
        unit = gains[LOCK_REFERENCE] / points[LOCK_REFERENCE]["code"]
        print("settle circuit: bias filter pole, shorted bias and presets", flush=True)
        try:
            settling = settle_constants(env, filter_values)
        except (spice.SpiceError, ValueError) as error:
            print(f"settle circuit failed: {error}", flush=True)
            settling = None
        if settling is not None:
            print(f"bias pole {settling['bias_pole_hz'] / 1e3:.2f} kHz, shorted bias {settling['bias_short_s'] * 1e9:.1f} ns, "
                  "preset " + " ".join(f"{value:.0f}" for value in settling["preset_ohms"]) + " ohm", flush=True)
            curve_path = env["dir"] / f"band_curves_{env['corner']}.json"
            curve_path.write_text(json.dumps(band_file(env, table, unit, filter_values, settling), indent=1))
            print(f"band curves written to {curve_path}", flush=True)
            lock_time = run_timestep(curve_path)
    if lock_time is None:
        failed.append("lock time")
    else:
        print(f"lock_time_us = {lock_time:.3f}", flush=True)

    # Noise at 8.0 GHz
    if NOISE_REFERENCE in points:
        point = points[NOISE_REFERENCE]
        try:
            estimate = noise_estimate(env, point, gains[NOISE_REFERENCE], filter_values)
        except (spice.SpiceError, measure.MeasureError, noise.NoiseDataError, ValueError) as error:
            print(f"noise model failed: {error}")
            failed.append("jitter")
        else:
            frequency, shares, jitters = estimate
            save_profile(env, frequency, shares)
            for name, value in jitters.items():
                if name != "total":
                    print(f"jitter from {name}: {value * 1e12:.3f} ps rms")
            print(f"jitter_ps = {jitters['total'] * 1e12:.3f}", flush=True)
    else:
        failed.append("jitter")

    print(f"model bench took {(time.monotonic() - began) / 60:.1f} minutes", flush=True)
    if failed:
        print("loop model incomplete: " + ", ".join(failed))
        return 1
    return 0


def noise_estimate(env, point, icp, filter_values):
    """Run the ring, bias and pump noise at the locked point and return the jitter by source."""
    band, vctrl = point["band"], point["vctrl"]
    period = 1 / (loop.DIVIDE * point["reference"])
    print(f"noise at {loop.DIVIDE * point['reference'] / 1e9:.2f} GHz: band {band}, vctrl {vctrl:.4f} V; "
          f"the transfers, the ring's sensitivity and the device noise are simulated, so the jitter "
          f"is an estimate", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        kicks = pool.submit(ring.sensitivity_run, env, band, vctrl, period)
        bias_runs = {line: pool.submit(ring.bias_noise, env, band, vctrl, line) for line in ("pbias", "nbias")}
        pump = pool.submit(pumpcurrent.pump_noise, env, point["code"], vctrl)
        kick_result = ring.node_noise_run(env, band, vctrl, *kicks.result())
        bias = {line: job.result() for line, job in bias_runs.items()}
        pump = pump.result()

    # Refer the worse starving line to vctrl
    levels = {line: float(np.exp(np.interp(np.log(ring.BIAS_REPORT), np.log(data[0]), np.log(data[1])))) ** 0.5
              for line, data in bias.items()}
    worse = max(levels, key=levels.get)
    for line, value in levels.items():
        print(f"ring bias noise on {ring.NODES[line]} referred to vctrl: {value * 1e9:.2f} nV/rtHz at 1 MHz")
    print(f"bias_noise_nv = {levels[worse] * 1e9:.3f}", flush=True)
    sensitivity, white, flicker, names = kick_result
    return jitter_by_source(env, point, icp, filter_values, (sensitivity, white, flicker), bias[worse], pump)


def save_profile(env, frequency, shares):
    """Write the output phase density of each source, one column each, for the plot."""
    names = list(shares)
    table = np.column_stack([frequency] + [shares[name] for name in names])
    path = env["dir"] / f"phase_noise_{env['corner']}.txt"
    header = "frequency " + " ".join(name.replace(" ", "_") for name in names)
    np.savetxt(path, table, header=header, comments="")
    print(f"phase noise by source written to {path}")


if __name__ == "__main__":
    atexit.register(spice.report_cpu)
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"loop model failed: {error}")
        sys.exit(1)
