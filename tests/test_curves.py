"""Band curve generator"""
import pytest

from tools import curves


def log(taps="0.23 0.36 0.64 0.77", skip=None, line=None):
    lines = ["vco bench: start"]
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
