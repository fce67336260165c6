"""Band curve generator"""
from pathlib import Path

import pytest

from tools import curves

SETTLE_LOG = Path(__file__).parent / "cases" / "vco_settle_tt.txt"
SETTLE = [
    "vco bias pole with settle low: 26.5 kHz",
    "vco bias time constant with settle high: 30 ns",
] + [f"vco preset to {tap} of vdd: time constant {4 + index} ns"
     for index, tap in enumerate(["0.23", "0.36", "0.50", "0.64", "0.77"])]


def log(taps="0.23 0.36 0.64 0.77", skip=None, line=None, settle=SETTLE):
    lines = ["vco bench: start"] + list(settle)
    count = len(taps.split())
    for band in range(8):
        if band == skip:
            continue
        values = " ".join(f"{(10 - band) * (0.6 + i * 0.2):.4f}" for i in range(count))
        lines.append(line if line and band == 3 else f"vco band {band}: {values} GHz at {taps} of vdd")
    return lines


def test_four_taps_fill_the_middle():
    record = curves.build(log(), "ss")
    row = record["bands_hz"][0]
    assert row[0] == pytest.approx(6.0e9) and row[4] == pytest.approx(12.0e9)
    assert row[1] < row[2] < row[3]
    assert "interpolated" in record["generated"]
    assert list(record)[0] == "generated"
    assert record["vdd"] == 0.665 and record["r1"] == pytest.approx(13.7e3)


def test_five_taps_pass_unchanged():
    record = curves.build(log("0.23 0.36 0.50 0.64 0.77"), "tt")
    assert record["bands_hz"][7][2] == pytest.approx(3 * 1.0e9)
    assert "interpolated" not in record["generated"]


def test_band_order_is_kept():
    rows = curves.build(log(), "tt")["bands_hz"]
    assert rows[0][2] > rows[7][2]


@pytest.mark.parametrize("lines", [
    log(skip=5),
    log(line="vco band 3: 1.0 nan 2.0 3.0 GHz at 0.23 0.36 0.64 0.77 of vdd"),
    log(line="vco band 3: 1.0 2.0 3.0 GHz at 0.23 0.36 0.64 0.77 of vdd"),
    log(line="vco band 3: 3.0 2.0 1.5 1.0 GHz at 0.23 0.36 0.64 0.77 of vdd"),
    log(line="vco band 3: garbled"),
    log(line="vco band 2: 1.0 2.0 3.0 4.0 GHz at 0.23 0.36 0.64 0.77 of vdd"),
    log(taps="0.20 0.36 0.64 0.77"),
    [],
])
def test_bad_logs_raise(lines):
    with pytest.raises(ValueError):
        curves.build(lines, "tt")


def test_settle_lines_give_the_constants():
    record = curves.build(log(), "ss")
    assert record["bias_pole_hz"] == pytest.approx(26.5e3)
    assert record["bias_short_s"] == pytest.approx(30e-9)
    # 4 ns over (16 pF + 0.2 pF) scaled by the ss cfac
    assert record["preset_ohms"][0] == pytest.approx(4e-9 / (16.2e-12 * 1.34))
    assert record["preset_ohms"][4] == pytest.approx(8e-9 / (16.2e-12 * 1.34))


def test_known_settle_log():
    pole, short, preset = curves.parse_settling(SETTLE_LOG.read_text().splitlines())
    assert pole == pytest.approx(26.4279e3)
    assert short == pytest.approx(32.6571e-9)
    assert preset == pytest.approx([5.45474e-9, 7.03246e-9, 8.06294e-9, 7.63272e-9, 6.33086e-9])


@pytest.mark.parametrize("settle", [
    SETTLE[1:],
    SETTLE[:1] + SETTLE[2:],
    SETTLE[:4] + SETTLE[5:],
    SETTLE + SETTLE[:1],
    SETTLE + SETTLE[3:4],
    [SETTLE[0].replace("26.5", "nan")] + SETTLE[1:],
    [SETTLE[0].replace("26.5", "-26.5")] + SETTLE[1:],
    [SETTLE[0].replace("kHz", "Hz")] + SETTLE[1:],
    SETTLE[:1] + ["vco bias time constant with settle high: 3O ns"] + SETTLE[2:],
    SETTLE[:2] + ["vco preset to 0.40 of vdd: time constant 4 ns"] + SETTLE[3:],
    SETTLE[:2] + ["vco preset to 0.23 of vdd: time constant"] + SETTLE[3:],
    SETTLE + ["vco settle bench: the preset to 0.50 of vdd gave no time constant"],
])
def test_bad_settle_lines_raise(settle):
    with pytest.raises(ValueError):
        curves.build(log(settle=settle), "tt")


def test_unknown_corner_raises():
    with pytest.raises(ValueError):
        curves.build(log(), "nokit")


def test_committed_curves_load():
    from model import timestep
    for corner in ("tt", "ss", "ff"):
        data = timestep.load_curves(f"tests/cases/band_curves_{corner}.json")
        assert data["corner"] == corner
        loop = timestep.Loop(data)
        assert loop.curves.frequency(0, 0.77 * loop.vdd) > loop.curves.frequency(7, 0.23 * loop.vdd)
