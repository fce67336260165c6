#!/usr/bin/env python3
"""Closed-loop lock run"""
import argparse
import atexit
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ferry import calibration, measure, pulsed, spice  # noqa: E402
from ferry.calibration import band_bits, run_with_steps  # noqa: E402
from model import loop, step, trim  # noqa: E402

DIVIDE = loop.DIVIDE
PHASE_STEP = 300e-12
CHECK_OFFSET = 40e-12
STEP_EDGE = 2
WINDOW = 64e-9
CHECK_CYCLES = 10
CHECK_START = 3e-9
WARMUP_CYCLES = 3
BALANCE_RUNS = 3
SETTLE_BAND = 5e-12
LOCK_BAND = 5e-12
FREQUENCY_TOLERANCE = 1e-3
GAIN_WINDOW = (0.5, 2.0)
DRIVER_DELAY = 5e-12

# Run the behavioural decks from a 10 ps maximum step, with a charge tolerance of 1e-17 C
# so that the truncation error check covers the 0.15 fF nodes of the reference drivers
# and the pump side. At ngspice's 1e-14 C those nodes rang under the trapezoidal rule
# at 5 and 10 ps until ngspice stopped with "timestep too small". With that alone the
# 250 MHz runs at tt and ff still stopped at 10 and 5 ps, in the reference driver, the
# PFD's reset or the behavioural divider's source, and ran at 2.5 ps. A truncation error
# tolerance of 3 against ngspice's 7 keeps the steps short enough that the ringing never
# builds up: all six runs of tt, ss and ff went through at 10 ps, for about 20 % more
# steps than 10 ps alone, and the phase errors of the 250 MHz run at tt moved by at most
# 0.04 ps from the 2.5 ps run. A run that stops still goes again at the next step. At 2.5 ps
# one 200 MHz run at ff stopped at a DN edge that a 2 ps step took, and at ff with the
# 16 pF filter a 250 MHz run stopped in the divider's source and ran through at 1 ps, so
# 1 ps is the last resort.
BEHAVIOURAL_STEPS = ["10p", "5p", "2.5p", "2p", "1p"]
BEHAVIOURAL_OPTIONS = "chgtol=1e-17 trtol=3"

# Run the check runs at a 2 ps maximum step, which takes about 40 % less CPU than 1 ps.
# At tt it moved the open-loop frequency by 0.08 % and the gain ratio from 1.22 to 1.24,
# and the open-loop run at the same step calibrates the frequency error away.
CHECK_STEPS = ["2p", "1p"]

# The calibration runs are each their own deck, so they run side by side: all eight bands
# at the middle tap at once, then the other four taps of each reference's band at once.
# The lock run at ff sets the end of the sign-off run, and with two at a time its
# calibration took 12.4 minutes of it.
MIDDLE_WORKERS = 8
TAP_WORKERS = 4

# Nodes of the pump side that the transistor decks start from the operating point of
# the settled pump, because the pump's 1 pF bias lines take some 50 ns to charge.
PRESET_CELLS = ("xbias.", "xcp.")
PRESET_NODES = {"ibias", "vref", "vbot", "vlo", "vmid", "vhi", "vtop"}
CPU_TIME = re.compile(r"ngspice_cpu_s = ([0-9.]+)")

# Walk up from the shell that ngspice starts to ngspice itself and print its CPU time.
CPU_SCRIPT = """p=$$
while [ "$p" -gt 1 ] && [ "$(cat /proc/$p/comm)" != ngspice ]; do p=$(awk '{print $4}' /proc/$p/stat); done
awk -v hz="$(getconf CLK_TCK)" '{printf "ngspice_cpu_s = %.2f\\n", ($14 + $15) / hz}' /proc/$p/stat
"""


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
    return ["vdd" if (code >> bit) & 1 else "low" for bit in range(trim.CODE_BITS)]


def cell_text(env):
    """Return the bench's cells with their includes read in."""
    parts = []
    for line in Path(env["netlist"]).read_text().splitlines():
        if line.lower().startswith(".include"):
            parts.append(Path(line.split(None, 1)[1].strip().strip('"')).read_text())
        else:
            parts.append(line)
    return "\n".join(parts)


