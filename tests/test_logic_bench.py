import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def reset_test(stub):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--only", "reset", "--logic", str(CASES / stub)],
                          capture_output=True, text=True)


def test_reset_test_counts_unknown_bits():
    run = reset_test("logic_unknown_stub.sv")
    assert run.returncode == 0, run.stderr
    # two unknown bits in each of the nine samples
    assert "unknown_outputs = 18" in run.stdout


def test_reset_test_passes_known_outputs():
    run = reset_test("logic_known_stub.sv")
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
