"""Phase step response of the sampled loop"""
import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

from model import loop


class StepError(ValueError):
    """Loop values or a response that the step model cannot use."""


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise StepError(f"{name} must be positive and finite, got {value}")


class Loop:
    """The charge-pump loop with its filter, ring gain and divider, about its locked point.

    The state is (v1, v2, theta): C1 and vctrl as deviations from the locked vctrl, and
    the feedback phase in reference cycles, whose k-th whole value is the k-th fb edge.
    """

    def __init__(self, icp, kvco, reference, r1=loop.R1, c1=loop.C1, c2=loop.C2, divide=loop.DIVIDE):
        for name, value in [("icp", icp), ("kvco", kvco), ("reference", reference),
                            ("r1", r1), ("c1", c1), ("c2", c2), ("divide", divide)]:
            _positive(name, value)
        self.icp, self.kvco, self.reference = icp, kvco, reference
        self.r1, self.c1, self.c2, self.divide = r1, c1, c2, divide
        self.period = 1 / reference
        self._cache = {}

    def gain_per_cycle(self):
        """Return Icp·R1·Kvco/(N·fref), the share of a phase error that the next cycle removes."""
        return self.icp * self.r1 * self.kvco / (self.divide * self.reference)

    def _matrix(self, current):
        a = np.zeros((4, 4))
        a[0, 0], a[0, 1] = -1 / (self.r1 * self.c1), 1 / (self.r1 * self.c1)
        a[1, 0], a[1, 1] = 1 / (self.r1 * self.c2), -1 / (self.r1 * self.c2)
        a[1, 3] = current / self.c2
        a[2, 1], a[2, 3] = self.kvco / self.divide, self.reference
        return a

    def propagate(self, state, duration, current):
        """Return the state after duration with a constant pump current."""
        if duration <= 0:
            return np.array(state, dtype=float)
        key = (round(duration * 1e18), current)
        transfer = self._cache.get(key)
        if transfer is None:
            transfer = expm(self._matrix(current) * duration)
            if len(self._cache) < 4096:
                self._cache[key] = transfer
        return (transfer @ np.append(state, 1.0))[:3]

    def _edge_time(self, state, limit, current, target):
        """Return the time within limit at which theta reaches target, or None."""
        if self.propagate(state, limit, current)[2] < target:
            return None
        if state[2] >= target:
            return 0.0
        return brentq(lambda t: self.propagate(state, t, current)[2] - target, 0.0, limit,
                      xtol=1e-16, rtol=1e-12)

    def response(self, phase_step, cycles, frequency_error=0.0, static_error=0.0):
        """Return the phase error (fb minus reference, s) at each of cycles reference edges.

        Were the pump idle, the first fb edge would lie phase_step after the first
        reference edge, measured from the static error. frequency_error (Hz of the ring) sets C1 and vctrl off the
        locked point from the start, and static_error is the error at which the pump's
        charge balances, so the loop settles there and every error is offset by it.
        """
        for name, value in [("phase_step", phase_step), ("frequency_error", frequency_error),
                            ("static_error", static_error)]:
            if not math.isfinite(value):
                raise StepError(f"{name} must be finite")
        if abs(phase_step) >= self.period / 2:
            raise StepError("the phase step must be under half a reference period")
        if cycles < 2:
            raise StepError("at least two cycles are needed")
        # Place the first fb edge at phase_step after the first reference edge, with the
        # ring running off its locked frequency from the start
        offset = frequency_error / self.kvco
        start = -self.period / 4
        speed = 1 + frequency_error / (self.divide * self.reference)
        if speed <= 0:
            raise StepError("the frequency error stops the ring")
        lag = start + (phase_step - start) * speed
        state = np.array([offset, offset, (start - lag) * self.reference])
        time = start
        errors = []
        for edge in range(cycles):
            reference = edge * self.period
            lead = self._edge_time(state, reference - time, 0.0, edge)
            if lead is None:
                # fb lags: idle to the reference edge, then pump up until fb
                state = self.propagate(state, reference - time, 0.0)
                width = self._edge_time(state, self.period / 2, self.icp, edge)
                if width is None:
                    raise StepError(f"no fb edge within half a period of reference edge {edge}")
                state = self.propagate(state, width, self.icp)
                feedback = reference + width
            else:
                # fb leads: idle to fb, then pump down until the reference edge
                state = self.propagate(state, lead, 0.0)
                feedback = time + lead
                state = self.propagate(state, reference - feedback, -self.icp)
            errors.append(feedback - reference)
            time = max(feedback, reference)
        return np.asarray(errors) + static_error


