import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import qgen_mismatch  # noqa: E402
from common import BenchError  # noqa: E402


def test_every_seed_unless_told(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["qgen_mismatch.py", "--corner", "tt"])
    assert qgen_mismatch.seeds() == [1, 2, 3, 4, 5, 6, 7, 8]


def test_a_subset_by_hand(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["qgen_mismatch.py", "--seeds", "3,7", "--corner", "tt"])
    assert qgen_mismatch.seeds() == [3, 7]
    assert sys.argv == ["qgen_mismatch.py", "--corner", "tt"]


@pytest.mark.parametrize("value", ["9", "2,x", "", "2,,3"])
def test_seeds_outside_the_fixed_list_are_refused(monkeypatch, value):
    monkeypatch.setattr(sys, "argv", ["qgen_mismatch.py", "--seeds", value])
    with pytest.raises(BenchError):
        qgen_mismatch.seeds()


def test_each_seed_runs_in_its_own_folder_and_the_worst_is_printed(monkeypatch, tmp_path, capsys):
    import lane
    import qgen

    class Setup:
        corner = "tt"

        def __init__(self, description):
            self.dir = tmp_path

    class FakeLane:
        def __init__(self, setup, seed):
            self.folder, self.seed = setup.dir, seed

    folders = {}

    def run_point(the_lane, duty):
        folders[the_lane.seed] = the_lane.folder
        return {"trimmed": {1: 1.5, 2: 2.75, 3: 0.5}[the_lane.seed], "codes": dict(dcc=32, dly=32, done=1, fail=0)}

    monkeypatch.setattr(sys, "argv", ["qgen_mismatch.py", "--seeds", "1,2,3"])
    monkeypatch.setattr(qgen_mismatch.common, "Setup", Setup)
    monkeypatch.setattr(lane, "Lane", FakeLane)
    monkeypatch.setattr(qgen, "run_point", run_point)
    monkeypatch.setattr(qgen, "report", lambda result, prefix: None)
    monkeypatch.setattr(qgen, "quadrature_error", lambda trimmed: trimmed)
    qgen_mismatch.main()
    out = capsys.readouterr().out
    assert "qerr_deg = 2.75" in out and "worst_seed = 2" in out
    assert folders == {seed: tmp_path / f"seed{seed}" for seed in (1, 2, 3)}


@pytest.mark.parametrize("flags", [dict(done=1, fail=1), dict(done=0, fail=0)])
def test_a_seed_without_a_calibration_is_printed_and_fails_the_bench(monkeypatch, tmp_path, capsys, flags):
    import lane
    import qgen

    class Setup:
        corner = "tt"

        def __init__(self, description):
            self.dir = tmp_path

    class FakeLane:
        def __init__(self, setup, seed):
            self.seed = seed

    def run_point(the_lane, duty):
        ended = flags if the_lane.seed == 3 else dict(done=1, fail=0)
        return {"trimmed": {1: 1.5, 3: 0.5}[the_lane.seed], "codes": dict(dcc=63, dly=32) | ended}

    monkeypatch.setattr(sys, "argv", ["qgen_mismatch.py", "--seeds", "1,3"])
    monkeypatch.setattr(qgen_mismatch.common, "Setup", Setup)
    monkeypatch.setattr(lane, "Lane", FakeLane)
    monkeypatch.setattr(qgen, "run_point", run_point)
    monkeypatch.setattr(qgen, "report", lambda result, prefix: print(f"{prefix}reported"))
    monkeypatch.setattr(qgen, "quadrature_error", lambda trimmed: trimmed)
    with pytest.raises(BenchError, match=r"seeds \[3\]"):
        qgen_mismatch.main()
    out = capsys.readouterr().out
    assert "seed1_reported" in out and "seed3_reported" in out and "cpu_s" in out
