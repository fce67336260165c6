#!/usr/bin/env python3
"""Closed-loop lock run"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ferry import loop, measure, spice  # noqa: E402

DIVIDE = 32
PHASE_STEP = 300e-12
CHECK_OFFSET = 20e-12
ENABLE = 80e-9
SETTLE = 300e-9
WINDOW = 64e-9
CHECK_CYCLES = 10
CHECK_START = 70e-9
SETTLE_BAND = 5e-12
LOCK_BAND = 5e-12
FREQUENCY_TOLERANCE = 1e-3
TAPS = {"vbot": 0.23, "vlo": 0.36, "vmid": 0.50, "vhi": 0.64, "vtop": 0.77}

# Each run retries with a smaller step after ngspice stops with "timestep too small",
# which the kit's models do now and then at a fixed step.
BEHAVIOURAL_STEPS = ["2.5p", "1p"]
TRANSISTOR_STEPS = ["1p", "0.5p"]

# The pump's bias lines take about 50 ns to settle after power-up, so the PFD is
# released only after ENABLE in the settling run and CHECK_START in the check run.

# Ramp the supplies from zero, because the dynamic divider has no DC operating point.
RAMP_SUPPLY = "vsup vdd 0 pwl(0 0 20p {vdd})"
RAMP_PLL = "vpll vddpll 0 pwl(0 0 20p {vdd})"


def includes(env):
    root = Path.cwd()
    return (f".include {env['header']}\n.include {env['netlist']}\n"
            f".include {root / 'build/netlist/div32.spice'}\n"
            f".include {root / 'build/netlist/ferry_pll.spice'}\n")


def inverter_subckt():
    return (".subckt drive_inv a y vdd vss\n"
            "Nlp y a vdd vdd pmos_lvt nfin=4\n"
            "Nln y a vss vss nmos_lvt nfin=4\n"
            ".ends drive_inv\n")


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(3)]


def code_levels(code):
    return ["vdd" if (code >> bit) & 1 else "low" for bit in range(8)]


def run_with_steps(deck_for, steps, env, name, stop):
    """Run a deck at the first maximum step that ngspice finishes, and return its CPU seconds."""
    for step in steps:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            spice.run(deck_for(step), env["dir"], name, stop=stop, timeout=7200)
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
            print(f"{name}: timestep too small at a {step} step, running again")
            continue
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    raise spice.SpiceError(f"{name}: no step given")


def oscillator_deck(env, band, vctrl, name):
    """Deck of one oscillator with its buffer and a divider-sized load."""
    bits = ["{vdd}" if bit else "0" for bit in band_bits(band)]
    lines = [f"* oscillator point {name}", includes(env),
             "vsup vdd 0 {vdd}",
             "ven en 0 pwl(0 0 40p 0 60p {vdd})",
             f"vband0 band0 0 {bits[0]}", f"vband1 band1 0 {bits[1]}", f"vband2 band2 0 {bits[2]}",
             f"vctl ctl 0 {vctrl:.6f}",
             "xvco ctl band0 band1 band2 en out div vdd 0 vco",
             "xbuf out clkp clkn vdd 0 clkbuf",
             "cp clkp 0 {20f}", "cn clkn 0 {20f}",
             "Ndn divl div 0 0 nmos_lvt nfin=2",
             "Ndp divl div vdd vdd pmos_lvt nfin=2"]
    stop = 6e-9
    lines += [f".tran 1p {stop}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {name}.dat v(out)",
              "let tend = time[length(time)-1]", 'echo "tran_end = $&tend"',
              ".endc", ".end", ""]
    return "\n".join(lines), stop


def oscillator_frequencies(env, points, name):
    """Return the frequency of each (band, vctrl) point from rising edges 8 to 18."""
    frequencies = []
    for index, (band, vctrl) in enumerate(points):
        run_name = f"{name}{index}"
        deck, stop = oscillator_deck(env, band, vctrl, run_name)
        spice.run(deck, env["dir"], run_name, stop=stop)
        wave = spice.read_wrdata(env["dir"] / f"{run_name}.dat")
        edges = measure.crossings(wave["time"], wave["v(out)"], env["vdd"] / 2)
        if edges.size < 19:
            raise spice.SpiceError(f"{run_name}: band {band} at {vctrl:.3f} V gave only {edges.size} edges")
        frequencies.append(10 / (edges[18] - edges[8]))
    return np.array(frequencies)


def choose_presets(env, reference):
    """Pick the band, pump code and locked vctrl as calibration would, and fit the band's curve."""
    vdd = env["vdd"]
    target = DIVIDE * reference
    middle = oscillator_frequencies(env, [(band, TAPS["vmid"] * vdd) for band in range(8)], "bands")
    for band, frequency in enumerate(middle):
        print(f"band {band} at the middle tap: {frequency / 1e9:.3f} GHz")
    band = int(np.argmin(np.abs(middle - target)))
    levels = np.array(sorted(TAPS.values())) * vdd
    curve = oscillator_frequencies(env, [(band, level) for level in levels], "gain")
    kvco = (curve[3] - curve[1]) / (levels[3] - levels[1])
    code = loop.pump_code(kvco)
    if not (curve[0] <= target <= curve[-1]) or np.any(np.diff(curve) <= 0):
        raise spice.SpiceError(f"band {band} does not reach {target / 1e9} GHz between the outer taps")
    fit = np.polynomial.Polynomial.fit(levels, curve, 3)
    roots = [r.real for r in (fit - target).roots()
             if abs(r.imag) < 1e-9 and levels[0] <= r.real <= levels[-1]]
    if len(roots) != 1:
        raise spice.SpiceError("locked vctrl is not unique on the fitted band curve")
    vctrl = roots[0]
    # Keep the model linear about the locked point: a negative curvature term stops the
    # behavioural oscillator in ngspice, and over the few tens of mV that the loop moves
    # the curvature changes the frequency by under 0.05 %.
    local = (target, fit.convert().deriv(1)(vctrl), 0.0)
    print(f"band {band}, gain {kvco / 1e9:.3f} GHz/V, pump code {code}, vctrl {vctrl:.4f} V")
    return band, code, vctrl, kvco, tuple(local)