def phase_detector_gain(env, reference, code, vctrl, name):
    """Return the phase detector gain and the error at which the pump's charge balances.

    A first pulsed run at +-5 ps gives the charge at zero error, from which the balance
    is estimated. A second run adds 5 ps either side of that estimate, which gives the
    gain where the locked loop runs, and runs again where the balance falls outside.
    """
    def run(errors, tag):
        result = pulsed.measure(env["header"], cell_text(env), env["vdd"], env["rfac"], env["cfac"], code, vctrl,
                                reference, env["dir"] / f"kpd{name}{tag}", f"kpd{name}{tag}", errors=errors)
        print("\n".join(pulsed.report(result, f"{name} MHz pulsed run{tag}")))
        return result

    near = run(pulsed.NEAR_ERRORS, "")
    estimate = -near["offset"] / near["near"]
    for attempt in range(BALANCE_RUNS):
        low, high = pulsed.locked_errors(estimate)
        around = run(pulsed.NEAR_ERRORS + (low, high), f"_locked{attempt}")
        estimate = pulsed.balance_error(around["table"], around["offset"])
        if low <= estimate <= high:
            break
        print(f"{name} MHz: the balance at {estimate * 1e12:+.2f} ps lies outside the run's "
              f"{low * 1e12:+.1f} to {high * 1e12:+.1f} ps, so the run goes again around it")
    balance, gain = pulsed.balance(around["table"], around["offset"], low, high)
    print(f"{name} MHz: the pump's charge balances at {balance * 1e12:+.2f} ps, and the step model takes "
          f"Kpd {gain * 1e6:.2f} uA there ({near['near'] * 1e6:.2f} uA near zero, transistor runs in pulses)")
    return gain, balance


def choose_presets(env, reference, middle, name):
    """Pick the band, pump code and locked vctrl as calibration would, from the middle-tap runs."""
    target = DIVIDE * reference
    band = int(np.argmin(np.abs(middle - target)))
    levels, curve = calibration.band_curve(env, band, f"gain{name}_", middle=middle[band], workers=TAP_WORKERS)
    print(f"{name} MHz: band {band} at the five taps: " + " ".join(f"{f / 1e9:.4f}" for f in curve) + " GHz")

    # integer trim as the logic does it
    delta = trim.gain_count(curve[3], reference) - trim.gain_count(curve[1], reference)
    code = trim.pump_code(delta, trim.kcal_for(reference))
    vctrl, slope = calibration.locked_point(levels, curve, target)
    print(f"{name} MHz: band {band}, gain count {delta}, pump code {code}, vctrl {vctrl:.4f} V, "
          f"local gain {slope / 1e9:.3f} GHz/V")
    return {"band": band, "code": code, "vctrl": vctrl, "kvco": slope, "delta": delta, "name": name}


def loop_model(env, reference, presets):
    """Return the step model of the loop at the corner's phase detector gain, filter and ring gain."""
    icp, balance = phase_detector_gain(env, reference, presets["code"], presets["vctrl"], presets["name"])
    presets["balance"] = balance
    netlist = (Path.cwd() / "build/netlist/lf.spice").read_text()
    filter_values = spice.filter_values(netlist, env["rfac"], env["cfac"])
    return step.Loop(icp, presets["kvco"], reference, divide=DIVIDE, **filter_values)


def lf_c1_node():
    """Return the name of the R1 to C1 junction inside the filter cell."""
    text = (Path.cwd() / "build/netlist/lf.spice").read_text()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper() == "C1":
            nodes = [node for node in fields[1:3] if node != "vss"]
            if len(nodes) == 1:
                return nodes[0]
    raise spice.SpiceError("no C1 found in the filter netlist")


def reference_source(reference, delay):
    period = 1 / reference
    return [f"vref refsrc 0 pulse(0 {{vdd}} {delay:.6e} 10p 10p {period / 2 - 10e-12:.6e} {period:.6e})",
            "xd1 refsrc refmid vdd 0 drive_inv",
            "xd2 refmid ref vdd 0 drive_inv",
            "cw1 ref 0 {cwire}", "cw3 refmid 0 {cwire}"]


