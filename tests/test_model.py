import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import model  # noqa: E402
import qgen  # noqa: E402
from common import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
T = model.T_REF


# FITS

def test_bands_recovered_from_bank_capacitances():
    weights = [2.0e-10, 3.0e-12, 6.0e-12, 12.5e-12, 24.0e-12, 50.0e-12]
    truth = [1 / (weights[0] + np.dot(weights[1:], loop.bits(band, 5))) for band in range(32)]
    points = [(band, truth[band]) for band in model.FIT_BANDS + model.CHECK_BANDS]
    table, error = model.fit_bands(points)
    assert error < 1e-9
    assert table[17] == pytest.approx(truth[17], rel=1e-9)
    assert table[31] == pytest.approx(truth[31], rel=1e-9)


def test_bands_that_rise_with_the_code_are_refused():
    points = [(band, 3e9 * 1.035 ** band) for band in model.FIT_BANDS + model.CHECK_BANDS]
    with pytest.raises(MeasureError):
        model.fit_bands(points)


def test_bands_need_every_bank():
    with pytest.raises(MeasureError):
        model.fit_bands([(band, 4e9) for band in (0, 1, 2, 3, 5, 6)])


def test_kf_is_the_slope_over_the_centre():
    centre = dict(f=4.0e9, fine=0.0)
    low, high = dict(f=3.98e9, fine=-0.01), dict(f=4.02e9, fine=0.01)
    assert model.fit_kf(centre, low, high) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(MeasureError):
        model.fit_kf(centre, high, low | dict(fine=0.02))


def dac_case(curvature=0.0):
    codes = model.dac_sweep_codes()
    currents = {code: 500e-6 * (1 - code / 2047) for code in codes}

    def frequency(sink):
        change = sink - currents[1024]
        return 4.0e9 - 1.5e12 * change + curvature * change ** 2

    windows = [dict(code=code, f=frequency(500e-6 * (1 - code / 2047)), vring=0.47) for code in (512, 1024, 1536)]
    return windows, currents


def test_dac_transfer_of_a_linear_dac():
    windows, currents = dac_case()
    relative, slope = model.fit_dac(windows, currents)
    assert slope == pytest.approx(-1.5e12, rel=1e-6)
    assert relative[1024] == pytest.approx(0.0, abs=1e-12)
    step = 500e-6 / 2047 * 1.5e12 / 4.0e9
    assert relative[1025] == pytest.approx(step, rel=1e-3)
    assert relative[0] == pytest.approx(-1024 * step, rel=1e-3)


def test_dac_transfer_needs_its_end_codes():
    windows, currents = dac_case()
    del currents[2047]
    with pytest.raises(MeasureError):
        model.fit_dac(windows, currents)


def test_dac_transfer_that_falls_with_the_code_is_refused():
    windows, currents = dac_case()
    windows = [dict(point, f=8e9 - point["f"]) for point in windows]
    with pytest.raises(MeasureError):
        model.fit_dac(windows, currents)


def test_detector_fit_finds_zero_slope_and_threshold():
    skews = np.array(model.SKEWS)
    charges = 160e-6 * (skews - 2e-12)
    decisions = [1 if skew < -1.5e-12 else 0 for skew in skews]
    widths = [70e-12] * len(skews)
    fit = model.detector_fit(skews, charges, decisions, widths)
    assert fit["zero"] == pytest.approx(2e-12, abs=1e-15)
    assert fit["slope"] == pytest.approx(160e-6, rel=1e-9)
    assert fit["threshold"] == pytest.approx(-1.5e-12, abs=1e-15)
    assert fit["reset"] == pytest.approx(70e-12)


def test_detector_fit_refuses_a_swapped_sign():
    skews = np.array(model.SKEWS)
    with pytest.raises(MeasureError):
        model.detector_fit(skews, -160e-6 * skews, [int(skew < 0) for skew in skews], [70e-12] * len(skews))
    with pytest.raises(MeasureError):
        model.detector_fit(skews, 160e-6 * skews, [int(skew > 0) for skew in skews], [70e-12] * len(skews))


def test_detector_fit_refuses_a_decision_that_chatters():
    skews = np.array(model.SKEWS)
    decisions = [1, 1, 0, 1, 0, 0, 0, 0]
    with pytest.raises(MeasureError):
        model.detector_fit(skews, 160e-6 * skews, decisions, [70e-12] * len(skews))


