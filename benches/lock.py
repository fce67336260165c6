#!/usr/bin/env python3
"""Closed-loop lock run"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ferry import calibration, loop, measure, spice  # noqa: E402
from ferry.calibration import band_bits, run_with_steps  # noqa: E402

DIVIDE = 32
PHASE_STEP = 300e-12
CHECK_OFFSET = 20e-12
ENABLE = 80e-9
SETTLE = 300e-9
WINDOW = 64e-9
CHECK_CYCLES = 10
CHECK_START = 12e-9
KICK_TIME = 100e-12
SETTLE_BAND = 5e-12
LOCK_BAND = 5e-12
FREQUENCY_TOLERANCE = 1e-3
BIAS_LINES = ["ibias", "xcp.vbp", "xbias.vg"]
SUPPLY_SIDE = {"xcp.vbp", "xbias.vg"}

# Each transistor run retries with a smaller step after ngspice stops with "timestep
# too small", which the kit's models do now and then at a fixed step. The settling runs
# do not, because at 1 ps the 450 ns settling run takes about an hour, past the bench's
# time limit, so a stop there fails the bench at once.
BEHAVIOURAL_STEPS = ["2.5p"]
TRANSISTOR_STEPS = calibration.TRANSISTOR_STEPS

# The pump's bias lines take about 50 ns to settle after power-up, so the PFD is
# released only after ENABLE in the settling run. The check run presets them and
# waits CHECK_START for the rest of the loop to start.

# Ramp the supplies from zero, because the dynamic divider has no DC operating point.
RAMP_SUPPLY = "vsup vdd 0 pwl(0 0 20p {vdd})"
RAMP_PLL = "vpll vddpll 0 pwl(0 0 20p {vdd})"


def includes(env):
    root = Path.cwd()
    return (calibration.includes(env)
            + f".include {root / 'build/netlist/div32.spice'}\n"
            + f".include {root / 'build/netlist/ferry_pll.spice'}\n")


def inverter_subckt():
    return (".subckt drive_inv a y vdd vss\n"
            "Nlp y a vdd vdd pmos_lvt nfin=4\n"
            "Nln y a vss vss nmos_lvt nfin=4\n"
            ".ends drive_inv\n")


def code_levels(code):
    return ["vdd" if (code >> bit) & 1 else "low" for bit in range(8)]


def choose_presets(env, reference):
    """Pick the band, pump code and locked vctrl as calibration would, and fit the band's curve."""
    target = DIVIDE * reference
    middle = calibration.middle_tap_bands(env)
    for band, frequency in enumerate(middle):
        print(f"band {band} at the middle tap: {frequency / 1e9:.3f} GHz")
    band = int(np.argmin(np.abs(middle - target)))
    levels, curve = calibration.band_curve(env, band, "gain")
    kvco = calibration.trim_gain(levels, curve)
    code = loop.pump_code(kvco)
    vctrl, slope = calibration.locked_point(levels, curve, target)
    # Keep the model linear about the locked point: a negative curvature term stops the
    # behavioural oscillator in ngspice, and over the few tens of mV that the loop moves
    # the curvature changes the frequency by under 0.05 %.
    local = (target, slope, 0.0)
    print(f"band {band}, gain {kvco / 1e9:.3f} GHz/V, pump code {code}, vctrl {vctrl:.4f} V")
    return band, code, vctrl, kvco, local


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
    """Deck of the whole loop on transistors, from the given vctrl, C1 and bias voltages."""
    band, code = presets["band"], presets["code"]
    vctrl, vc1 = start
    bits = ["vdd" if bit else "low" for bit in band_bits(band)]
    c1 = lf_c1_node()
    lines = [f"* whole loop on transistors {name}", includes(env), inverter_subckt(),
             RAMP_SUPPLY, "vlow low 0 0", RAMP_PLL, "ven en 0 pwl(0 0 40p 0 60p {vdd})",
             "vsettle settle 0 pwl(0 0 20p {vdd})", pfd_enable(enable)]
    lines += reference_source(env, reference, delay)
    lines += [("xpll ref clk_p clk_n fb div4 div16 en pfd_en settle " + " ".join(bits) + " "
               + " ".join(code_levels(code)) + " low low low low low vddpll 0 ferry_pll"),
              "cp clk_p 0 {20f}", "cn clk_n 0 {20f}", "cw2 fb 0 {cwire}",
              "xl1 fb fbl vdd 0 drive_inv", "xl2 div4 div4l vdd 0 drive_inv",
              "xl3 div16 div16l vdd 0 drive_inv",
              f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xlf.{c1})={vc1:.6f}",
              bias_presets(presets["bias"], "xpll.")]
    lines += tail(name, stop, step, ["v(ref)", "v(fb)", "v(clk_p)", "v(xpll.vctrl)",
                                     f"v(xpll.xlf.{c1})", "i(vpll)"])
    return "\n".join(lines)


