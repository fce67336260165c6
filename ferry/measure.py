"""Clock and loop measurements"""
import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the asked figure."""


def _finite_edges(edges, name="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be a 1-D list")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} hold a non-finite value")
    return edges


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
    reference = _finite_edges(reference, "reference edges")
    feedback = _finite_edges(feedback, "feedback edges")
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
    reference = _finite_edges(reference, "reference edges")
    feedback = _finite_edges(feedback, "feedback edges")
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(feedback, reference), 1, max(1, feedback.size - 1))
    before = feedback[index - 1]
    after = feedback[np.minimum(index, feedback.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    return nearest - reference


def edges_in(edges, start, stop):
    """Return the edges inside [start, stop)."""
    edges = _finite_edges(edges)
    return edges[(edges >= start) & (edges < stop)]


def edge_frequency(edges, start, stop, divide=1, least=2):
    """Return divide times the mean rate of the edges in [start, stop)."""
    edges = edges_in(_finite_edges(edges), start, stop)
    if edges.size < max(least, 2):
        raise MeasureError(f"{edges.size} edges in the window, fewer than {max(least, 2)}")
    return divide * (edges.size - 1) / (edges[-1] - edges[0])


def mean_power(time, current, vdd, start, stop):
    """Return the mean power drawn from a supply over [start, stop].

    The current is that of the supply source as ngspice reports it, which is
    negative while the source delivers power.
    """
    time, current = _check_wave(time, current)
    if not (np.isfinite(start) and np.isfinite(stop) and time[0] <= start < stop <= time[-1]):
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
    edges = _finite_edges(edges)
    if edges.size < 16:
        raise MeasureError("too few edges for a spur")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in order")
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
    times = _finite_edges(times, "times")
    errors = _finite_edges(errors, "phase errors")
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
    reference = _finite_edges(reference, "reference edges")
    feedback = _finite_edges(feedback, "feedback edges")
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


def phase_spur_dbc(time, phase, spur_frequency, start, stop):
    """Return the spur at spur_frequency off the carrier from a phase record in cycles, in dBc.

    The phase is taken over a whole number of spur periods from start, less its
    straight-line fit, and a single-bin Fourier sum gives its peak at spur_frequency.
    A modulation of peak phi radians gives two sidebands of phi/2 each.
    """
    time, phase = _check_wave(time, phase)
    if not (np.isfinite(spur_frequency) and spur_frequency > 0):
        raise MeasureError("spur frequency must be positive")
    if not (np.isfinite(start) and np.isfinite(stop) and time[0] <= start < stop <= time[-1]):
        raise MeasureError("spur window lies outside the record")
    cycles = int(np.floor((stop - start) * spur_frequency + 1e-9))
    if cycles < 2:
        raise MeasureError("spur window shorter than two spur periods")
    points = 400 * cycles
    grid = start + np.arange(points) * (cycles / spur_frequency / points)
    sample = np.interp(grid, time, phase)
    slope, offset = np.polyfit(grid - start, sample, 1)
    residual = sample - (offset + slope * (grid - start))
    amplitude = 2 * np.abs(np.mean(residual * np.exp(-2j * np.pi * spur_frequency * (grid - start))))
    phase_peak = 2 * np.pi * amplitude
    if phase_peak == 0:
        return -400.0
    return float(20 * np.log10(phase_peak / 2))


def correction_weights(count, period, r1, c1, c2):
    """Return the share of a phase error that each later cycle removes, per unit of loop gain.

    A pump pulse of width e puts Icp·e on C2, which shares it with C1 through R1, so
    vctrl first jumps and then falls to Icp·e/(C1+C2) with the time constant of R1 and
    C1 in series with C2. Weight j is what the pulse of cycle m takes off the fb edge
    change of cycle m+j, over Icp·R1·Kvco/(N·fref).
    """
    total = c1 + c2
    decay = np.exp(-period / (r1 * c1 * c2 / total))
    lag = np.arange(count)
    return period / (r1 * total) + (c1 / total) ** 2 * (1 - decay) * decay ** lag


def loop_gain_fit(reference, feedback, period, r1, c1, c2):
    """Fit the loop's correction a cycle to the phase errors of consecutive cycles.

    The fb edge change of each cycle is fitted as a constant frequency error less the
    gain times the earlier errors weighted as correction_weights gives, plus a static
    error about which the loop corrects. Returns (gain a cycle, static error in s).
    A locked loop gives Icp·R1·Kvco/(N·fref), an open loop zero.
    """
    for name, value in [("period", period), ("r1", r1), ("c1", c1), ("c2", c2)]:
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive")
    errors = pair_edges(reference, feedback, period)
    if errors.size < 6:
        raise MeasureError("at least six cycles are needed for a gain fit")
    count = errors.size - 1
    weights = correction_weights(count, period, r1, c1, c2)
    history = np.array([np.dot(errors[m::-1], weights[:m + 1]) for m in range(count)])
    reach = np.cumsum(weights)
    matrix = np.column_stack([np.ones(count), -history, reach])
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.diff(errors), rcond=None)
    if rank < 3:
        raise MeasureError("the phase errors do not change enough for a gain fit")
    gain = float(solution[1])
    static = float(solution[2] / gain) if gain != 0 else float("nan")
    return gain, static


def divide_counts(feedback, clock):
    """Return the number of clock edges in each fb period."""
    feedback = _finite_edges(feedback, "feedback edges")
    clock = _finite_edges(clock, "clock edges")
    if feedback.size < 2 or np.any(np.diff(feedback) <= 0):
        raise MeasureError("feedback edges must be at least two, in order")
    return np.diff(np.searchsorted(np.sort(clock), feedback, side="left"))


def lock_check(reference, feedback, clock, period, divide, expected_gain, r1, c1, c2,
               low=0.5, high=2.0):
    """Decide whether a short record shows a closed loop that corrects its phase error.

    The count must be right (every reference edge paired with one fb edge and divide
    clock edges in every fb period) and the fitted gain a cycle within low to high
    times expected_gain. Returns a dict with locked, count_ok, gain, ratio and static.
    """
    if not (np.isfinite(expected_gain) and expected_gain > 0):
        raise MeasureError("the expected gain must be positive")
    reference = _finite_edges(reference, "reference edges")
    feedback = _finite_edges(feedback, "feedback edges")
    clock = _finite_edges(clock, "clock edges")
    result = {"locked": False, "count_ok": False, "gain": float("nan"),
              "ratio": float("nan"), "static": float("nan")}
    try:
        pair_edges(reference, feedback, period)
    except MeasureError:
        return result
    counts = divide_counts(feedback, clock)
    result["count_ok"] = bool(np.all(counts == divide))
    gain, static = loop_gain_fit(reference, feedback, period, r1, c1, c2)
    ratio = gain / expected_gain
    result.update(gain=gain, ratio=ratio, static=static)
    result["locked"] = bool(result["count_ok"] and low <= ratio <= high)
    return result


def worst_magnitude(values):
    """Return the value of largest magnitude, keeping its sign."""
    values = _finite_edges(values, "values")
    if values.size == 0:
        raise MeasureError("no values to compare")
    return float(values[np.argmax(np.abs(values))])
