import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# WHITE NOISE THROUGH A KNOWN ISF

def test_white_source_matches_hajimiri_closed_form():
    # Gamma_rms = 0.5 and qmax = 10 fC, so s_rms = 5e13 rad/C; i^2/df = 1e-22 A^2/Hz; at 1 MHz
    # L = Gamma_rms^2 i^2 / (2 qmax^2 (2 pi 1e6)^2) = -84.99 dBc/Hz
    s_phi = noise.white_isf_phase_noise(0.5 / 10e-15, 1e-22, 1e6)
    assert 10 * math.log10(s_phi / 2) == pytest.approx(-84.99, abs=0.02)


def test_ring_coefficients_take_the_isf_rms_and_dc():
    coefficients = [2e13, 6e13, 0.0]  # s = 2e13 + 6e13 cos(phase)
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    samples = [("p1", phase, 1e-22, 1e-16) for phase in phases]
    white, flicker = noise.ring_coefficients(coefficients, samples)
    assert white == pytest.approx((2e13 ** 2 + 6e13 ** 2 / 2) * 1e-22, rel=1e-3)
    assert flicker == pytest.approx(2e13 ** 2 * 1e-16, rel=1e-3)
    every = [(node, phase, 1e-22, 1e-16) for node in noise.RING_NODES for phase in phases]
    eight, _ = noise.ring_coefficients(coefficients, every)
    assert eight == pytest.approx(8 * white, rel=1e-9)


def test_node_residuals_about_the_fitted_isf():
    coefficients = [1e13, 3e13, 0.0]  # rms sqrt(1e26 + 4.5e26)
    samples = [dict(node=node, phase=phase, sensitivity=noise.isf_value(coefficients, [phase])[0]
                    + (1e12 if node == "ckn" else 0.0))
               for node in noise.RING_NODES for phase in (0.3, 1.9, 4.0)]
    residuals = noise.node_residuals(coefficients, samples)
    assert residuals["p1"] == pytest.approx(0.0, abs=1e-12)
    assert residuals["ckn"] == pytest.approx(1e12 / math.sqrt(5.5e26), rel=1e-9)
    with pytest.raises(MeasureError):
        noise.node_residuals(coefficients, [s for s in samples if s["node"] != "n2"])


def test_noise_that_flows_only_where_the_isf_is_zero_adds_nothing():
    coefficients = [0.0, 1e14, 0.0]  # s = 1e14 cos(phase), zero at pi/2 and 3 pi/2
    samples = [("p1", phase, 1e-22 * (abs(math.cos(phase)) < 0.2), 0.0)
               for phase in np.linspace(0, 2 * math.pi, 64, endpoint=False)]
    white, _ = noise.ring_coefficients(coefficients, samples)
    assert white < 0.01 * 1e14 ** 2 * 1e-22 / 2


def test_phase_random_walk_matches_the_one_sided_density():
    # time-domain check of the convention: phi = integral of s(w0 t) i(t) dt diffuses at mean(s^2) W / 2
    generator = np.random.default_rng(5)
    period, steps_per_period, periods, runs = 1.0, 32, 64, 3000
    dt = period / steps_per_period
    t = np.arange(steps_per_period * periods) * dt
    isf = 1.0 + 2.0 * np.cos(2 * math.pi * t / period)
    white = 0.5
    current = generator.normal(0.0, math.sqrt(white / (2 * dt)), (runs, t.size))
    phase = np.sum(isf * current, axis=1) * dt
    diffusion = np.var(phase) / (t.size * dt)
    assert diffusion == pytest.approx((1.0 + 2.0 ** 2 / 2) * white / 2, rel=0.08)
    f = 1e3
    s_phi = noise.white_isf_phase_noise(math.sqrt(3.0), white, f)
    assert s_phi * (2 * math.pi * f) ** 2 / 2 == pytest.approx(3.0 * white / 2, rel=1e-12)


def test_timing_from_phase():
    assert noise.timing_from_phase(1.0, 1 / (2 * math.pi)) == pytest.approx(1.0)
    assert noise.timing_from_phase(4e-12, 4e9) == pytest.approx(4e-12 / (2 * math.pi * 4e9) ** 2)


# LOOP