def stepped_reference(reference, delay, step_edge, phase_step, stop, vdd):
    """Return the reference source whose edges from step_edge on come phase_step early.

    delay places the source's edges as reference_timing gives them, and step_edge is
    the time at the PFD of the first stepped edge.
    """
    period = 1 / reference
    count = int(np.ceil((stop - delay) / period)) + 1
    edges = delay + period * np.arange(count)
    steps = np.where(edges + DRIVER_DELAY + 5e-12 >= step_edge + phase_step - period / 2, -phase_step, 0.0)
    points = pulsed.source_pwl(edges, steps, period, vdd)
    return [f"vref refsrc 0 pwl({points})",
            "xd1 refsrc refmid vdd 0 drive_inv",
            "xd2 refmid ref vdd 0 drive_inv",
            "cw1 ref 0 {cwire}", "cw3 refmid 0 {cwire}"]


def reference_timing(reference, edge, driver=DRIVER_DELAY):
    """Return the source delay and the PFD release that put a reference edge at edge.

    The PFD is released on the falling edge half a period before, as the logic does.
    """
    period = 1 / reference
    delay = (edge - driver - 5e-12) % period
    return delay, edge - period / 2


def pfd_enable(release):
    if release is None:
        return "vpe pfd_en 0 0"
    return f"vpe pfd_en 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})"


def window_clear(release):
    """Hold the phase window's clear until the PFD is released, then keep it low.

    The sequencer pulses the clear every cycle after release, so a pe that this run
    latches at any time after release is one that the sequencer would see.
    """
    if release is None:
        return "vclr clr 0 {vdd}"
    return f"vclr clr 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)"


def tail(name, stop, step_size, vectors, options=""):
    return [f".option klu {options}".strip(), f".save {' '.join(vectors)}",
            f".tran 0.5p {stop:.6e} 0 {step_size}",
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {name}.dat {' '.join(vectors)}",
            "let tend = time[length(time)-1]", 'echo "tran_end = $&tend"',
            "echo", "shell sh ngspice_cpu.sh", ".endc", ".end", ""]


def cpu_seconds(env, name):
    """Return the CPU time that a run's ngspice printed at its end."""
    match = CPU_TIME.search((env["dir"] / f"{name}.log").read_text())
    if not match:
        raise spice.SpiceError(f"{name}: no CPU time in the log")
    return float(match.group(1))


def pump_side(code):
    return ["xbias vddpll vref vbot vlo vmid vhi vtop ibias vddpll 0 bias",
            "xpfd ref fb pfd_en up upb dn dnb vddpll 0 pfd",
            "xcp up upb dn dnb " + " ".join(code_levels(code)) + " ibias vctrl vddpll 0 cp",
            "xlf vctrl vbot vlo vmid vhi vtop low low low low low 0 vddpll lf"]


def supplies():
    return ["vsup vdd 0 {vdd}", "vpll vddpll 0 {vdd}", "vlow low 0 0"]


def behavioural_deck(env, reference, presets, source, release, stop, step_size, name):
    """Deck of the loop with the fitted oscillator and divider models, pump side on transistors.

    It starts from the operating point at full supply, with the filter at the locked
    vctrl and the phase node at zero, so the fb edges fall at (n + 0.75) periods.
    """
    code, vctrl, kvco = presets["code"], presets["vctrl"], presets["kvco"]
    fcenter = DIVIDE * reference
    root = Path.cwd()
    c1 = lf_c1_node()
    lines = [f"* loop with behavioural oscillator and divider {name}", includes(env), inverter_subckt(),
             f".include {root / 'build/netlist/models/vco_behav.spice'}",
             f".include {root / 'build/netlist/models/div_behav.spice'}",
             *supplies(), "ven en 0 {vdd}", pfd_enable(release)]
    lines += source
    lines += pump_side(code)
    lines += [f"xvco vctrl en phase ring vddpll 0 vco_behav fcenter={fcenter:.6e} "
              f"vcenter={vctrl:.6f} kslope={kvco:.6e} kcurve=0 edges=0",
              f"xdiv phase fb vddpll 0 div32_behav fcenter={fcenter:.6e} offset=0.75",
              "xl1 fb fbl vdd 0 drive_inv", "cw2 fb 0 {cwire}",
              # Load the load inverter's output, which rang bare at a 10 ps step
              "cw4 fbl 0 {cwire}",
              f".ic v(vctrl)={vctrl:.6f} v(xlf.{c1})={vctrl:.6f} v(phase)=0"]
    lines += tail(name, stop, step_size, ["v(ref)", "v(fb)", "v(vctrl)", f"v(xlf.{c1})", "v(phase)", "i(vpll)"],
                  BEHAVIOURAL_OPTIONS)
    return "\n".join(lines)


