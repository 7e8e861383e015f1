import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import balance  # noqa: E402
import common  # noqa: E402
from common import BenchError  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

PS = 1e-12
FC = 1e-15
VDD = 0.7


# ZERO CROSSING

def test_zero_crossing_with_rising_charge():
    skews = np.arange(-8, 9, 4) * PS
    charges = 0.18 * FC / PS * (skews - 2.6 * PS)
    assert balance.zero_crossing(skews, charges) == pytest.approx(2.6 * PS, abs=1e-16)


def test_zero_crossing_with_falling_charge():
    skews = np.arange(-8, 9, 4) * PS
    charges = -0.18 * FC / PS * (skews + 5.0 * PS)
    assert balance.zero_crossing(skews, charges) == pytest.approx(-5.0 * PS, abs=1e-16)


def test_zero_crossing_interpolates_between_unequal_neighbours():
    # 1 fC below zero at 0 ps and 3 fC above it at 4 ps put the crossing at 1 ps, not at the middle
    assert balance.zero_crossing([0, 4 * PS, 8 * PS], [-1 * FC, 3 * FC, 6 * FC]) == pytest.approx(1 * PS, abs=1e-16)


def test_zero_crossing_takes_the_points_in_any_order():
    skews = np.array([4, -4, 0, 8, -8]) * PS
    charges = 0.2 * FC / PS * (skews + 1.5 * PS)
    assert balance.zero_crossing(skews, charges) == pytest.approx(-1.5 * PS, abs=1e-16)


def test_zero_crossing_on_a_point():
    assert balance.zero_crossing([-4 * PS, 0, 4 * PS], [-1 * FC, 0, 1 * FC]) == 0


@pytest.mark.parametrize("charges", [[1, 2, 3, 4], [-4, -3, -2, -1], [-1, 1, -1, 1]])
def test_zero_crossing_needs_one_sign_change(charges):
    with pytest.raises(MeasureError):
        balance.zero_crossing(np.arange(4) * PS, np.array(charges) * FC)


@pytest.mark.parametrize("charges", [[-1, np.nan, 1, 2], [-1, 1, 2], "garbled"])
def test_zero_crossing_refuses_a_missing_or_garbled_point(charges):
    with pytest.raises(MeasureError):
        balance.zero_crossing(np.arange(4) * PS, charges)


# DETECTOR FLIP

def test_bisection_brackets_a_known_threshold():
    threshold = -0.73 * PS
    early, late, trail = balance.bisect_flip(lambda skew: int(skew < threshold), -4 * PS, 0.0, steps=6)
    assert early <= threshold <= late
    assert late - early == pytest.approx(4 * PS / 64)
    assert len(trail) == 6


def test_bisection_with_a_swapped_decision_misses_the_threshold():
    threshold = 1.3 * PS
    early, late, _ = balance.bisect_flip(lambda skew: int(skew > threshold), 0.0, 4 * PS, steps=6)
    assert not early <= threshold <= late


def test_bisection_refuses_an_undecided_step():
    with pytest.raises(MeasureError):
        balance.bisect_flip(lambda skew: 0.5, -4 * PS, 0.0)


def test_bisection_refuses_a_reversed_bracket():
    with pytest.raises(MeasureError):
        balance.bisect_flip(lambda skew: 1, 0.0, -4 * PS)


def test_flip_bracket_from_a_sweep():
    skews = np.arange(-16, 17, 4) * PS
    assert balance.flip_bracket(skews, [1, 1, 1, 1, 0, 0, 0, 0, 0]) == pytest.approx((-4 * PS, 0.0))
    assert balance.flip_bracket(skews[::-1], [0, 0, 0, 0, 0, 1, 1, 1, 1]) == pytest.approx((-4 * PS, 0.0))


@pytest.mark.parametrize("early", [[0, 0, 0, 1, 1], [1, 1, 1, 1, 1], [1, 0, 1, 0, 0], [1, 1, 2, 0, 0]])
def test_flip_bracket_refuses_a_wrong_or_garbled_sweep(early):
    with pytest.raises(MeasureError):
        balance.flip_bracket(np.arange(5) * PS, early)


@pytest.mark.parametrize("level, expected", [(0.69, 1), (0.01, 0), (0.36, 1), (0.34, 0)])
def test_decision_levels(level, expected):
    assert balance.decision(level, VDD) == expected


def test_an_unread_level_fails():
    with pytest.raises(MeasureError):
        balance.decision(np.nan, VDD)


# CYCLES FROM A RUN'S TABLE

