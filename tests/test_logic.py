import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"
LOGIC_SOURCES = [logic.WRAPPER, *logic.logic_sources()]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def compile_bench(tmp_path, top, sources, options=()):
    image = tmp_path / f"{top}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *options, *map(str, sources)],
        capture_output=True, text=True,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    return image


# The bench's verdict is the logic_bench row's; here it must only run every case to its summary.
def test_logic_bench_runs_every_case(tmp_path):
    code, text = logic.logic_bench(tmp_path, logic.logic_sources())
    summary = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", text)
    assert len(summary) == 1, text[-2000:]
    passed, failed = map(int, summary[0])
    assert passed + failed > 100
    assert logic.failures(text, code) == failed
    assert "ran to its end" not in text
    assert "quadrature calibration alone ran" not in text


def test_cosim_wrapper_builds(tmp_path):
    # the loop run's parameters must reach the logic through iverilog -P
    options = [f"-Pcavquad_cosim.{name}={value}" for name, value in
               (("WARM", 1), ("GEAR0", 1), ("DWELL", 15), ("BAND0", 12), ("DAC0", 1032))]
    compile_bench(tmp_path, "cavquad_cosim", LOGIC_SOURCES, options)


def test_fit_read():
    fit = logic.read_fit(logic.FIT)
    assert len(fit["band_hz"]) == 32 and len(fit["dac_rel"]) == 2048
    assert sorted(fit["i_up"]) == list(range(13, 20))
    assert fit["bb_offset"] == pytest.approx(-1.5e-12)
    assert fit["duty_above0"] in (0, 1) and 75 < fit["quad_trip"] < 105


def test_warm_point_is_the_band_nearest_4_ghz():
    fit = logic.read_fit(logic.FIT)
    warm = logic.warm_point(fit)
    nearest = min(range(32), key=lambda band: abs(math.log(fit["band_hz"][band] / 4e9)))
    assert warm["band"] == nearest
    assert 0 <= warm["code"] <= 2046 and 0 <= warm["fraction"] <= 1


@pytest.mark.parametrize("name", ["model_fit_garbled.txt", "model_fit_bands_only.txt", "model_fit_unknown.txt",
                                  "model_fit_missing.txt"])
def test_fit_refused(name):
    with pytest.raises(logic.LogicError):
        logic.read_fit(CASES / name)


def test_bench_refuses_a_missing_fit(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.logic_bench(tmp_path, logic.logic_sources(), CASES / "model_fit_missing.txt")