def pump_operating_point(env, reference, presets):
    """Return the operating point of the pump side at the locked vctrl, as {node: volts}."""
    lines = ["* operating point of the pump side", includes(env), inverter_subckt(),
             *supplies(), pfd_enable(None), f"vhold vctrl 0 {presets['vctrl']:.6f}"]
    lines += reference_source(reference, 1e-9)
    lines += pump_side(presets["code"])
    lines += ["vfb fb 0 0", ".option klu", ".control", "op", "print all", ".endc", ".end", ""]
    name = f"pump_op{presets['name']}"
    spice.run("\n".join(lines), env["dir"], name)
    values = {}
    pattern = re.compile(r"^\s*([a-z0-9_.#]+)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
    for line in (env["dir"] / f"{name}.log").read_text().splitlines():
        match = pattern.match(line)
        if match and "#" not in match.group(1):
            values[match.group(1).lower()] = float(match.group(2))
    preset = {node: value for node, value in values.items()
              if node.startswith(PRESET_CELLS) or node in PRESET_NODES}
    if "ibias" not in preset or not any(node.startswith("xcp.") for node in preset):
        raise spice.SpiceError("the pump's operating point gave no bias nodes")
    return preset


def transistor_deck(env, reference, presets, start, source, release, stop, step_size, name):
    """Deck of the whole loop on transistors at full supply, from the given vctrl and C1.

    The pump side starts from its operating point. The ring's enable rises after the
    start, because the ring has no stable operating point while it is enabled.
    """
    band, code = presets["band"], presets["code"]
    vctrl, vc1 = start
    bits = ["vdd" if bit else "low" for bit in band_bits(band)]
    c1 = lf_c1_node()
    lines = [f"* whole loop on transistors {name}", includes(env), inverter_subckt(),
             *supplies(), "ven en 0 {vdd}", "vsettle settle 0 {vdd}",
             pfd_enable(release), window_clear(release)]
    lines += source
    lines += [("xpll ref clk_p clk_n fb div4 div16 en pfd_en settle clr pe " + " ".join(bits) + " "
               + " ".join(code_levels(code)) + " low low low low low vddpll 0 ferry_pll"),
              "cp clk_p 0 {20f}", "cn clk_n 0 {20f}", "cw2 fb 0 {cwire}",
              "xl1 fb fbl vdd 0 drive_inv", "xl2 div4 div4l vdd 0 drive_inv",
              "xl3 div16 div16l vdd 0 drive_inv",
              # Load the load inverters' outputs too. Left bare, the trapezoidal rule rang on
              # them at a 2 ps step (fbl reached 0.74 V) and ngspice stopped with "timestep too small".
              "cw4 fbl 0 {cwire}", "cw5 div4l 0 {cwire}", "cw6 div16l 0 {cwire}",
              # Start the ring from its settled bias, which its vfix filter takes up to about 850 ns to reach
              f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xlf.{c1})={vc1:.6f} v(xpll.xvco.ring0)=0"]
    lines.append(divider_state("xpll.xdiv.", vdd_level=env["vdd"]))
    preset = presets["operating_point"]
    names = sorted(preset)
    for first in range(0, len(names), 8):
        lines.append(".ic " + " ".join(f"v(xpll.{node})={preset[node]:.6f}" for node in names[first:first + 8]))
    lines += tail(name, stop, step_size, ["v(ref)", "v(fb)", "v(clk_p)", "v(xpll.vctrl)",
                                          f"v(xpll.xlf.{c1})", "v(pe)", "i(vpll)"])
    return "\n".join(lines)


def divider_state(prefix, vdd_level):
    """Return the .ic line that gives the TSPC stages one static state.

    Their dynamic nodes float while the clock stands still, so the operating point
    has no solution without them.
    """
    state = {"s1": vdd_level, "a": vdd_level, "b": vdd_level, "x": 0.0, "s2": 0.0, "s3": 0.0}
    return ".ic " + " ".join(f"v({prefix}xd{stage}.{node})={value:.4f}"
                             for stage in range(1, 6) for node, value in state.items())


def phase_errors(wave, vdd, start, stop):
    """Pair each reference edge in [start, stop) with the nearest feedback edge."""
    reference = measure.edges_in(measure.crossings(wave["time"], wave["v(ref)"], vdd / 2), start, stop)
    feedback = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2)
    return reference, measure.nearest_errors(reference, feedback)


