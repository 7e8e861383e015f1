import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
import lane  # noqa: E402
import qgen  # noqa: E402

# Spans about the trips at tt, chop low (-0.06 and 89.88 degrees with the bench's seven steps), searched to a
# bracket of 0.0625 degree. A trip that moves out of them fails the search, and the spans then need moving.
SPANS = {"chop0": (-1.0, 1.0), "quad": (89.0, 91.0)}
STEPS = 5
SETTLED_AT = 3 * lane.DECISION_AT
TOLERANCE = 0.1


@pytest.mark.tools("ngspice")
def test_trips_at_the_decision_time_hold_in_a_deck_three_times_as_long(tmp_path, monkeypatch):
    # needs the kit's models and make build too; a missing one fails the test
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert common.KIT_CDL.is_file(), f"{common.KIT_CDL} is missing: run make build"
    for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SPICE_USERINIT_DIR", "")
    monkeypatch.setattr(sys, "argv", ["trip_settled", "--corner", "tt", "--dir", str(tmp_path)])
    the_lane = lane.Lane(common.Setup("trips against a settled deck"))

    # trips at the bench's decision time
    trips = the_lane.trip_points(qgen.MODULUS, steps=STEPS, label="decision", spans=SPANS)
    half = max((high - low) / 2 for low, high in the_lane.trip_brackets.values())
    assert half < TOLERANCE / 2

    # either side of each trip, nearer than the tolerance less the bracket, at three times the decision time
    margin = TOLERANCE - half
    below = the_lane.decide(qgen.MODULUS, {name: trip - margin for name, (trip, _) in trips.items()}, SETTLED_AT, "settled_below")
    above = the_lane.decide(qgen.MODULUS, {name: trip + margin for name, (trip, _) in trips.items()}, SETTLED_AT, "settled_above")
    for name, (trip, sense) in trips.items():
        print(f"{name}: trip {trip:.4f} deg at {lane.DECISION_AT * 1e9:g} ns, at {SETTLED_AT * 1e9:g} ns "
              f"{below[name]} at {trip - margin:.4f} and {above[name]} at {trip + margin:.4f} (above the trip {sense})")
        assert above[name] == sense and below[name] != sense, \
            f"{name}: the trip at {SETTLED_AT * 1e9:g} ns lies more than {TOLERANCE} deg from {trip:.4f} at {lane.DECISION_AT * 1e9:g} ns"
