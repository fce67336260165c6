"""Tests of the phase detector gain in pulses"""
import math
import re

import numpy as np
import pytest

from ferry import cpmeasure, pulsed, spice
from model import loop

REFERENCE = 200e6
PERIOD = 1 / REFERENCE
VDD = 0.7
CURRENT = 30e-6
OFFSET = 1.6e-15
DRIFT = -0.01e-15
C1 = 16e-12
C2 = 0.2e-12
SETTLE = 10e3 * C1 * C2 / (C1 + C2)

CELLS = """.subckt lf vctrl vbot vlo vmid vhi vtop sel0 sel1 sel2 sel3 sel4 vss vdd
R1 vctrl vc1 {10k*rfac}
C1 vc1 vss {16p*cfac}
C2 vctrl vss {0.2p*cfac}
.ends
.subckt cp up upb dn dnb code0 code1 code2 code3 code4 code5 ibias vctrl vdd vss
Nx vctrl up vss vss nmos_lvt nfin=1
.ends
"""


def known_charge(error):
    """Return a charge over the zero-error one that rises with the error, a little steeper above zero."""
    return CURRENT * error + (2e-6 * error if error > 0 else 0.0)


def synthetic_wave(charge=known_charge, errors=pulsed.ERRORS, step=5e-12, vctrl=0.35):
    """Return the filter's two nodes after each cycle's charge, with a steady drift at every cycle.

    Each charge lands on C2 and passes to C1 through R1, as in the filter.
    """
    edges, per_cycle, _ = pulsed.schedule(REFERENCE, errors)
    time = np.arange(0, edges[-1] + PERIOD, step)
    node, control = np.full(time.size, vctrl), np.full(time.size, vctrl)
    for index, (edge, error) in enumerate(zip(edges, per_cycle)):
        after = time > edge
        share = (OFFSET + DRIFT * index + charge(error)) / (C1 + C2)
        decay = np.exp(-(time[after] - edge) / SETTLE)
        node[after] += share * (1 - decay)
        control[after] += share * (1 + C1 / C2 * decay)
    return time, node, control, edges, per_cycle


def clock(time, edges, delays):
    """Return a clock of 10 ps ramps rising at edges + delays, high for half a period."""
    wave = np.zeros(time.size)
    for edge, delay in zip(edges, delays):
        rise = edge + delay
        wave = np.maximum(wave, np.clip((time - rise) / 10e-12, 0, 1) * np.clip((rise + PERIOD / 2 - time) / 10e-12, 0, 1))
    return VDD * wave


def read(time, node, control, edges, per_cycle, c1=C1, c2=C2, errors=pulsed.ERRORS):
    _, _, blocks = pulsed.schedule(REFERENCE, errors)
    charges = pulsed.cycle_charges(time, node, control, edges, PERIOD, c1, c2)
    return pulsed.error_charges(charges, per_cycle, blocks)


def test_known_charges_come_back_within_one_percent():
    print("reading known charges from a synthetic filter with a drifting baseline")
    table, offset = read(*synthetic_wave())
    assert table[0.0] == 0.0
    for error in pulsed.ERRORS:
        assert table[error] == pytest.approx(known_charge(error), rel=0.01)
    middle = pulsed.WARMUP + pulsed.CYCLES - 1 + pulsed.CYCLES * len(pulsed.ERRORS)
    assert offset == pytest.approx(OFFSET + DRIFT * middle, rel=0.01)
    gains = pulsed.gains(table)
    assert gains["near"] == pytest.approx(31e-6, rel=0.01)
    assert gains["plus"] == pytest.approx(32e-6, rel=0.01)
    assert gains["minus"] == pytest.approx(30e-6, rel=0.01)
    assert gains["slopes"][2e-12] == pytest.approx(31e-6, rel=0.01)
    assert gains["slopes"][20e-12] == pytest.approx(31e-6, rel=0.01)


def test_a_capacitance_twice_too_large_is_seen():
    print("reading the synthetic filter with C1 and C2 twice too large")
    table, _ = read(*synthetic_wave(), c1=2 * C1, c2=2 * C2)
    assert pulsed.gains(table)["near"] == pytest.approx(62e-6, rel=0.01)


