import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CYCLE = 1 / 3e9
DELAY = 40e-12


def clock(cycles):
    return np.arange(cycles) * CYCLE


def divided(ck, periods):
    """div rising edges a fixed delay after the ck edges that close each period in turn."""
    index = np.cumsum([0] + list(periods))
    return ck[index] + DELAY


# SYNTHETIC EDGE LISTS

def test_a_correct_divider_counts_its_modulus():
    ck = clock(120)
    div = divided(ck, [16] * 6)
    edges, counts = divider.period_counts(div, ck, 0.0, ck[-1])
    assert counts == [16] * 6
    assert divider.miscounts(counts, 16) == 0
    assert edges[0] == pytest.approx(DELAY)


def test_periods_before_the_window_are_left_out():
    ck = clock(120)
    # a short period while N changes, then five good ones
    div = divided(ck, [5] + [13] * 5)
    _, counts = divider.period_counts(div, ck, 0.0, ck[-1])
    assert counts == [5] + [13] * 5
    _, counts = divider.period_counts(div, ck, ck[2], ck[-1])
    assert counts == [13] * 5


@pytest.mark.parametrize("periods", [[17, 17, 18, 16, 17, 17], [17, 17, 16, 18, 17, 17]])
def test_one_long_and_one_short_period_are_two_miscounts(periods):
    # the total over the window is still right, so only a count per period finds them
    ck = clock(130)
    div = divided(ck, periods)
    _, counts = divider.period_counts(div, ck, 0.0, ck[-1])
    assert sum(counts) == 17 * len(counts)
    assert divider.miscounts(counts, 17) == 2


def test_an_odd_modulus_counted_as_the_even_one_below():
    ck = clock(100)
    div = divided(ck, [14] * 7)
    _, counts = divider.period_counts(div, ck, 0.0, ck[-1])
    assert divider.miscounts(counts, 15) == len(counts)


def test_the_window_limits_the_periods():
    ck = clock(200)
    div = divided(ck, [13] * 4 + [19] * 6)
    begin, end = ck[13 * 4 + 1], ck[13 * 4 + 19 * 5 + 1]
    _, counts = divider.period_counts(div, ck, begin, end)
    assert counts == [19] * 4


def test_delay_back_to_the_last_ck_edge():
    ck = clock(60)
    div = divided(ck, [16, 16, 16])
    assert divider.delays(div, ck) == pytest.approx([DELAY] * 4)


# MISSING OR GARBLED INPUT

def test_too_few_periods_fail():
    ck = clock(100)
    div = divided(ck, [16] * 3)
    with pytest.raises(MeasureError):
        divider.period_counts(div, ck, 0.0, ck[-1])


@pytest.mark.parametrize("div, ck", [
    ([], clock(100)),
    (divided(clock(100), [13] * 6), []),
    (None, clock(100)),
    ("div", clock(100)),
    ([[1e-9, 2e-9]], clock(100)),
])
def test_missing_edges_fail(div, ck):
    with pytest.raises(MeasureError):
        divider.period_counts(div, ck, 0.0, 1e-6)


def test_garbled_edges_fail():
    ck = clock(120)
    div = divided(ck, [16] * 6)
    for bad in (np.nan, np.inf):
        broken = div.copy()
        broken[3] = bad
        with pytest.raises(MeasureError):
            divider.period_counts(broken, ck, 0.0, ck[-1])
    with pytest.raises(MeasureError):
        divider.period_counts(div[::-1], ck, 0.0, ck[-1])
    with pytest.raises(MeasureError):
        divider.period_counts(div, ck[::-1], 0.0, ck[-1])


def test_ck_edges_that_stop_early_fail():
    ck = clock(120)
    div = divided(ck, [16] * 6)
    with pytest.raises(MeasureError):
        divider.period_counts(div, ck[:80], 0.0, ck[-1])


def test_an_empty_window_fails():
    ck = clock(120)
    div = divided(ck, [16] * 6)
    with pytest.raises(MeasureError):
        divider.period_counts(div, ck, 1e-9, 1e-9)


def test_no_counts_cannot_be_judged():
    with pytest.raises(MeasureError):
        divider.miscounts([], 16)
