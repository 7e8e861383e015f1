import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dac_lines  # noqa: E402


def lines_of(code):
    return dict(zip(dac_lines.NAMES, dac_lines.levels(code)))


def test_levels_follow_the_cell_ports():
    port_line = (ROOT / "cells" / "idac.sp").read_text().splitlines()[0].split()
    assert port_line[2:-4] == dac_lines.NAMES
    pll = (ROOT / "top" / "pll.sp").read_text()
    assert "xidac " + " ".join(dac_lines.NAMES) + " pfeed vring vdd vss idac" in pll


def test_levels_of_known_codes():
    assert dac_lines.levels(0) == [0] * 15
    assert dac_lines.levels(2047) == [1] * 15
    # 1024 holds the upper bits at 4: the four lowest unary lines set, no binary bit
    assert lines_of(1024) == {name: int(name in [f"dac_unary{index}" for index in range(4)])
                              for name in dac_lines.NAMES}
    assert lines_of(255) == {name: int(name in dac_lines.BINARY_NAMES) for name in dac_lines.NAMES}
    assert lines_of(256)["dac_unary0"] == 1 and lines_of(256)["dac_unary1"] == 0
    assert lines_of(128)["dac7"] == 1 and lines_of(128)["dac_unary0"] == 0
    assert lines_of(5)["dac0"] == 1 and lines_of(5)["dac1"] == 0 and lines_of(5)["dac2"] == 1


def test_every_code_reads_back():
    assert [dac_lines.code_of(lines_of(code)) for code in range(2048)] == list(range(2048))


@pytest.mark.parametrize("code", [-1, 2048, 1.5, True, "7"])
def test_codes_out_of_range_fail(code):
    with pytest.raises(dac_lines.LineError):
        dac_lines.levels(code)


def test_broken_lines_fail():
    lines = lines_of(1024)
    lines["dac_unary2"] = 0
    with pytest.raises(dac_lines.LineError):
        dac_lines.code_of(lines)
    lines = lines_of(1024)
    del lines["dac_unary6"]
    with pytest.raises(dac_lines.LineError):
        dac_lines.code_of(lines)
    lines = lines_of(1024)
    lines["dac2"] = 0.5
    with pytest.raises(dac_lines.LineError):
        dac_lines.code_of(lines)


def test_cosim_vector_is_msb_first():
    assert dac_lines.COSIM_UNARY[0] == "dac_unary6" and dac_lines.COSIM_UNARY[-1] == "dac_unary0"
    wrapper = (ROOT / "rtl" / "cavquad_cosim.sv").read_text()
    assert re.search(r"output logic \[6:0\]\s+unary_vec", wrapper)


def test_codes_read_from_a_table():
    t = np.array([0.0, 1e-9, 2e-9])
    data = {"time": t}
    for name in dac_lines.NAMES:
        data[f"v({name})"] = 0.7 * np.array([lines_of(code)[name] for code in (300, 1151, 2047)], float)
    assert dac_lines.codes(data, [0.5e-9, 1.5e-9], 0.35) == [1151, 2047]
    del data["v(dac_unary5)"]
    with pytest.raises(dac_lines.LineError):
        dac_lines.codes(data, [0.5e-9], 0.35)


def test_sources_hold_a_code():
    text = dac_lines.sources(1151, 0.7)
    levels = {line.split()[1]: float(line.split()[3]) for line in text.splitlines()}
    assert dac_lines.code_of({name: int(value > 0.35) for name, value in levels.items()}) == 1151
    assert dict(dac_lines.settings(1151, 0.7)) == {f"v{name}": value for name, value in levels.items()}


def test_logic_drives_the_thermometer_of_every_code(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus is not installed"
    image = tmp_path / "lines.vvp"
    build = subprocess.run([iverilog, "-g2012", "-s", "tb_dac_lines", "-o", str(image),
                            str(ROOT / "tests" / "logic" / "tb_dac_lines.sv"), str(ROOT / "rtl" / "cavquad_integral.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([vvp, str(image)], capture_output=True, text=True, timeout=120)
    found = re.findall(r"(?m)^dac_line_errors = (\d+)$", run.stdout)
    assert found == ["0"], run.stdout[-2000:]