def test_proportional_loop_is_a_first_order_low_pass():
    alpha, t_ref = 0.1, noise.T_REF
    f = np.array([1e5, 1e6, 4e6, 20e6, 100e6])
    theta = 2 * math.pi * f * t_ref
    expected = alpha ** 2 / (1 - 2 * (1 - alpha) * np.cos(theta) + (1 - alpha) ** 2)
    gains = noise.transfers(f, alpha, 0.0)
    assert gains["reference"] == pytest.approx(expected, rel=1e-9)
    assert gains["pump"] == pytest.approx(expected, rel=1e-9)
    # the reference's -3 dB point sits near alpha fref / (2 pi)
    fine = np.logspace(5, 8, 3001)
    corner = fine[np.argmin(np.abs(noise.transfers(fine, alpha, 0.0)["reference"] - 0.5))]
    assert corner == pytest.approx(alpha / (2 * math.pi * t_ref), rel=0.06)


def test_oscillator_and_reference_transfers_sum_to_one():
    f = np.logspace(3, 8, 50)
    loop = noise.open_loop(f, 0.13, 4e-4)
    assert np.allclose(1 / (1 + loop) + loop / (1 + loop), 1.0)


def test_integral_path_makes_the_oscillator_transfer_fall_at_40_db_a_decade():
    gains = noise.transfers(np.array([1e3, 1e4]), 0.13, 4e-4)["oscillator"]
    assert 10 * math.log10(gains[1] / gains[0]) == pytest.approx(40.0, abs=0.5)
    proportional = noise.transfers(np.array([1e3, 1e4]), 0.13, 0.0)["oscillator"]
    assert 10 * math.log10(proportional[1] / proportional[0]) == pytest.approx(20.0, abs=0.5)


def test_bang_bang_beta():
    beta = noise.bang_bang_beta(0.3e-12, 1e3, 4e9)
    assert beta == pytest.approx(1e3 * math.sqrt(2 / math.pi) / 0.3e-12 * 4e-9 / 4e9, rel=1e-12)
    assert noise.bang_bang_beta(0.6e-12, 1e3, 4e9) == pytest.approx(beta / 2)
    with pytest.raises(MeasureError):
        noise.bang_bang_beta(0.0, 1e3, 4e9)


def test_integral_of_a_flat_and_a_falling_density():
    f = noise.frequency_grid(1e3, 1e8)
    assert noise.integrate(f, np.full(f.size, 2.0), 1e4, 1e6) == pytest.approx(2.0 * (1e6 - 1e4), rel=1e-3)
    assert noise.integrate(f, 1 / f, 1e4, 1e6) == pytest.approx(math.log(100), rel=1e-4)
    with pytest.raises(MeasureError):
        noise.integrate(f, 1 / f, 2e8, 3e8)


def test_detector_jitter_reaches_its_fixed_point():
    f = noise.frequency_grid()
    sources = {"ring": ("oscillator", 1e-19 / f ** 2), "reference": ("reference", np.full(f.size, 1e-33)),
               "lane": ("additive", np.full(f.size, 1e-30))}
    result = noise.closed_loop(sources, f, 0.12, 300.0, 4e9)
    beta = noise.bang_bang_beta(result["sigma"], 300.0, 4e9)
    gains = noise.transfers(f, 0.12, beta)
    error = (sources["ring"][1] + sources["reference"][1]) * gains["oscillator"]
    assert result["sigma"] == pytest.approx(math.sqrt(noise.integrate(f, error, f[0], f[-1])), rel=2e-3)
    assert result["output"]["lane"] is not None
    assert np.allclose(result["output"]["lane"], 1e-30)


def test_shares_add_to_one_hundred_and_follow_the_variance():
    f = noise.frequency_grid(1e3, 1e9)
    percent, total = noise.shares({"ring": np.full(f.size, 3e-30), "pump:vring": np.full(f.size, 1e-30),
                                   "pump:pump": np.full(f.size, 0.0)}, f)
    assert percent["ring"] == pytest.approx(75.0)
    assert percent["pump"] == pytest.approx(25.0)
    assert total == pytest.approx(4e-30 * (noise.BAND_HIGH - noise.BAND_LOW), rel=1e-3)


