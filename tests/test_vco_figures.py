import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vco  # noqa: E402
from common import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
GHZ = 1e9


def tracking_case():
    case = json.loads((CASES / "vco_track_known.json").read_text())
    centres = {int(temp): {int(band): value * GHZ for band, value in table.items()}
               for temp, table in case["centres"].items()}
    ends = {int(temp): {int(band): (pair[0] * GHZ, pair[1] * GHZ) for band, pair in table.items()}
            for temp, table in case["ends"].items()}
    return centres, ends, {16: case["target"] * GHZ}


# OVERLAP AND STEPS

def test_overlap_known_answer():
    # band 0 spans 5.0 to 6.0 GHz and band 1 reaches up to 5.5 GHz: half of band 0 is shared
    assert vco.overlap_pct([5.0, 4.6], [6.0, 5.5]) == pytest.approx(50.0)
    # no overlap at all gives a negative figure, not zero
    assert vco.overlap_pct([5.0, 4.0], [6.0, 4.5]) == pytest.approx(-50.0)


def test_overlap_takes_the_least_in_either_order():
    low, high = [6.0, 5.0, 4.6], [7.0, 6.5, 5.1]
    # pairs: (6.5 - 6.0) / 1.0 = 50%, (5.1 - 5.0) / 1.5 = 6.7%
    assert vco.overlap_pct(low, high) == pytest.approx(0.1 / 1.5 * 100)
    low, high = [6.0, 5.0, 4.6], [7.0, 6.1, 5.9]
    # pairs: (6.1 - 6.0) / 1.0 = 10%, (5.9 - 5.0) / 1.1 = 82%
    assert vco.overlap_pct(low, high) == pytest.approx(10.0)


def test_overlap_refuses_an_inverted_band():
    with pytest.raises(BenchError):
        vco.overlap_pct([5.0, 4.6], [4.9, 5.5])


def test_step_ratios():
    steps = vco.step_ratios([4.2, 4.0, 3.9])
    assert steps == pytest.approx([5.0, 100 * (4.0 / 3.9 - 1)])


# BAND SEARCH

def test_pick_takes_the_nearest_centre_and_the_faster_band_on_a_tie():
    centres = {10: 4.10 * GHZ, 11: 3.98 * GHZ, 12: 3.86 * GHZ}
    assert vco.pick(centres, 4.00 * GHZ) == 11
    assert vco.pick(centres, 4.07 * GHZ) == 10
    assert vco.pick(centres, 3.92 * GHZ) == 11
    assert vco.pick(centres, 3.90 * GHZ) == 12
    assert vco.pick({1: 4.1 * GHZ, 2: 3.9 * GHZ}, 4.0 * GHZ) == 1


def test_pick_beyond_every_band_needs_the_end_band():
    assert vco.pick({0: 3.0 * GHZ, 1: 2.9 * GHZ}, 4.0 * GHZ) == 0
    assert vco.pick({30: 3.0 * GHZ, 31: 2.9 * GHZ}, 2.0 * GHZ) == 31
    with pytest.raises(vco.MissingBands) as missing:
        vco.pick({5: 3.0 * GHZ, 6: 2.9 * GHZ}, 4.0 * GHZ)
    assert missing.value.bands == [0]


def test_pick_needs_both_neighbours():
    with pytest.raises(vco.MissingBands) as missing:
        vco.pick({10: 4.10 * GHZ, 12: 3.86 * GHZ}, 4.0 * GHZ)
    assert missing.value.bands == [11]


def test_pick_refuses_centres_that_do_not_fall():
    with pytest.raises(BenchError):
        vco.pick({10: 3.9 * GHZ, 11: 4.1 * GHZ, 12: 3.8 * GHZ}, 4.0 * GHZ)


def test_search_bands_spread_by_one_count_either_way():
    centres, _, _ = tracking_case()
    # one count is 1/64 of the target: the search reads 4 GHz as anything from 3.9375 to 4.0625 GHz
    assert vco.search_bands(centres[-40], 4.0 * GHZ) == [10, 11]
    assert vco.search_bands(centres[25], 4.0 * GHZ) == [12, 13]
    assert vco.search_bands(centres[125], 4.0 * GHZ) == [14]
    assert vco.search_bands(centres[-40], 4.0 * GHZ, error=0) == [11]


