import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dac_lines  # noqa: E402
import loop  # noqa: E402
from common import BenchError  # noqa: E402

VDD = 0.7


def settling_table(div_delay, code=900, state=0x35, pump=16, cycles=loop.CYCLES + 1):
    """A settling run's table with ideal edges: div lags ref by div_delay, the buses hold fixed values."""
    # whole picoseconds, so both edges fall between the same pair of samples
    period, shift = round(loop.T_REF * 1e12), round(div_delay * 1e12)
    ps = np.arange(0, round((cycles + 0.5) * period))
    ref = np.where((ps >= 1000) & ((ps - 1000) % period < period // 2), VDD, 0.0)
    div = np.where((ps >= 1000 + shift) & ((ps - 1000 - shift) % period < period // 2), VDD, 0.0)
    t = ps * 1e-12
    data = {"time": t, "v(xpll.ref)": ref, "v(xpll.div)": div}
    for name, level in zip(dac_lines.NAMES, dac_lines.levels(code)):
        data[f"v({name})"] = np.full_like(t, VDD * level)
    for bit in range(8):
        data[f"v(f_r{bit})"] = np.full_like(t, VDD * ((state >> bit) & 1))
    for bit in range(5):
        data[f"v(icp{bit})"] = np.full_like(t, VDD * ((pump >> bit) & 1))
    for name in ("lock", "lol", "cal_done", "cal_fail"):
        data[f"v(f_{name})"] = np.full_like(t, VDD if name == "lol" else 0.0)
    return data


def test_trace_errors_and_buses():
    run = loop.trace(settling_table(7e-12), VDD / 2)
    assert len(run["errors"]) == loop.CYCLES
    assert run["errors"] == pytest.approx([7e-12] * loop.CYCLES, abs=6e-13)
    assert run["codes"][0] == 900 and run["states"][0] == 0x35 and run["pump"][0] == 16
    assert run["flags"]["lol"][0] == 1 and run["flags"]["lock"][-1] == 0
    early = loop.trace(settling_table(-5e-12, code=1131), VDD / 2)
    assert early["errors"] == pytest.approx([-5e-12] * loop.CYCLES, abs=6e-13)
    assert early["codes"][-1] == 1131


def test_trace_needs_every_cycle():
    with pytest.raises(BenchError):
        loop.trace(settling_table(7e-12, cycles=loop.CYCLES - 5), VDD / 2)


def test_decode_reads_the_bit_order():
    data = settling_table(0.0, state=0b10000001)
    assert loop.decode(data, [f"f_r{bit}" for bit in range(8)], [2e-9], VDD / 2) == [129]
    assert loop.decode(data, [f"f_r{bit}" for bit in reversed(range(8))], [2e-9], VDD / 2) == [129]
    data = settling_table(0.0, state=0b00000011)
    assert loop.decode(data, [f"f_r{bit}" for bit in reversed(range(8))], [2e-9], VDD / 2) == [192]
