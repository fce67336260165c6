"""Phase detector gain in pulses"""
import math
import re
from pathlib import Path

import numpy as np

from ferry import cpmeasure, spice
from model import loop, trim

NEAR_ERRORS = (5e-12, -5e-12)
ERRORS = (2e-12, -2e-12, 5e-12, -5e-12, 10e-12, -10e-12, 20e-12, -20e-12, 50e-12, -50e-12)
WARMUP = 2
CYCLES = 2
EDGE = 10e-12
RELEASE = 0.2e-9
FIRST_EDGE = 0.6e-9
NEAR = 5e-12
FAR = 50e-12
SLOPES = (2e-12, 5e-12, 10e-12, 20e-12, 50e-12)

# Sample the filter a quarter period before each reference edge, where the next pulse
# has not begun even at -50 ps.
SAMPLE_PHASE = -0.25

# A 2 ps error at 30 uA is 0.06 fC, 4 uV on C1, well under the default reltol of a
# 0.35 V node, so the deck tightens reltol and vntol. Tighter abstol and chgtol stopped
# ngspice at the first edge, and reltol 1e-4 failed the operating point at tt.
TOLERANCES = "reltol=1e-5 vntol=1e-8"
MAX_STEP = "20p"

# Without a DC point, ramp to the operating point for 100 ns, because gmin stepping fails here.
# Keep source stepping off, because with it the operating point dropped the .ic on the
# filter and started vctrl near 0 V. A 10 ns ramp left the pump's bias some 60 ns from
# settled at tt. Steps of 0.2 ns failed on the six-bit pump at tt and ss, so the ramp
# takes 50 ps steps, and a run that fails goes again at 0.2 ns, then with a direct
# first iteration.
STARTS = ("optran 0 0 0 50p 100n 0", "optran 0 0 0 0.2n 100n 0", "optran 1 0 0 50p 100n 0")

# Start first from a DC operating point with vctrl held by a source, given to the
# transient as .ic on every node, so that its direct iteration converges at once and
# no ramp runs. Should that iteration fail, ngspice still ramps for 100 ns.
PRESET_START = "optran 1 0 0 50p 100n 0"

# Find the DC point by source stepping at ngspice's default tolerances, because at
# reltol 1e-5 it failed too. It fails on some runs with Sparse and on others with KLU,
# so both are tried. Gmin stepping and ngspice's own transient fallback (by the zero
# optran step) are turned off, because on runs where they failed they took 8 s and over
# a minute, longer than the ramp.
OP_ATTEMPTS = (("", "optran 1 0 1 0 1u 0"), ("klu", "optran 1 0 1 0 1u 0"))

# A zero-error charge may depart from the mean of its neighbouring ones by at most this
# share of the +-5 ps charge difference. A steady drift cancels in each baseline.
BASELINE_SPREAD = 0.25

# The filter must start this close to the vctrl asked for.
START_TOLERANCE = 5e-3

# The applied fb edge must lie this close to its aim at the PFD's inputs.
EDGE_TOLERANCE = 1e-12

# Off branches leave nodes between two off devices, which the BSIM-CMG models give
# no conductance, so every node gets 1 Tohm to ground.
RSHUNT = 1e12

BENCH_NETS = ("refsrc", "refmid", "ref", "fbsrc", "fbmid", "fb", "pfd_en", "clr", "pe",
              "up", "upb", "dn", "dnb", "vref", "vbot", "vlo", "vmid", "vhi", "vtop", "ibias",
              "vctrl", "ring", "ring_div")


class PulsedError(spice.SpiceError):
    """A pulsed run or waveform that cannot give a phase detector gain."""


