"""Loop constants of the type-II third-order charge-pump PLL"""
import math

import numpy as np
from scipy.optimize import brentq

R1 = 10e3
C1 = 16e-12
C2 = 0.2e-12
DIVIDE = 32
UNIT_CURRENT = 0.9e-6
UGB_TARGET = 12e6


def impedance(frequency, r1=R1, c1=C1, c2=C2):
    """Return the filter impedance (R1 + 1/sC1) parallel 1/sC2."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = r1 + 1 / (s * c1)
    return series / (1 + s * c2 * series)


def open_loop(frequency, icp, kvco, r1=R1, c1=C1, c2=C2, divide=DIVIDE):
    """Return the continuous open-loop gain Icp·Kvco·Z(s)/(N·s), Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp * kvco * impedance(frequency, r1, c1, c2) / (divide * s)


def unity_gain(icp, kvco, **filter_values):
    """Return the unity-gain frequency of the continuous open loop, in Hz."""
    gain = lambda f: abs(open_loop(f, icp, kvco, **filter_values)) - 1
    return brentq(gain, 1e2, 1e12)


def gain_product_for(ugb=UGB_TARGET):
    """Return the Icp·R1·Kvco (V·Hz/V) that puts the unity gain at ugb with nominal R1, C1, C2."""
    icp_kvco = brentq(lambda x: unity_gain(x, 1.0) - ugb, 1e2, 1e8)
    return icp_kvco * R1


def pump_code(kvco, ugb=UGB_TARGET):
    """Return the pump code that trims Icp·R1·Kvco to its target, from 1 to the pump's full scale."""
    # Import the trim here, because it reads this module's constants when it loads
    from model import trim

    if not (math.isfinite(kvco) and kvco > 0):
        raise ValueError("oscillator gain must be positive and finite")
    code = round(gain_product_for(ugb) / (kvco * UNIT_CURRENT * R1))
    return int(min(trim.CODE_MAX, max(1, code)))


def sampled_loop(frequency, icp, kvco, reference, aliases=400, **filter_values):
    """Return the open-loop gain of the sampling PFD, the sum of the aliases of the continuous gain.

    The pump delivers a short charge packet once a reference period, so the loop sees
    the continuous gain sampled at the reference: the sum of open_loop at f + k·fref.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(frequency <= 0) or np.any(frequency >= reference / 2):
        raise ValueError("frequency must lie between zero and half the reference")
    shifts = reference * np.arange(-aliases, aliases + 1)
    total = open_loop(frequency[:, None] + shifts[None, :], icp, kvco, **filter_values)
    return total.sum(axis=1)


def sampled_margins(icp, kvco, reference, **filter_values):
    """Return the unity-gain frequency (Hz) and phase margin (degrees) of the sampled loop."""
    gain = lambda f: abs(sampled_loop(f, icp, kvco, reference, **filter_values)[0]) - 1
    low, high = 1e3, 0.49 * reference
    if gain(low) <= 0 or gain(high) >= 0:
        raise ValueError("the sampled loop has no unity-gain crossing below half the reference")
    crossing = brentq(gain, low, high, xtol=1.0)
    margin = 180 + np.angle(sampled_loop(crossing, icp, kvco, reference, **filter_values)[0], deg=True)
    return crossing, float(margin)
