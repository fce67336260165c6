"""Held-band margin and bandwidth"""
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model import loop, trim

TAPS = np.array([0.23, 0.36, 0.50, 0.64, 0.77])
MIDDLE = 2
GAIN_TAPS = (1, 3)
WINDOW_EDGE = 0.15
BANDS = 8
TEMPERATURES = (0.0, 100.0)
SUPPLIES = (0.665, 0.735)
TARGETS = tuple(6.4e9 + 50e6 * step for step in range(33))


class HoldError(ValueError):
    """Curves or waveforms that cannot give a held point."""


@dataclass(frozen=True)
class End:
    """One end of the operating range at the corner's process."""
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.temp:g} C {self.vdd:.3f} V"


@dataclass(frozen=True)
class HeldPoint:
    """A target held by the band kept at one end after the die moved to another."""
    target: float
    kept_at: int
    moved_to: int
    band: int
    vctrl: float
    gain: float
    margin: float
    reached: bool


def operating_ends():
    """Return the four ends of 0 to 100 C and the supply's +-5 %."""
    return [End(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]


def _finite_positive(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise HoldError(f"{what} must hold finite positive frequencies")
    return values


def check_middle(middle):
    """Return the middle-tap frequencies of the eight bands, checked."""
    middle = _finite_positive(middle, "the middle-tap set")
    if middle.shape != (BANDS,):
        raise HoldError(f"the middle-tap set has shape {middle.shape}, not ({BANDS},)")
    return middle


def check_curve(curve):
    """Return one band's frequencies at the five taps, checked."""
    curve = _finite_positive(curve, "a band curve")
    if curve.shape != TAPS.shape:
        raise HoldError(f"a band curve has shape {curve.shape}, not {TAPS.shape}")
    if np.any(np.diff(curve) <= 0):
        raise HoldError("a band curve does not rise with vctrl")
    return curve


def keep_band(middle, target):
    """Return the band whose middle-tap frequency is nearest the target."""
    middle = check_middle(middle)
    return int(np.argmin(np.abs(middle - target)))


def kept_bands(middles, targets=TARGETS):
    """Return every band that the search keeps for some target at some end."""
    return sorted({keep_band(middle, target) for middle in middles for target in targets})


def held_point(vdd, curve, target):
    """Return the vctrl that holds target on one band at one end, its local gain and its margin.

    Inside the taps the band is a monotone piecewise cubic through the five
    measured taps, and the margin is the vctrl's distance from the nearer edge of
    the pump window. Beyond the outer taps the vctrl is extrapolated along the end
    segment, whose slope is then the gain, and the margin is minus the distance past
    the tap. That is never less than the distance outside the window, because both
    outer taps lie inside it.
    """
    if not (np.isfinite(vdd) and vdd > 2 * WINDOW_EDGE):
        raise HoldError(f"supply {vdd} V leaves no pump window")
    if not (np.isfinite(target) and target > 0):
        raise HoldError("the target must be a finite positive frequency")
    curve = check_curve(curve)
    levels = TAPS * vdd

    # Extrapolate below or above the taps
    if target < curve[0]:
        slope = (curve[1] - curve[0]) / (levels[1] - levels[0])
        vctrl = levels[0] - (curve[0] - target) / slope
        return vctrl, slope, vctrl - levels[0], False
    if target > curve[-1]:
        slope = (curve[-1] - curve[-2]) / (levels[-1] - levels[-2])
        vctrl = levels[-1] + (target - curve[-1]) / slope
        return vctrl, slope, levels[-1] - vctrl, False

    # Solve the interpolated band inside the taps
    band = PchipInterpolator(levels, curve)
    vctrl = brentq(lambda level: band(level) - target, levels[0], levels[-1], xtol=1e-9)
    margin = min(vctrl - WINDOW_EDGE, vdd - WINDOW_EDGE - vctrl)
    return vctrl, float(band.derivative()(vctrl)), margin, True


def held_points(ends, middles, curves, targets=TARGETS):
    """Return every held point: each target, kept at each end, held at each of the others.

    middles[e] holds the eight middle-tap frequencies at end e, and curves[e][band]
    the band's five tap frequencies there.
    """
    if not (len(ends) == len(middles) == len(curves)) or len(ends) < 2:
        raise HoldError("ends, middle-tap sets and curves must match, at least two ends")
    if len(targets) == 0:
        raise HoldError("no targets")
    points = []
    for target in targets:
        for kept_at, middle in enumerate(middles):
            band = keep_band(middle, target)
            for moved_to, end in enumerate(ends):
                if moved_to == kept_at:
                    continue
                if band not in curves[moved_to]:
                    raise HoldError(f"band {band} has no curve at {end}")
                vctrl, gain, margin, reached = held_point(end.vdd, curves[moved_to][band], target)
                points.append(HeldPoint(target, kept_at, moved_to, band, vctrl, gain, margin, reached))
    return points


def worst_margin(points):
    """Return the held point of least margin."""
    if not points:
        raise HoldError("no held points")
    return min(points, key=lambda point: point.margin)


def trimmed_code(curve, vdd, target):
    """Return the pump code that calibration sets from the band's inner taps at its end."""
    curve = check_curve(curve)
    reference = target / loop.DIVIDE
    low = trim.gain_count(float(curve[GAIN_TAPS[0]]), reference)
    high = trim.gain_count(float(curve[GAIN_TAPS[1]]), reference)
    if high <= low:
        raise HoldError(f"gain count {high - low} at {vdd:.3f} V is not positive")
    return trim.pump_code(high - low, trim.kcal_for(reference))


def held_code(point, ends, curves):
    """Return the pump code that calibration set at the end where the point's band was kept."""
    kept = ends[point.kept_at]
    return trimmed_code(curves[point.kept_at][point.band], kept.vdd, point.target)


def code_span(codes):
    """Return the smallest and largest of the held points' codes."""
    codes = list(codes)
    if not codes:
        raise HoldError("no trimmed codes")
    return min(codes), max(codes)


def gain_levels(points, ends, index, span=0.02):
    """Return the least and the greatest held vctrl at one end.

    The levels are held inside the pump window and at least span apart. On the first
    cut of the six-bit pump at tt the ratio at the middle level lay within 1.5 % of the
    line between these two at every end and code, so the middle run was dropped.
    """
    held = [point.vctrl for point in points if point.moved_to == index]
    if not held or not all(np.isfinite(held)):
        raise HoldError(f"no held point at {ends[index]}")
    vdd = ends[index].vdd
    low = min(max(min(held), WINDOW_EDGE), vdd - WINDOW_EDGE)
    high = max(min(max(held), vdd - WINDOW_EDGE), WINDOW_EDGE)
    middle = (low + high) / 2
    if high - low < span:
        low, high = middle - span / 2, middle + span / 2
    return (low, high)


@dataclass(frozen=True)
class GainTable:
    """Phase detector gain over the nominal current at one end, measured in pulses.

    ratios[i][j] is the ratio at codes[i] and levels[j], levels in volts, rising.
    """
    codes: tuple
    levels: tuple
    ratios: tuple


def check_table(table):
    """Return the codes, levels and ratios of a gain table as arrays, checked."""
    codes = np.asarray(table.codes, dtype=float)
    levels = np.asarray(table.levels, dtype=float)
    ratios = np.asarray(table.ratios, dtype=float)
    if codes.ndim != 1 or codes.size not in (1, 2) or levels.ndim != 1 or levels.size < 2:
        raise HoldError("a gain table needs one or two codes and at least two levels")
    if ratios.shape != (codes.size, levels.size):
        raise HoldError(f"gain ratios of shape {ratios.shape} for {codes.size} codes and {levels.size} levels")
    if not (np.all(np.isfinite(ratios)) and np.all(ratios > 0)):
        raise HoldError("a gain ratio is not finite and positive")
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(codes) <= 0):
        raise HoldError("gain table levels and codes must rise")
    return codes, levels, ratios


def gain_ratio(table, code, vctrl):
    """Return the gain ratio at a code and vctrl, linear in each between the measured points.

    A vctrl beyond the outer levels takes the ratio of the nearer one, and so does a code
    beyond the measured codes.
    """
    codes, levels, ratios = check_table(table)
    along = [np.interp(vctrl, levels, row) for row in ratios]
    if codes.size == 1:
        return float(along[0])
    return float(np.interp(code, codes, along))


def held_bandwidth(point, ends, curves, rfac, cfac, tables):
    """Return the pump code, unity-gain frequency (Hz) and phase margin at a held point.

    The phase detector gain is the nominal current of the code at the end it moved to,
    times the ratio measured in pulses there (tables[moved_to]) at the point's code and
    vctrl. The nominal Icp·R1 follows that end's supply, because the unit current is a
    ladder share of vdd across a resistor of R1's kind.
    """
    if not (np.isfinite(rfac) and rfac > 0 and np.isfinite(cfac) and cfac > 0):
        raise HoldError("rfac and cfac must be finite and positive")
    if len(tables) != len(ends):
        raise HoldError(f"{len(tables)} gain tables for {len(ends)} ends")
    moved = ends[point.moved_to]
    code = held_code(point, ends, curves)
    r1 = loop.R1 * rfac
    nominal = code * trim.UNIT_DROP * moved.vdd / trim.VDD_TYPICAL / r1
    kpd = nominal * gain_ratio(tables[point.moved_to], code, point.vctrl)
    ugb, margin = loop.sampled_margins(kpd, point.gain, point.target / loop.DIVIDE,
                                       r1=r1, c1=loop.C1 * cfac, c2=loop.C2 * cfac)
    return code, ugb, margin