def settling_cycles(errors, band, final=None):
    """Return the number of cycles after which the error stays within band of final."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise StepError("errors must be a finite 1-D list of at least two values")
    if not (math.isfinite(band) and band > 0):
        raise StepError("band must be positive")
    if final is None:
        final = errors[-1]
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        raise StepError("the response does not settle within the cycles given")
    return int(outside[-1] + 1)


def settle_time(model, phase_step, band, cycles=200, frequency_error=0.0):
    """Return the time in seconds after the step from which the error stays within band."""
    errors = model.response(phase_step, cycles, frequency_error)
    return settling_cycles(errors, band, final=0.0) * model.period


def pinned_response(model, first_error, cycles, frequency_error=0.0, static_error=0.0):
    """Return the response whose first error, pump included, is first_error."""
    target = first_error - static_error
    phase_step = target
    for _ in range(20):
        errors = model.response(phase_step, cycles, frequency_error, static_error)
        miss = errors[0] - first_error
        if abs(miss) < 1e-16:
            return errors
        # Take the slope from a small second step, since the first pulse is nearly linear
        probe = model.response(phase_step + 1e-13, 2, frequency_error, static_error)[0]
        slope = (probe - errors[0]) / 1e-13
        if not slope > 0:
            raise StepError("the first error does not follow the phase step")
        phase_step -= miss / slope
    raise StepError("no phase step gives the first error")


def model_error(model, measured, static_error, frequency_error):
    """Return the largest difference between a run and the model in % of its first error, and the model.

    The model starts from the run's own first error and its measured frequency error,
    so nothing is fitted.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < 4 or not np.all(np.isfinite(measured)):
        raise StepError("the measured response must be a finite 1-D list of at least four values")
    if not math.isfinite(static_error):
        raise StepError("static_error must be finite")
    first = measured[0] - static_error
    if first == 0:
        raise StepError("the measured response has no step")
    modelled = pinned_response(model, measured[0], measured.size, frequency_error, static_error)
    return 100 * float(np.max(np.abs(modelled - measured))) / abs(first), modelled


def gain_ratio_fit(model, measured, static_error, frequency_error, bounds=(0.05, 5.0)):
    """Return the share of the model's gain a cycle that best follows a run.

    The pump current alone is scaled, and the model starts from the run's first error
    and frequency error and settles to static_error, so the one figure fitted is the
    gain. A share at either bound means that no gain within them follows the run.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < 4 or not np.all(np.isfinite(measured)):
        raise StepError("the measured response must be a finite 1-D list of at least four values")
    if not (math.isfinite(static_error) and math.isfinite(frequency_error)):
        raise StepError("the static and frequency errors must be finite")

    def misfit(share):
        scaled = Loop(model.icp * share, model.kvco, model.reference, model.r1, model.c1, model.c2, model.divide)
        modelled = pinned_response(scaled, measured[0], measured.size, frequency_error, static_error)
        return float(np.sum((modelled - measured) ** 2))

    result = minimize_scalar(misfit, bounds=bounds, method="bounded", options={"xatol": 1e-4})
    return float(result.x)


def settled_error(model, measured, window, frequency_error=0.0, rounds=20):
    """Return the static error of a run whose window still holds the model's slow tail.

    window selects the cycles of measured that are averaged. The model's own error over
    the window, from the run's first error less the static error, is taken off the
    mean, and the two are solved together.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < 4 or not np.all(np.isfinite(measured)):
        raise StepError("the measured response must be a finite 1-D list of at least four values")
    window = np.asarray(window)
    if window.size == 0 or window.min() < 1 or window.max() >= measured.size:
        raise StepError("the window must lie within the measured cycles, after the first")
    static_error = float(np.mean(measured[window]))
    for _ in range(rounds):
        tail = pinned_response(model, measured[0] - static_error, measured.size, frequency_error)
        update = float(np.mean(measured[window] - tail[window]))
        if abs(update - static_error) < 1e-15:
            return update
        static_error = update
    raise StepError("the static error and the model's tail did not converge")


def quiet_time(model, phase_step, window, spread, cycles=400):
    """Return the earliest time after the step from which a window of the given length
    holds the phase error within a peak-to-peak spread."""
    _positive("window", window)
    _positive("spread", spread)
    errors = model.response(phase_step, cycles)
    length = int(np.ceil(window * model.reference))
    for first in range(cycles - length):
        if np.ptp(errors[first:first + length + 1]) <= spread:
            return first * model.period
    raise StepError("the response has no quiet window within the cycles given")
