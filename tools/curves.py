#!/usr/bin/env python3
"""Band curve files from the vco bench log"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import C1, C2, R1, UNIT_CURRENT  # noqa: E402
from model.trim import VDD_TYPICAL  # noqa: E402

TAPS = [0.23, 0.36, 0.5, 0.64, 0.77]
BANDS = 8
CORNERS = {
    "tt": {"vdd": 0.700, "temp": 25, "rfac": 1.00, "cfac": 1.00},
    "ss": {"vdd": 0.665, "temp": 100, "rfac": 1.37, "cfac": 1.34},
    "ff": {"vdd": 0.735, "temp": 0, "rfac": 0.63, "cfac": 0.66},
}
BAND_LINE = re.compile(r"^\s*vco band (\S+): (.*) GHz at (.*) of vdd\s*$")
POLE_LINE = re.compile(r"^\s*vco bias pole with settle low: (\S+) kHz\s*$")
SHORT_LINE = re.compile(r"^\s*vco bias time constant with settle high: (\S+) ns\s*$")
PRESET_LINE = re.compile(r"^\s*vco preset to (\S+) of vdd: time constant (\S+) ns\s*$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what}: {text!r} is not finite")
    return value


def parse_log(lines):
    """Return {band: (taps, frequencies in Hz)} from the vco bench's band lines."""
    bands = {}
    for line in lines:
        if "vco band" not in line:
            continue
        match = BAND_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable band line: {line.strip()!r}")
        band = int(_number(match.group(1), "band"))
        if not 0 <= band < BANDS or band in bands:
            raise ValueError(f"band {band} out of range or repeated")
        hertz = [_number(field, f"band {band}") * 1e9 for field in match.group(2).split()]
        taps = [_number(field, f"band {band} tap") for field in match.group(3).split()]
        if len(hertz) != len(taps) or len(taps) < 4:
            raise ValueError(f"band {band}: {len(hertz)} frequencies for {len(taps)} taps")
        if any(value <= 0 for value in hertz):
            raise ValueError(f"band {band}: a frequency is not positive")
        bands[band] = (taps, hertz)
    if sorted(bands) != list(range(BANDS)):
        raise ValueError(f"the log holds bands {sorted(bands)}, not all {BANDS}")
    return bands


def _positive(text, what):
    value = _number(text, what)
    if value <= 0:
        raise ValueError(f"{what}: {text!r} is not positive")
    return value


def parse_settling(lines):
    """Return the bias pole (Hz), the shorted bias time constant (s) and the preset time
    constant at each tap (s) from the settle circuit's lines."""
    pole, short, preset = None, None, {}
    for line in lines:
        if "vco settle bench" in line:
            raise ValueError(f"the settle circuit failed: {line.strip()!r}")
        if "vco bias pole" in line:
            match = POLE_LINE.match(line)
            if not match or pole is not None:
                raise ValueError(f"unreadable or repeated bias pole line: {line.strip()!r}")
            pole = _positive(match.group(1), "bias pole") * 1e3
        elif "vco bias time constant" in line:
            match = SHORT_LINE.match(line)
            if not match or short is not None:
                raise ValueError(f"unreadable or repeated bias time constant line: {line.strip()!r}")
            short = _positive(match.group(1), "shorted bias time constant") * 1e-9
        elif "vco preset" in line:
            match = PRESET_LINE.match(line)
            if not match:
                raise ValueError(f"unreadable preset line: {line.strip()!r}")
            tap = _number(match.group(1), "preset tap")
            known = [want for want in TAPS if abs(tap - want) < 1e-9]
            if not known or known[0] in preset:
                raise ValueError(f"preset tap {tap} is not one of {TAPS} or is repeated")
            preset[known[0]] = _positive(match.group(2), f"preset time constant at {tap}") * 1e-9
    if pole is None:
        raise ValueError("the log has no bias pole line")
    if short is None:
        raise ValueError("the log has no shorted bias time constant line")
    missing = [tap for tap in TAPS if tap not in preset]
    if missing:
        raise ValueError(f"the log has no preset line for taps {missing}")
    return pole, short, [preset[tap] for tap in TAPS]


def five_taps(taps, hertz):
    """Return the frequencies at the five taps and whether any was interpolated."""
    if taps == TAPS:
        return hertz, False
    missing = [tap for tap in TAPS if not any(abs(tap - given) < 1e-9 for given in taps)]
    if any(not any(abs(tap - want) < 1e-9 for want in TAPS) for tap in taps) or missing != [0.5]:
        raise ValueError(f"taps {taps} are neither the five taps nor the four without 0.5")
    if np.any(np.diff(hertz) <= 0):
        raise ValueError("a band's frequency must rise with the tap")
    fit = PchipInterpolator(taps, hertz)
    filled = [float(fit(tap)) if tap == 0.5 else hertz[taps.index(tap)] for tap in TAPS]
    return filled, True


def build(lines, corner):
    """Return the band curve record of one corner from its vco bench log."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    settings = CORNERS[corner]
    rows, filled = [], False
    bands = parse_log(lines)
    pole, short, preset = parse_settling(lines)
    for band in range(BANDS):
        row, interpolated = five_taps(*bands[band])
        rows.append(row)
        filled |= interpolated
    note = ("generated by tools/curves.py from the vco bench log"
            + (", with the 0.50 tap interpolated (PCHIP) through the four measured taps" if filled else "")
            + "; unit_current_a is the nominal unit scaled by vdd and the corner's rfac, not a pump measurement"
            + "; bias_pole_hz, bias_short_s and preset_ohms come from the bench's settle circuit, and"
            + " preset_ohms is each tap's preset time constant over C1 + C2")
    return {
        "generated": note,
        "corner": corner,
        "vdd": settings["vdd"],
        "temp": settings["temp"],
        "taps": TAPS,
        "bands_hz": rows,
        "unit_current_a": UNIT_CURRENT * settings["vdd"] / VDD_TYPICAL / settings["rfac"],
        "r1": R1 * settings["rfac"],
        "c1": C1 * settings["cfac"],
        "c2": C2 * settings["cfac"],
        "bias_pole_hz": pole,
        "bias_short_s": short,
        "preset_ohms": [tau / ((C1 + C2) * settings["cfac"]) for tau in preset],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="log of `signoff sim signoff/ferry.toml vco --corner X`")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    record = build(Path(args.log).read_text().splitlines(), args.corner)
    Path(args.output).write_text(json.dumps(record, indent=1) + "\n")
    print(f"curves: wrote {args.output} for {args.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
