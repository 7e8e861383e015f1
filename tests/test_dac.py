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
IDEAL_UNARY = np.full(dac.UNARY, 64.0)
IDEAL_BINARY = np.array([1.0, 2, 4, 8, 16, 32])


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


def test_the_carry_sigma_reads_only_the_carries():
    dnl = np.zeros(2047)
    dnl[63], dnl[127], dnl[100] = 0.3, -0.4, 5.0
    other = np.zeros(2047)
    other[2047 - 64] = 0.5
    sigma = dac.carry_sigma({1: dict(dnl=dnl), 2: dict(dnl=other)})
    assert sigma == pytest.approx(np.sqrt((0.09 + 0.16 + 0.25) / 62))


@pytest.mark.parametrize("results", [{}, {1: dict(dnl=np.zeros(2046))}])
def test_no_seed_or_a_short_dnl_has_no_carry_sigma(results):
    with pytest.raises(MeasureError):
        dac.carry_sigma(results)


# COMPOSITION

def test_ideal_elements_compose_a_straight_ramp():
    levels = dac.compose(IDEAL_UNARY, IDEAL_BINARY)
    assert np.array_equal(levels, np.arange(2048))
    assert np.max(np.abs(dac.linearity(levels)["dnl"])) == pytest.approx(0)


def test_a_heavy_first_unary_element_shows_at_the_first_carry():
    unary = IDEAL_UNARY.copy()
    unary[0] = 65
    result = dac.linearity(dac.compose(unary, IDEAL_BINARY))
    assert result["worst"] == 63
    assert result["worst_dnl"] == pytest.approx(2 / (2048 / 2047) - 1)


def test_a_light_binary_msb_shows_at_every_carry_into_it():
    binary = IDEAL_BINARY.copy()
    binary[5] = 31
    levels = dac.compose(IDEAL_UNARY, binary)
    assert levels[32] - levels[31] == pytest.approx(0)
    assert levels[64] - levels[63] == pytest.approx(2)


@pytest.mark.parametrize("unary, binary", [(np.ones(30), IDEAL_BINARY), (IDEAL_UNARY, np.ones(5)),
                                           (np.append(IDEAL_UNARY[:-1], np.inf), IDEAL_BINARY)])
def test_a_wrong_element_list_fails(unary, binary):
    with pytest.raises(MeasureError):
        dac.compose(unary, binary)


def test_the_decoder_table_at_the_main_carry():
    unary, binary = dac.expected_connected(1024)
    assert not unary[:16].any() and unary[16:].all()
    assert binary.all()
    unary, binary = dac.expected_connected(1023)
    assert not unary[:15].any() and unary[15:].all()
    assert not binary.any()


def test_an_element_left_on_against_the_table_fails():
    reference = dict(unary=np.full(31, 16e-6), binary=np.array([1.0, 2, 4, 8, 16, 32]) * 0.25e-6)
    unary, binary = dac.expected_connected(1024)
    point = dict(unary=reference["unary"] * unary, binary=reference["binary"] * binary)
    dac.check_decoder(point, reference, 1024)
    point["unary"][5] = 16e-6
    with pytest.raises(BenchError, match="unary element 5"):
        dac.check_decoder(point, reference, 1024)


# NETLIST

def test_the_cell_shows_every_sink_and_its_paths():
    block = dac.idac_block((ROOT / "cells" / "idac.sp").read_text())[0]
    unary, binary, onto_vring = dac.steering(block)
    assert len(unary) == 31 and len(binary) == 6
    assert unary[9]["sink"] == "nu9_0"
    assert set(unary[9]["paths"]) == {(None, "nsd9r", "vdd"), ("nsd9c", "nsd9a", "vdd"),
                                      ("nsp9a", "nsp9r", "vring"), ("nsp9c", "nsp9r", "vring")}
    assert set(unary[7]["paths"]) == {(None, "nsd7r", "vdd"), (None, "nsp7r", "vring")}
    assert ("nsb5v", -1) in onto_vring and ("nsp30a", -1) in onto_vring


ELEMENT = dict(sink="nu9_0", paths=[(None, "nsd9r", "vdd"), ("nsd9c", "nsd9a", "vdd"),
                                    ("nsp9a", "nsp9r", "vring"), ("nsp9c", "nsp9r", "vring")])


@pytest.mark.parametrize("order", [0, 1])
def test_the_vring_share_follows_the_element_through_its_network(order):
    first, second = ("nsp9a", "nsp9c")[order], ("nsp9a", "nsp9c")[1 - order]
    current = {first: -12e-6, second: -2e-6, "nsp9r": -14e-6, "nsd9r": 1.5e-6, "nsd9c": 0.5e-6, "nsd9a": 0.5e-6}
    assert dac.vring_share(ELEMENT, current) == pytest.approx(14 / 16)


def test_an_element_whose_switches_carry_nothing_has_no_share():
    current = dict.fromkeys(["nsp9a", "nsp9c", "nsp9r", "nsd9r", "nsd9c", "nsd9a"], 0.0)
    assert dac.vring_share(ELEMENT, current) == 0


def test_a_cell_with_missing_elements_fails():
    block = dac.idac_block((CASES / "dac_cell_short.sp").read_text())[0]
    with pytest.raises(BenchError, match="1 unary and 1 binary"):
        dac.steering(block)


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