def test_feed_settling():
    t = np.linspace(0, 4.2e-6, 4201)
    release = 0.118e-6
    current = np.where(t < release, 3.0e-3, 3.0e-3 - 15e-6 * (1 - np.exp(-(t - release) / 1.2e-6)))
    fit = model.feed_fit(t, current, release, 3.0e-3, 3.0e-3 - 15e-6)
    assert fit["release"] == pytest.approx(-15e-6 * (1 - math.exp(-model.FEED_SKIP / 1.2e-6)), abs=5e-9)
    assert fit["final"] == pytest.approx(-15e-6, rel=1e-9)
    assert fit["tau"] == pytest.approx(1.2e-6, rel=2e-3)


def feed_after_step(step, final, tau, release=0.118e-6, held=3.0e-3, bump=0.0):
    """Held current, a step as settle falls (over 1 ns), then one exponential to final, with a bump that
    rises and falls within a microsecond."""
    t = np.linspace(0, release + 4e-6, 41181)
    after = np.maximum(t - release - 1e-9, 0)
    settling = held + step * np.exp(-after / tau) + final * (1 - np.exp(-after / tau))
    settling += bump * (np.exp(-after / 0.3e-6) - np.exp(-after / 0.05e-6))
    edge = held + step * np.clip((t - release) / 1e-9, 0, 1)
    return t, np.where(t - release - 1e-9 >= 0, settling, edge)


@pytest.mark.parametrize("step, final, tau", [(5e-6, -2e-6, 4e-6), (-5e-6, 2e-6, 4e-6), (0.5e-6, -8e-6, 17e-6)])
def test_feed_fit_starts_past_the_settle_edge(step, final, tau):
    # a step against the later drift broke a fit whose first point fell on the edge
    t, current = feed_after_step(step, final, tau)
    fit = model.feed_fit(t, current, 0.118e-6, 3.0e-3, 3.0e-3 + final)
    assert fit["tau"] == pytest.approx(tau, rel=2e-3)
    assert fit["final"] == pytest.approx(final, rel=1e-9)
    assert fit["release"] == pytest.approx(step + (final - step) * (1 - math.exp(-4e-9 / tau)), abs=0.002 * abs(step))


def test_feed_fit_takes_its_end_from_the_free_point():
    # a time constant four times the run: the fit of the run alone would miss its end by tens of percent
    t, current = feed_after_step(0.0, -8e-6, 17e-6, bump=0.1e-6)
    fit = model.feed_fit(t, current, 0.118e-6, 3.0e-3, 3.0e-3 - 8e-6)
    assert fit["final"] == pytest.approx(-8e-6, rel=1e-9)
    assert fit["tau"] == pytest.approx(17e-6, rel=0.1)


def test_feed_fit_refuses_a_current_that_moves_away_from_its_free_value():
    t = np.linspace(0, 4.2e-6, 4201)
    current = 3.0e-3 + 1e-6 * np.maximum(t - 0.118e-6, 0) / 1e-6
    with pytest.raises(MeasureError):
        model.feed_fit(t, current, 0.118e-6, 3.0e-3, 3.0e-3 - 5e-6)


def test_feed_run_too_short_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        model.feed_fit(t, np.full_like(t, 3e-3), 0.118e-6, 3e-3, 3e-3)


def test_feed_fit_refuses_a_garbled_current():
    t = np.linspace(0, 4.2e-6, 4201)
    current = np.full_like(t, 3e-3)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        model.feed_fit(t, current, 0.118e-6, 3e-3, 3e-3)
    with pytest.raises(MeasureError):
        model.feed_fit(t, np.full_like(t, 3e-3), 0.118e-6, 3e-3, -1.0)


def test_feed_run_steps_finely_through_the_bias_wait(tmp_path):
    # the filter's fast settle in reset takes tens of ns, so a coarse step misreads it by tenths of a mV
    setup = Place(tmp_path)
    setup.corner, setup.header, setup.netlist, setup.vdd = "tt", tmp_path / "header.spice", tmp_path / "cells.spice", 0.7
    line = next(line for line in model.feed_deck(setup, "feed.txt").splitlines() if line.startswith("tran "))
    words = line.split()
    assert float(words[2]) == pytest.approx(model.RESET_RELEASE + model.BIAS_WAIT + model.FEED_RUN, rel=1e-5)
    assert words[5] == "uic" and float(words[4]) <= model.BIAS_WAIT / 100


