"""Time-stepped model against the sampled step model"""
import numpy as np
import pytest

from model import step, timestep, trim

REFERENCE = 200e6
PHASE_STEP = 50e-12
CYCLES = 80
# Shared floor of the bound, as a share of the step. The time-stepped model solves each fb
# edge to about a femtosecond, so the floor only covers rounding of the two integrations.
FLOOR = 0.01


def locked_loop(corner):
    """Return the time-stepped loop at the corner's 200 MHz point, its band, code and local gain."""
    curves = timestep.load_curves(f"tests/cases/band_curves_{corner}.json")
    loop = timestep.Loop(curves)
    target = timestep.DIVIDE * REFERENCE
    rows = curves["bands_hz"]
    band = min(range(timestep.BANDS), key=lambda index: abs(rows[index][2] - target))
    low = trim.gain_count(rows[band][1], REFERENCE)
    high = trim.gain_count(rows[band][3], REFERENCE)
    code = trim.pump_code(high - low, trim.kcal_for(REFERENCE))
    loop.vctrl = loop.vc1 = loop.curves.vctrl_for(band, target)
    loop.bias = 1.0
    gain = float(loop.curves.fits[band].derivative()(loop.vctrl))
    return loop, band, code, gain


def stepped_response(loop, band, code, phase_step, cycles):
    """Return fb minus reference at each reference edge, fb lagging by phase_step at edge 0."""
    period = 1 / REFERENCE
    inputs = {"code": code, "pfd_en": 1, "sel": [0] * 5, "en": 1, "settle": 0, "band": band}

    # Start a quarter period early with the phase set so the first fb edge lags by the step
    loop.time = -period / 4
    loop.phase = -(phase_step + period / 4) * timestep.DIVIDE * REFERENCE
    fb_edges, ref_edges = [], []
    next_fb = 0.0
    while len(ref_edges) < cycles or len(fb_edges) < cycles:
        ref_time = len(ref_edges) * period
        wait = loop.time_to_phase(next_fb, **inputs)
        if loop.time + wait < ref_time:
            loop.advance(loop.time + wait, code, 1, inputs["sel"], 1, 0, band=band)
            loop.fb_edge(1)
            fb_edges.append(loop.time)
            next_fb += timestep.DIVIDE
        else:
            loop.advance(ref_time, code, 1, inputs["sel"], 1, 0, band=band)
            loop.ref_edge(1)
            ref_edges.append(ref_time)
    return np.array(fb_edges[:cycles]) - np.array(ref_edges[:cycles])


def bound(loop, band, code, gain):
    """Return the largest allowed difference (s) between the two models' responses.

    The sampled model holds the ring gain at its locked value. The time-stepped model
    follows the band curve, whose gain moves by f''·Δv over the largest vctrl excursion,
    that of the first pulse (charge over C2), so each cycle's correction may differ by that share.
    """
    excursion = code * loop.unit * PHASE_STEP / loop.c2
    curvature = abs(float(loop.curves.fits[band].derivative(2)(loop.vctrl)))
    return PHASE_STEP * (FLOOR + curvature * excursion / gain)


def compare(corner, current_scale=1.0):
    loop, band, code, gain = locked_loop(corner)
    limit = bound(loop, band, code, gain)
    sampled = step.Loop(code * loop.unit, gain, REFERENCE, r1=loop.r1, c1=loop.c1, c2=loop.c2)
    wanted = sampled.response(PHASE_STEP, CYCLES, static_error=0.0)
    loop.unit *= current_scale
    stepped = stepped_response(loop, band, code, PHASE_STEP, CYCLES)
    difference = float(np.max(np.abs(stepped - wanted)))
    print(f"{corner}: band {band}, code {code}, gain {gain / 1e9:.3f} GHz/V, current x{current_scale:g}: "
          f"largest difference {difference * 1e12:.3f} ps against {limit * 1e12:.3f} ps")
    return difference, limit, stepped, wanted


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_step_responses_agree(corner):
    difference, limit, stepped, wanted = compare(corner)
    # The first pulse already speeds the ring before its fb edge, so the first error is a little short of the step
    assert 0.95 * PHASE_STEP < stepped[0] < PHASE_STEP
    assert abs(wanted[-1]) < 0.05 * PHASE_STEP
    assert difference <= limit


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_twice_the_gain_fails(corner):
    difference, limit, _, _ = compare(corner, current_scale=2.0)
    assert difference > limit


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_half_the_gain_fails(corner):
    difference, limit, _, _ = compare(corner, current_scale=0.5)
    assert difference > limit