def schedule(reference, errors=ERRORS, warmup=WARMUP, cycles=CYCLES):
    """Return the reference edges, each cycle's phase error and the blocks as (error, last cycle).

    Every error block stands between two blocks at zero error, whose charges give its baseline.
    """
    if not (math.isfinite(reference) and reference > 0):
        raise PulsedError(f"reference {reference!r} is not a positive frequency")
    if warmup < 1 or cycles < 1:
        raise PulsedError("at least one warm-up cycle and one cycle a block")
    errors = [float(error) for error in errors]
    if not errors or len(set(errors)) != len(errors) or not all(math.isfinite(e) and e != 0 for e in errors):
        raise PulsedError(f"errors {errors} must be finite, distinct and not zero")
    period = 1 / reference
    if max(abs(error) for error in errors) > period / 8:
        raise PulsedError("an error reaches the sample point")
    per_cycle = [0.0] * warmup
    blocks = []
    for error in [0.0] + [value for error in errors for value in (error, 0.0)]:
        per_cycle += [error] * cycles
        blocks.append((error, len(per_cycle) - 1))
    edges = FIRST_EDGE + period * (np.arange(len(per_cycle)) - SAMPLE_PHASE)
    return edges, np.array(per_cycle), blocks


def source_pwl(edges, delays, period, vdd):
    """Return the PWL points of a clock source rising at edges + delays, high half a period."""
    points = [(0.0, 0.0)]
    for edge, delay in zip(edges, delays):
        rise = edge + delay
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def kit_inverter():
    return (".subckt pulsed_inv a y vdd vss\n"
            "Np y a vdd vdd pmos_lvt nfin=3\n"
            "Nn y a vss vss nmos_lvt nfin=3\n"
            ".ends pulsed_inv\n")


def c1_node(cells, suffix=""):
    """Return the R1 to C1 junction inside the filter cell of a cell text."""
    inside = False
    for line in cells.splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == f"lf{suffix}".lower()
        elif head == ".ends":
            inside = False
        elif inside and head == "c1" and len(fields) >= 3:
            nodes = [node for node in fields[1:3] if node.lower() not in ("vss", "0")]
            if len(nodes) == 1:
                return nodes[0]
    raise PulsedError(f"no C1 in a filter cell lf{suffix}")


def cell_filter(cells, suffix, rfac, cfac):
    """Return R1, C1 and C2 of the filter cell of a cell text, with the corner's spread."""
    if suffix:
        lines = []
        for line in cells.splitlines():
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == f"lf{suffix}".lower():
                fields[1] = "lf"
                line = " ".join(fields)
            lines.append(line)
        cells = "\n".join(lines)
    return spice.filter_values(cells, rfac, cfac)


def circuit(title, header, cells, vdd, code, reference, suffix, errors, warmup, cycles, options):
    """Return the PFD, pump, filter and ring gate load with their sources, without analysis."""
    period = 1 / reference
    edges, per_cycle, _ = schedule(reference, errors, warmup, cycles)
    bits = " ".join("vdd" if code >> bit & 1 else "low" for bit in range(trim.CODE_BITS))
    loads = "\n".join(f"cw_{net} {net} 0 {{cwire}}" for net in BENCH_NETS)
    return f"""{title}
.include {header}
{cells}
{kit_inverter()}
.option rshunt={RSHUNT} {options}
vdd vdd 0 {vdd}
vlow low 0 0

* reference and fb through two inverters each
vref refsrc 0 pwl({source_pwl(edges, np.zeros(edges.size), period, vdd)})
vfb fbsrc 0 pwl({source_pwl(edges, per_cycle, period, vdd)})
xref1 refsrc refmid vdd 0 pulsed_inv
xref2 refmid ref vdd 0 pulsed_inv
xfb1 fbsrc fbmid vdd 0 pulsed_inv
xfb2 fbmid fb vdd 0 pulsed_inv

* PFD held in reset at the operating point
vpe pfd_en 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 20e-12:.4e} {vdd})
vclr clr 0 {vdd}

* pump side, filter and ring gate load
xbias vdd vref vbot vlo vmid vhi vtop ibias vdd 0 bias{suffix}
xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd{suffix}
xlw up dn clr pe vdd 0 lockwin{suffix}
xcp up upb dn dnb {bits} ibias vctrl vdd 0 cp{suffix}
xlf vctrl vbot vlo vmid vhi vtop low low low low low 0 vdd lf{suffix}
xvco vctrl low low low low low ring ring_div vdd 0 vco{suffix}
{loads}
"""


