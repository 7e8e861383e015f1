import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dac  # noqa: E402
import dac_lines  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
LSB = 0.37e-6
VDD = 0.7


def linear(extra=None):
    """A transfer of one LSB a code, with extra[k] LSB added to the step from code k to k + 1."""
    steps = np.ones(dac_lines.FULL)
    for code, value in (extra or {}).items():
        steps[code] += value
    return np.concatenate([[0.0], np.cumsum(steps)]) * LSB


# DNL

def test_dnl_of_a_known_step():
    # half an LSB more at the main carry: the end-point LSB grows by 0.5 / 2047
    values = dac.dnl(linear({1023: 0.5}))
    scale = 2047 / 2047.5
    assert dac.worst(values) == (pytest.approx(1.5 * scale - 1, abs=1e-9), 1023)
    assert values[0] == pytest.approx(scale - 1, abs=1e-9)


def test_dnl_catches_a_step_backwards():
    value, code = dac.worst(dac.dnl(linear({511: -1.3})))
    assert code == 511 and value == pytest.approx(-0.3 * 2047 / 2045.7 - 1, abs=1e-9)
    assert value < -1


def test_dnl_does_not_follow_the_transfer_scale():
    small, large = dac.dnl(linear({700: 0.4})), dac.dnl(2 * linear({700: 0.4}))
    assert dac.worst(small)[0] == pytest.approx(dac.worst(large)[0], abs=1e-12)
    assert dac.worst(small)[0] == pytest.approx(0.4 * 2047 / 2047.4 + (2047 / 2047.4 - 1), abs=1e-9)


def test_worst_keeps_the_larger_magnitude_in_both_orders():
    first = dac.dnl(linear({300: 0.6, 1500: -0.8}))
    second = dac.dnl(linear({300: -0.8, 1500: 0.6}))
    assert dac.worst(first)[1] == 1500 and dac.worst(first)[0] < -0.79
    assert dac.worst(second)[1] == 300 and dac.worst(second)[0] < -0.79


def test_worst_seed_in_both_orders():
    assert dac.worst_seed({1: 0.3, 2: -0.7}) == 2
    assert dac.worst_seed({1: -0.7, 2: 0.3}) == 1
    with pytest.raises(MeasureError):
        dac.worst_seed({})


@pytest.mark.parametrize("transfer", [linear()[:-1], -linear(), np.full(2048, np.nan), np.zeros(2048)])
def test_dnl_refuses_a_broken_transfer(transfer):
    with pytest.raises(MeasureError):
        dac.dnl(transfer)


def test_carries_are_the_steps_into_unary_elements():
    values = dac.dnl(linear({255: 0.2, 1791: -0.3, 1792: 0.9}))
    picked = dac.carries(values)
    assert picked.size == dac_lines.UNARY
    assert picked[0] == pytest.approx(values[255]) and picked[-1] == pytest.approx(values[1791])


# COMPOSITION FROM THE MEASURED CODES

def known_sinks():
    return dac.read_points(CASES / "dac_points_known.txt", VDD)


def test_composition_of_a_known_cell():
    # unary element 3 is half an LSB heavy, so the step from 1023 to 1024 is 1.5 LSB
    sinks = known_sinks()
    transfer = dac.compose(sinks)
    assert transfer[-1] == pytest.approx(2047.5 * LSB, rel=1e-9)
    assert dac.worst(dac.dnl(transfer)) == (pytest.approx(1.5 * 2047 / 2047.5 - 1, abs=1e-6), 1023)
    lsb = transfer[-1] / 2047
    assert dac.composition_error(transfer, sinks, lsb) == pytest.approx(0.0, abs=1e-6)


def test_composition_error_reads_a_cell_that_does_not_add_up():
    sinks = known_sinks()
    transfer = dac.compose(sinks)
    lsb = transfer[-1] / 2047
    sinks[1023] -= 0.2 * lsb
    assert dac.composition_error(transfer, sinks, lsb) == pytest.approx(0.2, rel=1e-6)
    sinks[1023] += 0.6 * lsb
    assert dac.composition_error(transfer, sinks, lsb) == pytest.approx(0.4, rel=1e-6)


def test_composition_needs_every_element():
    sinks = known_sinks()
    del sinks[512]
    with pytest.raises(MeasureError):
        dac.compose(sinks)


@pytest.mark.parametrize("name", ["dac_points_garbled.txt", "dac_points_missing.txt", "dac_points_outside.txt",
                                  "dac_points_absent.txt"])
def test_points_refuse_garbled_missing_or_unsettled_files(name):
    with pytest.raises(MeasureError):
        dac.read_points(CASES / name, VDD)


def test_points_in_another_order_are_refused(tmp_path):
    lines = (CASES / "dac_points_known.txt").read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        dac.read_points(path, VDD)


def test_points_deck_sets_every_code_from_the_line_helper():
    class Setup:
        corner, vdd, header = "tt", VDD, Path("header.spice")
    cell = (ROOT / "cells" / "idac.sp").read_text()
    deck = dac.points_deck(Setup(), cell, 0.29, "points.txt")
    assert deck.count("\nop\n") == len(dac.CODES)
    block = deck.split("\nop\n")[dac.CODES.index(1279)].split("echo point")[-1]
    settings = [line.split() for line in block.splitlines() if line.startswith("alter ")]
    levels = {words[1][1:]: int(float(words[-1]) > VDD / 2) for words in settings}
    assert dac_lines.code_of(levels) == 1279
    assert ".subckt idac_bench" in deck and "xdac " + " ".join(dac_lines.NAMES) in deck
