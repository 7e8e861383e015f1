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


def test_places_meet_without_the_wire_load(tmp_path):
    path = write(tmp_path / "w.csv", [("quadrature_error", "tt duty_in=45 wire=2.0", 1.1), ("quadrature_error", "ss wire=2", 0.9)])
    assert wire_loads.read_values([path]) == {"quadrature_error": {"tt duty_in=45": 1.1, "ss": 0.9}}


def test_table_orders_places_by_corner_and_keeps_a_place_run_at_one_load():
    specs = [dict(name="q", max=2.5, unit="deg")]
    first = {"q": {"ff duty_in=45": 2.0, "tt duty_in=45": 1.0}}
    second = {"q": {"tt duty_in=45": 1.5, "ss duty_in=45": 1.2}}
    rows = [line for line in wire_loads.table(specs, first, second).splitlines() if line.startswith("| q ")]
    assert [row.split(" | ")[2] for row in rows] == ["tt duty_in=45", "ss duty_in=45", "ff duty_in=45"]
    assert "| q | <= 2.5 deg | ss duty_in=45 | not run |  | 1.2 | +1.3 (+52.0%) |" in rows


def test_least_margin_is_the_worst_place_in_either_order():
    specs = [dict(name="range_low", max=3.25), dict(name="untrimmed"), dict(name="s", max=1, stretch=True)]
    for values in ({"tt": 2.8, "ss": 3.1}, {"ss": 3.1, "tt": 2.8}):
        found = wire_loads.least(specs, {"range_low": values, "untrimmed": {"tt": 9.0}, "s": {"tt": 5.0}})
        assert [item[:3] for item in found] == [("range_low", "ss", 3.1)]


def test_project_rows_are_read_beside_the_locked_ones(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "range_low"\nfigure = "vco.f_low_ghz"\nmax = 3.25\n')
    configuration = tmp_path / "project.toml"
    configuration.write_text('[[spec]]\nname = "pump_detector_balance"\nfigure = "balance.balance_ps"\nmax = 3\n')
    specs = wire_loads.load_specs(limits, configuration)
    assert [(spec["name"], spec.get("own", False)) for spec in specs] == [("range_low", False), ("pump_detector_balance", True)]


def test_least_table_gives_each_load_its_worst_place():
    specs = [dict(name="range_low", max=3.25, unit="GHz"), dict(name="lock", max=10, unit="ps")]
    first = {"range_low": {"tt": 2.8, "ss": 2.7}, "lock": {"tt": 3.0}}
    second = {"range_low": {"tt": 2.9, "ss": 3.0}}
    text = wire_loads.least_table(specs, first, second)
    assert "| range_low | <= 3.25 GHz | +0.45 (+13.8%) at tt | +0.25 (+7.7%) at ss |" in text
    assert "| lock " not in text


def test_a_zero_bound_shows_no_share_and_the_least_is_the_largest_count():
    specs = [dict(name="lock_count", max=0)]
    for values in ({"tt": 0.0, "ss": 1.0}, {"ss": 1.0, "tt": 0.0}):
        assert wire_loads.least_table(specs, {"lock_count": values}, {"lock_count": values}).splitlines()[-1] == \
            "| lock_count | <= 0 | -1 at ss | -1 at ss |"