def test_every_cycle_counts_the_share_still_on_c2():
    print("reading each cycle's charge, where C2 still holds part of the last pulse")
    time, node, control, edges, per_cycle = synthetic_wave()
    charges = pulsed.cycle_charges(time, node, control, edges, PERIOD, C1, C2)
    expected = [OFFSET + DRIFT * index + known_charge(error) for index, error in enumerate(per_cycle)]
    assert np.allclose(charges, expected, rtol=1e-3, atol=1e-19)
    c1_only = (C1 + C2) * np.diff(np.interp(pulsed.sample_times(edges, PERIOD), time, node))
    assert not np.allclose(c1_only, expected, rtol=0.01, atol=0)


def test_a_swapped_error_sign_fails():
    print("reading a filter whose charge falls with the error")
    with pytest.raises(pulsed.PulsedError, match="does not rise"):
        read(*synthetic_wave(charge=lambda error: known_charge(-error)))


def test_plus_and_minus_gains_keep_their_sides():
    print("taking the 50 ps gains from a charge that is steeper below zero, then above")
    steeper_below = {0.0: 0.0, 5e-12: 0.15e-15, -5e-12: -0.2e-15, 50e-12: 1.5e-15, -50e-12: -2.0e-15}
    steeper_above = {error: -value for error, value in ((-e, v) for e, v in steeper_below.items())}
    below, above = pulsed.gains(steeper_below), pulsed.gains(steeper_above)
    assert below["plus"] == pytest.approx(30e-6) and below["minus"] == pytest.approx(40e-6)
    assert above["plus"] == pytest.approx(40e-6) and above["minus"] == pytest.approx(30e-6)
    assert below["near"] == pytest.approx(35e-6) == above["near"]


def test_schedule_places_each_error_between_zero_blocks():
    print("laying out the error schedule")
    edges, per_cycle, blocks = pulsed.schedule(REFERENCE, (5e-12, -5e-12), warmup=3, cycles=2)
    assert list(per_cycle) == [0, 0, 0, 0, 0, 5e-12, 5e-12, 0, 0, -5e-12, -5e-12, 0, 0]
    assert blocks == [(0.0, 4), (5e-12, 6), (0.0, 8), (-5e-12, 10), (0.0, 12)]
    assert np.allclose(np.diff(edges), PERIOD, rtol=1e-9, atol=0)
    samples = pulsed.sample_times(edges, PERIOD)
    assert samples.size == edges.size + 1
    assert samples[0] == pytest.approx(edges[0] - PERIOD / 4)
    assert samples[0] > pulsed.RELEASE


def test_baseline_takes_the_zero_blocks_on_either_side():
    print("taking each error's baseline from its neighbours, rising and falling")
    per_cycle = [0, 0, 5, 5, 0, 0, -5, -5, 0, 0]
    blocks = [(0, 1), (5, 3), (0, 5), (-5, 7), (0, 9)]
    rising = [0, 1.0, 0, 3.0, 0, 2.0, 0, 1.0, 0, 4.0]
    table, offset = pulsed.error_charges(rising, per_cycle, blocks)
    assert table == {0.0: 0.0, 5: 1.5, -5: -2.0}
    assert offset == pytest.approx(7 / 3)
    falling = [0, 4.0, 0, 3.5, 0, 2.0, 0, -1.0, 0, 1.0]
    table, offset = pulsed.error_charges(falling, per_cycle, blocks)
    assert table == {0.0: 0.0, 5: 0.5, -5: -2.5}
    assert offset == pytest.approx(7 / 3)
    with pytest.raises(pulsed.PulsedError):
        pulsed.error_charges(rising, per_cycle, blocks[1:])
    with pytest.raises(pulsed.PulsedError):
        pulsed.error_charges(rising, per_cycle, [(0, 1), (5, 3), (5, 2)])


def test_a_pump_still_settling_fails():
    print("reading a run whose zero-error charge swings while the pump's bias settles")
    per_cycle = [0, 0, 5e-12, 5e-12, 0, 0, -5e-12, -5e-12, 0, 0]
    blocks = [(0, 1), (5e-12, 3), (0, 5), (-5e-12, 7), (0, 9)]
    settled = [0, 0.0, 0, 1.0, 0, 0.05, 0, -1.0, 0, 0.1]
    assert pulsed.error_charges(settled, per_cycle, blocks)[0][5e-12] == pytest.approx(0.975)
    swinging = [0, 0.0, 0, 1.0, 0, 0.8, 0, -1.0, 0, 0.0]
    with pytest.raises(pulsed.PulsedError, match="settled"):
        pulsed.error_charges(swinging, per_cycle, blocks)