def lf_c1_node():
    """Return the name of the R1 to C1 junction inside the filter cell."""
    text = (Path.cwd() / "build/netlist/lf.spice").read_text()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and "7.3p" in line:
            nodes = [node for node in fields[1:3] if node != "vss"]
            if len(nodes) == 1:
                return nodes[0]
    raise spice.SpiceError("no C1 of 7.3 pF found in the filter netlist")


def reference_source(env, reference, delay):
    period = 1 / reference
    return [f"vref refsrc 0 pulse(0 {{vdd}} {delay:.6e} 10p 10p {period / 2 - 10e-12:.6e} {period:.6e})",
            "xd1 refsrc refmid vdd 0 drive_inv",
            "xd2 refmid ref vdd 0 drive_inv",
            "cw1 ref 0 {cwire}", "cw3 refmid 0 {cwire}"]


def pfd_enable(enable):
    if enable is None:
        return "vpe pfd_en 0 0"
    return f"vpe pfd_en 0 pwl(0 0 {enable:.6e} 0 {enable + 20e-12:.6e} {{vdd}})"


def tail(name, stop, step, vectors):
    return [".option klu", f".save {' '.join(vectors)}",
            f".tran 0.5p {stop:.6e} 0 {step}",
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {name}.dat {' '.join(vectors)}",
            "let tend = time[length(time)-1]", 'echo "tran_end = $&tend"',
            ".endc", ".end", ""]


