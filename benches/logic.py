import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import model

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "rtl" / "cavquad_cosim.sv"
MODEL = ROOT / "model" / "cavquad_model.sv"
# made by the model bench at tt; the command is in model_fit_tt.md beside it, since the fit takes no comment line
FIT = ROOT / "tests" / "cases" / "model_fit_tt.txt"
SUMMARY = re.compile(r"(?m)^(\d+) passed, (\d+) failed\s*$")
FAILED = re.compile(r"(?m)^FAIL [^:]*: (.*)$")
MISSES = ROOT / "tests" / "logic" / "misses.txt"
UNKNOWN = re.compile(r"(?m)^unknown_outputs = (\d+)\s*$")

WARM_MODULUS = 16
SEED = 7
SIGMA = 0.3e-12   # detector jitter of every case, as the committed tt fit was checked at
CYCLES = 6000     # model's own stop, beyond the bench's bounded wait
RESET = 0.1e-9

TABLES = {"band_hz": range(32), "dac_rel": range(2048)}
PER_MODULUS = ("i_up", "i_dn", "vcm_shift", "div_duty")
SCALARS = ("kf_rel", "rp", "cp2", "t_reset", "pfd_skew", "bb_offset", "bb_dead", "feed_release", "feed_final",
           "feed_tau") + model.LANE_ENTRIES
MODULI = range(13, 20)


class LogicError(Exception):
    pass


def logic_sources():
    return sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != WRAPPER)


def read_fit(path):
    """The model's fit as the model bench builds it: lists for the tables, dicts by N, plain scalars."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LogicError(f"cannot read the fit {path}: {error}") from None
    fit = {name: {} for name in (*TABLES, *PER_MODULUS)}
    for line in lines:
        words = line.split()
        try:
            name, index, value = words[0], int(words[1]), float(words[2])
            if len(words) != 3:
                raise ValueError
        except (IndexError, ValueError):
            raise LogicError(f"{path}: unreadable line {line!r}") from None
        if name in fit:
            fit[name][index] = value
        elif name in SCALARS and index == 0:
            fit[name] = value
        else:
            raise LogicError(f"{path}: unknown entry {name} {index}")
    wanted = [(name, index) for name, indices in TABLES.items() for index in indices]
    wanted += [(name, index) for name in PER_MODULUS for index in MODULI]
    missing = [f"{name} {index}" for name, index in wanted if index not in fit[name]]
    missing += [name for name in SCALARS if name not in fit]
    if missing:
        raise LogicError(f"{path} leaves {len(missing)} entries unset, first {missing[0]}")
    for name, indices in TABLES.items():
        fit[name] = [fit[name][index] for index in indices]
    return fit


def warm_point(fit):
    """Band, code and fraction of the lock point at WARM_MODULUS, as the model bench places its warm starts."""
    try:
        return model.warm_state(fit, WARM_MODULUS)
    except model.MeasureError as error:
        raise LogicError(f"no warm start on the fit: {error}") from None


def build(folder, top, sources, parameters=()):
    image = Path(folder) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters] + [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise LogicError(f"iverilog failed on {top}: {done.stderr.strip()[:300]}")
    return image


def run(folder, image, plusargs=()):
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    return done.returncode, done.stdout


def logic_bench(folder, logic, fit_path=FIT):
    """Both benches reach the logic through the d_cosim wrapper or the model, never a copy of it."""
    fit = read_fit(fit_path)
    warm = warm_point(fit)
    bench = ROOT / "tests" / "logic" / "tb_logic.sv"
    image = build(folder, "tb_logic", [bench, WRAPPER, MODEL, *logic],
                  [("WARM_BAND", warm["band"]), ("WARM_CODE", warm["code"])])
    plusargs = [f"+fit={fit_path}", "+trace=/dev/null", f"+cycles={CYCLES}", f"+sigma={SIGMA:.6e}", f"+seed={SEED}",
                f"+reset={RESET:.6e}", f"+fraction0={warm['fraction']:.6f}", f"+phase0={fit['bb_offset']:.6e}"]
    return run(folder, image, plusargs)


def reset_test(folder, logic):
    image = build(folder, "tb_reset", [ROOT / "tests" / "logic" / "tb_reset.sv", WRAPPER, *logic])
    return run(folder, image)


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


def read_misses(path=MISSES):
    """Listed misses: one failing check name a line, then ' | ' and the reason."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, bar, reason = line.partition(" | ")
        if not bar or not name.strip() or not reason.strip():
            raise LogicError(f"{Path(path).name} line {number} is not 'check name | reason'")
        misses[name.strip()] = reason.strip()
    return misses


def split_failures(text, code, misses):
    """Failed checks that count, and the listed misses that failed; a listed miss that no longer fails counts."""
    total = failures(text, code)
    failed = FAILED.findall(text)
    if len(failed) != total:
        raise LogicError(f"the logic bench counted {total} failures but printed {len(failed)} FAIL lines")
    listed = [name for name in failed if any(name.startswith(miss) for miss in misses)]
    stale = [miss for miss in misses if not any(name.startswith(miss) for name in failed)]
    return total - len(listed) + len(stale), listed, stale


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
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.only != "reset":
            code, text = logic_bench(folder, logic)
            Path(folder, "tb_logic.log").write_text(text)
            for line in text.splitlines():
                if line.startswith(("FAIL", "assert")):
                    print(f"logic: {line}")
            counted, listed, stale = split_failures(text, code, read_misses())
            for miss in stale:
                print(f"logic: listed miss that no longer fails, to be struck from the list: {miss}")
            print(f"listed_misses = {len(listed)}")
            print(f"failures = {counted}")
        if args.only != "bench":
            code, text = reset_test(folder, logic)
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