def settle_time(model):
    """Return the time from the step after which the model holds a quiet measuring window.

    The window must hold the model's error within half the lock band, which leaves the
    other half for the difference between the model and the settling run.
    """
    quiet = step.quiet_time(model, PHASE_STEP, WINDOW, LOCK_BAND / 2)
    cycles = int(np.ceil(quiet * model.reference))
    print(f"{model.reference / 1e6:.0f} MHz model: a {WINDOW * 1e9:.0f} ns window holds the error within {LOCK_BAND / 2 * 1e12:.1f} ps "
          f"from {quiet * 1e9:.1f} ns after the step; the settling run waits {cycles} cycles")
    return cycles * model.period


def settling_run(env, reference, presets, settle):
    """Settle a 300 ps reference phase step with the behavioural oscillator and divider.

    The PFD is released with fb behind the reference by the pump's balance error, so
    that the pump runs a few cycles in lock before the step.
    """
    vdd = env["vdd"]
    period = 1 / reference
    started = time.monotonic()
    first = (STEP_EDGE + 0.75) * period - presets["balance"]
    step_edge = first + WARMUP_CYCLES * period - PHASE_STEP
    delay, release = reference_timing(reference, first)
    stop = round((step_edge + settle + WINDOW + period / 2) * 1e12) * 1e-12
    source = stepped_reference(reference, delay, step_edge, PHASE_STEP, stop, vdd)
    name = f"settle{presets['name']}"
    print(f"settling run at {reference / 1e6:.0f} MHz: started, {stop * 1e9:.0f} ns of simulated time")
    run_with_steps(lambda size: behavioural_deck(env, reference, presets, source, release, stop, size, name),
                   BEHAVIOURAL_STEPS, env, name, stop)
    cpu = cpu_seconds(env, name)
    wave = spice.read_wrdata(env["dir"] / f"{name}.dat")

    # ring frequency before the release, from the fb edges
    feedback = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2)
    frequency = measure.edge_frequency(feedback, 0.0, release, divide=DIVIDE) - DIVIDE * reference

    edges, errors = phase_errors(wave, vdd, step_edge - period / 4, stop)
    np.savetxt(env["dir"] / f"{name}_phase_error.txt", np.column_stack([edges, errors]),
               header="settling run: reference edge (s), feedback minus reference (s)")

    # Measure reference edges that lie half a period or more before the stop, so that
    # each one's fb edge is in the record.
    window_end = stop - period / 2
    inside = (edges >= window_end - WINDOW) & (edges < window_end)
    window_ref = edges[inside]
    if window_ref.size < 4:
        raise measure.MeasureError("too few reference edges in the settling run's window")
    window_fb = measure.edges_in(feedback, window_ref[0] - period / 2, window_ref[-1] + period / 2)
    locked, window_error = measure.lock_decision(window_ref, window_fb, period, LOCK_BAND, FREQUENCY_TOLERANCE)
    result = {"locked": locked, "cpu": cpu, "edges": edges, "errors": errors, "window": np.nonzero(inside)[0],
              "frequency": frequency, "wall": (time.monotonic() - started) / 60}
    print(f"settling run at {reference / 1e6:.0f} MHz: ended after {result['wall']:.1f} min")
    print(f"settling run at {reference / 1e6:.0f} MHz: ring {frequency / 1e6:+.3f} MHz off before the release, "
          f"phase error {errors[0] * 1e12:.1f} ps at the step, {errors[-1] * 1e12:.2f} ps at the end, locked {locked}")
    if locked:
        result["window_mean"] = float(np.mean(window_error))
        result["settling"] = measure.settling_time(edges, errors, SETTLE_BAND, step_edge)
        result["spur"] = measure.phase_spur_dbc(wave["time"], wave["v(phase)"], reference,
                                                window_ref[0], window_ref[-1])
    return result


def open_loop_frequency(wave, vdd, window):
    """Return the clock frequency of an open-loop run over the window."""
    clock = measure.edges_in(measure.crossings(wave["time"], wave["v(clk_p)"], vdd / 2), *window)
    if clock.size < 16:
        raise spice.SpiceError("too few clock edges in the open-loop run")
    return (clock.size - 1) / (clock[-1] - clock[0])


