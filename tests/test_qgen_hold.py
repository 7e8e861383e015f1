import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import qgen_hold  # noqa: E402
from common import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

HEADER = """* tt
.include /kit/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param wire=1.0
"""


# HEADER

def test_header_point_reads_temperature_and_supply():
    assert qgen_hold.header_point(HEADER) == (25.0, 0.7)


def test_held_header_moves_temperature_and_supply_only():
    moved = qgen_hold.held_header(HEADER, -40.0, 0.735)
    assert qgen_hold.header_point(moved) == (-40.0, 0.735)
    assert moved.replace(".temp -40", ".temp 25").replace("vdd=0.735", "vdd=0.7") == HEADER


@pytest.mark.parametrize("text", [HEADER.replace(".temp 25\n", ""), HEADER.replace(".param vdd=0.7\n", ""),
                                  HEADER + ".temp 125\n", HEADER.replace(".temp 25", ".temp hot"), ""])
def test_header_point_refuses_a_missing_doubled_or_garbled_line(text):
    with pytest.raises(BenchError):
        qgen_hold.header_point(text)
    with pytest.raises(BenchError):
        qgen_hold.held_header(text, 125.0, 0.665)


# POINTS

def test_point_tag_names_sign_and_supply():
    assert qgen_hold.point_tag(-40.0, 0.665) == "m40c_0v665"
    assert qgen_hold.point_tag(125.0, 0.735) == "125c_0v735"
    assert qgen_hold.point_tag(25.0, 0.7) == "25c_0v700"


def test_typical_corner_holds_at_eight_points():
    groups = qgen_hold.held_points(25.0, 0.7)
    assert groups["temperature"] == [(-40.0, 0.7), (125.0, 0.7)]
    assert groups["supply"] == [(25.0, 0.665), (25.0, 0.735)]
    assert len(groups["crossings"]) == 4
    assert len(qgen_hold.runs_needed(groups, (25.0, 0.7))) == 8


def test_a_corner_at_a_crossing_runs_each_point_once_and_not_its_own():
    own = (125.0, 0.665)
    runs = qgen_hold.runs_needed(qgen_hold.held_points(*own), own)
    assert sorted(runs) == [(-40.0, 0.665), (-40.0, 0.735), (125.0, 0.735)]


def test_group_worst_takes_the_largest_in_either_order():
    groups = {"temperature": [(-40.0, 0.7), (125.0, 0.7)]}
    assert qgen_hold.group_worst(groups, {(-40.0, 0.7): 3.1, (125.0, 0.7): 0.4}) == {"temperature": 3.1}
    assert qgen_hold.group_worst(groups, {(-40.0, 0.7): 0.4, (125.0, 0.7): 3.1}) == {"temperature": 3.1}


def test_group_worst_refuses_a_point_without_its_figure():
    groups = {"supply": [(25.0, 0.665), (25.0, 0.735)]}
    with pytest.raises(MeasureError):
        qgen_hold.group_worst(groups, {(25.0, 0.665): 1.0})
