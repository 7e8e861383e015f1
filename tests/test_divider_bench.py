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


# PLAN AGAINST A CYCLE MODEL OF THE COUNTER

def modelled_run(frequency, moduli, state, offset, sample=0.25, delay=0.3, settle=0.25):
    """ck and div rising edges, in seconds, of a cycle model of the divider on the bench's plan.

    Times are in input cycles. ck rises three quarters into each cycle. The counter counts down from
    state, reads the swallow bit a cycle into its terminal count and loads N // 2 as that count ends,
    reading the lines a fraction sample of a cycle after the ck edge. A read within settle of a change
    returns garbage (load 15 and a count of four). div rises a cycle and delay after the edge that
    raises q2."""
    cycle = 1 / frequency
    windows = divider.plan(frequency, moduli)
    changes = [start / cycle for start, _, _ in windows[1:]]
    stop = windows[-1][2] / cycle

    def read(time):
        passed = [change for change in changes if change <= time]
        if passed and time - passed[-1] < settle:
            return None
        return moduli[len(passed)]

    edge, q, div = offset, state, []
    while edge + 0.75 < stop:
        length = 2
        if q == 1:
            modulus = read(edge + 1.75 + sample)
            length = 4 if modulus is None else 2 + (modulus & 1)
        end = edge + length
        if q == 1:
            modulus = read(end + 0.75 + sample)
            following = 15 if modulus is None else modulus >> 1
        else:
            following = (q - 1) % 16
        if following & 4 and not q & 4:
            div.append(end + 1.75 + delay)
        edge, q = end, following
    ck = np.arange(int(stop)) + 0.75
    return ck * cycle, np.array(div) * cycle, windows


@pytest.mark.parametrize("frequency, moduli", [(divider.F_LOW, divider.MODULI),
                                               (max(divider.F_HIGH.values()), divider.MODULI_HIGH),
                                               (min(divider.F_HIGH.values()), divider.MODULI)])
@pytest.mark.parametrize("sample, delay", [(0.15, 0.1), (0.3, 0.45)])
def test_every_window_judges_clean_periods_from_any_power_up_state(frequency, moduli, sample, delay):
    for state in range(16):
        for offset in range(3):
            ck, div, windows = modelled_run(frequency, moduli, state, offset, sample, delay)
            for modulus, (_, begin, end) in zip(moduli, windows):
                _, counts = divider.period_counts(div, ck, begin, end)
                assert counts == [modulus] * len(counts), (state, offset, modulus)


@pytest.mark.parametrize("setting, value", [("SETTLE_CYCLES", 0), ("START_CYCLES", 16)])
def test_the_model_catches_a_short_wait(monkeypatch, setting, value):
    monkeypatch.setattr(divider, setting, value)
    caught = False
    for state in range(16):
        ck, div, windows = modelled_run(divider.F_LOW, divider.MODULI, state, 0)
        for modulus, (_, begin, end) in zip(divider.MODULI, windows):
            try:
                _, counts = divider.period_counts(div, ck, begin, end)
            except MeasureError:
                caught = True
                continue
            caught = caught or divider.miscounts(counts, modulus) > 0
    assert caught


def test_modulus_lines_hold_each_window_value():
    windows = divider.plan(divider.F_LOW, divider.MODULI)
    sources = divider.controls(0.7, [start for start, _, _ in windows], divider.MODULI)[::2]
    for modulus, (start, _, end) in zip(divider.MODULI, windows):
        value = 0
        for bit, source in enumerate(sources):
            assert source.startswith(f"Vn{bit} ")
            points = np.array(source[source.index("pwl(") + 4:-1].split(), float).reshape(-1, 2)
            value += int(np.interp((start + end) / 2, points[:, 0], points[:, 1]) > 0.35) << bit
        assert value == modulus


# MISSING OR GARBLED INPUT

def test_too_few_periods_fail():
    ck = clock(100)
    _, counts = divider.period_counts(divided(ck, [16] * divider.PERIODS), ck, 0.0, ck[-1])
    assert counts == [16] * divider.PERIODS
    with pytest.raises(MeasureError):
        divider.period_counts(divided(ck, [16] * (divider.PERIODS - 1)), ck, 0.0, ck[-1])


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
