"""Time-stepped loop model"""
import copy
import math

import pytest

from ferry import closed_loop
from model import timestep

TAPS = [0.23, 0.36, 0.5, 0.64, 0.77]
PRESET_OHMS = [300.0, 350.0, 400.0, 450.0, 500.0]
# Ring gain of band 0 in the curves below, Hz/V
GAIN = 9.6e9 * 0.9 / 0.7


def curves():
    bands = [[9.6e9 * 0.9 ** band * (1 + 0.9 * (tap - 0.5)) for tap in TAPS] for band in range(8)]
    return timestep.check_curves({"corner": "tt", "vdd": 0.7, "temp": 25, "taps": TAPS, "bands_hz": bands,
                                  "unit_current_a": 1e-6, "r1": 10e3, "c1": 7.3e-12, "c2": 0.41e-12,
                                  "bias_pole_hz": 26.5e3, "bias_short_s": 30e-9, "preset_ohms": PRESET_OHMS})


def settled(loop, volts=0.35):
    loop.vctrl = loop.vc1 = volts
    loop.bias = 1.0
    return loop


def test_taps_give_their_frequencies():
    loop = timestep.Loop(curves())
    for band in (0, 7):
        for tap in TAPS:
            want = 9.6e9 * 0.9 ** band * (1 + 0.9 * (tap - 0.5))
            assert loop.curves.frequency(band, tap * 0.7) == pytest.approx(want, rel=1e-9)
    assert loop.curves.frequency(0, 0.35) > loop.curves.frequency(1, 0.35)


def test_frequency_follows_the_pchip_fit_and_its_end_slopes():
    import numpy as np
    data = copy.deepcopy(curves())
    data["bands_hz"][2] = [6.0e9, 6.9e9, 7.5e9, 8.4e9, 8.6e9]
    loop = timestep.Loop(data)
    fit = loop.curves.fits[2]
    for volts in np.linspace(0.161, 0.5389, 37):
        assert loop.curves.frequency(2, volts) == pytest.approx(float(fit(volts)), rel=1e-12)
    low, high = float(fit.x[0]), float(fit.x[-1])
    low_slope = float(fit.derivative()(low))
    high_slope = float(fit.derivative()(high))
    assert loop.curves.frequency(2, 0.10) == pytest.approx(6.0e9 - low_slope * (low - 0.10), rel=1e-12)
    assert loop.curves.frequency(2, 0.60) == pytest.approx(8.6e9 + high_slope * (0.60 - high), rel=1e-12)


def test_vctrl_for_inverts_the_curve():
    loop = timestep.Loop(curves())
    volts = loop.curves.vctrl_for(3, 7.0e9)
    assert loop.curves.frequency(3, volts) == pytest.approx(7.0e9, rel=1e-6)
    with pytest.raises(ValueError):
        loop.curves.vctrl_for(0, 20e9)


def test_pump_charge_adds_to_both_capacitors():
    loop = timestep.Loop(curves())
    loop.vctrl = loop.vc1 = 0.3
    loop.state = +1
    loop.advance(100e-9, 10, 1, [0] * 5, 1, 0)
    charge = 7.3e-12 * (loop.vc1 - 0.3) + 0.41e-12 * (loop.vctrl - 0.3)
    assert charge == pytest.approx(10e-6 * 100e-9, rel=1e-9)
    # The drop across R1 settles at I·R1·C1/(C1+C2)
    assert loop.vctrl - loop.vc1 == pytest.approx(10e-6 * 10e3 * 7.3 / 7.71, rel=1e-6)


def test_down_pulse_removes_charge():
    loop = timestep.Loop(curves())
    loop.vctrl = loop.vc1 = 0.3
    loop.time = 1e-9
    assert loop.fb_edge(1) is None
    loop.advance(1.1e-9, 50, 1, [0] * 5, 1, 0)
    width = loop.ref_edge(1)
    assert width == pytest.approx(0.1e-9)
    charge = 7.3e-12 * (loop.vc1 - 0.3) + 0.41e-12 * (loop.vctrl - 0.3)
    assert charge == pytest.approx(-50e-6 * 0.1e-9, rel=1e-9)


def test_up_then_down_order():
    loop = timestep.Loop(curves())
    loop.ref_edge(1)
    assert loop.state == +1
    loop.time = 2e-11
    assert loop.fb_edge(1) == pytest.approx(2e-11)
    assert loop.state == 0
    assert loop.ref_edge(0) is None and loop.state == 0


