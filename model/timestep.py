"""Time-stepped loop model"""
import json
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

TAPS = (0.23, 0.36, 0.50, 0.64, 0.77)
BANDS = 8
PRESET_OHMS = 300.0
BIAS_POLE_HZ = 170e3
# Bias filter with its resistor shorted: 849 ns to 0.2 % at ss, about 6.2 time constants
BIAS_SHORT_S = 140e-9
FIXED_SHARE = 0.7
WINDOW_S = 80e-12
WINDOW_TAIL_S = 60e-12
DIVIDE = 32


def finite_positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number")
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return float(value)


def load_curves(path):
    """Read a band curve file and check every field that the model uses."""
    with open(path) as handle:
        data = json.load(handle)
    return check_curves(data)


def check_curves(data):
    if not isinstance(data, dict):
        raise ValueError("a band curve file holds one JSON object")
    for key in ("corner", "vdd", "taps", "bands_hz", "unit_current_a", "r1", "c1", "c2"):
        if key not in data:
            raise ValueError(f"band curve file has no {key!r}")
    taps = data["taps"]
    if not isinstance(taps, list) or len(taps) != len(TAPS) or any(
            not isinstance(t, (int, float)) or abs(t - want) > 1e-9 for t, want in zip(taps, TAPS)):
        raise ValueError(f"taps must be {list(TAPS)}")
    bands = data["bands_hz"]
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ValueError(f"bands_hz must hold {BANDS} bands")
    for band, row in enumerate(bands):
        if row is None:
            continue
        if not isinstance(row, list) or len(row) != len(TAPS):
            raise ValueError(f"band {band} must hold {len(TAPS)} frequencies or null")
        for value in row:
            if value is not None:
                finite_positive(value, f"band {band} frequency")
    checked = dict(data)
    for key in ("vdd", "unit_current_a", "r1", "c1", "c2"):
        checked[key] = finite_positive(data[key], key)
    return checked


class BandCurves:
    """Ring frequency against vctrl for each band, through the measured taps."""

    def __init__(self, curves):
        self.vdd = curves["vdd"]
        self.fits = []
        for row in curves["bands_hz"]:
            if row is None or any(value is None for value in row):
                self.fits.append(None)
                continue
            volts = np.array(TAPS) * self.vdd
            hertz = np.array(row, dtype=float)
            if np.any(np.diff(hertz) <= 0):
                raise ValueError("a band's frequency must rise with vctrl")
            self.fits.append(PchipInterpolator(volts, hertz, extrapolate=False))

    def frequency(self, band, vctrl):
        fit = self.fits[band]
        if fit is None:
            raise ValueError(f"band {band} was not measured")
        low, high = fit.x[0], fit.x[-1]
        # Extend past the outer taps on the end slopes
        if vctrl < low:
            return float(max(fit(low) + fit.derivative()(low) * (vctrl - low), 0.0))
        if vctrl > high:
            return float(fit(high) + fit.derivative()(high) * (vctrl - high))
        return float(fit(vctrl))

    def vctrl_for(self, band, hertz):
        """Return the vctrl at which a band runs at a frequency, inside the taps."""
        fit = self.fits[band]
        low, high = fit.x[0], fit.x[-1]
        if not fit(low) <= hertz <= fit(high):
            raise ValueError(f"band {band} does not reach {hertz / 1e9:.3f} GHz between its outer taps")
        lower, upper = low, high
        for _ in range(60):
            middle = 0.5 * (lower + upper)
            if fit(middle) < hertz:
                lower = middle
            else:
                upper = middle
        return 0.5 * (lower + upper)


class Loop:
    """Filter, pump, PFD and ring, advanced between clock edges."""

    def __init__(self, curves, window=WINDOW_S):
        self.curves = BandCurves(curves)
        self.vdd = curves["vdd"]
        self.r1 = curves["r1"]
        self.c1 = curves["c1"]
        self.c2 = curves["c2"]
        self.unit = curves["unit_current_a"]
        self.window = window
        self.vctrl = 0.0
        self.vc1 = 0.0
        self.bias = 0.0
        self.time = 0.0
        self.state = 0
        self.episode_start = None
        self.pump_stuck = 0
        self.pinned_hz = None
        self.ring_scale = 1.0

    # Integrate the filter with the pump current and the preset source
    def _filter(self, dt, current, tap):
        if tap is None:
            # Add the charge to C1 and C2 and decay their difference through R1
            total = self.c1 * self.vc1 + self.c2 * self.vctrl + current * dt
            tau = self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)
            final = current * tau / self.c2
            across = final + (self.vctrl - self.vc1 - final) * math.exp(-dt / tau)
            vc1 = (total - self.c2 * across) / (self.c1 + self.c2)
            vctrl = vc1 + across
        else:
            g1 = 1.0 / self.r1
            gp = 1.0 / PRESET_OHMS
            source = tap * self.vdd
            a = np.array([[-(g1 + gp) / self.c2, g1 / self.c2],
                          [g1 / self.c1, -(g1 + gp) / self.c1]])
            b = np.array([(current + gp * source) / self.c2, gp * source / self.c1])
            final = -np.linalg.solve(a, b)
            rates, vectors = np.linalg.eig(a)
            start = np.linalg.solve(vectors, np.array([self.vctrl, self.vc1]) - final)
            vctrl, vc1 = final + vectors @ (np.exp(rates * dt) * start)
        self.vctrl = min(max(float(vctrl), 0.0), self.vdd)
        self.vc1 = min(max(float(vc1), 0.0), self.vdd)

    def pump_current(self, code, pfd_en):
        """Return the pump's output current for the PFD state and code."""
        if self.pump_stuck:
            return self.pump_stuck * max(code, 1) * self.unit
        if not pfd_en:
            return 0.0
        return self.state * code * self.unit

    def advance(self, now, code, pfd_en, sel, en, settle):
        """Integrate from the last event to now with the inputs that held over it."""
        dt = now - self.time
        if dt < 0:
            raise ValueError("time runs backwards")
        if dt > 0:
            tap = None
            for index, bit in enumerate(sel):
                if bit:
                    tap = TAPS[index]
            self._filter(dt, self.pump_current(code, pfd_en), tap)
            target = 1.0 if en else 0.0
            tau = BIAS_SHORT_S if settle else 1.0 / (2 * math.pi * BIAS_POLE_HZ)
            self.bias = target + (self.bias - target) * math.exp(-dt / tau)
        self.time = now

    def ring_hz(self, band, en):
        if not en:
            return 0.0
        if self.pinned_hz is not None:
            return self.pinned_hz
        scale = 1.0 - FIXED_SHARE * (1.0 - self.bias)
        return self.curves.frequency(band, self.vctrl) * scale * self.ring_scale

    # Step the tri-state PFD
    def ref_edge(self, pfd_en):
        if not pfd_en:
            self.state = 0
            self.episode_start = None
            return None
        return self._move(+1)

    def fb_edge(self, pfd_en):
        if not pfd_en:
            self.state = 0
            self.episode_start = None
            return None
        return self._move(-1)

    def _move(self, direction):
        """Return the width of an UP or DN excess that just ended, or None."""
        before = self.state
        self.state = max(-1, min(1, self.state + direction))
        if before == 0 and self.state != 0:
            self.episode_start = self.time
            return None
        if before != 0 and self.state == 0:
            width = self.time - self.episode_start
            self.episode_start = None
            return width
        return None

    def excess(self):
        """Return how long the present UP or DN excess has lasted."""
        if self.episode_start is None:
            return 0.0
        return self.time - self.episode_start

    def reset_pfd(self):
        self.state = 0
        self.episode_start = None