def check_run(env, reference, presets, model):
    """Run ten reference cycles on transistors alone after a 40 ps step from the pump's balance.

    The PFD is released with fb behind the reference by the balance error and runs a
    few cycles there, because the pump's first pulses after a release carry more charge
    than its periodic state. Then the reference steps 40 ps ahead.
    """
    vdd = env["vdd"]
    period = 1 / reference
    target = DIVIDE * reference
    started = time.monotonic()
    presets = dict(presets, operating_point=pump_operating_point(env, reference, presets))
    deck = lambda start, source, release, stop, name: (lambda size: transistor_deck(
        env, reference, presets, start, source, release, stop, size, name))

    # open loop from the calibrated vctrl
    locked_point = np.array([presets["vctrl"], presets["vctrl"]])
    probe_stop = round((CHECK_START + 1.5 * period + 0.1e-9) * 1e12) * 1e-12
    name = f"check{presets['name']}"
    print(f"check run at {reference / 1e6:.0f} MHz: started with the open-loop run")
    used = run_with_steps(deck(locked_point, reference_source(reference, 1e-9), None, probe_stop, f"{name}_open"),
                          CHECK_STEPS, env, f"{name}_open", probe_stop)
    cpu = cpu_seconds(env, f"{name}_open")
    wave = spice.read_wrdata(env["dir"] / f"{name}_open.dat")
    frequency = open_loop_frequency(wave, vdd, (CHECK_START / 2, probe_stop))
    error = frequency - target
    start = locked_point - error / presets["kvco"]
    print(f"check run at {reference / 1e6:.0f} MHz: the open loop runs at {frequency / 1e9:.4f} GHz, {error / 1e6:+.2f} MHz from the target; "
          f"vctrl and C1 start {-error / presets['kvco'] * 1e3:+.2f} mV off the calibrated point")

    # Move fb by the phase that the frequency change adds from the ring's start, put the
    # first reference edge the balance error ahead of it and the stepped one CHECK_OFFSET more.
    feedback = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2)
    references = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    later = feedback[feedback > CHECK_START + period / 2]
    if later.size == 0 or references.size == 0:
        raise spice.SpiceError("no feedback or reference edge in the open-loop run")
    driver = (references[0] - 1e-9 - 5e-12) % period
    first_fb = later[0] + error / target * later[0]
    first = first_fb - presets["balance"]
    step_edge = first + WARMUP_CYCLES * period - CHECK_OFFSET
    delay, release = reference_timing(reference, first, driver)
    stop = round((step_edge + (CHECK_CYCLES - 0.25) * period) * 1e12) * 1e-12
    source = stepped_reference(reference, delay, step_edge, CHECK_OFFSET, stop, vdd)
    # Start the check at the step that the open-loop run finished, whose frequency it corrects
    run_with_steps(deck(start, source, release, stop, name), CHECK_STEPS[CHECK_STEPS.index(used):], env, name, stop)
    cpu += cpu_seconds(env, name)
    wave = spice.read_wrdata(env["dir"] / f"{name}.dat")
    time_axis = wave["time"]

    # ring frequency before the release
    clock_edges = measure.crossings(time_axis, wave["v(clk_p)"], vdd / 2)
    residual = measure.edge_frequency(clock_edges, CHECK_START / 2, release, least=16) - target
    print(f"check run at {reference / 1e6:.0f} MHz: the ring runs {residual / 1e6:+.3f} MHz off the target before the release")

    # count and correction from the step on
    last = step_edge + (CHECK_CYCLES - 0.5) * period
    reference_edges = measure.edges_in(measure.crossings(time_axis, wave["v(ref)"], vdd / 2),
                                       step_edge - period / 4, last)
    feedback_edges = measure.edges_in(measure.crossings(time_axis, wave["v(fb)"], vdd / 2),
                                      step_edge - period / 2, last + period / 2)
    verdict = measure.lock_check(reference_edges, feedback_edges, clock_edges, period, DIVIDE,
                                 model.gain_per_cycle(), model.r1, model.c1, model.c2, *GAIN_WINDOW)
    try:
        errors = measure.pair_edges(reference_edges, feedback_edges, period)
    except measure.MeasureError:
        errors = None
    if errors is not None:
        np.savetxt(env["dir"] / f"{name}_phase_error.txt", np.column_stack([reference_edges, errors]),
                   header="check run: reference edge (s), feedback minus reference (s)")
        print(f"check run at {reference / 1e6:.0f} MHz: phase error " + " ".join(f"{e * 1e12:.2f}" for e in errors) + " ps")
    print(f"check run at {reference / 1e6:.0f} MHz: {reference_edges.size} reference and {feedback_edges.size} fb edges, "
          f"gain a cycle {verdict['gain']:.3f} against the model's {model.gain_per_cycle():.3f} "
          f"(ratio {verdict['ratio']:.2f}), static error {verdict['static'] * 1e12:.1f} ps")

    # power and duty over the last eight cycles
    window = (step_edge + 1.5 * period, step_edge + 9.5 * period)
    power = measure.mean_power(time_axis, wave["i(vpll)"], vdd, *window)
    clock = measure.edges_in(clock_edges, *window)
    inside = (time_axis >= window[0]) & (time_axis <= window[1])
    widths = measure.pulse_widths(time_axis[inside], wave["v(clk_p)"][inside], vdd / 2)
    duty = 100 * np.mean(widths) * (clock.size - 1) / (clock[-1] - clock[0])

    # phase window flag after release
    released = time_axis > release + period / 2
    window_flag = int(np.max(wave["v(pe)"][released]) > vdd / 2)
    wall = (time.monotonic() - started) / 60
    print(f"check run at {reference / 1e6:.0f} MHz: ended after {wall:.1f} min")
    return {"verdict": verdict, "errors": errors, "edges": reference_edges, "power": power, "duty": duty, "cpu": cpu,
            "window_flag": window_flag, "name": name, "wall": wall, "frequency": residual}