def test_preset_pulls_both_nodes_to_the_tap():
    loop = timestep.Loop(curves())
    loop.advance(200e-9, 0, 0, [0, 0, 0, 1, 0], 1, 1)
    assert loop.vctrl == pytest.approx(0.64 * 0.7, abs=1e-6)
    assert loop.vc1 == pytest.approx(0.64 * 0.7, abs=1e-6)


@pytest.mark.parametrize("tap", range(5))
def test_preset_settles_in_its_own_time_constant(tap):
    loop = timestep.Loop(curves())
    tau = PRESET_OHMS[tap] * (7.3e-12 + 0.41e-12)
    sel = [int(index == tap) for index in range(5)]
    loop.advance(tau, 0, 0, sel, 1, 1)
    target = TAPS[tap] * 0.7
    assert loop.vc1 == pytest.approx(target * (1 - math.exp(-1)), rel=1e-6)
    assert loop.vctrl == pytest.approx(target * (1 - math.exp(-1)), rel=1e-6)


@pytest.mark.parametrize("current", [0.0, 2e-6, -3e-6])
def test_preset_follows_the_matrix_exponential(current):
    import numpy as np
    from scipy.linalg import expm

    loop = timestep.Loop(curves())
    loop.vctrl, loop.vc1 = 0.52, 0.18
    g1, c1, c2 = 1 / 10e3, 7.3e-12, 0.41e-12
    gp = 1 / PRESET_OHMS[1]
    share1, share2 = gp * c1 / (c1 + c2), gp * c2 / (c1 + c2)
    source = 0.36 * 0.7
    a = np.array([[-(g1 + share2) / c2, g1 / c2], [g1 / c1, -(g1 + share1) / c1]])
    b = np.array([(current + share2 * source) / c2, share1 * source / c1])
    final = -np.linalg.solve(a, b)
    times = [0.0, 0.3e-9, 2e-9, 40e-9]
    vctrl, vc1 = loop._filter_at(times, current, 0.36)
    for time, top, low in zip(times, vctrl, vc1):
        want = np.clip(final + expm(a * time) @ (np.array([0.52, 0.18]) - final), 0.0, 0.7)
        assert top == pytest.approx(want[0], rel=1e-12, abs=1e-15)
        assert low == pytest.approx(want[1], rel=1e-12, abs=1e-15)


class Port:
    """A simulator handle that returns a fixed bit string."""

    def __init__(self, bits):
        self.get_signal_val_binstr = lambda: bits


class Signal:
    def __init__(self, bits):
        self._handle = Port(bits)


@pytest.mark.parametrize("bits, value", [("000101", 5), ("1", 1), ("0", 0), ("0X1", 0), ("ZZ", 0), ("HL", 2)])
def test_controls_read_unknown_as_zero(bits, value):
    assert closed_loop._known(Signal(bits)) == value


def test_bias_settles_fast_only_while_shorted():
    first = timestep.Loop(curves())
    first.advance(30e-9, 0, 0, [0, 0, 1, 0, 0], 1, 1)
    assert first.bias == pytest.approx(1 - math.exp(-1), rel=1e-9)
    shorted = timestep.Loop(curves())
    shorted.advance(1e-6, 0, 0, [0, 0, 1, 0, 0], 1, 1)
    assert shorted.bias > 0.999
    filtered = timestep.Loop(curves())
    tau = 1 / (2 * math.pi * 26.5e3)
    filtered.advance(tau, 0, 0, [0, 0, 1, 0, 0], 1, 0)
    assert filtered.bias == pytest.approx(1 - math.exp(-1), rel=1e-9)
    assert filtered.ring_hz(3, 1) < shorted.ring_hz(3, 1)
    assert filtered.ring_hz(3, 0) == 0.0


def test_time_never_runs_backwards():
    loop = timestep.Loop(curves())
    loop.advance(1e-9, 0, 0, [0] * 5, 1, 1)
    with pytest.raises(ValueError):
        loop.advance(0.5e-9, 0, 0, [0] * 5, 1, 1)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("c2"),
    lambda d: d.__setitem__("vdd", float("nan")),
    lambda d: d.__setitem__("r1", float("inf")),
    lambda d: d.__setitem__("unit_current_a", -1e-6),
    lambda d: d.__setitem__("bands_hz", d["bands_hz"][:7]),
    lambda d: d["bands_hz"].__setitem__(2, d["bands_hz"][2][:4]),
    lambda d: d["bands_hz"][2].__setitem__(1, float("nan")),
    lambda d: d.__setitem__("taps", [0.23, 0.36, 0.64, 0.77]),
    lambda d: d.__setitem__("r1", "10k"),
    lambda d: d.pop("bias_pole_hz"),
    lambda d: d.pop("bias_short_s"),
    lambda d: d.pop("preset_ohms"),
    lambda d: d.__setitem__("bias_pole_hz", 0.0),
    lambda d: d.__setitem__("bias_short_s", float("nan")),
    lambda d: d.__setitem__("preset_ohms", 300.0),
    lambda d: d.__setitem__("preset_ohms", PRESET_OHMS[:4]),
    lambda d: d["preset_ohms"].__setitem__(2, -300.0),
])
def test_garbled_curves_raise(change):
    data = copy.deepcopy(curves())
    change(data)
    with pytest.raises(ValueError):
        timestep.check_curves(data)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.json"
    path.write_text("")
    with pytest.raises(ValueError):
        timestep.load_curves(path)