def test_worst_modulus_in_both_orders():
    assert noise.worst_modulus({13: {"rj": 2e-12}, 16: {"rj": 3e-12}, 19: {"rj": 1e-12}}) == 16
    assert noise.worst_modulus({19: {"rj": 1e-12}, 16: {"rj": 3e-12}, 13: {"rj": 2e-12}}) == 16
    assert noise.worst_modulus({13: {"rj": 5e-12}, 19: {"rj": 4e-12}}) == 13
    assert noise.worst_modulus({19: {"rj": 4e-12}, 13: {"rj": 5e-12}}) == 13


def test_reference_floor():
    # -150 dBc/Hz at 250 MHz is 2e-15 rad^2/Hz, or 8.1e-34 s^2/Hz
    assert noise.reference_floor(-150.0) == pytest.approx(2e-15 / (2 * math.pi * 250e6) ** 2, rel=1e-12)


# NOISE OUTPUT

def test_known_noise_table_splits_devices_and_fits_white_and_flicker():
    frequency, densities = noise.read_noise(CASES / "noise_known.txt")
    spectra = noise.device_spectra(densities)
    assert set(spectra) == {"n.xvco.nmpp1", "r.xcp.rp"}
    white, flicker = noise.white_flicker(frequency, spectra["n.xvco.nmpp1"])
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert flicker == pytest.approx(1e-16, rel=1e-3)
    groups = noise.group_spectra(frequency, densities)
    assert set(groups) == {"pump"}
    assert groups["pump"] == pytest.approx(np.full(frequency.size, 4e-22), rel=1e-6)


def test_missing_noise_output_fails():
    with pytest.raises(MeasureError):
        noise.read_noise(CASES / "noise_absent.txt")


def test_garbled_noise_output_fails():
    with pytest.raises(MeasureError):
        noise.read_noise(CASES / "noise_garbled.txt")


def test_noise_output_without_its_spectrum_fails():
    with pytest.raises(MeasureError):
        noise.read_noise(CASES / "noise_no_spectrum.txt")


def test_device_of_no_known_group_fails():
    frequency, densities = noise.read_noise(CASES / "noise_known.txt")
    densities["onoise_n.xmystery.n1"] = densities["onoise_r.xcp.rp"]
    with pytest.raises(MeasureError):
        noise.group_spectra(frequency, densities)


def test_printed_values_missing_twice_or_garbled_fail():
    assert noise.printed_values("value gm -0.0014\n", ["gm"]) == {"gm": -0.0014}
    for text in ("", "value gm 1\nvalue gm 2\n", "value gm 1.2.3\n", "value gm nan\n"):
        with pytest.raises(MeasureError):
            noise.printed_values(text, ["gm"])


def test_groups_of_devices():
    assert noise.group_of("n.xvco.nmpp1") == "ring"
    assert noise.group_of("n.xvco.nlnckp") == "ring"
    assert noise.group_of("n.xvco.nb4p2") == "ring"
    assert noise.group_of("n.xvco.nfeed") == "feed"
    assert noise.group_of("r.xvco.rfilter") == "feed"
    assert noise.group_of("n.xvco.ngmout") == "gm"
    assert noise.group_of("n.xdac.nsink10") == "dac"
    assert noise.group_of("r.xcp.rp") == "pump"
    assert noise.group_of("n.xbias.nfd") == "bias"
    assert noise.group_of("n.xrefbuf.nmp1") == "reference"
    assert noise.group_of("n.xpi2a.nap") == "lane"
    assert noise.group_of("r.xbuf1a.rfp") == "lane"
    assert noise.group_of("n.xbuf.nmp1") == "ring"
    assert noise.group_of("n.xwhat.n1") == "other"


# ISF FROM A SYNTHETIC KICK RECORD

def synthetic_record(coefficients, charge=1e-15, period=250e-12, drift=2e-17, kicks=24, spacing=8):
    """Output and node edges with a slow quadratic drift, and the shift each kick leaves, from a known ISF."""
    k = np.arange(kicks * spacing + 20)
    output = 1e-9 + k * period + drift * k ** 2
    node = output - 37e-12  # the node's rising edge leads the output's
    moved_output, moved_node, records = output.copy(), node.copy(), []
    for index in range(kicks):
        fraction = (index * 0.6180339887) % 1.0
        kick = moved_node[5 + index * spacing] + fraction * period
        phase = 2 * math.pi * fraction
        shift = -noise.isf_value(coefficients, [phase])[0] * charge * period / (2 * math.pi)
        moved_output[output > kick] += shift
        moved_node[node > kick] += shift
        records.append((kick, phase, shift))
    return moved_output, moved_node, records


