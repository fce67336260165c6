#!/usr/bin/env python3
"""Charge pump bench"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ferry import cpmeasure, spice  # noqa: E402

PERIOD = 5e-9
EDGE = 1e-9
CYCLES = 4
SPE_CODES = [31, 255]
DC_CODES = [31, 63, 64, 127, 128, 255]
PULSE_WIDTH = 20e-12
WORKERS = 2

# The pfd's reset edge can stall ngspice at a 10 ps step, and source stepping
# alone can meet a singular matrix at some levels. A transient that fails is
# repeated with a direct first iteration, then with a 2 ps step.
ATTEMPTS = [
    ("optran 0 0 1 50p 100n 0", 5e-12),
    ("optran 1 0 1 50p 100n 0", 5e-12),
    ("optran 0 0 1 50p 100n 0", 2e-12),
    ("optran 1 0 1 50p 100n 0", 2e-12),
]

# The drivers start with both switches on, because the operating point with
# every switch off has floating nodes that ngspice reaches only by gmin stepping.
START = 0.2e-9

# Off branches leave internal nodes between two off devices, which the
# BSIM-CMG models give no conductance, so every node gets 1 Tohm to ground.
RSHUNT = 1e12

# Find dc operating points by a direct iteration, then source stepping. Gmin
# stepping on this circuit prints singular-matrix warnings, which void a run.
OPERATING_POINT = "optran 1 0 1 50p 100n 0"

# Leakage is the mean current into vctrl late in the last cycle, with every switch open.
IDLE = [2e-9, 0.2e-9]

# Small dc steps converge from the point before, where large ones need gmin stepping.
DC_POINTS = 17
QUARTER = (DC_POINTS - 1) // 4


def window(env):
    """Return the low, middle and high vctrl of the pump window."""
    return [0.15, env["vdd"] / 2, env["vdd"] - 0.15]


def code_sources(code, vdd):
    """Return the code bit sources for one code."""
    return "\n".join(f"vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(8))


def kit_inverter():
    """Return an inverter of kit devices the size of INVx1."""
    return """.subckt kinv in out vdd vss
Nn out in vss vss nmos_lvt nfin=3
Np out in vdd vdd pmos_lvt nfin=3
.ends
"""


def pfd_enable(vdd):
    """Return the source that holds the PFD in reset at the operating point and releases it at START.

    With en high from the start, the operating point can settle the PFD's reset loop
    half way between the rails, and the first edges then resolve it at a step that
    ngspice cannot take.
    """
    return f"vpe pfd_en 0 pwl(0 0 {START:.4g} 0 {START + 20e-12:.4g} {vdd})"


def drivers(env, use_pfd, suffix):
    """Return the sources that give up, upb, dn and dnb at zero phase error."""
    vdd = env["vdd"]
    edge = "10p 10p"
    if use_pfd:
        return f"""vref refsrc 0 pulse(0 {vdd} {EDGE} {edge} {PERIOD / 2} {PERIOD})
vfb fbsrc 0 pulse(0 {vdd} {EDGE} {edge} {PERIOD / 2} {PERIOD})
xref1 refsrc refmid vdd 0 kinv
xref2 refmid ref vdd 0 kinv
xfb1 fbsrc fbmid vdd 0 kinv
xfb2 fbmid fb vdd 0 kinv
{pfd_enable(vdd)}
xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd{suffix}
"""
    lines = []
    for name, high in [("up", True), ("upb", False), ("dn", True), ("dnb", False)]:
        low, peak = (0, vdd) if high else (vdd, 0)
        points = [(0, peak), (START, peak), (START + 10e-12, low)]
        for cycle in range(CYCLES):
            rise = EDGE + cycle * PERIOD
            points += [(rise, low), (rise + 10e-12, peak), (rise + 10e-12 + PULSE_WIDTH, peak),
                       (rise + 20e-12 + PULSE_WIDTH, low)]
        pwl = " ".join(f"{time:.4g} {level}" for time, level in points)
        lines += [f"v{name} {name}src 0 pwl({pwl})",
                  f"x{name}1 {name}src {name}mid vdd 0 kinv",
                  f"x{name}2 {name}mid {name} vdd 0 kinv"]
    return "\n".join(lines) + "\n"


def dc_deck(env, cells):
    """Return the deck that sweeps vctrl with up alone and with up and down at each code.

    The down current is taken as the difference, because a sweep with every up
    switch open leaves floating nodes that ngspice solves only slowly.
    """
    vdd = env["vdd"]
    low, _, high = window(env)
    step = (high - low) / (DC_POINTS - 1)
    control = ["set wr_singlescale", "set wr_vecnames"]
    modes = {"up": (vdd, 0, 0, vdd), "both": (vdd, 0, vdd, 0)}
    for code in DC_CODES:
        for bit in range(8):
            control.append(f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}")
        for mode, levels in modes.items():
            for source, level in zip(["vup", "vupb", "vdn", "vdnb"], levels):
                control.append(f"alter {source} dc = {level}")
            control.append(f"dc vx {low} {high + step / 2} {step}")
            control.append(f"wrdata dc_{code}_{mode}.txt i(vx)")
            control.append("destroy all")

    return f"""* pump currents
