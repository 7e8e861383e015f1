#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "asap7"
DESIGN = "cavquad_logic"
CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (\S+) ps$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
CLOCKS = {"ref_ck", "div_ck"}
NO_PATH_PS = 1e6  # larger slack is the timer's infinity, from a corner with no constrained path
DERATE = 0.05
DERATE_SENSES = ("early", "late")
DERATE_KINDS = ("cell_delay", "cell_check", "net_delay")
DERATE_OPTIONS = {f"-{word}" for word in DERATE_SENSES + DERATE_KINDS}


class FlowError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def worst_slack(text, corners=CORNERS):
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unreadable slack line '{line}'")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack '{value}' for {corner} {check}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_PS:
            raise FlowError(f"no constrained {check} path at the {corner} corner ({value} ps)")
        if (corner, check) in found:
            raise FlowError(f"{corner} {check} slack given twice")
        found[corner, check] = slack

    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in corners if (corner, check) not in found]
        if missing:
            raise FlowError(f"no {check} slack for corner {', '.join(missing)}")
        worst[check] = min(found[corner, check] for corner in corners) / 1000.0
    return worst["setup"], worst["hold"]


def crossings(text):
    count = 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 5 or words[0] not in CLOCKS or words[1] not in CLOCKS - {words[0]} or \
                words[4] not in ("bounded", "timed", "unbounded"):
            raise FlowError(f"unreadable crossing line '{line.strip()}'")
        if words[4] != "bounded":
            raise FlowError(f"crossing from {words[2]} to {words[3]} is {words[4]}, not bounded by a max delay of the SDC")
        count += 1
    # the count handshake and the watchdog cross in both directions, so none found means a broken report
    if count == 0:
        raise FlowError("the crossing report lists no crossing")
    return count


def route_violations(text):
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the detailed router reported no violation count")
    return int(counts[-1])


def derate_factors(text):
    factors = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = words[1:-1]
        if any(option not in DERATE_OPTIONS for option in options):
            raise FlowError(f"unreadable derate '{line.strip()}'")
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"unreadable derate '{line.strip()}'") from None
        senses = [sense for sense in DERATE_SENSES if f"-{sense}" in options] or DERATE_SENSES
        kinds = [kind for kind in DERATE_KINDS if f"-{kind}" in options] or DERATE_KINDS
        for sense in senses:
            for kind in kinds:
                factors[sense, kind] = factor
    return factors


def check_derate(text):
    factors = derate_factors(text)
    for sense, sign in (("early", -1), ("late", 1)):
        for kind in ("cell_delay", "net_delay"):
            factor = factors.get((sense, kind))
            if factor is None:
                raise FlowError(f"the final constraints carry no {sense} derate on {kind}")
            if sign * (factor - 1) < DERATE - 1e-9:
                raise FlowError(f"the {sense} derate on {kind} is {factor}, short of {DERATE:.0%}")


def run_flow(build, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # Stale results would be taken up by make, so this design's folders are cleared first.
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(build / stage / PLATFORM / DESIGN, ignore_errors=True)

    # abc can hang under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES") or str(os.cpu_count()))
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={build}"]
    print(f"flow: {' '.join(command)} (log in {log})", file=sys.stderr)
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=build, env=env, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "".join(read_report(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow exited {done.returncode}, last lines of {log}:\n{tail}")


def main():
    build = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    build.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        run_flow(build, build / "flow.log")
        variant = Path(PLATFORM, DESIGN, os.environ.get("FLOW_VARIANT", "base"))
        # The final report times with the constraints of the fill step, as the SDC writer
        # left them, so the derate is checked there.
        check_derate(read_report(build / "results" / variant / "6_1_fill.sdc"))
        setup, hold = worst_slack(read_report(build / "reports" / variant / "6_corner_slack.rpt"))
        violations = route_violations(read_report(build / "logs" / variant / "5_2_route.log"))
        crossing_count = crossings(read_report(build / "reports" / variant / "6_crossings.rpt"))
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    print(f"flow: done in {(time.monotonic() - start) / 60:.1f} min", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"clock_crossings = {crossing_count}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