def test_isf_recovered_from_a_synthetic_record():
    truth = [1.5e13, 4e13, -2e13, 1e13, 0.5e13, 0, 0, 0, 0]
    edges, node_edges, records = synthetic_record(truth)
    phases, sensitivities = [], []
    for kick, phase, shift in records:
        measured = noise.kick_shift(edges, kick)
        assert measured == pytest.approx(shift, rel=1e-6, abs=1e-20)
        found, _ = noise.kick_phase(kick, node_edges)
        assert found == pytest.approx(phase, abs=1e-3)
        sensitivities.append(-2 * math.pi * measured / 250e-12 / 1e-15)
        phases.append(found)
    coefficients, residual = noise.isf_fit(phases, sensitivities)
    assert coefficients == pytest.approx(truth, rel=1e-3, abs=1e10)
    dc, rms = noise.isf_stats(coefficients)
    assert dc == pytest.approx(1.5e13, rel=1e-3)
    assert rms == pytest.approx(math.sqrt(1.5e13 ** 2 + (4e13 ** 2 + 2e13 ** 2 + 1e13 ** 2 + 0.5e13 ** 2) / 2), rel=1e-3)


def test_kick_without_edges_on_both_sides_fails():
    edges = np.arange(20) * 250e-12
    with pytest.raises(MeasureError):
        noise.kick_shift(edges, 0.5e-9)
    with pytest.raises(MeasureError):
        noise.kick_shift(edges, edges[-2])


def test_isf_fit_needs_enough_kicks():
    with pytest.raises(MeasureError):
        noise.isf_fit(np.linspace(0, 6, 10), np.ones(10))


def test_kick_plan_stratifies_phases_and_keeps_kicks_apart():
    offsets = {node: 0.0 for node in noise.RING_NODES}
    plan = noise.kick_plan(0.0, 250e-12, offsets)
    assert len(plan) == noise.KICKS + noise.CHECK_KICKS
    small = [time for time, _, charge in plan if charge == noise.KICK_CHARGE]
    fractions = sorted((time / 250e-12) % 1.0 for time in small)
    assert fractions == pytest.approx([(k + 0.5) / noise.KICKS for k in range(noise.KICKS)], abs=1e-9)
    times = [time for time, _, _ in plan]
    assert min(np.diff(times)) > (noise.KICK_SPACING - 1) * 250e-12
    assert {node for _, node, _ in plan} == set(noise.RING_NODES)


def isf_samples(large_gain):
    coefficients = [1e13, 3e13, -1e13, 0.5e13, 0.2e13, 0, 0, 0, 0]
    samples = []
    for index in range(noise.KICKS + noise.CHECK_KICKS):
        large = index >= noise.KICKS
        phase = 2 * math.pi * ((index + 0.3) / noise.KICKS if not large else (index - noise.KICKS + 0.7) / noise.CHECK_KICKS)
        value = noise.isf_value(coefficients, [phase])[0] * (large_gain if large else 1.0)
        samples.append(dict(phase=phase, sensitivity=value, charge=noise.KICK_CHARGE * (2 if large else 1)))
    return samples


def test_linearity_ratio_of_the_large_kicks():
    _, residual, ratio = noise.isf_from_samples(isf_samples(1.0))
    assert ratio == pytest.approx(1.0, abs=1e-6)
    assert residual < 1e6
    _, _, compressed = noise.isf_from_samples(isf_samples(0.5))
    assert compressed == pytest.approx(0.5, abs=1e-6)


def test_no_large_kicks_fails():
    with pytest.raises(MeasureError):
        noise.isf_from_samples([s for s in isf_samples(1.0) if s["charge"] == noise.KICK_CHARGE])


# LANE

