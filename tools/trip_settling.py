#!/usr/bin/env python3
"""Trip points of the lane's detectors at several decision times, by hand: --at 2.5,6,9,15 (ns)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import common  # noqa: E402
import lane  # noqa: E402
import qgen  # noqa: E402


def main():
    if "--at" not in sys.argv:
        raise common.BenchError("give the decision times in ns after --at, e.g. --at 2.5,6,9,15")
    index = sys.argv.index("--at")
    times = [float(word) * 1e-9 for word in sys.argv[index + 1].split(",")]
    del sys.argv[index:index + 2]
    setup = common.Setup("detector trip points against the decision time")
    the_lane = lane.Lane(setup)
    for at in times:
        before = common.cpu_seconds()
        trips = the_lane.trip_points(qgen.MODULUS, decision_at=at, label=f"at{at * 1e9:g}ns_")
        for name, (trip, above) in trips.items():
            low, high = the_lane.trip_brackets[name]
            print(f"decision at {at * 1e9:g} ns: {name} trip {trip:.4f} deg (bracket {low:.4f} to {high:.4f}), above {above}")
        print(f"decision at {at * 1e9:g} ns: cpu_s {common.cpu_seconds() - before:.1f}")
    if the_lane.fallbacks:
        print(f"note: fallbacks {', '.join(the_lane.fallbacks)}")


if __name__ == "__main__":
    main()
