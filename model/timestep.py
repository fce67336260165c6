"""Time-stepped loop model"""
import bisect
import json
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

TAPS = (0.23, 0.36, 0.50, 0.64, 0.77)
BANDS = 8
FIXED_SHARE = 0.7
WINDOW_S = 80e-12
WINDOW_TAIL_S = 60e-12
DIVIDE = 32
# Ring cycles in one half period of div4
HALF_TURN = 2.0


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
    for key in ("vdd", "unit_current_a", "r1", "c1", "c2", "bias_pole_hz", "bias_short_s"):
        if key not in data:
            raise ValueError(f"band curve file has no {key!r}")
        checked[key] = finite_positive(data[key], key)
    if "preset_ohms" not in data:
        raise ValueError("band curve file has no 'preset_ohms'")
    preset = data["preset_ohms"]
    if not isinstance(preset, list) or len(preset) != len(TAPS):
        raise ValueError(f"preset_ohms must hold one resistance for each of the {len(TAPS)} taps")
    checked["preset_ohms"] = [finite_positive(value, "preset resistance") for value in preset]
    return checked


class BandCurves:
    """Ring frequency against vctrl for each band, through the measured taps."""

    def __init__(self, curves):
        self.vdd = curves["vdd"]
        self.fits = []
        self._pieces = {}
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
        if band not in self._pieces:
            slope = fit.derivative()
            low, high = float(fit.x[0]), float(fit.x[-1])
            ends = (float(fit(low)), float(slope(low)), float(fit(high)), float(slope(high)))
            self._pieces[band] = ([float(x) for x in fit.x], fit.c.T.tolist(), ends)
        edges, pieces, (at_low, slope_low, at_high, slope_high) = self._pieces[band]

        # Extend past the outer taps on the end slopes
        if vctrl < edges[0]:
            return max(at_low + slope_low * (vctrl - edges[0]), 0.0)
        if vctrl > edges[-1]:
            return at_high + slope_high * (vctrl - edges[-1])

        # Evaluate the piece's cubic, as the PCHIP fit does, without its array overhead
        index = min(bisect.bisect_right(edges, vctrl) - 1, len(pieces) - 1)
        across = vctrl - edges[index]
        a, b, c, d = pieces[index]
        return ((a * across + b) * across + c) * across + d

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
        self.bias_pole_hz = curves["bias_pole_hz"]
        self.bias_short_s = curves["bias_short_s"]
        self.preset_ohms = list(curves["preset_ohms"])
        self.window = window
        self.vctrl = 0.0
        self.vc1 = 0.0
        self.bias = 0.0
        self.phase = 0.0
        self.time = 0.0
        self.state = 0
        self.episode_start = None
        self.pump_stuck = 0
        self.pinned_hz = None
        self.ring_scale = 1.0
        self._presets = {}

    def filter_tau(self):
        """Return the time constant in which the charge on C2 shares out to C1 through R1."""
        return self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)

    def _preset_solution(self, current, tap):
        """Return the preset network's final state, rates, eigenvectors and their inverse."""
        key = (current, tap)
        if key not in self._presets:
            # The preset's conductance is shared in proportion to C1 and C2, so an
            # empty filter settles to the tap in R·(C1 + C2) as the settle circuit measures
            g1 = 1.0 / self.r1
            gp = 1.0 / self.preset_ohms[TAPS.index(tap)]
            gp1 = gp * self.c1 / (self.c1 + self.c2)
            gp2 = gp * self.c2 / (self.c1 + self.c2)
            source = tap * self.vdd
            a = np.array([[-(g1 + gp2) / self.c2, g1 / self.c2],
                          [g1 / self.c1, -(g1 + gp1) / self.c1]])
            b = np.array([(current + gp2 * source) / self.c2, gp1 * source / self.c1])
            final = -np.linalg.solve(a, b)
            rates, vectors = np.linalg.eig(a)
            self._presets[key] = (final.tolist(), [float(rate) for rate in rates], vectors.tolist(),
                                  np.linalg.inv(vectors).tolist())
        return self._presets[key]

    # Filter state at each of the times after now, with the pump current and the preset source
    def _filter_at(self, times, current, tap):
        vctrl, vc1 = [], []
        if tap is None:
            # Add the charge to C1 and C2 and decay their difference through R1
            tau = self.filter_tau()
            final = current * tau / self.c2
            charge = self.c1 * self.vc1 + self.c2 * self.vctrl
            for dt in times:
                across = final + (self.vctrl - self.vc1 - final) * math.exp(-dt / tau)
                lower = (charge + current * dt - self.c2 * across) / (self.c1 + self.c2)
                vc1.append(lower)
                vctrl.append(lower + across)
        else:
            # Decay each mode of the preset network from the present state
            (final_top, final_low), (rate_0, rate_1), ((v00, v01), (v10, v11)), ((w00, w01), (w10, w11)) = \
                self._preset_solution(current, tap)
            top, low = self.vctrl - final_top, self.vc1 - final_low
            mode_0 = w00 * top + w01 * low
            mode_1 = w10 * top + w11 * low
            for dt in times:
                part_0 = math.exp(rate_0 * dt) * mode_0
                part_1 = math.exp(rate_1 * dt) * mode_1
                vctrl.append(final_top + (v00 * part_0 + v01 * part_1))
                vc1.append(final_low + (v10 * part_0 + v11 * part_1))
        vdd = self.vdd
        return ([min(max(value, 0.0), vdd) for value in vctrl],
                [min(max(value, 0.0), vdd) for value in vc1])

    def _bias_at(self, times, en, settle):
        target = 1.0 if en else 0.0
        tau = self.bias_short_s if settle else 1.0 / (2 * math.pi * self.bias_pole_hz)
        return [target + (self.bias - target) * math.exp(-dt / tau) for dt in times]

    def _hz(self, band, vctrl, bias):
        if self.pinned_hz is not None:
            return self.pinned_hz
        scale = 1.0 - FIXED_SHARE * (1.0 - bias)
        return self.curves.frequency(band, vctrl) * scale * self.ring_scale

    def _turns(self, dt, current, tap, band, en, settle):
        """Return the ring cycles run over dt from the present state, by Simpson's rule."""
        if not en or dt <= 0:
            return 0.0
        steps = 2 * max(1, min(128, math.ceil(dt / (0.5 * self.filter_tau()))))
        times = [dt * index / steps for index in range(steps + 1)]
        vctrl, _ = self._filter_at(times, current, tap)
        bias = self._bias_at(times, en, settle)
        total = 0.0
        for index, (volts, share) in enumerate(zip(vctrl, bias)):
            weight = 1.0 if index in (0, steps) else (4.0 if index % 2 else 2.0)
            total += weight * self._hz(band, volts, share)
        return dt / (3 * steps) * total

    @staticmethod
    def _tap(sel):
        tap = None
        for index, bit in enumerate(sel):
            if bit:
                tap = TAPS[index]
        return tap

    def pump_current(self, code, pfd_en):
        """Return the pump's output current for the PFD state and code."""
        if self.pump_stuck:
            return self.pump_stuck * max(code, 1) * self.unit
        if not pfd_en:
            return 0.0
        return self.state * code * self.unit

    def advance(self, now, code, pfd_en, sel, en, settle, band=None):
        """Integrate from the last event to now with the inputs that held over it.

        With band given, the ring's phase (cycles) is integrated over the interval too.
        """
        dt = now - self.time
        if dt < 0:
            raise ValueError("time runs backwards")
        if dt > 0:
            tap = self._tap(sel)
            current = self.pump_current(code, pfd_en)
            if band is not None:
                self.phase += self._turns(dt, current, tap, band, en, settle)
            vctrl, vc1 = self._filter_at([dt], current, tap)
            self.vctrl, self.vc1 = vctrl[0], vc1[0]
            self.bias = self._bias_at([dt], en, settle)[0]
        self.time = now

    def time_to_phase(self, target, code, pfd_en, sel, en, settle, band):
        """Return how long after now the ring's phase reaches target (cycles), the inputs held.

        Returns None while the ring is stopped.
        """
        if self.ring_hz(band, en) <= 0:
            return None
        needed = target - self.phase
        if needed <= 0:
            return 0.0
        tap = self._tap(sel)
        current = self.pump_current(code, pfd_en)
        # The frequency moves little within a few ring cycles, so a few fixed-point steps converge
        dt = needed / self.ring_hz(band, en)
        for _ in range(6):
            turns = self._turns(dt, current, tap, band, en, settle)
            if turns <= 0:
                return None
            step = dt * needed / turns
            if abs(step - dt) <= 1e-6 * dt:
                return step
            dt = step
        return dt

    def ring_hz(self, band, en):
        if not en:
            return 0.0
        return self._hz(band, self.vctrl, self.bias)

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
