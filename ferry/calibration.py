"""Oscillator runs that calibration reads"""
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ferry import measure, spice

TAPS = {"vbot": 0.23, "vlo": 0.36, "vmid": 0.50, "vhi": 0.64, "vtop": 0.77}
OSCILLATOR_STOP = 6e-9
WORKERS = 2

# Stop each oscillator run after 22 cycles at the lowest frequency expected there,
# because its figure only needs rising edges 8 to 19 and the time points before the stop
# are those of a full-length run. At the middle tap the floor is 4.2 GHz for band 7 and
# 0.93 of the next band's floor for each faster band (4.59 GHz and 0.92 to 0.94 at ss).
# The outer taps' floors are 0.7 and 0.85 of the band's middle-tap frequency below it
# (0.82 and 0.90 at tt) and the middle-tap frequency above it. A run that falls short
# runs again to the full stop.
STOP_CYCLES = 22
SLOWEST_MIDDLE = 4.2e9
BAND_RATIO = 0.93
TAP_FLOORS = (0.70, 0.85, 1.0, 1.0, 1.0)

# Each run retries with a smaller step after ngspice stops with "timestep too small",
# which the kit's models do now and then at a fixed step.
TRANSISTOR_STEPS = ["1p", "0.5p"]


def includes(env):
    return f".include {env['header']}\n.include {env['netlist']}\n"


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(3)]


# At ff the kit's models stopped ngspice with "timestep too small" at the first step in
# both stepped band runs of the model bench in the sign-off run on f2d3706, and each
# failed attempt cost minutes, so those runs start at the second step at ff. The lock
# bench's oscillator runs stopped in 5 of 16 and the hold bench's stepped runs in none,
# so they keep their first step: started at 0.5 ps, the lock bench's calibration at ff
# took 15.9 minutes against 12.4.
SECOND_STEP_CORNERS = ("ff",)


def corner_steps(env, steps):
    """Return the maximum steps to try at the corner: from the second at ff."""
    if env["corner"] in SECOND_STEP_CORNERS and len(steps) > 1:
        return steps[1:]
    return list(steps)


def run_with_steps(deck_for, steps, env, name, stop):
    """Run a deck at the first maximum step that ngspice finishes, and return that step."""
    for step in steps:
        try:
            spice.run(deck_for(step), env["dir"], name, stop=stop, timeout=7200)
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
            print(f"{name}: timestep too small at a {step} step, running again")
            continue
        return step
    raise spice.SpiceError(f"{name}: no step given")


def oscillator_deck(env, band, vctrl, name, step, stop=OSCILLATOR_STOP):
    """Deck of one oscillator with its buffer and a divider-sized load."""
    bits = ["{vdd}" if bit else "0" for bit in band_bits(band)]
    lines = [f"* oscillator point {name}", includes(env),
             "vsup vdd 0 {vdd}",
             "ven en 0 {vdd}",
             "vsettle settle 0 {vdd}",
             f"vband0 band0 0 {bits[0]}", f"vband1 band1 0 {bits[1]}", f"vband2 band2 0 {bits[2]}",
             f"vctl ctl 0 {vctrl:.6f}",
             "xvco ctl band0 band1 band2 en settle out div vdd 0 vco",
             "xbuf out clkp clkn vdd 0 clkbuf",
             "cp clkp 0 {20f}", "cn clkn 0 {20f}",
             "Ndn divl div 0 0 nmos_lvt nfin=2",
             "Ndp divl div vdd vdd pmos_lvt nfin=2",
             # Start from the settled bias, which the ring's vfix filter takes up to about 850 ns to reach
             ".ic v(xvco.ring0)=0"]
    lines += [f".tran {step} {stop:g}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {name}.dat v(out)",
              "let tend = time[length(time)-1]", 'echo "tran_end = $&tend"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def oscillator_frequency(env, band, vctrl, name, stop=OSCILLATOR_STOP):
    """Return the frequency of one (band, vctrl) point from rising edges 8 to 18."""
    run_with_steps(lambda step: oscillator_deck(env, band, vctrl, name, step, stop),
                   TRANSISTOR_STEPS, env, name, stop)
    wave = spice.read_wrdata(env["dir"] / f"{name}.dat")
    edges = measure.crossings(wave["time"], wave["v(out)"], env["vdd"] / 2)

    # Run a short run again to the full stop when edge 19 is missing, because the
    # time points of the last interval before a stop differ from a longer run's.
    if edges.size < 20 and stop < OSCILLATOR_STOP:
        print(f"{name}: {edges.size} edges before {stop * 1e9:.2f} ns, running to {OSCILLATOR_STOP * 1e9:.0f} ns")
        return oscillator_frequency(env, band, vctrl, name)
    if edges.size < 19:
        raise spice.SpiceError(f"{name}: band {band} at {vctrl:.3f} V gave only {edges.size} edges")
    return 10 / (edges[18] - edges[8])


def oscillator_frequencies(env, points, name, workers=WORKERS, stops=None):
    """Return the frequency of each (band, vctrl) point, workers runs at a time.

    Each run is its own deck, so the figures do not depend on how many run at once.
    """
    if stops is None:
        stops = [OSCILLATOR_STOP] * len(points)
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(oscillator_frequency, env, band, vctrl, f"{name}{index}", stop)
                for index, ((band, vctrl), stop) in enumerate(zip(points, stops))]
        return np.array([job.result() for job in jobs])


