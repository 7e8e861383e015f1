import argparse
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "rtl" / "cavquad_cosim.sv"
SUMMARY = re.compile(r"(?m)^(\d+) passed, (\d+) failed\s*$")
UNKNOWN = re.compile(r"(?m)^unknown_outputs = (\d+)\s*$")


class LogicError(Exception):
    pass


def logic_sources():
    return sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != WRAPPER)


# Both benches reach the logic through the d_cosim wrapper.
def simulate(folder, top, bench, logic):
    image = Path(folder) / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(bench), str(WRAPPER),
                            *map(str, logic)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on {bench.name}: {build.stderr.strip()[:300]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    return run.returncode, run.stdout


def failures(text, code):
    found = SUMMARY.findall(text)
    if not found:
        raise LogicError("the logic bench printed no 'N passed, N failed' line")
    passed, failed = map(int, found[-1])
    if passed + failed == 0:
        raise LogicError("the logic bench ran no check")
    if code != 0 and failed == 0:
        raise LogicError(f"the logic bench exited {code} with no failed check")
    return failed


def unknown_outputs(text):
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise LogicError("the reset test printed no single 'unknown_outputs = N' line")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="Logic bench and reset test in Icarus")
    parser.add_argument("--logic", nargs="*", help="logic sources in place of rtl/ (for tests)")
    parser.add_argument("--only", choices=["bench", "reset"])
    args = parser.parse_args()
    logic = [Path(path) for path in args.logic] if args.logic else logic_sources()
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="cavquad_logic_")
    try:
        if args.only != "reset":
            code, text = simulate(folder, "tb_logic", ROOT / "tests" / "logic" / "tb_logic.sv", logic)
            Path(folder, "tb_logic.log").write_text(text)
            print(f"failures = {failures(text, code)}")
        if args.only != "bench":
            code, text = simulate(folder, "tb_reset", ROOT / "tests" / "logic" / "tb_reset.sv", logic)
            Path(folder, "tb_reset.log").write_text(text)
            if code != 0:
                raise LogicError(f"the reset test exited {code}")
            print(f"unknown_outputs = {unknown_outputs(text)}")
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
