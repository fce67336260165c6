"""Divider bench sweep"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import div  # noqa: E402


def test_top_sweep_holds_the_limit():
    print("checking the points above the ring")
    assert div.TOP_RATIOS[0] == pytest.approx(1.0)
    assert div.TOP_RATIOS[-1] == pytest.approx(1.4)
    assert any(ratio == pytest.approx(1.1) for ratio in div.TOP_RATIOS)
    assert all(later > earlier for earlier, later in zip(div.TOP_RATIOS, div.TOP_RATIOS[1:]))


def test_bottom_sweep_holds_the_limit():
    print("checking the points below the ring")
    assert div.BOTTOM_RATIOS[0] == pytest.approx(0.9)
    assert div.BOTTOM_RATIOS[-1] == pytest.approx(0.4)
    assert all(later < earlier for earlier, later in zip(div.BOTTOM_RATIOS, div.BOTTOM_RATIOS[1:]))


def test_sweep_steps_resolve_a_tenth():
    print("checking the sweep steps")
    for ratios in (div.TOP_RATIOS, div.BOTTOM_RATIOS):
        steps = [abs(later - earlier) for earlier, later in zip(ratios, ratios[1:])]
        assert max(steps) == pytest.approx(0.1)