def bias_presets(bias, prefix):
    """Return the .ic line that starts the pump's slow bias lines where the settling run left them.

    The lines hold 1 pF each and take about 50 ns to charge from zero. The supply is zero
    at the operating point, so the lines tied to vdd by their capacitors start that far
    below their settled value and reach it as the supply ramps up.
    """
    return ".ic " + " ".join(f"v({prefix}{node})={value:.6f}" for node, value in bias.items())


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
              f"xdiv phase fb vddpll 0 div32_behav fcenter={fcenter:.6e} offset=0",
              "xl1 fb fbl vdd 0 drive_inv", "cw2 fb 0 {cwire}",
              f".ic v(vctrl)={vctrl:.6f} v(xlf.{c1})={vctrl:.6f} v(phase)=0"]
    lines += tail(name, stop, step, ["v(ref)", "v(fb)", "v(vctrl)", f"v(xlf.{c1})", "i(vpll)"]
                  + [f"v({node})" for node in BIAS_LINES])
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
    # Measure reference edges that lie half a period or more before the stop, so that
    # each one's fb edge is in the record, and the fb edges within half a period of them.
    window_end = stop - period / 2
    window_ref = measure.edges_in(edges, window_end - WINDOW, window_end)
    if window_ref.size < 4:
        raise measure.MeasureError("too few reference edges in the settling run's window")
    window_fb = measure.edges_in(measure.crossings(wave["time"], wave["v(fb)"], vdd / 2),
                                 window_ref[0] - period / 2, window_ref[-1] + period / 2)
    locked, window_error = measure.lock_decision(window_ref, window_fb, period, LOCK_BAND, FREQUENCY_TOLERANCE)
    c1 = [name for name in wave if name.startswith("v(xlf.")][0]
    bias = {node: wave[f"v({node})"][-1] - (vdd if node in SUPPLY_SIDE else 0.0) for node in BIAS_LINES}
    result = {"locked": locked, "cpu": cpu, "errors": errors, "bias": bias,
              "vctrl": wave["v(vctrl)"][-1], "vc1": wave[c1][-1]}
    print(f"settling run: phase error {errors[0] * 1e12:.1f} ps after the step, "
          f"{errors[-1] * 1e12:.2f} ps at the end, locked {locked}")
    if locked:
        result["spe"] = float(np.mean(window_error))
        result["settling"] = measure.settling_time(edges, errors, SETTLE_BAND, step_edge)
    return result


def open_loop_frequency(wave, vdd, window):
    """Return the clock frequency and the mean vctrl of an open-loop run over the window."""
    clock = measure.edges_in(measure.crossings(wave["time"], wave["v(clk_p)"], vdd / 2), *window)
    if clock.size < 16:
        raise spice.SpiceError("too few clock edges in the open-loop run")
    inside = (wave["time"] >= clock[0]) & (wave["time"] <= clock[-1])
    return (clock.size - 1) / (clock[-1] - clock[0]), float(np.mean(wave["v(xpll.vctrl)"][inside]))


def check_run(env, reference, presets, settled):
    """Run ten reference cycles on transistors alone, started in lock with a small extra phase error."""
    vdd = env["vdd"]
    period = 1 / reference
    presets = dict(presets, bias=settled["bias"])
    deck = lambda start, delay, enable, stop, name: (lambda step: transistor_deck(
        env, reference, presets, start, delay, enable, stop, step, name))
    probe_stop = CHECK_START + 1.5 * period

    # The supply ramp kicks vctrl up by about 0.1 V, and that charge then spreads into C1
    # over some 20 ns. Start vctrl and C1 lower by the kick that each takes in the first
    # KICK_TIME, so that the filter is level when the PFD is released. Move both by the
    # frequency error of the open transistor loop as well, which is the fit error of the
    # behavioural oscillator.
    target = np.array([settled["vctrl"], settled["vc1"]])
    run_with_steps(deck(target, 1e-9, None, probe_stop, "check_trim"), TRANSISTOR_STEPS, env,
                   "check_trim", probe_stop)
    wave = spice.read_wrdata(env["dir"] / "check_trim.dat")
    time = wave["time"]
    c1 = [name for name in wave if name.startswith("v(xpll.xlf.")][0]
    kick = np.array([np.interp(KICK_TIME, time, wave["v(xpll.vctrl)"]),
                     np.interp(KICK_TIME, time, wave[c1])]) - target
    window = (CHECK_START - period, probe_stop)
    frequency, control = open_loop_frequency(wave, vdd, window)
    error = frequency - presets["kvco"] * (control - target[0]) - DIVIDE * reference
    start = target - kick - error / presets["kvco"]
    print(f"check run: the supply ramp kicks vctrl by {kick[0] * 1e3:.1f} mV and C1 by {kick[1] * 1e3:.2f} mV; "
          f"the open loop runs {error / 1e6:+.1f} MHz from the target at the settled vctrl")

    # Align the reference on the run that starts from the same voltages.
    run_with_steps(deck(start, 1e-9, None, probe_stop, "check_open"), TRANSISTOR_STEPS, env,
                   "check_open", probe_stop)
    wave = spice.read_wrdata(env["dir"] / "check_open.dat")
    frequency, control = open_loop_frequency(wave, vdd, window)
    print(f"check run: from the trimmed start the open loop runs at {frequency / 1e9:.4f} GHz "
          f"with vctrl at {control:.4f} V before the PFD is released")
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
    presets = {"band": band, "code": code, "vctrl": vctrl, "fit": fit, "kvco": kvco}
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
