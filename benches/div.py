"""Divider range bench"""
import atexit
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ferry import divmeasure, spice  # noqa: E402

# Steps of a tenth of the ring's frequency, so the 10 % limit falls on a point
TOP_RATIOS = [1.00, 1.10, 1.20, 1.30, 1.40]
BOTTOM_RATIOS = [0.90, 0.80, 0.70, 0.60, 0.50, 0.40]
RING_HIGH = (0, 0.77)
RING_LOW = (7, 0.23)
RING_STOP = 5e-9
RING_START = 1e-9
RING_PERIODS = 8
FB_PERIODS = 2
POWER_FREQUENCY = 8e9
STEPS_PER_CYCLE = 50
LONGEST_STEP = 5e-12
SHORTEST_STEP = 1e-12
EDGE = 10e-12
WORKERS = 2


def includes(env):
    divider = Path.cwd() / "build" / "netlist" / "div32.spice"
    if not divider.is_file():
        raise spice.SpiceError(f"missing {divider}, run make netlists")
    header, netlist = Path(env["header"]).resolve(), Path(env["netlist"]).resolve()
    return [f".include {header}", f".include {netlist}", f".include {divider}"]


def fixtures():
    # The supplies ramp from zero because the TSPC's dynamic nodes have no DC
    # solution, which stops the operating point from converging.
    return [
        ".subckt bench_inv a y vdd vss np=2 nn=2",
        "Np y a vdd vdd pmos_lvt nfin={np}",
        "Nn y a vss vss nmos_lvt nfin={nn}",
        ".ends bench_inv",
        "vsup vdd 0 pwl(0 0 20p {vdd})",
        "vdiv vddiv 0 pwl(0 0 20p {vdd})",
    ]


def divider_loads():
    # PFD input on fb, counter inputs on the taps
    return [
        "xfbload fb fbload vdd 0 bench_inv np=2 nn=2",
        "xd4load div4 d4load vdd 0 bench_inv np=1 nn=1",
        "xd16load div16 d16load vdd 0 bench_inv np=1 nn=1",
        "cfbload fbload 0 {cwire}",
        "cd4load d4load 0 {cwire}",
        "cd16load d16load 0 {cwire}",
    ]


def control(stop, step, vectors, name):
    return [
        f".tran {step / 2:.4g} {stop:.12g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        f"wrdata {name}.dat {' '.join(vectors)}",
        "let tran_end = time[length(time) - 1]",
        "print tran_end",
        ".endc",
        ".end",
        "",
    ]