def compare(model, name, edges, measured, static, frequency, folder):
    """Start the model from one run's first error and frequency, save both, and return the error in % of the step."""
    error, modelled = step.model_error(model, measured, static, frequency)
    np.savetxt(folder / f"{name}_model.txt", np.column_stack([edges, measured, modelled]),
               header=f"{name} run against the model: reference edge (s), measured and modelled phase error (s); "
                      f"static error {static:.6e} s and frequency error {frequency:.6e} Hz from the runs")
    print(f"model against the {name} run: {error:.2f} % of the step, from {measured[0] * 1e12:.2f} ps, "
          f"frequency error {frequency / 1e6:+.3f} MHz, static error {static * 1e12:.2f} ps")
    return error


def model_agreement(env, model, settled, checked):
    """Return the larger model error of the settling and check runs, in % of each run's step.

    Both take the static error of the settling run, whose pump and PFD are those of the
    check run, and each its own first error and its ring's frequency before the release.
    """
    suffix = checked["name"][len("check"):]
    errors = [compare(model, f"settling{suffix}", settled["edges"], settled["errors"], settled["spe"],
                      settled["frequency"], env["dir"])]
    if checked["errors"] is None:
        return None
    errors.append(compare(model, f"check{suffix}", checked["edges"], checked["errors"], settled["spe"],
                          checked["frequency"], env["dir"]))
    return measure.worst_magnitude(errors)


def figure_name(name, reference, first):
    """Name a figure as printed: the first reference's plain, the others with their frequency."""
    if first:
        return name
    tag = f"{reference / 1e6:.0f}mhz"
    stem, _, unit = name.rpartition("_")
    if unit in ("ps", "dbc", "mw", "pct", "ns", "s", "min"):
        return f"{stem}_{tag}_{unit}"
    return f"{name}_{tag}"


