import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mismatch  # noqa: E402

CELL = """.subckt pair a b vdd vss
Nbig a b vss vss nmos_lvt l=40n nfin=16 m=4 $ wide
Nsmall b a vss vss nmos_lvt l=40n nfin=1
* Ncomment is not a device
Rload a vdd 1k
.ends
"""


def offsets(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(N\S+).*delvtrand=(\S+)", text)}


def test_sigma_falls_with_the_root_of_the_fin_count():
    draws = {"Nbig": [], "Nsmall": []}
    for seed in range(400):
        for name, value in offsets(mismatch.with_mismatch(CELL, seed)).items():
            draws[name].append(value)
    assert np.std(draws["Nsmall"]) == pytest.approx(0.015, rel=0.1)
    assert np.std(draws["Nbig"]) == pytest.approx(0.015 / math.sqrt(64), rel=0.1)


def test_seeds_repeat_and_differ():
    assert mismatch.with_mismatch(CELL, 3) == mismatch.with_mismatch(CELL, 3)
    assert offsets(mismatch.with_mismatch(CELL, 3)) != offsets(mismatch.with_mismatch(CELL, 4))


def test_comments_and_passives_are_left_alone():
    text = mismatch.with_mismatch(CELL, 1)
    assert "* Ncomment is not a device" in text
    assert "Rload a vdd 1k" in text
    assert text.count("delvtrand") == 2
    assert "$ wide" in text


def test_a_netlist_without_transistors_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch("Rload a b 1k\n", 1)


def test_a_device_that_already_has_an_offset_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch("Nx a b c c nmos_lvt nfin=2 delvtrand=0.01\n", 1)