def ring_deck(env, band, share, name, step):
    bits = [(band >> bit) & 1 for bit in range(3)]
    lines = [f"* ring range, band {band}", *includes(env), *fixtures()]
    # The ring has a supply of its own at full voltage, so that it starts from
    # its operating point with the bias settled; its filter capacitor would
    # take some 100 ns to charge from a supply ramp.
    lines += [f"vband{bit} band{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits)]
    lines += [
        "vring vring 0 {vdd}",
        f"vctrl vctrl 0 {{{share}*vdd}}",
        "xvco vctrl band0 band1 band2 vring vring out out_div vring 0 vco",
        ".ic v(xvco.ring0)=0",
        # Clock buffer input, 3 fins p and 2 fins n
        "xoutload out outload vring 0 bench_inv np=3 nn=2",
        "coutload outload 0 {cwire}",
        "xdiv out_div fb div4 div16 vddiv 0 div32",
        *divider_loads(),
    ]
    return "\n".join(lines + control(RING_STOP, step, ["v(out)"], name))


def simulate(env, make_deck, name, stop, step):
    """Run a deck in its own folder, halving the step while ngspice gives up.

    BSIM-CMG on this kit can stall Newton at an edge with a step of a few ps
    and pass with a shorter one, so a step failure is retried down to 1 ps.
    """
    folder = Path(env["dir"]).resolve() / name
    while True:
        try:
            spice.run(make_deck(step), folder, name, stop=stop)
            return spice.read_wrdata(folder / f"{name}.dat")
        except spice.SpiceError:
            log = folder / f"{name}.log"
            stalled = log.is_file() and "timestep too small" in log.read_text().lower()
            if not stalled or step <= SHORTEST_STEP:
                raise
        shorter = max(step / 2, SHORTEST_STEP)
        print(f"  {name}: stalled at a {step * 1e12:.2f} ps step, rerun at {shorter * 1e12:.2f} ps", flush=True)
        step = shorter


def time_step(frequency_hz):
    return min(LONGEST_STEP, 1 / frequency_hz / STEPS_PER_CYCLE)


def ring_frequency(env, band, share, name):
    # The top band is not known before the run, so the step suits 12 GHz
    step = time_step(12e9)
    wave = simulate(env, lambda step: ring_deck(env, band, share, name, step), name, RING_STOP, step)
    return divmeasure.frequency(wave["time"], wave["v(out)"], env["vdd"], RING_START, RING_PERIODS)


def divider_deck(env, frequency_hz, name, step):
    period = 1 / frequency_hz
    # Above 10 GHz the edges shrink to a tenth of the period, so the source
    # still reaches both rails.
    edge = min(EDGE, period / 10)
    lines = [f"* divider at {frequency_hz / 1e9:.4f} GHz", *includes(env), *fixtures()]
    lines += [
        f"vclk src 0 pulse(0 {{vdd}} 50p {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})",
        "xdrive1 src drive vdd 0 bench_inv np=2 nn=2",
        "xdrive2 drive clk vdd 0 bench_inv np=2 nn=2",
        "cdrive drive 0 {cwire}",
        "cclk clk 0 {cwire}",
        "xdiv clk fb div4 div16 vddiv 0 div32",
        *divider_loads(),
    ]
    vectors = ["v(clk)", "v(fb)", "v(div4)", "v(div16)", "i(vdiv)"]
    return "\n".join(lines + control(divider_stop(frequency_hz), step, vectors, name))


def divider_stop(frequency_hz):
    # One fb period to start up, the counted periods, and half a period spare
    return math.ceil(32 * (FB_PERIODS + 1.5) / frequency_hz / 1e-12) * 1e-12


def divide(env, frequency_hz, name):
    """Run the chain at one input frequency and judge it."""
    wave = simulate(env, lambda step: divider_deck(env, frequency_hz, name, step), name,
                    divider_stop(frequency_hz), time_step(frequency_hz))
    outputs = {"fb": (wave["v(fb)"], 32), "div4": (wave["v(div4)"], 4), "div16": (wave["v(div16)"], 16)}
    passed, reason = divmeasure.check_division(
        wave["time"], wave["v(clk)"], outputs, env["vdd"], FB_PERIODS, start=clock_start(env, wave))
    return passed, reason, wave


def clock_start(env, wave):
    # Skip the edges that the outputs make while the supply ramps
    rises = divmeasure.edges(wave["time"], wave["v(clk)"], env["vdd"])
    if rises.size == 0:
        raise divmeasure.MeasureError("the input clock never rose")
    return rises[0]


def sweep(env, pool, label, base, ratios):
    """Step through the list two points at a time, stopping at the first failure."""
    points = []
    for first in range(0, len(ratios), WORKERS):
        batch = ratios[first:first + WORKERS]
        jobs = [pool.submit(divide, env, base * ratio, f"{label}_{round(ratio * 100):03d}") for ratio in batch]
        results = [job.result() for job in jobs]
        for ratio, (passed, reason, _) in zip(batch, results):
            print(f"  {label} {ratio:.2f} x ({base * ratio / 1e9:.3f} GHz): {reason}", flush=True)
            points.append((base * ratio, passed))
        if not all(passed for passed, _, _ in results):
            break
    else:
        print(f"  {label}: every point passed, so its margin is a lower bound", flush=True)
    return divmeasure.sweep_limit(points)


def main():
    env = spice.corner()
    print(f"div bench at {env['corner']}, {env['vdd']} V, {env['temp']} C", flush=True)

    with ThreadPoolExecutor(WORKERS) as pool:
        # Measure the ring's own range
        high_job = pool.submit(ring_frequency, env, *RING_HIGH, "ring_high")
        low_job = pool.submit(ring_frequency, env, *RING_LOW, "ring_low")
        ring_high, ring_low = high_job.result(), low_job.result()
        print(f"  ring {ring_low / 1e9:.3f} to {ring_high / 1e9:.3f} GHz", flush=True)

        # Sweep above and below the ring
        top = sweep(env, pool, "top", ring_high, TOP_RATIOS)
        bottom = sweep(env, pool, "bottom", ring_low, BOTTOM_RATIOS)

        # Measure power at 8 GHz
        passed, reason, wave = divide(env, POWER_FREQUENCY, "power")
    if not passed:
        raise spice.SpiceError(f"divider failed at {POWER_FREQUENCY / 1e9:g} GHz: {reason}")
    rises = divmeasure.edges(wave["time"], wave["v(fb)"], env["vdd"])
    rises = rises[rises >= clock_start(env, wave)]
    power = divmeasure.average_power(wave["time"], wave["i(vdiv)"], env["vdd"], rises[0], rises[FB_PERIODS])

    # Report figures
    # A sweep whose first point fails reports -100 %, because no frequency
    # beyond the ring was divided correctly.
    if top is None:
        print("  the first point above the ring failed")
    if bottom is None:
        print("  the first point below the ring failed")
    top_margin = (top / ring_high - 1) * 100 if top is not None else -100.0
    bottom_margin = (1 - bottom / ring_low) * 100 if bottom is not None else -100.0
    print(f"top_margin_pct = {top_margin:.2f}")
    print(f"bottom_margin_pct = {bottom_margin:.2f}")
    print(f"ring_high_ghz = {ring_high / 1e9:.4f}")
    print(f"ring_low_ghz = {ring_low / 1e9:.4f}")
    print(f"div_power_uw = {power * 1e6:.2f}")


if __name__ == "__main__":
    atexit.register(spice.report_cpu)
    try:
        main()
    except (spice.SpiceError, divmeasure.MeasureError) as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        sys.exit(1)