def report(env, reference, presets, model, settled, checked, first):
    """Print one reference's figures."""
    def show(name, value):
        print(f"{figure_name(name, reference, first)} = {value}")

    print(f"figures at {reference / 1e6:.0f} MHz")
    show("band", presets["band"])
    show("pump_code", presets["code"])
    show("kvco_ghz_per_v", f"{presets['kvco'] / 1e9:.4f}")
    show("vctrl_preset_v", f"{presets['vctrl']:.4f}")
    show("model_gain_per_cycle", f"{model.gain_per_cycle():.4f}")
    show("settle_cpu_s", f"{settled['cpu']:.1f}")
    show("settle_wall_min", f"{settled['wall']:.2f}")
    show("check_cpu_s", f"{checked['cpu']:.1f}")
    show("check_wall_min", f"{checked['wall']:.2f}")
    verdict = checked["verdict"]
    show("check_count_ok", int(verdict["count_ok"]))
    show("check_fit_ratio", f"{verdict['ratio']:.3f}")
    show("settle_locked", int(settled["locked"]))
    show("check_locked", int(verdict["locked"]))
    show("window_flag", checked["window_flag"])
    show("power_mw", f"{checked['power'] * 1e3:.4f}")
    show("clock_duty_pct", f"{checked['duty']:.3f}")
    if settled["locked"]:
        # Take the model's remaining tail off the window's mean
        settled["spe"] = step.settled_error(model, settled["errors"], settled["window"], settled["frequency"])
        print(f"static error at {reference / 1e6:.0f} MHz: {settled['window_mean'] * 1e12:.3f} ps over the window, "
              f"{settled['spe'] * 1e12:.3f} ps with the model's tail taken off, "
              f"{presets['balance'] * 1e12:.3f} ps where the pump's pulsed charge balances")
        show("spe_ps", f"{settled['spe'] * 1e12:.3f}")
        show("settling_ns", f"{settled['settling'] * 1e9:.2f}")
        show("spur_dbc", f"{settled['spur']:.2f}")
        error = model_agreement(env, model, settled, checked)
        if error is None:
            print("model agreement: the check run gave no paired edges, so no figure")
        else:
            show("model_error_pct", f"{error:.2f}")
            ratio = step.gain_ratio_fit(model, checked["errors"], settled["spe"], checked["frequency"])
            print(f"check run at {reference / 1e6:.0f} MHz: the step model follows it best with {ratio:.3f} of its gain a cycle, "
                  f"from its first error and frequency and the settling run's static error")
            show("check_gain_ratio", f"{ratio:.3f}")
    show("locked", int(settled["locked"] and verdict["locked"]))


class Progress:
    """Write to several streams and flush each at once."""

    def __init__(self, *streams):
        self.streams = streams

    def write(self, text):
        for stream in self.streams:
            stream.write(text)
            stream.flush()
        return len(text)

    def flush(self):
        for stream in self.streams:
            stream.flush()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reference", type=float, nargs="+", default=[250e6, 200e6])
    args = parser.parse_args()

    env = spice.corner()
    references = args.reference
    started = time.monotonic()
    env["dir"].mkdir(parents=True, exist_ok=True)

    # Copy every line to progress.log as it is printed, because signoff keeps the
    # bench's output until the bench ends
    sys.stdout = Progress(sys.stdout, open(env["dir"] / "progress.log", "w"))
    (env["dir"] / "ngspice_cpu.sh").write_text(CPU_SCRIPT)
    print(f"lock runs at {env['corner']}, {env['vdd']} V, {env['temp']} C, references "
          + " and ".join(f"{reference / 1e6:.0f} MHz" for reference in references))

    # band choice from one set of middle-tap runs, then each reference's calibration and model
    print("calibration: every band at the middle tap")
    middle = calibration.middle_tap_bands(env, workers=MIDDLE_WORKERS)
    for band, frequency in enumerate(middle):
        print(f"band {band} at the middle tap: {frequency / 1e9:.3f} GHz")

    def calibrated(reference):
        presets = choose_presets(env, reference, middle, f"{reference / 1e6:.0f}")
        model = loop_model(env, reference, presets)
        return reference, presets, model, settle_time(model)

    with ThreadPoolExecutor(len(references)) as pool:
        loops = list(pool.map(calibrated, references))
    print(f"calibration_wall_min = {(time.monotonic() - started) / 60:.2f}")

    # settling and check runs of every reference side by side
    with ThreadPoolExecutor(2 * len(loops)) as pool:
        jobs = [(pool.submit(settling_run, env, reference, presets, settle),
                 pool.submit(check_run, env, reference, presets, model))
                for reference, presets, model, settle in loops]
        results = [(settling.result(), checking.result()) for settling, checking in jobs]
    for index, ((reference, presets, model, _), (settled, checked)) in enumerate(zip(loops, results)):
        report(env, reference, presets, model, settled, checked, index == 0)
    print(f"total_wall_min = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    atexit.register(spice.report_cpu)
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, step.StepError) as error:
        print(f"lock run failed: {error}")
        sys.exit(1)
