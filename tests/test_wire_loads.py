import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import wire_loads  # noqa: E402


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},GHz,schematic\n" for r, w, v in rows))
    return path


def test_margin_of_a_max_and_a_min_row():
    assert wire_loads.margin(dict(name="a", max=3.25), 2.8) == pytest.approx((0.45, 100 * 0.45 / 3.25))
    assert wire_loads.margin(dict(name="b", min=4.75), 5.5) == pytest.approx((0.75, 100 * 0.75 / 4.75))
    assert wire_loads.margin(dict(name="c", min=20), 15)[0] == pytest.approx(-5)


def test_margin_takes_the_nearer_bound_in_either_order():
    spec = dict(name="bw", min=2, max=12)
    assert wire_loads.margin(spec, 10)[0] == pytest.approx(2)
    assert wire_loads.margin(spec, 3)[0] == pytest.approx(1)


def test_margin_of_a_row_without_bound_fails():
    with pytest.raises(ValueError):
        wire_loads.margin(dict(name="x"), 1.0)


def test_values_are_read_by_row_and_corner(tmp_path):
    path = write(tmp_path / "v.csv", [("range_low", "tt", 2.8), ("range_low", "ss", 2.7)])
    assert wire_loads.read_values([path]) == {"range_low": {"tt": 2.8, "ss": 2.7}}


def test_a_garbled_or_doubled_file_fails(tmp_path):
    garbled = tmp_path / "g.csv"
    garbled.write_text("name;value\nrange_low;2.8\n")
    with pytest.raises(ValueError):
        wire_loads.read_values([garbled])
    doubled = write(tmp_path / "d.csv", [("range_low", "tt", 2.8), ("range_low", "tt", 2.9)])
    with pytest.raises(ValueError):
        wire_loads.read_values([doubled])
    with pytest.raises(FileNotFoundError):
        wire_loads.read_values([tmp_path / "missing.csv"])


def test_table_lists_both_loads_with_margins():
    specs = [dict(name="range_low", max=3.25, unit="GHz")]
    text = wire_loads.table(specs, {"range_low": {"tt": 2.8}}, {"range_low": {"tt": 3.0}})
    assert "| range_low | <= 3.25 GHz | tt | 2.8 | +0.45 (+13.8%) | 3 | +0.25 (+7.7%) |" in text


def test_crossings_table_marks_a_miss():
    import crossings
    specs = [dict(name="range_high", min=4.75, unit="GHz"), dict(name="range_low", max=3.25, unit="GHz")]
    cases = [("ss at -40 C", {"range_high": {"ss": 4.5}, "range_low": {"ss": 3.0}})]
    text = crossings.table(specs, cases)
    assert "| ss at -40 C (ss) | range_high | >= 4.75 GHz | 4.5 | -0.25 (-5.3%) | missed |" in text
    assert "| ss at -40 C (ss) | range_low | <= 3.25 GHz | 3 | +0.25 (+7.7%) | met |" in text


def test_crossings_lists_rows_not_measured():
    import crossings
    log = ("row range_low, met on the schematic: 2.28 GHz (at most 3.25) at ff\n"
           "row lock_time, not measured: 1 of 1 runs gave no value: at ff, the command of bench model exited with 1\n")
    assert crossings.unmeasured("ff hot", log) == [
        "| ff hot | lock_time | 1 of 1 runs gave no value: at ff, the command of bench model exited with 1 |"]
    assert crossings.unmeasured("ff hot", "row range_low, met\n") == []