# TRACKING ROOM

def test_room_known_answer_and_sign():
    ends = {3: (3.8 * GHZ, 4.4 * GHZ)}
    assert vco.room_pct(ends, 3, 4.0 * GHZ) == pytest.approx(5.0)
    assert vco.room_pct(ends, 3, 4.3 * GHZ) == pytest.approx(0.1 / 4.3 * 100)
    assert vco.room_pct(ends, 3, 4.6 * GHZ) == pytest.approx(-0.2 / 4.6 * 100)


def test_room_from_one_end():
    assert vco.room_pct({3: (3.8 * GHZ, None)}, 3, 3.7 * GHZ) == pytest.approx(-0.1 / 3.7 * 100)
    assert vco.room_pct({3: (None, 4.4 * GHZ)}, 3, 4.6 * GHZ) == pytest.approx(-0.2 / 4.6 * 100)
    with pytest.raises(BenchError):
        vco.room_pct({3: (None, None)}, 3, 4.0 * GHZ)
    with pytest.raises(BenchError):
        vco.room_pct({3: (4.4 * GHZ, 3.8 * GHZ)}, 3, 4.0 * GHZ)


def test_end_codes_keep_both_ends_near_the_centre():
    held = {5: {4.0 * GHZ}, 6: {4.0 * GHZ}, 7: {4.0 * GHZ, 3.5 * GHZ}, 8: {4.0 * GHZ}}
    centres = {5: (4.3 * GHZ, True), 6: (3.7 * GHZ, True), 7: (3.75 * GHZ, True), 8: (4.1 * GHZ, False)}
    codes = vco.end_codes(held, centres)
    # band 5 sits above the target, so its zero-code end is the nearer; band 6 the other way
    assert codes[5] == {0} and codes[6] == {vco.DAC_FULL}
    # band 7 lies between its two targets, and band 8's predicted centre is too near to choose
    assert codes[7] == {0, vco.DAC_FULL} and codes[8] == {0, vco.DAC_FULL}
    assert vco.end_codes({8: {4.0 * GHZ}}, {8: (4.1 * GHZ, True)})[8] == {0}
    with pytest.raises(vco.MissingBands):
        vco.end_codes({9: {4.0 * GHZ}}, centres)


def test_track_room_known_answer():
    centres, ends, targets = tracking_case()
    worst, per_target = vco.track_room(centres, ends, targets)
    # the search reads high at -40 C and keeps band 10, whose top is 0.2 GHz under the target at 125 C
    assert worst["room"] == pytest.approx(-5.0)
    assert (worst["modulus"], worst["band"], worst["picked_at"], worst["room_at"]) == (16, 10, -40, 125)
    assert per_target[16]["room"] == pytest.approx(-5.0)


def test_track_room_leaves_out_the_search_temperature():
    centres, ends, targets = tracking_case()
    # band 14 is kept only at 125 C; a poor range there does not count, only at -40 and 25 C
    ends[125][14] = (4.5 * GHZ, 5.0 * GHZ)
    worst, _ = vco.track_room(centres, ends, targets)
    assert worst["room"] == pytest.approx(-5.0)
    ends[-40][14] = (4.5 * GHZ, 5.0 * GHZ)
    worst, _ = vco.track_room(centres, ends, targets)
    assert worst["room"] == pytest.approx(-12.5)
    assert (worst["band"], worst["picked_at"], worst["room_at"]) == (14, 125, -40)


def test_track_room_without_the_count_error_misses_the_worst_band():
    centres, ends, targets = tracking_case()
    true_picks = {temp: vco.pick(table, targets[16]) for temp, table in centres.items()}
    assert true_picks == {-40: 11, 25: 12, 125: 14}
    least = min(vco.room_pct(ends[temp], band, targets[16]) for picked, band in true_picks.items() for temp in ends
                if temp != picked)
    assert least == pytest.approx(-2.5)


def test_track_room_takes_the_other_count_sign_when_it_is_worse():
    centres, ends, targets = tracking_case()
    # band 13 is kept at 25 C only when the search reads low; put its range far above the target at 125 C
    ends[125][13] = (4.36 * GHZ, 4.90 * GHZ)
    worst, _ = vco.track_room(centres, ends, targets)
    assert worst["room"] == pytest.approx(-9.0)
    assert (worst["band"], worst["picked_at"], worst["room_at"]) == (13, 25, 125)


