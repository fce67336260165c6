"""Phase noise of the sampled loop"""
import math

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23

# Reference profile: -130 dBc/Hz at 10 kHz, falling 10 dB a decade to a
# -150 dBc/Hz floor. The slope between the two figures is not given, and
# 10 dB a decade is the slower, so the noisier, of the usual ones.
REFERENCE_CORNER = 10e3
REFERENCE_LEVEL_DBC = -130.0
REFERENCE_FLOOR_DBC = -150.0

JITTER_START = 10e3
JITTER_STOP = 100e6
CARRIER = 8.0e9


class NoiseDataError(ValueError):
    """Noise data that is missing, garbled or out of order."""


def check_spectrum(frequency, density, name="noise density"):
    """Return frequency and density as arrays, raising on garbled data.

    The frequencies must be finite, positive and strictly rising, the
    densities finite and positive, and both of one length with at least
    two points.
    """
    try:
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseDataError(f"{name}: not numeric") from error
    if frequency.ndim != 1 or density.shape != frequency.shape:
        raise NoiseDataError(f"{name}: frequency and density differ in shape")
    if frequency.size < 2:
        raise NoiseDataError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseDataError(f"{name}: NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseDataError(f"{name}: frequencies not positive and rising")
    if np.any(density <= 0):
        raise NoiseDataError(f"{name}: zero or negative density")
    return frequency, density


def integrate(frequency, density, start=JITTER_START, stop=JITTER_STOP):
    """Return the integral of a density from start to stop.

    Between points the density is taken as a power law, which is exact for
    the 1/f^n pieces of a phase-noise profile.
    """
    frequency, density = check_spectrum(frequency, density)
    if not (0 < start < stop) or start < frequency[0] * (1 - 1e-9) or stop > frequency[-1] * (1 + 1e-9):
        raise NoiseDataError(f"the data from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                             f"does not cover {start:.3g} to {stop:.3g} Hz")

    # Cut the grid at start and stop on the power law
    log_f, log_s = np.log(frequency), np.log(density)
    inside = (frequency > start) & (frequency < stop)
    grid = np.concatenate([[start], frequency[inside], [stop]])
    values = np.exp(np.interp(np.log(grid), log_f, log_s))

    # Sum the exact integral of each power-law segment
    ratio = grid[1:] / grid[:-1]
    slope = np.log(values[1:] / values[:-1]) / np.log(ratio)
    near_minus_one = np.abs(slope + 1) < 1e-9
    safe = np.where(near_minus_one, 0.0, slope + 1)
    pieces = np.where(near_minus_one,
                      values[:-1] * grid[:-1] * np.log(ratio),
                      values[:-1] * grid[:-1] * (ratio ** safe - 1) / np.where(near_minus_one, 1.0, safe))
    return float(np.sum(pieces))


def jitter(frequency, phase_density, carrier=CARRIER, start=JITTER_START, stop=JITTER_STOP):
    """Return the rms jitter (s) of a single-sided phase density (rad^2/Hz) at a carrier."""
    if not (math.isfinite(carrier) and carrier > 0):
        raise NoiseDataError("carrier must be positive and finite")
    return math.sqrt(integrate(frequency, phase_density, start, stop)) / (2 * math.pi * carrier)


def reference_phase(frequency):
    """Return the reference's single-sided phase density (rad^2/Hz), twice its L(f)."""
    frequency = np.asarray(frequency, dtype=float)
    level = 10 ** (REFERENCE_LEVEL_DBC / 10) * REFERENCE_CORNER / frequency
    return 2 * (level + 10 ** (REFERENCE_FLOOR_DBC / 10))


def loop_gain(frequency, icp, kvco, reference, r1, c1, c2, divide=loop.DIVIDE):
    """Return the open-loop gain, the sum of aliases below half the reference, continuous above.

    Above half the reference the gain is far below one, and the aliases of
    the sampled gain fold back onto lower frequencies there.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    values = {"r1": r1, "c1": c1, "c2": c2}
    gain = loop.open_loop(frequency, icp, kvco, divide=divide, **values).astype(complex)
    low = frequency < 0.499 * reference
    if np.any(low):
        gain[low] = loop.sampled_loop(frequency[low], icp, kvco, reference, **values)
    return gain


def resistor_to_vctrl(frequency, r1, c1, c2):
    """Return the transfer from a voltage in series with R1 to vctrl, with the loop open."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return c1 / (c1 + c2 + s * r1 * c1 * c2)


def transfers(frequency, icp, kvco, reference, r1, c1, c2, divide=loop.DIVIDE):
    """Return |H|^2 from each source to the output phase.

    Keys and the unit of the source: reference (rad, at the reference or
    the divider output), pump (A), r1 (V in series with R1), vctrl (V at
    vctrl) and oscillator (rad of the free-running ring).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = loop_gain(frequency, icp, kvco, reference, r1, c1, c2, divide)
    closed = gain / (1 + gain)
    error = 1 / (1 + gain)
    tune = 2 * np.pi * kvco / (2j * np.pi * frequency) * error
    return {
        "reference": np.abs(divide * closed) ** 2,
        "pump": np.abs(2 * np.pi * divide * closed / icp) ** 2,
        "r1": np.abs(tune * resistor_to_vctrl(frequency, r1, c1, c2)) ** 2,
        "vctrl": np.abs(tune) ** 2,
        "oscillator": np.abs(error) ** 2,
    }


def resistor_noise(r1, temperature_c):
    """Return the thermal voltage density of R1 (V^2/Hz)."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * r1


def pump_noise(on_density, pulse, reference):
    """Return the pump's output current density in lock (A^2/Hz).

    Both sources conduct only for the reset pulse of each reference cycle,
    so the density with both held on is scaled by that duty.
    """
    if not (0 < pulse < 1 / reference):
        raise NoiseDataError("the reset pulse must be shorter than a reference period")
    return np.asarray(on_density, dtype=float) * pulse * reference


def periodic_samples(phases, values, points):
    """Return a periodic function sampled at phases (rad), interpolated onto other phases.

    A Fourier series of as many harmonics as the samples allow is fitted by
    least squares, because the kicks land at uneven phases of the cycle.
    """
    phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    values = np.asarray(values, dtype=float)
    points = np.asarray(points, dtype=float)
    if phases.size < 5 or values.shape != phases.shape or not np.all(np.isfinite(values)):
        raise NoiseDataError("too few or garbled sensitivity samples")
    harmonics = min(6, (phases.size - 1) // 2 - 1)

    def basis(x):
        columns = [np.ones_like(x)]
        for n in range(1, harmonics + 1):
            columns += [np.cos(n * x), np.sin(n * x)]
        return np.stack(columns, axis=-1)

    coefficients, *_ = np.linalg.lstsq(basis(phases), values, rcond=None)
    return basis(points) @ coefficients


def oscillator_phase(frequency, sensitivity, white, flicker, nodes=3):
    """Return the free-running ring's phase density (rad^2/Hz) from its sensitivity and noise.

    sensitivity holds the phase shift per injected charge (rad/C) at equally
    spaced points of the cycle, white the node's white current density
    (A^2/Hz) at each point, and flicker an array of groups by points holding
    each group's flicker coefficient (A^2, density times frequency). Each
    group is one device's noise, correlated over the cycle and independent
    of the others. The nodes of the ring are taken as alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if sensitivity.size < 4 or white.shape != sensitivity.shape or flicker.shape[1] != sensitivity.size:
        raise NoiseDataError("sensitivity and noise samples differ in length")
    for name, data in (("sensitivity", sensitivity), ("white noise", white), ("flicker noise", flicker)):
        if not np.all(np.isfinite(data)):
            raise NoiseDataError(f"{name}: NaN or infinite values")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseDataError("negative noise density")
    omega = 2 * np.pi * frequency
    white_part = np.mean(sensitivity ** 2 * white)
    flicker_part = np.sum(np.mean(sensitivity * np.sqrt(flicker), axis=1) ** 2)
    return nodes * (white_part + flicker_part / frequency) / omega ** 2


def output_noise(frequency, sources, transfer):
    """Return each source's output phase density and their sum, as a dict with key total."""
    shares = {name: transfer[kind] * density for name, (kind, density) in sources.items()}
    shares["total"] = sum(shares.values())
    return shares
