import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vco  # noqa: E402
from common import BenchError  # noqa: E402


def test_overlap_known_answer():
    # band 0 spans 5.0 to 6.0 GHz and band 1 reaches up to 5.5 GHz: half of band 0 is shared
    assert vco.overlap_pct([5.0, 4.6], [6.0, 5.5]) == pytest.approx(50.0)
    # no overlap at all gives a negative figure, not zero
    assert vco.overlap_pct([5.0, 4.0], [6.0, 4.5]) == pytest.approx(-50.0)


def test_overlap_takes_the_least_in_either_order():
    low, high = [6.0, 5.0, 4.6], [7.0, 6.5, 5.1]
    # pairs: (6.5 - 6.0) / 1.0 = 50%, (5.1 - 5.0) / 1.5 = 6.7%
    assert vco.overlap_pct(low, high) == pytest.approx(0.1 / 1.5 * 100)
    low, high = [6.0, 5.0, 4.6], [7.0, 6.1, 5.9]
    # pairs: (6.1 - 6.0) / 1.0 = 10%, (5.9 - 5.0) / 1.1 = 82%
    assert vco.overlap_pct(low, high) == pytest.approx(10.0)


def test_overlap_refuses_an_inverted_band():
    with pytest.raises(BenchError):
        vco.overlap_pct([5.0, 4.6], [4.9, 5.5])


def test_step_ratios():
    steps = vco.step_ratios([4.2, 4.0, 3.9])
    assert steps == pytest.approx([5.0, 100 * (4.0 / 3.9 - 1)])
