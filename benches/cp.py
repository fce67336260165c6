#!/usr/bin/env python3
"""Charge pump bench"""
import atexit
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ferry import cpmeasure, pulsed, spice  # noqa: E402

REFERENCE = 200e6
CODES = [31, 41]
WORKERS = 2

# The switched-source nodes and the replica loop reach their periodic state in three to
# five cycles from the operating point, so each run warms up for four and then steps
# through 0, +5, 0, -5 and 0 ps one cycle each.
WARMUP = 4
CYCLES = 1


def window(vdd):
    """Return the low, middle and high vctrl of the pump window."""
    return [0.15, vdd / 2, vdd - 0.15]


def cell_text(env):
    """Return the bench's cells with their includes read in."""
    parts = []
    for line in Path(env["netlist"]).read_text().splitlines():
        if line.lower().startswith(".include"):
            parts.append(Path(line.split(None, 1)[1].strip().strip('"')).read_text())
        else:
            parts.append(line)
    text = "\n".join(parts)
    missing = [cell for cell in ("pfd", "bias", "cp", "lf", "vco", "lockwin")
               if f".subckt {cell} " not in text.lower()]
    if missing:
        raise spice.SpiceError("the bench's netlist lacks " + ", ".join(missing))
    return text


def suffix_of(sign, seed):
    """Return the subcircuit suffix of one offset sign and seed."""
    return f"_o{'p' if sign > 0 else 'm'}" + (f"_s{seed}" if seed is not None else "")


def main():
    env = spice.corner()
    vdd, rfac, cfac = env["vdd"], env["rfac"], env["cfac"]
    cells = cell_text(env)
    levels = window(vdd)
    began = time.time()
    print(f"cp bench at {env['corner']}: vdd {vdd} V, rfac {rfac}, cfac {cfac}, "
          f"{REFERENCE / 1e6:.0f} MHz reference, codes {CODES}, vctrl "
          + ", ".join(f"{level:.3f}" for level in levels) + " V", flush=True)

    def pulsed_run(job):
        sign, seed, code, index = job
        suffix = suffix_of(sign, seed)
        name = f"q{suffix}_c{code}_l{index}"
        rng = cpmeasure.seeded(seed) if seed is not None else None
        text = cpmeasure.add_mismatch(cells, rng, suffix, sign=sign)
        result = pulsed.measure(env["header"], text, vdd, rfac, cfac, code, levels[index], REFERENCE,
                                env["dir"] / name, name, suffix, errors=pulsed.NEAR_ERRORS,
                                warmup=WARMUP, cycles=CYCLES)
        error = cpmeasure.static_phase_error(result["offset"], result["near"])
        label = ("offsets only" if seed is None else f"seed {seed}") + f", sign {sign:+d}"
        print(f"{label}, code {code}, vctrl {levels[index]:.3f} V: {result['offset'] * 1e15:+.4f} fC a cycle "
              f"at zero error, Kpd {result['near'] * 1e6:.2f} uA ({result['ratios']['near']:.3f} of nominal), "
              f"static phase error {error * 1e12:+.2f} ps", flush=True)
        return job, error, result

    # Run both offset signs at each code and level
    jobs = [(sign, None, code, index) for code in CODES for index in range(len(levels)) for sign in (+1, -1)]
    errors, results = {}, {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for job, error, result in pool.map(pulsed_run, jobs):
            errors[job], results[job] = error, result

    # Run the seeds in the hurting direction at the worst code and level of the offsets
    # The seeds run at one condition only, because the pulsed runs set the bench's
    # minutes. In the clean-clone run on c6c7d61, with seeds at each code's worst level,
    # the worst seed fell at the worst offset condition's code and level at every corner.
    signs = cpmeasure.hurting_signs({(sign, (code, index)): value
                                     for (sign, _, code, index), value in errors.items()})
    offsets_worst = cpmeasure.worst_condition(errors)
    _, _, code, index = offsets_worst
    print(f"code {code}: seeds at vctrl {levels[index]:.3f} V with offset sign {signs[(code, index)]:+d}",
          flush=True)
    seed_jobs = [(signs[(code, index)], seed, code, index) for seed in cpmeasure.SEEDS]
    with ThreadPoolExecutor(WORKERS) as pool:
        for job, error, result in pool.map(pulsed_run, seed_jobs):
            errors[job], results[job] = error, result

    # Report the worst static phase error
    worst = cpmeasure.worst_condition(errors)
    sign, seed, code, index = worst
    print(f"largest static phase error at code {code}, vctrl {levels[index]:.3f} V, "
          f"{'offsets only' if seed is None else 'seed ' + str(seed)}, sign {sign:+d}", flush=True)
    kpd_ratios = [result["ratios"]["near"] for result in results.values()]
    print(f"spe_ps = {errors[worst] * 1e12:.3f}")
    print(f"spe_offsets_ps = {errors[offsets_worst] * 1e12:.3f}")
    print(f"kpd_ratio_min = {min(kpd_ratios):.4f}")
    print(f"kpd_ratio_max = {max(kpd_ratios):.4f}")
    print(f"runs = {len(errors)}")
    print(f"wall_min = {(time.time() - began) / 60:.2f}")


if __name__ == "__main__":
    atexit.register(spice.report_cpu)
    try:
        main()
    except (spice.SpiceError, OSError, ValueError) as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
