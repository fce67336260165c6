"""Ring oscillator noise from transistor runs"""
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ferry import calibration, measure, spice
from model import noise

# Internal nodes of the vco cell that the noise runs probe. The starving gate
# lines and the fixed-current gate are named here alone, so that a redrawn
# ring needs only this table changed.
NODES = {"ring": ["ring0", "ring1", "ring2"], "pbias": "vbp", "nbias": "vbn", "fix": "vfix"}

KICKS = 30
# The kicks run in two transients side by side, each with every second phase, which
# halves the wall time of the longest run of the model bench
KICK_RUNS = 2
KICK_CHARGE = 1e-15
KICK_WIDTH = 2e-12
CYCLES_BETWEEN_KICKS = 5
SETTLE_TIME = 3e-9
KICK_STEP = "0.5p"
CYCLE_POINTS = 16

# Each device's flicker part and the white remainder are read at the low frequency
LOW_FREQUENCY = 1e6
HIGH_FREQUENCY = 1e10

BIAS_FREQUENCIES = "dec 10 1e3 1e9"
BIAS_REPORT = 1e6

# Find each operating point by a direct iteration, then source stepping,
# because gmin stepping meets singular matrices on the held ring.
OPERATING_POINT = "optran 1 0 1 50p 100n 0"


def node(name):
    return f"xvco.{name}"


def vco_lines(env, band, vctrl, small_signal=False):
    """Return the sources and the instance of a ring held at one band and vctrl.

    A small-signal deck keeps the bias filter in, puts the ac input on
    vctrl and asks for the default sparse solver, because KLU breaks .noise.
    It also puts 1 Tohm from every node to ground, because the band bank's
    capacitor devices leave nodes that the BSIM-CMG models give no
    conductance once the ring's nodes are held.
    """
    bits = ["{vdd}" if bit else "0" for bit in calibration.band_bits(band)]
    return [calibration.includes(env),
            ".options sparse rshunt=1e12" if small_signal else "",
            "vsup vdd 0 {vdd}",
            "ven en 0 {vdd}",
            # Keep the bias filter in for noise, as in lock; a transient starts it shorted
            "vsettle settle 0 0" if small_signal else "vsettle settle 0 {vdd}",
            f"vband0 band0 0 {bits[0]}", f"vband1 band1 0 {bits[1]}", f"vband2 band2 0 {bits[2]}",
            f"vctl ctl 0 {vctrl:.6f}" + (" ac 1" if small_signal else ""),
            "xvco ctl band0 band1 band2 en settle out div vdd 0 vco",
            "xbuf out clkp clkn vdd 0 clkbuf",
            "cp clkp 0 {20f}", "cn clkn 0 {20f}",
            "Ndn divl div 0 0 nmos_lvt nfin=2",
            "Ndp divl div vdd vdd pmos_lvt nfin=2"]