def transistor_deck(env, reference, presets, start, delay, enable, stop, step, name):
    """Deck of the whole loop on transistors, from the given vctrl and C1 voltages."""
    band, code = presets["band"], presets["code"]
    vctrl, vc1 = start
    bits = ["vdd" if bit else "low" for bit in band_bits(band)]
    lines = [f"* whole loop on transistors {name}", includes(env), inverter_subckt(),
             RAMP_SUPPLY, "vlow low 0 0", RAMP_PLL, "ven en 0 pwl(0 0 40p 0 60p {vdd})",
             pfd_enable(enable)]
    lines += reference_source(env, reference, delay)
    lines += [("xpll ref clk_p clk_n fb div4 div16 en pfd_en " + " ".join(bits) + " "
               + " ".join(code_levels(code)) + " low low low low low vddpll 0 ferry_pll"),
              "cp clk_p 0 {20f}", "cn clk_n 0 {20f}", "cw2 fb 0 {cwire}",
              "xl1 fb fbl vdd 0 drive_inv", "xl2 div4 div4l vdd 0 drive_inv",
              "xl3 div16 div16l vdd 0 drive_inv",
              f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xlf.{lf_c1_node()})={vc1:.6f}"]
    lines += tail(name, stop, step, ["v(ref)", "v(fb)", "v(clk_p)", "v(xpll.vctrl)",
                                     f"v(xpll.xlf.{lf_c1_node()})", "i(vpll)"])
    return "\n".join(lines)


def behavioural_deck(env, reference, presets, delay, enable, stop, step, name):
    """Deck of the loop with the fitted oscillator and divider models, pump side on transistors."""
    code, vctrl = presets["code"], presets["vctrl"]
    fcenter, kslope, kcurve = presets["fit"]
    root = Path.cwd()
    c1 = lf_c1_node()
    lines = [f"* loop with behavioural oscillator and divider {name}", includes(env), inverter_subckt(),
             f".include {root / 'build/netlist/models/vco_behav.spice'}",
             f".include {root / 'build/netlist/models/div_behav.spice'}",
             RAMP_SUPPLY, "vlow low 0 0", RAMP_PLL, "ven en 0 pwl(0 0 40p 0 60p {vdd})",
             pfd_enable(enable)]
    lines += reference_source(env, reference, delay)
    lines += ["xbias vddpll vref vbot vlo vmid vhi vtop ibias vddpll 0 bias",
              "xpfd ref fb pfd_en up upb dn dnb vddpll 0 pfd",
              "xcp up upb dn dnb " + " ".join(code_levels(code)) + " ibias vctrl vddpll 0 cp",
              "xlf vctrl vbot vlo vmid vhi vtop low low low low low 0 vddpll lf",
              f"xvco vctrl en phase ring vddpll 0 vco_behav fcenter={fcenter:.6e} "
              f"vcenter={vctrl:.6f} kslope={kslope:.6e} kcurve={kcurve:.6e} edges=0",
              "xdiv phase fb vddpll 0 div32_behav offset=0",
              "xl1 fb fbl vdd 0 drive_inv", "cw2 fb 0 {cwire}",
              f".ic v(vctrl)={vctrl:.6f} v(xlf.{c1})={vctrl:.6f} v(phase)=0"]
    lines += tail(name, stop, step, ["v(ref)", "v(fb)", "v(vctrl)", f"v(xlf.{c1})", "i(vpll)"])
    return "\n".join(lines)


def align_reference(env, wave, after, lead, reference):
    """Return the source delay and PFD enable time that put a reference edge lead ahead of fb."""
    vdd = env["vdd"]
    period = 1 / reference
    feedback = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2)
    edges = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    if feedback[feedback > after].size == 0 or edges.size == 0:
        raise spice.SpiceError("no feedback or reference edge in the open-loop run")
    driver = edges[0] - (1e-9 + 5e-12)
    first = feedback[feedback > after][0]
    target = first - lead
    delay = (target - driver - 5e-12) % period
    return delay, target - 1e-9, target


def phase_errors(wave, vdd, start, stop):
    """Pair each reference edge in [start, stop) with the nearest feedback edge."""
    reference = measure.edges_in(measure.crossings(wave["time"], wave["v(ref)"], vdd / 2), start, stop)
    feedback = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2)
    return reference, measure.nearest_errors(reference, feedback)


