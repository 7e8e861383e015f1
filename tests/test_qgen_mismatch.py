import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import qgen_mismatch  # noqa: E402
from common import BenchError  # noqa: E402


def test_every_seed_unless_told(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["qgen_mismatch.py", "--corner", "tt"])
    assert qgen_mismatch.seeds() == [1, 2, 3, 4, 5, 6, 7, 8]


def test_a_subset_by_hand(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["qgen_mismatch.py", "--seeds", "3,7", "--corner", "tt"])
    assert qgen_mismatch.seeds() == [3, 7]
    assert sys.argv == ["qgen_mismatch.py", "--corner", "tt"]


@pytest.mark.parametrize("value", ["9", "2,x", "", "2,,3"])
def test_seeds_outside_the_fixed_list_are_refused(monkeypatch, value):
    monkeypatch.setattr(sys, "argv", ["qgen_mismatch.py", "--seeds", value])
    with pytest.raises(BenchError):
        qgen_mismatch.seeds()