def test_deck_places_fb_late_by_the_error():
    print("reading the fb source of the deck")
    text = pulsed.deck("header.spice", CELLS, VDD, 5, 0.35, REFERENCE, "kpd", errors=(20e-12, -20e-12))
    edges, per_cycle, _ = pulsed.schedule(REFERENCE, (20e-12, -20e-12))

    def rises(source):
        line = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
        points = np.array(line, dtype=float).reshape(-1, 2)
        return points[1:][::4, 0]

    assert np.allclose(rises("vfb") - rises("vref"), per_cycle, atol=1e-16)
    assert np.allclose(rises("vref"), edges, rtol=0, atol=1e-16)
    assert re.search(r"^xcp up upb dn dnb vdd low vdd low low low ibias vctrl vdd 0 cp$", text, re.MULTILINE)
    assert ".ic v(vctrl)=0.350000 v(xlf.vc1)=0.350000" in text
    assert re.search(r"^vpe pfd_en 0 pwl\(0 0 2\.0000e-10 0 ", text, re.MULTILINE)
    assert re.search(r"^xvco vctrl low low low low low ring ring_div vdd 0 vco$", text, re.MULTILINE)
    assert re.search(r"^cw_vctrl vctrl 0 \{cwire\}$", text, re.MULTILINE)
    assert re.search(r"^cw_fb fb 0 \{cwire\}$", text, re.MULTILINE)


def test_deck_takes_the_suffix_of_renamed_cells():
    print("building the deck on cells renamed with a suffix")
    renamed = cpmeasure.add_mismatch(CELLS, None, "_s7")
    text = pulsed.deck("/tmp/end_header.spice", renamed, VDD, 63, 0.35, REFERENCE, "kpd", suffix="_s7")
    assert ".include /tmp/end_header.spice" in text
    for cell in ("bias", "pfd", "lockwin", "cp", "lf", "vco"):
        assert re.search(rf" {cell}_s7$", text, re.MULTILINE), cell
    assert pulsed.cell_filter(renamed, "_s7", 1.37, 1.34)["c1"] == pytest.approx(16e-12 * 1.34)
    with pytest.raises(pulsed.PulsedError):
        pulsed.c1_node(renamed, "")


def test_edge_errors_read_fb_minus_reference():
    print("reading fb minus reference from two clocks")
    edges, per_cycle, _ = pulsed.schedule(REFERENCE, (5e-12, -5e-12))
    time = np.arange(0, edges[-1] + PERIOD, 0.5e-12)
    reference = clock(time, edges, np.zeros(edges.size))
    feedback = clock(time, edges, per_cycle)
    assert np.allclose(pulsed.edge_errors(time, reference, feedback, VDD, edges, PERIOD), per_cycle, atol=0.05e-12)
    assert np.allclose(pulsed.edge_errors(time, feedback, reference, VDD, edges, PERIOD), -per_cycle, atol=0.05e-12)
    with pytest.raises(pulsed.PulsedError):
        pulsed.edge_errors(time, reference, np.zeros(time.size), VDD, edges, PERIOD)


def fake_run(monkeypatch, truncate=0, garble=None, fb_error_at=None):
    """Make spice.run write a synthetic waveform for the deck that it is given."""
    def run(deck, folder, name, stop=None, timeout=None):
        time, node, control, edges, per_cycle = synthetic_wave(step=2.5e-12)
        delays = per_cycle.copy()
        if fb_error_at is not None:
            delays[fb_error_at] += 3e-12
        columns = [time, clock(time, edges, np.zeros(edges.size)), clock(time, edges, delays), control, node]
        table = np.column_stack(columns)
        if garble == "nan":
            table[table.shape[0] // 2, 4] = np.nan
        if truncate:
            table = table[:-truncate]
        header = "time v(ref) v(fb) v(vctrl) v(xlf.vc1)"
        if garble == "no node":
            header = "time v(ref) v(fb) v(vctrl) v(xlf.other)"
        if garble == "filter at 0 V":
            table[:, 3:] -= 0.34
        if garble == "no vctrl":
            header = "time v(ref) v(fb) v(other) v(xlf.vc1)"
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / f"{name}.dat", table, header=header, comments="")
        return {"tran_end": time[-1]}
    monkeypatch.setattr(spice, "run", run)