def run_stop(floor):
    """Return the stop that holds STOP_CYCLES cycles at the floor, on a 10 ps grid."""
    return min(OSCILLATOR_STOP, np.ceil(STOP_CYCLES / floor / 10e-12) * 10e-12)


def middle_stop(band):
    """Return the stop of a band's middle-tap run."""
    return run_stop(SLOWEST_MIDDLE / BAND_RATIO ** (7 - band))


def tap_stop(middle, tap):
    """Return the stop of an outer tap's run from the band's middle-tap frequency."""
    return run_stop(TAP_FLOORS[tap] * middle)


def middle_tap_bands(env, workers=WORKERS):
    """Return the frequency of every band at the middle tap."""
    return oscillator_frequencies(env, [(band, TAPS["vmid"] * env["vdd"]) for band in range(8)], "bands", workers,
                                  stops=[middle_stop(band) for band in range(8)])


def band_curve(env, band, name, middle=None, workers=WORKERS):
    """Return the five tap voltages and the band's frequency at each.

    A middle-tap frequency already measured for the band is reused, so the band choice
    and the curve share that run.
    """
    levels = np.array(sorted(TAPS.values())) * env["vdd"]
    if middle is None:
        return levels, oscillator_frequencies(env, [(band, level) for level in levels], name, workers)
    if not (np.isfinite(middle) and middle > 0):
        raise spice.SpiceError(f"band {band} has no middle-tap frequency to reuse")
    outer = [0, 1, 3, 4]
    measured = oscillator_frequencies(env, [(band, levels[index]) for index in outer], name, workers,
                                      stops=[tap_stop(middle, index) for index in outer])
    curve = np.empty(levels.size)
    curve[outer] = measured
    curve[2] = middle
    return levels, curve


def trim_gain(levels, curve):
    """Return the gain that the trim measures, between the two inner taps (Hz/V)."""
    return (curve[3] - curve[1]) / (levels[3] - levels[1])


def locked_point(levels, curve, target):
    """Return the vctrl that gives target on the band's cubic fit, and the local gain there."""
    if not (curve[0] <= target <= curve[-1]) or np.any(np.diff(curve) <= 0):
        raise spice.SpiceError(f"the band does not reach {target / 1e9} GHz between the outer taps")
    fit = np.polynomial.Polynomial.fit(levels, curve, 3)
    roots = [r.real for r in (fit - target).roots()
             if abs(r.imag) < 1e-9 and levels[0] <= r.real <= levels[-1]]
    if len(roots) != 1:
        raise spice.SpiceError("locked vctrl is not unique on the fitted band curve")
    return roots[0], float(fit.convert().deriv(1)(roots[0]))
