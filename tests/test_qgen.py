import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import qgen  # noqa: E402
from common import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
TRIPS = {"chop0": (0.15, 0), "chop1": (-0.15, 1), "quad": (90.0, 1)}
needs_icarus = pytest.mark.tools("iverilog")


def linear_lane(slope=-0.1, centre=0.0):
    """Skew falling 0.1 degree a dcc code through centre at code 32, theta rising 0.5 degree a dly code."""
    return [centre + slope * (code - 32) for code in range(64)], [75.0 + 0.5 * code for code in range(64)]


# CALIBRATION RESULT

def test_parse_calibration_reads_codes_and_flags():
    assert qgen.parse_calibration((CASES / "qgen_cal_done.log").read_text()) == \
        dict(dcc=29, dly=35, done=1, fail=0, decisions=36)


@pytest.mark.parametrize("name", ["qgen_cal_error.log", "qgen_cal_garbled.log", "qgen_cal_range.log"])
def test_parse_calibration_refuses_bad_logs(name):
    with pytest.raises(BenchError):
        qgen.parse_calibration((CASES / name).read_text())


def test_parse_calibration_refuses_an_empty_log():
    with pytest.raises(BenchError):
        qgen.parse_calibration("")


def test_table_text_refuses_a_short_characteristic():
    skews, thetas = linear_lane()
    with pytest.raises(BenchError):
        qgen.table_text(skews[:63], thetas, TRIPS)


# CALIBRATION IN ICARUS

@needs_icarus
def test_calibration_centres_both_codes(tmp_path):
    skews, thetas = linear_lane()
    codes = qgen.calibrate(tmp_path, skews, thetas, TRIPS)
    assert (codes["dcc"], codes["dly"], codes["done"], codes["fail"]) == (32, 30, 1, 0)


@needs_icarus
def test_chop_cancels_a_comparator_offset(tmp_path):
    # an offset of 0.65 degree of skew, with its sign swapped by the chop, moves each search by six codes
    # in opposite directions
    skews, thetas = linear_lane()
    trips = {"chop0": (0.65, 0), "chop1": (-0.65, 1), "quad": (90.0, 1)}
    assert qgen.calibrate(tmp_path, skews, thetas, trips)["dcc"] == 32
    trips = {"chop0": (-0.65, 0), "chop1": (0.65, 1), "quad": (90.0, 1)}
    assert qgen.calibrate(tmp_path, skews, thetas, trips)["dcc"] == 32


@needs_icarus
def test_an_offset_that_follows_the_chop_is_not_cancelled(tmp_path):
    skews, thetas = linear_lane()
    trips = {"chop0": (-0.65, 0), "chop1": (-0.65, 1), "quad": (90.0, 1)}
    assert qgen.calibrate(tmp_path, skews, thetas, trips)["dcc"] == 38


@needs_icarus
def test_duty_trim_follows_the_lane_in_either_direction(tmp_path):
    low, thetas = linear_lane(centre=-0.5)
    high, _ = linear_lane(centre=0.5)
    assert qgen.calibrate(tmp_path, low, thetas, TRIPS)["dcc"] == 27
    assert qgen.calibrate(tmp_path, high, thetas, TRIPS)["dcc"] == 37


@needs_icarus
def test_code_at_the_end_sets_cal_fail(tmp_path):
    skews, thetas = linear_lane(centre=5.0)
    codes = qgen.calibrate(tmp_path, skews, thetas, TRIPS)
    assert codes["dcc"] == 63 and codes["fail"] == 1


@needs_icarus
@pytest.mark.parametrize("table", ["skew", "theta"])
def test_a_railing_characteristic_fails_the_point(tmp_path, table):
    skews, thetas = linear_lane()
    if table == "skew":
        skews = [5.0] * 64
    else:
        thetas = [95.0] * 64
    codes = qgen.calibrate(tmp_path, skews, thetas, TRIPS)
    assert codes["fail"] == 1
    assert "cal_fail" in qgen.calibration_failure(codes)


def test_a_calibration_without_done_or_with_fail_is_refused():
    assert qgen.calibration_failure(dict(dcc=32, dly=30, done=1, fail=0)) is None
    assert "cal_done" in qgen.calibration_failure(dict(dcc=32, dly=30, done=0, fail=0))
    assert "cal_fail" in qgen.calibration_failure(dict(dcc=63, dly=30, done=1, fail=1))


