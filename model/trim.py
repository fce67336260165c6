"""Integer pump trim of the calibration logic"""
import math

from model import loop

GAIN_CYCLES = 192
GAIN_PRESCALE = 4
TAP_SPAN = 0.64 - 0.36
UNIT_DROP = loop.UNIT_CURRENT * loop.R1
VDD_TYPICAL = 0.70
CODE_BITS = 6
CODE_MAX = (1 << CODE_BITS) - 1
KCAL_MAX = 0xFFFF

# The trim aims below the 12 MHz nominal, because a band held across the operating
# range moves its loop gain by 0.8 to 1.23 times, and 11.25 MHz centres the held
# bandwidth in its 9 to 15 MHz window at every corner
TRIM_UGB = 11.25e6


def kcal_for(reference, ugb=TRIM_UGB):
    """Return the KCAL register value that the driver writes for a reference frequency.

    The unit current is a ladder share of vdd across a resistor of R1's kind, so
    Icp·R1 = code · UNIT_DROP · vdd / VDD_TYPICAL, while the gain count is
    Kvco · TAP_SPAN · vdd · GAIN_CYCLES / (GAIN_PRESCALE · reference). The supply
    cancels, and code = KCAL / Δcount holds Icp·R1·Kvco at its target.
    """
    if not (math.isfinite(reference) and reference > 0):
        raise ValueError("reference frequency must be positive and finite")
    product = loop.gain_product_for(ugb)
    kcal = round(product * VDD_TYPICAL * GAIN_CYCLES * TAP_SPAN / (GAIN_PRESCALE * UNIT_DROP * reference))
    if not 0 < kcal <= KCAL_MAX:
        raise ValueError(f"KCAL {kcal} does not fit its 16-bit register")
    return kcal


def gain_count(frequency, reference, cycles=GAIN_CYCLES):
    """Return the div4 edges counted over a window of reference cycles, as the counter holds them."""
    if not (math.isfinite(frequency) and frequency >= 0 and math.isfinite(reference) and reference > 0):
        raise ValueError("frequencies must be finite, the reference positive")
    return math.floor(frequency / GAIN_PRESCALE * cycles / reference)


def pump_code(delta_count, kcal):
    """Return min(CODE_MAX, round(KCAL / Δcount)) with the logic's integer rounding."""
    if not (isinstance(delta_count, int) and isinstance(kcal, int)):
        raise TypeError("the trim works on integer counts")
    if delta_count <= 0 or kcal <= 0:
        raise ValueError("the gain count and KCAL must be positive")
    return min(CODE_MAX, (kcal + delta_count // 2) // delta_count)