def settling_run(env, reference, presets):
    """Settle a 300 ps reference phase step with the behavioural oscillator and divider."""
    vdd = env["vdd"]
    period = 1 / reference
    deck = lambda delay, enable, stop, name: (lambda step: behavioural_deck(
        env, reference, presets, delay, enable, stop, step, name))
    probe_stop = ENABLE + 2 * period
    run_with_steps(deck(1e-9, None, probe_stop, "settle_open"), BEHAVIOURAL_STEPS, env, "settle_open", probe_stop)
    wave = spice.read_wrdata(env["dir"] / "settle_open.dat")
    delay, enable, step_edge = align_reference(env, wave, ENABLE, PHASE_STEP, reference)
    stop = step_edge + SETTLE + WINDOW + period / 2
    cpu = run_with_steps(deck(delay, enable, stop, "settle"), BEHAVIOURAL_STEPS, env, "settle", stop)
    wave = spice.read_wrdata(env["dir"] / "settle.dat")

    edges, errors = phase_errors(wave, vdd, step_edge - period / 4, stop)
    np.savetxt(env["dir"] / "settle_phase_error.txt", np.column_stack([edges, errors]),
               header="reference edge (s), feedback minus reference (s)")
    window_start = stop - period / 2 - WINDOW
    window_ref = measure.edges_in(edges, window_start, stop)
    window_fb = measure.edges_in(measure.crossings(wave["time"], wave["v(fb)"], vdd / 2),
                                 window_start - period / 2, stop - period / 2)
    locked, window_error = measure.lock_decision(window_ref, window_fb, period, LOCK_BAND, FREQUENCY_TOLERANCE)
    c1 = [name for name in wave if name.startswith("v(xlf.")][0]
    result = {"locked": locked, "cpu": cpu, "errors": errors,
              "vctrl": wave["v(vctrl)"][-1], "vc1": wave[c1][-1]}
    print(f"settling run: phase error {errors[0] * 1e12:.1f} ps after the step, "
          f"{errors[-1] * 1e12:.2f} ps at the end, locked {locked}")
    if locked:
        result["spe"] = float(np.mean(window_error))
        result["settling"] = measure.settling_time(edges, errors, SETTLE_BAND, step_edge)
    return result