def test_measure_gives_the_ratio_to_the_nominal_current(monkeypatch, tmp_path):
    print("measuring a synthetic run end to end")
    fake_run(monkeypatch)
    result = pulsed.measure("header.spice", CELLS, VDD, 1.0, 1.0, 34, 0.35, REFERENCE, tmp_path, "kpd")
    nominal = cpmeasure.nominal_current(34, VDD, 1.0, unit=loop.UNIT_CURRENT)
    assert result["nominal"] == pytest.approx(nominal)
    assert result["near"] == pytest.approx(31e-6, rel=0.01)
    assert result["ratios"]["near"] == pytest.approx(31e-6 / nominal, rel=0.01)
    assert result["ratios"]["plus"] == pytest.approx(32e-6 / nominal, rel=0.01)
    assert result["ratios"]["minus"] == pytest.approx(30e-6 / nominal, rel=0.01)
    lines = pulsed.report(result, "200 MHz")
    assert any("+50.0 ps" in line for line in lines) and any("Kpd" in line for line in lines)


@pytest.mark.parametrize("fault", [
    {"truncate": 1500}, {"garble": "nan"}, {"garble": "filter at 0 V"}, {"garble": "no node"}, {"garble": "no vctrl"},
    {"fb_error_at": 4}, {"fb_error_at": 41},
])
def test_a_missing_or_garbled_run_fails(monkeypatch, tmp_path, fault):
    print(f"measuring a synthetic run with {fault}")
    fake_run(monkeypatch, **fault)
    with pytest.raises(spice.SpiceError):
        pulsed.measure("header.spice", CELLS, VDD, 1.0, 1.0, 34, 0.35, REFERENCE, tmp_path, "kpd")


def test_a_run_that_stops_early_fails(monkeypatch, tmp_path):
    print("measuring a run that ngspice ended early")
    def stopped(deck, folder, name, stop=None, timeout=None):
        raise spice.SpiceError(f"{name}: transient ended at 5e-08 s, before {stop} s")
    monkeypatch.setattr(spice, "run", stopped)
    with pytest.raises(spice.SpiceError, match="ended"):
        pulsed.measure("header.spice", CELLS, VDD, 1.0, 1.0, 34, 0.35, REFERENCE, tmp_path, "kpd")


OPERATING_POINT = {"vctrl": 0.35, "xlf.vc1": 0.35, "ibias": 0.3613, "vref": 0.2768, "xcp.vbp": 0.4085,
                   "xcp.net1": 0.2679, "xvco.vbp": 0.7}


def point_log(values):
    """Return ngspice's 'print all' lines for a dict of node voltages, with a branch current."""
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "vdd#branch = -4.8e-04"]
    return "\n".join(f"{node} = {value:.12e}" for node, value in values.items()) + "\n" + "\n".join(lines) + "\n"


def test_operating_point_holds_vctrl_and_reads_every_node(monkeypatch, tmp_path):
    print("finding the operating point with vctrl held, the first way failing")
    decks = []

    def run(deck, folder, name, stop=None, timeout=None):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SpiceError(f"{name}: ngspice said 'Error: The operating point could not be simulated'")
        (folder / f"{name}.log").write_text(point_log(OPERATING_POINT))
        return {}
    monkeypatch.setattr(spice, "run", run)
    values = pulsed.operating_point("header.spice", CELLS, VDD, 34, 0.35, REFERENCE, tmp_path, "kpd_op")
    assert values == pytest.approx(OPERATING_POINT)
    assert len(decks) == 2
    assert re.search(r"^\.option rshunt=\S+ klu$", decks[1], re.MULTILINE)
    for text, (options, command) in zip(decks, pulsed.OP_ATTEMPTS):
        assert re.search(r"^vhold vctrl 0 0\.350000$", text, re.MULTILINE)
        assert re.search(r"^vpe pfd_en 0 pwl\(0 0 ", text, re.MULTILINE)
        assert "reltol" not in text and ".tran" not in text and ".ic" not in text
        assert re.search(rf"^{re.escape(command)}\nop\nprint all$", text, re.MULTILINE)


def test_an_operating_point_that_never_converges_fails(monkeypatch, tmp_path):
    print("finding an operating point that no way reaches")
    def run(deck, folder, name, stop=None, timeout=None):
        raise spice.SpiceError(f"{name}: ngspice said 'Error: The operating point could not be simulated'")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="operating point"):
        pulsed.operating_point("header.spice", CELLS, VDD, 34, 0.35, REFERENCE, tmp_path, "kpd_op")


