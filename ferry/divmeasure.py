"""Divider and oscillator edge measurements"""
import numpy as np

LOW = 0.3
HIGH = 0.7
SWING_LOW = 0.1
SWING_HIGH = 0.9


class MeasureError(ValueError):
    """A waveform that is missing, garbled or too short to judge."""


def _checked(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.shape != time.shape:
        raise MeasureError("time and voltage differ in shape")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, voltage


def edges(time, voltage, vdd, rising=True):
    """Return the times at which the signal crosses vdd/2.

    An edge counts only when the signal passes from below 0.3 vdd to above
    0.7 vdd (or back), so a glitch or a ripple about the middle is not an edge.
    """
    time, voltage = _checked(time, voltage)
    if not vdd > 0:
        raise MeasureError("supply must be positive")
    if not rising:
        voltage = vdd - voltage
    middle = vdd / 2

    # Mark each sample low, high or in between
    state = np.zeros(voltage.size, dtype=int)
    state[voltage < LOW * vdd] = -1
    state[voltage > HIGH * vdd] = 1

    # Carry the last firm state through the band in between
    firm = np.flatnonzero(state)
    if firm.size == 0:
        return np.array([])
    held = state[firm]
    turns = firm[1:][(held[:-1] == -1) & (held[1:] == 1)]

    # Interpolate the middle crossing before each turn to high
    times = []
    for index in turns:
        sample = index - 1
        while voltage[sample] >= middle:
            sample -= 1
        fraction = (middle - voltage[sample]) / (voltage[sample + 1] - voltage[sample])
        times.append(time[sample] + fraction * (time[sample + 1] - time[sample]))
    return np.array(times)


def frequency(time, voltage, vdd, start, periods):
    """Return the mean frequency over the rising edges after start.

    At least the given number of whole periods must lie after start.
    """
    rises = edges(time, voltage, vdd)
    rises = rises[rises >= start]
    if rises.size < periods + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} periods after {start:.3g} s, {periods} needed")
    return (rises.size - 1) / (rises[-1] - rises[0])


def check_division(time, clock, outputs, vdd, periods, start=0.0):
    """Judge a divider chain from its input clock and its outputs.

    outputs maps each name to (voltage, ratio). The window opens at the first
    rising edge after start of the output with the largest ratio, once every
    stage has started, and holds that many of its periods. Within it every
    period of every output must span exactly its ratio of input rising
    edges and reach both 0.1 and 0.9 of vdd. Returns (passed, reason).
    """
    if not outputs:
        raise MeasureError("no outputs to judge")
    clock_rises = edges(time, clock, vdd)
    time = np.asarray(time, dtype=float)
    slowest = max(outputs, key=lambda name: outputs[name][1])

    # Open the window on the slowest output
    slow_rises = edges(time, outputs[slowest][0], vdd)
    slow_rises = slow_rises[slow_rises >= start]
    if slow_rises.size < periods + 1:
        return False, f"{slowest} has {max(slow_rises.size - 1, 0)} periods, {periods} needed"
    opening, closing = slow_rises[0], slow_rises[periods]
    ratio_slowest = outputs[slowest][1]

    # Count input cycles in each output period
    for name, (voltage, ratio) in outputs.items():
        if ratio < 1 or int(ratio) != ratio:
            raise MeasureError(f"{name}: ratio {ratio} is not a whole number")
        voltage = np.asarray(voltage, dtype=float)
        rises = edges(time, voltage, vdd)
        inside = rises[(rises >= opening - 1e-15) & (rises <= closing + 1e-15)]
        needed = periods * ratio_slowest // ratio - 1
        if inside.size - 1 < needed:
            return False, f"{name} has {max(inside.size - 1, 0)} periods in the window, {needed} needed"
        for first, last in zip(inside[:-1], inside[1:]):
            count = int(np.count_nonzero((clock_rises >= first) & (clock_rises < last)))
            if count != ratio:
                return False, f"{name} counted {count} input cycles at {first:.4g} s, {ratio} expected"
            span = voltage[(time >= first) & (time <= last)]
            if span.size == 0:
                return False, f"{name} has two edges within one time step at {first:.4g} s"
            if span.min() > SWING_LOW * vdd or span.max() < SWING_HIGH * vdd:
                return False, (f"{name} swings {span.min():.3f} to {span.max():.3f} V "
                               f"at {first:.4g} s, short of full swing")
    return True, "divided correctly"


def sweep_limit(points):
    """Return the last frequency that passed before the first failure.

    points are (frequency, passed) in sweep order. Returns None when the
    first point failed.
    """
    last = None
    for frequency_hz, passed in points:
        if not passed:
            break
        last = frequency_hz
    return last


def average_power(time, current, vdd, start, stop):
    """Return the mean power drawn from a supply between start and stop.

    current is the supply's branch current as ngspice gives it, negative
    while the source delivers power.
    """
    time, current = _checked(time, current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = -np.interp(grid, time, current)
    return vdd * np.trapezoid(drawn, grid) / (stop - start)
