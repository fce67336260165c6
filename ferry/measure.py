"""Clock and loop measurements"""
import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the asked figure."""


def _check_wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not sorted")
    return time, value


def crossings(time, value, level, rising=True):
    """Return the times at which value crosses level, by linear interpolation."""
    time, value = _check_wave(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    span = np.where(v1 != v0, v1 - v0, 1.0)
    return t0 + (level - v0) * (t1 - t0) / span


def pulse_widths(time, value, level):
    """Return the widths of the high pulses that both start and end in the record."""
    rise = crossings(time, value, level, rising=True)
    fall = crossings(time, value, level, rising=False)
    widths = []
    for start in rise:
        after = fall[fall > start]
        if after.size:
            widths.append(after[0] - start)
    return np.asarray(widths)


def pair_edges(reference, feedback, period):
    """Pair each reference edge with the feedback edge nearest to it.

    Returns the phase error feedback minus reference for each pair, so a
    lagging feedback gives a positive error. Fails when an edge of either
    clock has no partner within half a period, which means the counts differ.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    if reference.size != feedback.size:
        raise MeasureError(f"{reference.size} reference edges against {feedback.size} feedback edges")
    error = feedback - reference
    if np.any(np.abs(error) >= period / 2):
        raise MeasureError("an edge has no partner within half a period")
    return error


def nearest_errors(reference, feedback):
    """Return, for each reference edge, the nearest feedback edge minus that reference edge."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(feedback, reference), 1, max(1, feedback.size - 1))
    before = feedback[index - 1]
    after = feedback[np.minimum(index, feedback.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    return nearest - reference


def edges_in(edges, start, stop):
    """Return the edges inside [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges < stop)]


def mean_power(time, current, vdd, start, stop):
    """Return the mean power drawn from a supply over [start, stop].

    The current is that of the supply source as ngspice reports it, which is
    negative while the source delivers power.
    """
    time, current = _check_wave(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("power window lies outside the record")
    grid = np.linspace(start, stop, 20001)
    sample = np.interp(grid, time, current)
    return -vdd * np.trapezoid(sample, grid) / (stop - start)


def spur_dbc(edges, spur_frequency, cycles=None):
    """Return the level of the spur at spur_frequency off the carrier, in dBc.

    The time-interval error of the clock's edges against a straight-line fit is
    taken at spur_frequency by a single-bin Fourier sum over a whole number of
    spur periods. A phase modulation of peak phi radians gives two sidebands
    of phi/2 each against the carrier.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 16:
        raise MeasureError("too few edges for a spur")
    spur_period = 1.0 / spur_frequency
    if cycles is None:
        cycles = int((edges[-1] - edges[0]) / spur_period)
    if cycles < 2:
        raise MeasureError("record shorter than two spur periods")
    edges = edges[edges < edges[0] + cycles * spur_period]
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    error = edges - (offset + slope * index)
    carrier = 1.0 / slope
    angle = 2 * np.pi * spur_frequency * (edges - edges[0])
    amplitude = 2 * np.abs(np.mean(error * np.exp(-1j * angle)))
    phase_peak = 2 * np.pi * carrier * amplitude
    if phase_peak == 0:
        return -400.0
    return 20 * np.log10(phase_peak / 2)


def settling_time(times, errors, band, start):
    """Return the time after start from which the error stays within band of its final value.

    The final value is the mean of the last quarter of the samples.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size < 8 or times.shape != errors.shape:
        raise MeasureError("too few phase error samples")
    final = np.mean(errors[-max(2, errors.size // 4):])
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == errors.size - 1:
        raise MeasureError("phase error never settled")
    return max(0.0, times[last + 1] - start)


def lock_decision(reference, feedback, period, band, frequency_tolerance):
    """Return (locked, phase errors) for the edges of one measured window.

    Locked needs both: every reference edge paired with one feedback edge and
    the phase error inside a band of the given width, and the mean feedback
    period equal to the reference period within frequency_tolerance.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 4:
        raise MeasureError("too few reference edges in the window")
    try:
        error = pair_edges(reference, feedback, period)
    except MeasureError:
        return False, None
    settled = np.ptp(error) <= band
    reference_period = np.mean(np.diff(reference))
    feedback_period = np.mean(np.diff(feedback))
    same_frequency = abs(feedback_period / reference_period - 1) <= frequency_tolerance
    return bool(settled and same_frequency), error
