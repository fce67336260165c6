"""Loop constants of the type-II third-order charge-pump PLL"""
import numpy as np
from scipy.optimize import brentq

R1 = 10e3
C1 = 7.3e-12
C2 = 0.41e-12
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
    """Return the 8-bit pump code that trims Icp·R1·Kvco to its target, saturating at 255."""
    if not kvco > 0:
        raise ValueError("oscillator gain must be positive")
    code = round(gain_product_for(ugb) / (kvco * UNIT_CURRENT * R1))
    return int(min(255, max(1, code)))