def test_track_room_target_outside_every_band_is_negative():
    centres = {temp: {0: 3.0 * GHZ, 1: 2.9 * GHZ} for temp in (-40, 25, 125)}
    ends = {temp: {0: (2.8 * GHZ, 3.2 * GHZ), 1: (2.7 * GHZ, 3.1 * GHZ)} for temp in (-40, 25, 125)}
    worst, _ = vco.track_room(centres, ends, {16: 4.0 * GHZ})
    assert worst["band"] == 0
    assert worst["room"] == pytest.approx(-20.0)


def test_track_room_missing_band_fails():
    centres, ends, targets = tracking_case()
    del ends[-40][12]
    with pytest.raises(BenchError):
        vco.track_room(centres, ends, targets)
    centres, ends, targets = tracking_case()
    del centres[25][13]
    with pytest.raises(vco.MissingBands) as missing:
        vco.track_room(centres, ends, targets)
    assert missing.value.temp == 25 and missing.value.bands == [13]
    centres, ends, targets = tracking_case()
    del ends[125]
    with pytest.raises(BenchError):
        vco.track_room(centres, ends, targets)
    centres, ends, targets = tracking_case()
    with pytest.raises(BenchError):
        vco.track_room({25: centres[25]}, {25: ends[25]}, targets)


def test_needed_centres_names_the_gaps():
    centres, _, targets = tracking_case()
    assert vco.needed_centres(centres[25], targets) == []
    del centres[25][13]
    assert vco.needed_centres(centres[25], targets) == [13]


def test_zone_holds_every_band_near_a_target_and_one_beyond():
    predicted = {band: 6.0 * GHZ * 0.97 ** band for band in range(32)}
    chosen = vco.zone(predicted, {16: 4.0 * GHZ}, margin=0.0)
    inside = [band for band in range(32) if 3.9375 * GHZ <= predicted[band] <= 4.0625 * GHZ]
    assert inside and chosen == list(range(inside[0] - 1, inside[-1] + 2))
    assert vco.needed_centres({band: predicted[band] for band in chosen}, {16: 4.0 * GHZ}) == []


# RANGE, GAINS AND DRIFT

def test_worse_range_in_either_order():
    assert vco.worse_range({-40: 2.7, 125: 3.3}, {-40: 6.1, 125: 6.9}) == (3.3, 125, 6.1, -40)
    assert vco.worse_range({-40: 3.3, 125: 2.7}, {-40: 6.9, 125: 6.1}) == (3.3, -40, 6.1, 125)
    with pytest.raises(BenchError):
        vco.worse_range({}, {25: 6.0})


def test_gain_known_answer_and_sign():
    # 0.30 to 0.40 V moves 3.9 to 4.1 GHz: 2 GHz/V
    assert vco.gain(0.30, 0.40, 3.9 * GHZ, 4.1 * GHZ) == pytest.approx(2.0 * GHZ)
    assert vco.gain(0.40, 0.30, 3.9 * GHZ, 4.1 * GHZ) == pytest.approx(-2.0 * GHZ)
    with pytest.raises(BenchError):
        vco.gain(0.35, 0.35, 3.9 * GHZ, 4.1 * GHZ)


def test_drift_known_answer():
    assert vco.drift_pct(4.0, 5.0) == pytest.approx(1.0 / 4.5 * 100)
    assert vco.drift_pct(5.0, 4.0) == pytest.approx(-1.0 / 4.5 * 100)


def test_start_offset_known_answer_and_sign():
    t = np.linspace(0, 130e-9, 1301)
    settled = 0.2495
    above = settled + 2e-4 * np.exp(-t / 50e-9)
    # 0.2 mV decays by exp(-2.36) in 118 ns
    assert vco.start_offset(t, above, 118e-9, settled) == pytest.approx(1.888e-5, rel=1e-3)
    assert vco.start_offset(t, 2 * settled - above, 118e-9, settled) == pytest.approx(1.888e-5, rel=1e-3)
    assert vco.start_offset(t, above, 59e-9, settled) == pytest.approx(2e-4 * math.exp(-59 / 50), rel=1e-3)


