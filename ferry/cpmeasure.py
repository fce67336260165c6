"""Charge pump measurements"""
import math
import re

import numpy as np

from ferry import measure

SIGMA_VT = 0.025
OFFSET = 0.015
SEEDS = [11, 23, 37, 41, 53, 67, 79, 97]

# Matched devices pushed apart by the offset, as (cell, name pattern, sign). A positive
# sign with offset sign +1 makes the device stronger, and every entry is chosen so that
# +1 gives more up charge than down charge. In cp the bit sources face the replica
# sources and the ibias diode, and the amplifier's pair and its second stage move rep
# above vctrl (its loads are resistors, with no threshold). The buffers and the PFD
# lengthen UP at upb and shorten DN at dn.
OFFSET_GROUPS = [
    ("cp", r"^nus\d", +1),
    ("cp", r"^nrus", -1),
    ("cp", r"^nds\d", -1),
    ("cp", r"^nrds", +1),
    ("cp", r"^nref", +1),
    ("cp", r"^nina$", -1),
    ("cp", r"^ninb$", +1),
    ("cp", r"^nmra$", -1),
    ("cp", r"^nmrb$", +1),
    ("cp", r"^nmrc$", -1),
    ("cp", r"^nmrd$", +1),
    ("cp", r"^nbu1p$", +1),
    ("cp", r"^nbu1n$", -1),
    ("cp", r"^nbu2p$", -1),
    ("cp", r"^nbu2n$", +1),
    ("cp", r"^nbd1p$", +1),
    ("cp", r"^nbd1n$", -1),
    ("cp", r"^nbd2p$", -1),
    ("cp", r"^nbd2n$", +1),
    ("pfd", r"^nnau$", +1),
    ("pfd", r"^nnad$", -1),
    ("pfd", r"^nnbu$", +1),
    ("pfd", r"^nnbd$", -1),
    ("pfd", r"^nnru$", -1),
    ("pfd", r"^nnrd$", +1),
    ("pfd", r"^npau$", -1),
    ("pfd", r"^npad$", +1),
    ("pfd", r"^npcu$", +1),
    ("pfd", r"^npcd$", -1),
    ("pfd", r"^npru$", +1),
    ("pfd", r"^nprd$", -1),
    ("pfd", r"^nnor1$", -1),
    ("pfd", r"^nnor2$", +1),
    ("pfd", r"^nnor3$", +1),
    ("pfd", r"^nnor4$", -1),
    ("pfd", r"^ntgun$", +1),
    ("pfd", r"^ntgdn$", -1),
    ("pfd", r"^ntgup$", +1),
    ("pfd", r"^ntgdp$", -1),
    ("pfd", r"^nopup$", +1),
    ("pfd", r"^nopdp$", -1),
    ("pfd", r"^nopun$", -1),
    ("pfd", r"^nopdn$", +1),
    ("pfd", r"^nbfup$", +1),
    ("pfd", r"^nbfun$", -1),
    ("pfd", r"^nonup$", -1),
    ("pfd", r"^nonun$", +1),
    ("pfd", r"^nbfdp$", -1),
    ("pfd", r"^nbfdn$", +1),
    ("pfd", r"^nondp$", +1),
    ("pfd", r"^nondn$", -1),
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


def static_phase_error(charge, gain):
    """Return the fb-minus-reference offset at which the net charge a cycle cancels.

    charge is the filter's charge a cycle at zero phase error and gain the phase
    detector gain (A, charge a cycle over phase error) in the same run.
    """
    if not (math.isfinite(charge) and math.isfinite(gain)):
        raise ValueError("charge and gain must be finite")
    if gain <= 0:
        raise ValueError("phase detector gain must be positive")
    return -charge / gain


def worst_signed(values):
    """Return the value of largest magnitude, keeping its sign."""
    return measure.worst_magnitude(values)


def hurting_signs(errors):
    """Return, for each condition, the offset sign whose static phase error is larger.

    errors maps (sign, condition) to a static phase error. Both signs must be
    there for every condition.
    """
    conditions = {condition for _, condition in errors}
    signs = {}
    for condition in sorted(conditions, key=repr):
        pair = [errors.get((sign, condition)) for sign in (+1, -1)]
        if any(value is None or not math.isfinite(value) for value in pair):
            raise ValueError(f"condition {condition!r} lacks a finite error at both offset signs")
        signs[condition] = +1 if abs(pair[0]) >= abs(pair[1]) else -1
    if not signs:
        raise ValueError("no static phase errors")
    return signs


def worst_condition(errors):
    """Return the key of the largest static phase error by magnitude."""
    if not errors:
        raise ValueError("no static phase errors")
    if not all(math.isfinite(value) for value in errors.values()):
        raise ValueError("a static phase error is not finite")
    return max(errors, key=lambda key: abs(errors[key]))


def nominal_current(code, vdd, rfac, unit=0.9e-6, vdd_typical=0.70):
    """Return the pump current that the code asks for at a corner.

    The unit current is a ladder voltage across a resistor, so it follows
    the supply as well as 1/rfac.
    """
    return unit * code * (vdd / vdd_typical) / rfac