# MODEL TABLES AND FIGURES

def test_model_tables_follow_the_lane_runs_and_the_copies():
    points = [(0.44, 80.0), (0.50, 88.0), (0.56, 100.0)]
    skew_table, theta_table = qgen.model_tables([2.0, -0.4, -3.5], points, {"skew": -0.4, "theta": 91.0})
    assert skew_table[0] == pytest.approx(2.0)
    assert skew_table[16] == pytest.approx(0.8)
    assert skew_table[32] == pytest.approx(-0.4)
    assert skew_table[63] == pytest.approx(-3.5)
    assert theta_table[32] == pytest.approx(91.0)
    assert theta_table[0] == pytest.approx(83.0)
    assert theta_table[63] == pytest.approx(103.0)


def test_quadrature_error_takes_the_worst_rising_spacing_in_both_orders():
    figures = {"rise_errors": [0.5, -1.0, 0.2, 1.3], "fall_errors": [-0.1, 2.1, -1.9, 0.0]}
    assert qgen.quadrature_error(figures) == pytest.approx(1.3)
    figures = {"rise_errors": [1.3, 0.2, -1.0, 0.5], "fall_errors": [0.0, -1.9, 2.1, -0.1]}
    assert qgen.quadrature_error(figures) == pytest.approx(1.3)
    assert qgen.quadrature_error(figures, "fall_errors") == pytest.approx(2.1)


def test_quadrature_error_refuses_missing_spacings():
    with pytest.raises(MeasureError):
        qgen.quadrature_error({"rise_errors": [], "fall_errors": [1.0]})


def test_duty_in_percent_from_the_row_and_by_hand(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["qgen.py", "--corner", "tt"])
    monkeypatch.setenv("SIGNOFF_DUTY_IN", "45")
    assert qgen.duty_in_percent() == 45.0
    monkeypatch.setattr(sys, "argv", ["qgen.py", "--duty", "55", "--corner", "tt"])
    assert qgen.duty_in_percent() == 55.0
    assert sys.argv == ["qgen.py", "--corner", "tt"]


@pytest.mark.parametrize("value", ["", "half", "70"])
def test_duty_in_percent_refuses_missing_garbled_and_far(monkeypatch, value):
    monkeypatch.setattr(sys, "argv", ["qgen.py"])
    monkeypatch.setenv("SIGNOFF_DUTY_IN", value)
    with pytest.raises(BenchError):
        qgen.duty_in_percent()


def test_modulus_by_hand_and_its_default(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["qgen.py", "--modulus", "19", "--corner", "ss"])
    assert qgen.modulus() == 19
    assert sys.argv == ["qgen.py", "--corner", "ss"]
    assert qgen.modulus() == 16


@pytest.mark.parametrize("value", ["12", "20", "sixteen", ""])
def test_modulus_refuses_values_outside_13_to_19(monkeypatch, value):
    monkeypatch.setattr(sys, "argv", ["qgen.py", "--modulus", value])
    with pytest.raises(BenchError):
        qgen.modulus()


# DATA PATTERN

@pytest.mark.parametrize("value, pattern", [(None, "prbs7"), ("0", "prbs7"), ("1", "toggle"), ("1.0", "toggle")])
def test_data_pattern_from_the_row(monkeypatch, value, pattern):
    monkeypatch.setattr(sys, "argv", ["qgen.py"])
    if value is None:
        monkeypatch.delenv("SIGNOFF_DATA_TOGGLE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DATA_TOGGLE", value)
    assert qgen.data_pattern() == pattern


def test_data_pattern_by_hand_wins(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["qgen.py", "--data", "toggle", "--duty", "50"])
    monkeypatch.setenv("SIGNOFF_DATA_TOGGLE", "0")
    assert qgen.data_pattern() == "toggle"
    assert sys.argv == ["qgen.py", "--duty", "50"]


@pytest.mark.parametrize("argv, value", [(["qgen.py"], "2"), (["qgen.py"], "yes"), (["qgen.py", "--data", "prbs9"], "0")])
def test_data_pattern_refuses_an_unknown_value(monkeypatch, argv, value):
    monkeypatch.setattr(sys, "argv", argv)
    monkeypatch.setenv("SIGNOFF_DATA_TOGGLE", value)
    with pytest.raises(BenchError):
        qgen.data_pattern()