def test_fine_shift_is_referred_to_vfine(tmp_path, monkeypatch):
    # a 10 mV step of vfine moves the gm cell's current by 12 uA; the enabled pump moves it by 1.2 uA at N = 13
    # and by 0.12 uA more for each N above
    setup = Place(tmp_path)
    setup.corner, setup.vdd, setup.netlist = "tt", 0.7, tmp_path / "cells.spice"
    setup.netlist.write_text("".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp"))))
    seen = {}

    def points(setup, name, title, circuit, points):
        seen["circuit"], seen["points"] = circuit, points
        return [-1.0e-3, -1.012e-3] + [-1.0e-3 - 1.2e-6 - 0.12e-6 * index for index in range(len(model.MODULI))]

    monkeypatch.setattr(model.decks, "operating_points", points)
    shifts = model.fine_shifts(setup, 0.466)
    assert shifts[13] == pytest.approx(1.0e-3) and shifts[19] == pytest.approx(1.6e-3)
    assert "Vpin vring 0 0.466" in seen["circuit"] and any(line.startswith("xvco ") for line in seen["circuit"].splitlines())
    assert seen["points"][1][0][-1] == ("vstep", -model.FINE_STEP)
    monkeypatch.setattr(model.decks, "operating_points", lambda *args: [-1.0e-3] * (2 + len(model.MODULI)))
    with pytest.raises(BenchError):
        model.fine_shifts(setup, 0.466)


def test_divider_duty_from_edges():
    ck = np.arange(0, 200) * 0.25e-9
    windows, rises, falls = [], [], []
    for index, modulus in enumerate((13, 16)):
        base = index * 100
        for period in range(3):
            start = ck[base + period * modulus]
            rises.append(start)
            falls.append(ck[base + period * modulus + 8])
        windows.append((modulus, ck[base], ck[base + 3 * modulus - 1] + 1e-12))
    duties = model.divider_fit(windows, ck, np.array(rises), np.array(falls))
    assert duties[13] == pytest.approx(8 / 13)
    assert duties[16] == pytest.approx(8 / 16)
    with pytest.raises(MeasureError):
        model.divider_fit([(14, windows[0][1], windows[0][2])], ck, np.array(rises), np.array(falls))


# LANE

def lane_case():
    """The quadrature bench's results for a lane whose skew is 0.2, -0.8 and -3.6 degrees at dcc 0, 32 and 63 on
    the replay and -1.0 at the mid codes, and whose theta is 76, 91 and 104 degrees on the copies and 90 on the lane."""
    skews = (0.2, -0.8, -3.6)
    points = [(0.5, 76.0), (0.5, 91.0), (0.5, 104.0)]
    untrimmed = dict(skew=-1.0, theta=90.0)
    trips = {"chop0": (-0.09, 0), "chop1": (0.12, 1), "quad": (89.9, 1)}
    # spacings 90.3, 89.5, 91.3 and 88.9 degrees: ck0 to ck90 less ck180 to ck270 is the lane's -1.0
    rise_errors = [0.3, -0.5, 1.3, -1.1]
    return skews, points, untrimmed, trips, rise_errors


def test_lane_fit_from_the_quadrature_bench_tables():
    skews, points, untrimmed, trips, rise_errors = lane_case()
    skew_table, theta_table = qgen.model_tables(skews, points, untrimmed)
    fit = model.lane_fit(skew_table, theta_table, trips, rise_errors)
    assert fit["skew_dcc32"] == pytest.approx(-1.0)
    assert fit["skew_step_low"] == pytest.approx(-1.0 / 32)
    assert fit["skew_step_high"] == pytest.approx(-2.8 / 31)
    assert fit["theta_dly32"] == pytest.approx(90.0)
    assert fit["theta_step_low"] == pytest.approx(15.0 / 32)
    assert fit["theta_step_high"] == pytest.approx(13.0 / 31)
    assert (fit["skew_trip0"], fit["duty_above0"]) == (pytest.approx(-0.09), 0)
    assert (fit["skew_trip1"], fit["duty_above1"]) == (pytest.approx(0.12), 1)
    assert (fit["quad_trip"], fit["quad_above"]) == (pytest.approx(89.9), 1)
    assert (fit["spacing1"], fit["spacing3"]) == (pytest.approx(89.5), pytest.approx(88.9))
    for dcc in (0, 7, 32, 45, 63):
        for dly in (0, 20, 32, 63):
            _, skew, theta = model.lane_spacings(fit, dcc, dly)
            assert skew == pytest.approx(skew_table[dcc], abs=1e-9)
            assert theta == pytest.approx(theta_table[dly], abs=1e-9)


def test_lane_spacings_at_the_mid_codes_are_the_lane_run():
    skews, points, untrimmed, trips, rise_errors = lane_case()
    fit = model.lane_fit(*qgen.model_tables(skews, points, untrimmed), trips, rise_errors)
    spacings, _, _ = model.lane_spacings(fit, 32, 32)
    assert spacings == pytest.approx([90.3, 89.5, 91.3, 88.9, 90.0, 90.0])
    # dcc 0 raises the skew by 1 degree, half on ck0 to ck90 and half off ck180 to ck270
    spacings, skew, theta = model.lane_spacings(fit, 0, 63)
    assert skew == pytest.approx(0.0) and theta == pytest.approx(103.0)
    assert spacings == pytest.approx([90.8, 89.5, 90.8, 88.9, 103.0, 77.0])


@pytest.mark.parametrize("spoil", ["trip_missing", "decision_two", "table_short", "table_nan", "table_curved",
                                   "spacings_unequal", "spacings_missing"])
def test_lane_fit_refuses_a_missing_or_garbled_input(spoil):
    skews, points, untrimmed, trips, rise_errors = lane_case()
    skew_table, theta_table = qgen.model_tables(skews, points, untrimmed)
    if spoil == "trip_missing":
        del trips["quad"]
    elif spoil == "decision_two":
        trips["chop1"] = (0.12, 2)
    elif spoil == "table_short":
        skew_table = skew_table[:63]
    elif spoil == "table_nan":
        theta_table[5] = float("nan")
    elif spoil == "table_curved":
        theta_table = [90.0 + 0.01 * (code - 32) ** 2 for code in range(64)]
    elif spoil == "spacings_unequal":
        rise_errors = [0.3, -0.5, 1.3, -0.1]
    else:
        rise_errors = rise_errors[:3]
    with pytest.raises(MeasureError):
        model.lane_fit(skew_table, theta_table, trips, rise_errors)


def test_fit_with_part_of_the_lane_is_not_written(tmp_path):
    fit = round_fit()
    del fit["spacing3"]
    with pytest.raises(BenchError):
        model.write_fit(tmp_path / "fit.txt", fit)


def test_lane_run_reuses_the_quadrature_bench_at_50_percent_and_n_16(tmp_path, monkeypatch):
    skews, points, untrimmed, trips, rise_errors = lane_case()
    calls = []

    class Lane:
        def __init__(self, setup):
            self.fallbacks = []
            self.last_table = "table"

        def trip_points(self, modulus):
            calls.append(("trip_points", modulus))
            return trips

        def character(self, duty_in, modulus):
            calls.append(("character", duty_in, modulus))
            return points

        def run_lane(self, name, duty_in, dcc, dly, modulus):
            calls.append(("run_lane", duty_in, dcc, dly, modulus))
            return untrimmed | dict(rise_errors=rise_errors)

        def trim_skews(self, table, modulus):
            calls.append(("trim_skews", table, modulus))
            return skews

    monkeypatch.setattr(model.lane, "Lane", Lane)
    fit, report = model.lane_run(Place(tmp_path))
    assert calls == [("trip_points", 16), ("character", 0.5, 16), ("run_lane", 0.5, 32, 32, 16),
                     ("trim_skews", "table", 16)]
    assert fit["skew_step_high"] == pytest.approx(-2.8 / 31) and fit["theta_dly32"] == pytest.approx(90.0)
    assert report["skews"] == skews


# JITTER TRANSFER

def test_transfer_of_a_known_gain_and_delay():
    start, bin_ = 100, 16
    k = np.arange(start + model.PM_SKIP + model.PM_LENGTH + 10)
    grid = k * T + T / 2
    phase = 1e-12 * np.sin(2 * math.pi * bin_ * (k - start) / model.PM_LENGTH) * (k >= start)
    refs = grid + phase
    # div follows at half the amplitude, one cycle late, with a fixed skew
    delayed = np.concatenate(([0.0], phase[:-1]))
    divs = grid + 0.5 * delayed + 3e-12
    h = model.transfer(refs, divs, start, bin_)
    assert abs(h) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(h) == pytest.approx(-2 * math.pi * bin_ / model.PM_LENGTH, abs=1e-3)


def test_transfer_needs_the_whole_segment():
    refs = np.arange(100) * T
    with pytest.raises(MeasureError):
        model.transfer(refs, refs, 50, 4)


def lowpass(frequencies, corner, damping=None):
    s = 1j * np.asarray(frequencies) / corner
    h = 1 / (1 + s) if damping is None else (1 + 2 * damping * s) / (1 + 2 * damping * s + s * s)
    return 20 * np.log10(np.abs(h))


def test_bandwidth_of_a_first_order_lowpass():
    frequencies = np.array(model.PM_BINS) / model.PM_LENGTH * model.F_REF
    assert model.bandwidth(frequencies, lowpass(frequencies, 5e6)) == pytest.approx(5e6, rel=0.03)
    assert model.peaking(lowpass(frequencies, 5e6)) == 0.0


def test_peaking_of_a_second_order_loop():
    # zeta 0.5: peak of 3.33 dB, -3 dB at 1.82 of the natural frequency
    frequencies = np.geomspace(0.2e6, 30e6, 60)
    gains = lowpass(frequencies, 3e6, damping=0.5)
    fine = lowpass(np.geomspace(0.2e6, 30e6, 5000), 3e6, damping=0.5)
    assert model.peaking(gains) == pytest.approx(float(np.max(fine)), abs=0.02)
    assert model.peaking(gains) == pytest.approx(3.33, abs=0.05)
    assert model.bandwidth(frequencies, gains) == pytest.approx(1.817 * 3e6, rel=0.02)


def test_bandwidth_out_of_the_measured_range_fails():
    frequencies = np.array([1e6, 2e6, 4e6])
    with pytest.raises(MeasureError):
        model.bandwidth(frequencies, [0.0, -0.5, -1.0])
    with pytest.raises(MeasureError):
        model.bandwidth(frequencies, [-4.0, -5.0, -6.0])
    with pytest.raises(MeasureError):
        model.bandwidth(frequencies, [0.0, float("nan"), -6.0])


def test_worst_bandwidth_in_both_orders():
    assert model.worst_bandwidth([3e6, 11e6]) == 11e6
    assert model.worst_bandwidth([11e6, 3e6]) == 11e6
    assert model.worst_bandwidth([2.5e6, 8e6]) == 2.5e6
    assert model.worst_bandwidth([8e6, 2.5e6]) == 2.5e6


# TRACES

def test_trace_is_read():
    run = model.read_trace(CASES / "model_trace_locked.txt")
    assert run["refs"].size == 3 and run["divs"].size == 3
    assert model.lock_time(run["states"], 10e-9) == pytest.approx(3.2e-6 - 10e-9)


def test_lock_time_needs_lock_and_done_together():
    states = [dict(t=2e-6, lock=True, done=False, fail=False), dict(t=2.5e-6, lock=False, done=True, fail=False),
              dict(t=2.9e-6, lock=True, done=True, fail=False)]
    assert model.lock_time(states, 0.0) == pytest.approx(2.9e-6)
    assert model.lock_time(states + [dict(t=3e-6, lock=True, done=True, fail=True)], 0.0) is None


def test_trace_without_its_end_fails():
    with pytest.raises(MeasureError):
        model.read_trace(CASES / "model_trace_cut.txt")


def test_garbled_trace_fails():
    with pytest.raises(MeasureError):
        model.read_trace(CASES / "model_trace_garbled.txt")


# THE MODEL ITSELF, ON A FIT WITH ROUND NUMBERS

ROUND_LANE = dict(skew_dcc32=-1.0, skew_step_low=-0.03, skew_step_high=-0.09, theta_dly32=92.0, theta_step_low=0.5,
                  theta_step_high=0.45, skew_trip0=-0.1, skew_trip1=-0.1, quad_trip=89.9, duty_above0=0, duty_above1=1,
                  quad_above=1, spacing1=89.5, spacing3=90.5)


def round_fit(kf_rel=0.5, icp=160e-6, rp=1600.0):
    return dict(band_hz=[6.2e9 * 0.965 ** band for band in range(32)],
                dac_rel=[(code - 1024) * 6.84e-5 for code in range(2048)],
                kf_rel=kf_rel, rp=rp, cp2=0.1e-12,
                i_up={m: icp * m / 16 for m in model.MODULI}, i_dn={m: icp * m / 16 for m in model.MODULI},
                vcm_shift={m: 0.0 for m in model.MODULI}, div_duty={m: 0.5 for m in model.MODULI},
                t_reset=60e-12, pfd_skew=0.0, bb_offset=0.0, bb_dead=0.0,
                feed_release=0.0, feed_final=0.0, feed_tau=1e-6, **ROUND_LANE)


class Place:
    def __init__(self, path):
        self.dir = path


needs_icarus = pytest.mark.tools("iverilog")


@needs_icarus
def test_phase_step_decays_by_alpha_each_cycle(tmp_path):
    fit = round_fit()
    model.write_fit(tmp_path / "fit.txt", fit)
    warm = model.warm_state(fit, 16)
    state = dict(modulus=16, band=warm["band"], code=warm["code"], fine=0.0, error=20e-12)
    # a wide detector jitter leaves the integral path nearly idle
    errors = model.trajectory(Place(tmp_path), tmp_path / "fit.txt", state, 12, sigma=20e-12)
    alpha = 0.5 * 160e-6 * 1600
    assert errors[0] == pytest.approx(20e-12, abs=0.5e-12)
    ratios = errors[4:8] / errors[3:7]
    # the start's frequency error is a few ppm, so the decay follows 1 - alpha closely
    assert np.all(np.abs(ratios - (1 - alpha)) < 0.03)


@needs_icarus
def test_proportional_bandwidth_against_alpha(tmp_path):
    fit = round_fit()
    model.write_fit(tmp_path / "fit.txt", fit)
    frequencies, gains, _ = model.response(Place(tmp_path), tmp_path / "fit.txt", fit, 16, 20e-12)
    alpha = 0.5 * 160e-6 * 1600
    # a first-order loop that removes alpha of the error each cycle: -3 dB where
    # cos(w T) = (1 + (1 - alpha)^2 - 2 alpha^2) / (2 (1 - alpha))
    exact = math.acos((1 + (1 - alpha) ** 2 - 2 * alpha ** 2) / (2 * (1 - alpha))) / (2 * math.pi * T)
    assert model.bandwidth(frequencies, gains) == pytest.approx(exact, rel=0.08)
    assert exact == pytest.approx(alpha / (2 * math.pi * T), rel=0.1)
    assert model.peaking(gains) < 0.3


@needs_icarus
def test_fit_with_an_entry_missing_stops_the_model(tmp_path):
    fit = round_fit()
    model.write_fit(tmp_path / "fit.txt", fit)
    text = (tmp_path / "fit.txt").read_text().replace("kf_rel 0", "kf_rel_typo 0")
    (tmp_path / "fit.txt").write_text(text)
    with pytest.raises(BenchError):
        model.trajectory(Place(tmp_path), tmp_path / "fit.txt", dict(modulus=16, band=12, code=868, fine=0.0,
                                                                    error=0.0), 4)


@needs_icarus
def test_fit_of_one_modulus_runs_at_that_modulus_only(tmp_path):
    fit = round_fit()
    for name in ("i_up", "i_dn", "vcm_shift", "div_duty"):
        fit[name] = {16: fit[name][16]}
    model.write_fit(tmp_path / "fit.txt", fit)
    assert "i_up 13 " not in (tmp_path / "fit.txt").read_text()
    state = dict(modulus=16, band=12, code=868, fine=0.0, error=10e-12)
    assert model.trajectory(Place(tmp_path), tmp_path / "fit.txt", state, 4).size >= 4
    with pytest.raises(BenchError):
        model.trajectory(Place(tmp_path), tmp_path / "fit.txt", state | dict(modulus=17), 4)


@needs_icarus
def test_garbled_fit_stops_the_model(tmp_path):
    with pytest.raises(BenchError):
        model.trajectory(Place(tmp_path), CASES / "model_fit_garbled.txt", dict(modulus=16, band=12, code=868,
                                                                                fine=0.0, error=0.0), 4)


def test_fit_with_a_value_not_finite_is_not_written(tmp_path):
    with pytest.raises(BenchError):
        model.write_fit(tmp_path / "fit.txt", round_fit(kf_rel=float("nan")))


def test_warm_state_puts_the_ring_on_target():
    fit = round_fit()
    warm = model.warm_state(fit, 16)
    code = warm["code"] + warm["fraction"]
    assert 6.2e9 * 0.965 ** warm["band"] * (1 + (code - 1024) * 6.84e-5) == pytest.approx(4.0e9, rel=1e-9)


def test_warm_state_takes_the_pump_charge_at_the_detector_threshold():
    # div held 2 ps behind the PFD's zero leaves +Icp 2 ps a cycle, which the DAC must take back
    lagging = round_fit() | dict(bb_offset=2e-12)
    leading = round_fit() | dict(bb_offset=-2e-12)
    centre = model.warm_state(round_fit(), 16)
    shift = 0.5 * 160e-6 * 2e-12 * 1600 / T / 6.84e-5
    for fit, sign in ((lagging, -1), (leading, 1)):
        warm = model.warm_state(fit, 16)
        moved = warm["code"] + warm["fraction"] - centre["code"] - centre["fraction"]
        assert moved == pytest.approx(sign * shift, rel=1e-3)


def test_lock_offset_of_the_vcm_shift_and_the_threshold_charge():
    assert model.lock_offset(round_fit(), 16) == pytest.approx(0.0, abs=1e-12)
    # a 1 mV shift of the fine path, and div 2 ps behind the PFD's zero (+Icp 2 ps a cycle into Rp)
    shifted = round_fit() | dict(vcm_shift={m: 1e-3 for m in model.MODULI})
    assert model.lock_offset(shifted, 16) == pytest.approx(0.5e-3)
    charge = 0.5 * 160e-6 * 2e-12 * 1600 / T
    assert model.lock_offset(round_fit() | dict(bb_offset=2e-12), 16) == pytest.approx(charge)
    assert model.lock_offset(round_fit() | dict(bb_offset=-2e-12), 16) == pytest.approx(-charge)
    # N = 13 runs the pump at 13/16 of its current
    assert model.lock_offset(round_fit() | dict(bb_offset=2e-12), 13) == pytest.approx(charge * 13 / 16)
    with pytest.raises(KeyError):
        model.lock_offset(round_fit() | dict(vcm_shift={}), 16)


def test_transfer_of_a_pair_drops_what_both_runs_share():
    start, bin_ = 100, 16
    k = np.arange(start + model.PM_SKIP + model.PM_LENGTH + 10)
    grid = k * T + T / 2
    tone = 1e-12 * np.sin(2 * math.pi * bin_ * (k - start) / model.PM_LENGTH) * (k >= start)
    wander = 2e-12 * np.cos(2 * math.pi * bin_ * (k - start) / model.PM_LENGTH + 0.3)
    plus = (grid + tone, grid + 0.5 * tone + wander)
    minus = (grid - tone, grid - 0.5 * tone + wander)
    assert abs(model.transfer(*plus, start, bin_, minus)) == pytest.approx(0.5, rel=1e-3)
    assert abs(model.transfer(*plus, start, bin_)) > 1.5


def fit_scalars(path):
    return {words[0]: float(words[2]) for words in map(str.split, Path(path).read_text().splitlines()) if words[1] == "0"}


@needs_icarus
def test_cold_start_on_the_tt_fit_locks_and_holds(tmp_path):
    run = model.cold_start(Place(tmp_path), CASES / "model_fit_tt.txt", 13, model.detector_jitter(model.DETECTOR_JITTER, "tt"))
    time = model.lock_time(run["states"], model.RESET_RELEASE)
    assert time is not None and time < 4.5e-6
    assert not any(state["lol"] for state in run["states"])
    assert run["end"] == dict(order=0, frozen=0, lock=0, t=run["end"]["t"])
    # the lane's codes are those of the quadrature bench's calibration harness on the same characteristic
    fit = fit_scalars(CASES / "model_fit_tt.txt")
    skews = [model.lane_spacings(fit, code, 32)[1] for code in range(64)]
    thetas = [model.lane_spacings(fit, 32, code)[2] for code in range(64)]
    trips = {"chop0": (fit["skew_trip0"], int(fit["duty_above0"])), "chop1": (fit["skew_trip1"], int(fit["duty_above1"])),
             "quad": (fit["quad_trip"], int(fit["quad_above"]))}
    codes = qgen.calibrate(tmp_path, skews, thetas, trips)
    assert (run["states"][-1]["dcc"], run["states"][-1]["dly"]) == (codes["dcc"], codes["dly"])


@needs_icarus
def test_cold_start_calibrates_the_round_lane(tmp_path):
    # skew -1.0 - 0.03 (dcc - 32) meets its trip of -0.1 at dcc 2, theta 92 + 0.5 (dly - 32) meets 89.9 at 27.8
    model.write_fit(tmp_path / "fit.txt", round_fit())
    run = model.cold_start(Place(tmp_path), tmp_path / "fit.txt", 16, 2e-12)
    last = run["states"][-1]
    assert last["done"] and not last["fail"]
    assert abs(last["dcc"] - 2) <= 1 and last["dly"] in (27, 28)
    assert run["end"]["order"] == 0


@needs_icarus
@pytest.mark.parametrize("change", [dict(spacing1=185.0, spacing3=180.0), dict(theta_dly32=185.0, quad_trip=189.9)])
def test_phases_out_of_order_are_counted(tmp_path, change):
    # ck0 to ck90 at (-5 - 1) / 2 degrees, or ck2p to ck1n at -5 degrees
    model.write_fit(tmp_path / "fit.txt", round_fit() | change)
    run = model.cold_start(Place(tmp_path), tmp_path / "fit.txt", 16, 2e-12)
    assert run["end"]["order"] > 0


@needs_icarus
def test_cold_start_with_swapped_duty_senses_ends_at_a_code_end(tmp_path):
    # each chopped search then runs away from its trip
    model.write_fit(tmp_path / "fit.txt", round_fit() | dict(duty_above0=1, duty_above1=0))
    run = model.cold_start(Place(tmp_path), tmp_path / "fit.txt", 16, 2e-12)
    assert run["states"][-1]["dcc"] == 63 and any(state["fail"] for state in run["states"])


@needs_icarus
@pytest.mark.parametrize("entry, replacement, message", [("spacing3", "", "leaves an entry unset"),
                                                         ("duty_above1", "duty_above1 0 0.5", "must be 0 or 1")])
def test_fit_with_a_lane_entry_missing_or_garbled_stops_the_model(tmp_path, entry, replacement, message):
    model.write_fit(tmp_path / "fit.txt", round_fit())
    lines = [replacement if line.split()[0] == entry else line for line in (tmp_path / "fit.txt").read_text().splitlines()]
    (tmp_path / "fit.txt").write_text("\n".join(line for line in lines if line) + "\n")
    with pytest.raises(BenchError, match=message):
        model.trajectory(Place(tmp_path), tmp_path / "fit.txt", dict(modulus=16, band=12, code=868, fine=0.0, error=0.0), 4)


@needs_icarus
def test_fit_without_the_lane_serves_short_runs_only(tmp_path):
    fit = {name: value for name, value in round_fit().items() if name not in model.LANE_ENTRIES}
    model.write_fit(tmp_path / "fit.txt", fit)
    assert "skew_dcc32" not in (tmp_path / "fit.txt").read_text()
    state = dict(modulus=16, band=12, code=868, fine=0.0, error=10e-12)
    assert model.trajectory(Place(tmp_path), tmp_path / "fit.txt", state, 4).size >= 4
    with pytest.raises(BenchError, match="the fit has no lane"):
        model.cold_start(Place(tmp_path), tmp_path / "fit.txt", 16, 2e-12)


# DETECTOR JITTER TABLE

def test_detector_jitter_reads_the_corner(tmp_path):
    table = tmp_path / "jitter.txt"
    table.write_text("# generated\n# corner, ps\ntt 3.9632\nss 2.8365\nff 5.8350\n")
    assert model.detector_jitter(table, "ss") == pytest.approx(2.8365e-12)
    assert model.detector_jitter(table, "ff") == pytest.approx(5.835e-12)


def test_detector_jitter_fails_on_a_missing_corner(tmp_path):
    table = tmp_path / "jitter.txt"
    table.write_text("tt 3.9632\nff 5.8350\n")
    with pytest.raises(model.BenchError):
        model.detector_jitter(table, "ss")


def test_detector_jitter_fails_on_a_garbled_line(tmp_path):
    table = tmp_path / "jitter.txt"
    table.write_text("tt 3.96 ps\nss\n")
    with pytest.raises(model.BenchError):
        model.detector_jitter(table, "tt")


def test_detector_jitter_table_in_the_tree_has_every_corner():
    for corner in ("tt", "ss", "ff"):
        assert 0.1e-12 < model.detector_jitter(model.DETECTOR_JITTER, corner) < 20e-12


def test_detector_jitter_generator_takes_the_one_figure():
    import detector_jitter
    log = "rj_ps_n13 = 3.6\nsigma_detector_ps_n13 = 3.61\nsigma_detector_ps = 2.8365\nrj_ps = 3.64\n"
    assert detector_jitter.sigma_from_log(log) == pytest.approx(2.8365)
    with pytest.raises(ValueError):
        detector_jitter.sigma_from_log("rj_ps = 3.64\nsigma_detector_ps_n13 = 3.61\n")
    with pytest.raises(ValueError):
        detector_jitter.sigma_from_log("sigma_detector_ps = nan\n")
    with pytest.raises(ValueError):
        detector_jitter.sigma_from_log("sigma_detector_ps = 2.8\nsigma_detector_ps = 3.1\n")
