#!/usr/bin/env python3
"""Loop model after trim"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ferry import calibration, loop, measure, spice  # noqa: E402

REFERENCES = [200e6, 225e6, 250e6]


def trimmed_loop(env, reference, middle, curves):
    """Return the band, pump code, local gain, unity gain (Hz) and phase margin after trim."""
    target = loop.DIVIDE * reference
    band = int(np.argmin(np.abs(middle - target)))
    if band not in curves:
        curves[band] = calibration.band_curve(env, band, f"band{band}_tap")
    levels, curve = curves[band]
    code = loop.pump_code(calibration.trim_gain(levels, curve))
    vctrl, slope = calibration.locked_point(levels, curve, target)

    # Scale the filter and the unit current by the corner's passive spread
    icp = code * loop.UNIT_CURRENT / env["rfac"]
    filter_values = {"r1": loop.R1 * env["rfac"], "c1": loop.C1 * env["cfac"], "c2": loop.C2 * env["cfac"]}
    ugb, margin = loop.sampled_margins(icp, slope, reference, **filter_values)
    return band, code, vctrl, slope, ugb, margin


def main():
    env = spice.corner()
    print(f"loop model at {env['corner']}: oscillator runs on transistors, then the sampled loop")
    middle = calibration.middle_tap_bands(env)
    curves = {}
    missing = []
    for reference in REFERENCES:
        try:
            band, code, vctrl, slope, ugb, margin = trimmed_loop(env, reference, middle, curves)
        except (spice.SpiceError, measure.MeasureError, ValueError) as error:
            print(f"reference {reference / 1e6:.0f} MHz: no trimmed loop, {error}")
            missing.append(reference)
            continue
        print(f"reference {reference / 1e6:.0f} MHz: band {band}, code {code}, vctrl {vctrl:.4f} V, "
              f"local gain {slope / 1e9:.3f} GHz/V")
        print(f"ugb_mhz = {ugb / 1e6:.3f}")
        print(f"pm_deg = {margin:.2f}")
    if missing:
        print("loop model failed: " + ", ".join(f"{r / 1e6:.0f} MHz" for r in missing) + " not trimmed")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"loop model failed: {error}")
        sys.exit(1)