def test_start_offset_refuses_a_release_outside_the_run_or_a_bad_input():
    t = np.linspace(0, 100e-9, 101)
    pfeed = np.full_like(t, 0.25)
    with pytest.raises(MeasureError):
        vco.start_offset(t, pfeed, 118e-9, 0.25)
    with pytest.raises(MeasureError):
        vco.start_offset(t, pfeed[:-1], 50e-9, 0.25)
    with pytest.raises(MeasureError):
        vco.start_offset(t, pfeed, 50e-9, float("nan"))
    pfeed[10] = np.nan
    with pytest.raises(MeasureError):
        vco.start_offset(t, pfeed, 50e-9, 0.25)


def test_release_error_removes_the_preset_error():
    # pfeed follows 1.2% of vring's moves; the release leaves -0.08 mV, the preset was 5 mV low
    coupling, error, preset = 0.012, -0.08e-3, 0.455
    vrings = np.array([0.460, 0.487])
    offsets = error + coupling * (vrings - preset)
    found, slope = vco.release_error(offsets, vrings, preset)
    assert found == pytest.approx(error, abs=1e-9)
    assert slope == pytest.approx(coupling)
    with pytest.raises(BenchError):
        vco.release_error([1e-4], [0.46], preset)
    with pytest.raises(BenchError):
        vco.release_error([1e-4, 2e-4], [0.46, 0.46], preset)


# SEQUENCE AND WINDOWS

def test_band_settle_grows_with_the_capacitance_switched():
    assert vco.band_settle(6, 7) == 1
    assert vco.band_settle(3, 4) == 2
    assert vco.band_settle(7, 8) == 3
    assert vco.band_settle(15, 16) == 4
    assert vco.band_settle(16, 15) == 4


def test_sweep_visits_every_band_once_with_its_settle():
    plan = vco.sweep(range(32), 0)
    assert [w["band"] for w in plan] == list(range(32))
    assert all(w["code"] == 0 for w in plan)
    assert plan[0]["settle"] == vco.FIRST_SETTLE
    assert [plan[band]["settle"] for band in (1, 2, 4, 8, 16)] == [1, 1, 2, 3, 4]
    plan = vco.sweep({9, 6, 8, 7}, vco.DAC_CENTRE)
    assert [(w["band"], w["settle"]) for w in plan] == [(6, vco.FIRST_SETTLE), (7, 1), (8, 3), (9, 1)]


def test_state_table_holds_each_window_for_its_periods_then_done():
    plan = [vco.window(5, 0, 2), vco.window(6, vco.DAC_FULL, 1, fine=-1)]
    lines = vco.state_table(plan).splitlines()
    assert len(lines) == 2 * (3 + 2 + 1)
    first, last = lines[0].split(), lines[-1].split()
    assert first[1:6] == ["1s", "0s", "1s", "0s", "0s"] and first[-5] == "0s"
    lines_end = 6 + len(vco.dac_lines.NAMES)
    assert last[1:6] == ["0s", "1s", "1s", "0s", "0s"] and last[6:lines_end] == ["1s"] * len(vco.dac_lines.NAMES)
    assert last[lines_end:lines_end + 4] == ["0s", "1s", "1s", "1s"] and last[-1] == "5"
    assert all(line.split()[-4] == "0s" for line in lines[:-2])


def ring_run(frequencies, lengths, step=1e-12, lag=15e-12):
    """A ckp - ckn waveform whose frequency changes at its rising zero crossings, with a sequencer boundary
    lag after each window's last crossing, and a little more run after the last."""
    offset = 0.5 / (2 * math.pi)
    phase, t, times, values, boundaries = 0.0, 0.0, [], [], []
    count, index, end = 0, 0, None
    while end is None or t < end:
        times.append(t)
        values.append(0.3 * math.sin(2 * math.pi * (phase - offset)))
        before = phase
        phase += frequencies[min(index, len(lengths) - 1)] * step
        t += step
        if end is None and math.floor(phase - offset) > math.floor(before - offset):
            count += 1
            if count == sum(lengths[:index + 1]):
                boundaries.append(t + lag)
                index += 1
                if index == len(lengths):
                    end = t + 2 * lag
    return np.array(times), np.array(values), np.array(boundaries)