def deck(header, cells, vdd, code, vctrl, reference, name, suffix="", errors=ERRORS,
         warmup=WARMUP, cycles=CYCLES, max_step=MAX_STEP, tolerances=TOLERANCES, start=STARTS[0],
         preset=None):
    """Return the deck that runs the PFD, pump and filter through the error schedule.

    The ring is the V-to-I gate load on vctrl, with en, settle and the band bits low,
    so that it does not run. The PFD is released at RELEASE, and the filter starts at
    vctrl on both of its capacitors. A preset operating point ({node: volts}) is given
    as .ic on each of its nodes.
    """
    check_point(vdd, code, vctrl)
    period = 1 / reference
    edges, _, _ = schedule(reference, errors, warmup, cycles)
    stop = sample_times(edges, period)[-1] + 0.05e-9
    node = c1_node(cells, suffix)
    body = circuit(f"* phase detector gain in pulses {name}", header, cells, vdd, code, reference,
                   suffix, errors, warmup, cycles, tolerances)
    held = {"vctrl", f"xlf.{node}".lower()}
    nodes = sorted(key for key in (preset or {}) if key.lower() not in held)
    presets = "".join(".ic " + " ".join(f"v({key})={preset[key]:.9g}" for key in nodes[first:first + 8]) + "\n"
                      for first in range(0, len(nodes), 8))
    return body + f"""{presets}.ic v(vctrl)={vctrl:.6f} v(xlf.{node})={vctrl:.6f}

.save v(ref) v(fb) v(vctrl) v(xlf.{node})
.tran 0.5p {stop:.6e} 0 {max_step}
.control
{start}
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(ref) v(fb) v(vctrl) v(xlf.{node})
let tend = time[length(time)-1]
echo "tran_end = $&tend"
.endc
.end
"""


def operating_point(header, cells, vdd, code, vctrl, reference, folder, name, suffix="", errors=ERRORS,
                    warmup=WARMUP, cycles=CYCLES, timeout=120):
    """Return the DC operating point of the pulsed deck with vctrl held, as {node: volts}.

    The PFD is in reset and both clocks are low, as at the start of the transient.
    """
    check_point(vdd, code, vctrl)
    folder = Path(folder)
    node = f"xlf.{c1_node(cells, suffix)}".lower()
    pattern = re.compile(r"^\s*([a-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
    for attempt, (options, command) in enumerate(OP_ATTEMPTS):
        body = circuit(f"* operating point of the pulsed deck {name}", header, cells, vdd, code, reference,
                       suffix, errors, warmup, cycles, options)
        text = body + f"vhold vctrl 0 {vctrl:.6f}\n.control\n{command}\nop\nprint all\n.endc\n.end\n"
        try:
            spice.run(text, folder, name, timeout=timeout)
            break
        except spice.SpiceError as error:
            if attempt == len(OP_ATTEMPTS) - 1:
                raise
            print(f"{name}: {error}; trying the next way to the operating point", flush=True)

    # Read every node voltage of the print
    log = folder / f"{name}.log"
    if not log.is_file():
        raise PulsedError(f"{name}: no log of the operating point")
    values = {}
    for line in log.read_text().splitlines():
        match = pattern.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if not all(math.isfinite(value) for value in values.values()):
        raise PulsedError(f"{name}: the operating point holds NaN or inf")
    if "ibias" not in values or node not in values or not any(key.startswith("xcp.") for key in values):
        raise PulsedError(f"{name}: the operating point gave no pump, bias or filter nodes")
    return values


def check_point(vdd, code, vctrl):
    """Raise unless the code is a pump code and vctrl lies between the rails."""
    if isinstance(code, bool) or not isinstance(code, int) or not 1 <= code <= trim.CODE_MAX:
        raise ValueError(f"pump code {code!r} is not an integer from 1 to {trim.CODE_MAX}")
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd!r} is not positive")
    if not (isinstance(vctrl, (int, float)) and math.isfinite(vctrl) and 0 < vctrl < vdd):
        raise ValueError(f"vctrl {vctrl!r} does not lie between the rails")


def sample_times(edges, period):
    """Return the sample point before every reference edge and one after the last."""
    edges = np.asarray(edges, dtype=float)
    return np.append(edges, edges[-1] + period) + SAMPLE_PHASE * period