.include {env['header']}
{cells}
.option rshunt={RSHUNT}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
{code_sources(255, vdd)}
vx vctrl 0 {low}
xbias en vref vbot vlo vmid vhi vtop ibias vdd 0 bias
xcp up upb dn dnb code0 code1 code2 code3 code4 code5 code6 code7 ibias vctrl vdd 0 cp
.control
{OPERATING_POINT}
{chr(10).join(control)}
echo dc_done = 1
.endc
.end
"""


def tran_deck(env, cells, suffix, use_pfd, code, level, start, step):
    """Return the deck that integrates the pump charge per reference cycle."""
    vdd = env["vdd"]
    stop = CYCLES * PERIOD
    return f"""* pump charge per cycle
.include {env['header']}
{cells}
{kit_inverter()}
.option rshunt={RSHUNT}
vdd vdd 0 {vdd}
{drivers(env, use_pfd, suffix)}
{code_sources(code, vdd)}
vx vctrl 0 {level}
xbias vdd vref vbot vlo vmid vhi vtop ibias vdd 0 bias{suffix}
xcp up upb dn dnb code0 code1 code2 code3 code4 code5 code6 code7 ibias vctrl vdd 0 cp{suffix}
.tran 1p {stop} 0 {step}
.control
{start}
run
let tend = time[length(time) - 1]
echo tran_end = $&tend
meas tran qlast integ i(vx) from={stop - PERIOD} to={stop}
meas tran qprev integ i(vx) from={stop - 2 * PERIOD} to={stop - PERIOD}
meas tran qidle integ i(vx) from={stop - IDLE[0]} to={stop - IDLE[1]}
print qlast
print qprev
print qidle
.endc
.end
"""


def read_dc(folder, name):
    """Return the current into vctrl of one dc sweep."""
    data = spice.read_wrdata(folder / f"{name}.txt")
    columns = [column for column in data if column.lower().startswith("i(")]
    if not columns:
        raise spice.SpiceError(f"no current in {name}.txt")
    return data[columns[0]]


def measure_currents(env, cells, folder):
    """Run the dc deck and return up and down currents by code, at the window points."""
    figures = spice.run(dc_deck(env, cells), folder, "dc", timeout=1200)
    if figures.get("dc_done") != 1:
        raise spice.SpiceError("dc deck did not finish")
    currents = {}
    for code in DC_CODES:
        up = read_dc(folder, f"dc_{code}_up")
        down = up - read_dc(folder, f"dc_{code}_both")
        if len(up) != DC_POINTS or len(down) != DC_POINTS:
            raise spice.SpiceError(f"dc sweep at code {code} has the wrong length")
        currents[code] = (up[::QUARTER], down[::QUARTER])
    return currents


def cell_texts(env):
    """Return the netlist text of the cells and whether the pfd is among them."""
    text = Path(env["netlist"]).read_text()
    parts = []
    for line in text.splitlines():
        if line.lower().startswith(".include"):
            path = Path(line.split(None, 1)[1].strip().strip('"'))
            parts.append(path.read_text())
        else:
            parts.append(line)
    joined = "\n".join(parts)
    use_pfd = ".subckt pfd " in joined.lower()
    return joined, use_pfd


def suffix_of(sign, seed):
    """Return the subcircuit suffix of one offset sign and seed."""
    return f"_o{'p' if sign > 0 else 'm'}" + (f"_s{seed}" if seed is not None else "")


def main():
    env = spice.corner()
    folder = env["dir"]
    vdd, rfac = env["vdd"], env["rfac"]
    cells, use_pfd = cell_texts(env)
    levels = window(env)
    workers = WORKERS
    print(f"cp bench at {env['corner']}: vdd {vdd} V, rfac {rfac}, "
          f"{'pfd cell' if use_pfd else 'own pulse drivers'} on the pump inputs", flush=True)

    def charge(job):
        sign, seed, code, index = job
        suffix = suffix_of(sign, seed)
        name = f"q{suffix}_c{code}_l{index}"
        rng = cpmeasure.seeded(seed) if seed is not None else None
        text = cpmeasure.add_mismatch(cells, rng, suffix, sign=sign)
        for attempt, (start, step) in enumerate(ATTEMPTS):
            deck = tran_deck(env, text, suffix, use_pfd, code, levels[index], start, step)
            try:
                figures = spice.run(deck, folder / f"{name}_{attempt}", name,
                                    stop=CYCLES * PERIOD, timeout=1200)
                break
            except spice.SpiceError as error:
                if attempt == len(ATTEMPTS) - 1:
                    raise
                print(f"{name} failed ({error}), trying the next start-up and step", flush=True)
        for key in ("qlast", "qprev", "qidle"):
            if key not in figures:
                raise spice.SpiceError(f"{name}: no {key}")
        return job, figures["qlast"], figures["qprev"], figures["qidle"] / (IDLE[0] - IDLE[1])

    def report(job, last, previous):
        sign, seed, code, index = job
        print(f"{'seed ' + str(seed) if seed is not None else 'offsets only'}, sign {sign:+d}, "
              f"code {code}, vctrl {levels[index]:.3f} V: {last * 1e15:+.3f} fC a cycle "
              f"({previous * 1e15:+.3f} fC the cycle before)", flush=True)

    # Sweep currents on nominal devices beside the offset-only charge runs
    offset_jobs = [(sign, None, code, index) for sign in (+1, -1)
                   for code in SPE_CODES for index in range(len(levels))]
    charges = {}
    leaks = []
    with ThreadPoolExecutor(workers) as pool:
        dc_run = pool.submit(measure_currents, env, cpmeasure.add_mismatch(cells, None, ""),
                             folder / "dc")
        for job, last, previous, leak in pool.map(charge, offset_jobs):
            charges[job] = last
            leaks.append(leak)
            report(job, last, previous)
        currents = dc_run.result()

    # Run the seeds in the hurting direction of each code and level
    hurting = {}
    for (sign, _, code, index), last in charges.items():
        if (code, index) not in hurting or abs(last) > abs(charges[(hurting[(code, index)], None, code, index)]):
            hurting[(code, index)] = sign
    seed_jobs = [(hurting[(code, index)], seed, code, index) for seed in cpmeasure.SEEDS
                 for code in SPE_CODES for index in range(len(levels))]
    with ThreadPoolExecutor(workers) as pool:
        for job, last, previous, leak in pool.map(charge, seed_jobs):
            charges[job] = last
            leaks.append(leak)
            report(job, last, previous)

    # Currents against nominal
    worst_match = 0.0
    worst_error = 0.0
    for code, (up, down) in currents.items():
        target = cpmeasure.nominal_current(code, vdd, rfac)
        for value_up, value_down in zip(up, down):
            worst_match = max(worst_match, cpmeasure.mismatch_pct(value_up, value_down))
            for value in (value_up, value_down):
                error = 100 * (value / target - 1)
                if abs(error) > abs(worst_error):
                    worst_error = error
    up255, down255 = currents[255]
    print(f"code 255 asks for {cpmeasure.nominal_current(255, vdd, rfac) * 1e6:.1f} uA: "
          f"up {up255[0] * 1e6:.1f} to {up255[-1] * 1e6:.1f} uA, "
          f"down {down255[0] * 1e6:.1f} to {down255[-1] * 1e6:.1f} uA over the window", flush=True)

    # Static phase error from the charge and the pump current at that level
    errors = {}
    for (sign, seed, code, index), last in charges.items():
        position = [0, 2, 4][index]
        icp = (currents[code][0][position] + currents[code][1][position]) / 2
        errors[(sign, seed, code, index)] = cpmeasure.static_phase_error(last, icp)
    worst = max(errors, key=lambda key: abs(errors[key]))
    print(f"largest static phase error at code {worst[2]}, vctrl {levels[worst[3]]:.3f} V, "
          f"seed {worst[1]}, sign {worst[0]:+d}", flush=True)

    print(f"spe_ps = {errors[worst] * 1e12:.3f}")
    print(f"match_pct = {worst_match:.3f}")
    print(f"current_error_pct = {worst_error:.3f}")
    print(f"i255_up_ua = {min(up255[0], up255[-1]) * 1e6:.3f}")
    print(f"i255_dn_ua = {min(down255[0], down255[-1]) * 1e6:.3f}")
    print(f"leak_pa = {cpmeasure.worst_signed(leaks) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, OSError, ValueError) as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
