#!/usr/bin/env python3

import copy
import sys
from concurrent.futures import ThreadPoolExecutor

import common
import lane
import mismatch
import qgen
from common import BenchError, figure
from measure import MeasureError

SEEDS = mismatch.SEEDS
DUTY_IN = 0.5
# Two seeds run side by side, each in its own folder, so that the eight seeds end within CI's time on a machine
# shared with the other benches.
WORKERS = 2


def seeds():
    """The fixed seeds, or by hand a comma-separated subset of them after --seeds."""
    if "--seeds" not in sys.argv:
        return SEEDS
    index = sys.argv.index("--seeds")
    words = sys.argv[index + 1].split(",") if index + 1 < len(sys.argv) else []
    del sys.argv[index:index + 2]
    chosen = [int(word) for word in words if word.isdigit()]
    if not chosen or len(chosen) != len(words) or not set(chosen) <= set(SEEDS):
        raise BenchError(f"--seeds takes a list from {SEEDS}")
    return chosen


def main():
    chosen = seeds()
    setup = common.Setup("quadrature generator over fixed mismatch seeds: calibration, then the lane at its codes")
    if setup.corner != "tt":
        raise BenchError(f"the mismatch run is made at tt, not {setup.corner}")
    def run(seed):
        # a seed that cannot run fails the bench, after the other seeds have printed their figures
        own = copy.copy(setup)
        own.dir = setup.dir / f"seed{seed}"
        own.dir.mkdir(exist_ok=True)
        try:
            return seed, qgen.run_point(lane.Lane(own, seed), DUTY_IN), None
        except (BenchError, MeasureError) as error:
            return seed, None, error

    errors, failed, uncalibrated = {}, [], []
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(run, chosen))
    for seed, result, error in outcomes:
        if error is not None:
            print(f"seed {seed} failed: {error}", file=sys.stderr)
            failed.append(seed)
            continue
        qgen.report(result, prefix=f"seed{seed}_")
        errors[seed] = qgen.quadrature_error(result["trimmed"])
        failure = qgen.calibration_failure(result["codes"])
        if failure:
            print(f"seed {seed}: {failure}", file=sys.stderr)
            uncalibrated.append(seed)
    if errors:
        worst = max(errors, key=errors.get)
        print("note: delvtrand of 15 mV over the root of the fin count on every transistor of the lane and its "
              "detectors, one draw an instance; codes from the logic's quadrature calibration (cavquad_qcal in Icarus) "
              "acting on each seed's transistor-measured characteristic; figures from the lane on transistors (schematic)")
        figure("qerr_deg", errors[worst])
        figure("worst_seed", worst)
    figure("cpu_s", common.cpu_seconds())

    # a seed without a calibration is printed with its figures and fails the bench, as does one that did not run
    problems = []
    if failed:
        problems.append(f"seeds {failed} did not run to their figures")
    if uncalibrated:
        problems.append(f"seeds {uncalibrated} ended their calibration without cal_done or with cal_fail")
    if problems:
        raise BenchError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"qgen_mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