def test_windows_give_each_window_its_own_frequency():
    plan = [vco.window(0, 0, 3), vco.window(1, 0, 2), vco.window(2, 0, 3)]
    frequencies = [4.0 * GHZ, 5.0 * GHZ, 3.0 * GHZ]
    t, v, boundaries = ring_run(frequencies, [4, 3, 4])
    edges = vco.ring_edges(t, v)
    spans = vco.window_edges(edges, boundaries, plan)
    found = [vco.period_figures(span) for span in spans]
    assert [f for f, _ in found] == pytest.approx(frequencies, rel=1e-3)
    assert all(change < 0.1 for _, change in found)


def test_windows_refuse_a_wrong_count_or_a_missing_boundary():
    plan = [vco.window(0, 0, 3), vco.window(1, 0, 2), vco.window(2, 0, 3)]
    t, v, boundaries = ring_run([4.0 * GHZ, 5.0 * GHZ, 3.0 * GHZ], [4, 3, 4])
    edges = vco.ring_edges(t, v)
    with pytest.raises(MeasureError):
        vco.window_edges(edges, boundaries[:-1], plan)
    with pytest.raises(MeasureError):
        vco.window_edges(edges, boundaries, [vco.window(0, 0, 3), vco.window(1, 0, 3), vco.window(2, 0, 3)])
    with pytest.raises(MeasureError):
        vco.window_edges(edges, boundaries[::-1], plan)


def test_ring_edges_ignore_a_wiggle_inside_the_hysteresis():
    t = np.linspace(0, 1e-9, 2001)
    v = 0.3 * np.sin(2 * np.pi * 4e9 * t - 0.5)
    clean = vco.ring_edges(t, v)
    wiggle = v + np.where((t > 0.1e-9) & (t < 0.12e-9), 0.2, 0.0) * (v > -0.04) * (v < 0.0)
    assert clean.size == 4
    assert np.allclose(vco.ring_edges(t, wiggle), clean)


def test_period_figures_known_answer_and_change():
    frequency, change = vco.period_figures([0.0, 250e-12, 500e-12])
    assert frequency == pytest.approx(4.0 * GHZ) and change == pytest.approx(0.0)
    frequency, change = vco.period_figures([0.0, 250e-12, 500.5e-12])
    assert frequency == pytest.approx(1 / 250.5e-12) and change == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        vco.period_figures([0.0, 250e-12])
    with pytest.raises(MeasureError):
        vco.period_figures([0.0, 250e-12, 200e-12])


def test_decoded_reads_the_pins():
    t = np.array([0.0, 1e-9])
    table = {"time": t}
    for bit in range(5):
        table[f"v(band{bit})"] = np.full(2, 0.7 * ((19 >> bit) & 1))
    table["v(dac0)"], table[f"v({vco.CENTRE_LINE})"] = np.zeros(2), np.full(2, 0.7)
    assert vco.decoded(table, 0.5e-9, 0.7) == (19, vco.DAC_CENTRE)
    table["v(dac0)"] = np.full(2, 0.7)
    assert vco.decoded(table, 0.5e-9, 0.7) == (19, vco.DAC_FULL)
    table[f"v({vco.CENTRE_LINE})"] = np.zeros(2)
    assert vco.decoded(table, 0.5e-9, 0.7) == (19, None)


class _Windows:
    def __init__(self, change, feed=1e-5):
        self.feed_errors = [(feed, "run", 0)]
        self.settle_errors = [(0.01, "run", 1), (change, "run", 2)]
        self.runs = ["run"]


def test_close_fails_an_unsettled_window():
    with pytest.raises(BenchError):
        vco.close(_Windows(0.3), 0.0)
    vco.close(_Windows(0.03), 0.0)


def test_close_notes_a_window_far_below_the_reversal_of_a_broken_bank(capsys):
    vco.close(_Windows(0.3), 0.0, reversal=40.0)
    assert "under a tenth" in capsys.readouterr().out
    with pytest.raises(BenchError):
        vco.close(_Windows(0.3), 0.0, reversal=2.0)
    with pytest.raises(BenchError):
        vco.close(_Windows(0.03, feed=0.5e-3), 0.0, reversal=40.0)