def test_an_operating_point_without_the_pump_fails(monkeypatch, tmp_path):
    print("reading an operating point that lacks the pump's nodes")
    def run(deck, folder, name, stop=None, timeout=None):
        (folder / f"{name}.log").write_text(point_log({"vctrl": 0.35, "xlf.vc1": 0.35}))
        return {}
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(pulsed.PulsedError, match="no pump"):
        pulsed.operating_point("header.spice", CELLS, VDD, 34, 0.35, REFERENCE, tmp_path, "kpd_op")


def test_deck_starts_every_node_from_a_preset():
    print("building the deck from a preset operating point")
    preset = dict(OPERATING_POINT, vctrl=0.351, **{"xlf.vc1": 0.352})
    text = pulsed.deck("header.spice", CELLS, VDD, 34, 0.35, REFERENCE, "kpd", start=pulsed.PRESET_START,
                       preset=preset)
    given = dict(re.findall(r"v\(([a-z0-9_.]+)\)=([-+0-9.e]+)", "\n".join(
        line for line in text.splitlines() if line.startswith(".ic"))))
    assert set(given) == set(OPERATING_POINT)
    assert float(given["vctrl"]) == 0.35 and float(given["xlf.vc1"]) == 0.35
    assert float(given["xcp.vbp"]) == pytest.approx(0.4085, abs=1e-9)
    assert re.search(rf"^{re.escape(pulsed.PRESET_START)}$", text, re.MULTILINE)
    assert "reltol=1e-5" in text


def test_measure_starts_from_the_operating_point_and_falls_back_to_the_ramps(monkeypatch, tmp_path):
    print("measuring with the preset start, then with a failed one")
    fake_run(monkeypatch)
    waveform = spice.run
    starts = []

    def run(deck, folder, name, stop=None, timeout=None):
        if name.endswith("_op"):
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{name}.log").write_text(point_log(OPERATING_POINT))
            return {}
        starts.append((re.search(r"^optran .*$", deck, re.MULTILINE).group(0), "v(xcp.vbp)" in deck))
        if failing and len(starts) == 1:
            raise spice.SpiceError(f"{name}: ngspice said 'timestep too small'")
        return waveform(deck, folder, name, stop, timeout)
    monkeypatch.setattr(spice, "run", run)
    failing = False
    result = pulsed.measure("header.spice", CELLS, VDD, 1.0, 1.0, 34, 0.35, REFERENCE, tmp_path, "kpd")
    assert starts == [(pulsed.PRESET_START, True)]
    assert result["near"] == pytest.approx(31e-6, rel=0.01)
    starts.clear()
    failing = True
    pulsed.measure("header.spice", CELLS, VDD, 1.0, 1.0, 34, 0.35, REFERENCE, tmp_path, "kpd")
    assert starts == [(pulsed.PRESET_START, True), (pulsed.STARTS[0], False)]


def test_a_near_run_gives_the_near_gain_alone():
    print("taking gains from a run at 0 and +-5 ps")
    gains = pulsed.gains({0.0: 0.0, 5e-12: 0.16e-15, -5e-12: -0.14e-15})
    assert gains["near"] == pytest.approx(30e-6)
    assert gains["plus"] is None and gains["minus"] is None
    assert list(gains["slopes"]) == [5e-12]


@pytest.mark.parametrize("table", [
    {0.0: 0.0, 5e-12: 0.15e-15, 50e-12: 1.5e-15, -50e-12: -1.5e-15},
    {0.0: 0.0, 5e-12: 0.15e-15, -5e-12: -0.15e-15, -50e-12: -1.5e-15},
    {0.0: 0.0, 5e-12: -0.15e-15, -5e-12: 0.15e-15, 50e-12: 1.5e-15, -50e-12: -1.5e-15},
    {0.0: 0.0, 5e-12: math.nan, -5e-12: -0.15e-15, 50e-12: 1.5e-15, -50e-12: -1.5e-15},
])
def test_gains_of_a_missing_or_garbled_table_fail(table):
    print(f"taking gains from {table}")
    with pytest.raises(pulsed.PulsedError):
        pulsed.gains(table)


@pytest.mark.parametrize("errors", [(), (5e-12, 5e-12), (5e-12, math.nan), (0.0, 5e-12), (5e-12, 1e-9)])
def test_garbled_schedules_fail(errors):
    print(f"laying out errors {errors}")
    with pytest.raises(pulsed.PulsedError):
        pulsed.schedule(REFERENCE, errors)


