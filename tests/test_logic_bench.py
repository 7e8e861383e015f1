import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def reset_test(stub, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--only", "reset", "--logic", str(CASES / stub)],
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_reset_test_counts_unknown_bits(tmp_path):
    run = reset_test("logic_unknown_stub.sv", tmp_path)
    assert run.returncode == 0, run.stderr
    # two unknown bits in each of the nine samples
    assert "unknown_outputs = 18" in run.stdout


def test_reset_test_passes_known_outputs(tmp_path):
    run = reset_test("logic_known_stub.sv", tmp_path)
    assert run.returncode == 0, run.stderr
    assert "unknown_outputs = 0" in run.stdout


def test_summary_read():
    assert logic.failures("x\n12 passed, 3 failed\n", 1) == 3
    assert logic.failures("7 passed, 0 failed\n", 0) == 0


@pytest.mark.parametrize("text, code", [("nothing here\n", 0), ("0 passed, 0 failed\n", 0), ("5 passed, 0 failed\n", 1)])
def test_summary_refused(text, code):
    with pytest.raises(logic.LogicError):
        logic.failures(text, code)


def test_unknown_line_refused_when_missing_or_twice():
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs("samples = 9\n")
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 1\n")


MISSES = {"ring 7% fast: error": "reason"}
LOG = ("FAIL 10 ns: ring 7% fast: error 12% at most\n"
       "FAIL 20 ns: dac wraps at full scale\n"
       "40 passed, 2 failed\n")


def test_a_listed_miss_is_printed_but_not_counted():
    counted, listed, stale = logic.split_failures(LOG, 1, MISSES)
    assert (counted, listed, stale) == (1, ["ring 7% fast: error 12% at most"], [])


def test_a_listed_miss_that_passes_counts_until_struck():
    counted, listed, stale = logic.split_failures("40 passed, 0 failed\n", 0, MISSES)
    assert (counted, listed, stale) == (1, [], ["ring 7% fast: error"])


def test_fail_lines_must_match_the_summary():
    with pytest.raises(logic.LogicError):
        logic.split_failures("FAIL 10 ns: one\n40 passed, 2 failed\n", 1, {})


def test_the_miss_list_is_read_and_a_line_without_reason_fails(tmp_path):
    good = tmp_path / "misses.txt"
    good.write_text("# comment\nring 7% fast: error | wrong sign\n")
    assert logic.read_misses(good) == {"ring 7% fast: error": "wrong sign"}
    bad = tmp_path / "bad.txt"
    bad.write_text("ring 7% fast: error\n")
    with pytest.raises(logic.LogicError):
        logic.read_misses(bad)