def test_falling_curve_raises():
    data = copy.deepcopy(curves())
    data["bands_hz"][4] = list(reversed(data["bands_hz"][4]))
    with pytest.raises(ValueError):
        timestep.Loop(data)



def test_phase_runs_at_the_ring_frequency():
    loop = settled(timestep.Loop(curves()))
    loop.advance(10e-9, 0, 1, [0] * 5, 1, 0, band=0)
    assert loop.phase == pytest.approx(loop.ring_hz(0, 1) * 10e-9, rel=1e-9)


def test_pulse_adds_the_proportional_phase_once():
    # A charge Q adds Q·R1·(C1/(C1+C2))^2 volt-seconds above its integral share, not Q/C2 held a cycle
    charge = 200e-6 * 20e-12
    share = 7.3 / 7.71
    quiet = settled(timestep.Loop(curves()))
    pulsed = settled(timestep.Loop(curves()))
    pulsed.state = +1
    pulsed.advance(20e-12, 200, 1, [0] * 5, 1, 0, band=0)
    pulsed.state = 0
    quiet.advance(20e-12, 0, 1, [0] * 5, 1, 0, band=0)
    for loop in (quiet, pulsed):
        loop.advance(100e-9, 0, 1, [0] * 5, 1, 0, band=0)
    integral = GAIN * charge / 7.71e-12 * (100e-9 + 10e-12)
    proportional = GAIN * charge * 10e3 * share ** 2
    assert pulsed.phase - quiet.phase - integral == pytest.approx(proportional, rel=1e-3)


def test_time_to_phase_lands_on_the_target():
    loop = settled(timestep.Loop(curves()))
    loop.vctrl = 0.4
    target = loop.phase + 2.0
    wait = loop.time_to_phase(target, code=0, pfd_en=1, sel=[0] * 5, en=1, settle=0, band=2)
    loop.advance(wait, 0, 1, [0] * 5, 1, 0, band=2)
    assert loop.phase == pytest.approx(target, abs=1e-6)
    assert loop.time_to_phase(target + 1, code=0, pfd_en=1, sel=[0] * 5, en=0, settle=0, band=2) is None


class Register:
    """The testbench's div4 half period, in ps, written by the closure."""

    def __init__(self):
        self.writes = []
        self.now = 0.0

    @property
    def value(self):
        return self.writes[-1][1] if self.writes else 0.0

    @value.setter
    def value(self, half_ps):
        self.writes.append((self.now, half_ps * 1e-12))

    def used_at(self, time):
        """Return the half period that a wait starting at time reads: the last write before it."""
        earlier = [value for when, value in self.writes if when < time - 1e-18]
        return earlier[-1] if earlier else 0.0


def test_div4_edges_follow_the_integrated_phase():
    # vctrl relaxes after a pulse while the toggle runs, so every edge needs its own half period
    loop = settled(timestep.Loop(curves()))
    loop.vctrl = 0.45
    register = Register()
    div4 = closed_loop.Div4(register)
    inputs = {"code": 0, "pfd_en": 1, "sel": [0] * 5, "en": 1, "settle": 0, "band": 1}
    div4.retune(loop, 0.0, False, inputs)
    base = loop.phase
    edge = register.value
    for count in range(1, 200):
        register.now = edge
        loop.advance(edge, 0, 1, [0] * 5, 1, 0, band=1)
        # The second wait starts before any write can reach it, so the second edge is held to a looser bound
        assert loop.phase - base == pytest.approx(2.0 * count, abs=1e-6 if count != 2 else 0.05)
        div4.retune(loop, edge, True, inputs)
        edge += register.used_at(edge)


def test_rtl_kcal_reset_is_the_200mhz_trim():
    import re
    from model import trim
    text = open("rtl/ferry_ctrl.sv").read()
    match = re.search(r"KCAL_RESET\s*=\s*16'd(\d+)", text)
    assert match and int(match.group(1)) == trim.kcal_for(200e6)