def lane_table(slope=0.2, buffer=0.7, delay=8e-12, growth=0.0, f=4e9):
    t = np.arange(0, 3e-9, 0.25e-12)
    envelope = 1 + growth * f * t
    return {"time": t,
            "v(l1a)": 0.5 + 0.5 * slope * envelope * np.sin(2 * math.pi * f * t),
            "v(l1c)": 0.5 - 0.5 * slope * envelope * np.sin(2 * math.pi * f * t),
            "v(xbuf1a.yp)": 0.35 - 0.5 * buffer * np.sin(2 * math.pi * f * (t - delay)),
            "v(xbuf1a.yn)": 0.35 + 0.5 * buffer * np.sin(2 * math.pi * f * (t - delay)),
            "v(ck1p)": t * 1e8, "v(ck1n)": 0.7 - t * 1e8,
            "v(ck2p)": np.full(t.size, 0.6), "v(ck2n)": np.full(t.size, 0.1)}


def test_stage_crossing_reads_both_slopes_and_the_inputs_there():
    table = lane_table()
    point = noise.stage_crossing(table, noise.STAGE_NODES["1"], "1", 250e-12)
    assert point["time"] == pytest.approx(2.75e-9, abs=1e-15)
    assert point["slope"] == pytest.approx(0.2 * 2 * math.pi * 4e9, rel=1e-4)
    assert point["buffer_slope"] == pytest.approx(0.7 * 2 * math.pi * 4e9, rel=1e-4)
    assert point["delay"] == pytest.approx(8e-12, abs=1e-15)
    assert point["inputs"] == pytest.approx((0.275, 0.7 - 0.275, 0.6, 0.1), abs=1e-9)
    early = noise.stage_crossing(lane_table(delay=-3e-12), noise.STAGE_NODES["1"], "1", 250e-12)
    assert early["delay"] == pytest.approx(-3e-12, abs=1e-15)
    # stage 2's slicer rises where stage 1's falls, so stage 1's waveform has no stage-2 crossing near the edge
    table = lane_table()
    table.update({f"v(xbuf2a.{node})": table[f"v(xbuf1a.{node})"] for node in ("yp", "yn")})
    table.update({"v(l2a)": table["v(l1a)"], "v(l2c)": table["v(l1c)"], "v(s1a)": table["v(ck1p)"],
                  "v(s1c)": table["v(ck1n)"], "v(s1b)": table["v(ck2p)"], "v(s1d)": table["v(ck2n)"]})
    with pytest.raises(MeasureError):
        noise.stage_crossing(table, noise.STAGE_NODES["2"], "2", 250e-12)
    table.update({"v(xbuf2a.yp)": table["v(xbuf1a.yn)"], "v(xbuf2a.yn)": table["v(xbuf1a.yp)"]})
    assert noise.stage_crossing(table, noise.STAGE_NODES["2"], "2", 250e-12)["delay"] == pytest.approx(8e-12, abs=1e-15)


def test_stage_crossing_refuses_an_unsettled_or_silent_stage():
    with pytest.raises(MeasureError):
        noise.stage_crossing(lane_table(growth=0.03), noise.STAGE_NODES["1"], "1", 250e-12)
    silent = lane_table()
    silent["v(xbuf1a.yp)"] = np.full(silent["time"].size, 0.7)
    with pytest.raises(MeasureError):
        noise.stage_crossing(silent, noise.STAGE_NODES["1"], "1", 250e-12)
    flat = lane_table(slope=0.0)
    with pytest.raises(MeasureError):
        noise.stage_crossing(flat, noise.STAGE_NODES["1"], "1", 250e-12)


def test_edge_noise_of_a_single_pole_and_flicker():
    # W under a pole fp integrates to W fp pi / 2; the 0.25% short is the tail above 1 THz
    f = np.logspace(3, 12, 181)
    white, pole, flicker, slope = 4e-17, 4e9, 1e-12, 5e9
    result = noise.edge_noise(f, white / (1 + (f / pole) ** 2) + flicker / f, slope)
    assert result["variance"] == pytest.approx(white * pole * math.pi / 2 / slope ** 2, rel=5e-3)
    assert result["flicker"] == pytest.approx(flicker / slope ** 2, rel=1e-3)
    doubled = noise.edge_noise(f, white / (1 + (f / pole) ** 2) + flicker / f, 2 * slope)
    assert doubled["variance"] == pytest.approx(result["variance"] / 4, rel=1e-9)