def test_garbled_waveforms_fail():
    print("reading garbled filter waveforms")
    time, node, control, edges, per_cycle = synthetic_wave()
    with pytest.raises(pulsed.PulsedError):
        pulsed.cycle_charges(time[:-2000], node[:-2000], control[:-2000], edges, PERIOD, C1, C2)
    with pytest.raises(pulsed.PulsedError):
        pulsed.cycle_charges(time[2000:], node[2000:], control[2000:], edges, PERIOD, C1, C2)
    with pytest.raises(pulsed.PulsedError):
        pulsed.cycle_charges(time, node[:-1], control, edges, PERIOD, C1, C2)
    with pytest.raises(pulsed.PulsedError):
        pulsed.cycle_charges(time[::-1], node, control, edges, PERIOD, C1, C2)
    with pytest.raises(pulsed.PulsedError):
        pulsed.cycle_charges(time, node, control, edges, PERIOD, C1, 0.0)
    broken = control.copy()
    broken[100] = np.inf
    with pytest.raises(pulsed.PulsedError):
        pulsed.cycle_charges(time, node, broken, edges, PERIOD, C1, C2)
    _, _, blocks = pulsed.schedule(REFERENCE)
    charges = pulsed.cycle_charges(time, node, control, edges, PERIOD, C1, C2)
    with pytest.raises(pulsed.PulsedError):
        pulsed.error_charges(charges[:-1], per_cycle, blocks)


@pytest.mark.parametrize("code, vctrl", [(0, 0.35), (64, 0.35), (3.0, 0.35), (True, 0.35), (31, 0.0),
                                         (31, 0.7), (31, math.nan)])
def test_out_of_range_points_fail_before_a_run(code, vctrl):
    print(f"asking for code {code!r} at {vctrl!r}")
    with pytest.raises(ValueError):
        pulsed.deck("header.spice", CELLS, VDD, code, vctrl, REFERENCE, "kpd")


def test_balance_finds_the_locked_point_and_its_own_gain():
    print("checking the balance error and the gain taken around it")
    table = {0.0: 0.0, 20e-12: 0.6e-15, 30e-12: 1.0e-15}
    static, gain = pulsed.balance(table, -0.8e-15, 20e-12, 30e-12)
    assert static == pytest.approx(25e-12, abs=0.01e-12)
    assert gain == pytest.approx(40e-6, rel=1e-9)
    # a positive charge at zero error balances on the leading side
    mirrored = {0.0: 0.0, -20e-12: -0.6e-15, -30e-12: -1.0e-15}
    static, gain = pulsed.balance(mirrored, 0.8e-15, -30e-12, -20e-12)
    assert static == pytest.approx(-25e-12, abs=0.01e-12)
    assert gain == pytest.approx(40e-6, rel=1e-9)


def test_balance_outside_the_run_or_garbled_fails():
    table = {0.0: 0.0, 5e-12: 0.1e-15, -5e-12: -0.1e-15, 20e-12: 0.6e-15, 30e-12: 1.0e-15}
    with pytest.raises(pulsed.PulsedError):
        pulsed.balance(table, -0.3e-15, 20e-12, 30e-12)
    with pytest.raises(pulsed.PulsedError):
        pulsed.balance(table, -1.2e-15, 20e-12, 30e-12)
    with pytest.raises(pulsed.PulsedError):
        pulsed.balance(table, -0.8e-15, 20e-12, 25e-12)
    with pytest.raises(pulsed.PulsedError):
        pulsed.balance({0.0: 0.0, 20e-12: 0.6e-15, 30e-12: 0.5e-15}, -0.55e-15, 20e-12, 30e-12)
    with pytest.raises(pulsed.PulsedError):
        pulsed.balance({0.0: 0.0, 20e-12: float("nan"), 30e-12: 1.0e-15}, -0.8e-15, 20e-12, 30e-12)


def test_locked_errors_straddle_the_balance():
    low, high = pulsed.locked_errors(25.93e-12)
    assert low == pytest.approx(20.9e-12) and high == pytest.approx(30.9e-12)
    low, high = pulsed.locked_errors(-12.04e-12)
    assert low == pytest.approx(-17.0e-12) and high == pytest.approx(-7.0e-12)
    for estimate in (0.0, 5e-12, -10e-12):
        low, high = pulsed.locked_errors(estimate)
        assert min(abs(low - taken) for taken in (0.0, 5e-12, -5e-12)) > 0.05e-12
        assert min(abs(high - taken) for taken in (0.0, 5e-12, -5e-12)) > 0.05e-12
    with pytest.raises(pulsed.PulsedError):
        pulsed.locked_errors(float("nan"))