def kick_times(period, part=0, runs=1):
    """Return the centre of each kick of one run, stepping a share of a cycle further each time.

    Run part of runs takes every runs-th of the KICKS phases from phase part, so the runs
    together step through all of them.
    """
    if not 0 <= part < runs or KICKS % runs:
        raise ValueError(f"run {part} of {runs} does not divide {KICKS} kicks")
    spacing = (CYCLES_BETWEEN_KICKS + runs / KICKS) * period
    return SETTLE_TIME + part * period / KICKS + spacing * np.arange(KICKS // runs)


def kick_source(times):
    """Return a current source that injects KICK_CHARGE into the first ring node at each time."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    return f"ikick 0 {node(NODES['ring'][0])} pwl({' '.join(points)})"


def kick_deck(env, band, vctrl, period, part=0, runs=1):
    """Return the deck of one transient of the ring with its charge kicks."""
    times = kick_times(period, part, runs)
    stop = times[-1] + CYCLES_BETWEEN_KICKS * period
    probes = [node(name) for name in NODES["ring"] + [NODES["pbias"], NODES["nbias"]]]
    # Start from the settled bias, which the ring's vfix filter takes up to about 850 ns to reach
    lines = ["* ring sensitivity"] + vco_lines(env, band, vctrl) + [kick_source(times), ".ic v(xvco.ring0)=0"]
    lines += [f".tran {KICK_STEP} {stop:.6e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata kicks{part}.dat v(out) " + " ".join(f"v({probe})" for probe in probes),
              "let tend = time[length(time)-1]", 'echo "tran_end = $&tend"', ".endc", ".end", ""]
    return "\n".join(lines), times, stop


def kick_shifts(time, out, ring, vdd, kicks, period):
    """Return the phase (rad of the ring cycle) and the phase shift (rad) of each kick.

    The edges between two kicks are fitted with one period and an offset on
    each side of the kick, leaving out the cycle after it while the
    amplitude settles. A delay of the edges is a negative phase shift.
    """
    edges = measure.crossings(time, out, vdd / 2)
    ring_edges = measure.crossings(time, ring, vdd / 2)
    if edges.size < 10 or ring_edges.size < 10:
        raise measure.MeasureError("the ring gave too few edges")
    phases, shifts = [], []
    bounds = np.concatenate([[kicks[0] - CYCLES_BETWEEN_KICKS * period], kicks, [kicks[-1] + CYCLES_BETWEEN_KICKS * period]])
    for index, kick in enumerate(kicks):
        before = edges[(edges > bounds[index] + 1.5 * period) & (edges < kick - 0.1 * period)]
        after = edges[(edges > kick + 1.5 * period) & (edges < bounds[index + 2] - 0.1 * period)]
        if before.size < 2 or after.size < 2:
            raise measure.MeasureError(f"too few edges around kick {index}")
        numbers = np.round((np.concatenate([before, after]) - before[0]) / period)
        design = np.column_stack([numbers, np.r_[np.ones(before.size), np.zeros(after.size)],
                                  np.r_[np.zeros(before.size), np.ones(after.size)]])
        solution, *_ = np.linalg.lstsq(design, np.concatenate([before, after]), rcond=None)
        local_period = solution[0]
        delay = solution[2] - solution[1]
        last = ring_edges[ring_edges <= kick]
        if last.size == 0:
            raise measure.MeasureError(f"no ring edge before kick {index}")
        phases.append(2 * np.pi * ((kick - last[-1]) / local_period % 1.0))
        shifts.append(-2 * np.pi * delay / local_period)
    return np.array(phases), np.array(shifts)


def cycle_points(time, waves, reference, vdd, period, start):
    """Return the voltages of each named wave at CYCLE_POINTS equal steps of one cycle after start."""
    edges = measure.crossings(time, reference, vdd / 2)
    edges = edges[edges > start]
    if edges.size < 2:
        raise measure.MeasureError("no clean cycle before the kicks")
    local = edges[1] - edges[0]
    samples = edges[0] + local * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    return {name: np.interp(samples, time, wave) for name, wave in waves.items()}, local


def node_noise_deck(env, band, vctrl, points, pbias, nbias):
    """Return the deck that holds the ring's nodes at each cycle point and reads the first node's noise.

    Every ring node and both starving lines are held by sources, so the
    noise current into the first node is that of its own devices alone,
    and the bias noise is left to its own path.
    """
    ring = NODES["ring"]
    lines = ["* ring node noise at the cycle points"] + vco_lines(env, band, vctrl, small_signal=True)
    lines += [f"vforce0 force0 0 {points[ring[0]][0]:.6f}", f"vsense force0 {node(ring[0])} 0",
              f"vforce1 {node(ring[1])} 0 {points[ring[1]][0]:.6f}",
              f"vforce2 {node(ring[2])} 0 {points[ring[2]][0]:.6f}",
              f"vpbias {node(NODES['pbias'])} 0 {pbias:.6f}",
              f"vnbias {node(NODES['nbias'])} 0 {nbias:.6f}",
              "hprobe probe 0 vsense 1", ".control", "set wr_singlescale", "set wr_vecnames", OPERATING_POINT]
    for index in range(CYCLE_POINTS):
        for source, name in (("vforce0", ring[0]), ("vforce1", ring[1]), ("vforce2", ring[2])):
            lines.append(f"alter {source} dc = {points[name][index]:.6f}")
        # Each noise analysis adds a density plot and an integral plot
        lines += [f"noise v(probe) vctl lin 2 {LOW_FREQUENCY:g} {HIGH_FREQUENCY:g} 1",
                  f"setplot noise{2 * index + 1}",
                  f"wrdata point{index}.dat all",
                  "setplot const"]
    lines += ['echo "points_done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def bias_noise_deck(env, band, vctrl, line):
    """Return the deck that reads one starving line's noise referred to vctrl.

    The ring's nodes are held at half the supply, because the free ring has
    no operating point that ngspice finds, and its nodes do not load the
    gate lines.
    """
    lines = [f"* ring bias noise on {line}"] + vco_lines(env, band, vctrl, small_signal=True)
    lines += [f"vhold{index} {node(name)} 0 {{vdd/2}}" for index, name in enumerate(NODES["ring"])]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", OPERATING_POINT,
              f"noise v({node(NODES[line])}) vctl {BIAS_FREQUENCIES}",
              "setplot noise1",
              f"wrdata bias_{line}.dat inoise_spectrum onoise_spectrum",
              'echo "noise_done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def check_solver(folder, name):
    """Raise unless the log of a noise run shows the sparse solver, because KLU breaks .noise."""
    log = (folder / f"{name}.log").read_text()
    if "using sparse" not in log.lower():
        raise spice.SpiceError(f"{name}: the noise run did not use the sparse solver")


def bias_noise(env, band, vctrl, line):
    """Return the frequencies and one starving line's noise density referred to vctrl (V^2/Hz).

    The worse of the two lines is taken for the ring's bias noise, because
    the n line mirrors the p line's noise and adds its own.
    """
    name = f"bias_{line}"
    folder = env["dir"] / name
    figures = spice.run(bias_noise_deck(env, band, vctrl, line), folder, name, timeout=1200)
    if figures.get("noise_done") != 1:
        raise spice.SpiceError(f"{name}: the noise run did not finish")
    check_solver(folder, name)
    data = spice.read_wrdata(folder / f"{name}.dat")
    frequency, output = noise.check_spectrum(data["frequency"], data["onoise_spectrum"] ** 2, name)
    _, referred = noise.check_spectrum(frequency, data["inoise_spectrum"] ** 2, name)

    # Refer by the low-frequency gain, because the ring follows the line itself
    gain = output[0] / referred[0]
    return frequency, output / gain


def node_noise(folder, points=CYCLE_POINTS, frequency=LOW_FREQUENCY):
    """Return the white density (A^2/Hz) at each cycle point and each device's flicker coefficient (A^2).

    The flicker coefficient is the device's 1/f density times the frequency;
    the white density is what remains of the total at that frequency.
    """
    white = np.zeros(points)
    flicker = {}
    for index in range(points):
        data = spice.read_wrdata(folder / f"point{index}.dat")
        if "onoise_spectrum" not in data or abs(data["frequency"][0] / frequency - 1) > 1e-6:
            raise spice.SpiceError(f"point {index}: no output noise at {frequency:g} Hz")
        total = data["onoise_spectrum"][0] ** 2
        parts = {key[len("onoise_"):-len("_1overf")]: data[key][0] ** 2
                 for key in data if key.startswith("onoise_") and key.endswith("_1overf")}
        if not parts:
            raise spice.SpiceError(f"point {index}: no flicker contributions")
        for device, value in parts.items():
            flicker.setdefault(device, np.zeros(points))[index] = value * frequency
        white[index] = total - sum(parts.values())
        if not (np.isfinite(white[index]) and white[index] > 0):
            raise spice.SpiceError(f"point {index}: white noise {white[index]} A^2/Hz")
    names = sorted(flicker)
    return white, np.array([flicker[name] for name in names]), names


def mean_levels(time, waves, start, stop):
    """Return the mean of each wave between two times."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError("too few points to average the bias lines")
    return {name: float(np.mean(wave[inside])) for name, wave in waves.items()}


def kick_run(env, band, vctrl, period, part, runs):
    """Run one kicked transient and return its kick times and waveform."""
    deck, kicks, stop = kick_deck(env, band, vctrl, period, part, runs)
    folder = env["dir"] / "kicks"
    spice.run(deck, folder, f"kicks{part}", stop=stop, timeout=3600)
    return kicks, spice.read_wrdata(folder / f"kicks{part}.dat")


def sensitivity_run(env, band, vctrl, period):
    """Run the kicked ring and return the kick phases, their phase shifts, one cycle's node voltages and the bias lines."""
    with ThreadPoolExecutor(KICK_RUNS) as pool:
        jobs = [pool.submit(kick_run, env, band, vctrl, period, part, KICK_RUNS) for part in range(KICK_RUNS)]
        runs = [job.result() for job in jobs]
    first = f"v({node(NODES['ring'][0])})"
    phases, shifts = [], []
    for kicks, wave in runs:
        run_phases, run_shifts = kick_shifts(wave["time"], wave["v(out)"], wave[first], env["vdd"], kicks, period)
        phases.append(run_phases)
        shifts.append(run_shifts)
    phases, shifts = np.concatenate(phases), np.concatenate(shifts)
    # The cycle and the bias lines are read before the first kick of the first run
    kicks, wave = runs[0]
    time = wave["time"]
    ring_waves = {name: wave[f"v({node(name)})"] for name in NODES["ring"]}
    quiet = kicks[0] - 4 * period
    points, local = cycle_points(time, ring_waves, wave[first], env["vdd"], period, quiet)
    lines = mean_levels(time, {line: wave[f"v({node(NODES[line])})"] for line in ("pbias", "nbias")},
                        quiet - 8 * local, quiet)
    print(f"ring sensitivity: {phases.size} kicks of {KICK_CHARGE * 1e15:.1f} fC in {KICK_RUNS} runs, period "
          f"{local * 1e12:.2f} ps, shifts {shifts.min() * 1e3:+.2f} to {shifts.max() * 1e3:+.2f} mrad", flush=True)
    return phases, shifts, points, lines["pbias"], lines["nbias"]


def node_noise_run(env, band, vctrl, phases, shifts, points, pbias, nbias):
    """Return the sensitivity (rad/C), white density and flicker groups at the cycle points."""
    folder = env["dir"] / "node_noise"
    name = "node_noise"
    figures = spice.run(node_noise_deck(env, band, vctrl, points, pbias, nbias), folder, name, timeout=1800)
    if figures.get("points_done") != 1:
        raise spice.SpiceError(f"{name}: the noise runs did not finish")
    check_solver(folder, name)
    white, flicker, names = node_noise(folder)
    grid = 2 * np.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    sensitivity = noise.periodic_samples(phases, shifts / KICK_CHARGE, grid)
    print(f"ring node noise: white {np.sqrt(white.min()) * 1e12:.2f} to {np.sqrt(white.max()) * 1e12:.2f} pA/rtHz "
          f"over the cycle, {len(names)} devices with flicker", flush=True)
    return sensitivity, white, flicker, names
