import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def square(f, duty, t_end, step=1e-13, vdd=0.7, delay=0.0):
    t = np.arange(0.0, t_end, step)
    phase = ((t - delay) * f) % 1.0
    return t, np.where(phase < duty, vdd, 0.0)


# TABLES

def test_read_table_names_and_columns():
    table = measure.read_table(CASES / "wrdata_clock.txt")
    assert sorted(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][0] == pytest.approx(0.7)
    assert table["time"][-1] == pytest.approx(3e-10)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_noheader.txt", "wrdata_nan.txt", "absent.txt"])
def test_read_table_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name)


# EDGES

def test_frequency_of_known_clock():
    t, v = square(4e9, 0.5, 5e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(4e9, rel=1e-3)
    t, v = square(2e9, 0.5, 5e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(2e9, rel=1e-3)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.35)


def test_crossings_rise_and_fall_differ():
    t, v = square(1e9, 0.3, 3.5e-9, delay=0.1e-9)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert rises[0] == pytest.approx(0.1e-9, abs=2e-13)
    assert falls[0] == pytest.approx(0.4e-9, abs=2e-13)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.35, "both")


def test_crossings_interpolate():
    edges = measure.crossings([0.0, 1.0], [0.0, 1.0], 0.25)
    assert edges[0] == pytest.approx(0.25)


def test_duty_known_and_not_swapped():
    t, v = square(1e9, 0.3, 6e-9)
    assert measure.duty(t, v, 0.35) == pytest.approx(0.3, abs=1e-3)
    t, v = square(1e9, 0.7, 6e-9)
    assert measure.duty(t, v, 0.35) == pytest.approx(0.7, abs=1e-3)


# LOOP

def test_edge_errors_sign():
    ref = np.array([0.0, 4e-9, 8e-9])
    lagging = ref + 5e-12
    leading = ref - 3e-12
    assert measure.edge_errors(ref, lagging) == pytest.approx([5e-12] * 3)
    assert measure.edge_errors(ref, leading) == pytest.approx([-3e-12] * 3)


def test_edge_errors_pick_nearest_edge():
    ref = np.array([4e-9])
    div = np.array([0.1e-9, 4.02e-9, 8.1e-9])
    assert measure.edge_errors(ref, div)[0] == pytest.approx(0.02e-9)


def test_edge_errors_need_edges():
    with pytest.raises(MeasureError):
        measure.edge_errors([], [1.0])
    with pytest.raises(MeasureError):
        measure.edge_errors([1.0], [])


def test_worst_error_in_both_orders():
    assert measure.worst_error([1e-12, -7e-12, 3e-12]) == pytest.approx(-7e-12)
    assert measure.worst_error([3e-12, -7e-12, 1e-12]) == pytest.approx(-7e-12)
    assert measure.worst_error([-2e-12, 9e-12]) == pytest.approx(9e-12)
    assert measure.worst_error([9e-12, -2e-12]) == pytest.approx(9e-12)
    with pytest.raises(MeasureError):
        measure.worst_error([])


def test_counts_per_divider_period():
    ck = np.arange(0, 16e-9, 0.25e-9)
    div = np.array([0.0, 4e-9, 8e-9, 12.25e-9])
    assert measure.counts(div - 0.1e-9, ck) == [16, 16, 17]
    with pytest.raises(MeasureError):
        measure.counts([1e-9], ck)


def test_spur_known_modulation():
    f0, fref = 4e9, 250e6
    k = np.arange(4000)
    ideal = k / f0
    for amplitude in (0.1e-12, 0.2e-12):
        edges = ideal + amplitude * np.sin(2 * math.pi * fref * ideal)
        beta = 2 * math.pi * f0 * amplitude
        assert measure.spur_dbc(edges, fref) == pytest.approx(20 * math.log10(beta / 2), abs=0.2)
    low = measure.spur_dbc(ideal + 0.1e-12 * np.sin(2 * math.pi * fref * ideal), fref)
    high = measure.spur_dbc(ideal + 0.2e-12 * np.sin(2 * math.pi * fref * ideal), fref)
    assert high - low == pytest.approx(6.02, abs=0.1)


def test_spur_ignores_other_tones():
    f0, fref = 4e9, 250e6
    ideal = np.arange(4000) / f0
    edges = ideal + 0.2e-12 * np.sin(2 * math.pi * 3 * fref * ideal)
    assert measure.spur_dbc(edges, fref) < -90


def test_spur_needs_enough_edges():
    with pytest.raises(MeasureError):
        measure.spur_dbc(np.arange(5) / 4e9, 250e6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(np.arange(10) / 4e9, 250e6)


# POWER

def test_average_power_known():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert measure.average_power(t, current, 0.7, 0, 10e-9) == pytest.approx(0.7 * 2e-3, rel=1e-2)
    assert measure.average_power(t, current, 0.7, 5e-9, 10e-9) == pytest.approx(0.7 * 3e-3, rel=1e-3)


def test_average_power_window_inside_run():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.average_power(t, -np.ones_like(t), 0.7, 5e-9, 11e-9)
    with pytest.raises(MeasureError):
        measure.average_power(t, -np.ones_like(t), 0.7, 5e-9, 5e-9)


def test_transition_times_rise_and_fall():
    t = np.linspace(0, 1e-9, 100001)
    # rise from 0.1 to 0.4 ns, fall from 0.6 to 0.8 ns
    v = np.interp(t, [0, 0.1e-9, 0.4e-9, 0.6e-9, 0.8e-9, 1e-9], [0, 0, 1, 1, 0, 0])
    assert measure.transition_times(t, v, 0.2, 0.8, "rise")[0] == pytest.approx(0.18e-9, rel=1e-3)
    assert measure.transition_times(t, v, 0.2, 0.8, "fall")[0] == pytest.approx(0.12e-9, rel=1e-3)


def test_transition_times_refuse_bad_levels_and_flat_input():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.transition_times(t, np.sin(t * 1e10), 0.8, 0.2)
    with pytest.raises(MeasureError):
        measure.transition_times(t, np.zeros_like(t), 0.2, 0.8)
