import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dac  # noqa: E402
from common import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
IDEAL_UNARY = np.full(dac.UNARY, 32.0)
IDEAL_BINARY = np.array([1.0, 2, 4, 8, 16])


# LINEARITY

def test_a_single_wide_step_gives_its_dnl_at_its_transition():
    levels = [0, 1, 2, 3, 4, 5.6, 6.6, 7.6, 8.6]
    result = dac.linearity(levels)
    assert result["lsb"] == pytest.approx(1.075)
    assert result["worst"] == 4
    assert result["worst_dnl"] == pytest.approx(1.6 / 1.075 - 1)
    assert result["dnl"][0] == pytest.approx(1 / 1.075 - 1)
    assert result["monotonic"]


def test_inl_follows_the_end_point_line():
    result = dac.linearity([0, 1, 2, 3, 4, 5.6, 6.6, 7.6, 8.6])
    assert result["inl"][0] == 0 and result["inl"][-1] == pytest.approx(0)
    assert result["worst_inl"] == pytest.approx(4 / 1.075 - 4)


@pytest.mark.parametrize("steps", [[1, 1.5, 1, 1, 0.3, 1, 1, 1], [1, 0.3, 1, 1, 1.5, 1, 1, 1]])
def test_the_worst_dnl_is_the_largest_in_size_in_either_order(steps):
    levels = np.concatenate(([0.0], np.cumsum(steps)))
    result = dac.linearity(levels)
    assert result["worst"] == steps.index(0.3)
    assert result["worst_dnl"] == pytest.approx(0.3 / (sum(steps) / 8) - 1)
    assert result["worst_dnl"] < 0


def test_a_falling_step_is_not_monotonic():
    result = dac.linearity([0, 1, 2, 1.5, 3, 4, 5, 6, 7])
    assert not result["monotonic"]
    assert result["worst"] == 2
    assert result["worst_dnl"] < -1


@pytest.mark.parametrize("levels", [[0, 1], [0, 1, float("nan"), 3], [3, 2, 1, 0], [1, 1, 1, 1], "0 1 2 x",
                                    [[0, 1], [2, 3]]])
def test_a_short_garbled_or_falling_transfer_fails(levels):
    with pytest.raises(MeasureError):
        dac.linearity(levels)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_worst_seed_is_the_largest_dnl_in_size_in_either_order(order):
    rising = dac.linearity([0, 1, 2, 3.6, 4.6, 5.6, 6.6, 7.6, 8.6])
    falling = dac.linearity([0, 1, 2, 2.3, 3.3, 4.3, 5.3, 6.3, 7.3])
    assert abs(falling["worst_dnl"]) > abs(rising["worst_dnl"])
    results = dict(zip(order, (rising, falling)))
    assert dac.worst_seed(results) == order[1]


def test_no_seed_fails():
    with pytest.raises(MeasureError):
        dac.worst_seed({})


# COMPOSITION

def test_ideal_elements_compose_a_straight_ramp():
    levels = dac.compose(IDEAL_UNARY, IDEAL_BINARY)
    assert np.array_equal(levels, np.arange(2048))
    assert np.max(np.abs(dac.linearity(levels)["dnl"])) == pytest.approx(0)


def test_a_heavy_first_unary_element_shows_at_the_first_carry():
    unary = IDEAL_UNARY.copy()
    unary[0] = 33
    result = dac.linearity(dac.compose(unary, IDEAL_BINARY))
    assert result["worst"] == 31
    assert result["worst_dnl"] == pytest.approx(2 / (2048 / 2047) - 1)


def test_a_light_binary_msb_shows_at_every_carry_into_it():
    binary = IDEAL_BINARY.copy()
    binary[4] = 15
    levels = dac.compose(IDEAL_UNARY, binary)
    assert levels[16] - levels[15] == pytest.approx(0)
    assert levels[32] - levels[31] == pytest.approx(2)


@pytest.mark.parametrize("unary, binary", [(np.ones(62), IDEAL_BINARY), (IDEAL_UNARY, np.ones(4)),
                                           (np.append(IDEAL_UNARY[:-1], np.inf), IDEAL_BINARY)])
def test_a_wrong_element_list_fails(unary, binary):
    with pytest.raises(MeasureError):
        dac.compose(unary, binary)


def test_the_decoder_table_at_the_main_carry():
    unary, binary = dac.expected_connected(1024)
    assert not unary[:32].any() and unary[32:].all()
    assert binary.all()
    unary, binary = dac.expected_connected(1023)
    assert not unary[:31].any() and unary[31:].all()
    assert not binary.any()


def test_an_element_left_on_against_the_table_fails():
    reference = dict(unary=np.full(63, 8e-6), binary=np.array([1.0, 2, 4, 8, 16]) * 0.25e-6)
    unary, binary = dac.expected_connected(1024)
    point = dict(unary=reference["unary"] * unary, binary=reference["binary"] * binary)
    dac.check_decoder(point, reference, 1024)
    point["unary"][5] = 8e-6
    with pytest.raises(BenchError, match="unary element 5"):
        dac.check_decoder(point, reference, 1024)


# NETLIST

def test_the_cell_shows_every_switch_on_vring():
    block = dac.idac_block((ROOT / "cells" / "idac.sp").read_text())[0]
    unary, binary = dac.vring_switches(block)
    assert len(unary) == 63 and len(binary) == 5
    assert unary[0] == [("np0r", -1)]
    assert sorted(name for name, _ in unary[60]) == ["np60a", "np60c"]


def test_a_cell_with_missing_elements_fails():
    block = dac.idac_block((CASES / "dac_cell_short.sp").read_text())[0]
    with pytest.raises(BenchError, match="1 unary and 1 binary"):
        dac.vring_switches(block)


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(BenchError):
        dac.idac_block((CASES / "logic_known_stub.sv").read_text())


# PRINTED VALUES

def test_printed_values_are_read_by_name():
    values = dac.read_values(CASES / "dac_print_known.txt")
    assert values == {"i(vring)": pytest.approx(-4.787793694e-4), "i(vunit)": pytest.approx(9.098679421e-6)}


def test_a_note_inside_a_printed_line_fails():
    with pytest.raises(BenchError, match="unread line"):
        dac.read_values(CASES / "dac_print_garbled.txt")


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(BenchError, match="not finite"):
        dac.read_values(CASES / "dac_print_nan.txt")
