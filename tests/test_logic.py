import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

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


def test_logic_bench(tmp_path):
    image = compile_bench(tmp_path, "tb_logic", [ROOT / "tests/logic/tb_logic.sv", *LOGIC_SOURCES])
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=600, cwd=tmp_path)
    lines = run.stdout.strip().splitlines()
    assert lines, "the bench printed nothing\n" + run.stderr
    summary = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1])
    assert summary, "no summary line\n" + run.stdout + run.stderr
    passed, failed = map(int, summary.groups())
    assert failed == 0 and run.returncode == 0, run.stdout
    assert passed > 0


def test_cosim_wrapper_builds(tmp_path):
    # the loop run's parameters must reach the logic through iverilog -P
    options = [f"-Pcavquad_cosim.{name}={value}" for name, value in
               (("WARM", 1), ("GEAR0", 1), ("DWELL", 15), ("BAND0", 12), ("DAC0", 1032))]
    compile_bench(tmp_path, "cavquad_cosim", LOGIC_SOURCES, options)