def cycle_charges(time, c1_node, vctrl, edges, period, c1, c2):
    """Return the charge of each cycle, C1 and C2 times their voltage changes from sample to sample.

    Both capacitors are counted, because at the sample point C2 still holds a share of
    the last pulse that R1·C2 has not yet passed to C1.
    """
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (c1_node, vctrl)]
    if time.ndim != 1 or time.size < 2 or any(wave.shape != time.shape for wave in waves):
        raise PulsedError("time, C1 node and vctrl must be equal 1-D arrays")
    if not all(np.all(np.isfinite(array)) for array in [time] + waves):
        raise PulsedError("the filter waveforms hold NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise PulsedError("the time axis does not rise")
    if not all(math.isfinite(value) and value > 0 for value in (c1, c2)):
        raise PulsedError(f"capacitances {c1!r} and {c2!r} must be positive")
    samples = sample_times(edges, period)
    if samples[0] < time[0]:
        raise PulsedError(f"the waveform starts at {time[0]:.4e} s, after the first sample at {samples[0]:.4e} s")
    if samples[-1] > time[-1]:
        raise PulsedError(f"the waveform ends at {time[-1]:.4e} s, before the last sample at {samples[-1]:.4e} s")
    return c1 * np.diff(np.interp(samples, time, waves[0])) + c2 * np.diff(np.interp(samples, time, waves[1]))


def edge_errors(time, ref, fb, vdd, edges, period):
    """Return fb minus reference at the PFD's inputs for each cycle, from rising crossings of vdd/2."""
    def rising(wave):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != np.shape(time) or not np.all(np.isfinite(wave)):
            raise PulsedError("garbled reference or fb waveform")
        above = wave >= vdd / 2
        index = np.nonzero(~above[:-1] & above[1:])[0]
        fraction = (vdd / 2 - wave[index]) / (wave[index + 1] - wave[index])
        return time[index] + fraction * (time[index + 1] - time[index])

    time = np.asarray(time, dtype=float)
    ref_edges, fb_edges = rising(ref), rising(fb)
    errors = []
    for edge in edges:
        near_ref = ref_edges[np.abs(ref_edges - edge) < period / 4]
        near_fb = fb_edges[np.abs(fb_edges - edge) < period / 4]
        if near_ref.size != 1 or near_fb.size != 1:
            raise PulsedError(f"cycle at {edge:.4e} s has {near_ref.size} reference and {near_fb.size} fb edges")
        errors.append(near_fb[0] - near_ref[0])
    return np.array(errors)


def error_charges(charges, per_cycle, blocks):
    """Return each error's charge over its baseline, and the mean charge at zero error.

    An error's charge is that of its block's last cycle, less the mean of the last
    cycles of the zero blocks on either side, which cancels a steady drift of the
    pump's bias. The table must rise with the error.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.shape != np.shape(per_cycle):
        raise PulsedError(f"{charges.size} charges for {len(per_cycle)} cycles")
    if not np.all(np.isfinite(charges)):
        raise PulsedError("a cycle's charge is not finite")
    for error, index in blocks:
        if not 0 <= index < charges.size or per_cycle[index] != error:
            raise PulsedError(f"cycle {index} does not carry error {error}")
    if len(blocks) < 3 or len(blocks) % 2 == 0 or any(blocks[i][0] != 0 for i in range(0, len(blocks), 2)):
        raise PulsedError("the error blocks must stand between zero blocks")
    table = {0.0: 0.0}
    zeros = [float(charges[index]) for _, index in blocks[::2]]
    for number, (error, index) in enumerate(blocks[1::2]):
        table[error] = float(charges[index]) - (zeros[number] + zeros[number + 1]) / 2
    ordered = sorted(table)
    falling = [(low, high) for low, high in zip(ordered, ordered[1:]) if table[high] <= table[low]]
    if falling:
        low, high = falling[0]
        raise PulsedError(f"the charge does not rise from {low * 1e12:+g} ps to {high * 1e12:+g} ps "
                          f"({table[low] * 1e15:+.4f} to {table[high] * 1e15:+.4f} fC over the baseline)")
    if NEAR in table and -NEAR in table and len(zeros) > 2:
        bend = max(abs(zeros[i] - (zeros[i - 1] + zeros[i + 1]) / 2) for i in range(1, len(zeros) - 1))
        if bend > BASELINE_SPREAD * (table[NEAR] - table[-NEAR]):
            raise PulsedError(f"the zero-error charge departs by {bend * 1e15:.4f} fC from the mean of its "
                              f"neighbours, so the pump had not settled")
    return table, float(np.mean(zeros))


def gains(table):
    """Return the phase detector gains (A) near zero, at +50 ps and -50 ps where run, and the symmetric slopes."""
    def charge(error):
        for key, value in table.items():
            if math.isclose(key, error, rel_tol=1e-9, abs_tol=1e-18):
                return value
        return None

    def slope(high, low, span):
        if charge(high) is None or charge(low) is None:
            return None
        value = (charge(high) - charge(low)) / span
        if not (math.isfinite(value) and value > 0):
            raise PulsedError(f"gain {value!r} A from {low * 1e12:+g} to {high * 1e12:+g} ps is not positive")
        return value

    result = {"near": slope(NEAR, -NEAR, 2 * NEAR), "plus": slope(FAR, 0.0, FAR),
              "minus": slope(0.0, -FAR, FAR), "slopes": {}}
    if result["near"] is None:
        raise PulsedError(f"no charge at +-{NEAR * 1e12:g} ps")
    if (result["plus"] is None) != (result["minus"] is None):
        raise PulsedError(f"charges at 0 and +-{FAR * 1e12:g} ps must be run together")
    for error in SLOPES:
        value = slope(error, -error, 2 * error)
        if value is not None:
            result["slopes"][error] = value
    return result


def balance_error(table, offset):
    """Return the error at which a cycle's whole charge is zero, by linear interpolation."""
    errors = np.array(sorted(table), dtype=float)
    total = np.array([offset + table[error] for error in errors])
    if not np.all(np.isfinite(total)) or errors.size < 2:
        raise PulsedError("the charge table has too few or non-finite charges")
    if np.any(np.diff(total) <= 0):
        raise PulsedError("the charge does not rise with the error")
    if not total[0] <= 0 <= total[-1]:
        raise PulsedError(f"the charge does not cross zero between {errors[0] * 1e12:+g} and "
                          f"{errors[-1] * 1e12:+g} ps, so the run misses the locked point")
    return float(np.interp(0.0, total, errors))


def balance(table, offset, low, high):
    """Return the error at which a cycle's whole charge is zero, and the gain there.

    offset is the charge a cycle at zero error and table each error's charge over it.
    The gain is the slope between the run errors low and high, which must hold the
    balance between them, so a locked loop's own gain is taken.
    """
    if low not in table or high not in table or not low < high:
        raise PulsedError(f"the table holds no run at {low * 1e12:+g} and {high * 1e12:+g} ps")
    static = balance_error(table, offset)
    if not low <= static <= high:
        raise PulsedError(f"the balance at {static * 1e12:+.2f} ps lies outside {low * 1e12:+g} to {high * 1e12:+g} ps")
    gain = (table[high] - table[low]) / (high - low)
    return static, float(gain)


def locked_errors(static, span=NEAR, step=0.1e-12):
    """Return the two errors span either side of an expected balance, on a step grid."""
    if not math.isfinite(static):
        raise PulsedError("the expected balance is not finite")
    centre = round(static / step) * step
    # Keep clear of the zero and +-span errors that the run already holds
    while any(abs(error - taken) < step / 2 for error in (centre - span, centre + span)
              for taken in (0.0, span, -span)):
        centre += step
    return (centre - span, centre + span)


def measure(header, cells, vdd, rfac, cfac, code, vctrl, reference, folder, name, suffix="",
            errors=ERRORS, max_step=MAX_STEP, tolerances=TOLERANCES, timeout=1800,
            warmup=WARMUP, cycles=CYCLES):
    """Run the pulsed deck and return its charge table, gains and ratios to the nominal current."""
    check_point(vdd, code, vctrl)
    period = 1 / reference
    filter_values = cell_filter(cells, suffix, rfac, cfac)
    edges, per_cycle, blocks = schedule(reference, errors, warmup, cycles)
    stop = sample_times(edges, period)[-1] + 0.05e-9
    folder = Path(folder)

    # Find the operating point with vctrl held
    try:
        preset = operating_point(header, cells, vdd, code, vctrl, reference, folder, f"{name}_op", suffix,
                                 errors, warmup, cycles)
        starts = [(PRESET_START, preset)] + [(start, None) for start in STARTS]
    except spice.SpiceError as error:
        print(f"{name}: {error}; ramping to the operating point instead", flush=True)
        starts = [(start, None) for start in STARTS]

    # Run the schedule, falling back to the ramps
    for attempt, (start, preset) in enumerate(starts):
        text = deck(header, cells, vdd, code, vctrl, reference, name, suffix, errors, warmup, cycles,
                    max_step=max_step, tolerances=tolerances, start=start, preset=preset)
        try:
            spice.run(text, folder, name, stop=stop, timeout=timeout)
            break
        except spice.SpiceError as error:
            if attempt == len(starts) - 1:
                raise
            print(f"{name}: {error}; running again with the next ramp to the operating point", flush=True)
    wave = spice.read_wrdata(folder / f"{name}.dat")
    node = f"v(xlf.{c1_node(cells, suffix)})"
    for column in ("time", "v(ref)", "v(fb)", "v(vctrl)", node):
        if column not in wave:
            raise PulsedError(f"{name}: no {column} in the waveform")

    samples = sample_times(edges, period)
    for column in ("v(vctrl)", node):
        start = float(np.interp(samples[0], wave["time"], wave[column]))
        if not abs(start - vctrl) <= START_TOLERANCE:
            raise PulsedError(f"{name}: {column} starts at {start:.4f} V, not at {vctrl:.4f} V")

    applied = edge_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], vdd, edges, period)
    worst = int(np.argmax(np.abs(applied - per_cycle)))
    if abs(applied[worst] - per_cycle[worst]) > EDGE_TOLERANCE:
        raise PulsedError(f"{name}: cycle {worst} reached the PFD {applied[worst] * 1e12:+.2f} ps off, "
                          f"not {per_cycle[worst] * 1e12:+.2f} ps")

    charges = cycle_charges(wave["time"], wave[node], wave["v(vctrl)"], edges, period,
                            filter_values["c1"], filter_values["c2"])
    table, offset = error_charges(charges, per_cycle, blocks)
    result = gains(table)
    nominal = cpmeasure.nominal_current(code, vdd, rfac, unit=loop.UNIT_CURRENT)
    result.update(table=table, offset=offset, nominal=nominal, code=code, vctrl=vctrl, reference=reference,
                  ratios={key: result[key] / nominal for key in ("near", "plus", "minus")
                          if result[key] is not None})
    return result


def report(result, label):
    """Return the log lines of one pulsed run: the charge table and the gains."""
    lines = [f"{label}: code {result['code']}, vctrl {result['vctrl']:.4f} V, nominal "
             f"{result['nominal'] * 1e6:.2f} uA; {result['offset'] * 1e15:+.4f} fC a cycle at zero error, "
             f"and over that by phase error (fb minus reference):"]
    for error in sorted(result["table"]):
        lines.append(f"{label}:   {error * 1e12:+6.1f} ps  {result['table'][error] * 1e15:+9.4f} fC")
    slopes = ", ".join(f"+-{error * 1e12:g} ps {value * 1e6:.2f} uA" for error, value in result["slopes"].items())
    lines.append(f"{label}: symmetric slopes {slopes}")
    figures = [f"Kpd {result['near'] * 1e6:.2f} uA near zero (ratio {result['ratios']['near']:.3f})"]
    if result["plus"] is not None:
        figures += [f"{result['plus'] * 1e6:.2f} uA from 0 to +50 ps ({result['ratios']['plus']:.3f})",
                    f"{result['minus'] * 1e6:.2f} uA from -50 to 0 ps ({result['ratios']['minus']:.3f})"]
    lines.append(f"{label}: " + ", ".join(figures))
    return lines