def ramp(t, edges, width=20 * PS):
    """A clock that rises at each edge (midpoint) and falls half a period later."""
    level = np.zeros_like(t)
    for edge in edges:
        level += np.clip((t - edge) / width + 0.5, 0, 1) - np.clip((t - edge - balance.T_REF / 2) / width + 0.5, 0, 1)
    return VDD * level


def table(skews, pulse_charge, early):
    """A run with reference edges one period apart, div at the given skews, a pump pulse of the given charge
    100 ps after each reference edge and the detector's output per cycle."""
    refs = balance.FIRST + np.arange(len(skews)) * balance.T_REF
    t = np.arange(0, refs[-1] + 0.85 * balance.T_REF, 1 * PS)
    current = np.zeros_like(t)
    for ref, charge in zip(refs, pulse_charge):
        current[(t >= ref + 100 * PS) & (t < ref + 150 * PS)] = charge / (50 * PS)
    out = np.zeros_like(t)
    for ref, decision in zip(refs, early):
        out[t >= ref + 0.2 * balance.T_REF] = decision * VDD
    return {"time": t, "v(ref)": ramp(t, refs), "v(div)": ramp(t, refs + np.array(skews)), "v(early)": out,
            "i(vsense)": current}


def test_cycles_read_skew_charge_and_decision():
    data = table([-3 * PS, 2 * PS], [-0.5 * FC, 0.4 * FC], [1, 0])
    rows = balance.cycles(data, VDD, 2)
    assert [row["skew"] for row in rows] == pytest.approx([-3 * PS, 2 * PS], abs=0.01 * PS)
    assert [row["charge"] for row in rows] == pytest.approx([-0.5 * FC, 0.4 * FC], rel=0.02)
    assert [row["early"] for row in rows] == [1, 0]


def test_cycles_refuse_a_missing_edge():
    data = table([-3 * PS, 2 * PS], [-0.5 * FC, 0.4 * FC], [1, 0])
    late = data["time"] > balance.FIRST + 0.5 * balance.T_REF
    data["v(div)"] = np.where(late, 0.0, data["v(div)"])
    with pytest.raises(MeasureError):
        balance.cycles(data, VDD, 2)


def test_cycles_refuse_a_missing_column():
    data = table([-3 * PS], [0.1 * FC], [1])
    del data["i(vsense)"]
    with pytest.raises(MeasureError):
        balance.cycles(data, VDD, 1)
    assert balance.cycles(data, VDD, 1, charge=False)[0]["charge"] is None


def test_cycles_refuse_a_run_that_ends_before_the_last_window():
    data = table([-3 * PS, 2 * PS], [-0.5 * FC, 0.4 * FC], [1, 0])
    keep = data["time"] < balance.FIRST + 1.6 * balance.T_REF
    data = {name: values[keep] for name, values in data.items()}
    with pytest.raises(MeasureError):
        balance.cycles(data, VDD, 2)


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("time v(ref) v(div) v(early) i(vsense)\n0 0 0 0 0\n1e-12 0 0 nan-ish 0\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_a_short_run_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("time v(ref)\n0 0\n1e-9 0\n2e-9 0\n")
    with pytest.raises(BenchError):
        common.read_run(path, 5e-9)


# DECK PARTS FROM THE TOP AND THE CELLS

def netlist():
    return "".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))


def test_front_end_takes_the_tops_blocks_and_their_wires():
    lines, nets = balance.front_end((ROOT / "top" / "pll.sp").read_text(), netlist())
    names = [line.split()[0].lower() for line in lines.splitlines()]
    assert {"xrefbuf", "xpfd", "xbbpd", "xcp", "xbias"} <= set(names)
    assert "xdivider" not in names and "xvco" not in names
    assert "cw_div" in names and "cw_ckp" not in names
    assert all(" vss" not in line.lower() for line in lines.splitlines())
    assert {"ref", "div", "vfine", "vcm", "early"} <= nets


def test_front_end_refuses_a_top_without_the_detector():
    top = "\n".join(line for line in (ROOT / "top" / "pll.sp").read_text().splitlines() if not line.startswith("xbbpd"))
    with pytest.raises(BenchError):
        balance.front_end(top, netlist())


def test_divider_output_holds_the_drivers_of_div():
    text = balance.divider_output(netlist())
    devices = [line.split()[:4] for line in text.splitlines() if line[:1].lower() == "n"]
    assert text.startswith(".subckt divider_output r div div_ck vdd vss")
    assert any(words[1] == "div" for words in devices) and any(words[1] == "div_ck" for words in devices)
    assert all(words[2] != "ck" for words in devices)