def test_edge_noise_refuses_a_short_sweep_or_no_slope():
    f = np.logspace(3, 12, 181)
    with pytest.raises(MeasureError):
        noise.edge_noise(f, 1e-17 / (1 + (f / 1e12) ** 2), 5e9)
    with pytest.raises(MeasureError):
        noise.edge_noise(f, 1e-17 / (1 + (f / 4e9) ** 2), 0.0)
    with pytest.raises(MeasureError):
        noise.edge_noise(f[f > 1e8], 1e-17 / (1 + (f[f > 1e8] / 4e9) ** 2), 5e9)


def test_known_lane_noise_table_splits_the_pi_and_leaves_out_its_buffer():
    frequency, densities = noise.read_noise(CASES / "lane_noise_known.txt")
    parts = noise.pi_parts(noise.device_spectra(densities), "xpi1a")
    assert set(parts) == {"loads", "pairs", "tails"}
    slope = 5e9
    result = noise.edge_noise(frequency, sum(parts.values()), slope)
    assert result["variance"] == pytest.approx(5e-17 * 4e9 * math.pi / 2 / slope ** 2, rel=5e-3)
    assert result["flicker"] == pytest.approx(1e-12 / slope ** 2, rel=1e-3)
    loads = noise.integrate(frequency, parts["loads"], frequency[0], frequency[-1])
    tails = noise.integrate(frequency, parts["tails"], frequency[0], frequency[-1])
    assert loads / tails == pytest.approx(4.0, rel=1e-6)


def test_lane_noise_garbled_or_without_the_pi_fails():
    with pytest.raises(MeasureError):
        noise.read_noise(CASES / "lane_noise_garbled.txt")
    with pytest.raises(MeasureError):
        noise.read_noise(CASES / "lane_noise_absent.txt")
    frequency, densities = noise.read_noise(CASES / "lane_noise_no_pi.txt")
    with pytest.raises(MeasureError):
        noise.pi_parts(noise.device_spectra(densities), "xpi1a")


def test_pi_parts_by_device_and_an_unknown_device_fails():
    spectra = {"r.xpi1a.rlp": 1.0, "r.xpi1a.rln": 1.0, "n.xpi1a.nap": 2.0, "n.xpi1a.nbn": 0.5,
               "r.xpi1a.rta0": 3.0, "n.xpi1a.nsb1": 4.0, "r.xpi1a.rtb": 0.25, "n.xbuf1a.nmp1p": 100.0,
               "r.xpi2a.rlp": 50.0}
    parts = noise.pi_parts(spectra, "xpi1a")
    assert parts == {"loads": pytest.approx(2.0), "pairs": pytest.approx(2.5), "tails": pytest.approx(7.25)}
    with pytest.raises(MeasureError):
        noise.pi_parts(dict(spectra, **{"n.xpi1a.nextra": 1.0}), "xpi1a")


def test_lane_density_adds_the_stages_at_the_output_rate():
    f = noise.frequency_grid()
    stages = [dict(variance=1e-26, flicker=0.0), dict(variance=3e-26, flicker=2e-33),
              dict(variance=2e-26, flicker=0.0), dict(variance=4e-26, flicker=1e-33)]
    density = noise.lane_density(stages, f, 4e9)
    assert density == pytest.approx(2 * 1e-25 / 4e9 + 3e-33 / f, rel=1e-12)
    assert noise.lane_density(stages, f, 3.25e9)[-1] > density[-1]
    with pytest.raises(MeasureError):
        noise.lane_density([], f, 4e9)


def test_lane_decks_run_noise_on_the_sparse_solver():
    setup = SimpleNamespace(vdd=0.7, corner="tt", header=Path("/h.spice"), netlist=Path("/c.spice"))
    points = {"1": dict(inputs=(0.7, 0.0, 0.45, 0.25)), "2": dict(inputs=(0.7, 0.0, 0.5, 0.2))}
    decks = [noise.lane_noise_deck(setup, 16, points), noise.reference_noise_deck(setup),
             noise.lane_chain_deck(setup, 16, "lane_n16.txt")]
    for deck in decks:
        assert "klu" not in deck.lower()
    lines = decks[0].splitlines()
    assert "Vin1bp in1bp 0 0.450000" in lines
    assert "Vsense2 l2c l2c_in dc 0 ac 1" in lines
    assert sum(line.startswith("noise v(") for line in lines) == 4
    assert "Vpi_i0 pi_i0 0 0.7" in lines and "Vpi_i1 pi_i1 0 0" in lines  # N = 16 takes pi_i = 1
