"""Charge pump measurements"""
import math
import re

import numpy as np

from ferry import measure

SIGMA_VT = 0.025
OFFSET = 0.015
SEEDS = [11, 23, 37, 41, 53, 67, 79, 97]

# Matched groups of the pump pushed apart by the offset, as (cell, name pattern, sign).
# A positive sign makes the up current stronger against the down current.
OFFSET_GROUPS = [
    ("cp", r"^nupc", +1),
    ("cp", r"^ndnc", -1),
    ("cp", r"^nampa$", -1),
]


def join_lines(text):
    """Return the lines of a SPICE text with '+' continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def nfin_of(fields):
    """Return the nfin of a device line, 1 when absent."""
    for field in fields:
        if field.lower().startswith("nfin="):
            return float(field.split("=", 1)[1])
    return 1.0


def offset_for(cell, device, sign, groups=OFFSET_GROUPS, amount=OFFSET):
    """Return the threshold offset that the hurting direction gives one device."""
    for group_cell, pattern, direction in groups:
        if group_cell == cell and re.search(pattern, device.lower()):
            return sign * direction * amount
    return 0.0


def add_mismatch(text, rng, suffix, sign=0, sigma=SIGMA_VT):
    """Return the cells with delvtrand on every device and each subcircuit renamed.

    Each device draws sigma/sqrt(nfin) from rng in file order, plus the
    offset of its group when sign is +1 or -1. rng None leaves out the
    random part. Subcircuit names get the suffix, and so do calls of them.
    """
    lines = join_lines(text)
    names = {line.split()[1].lower() for line in lines
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    out = []
    cell = None
    for line in lines:
        fields = line.split()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            cell = fields[1].lower()
            fields[1] += suffix
            out.append(" ".join(fields))
        elif lowered.startswith(".ends"):
            cell = None
            out.append(line)
        elif cell and fields and fields[0][0].lower() == "n":
            fields = [field for field in fields if not field.lower().startswith("delvtrand=")]
            shift = offset_for(cell, fields[0], sign) if sign else 0.0
            if rng is not None:
                shift += rng.normal(0.0, sigma / math.sqrt(nfin_of(fields)))
            out.append(" ".join(fields) + f" delvtrand={shift:.6g}")
        elif fields and fields[0][0].lower() == "x":
            index = max(i for i, field in enumerate(fields) if "=" not in field)
            if fields[index].lower() in names:
                fields[index] += suffix
            out.append(" ".join(fields))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def seeded(seed):
    """Return the generator of one mismatch seed."""
    return np.random.default_rng(seed)


def period_charge(time, current, start, stop):
    """Return the integral of current over start..stop, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("waveform holds NaN or inf")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("window outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def static_phase_error(charge, icp):
    """Return the ref-to-fb offset that cancels a net charge per cycle."""
    if not (math.isfinite(charge) and math.isfinite(icp)):
        raise ValueError("charge and current must be finite")
    if icp <= 0:
        raise ValueError("pump current must be positive")
    return -charge / icp


def worst_signed(values):
    """Return the value of largest magnitude, keeping its sign."""
    return measure.worst_magnitude(values)


def mismatch_pct(up, down):
    """Return the up/down mismatch in percent of their mean."""
    if not (math.isfinite(up) and math.isfinite(down)):
        raise ValueError("currents must be finite")
    mean = (up + down) / 2
    if mean <= 0:
        raise ValueError("currents must be positive")
    return 100.0 * abs(up - down) / mean


def nominal_current(code, vdd, rfac, unit=0.9e-6, vdd_typical=0.70):
    """Return the pump current that the code asks for at a corner.

    The unit current is a ladder voltage across a resistor, so it follows
    the supply as well as 1/rfac.
    """
    return unit * code * (vdd / vdd_typical) / rfac