def check_run(env, reference, presets, settled):
    """Run ten reference cycles on transistors alone, started in lock with a small extra phase error."""
    vdd = env["vdd"]
    period = 1 / reference
    target = np.array([settled["vctrl"], settled["vc1"]])
    deck = lambda start, delay, enable, stop, name: (lambda step: transistor_deck(
        env, reference, presets, start, delay, enable, stop, step, name))
    probe_stop = CHECK_START + 1.5 * period
    run_with_steps(deck(target, 1e-9, None, probe_stop, "check_open"), TRANSISTOR_STEPS, env,
                   "check_open", probe_stop)
    wave = spice.read_wrdata(env["dir"] / "check_open.dat")

    # Start lower by the amount that power-up coupling lifts vctrl and C1, so that both
    # sit at their settled values when the PFD is released.
    c1 = [name for name in wave if name.startswith("v(xpll.xlf.")][0]
    reached = np.array([np.interp(CHECK_START, wave["time"], wave["v(xpll.vctrl)"]),
                        np.interp(CHECK_START, wave["time"], wave[c1])])
    start = 2 * target - reached
    print(f"check run: power-up lifts vctrl by {(reached[0] - target[0]) * 1e3:.2f} mV "
          f"and C1 by {(reached[1] - target[1]) * 1e3:.2f} mV, started that much lower")
    lead = settled["spe"] + CHECK_OFFSET
    delay, enable, first = align_reference(env, wave, CHECK_START, lead, reference)
    stop = round((first + (CHECK_CYCLES - 0.25) * period) * 1e12) * 1e-12
    cpu = run_with_steps(deck(start, delay, enable, stop, "check"), TRANSISTOR_STEPS, env, "check", stop)
    wave = spice.read_wrdata(env["dir"] / "check.dat")
    time = wave["time"]

    # count and correction
    last = first + (CHECK_CYCLES - 0.5) * period
    reference_edges = measure.edges_in(measure.crossings(time, wave["v(ref)"], vdd / 2),
                                       first - period / 4, last)
    feedback_edges = measure.edges_in(measure.crossings(time, wave["v(fb)"], vdd / 2),
                                      first - period / 2, last)
    try:
        errors = measure.pair_edges(reference_edges, feedback_edges, period)
        count_ok = reference_edges.size == CHECK_CYCLES
    except measure.MeasureError as error:
        print(f"check run: {error}")
        errors, count_ok = None, False
    # The first reference edge leads fb by more than the settled error, so the pump's
    # net charge across that first pulse pair must raise vctrl.
    control = wave["v(xpll.vctrl)"]
    feedback_first = feedback_edges[feedback_edges > first - period / 2][0]
    step = np.interp(feedback_first + 60e-12, time, control) - np.interp(first - 20e-12, time, control)
    sign_ok = bool(count_ok and step > 0)
    np.savetxt(env["dir"] / "check_phase_error.txt",
               np.column_stack([reference_edges, errors if errors is not None else np.zeros(reference_edges.size)]),
               header="reference edge (s), feedback minus reference (s)")

    # power, spur and duty over the last eight cycles
    window = (first + 1.5 * period, first + 9.5 * period)
    power = measure.mean_power(time, wave["i(vpll)"], vdd, *window)
    clock = measure.edges_in(measure.crossings(time, wave["v(clk_p)"], vdd / 2), *window)
    spur = measure.spur_dbc(clock, reference, cycles=8)
    inside = (time >= window[0]) & (time <= window[1])
    widths = measure.pulse_widths(time[inside], wave["v(clk_p)"][inside], vdd / 2)
    duty = 100 * np.mean(widths) * (clock.size - 1) / (clock[-1] - clock[0])
    if errors is not None:
        print(f"check run: phase error {errors[0] * 1e12:.1f} ps at the start, {errors[-1] * 1e12:.1f} ps "
              f"after {CHECK_CYCLES} cycles, vctrl step {step * 1e3:.2f} mV across the first pulses")
    return {"count_ok": count_ok, "sign_ok": sign_ok, "step": step, "power": power, "spur": spur,
            "duty": duty, "cpu": cpu}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reference", type=float, default=250e6)
    args = parser.parse_args()
    env = spice.corner()
    reference = args.reference
    print(f"lock run at {env['corner']}, {env['vdd']} V, {env['temp']} C, reference {reference / 1e6:.0f} MHz")

    # choose band, code and vctrl
    band, code, vctrl, kvco, fit = choose_presets(env, reference)
    presets = {"band": band, "code": code, "vctrl": vctrl, "fit": fit}
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_preset_v = {vctrl:.4f}")

    # settle the phase step, then check on transistors
    settled = settling_run(env, reference, presets)
    print(f"settle_cpu_s = {settled['cpu']:.1f}")
    if not settled["locked"]:
        print("locked = 0")
        return 0
    checked = check_run(env, reference, presets, settled)
    print(f"check_cpu_s = {checked['cpu']:.1f}")
    print(f"check_count_ok = {int(checked['count_ok'])}")
    print(f"check_sign_ok = {int(checked['sign_ok'])}")
    print(f"check_step_mv = {checked['step'] * 1e3:.3f}")
    print(f"locked = {int(checked['count_ok'] and checked['sign_ok'])}")
    print(f"spe_ps = {settled['spe'] * 1e12:.3f}")
    print(f"settling_ns = {settled['settling'] * 1e9:.2f}")
    print(f"spur_dbc = {checked['spur']:.2f}")
    print(f"power_mw = {checked['power'] * 1e3:.4f}")
    print(f"clock_duty_pct = {checked['duty']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"lock run failed: {error}")
        sys.exit(1)
