import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
import dac_lines  # noqa: E402
import decks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from common import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7
PERIOD = 4000  # ps
CK_DELAY = 40  # ps from the ck edge to the div edge it clocks


# SYNTHETIC EDGE SETS

def edge_set(errors, speed=1.0, first=1000.0):
    """Reference, div and ck edges in ps: div lags the reference by errors[k], ck runs at speed times N fref.

    div is clocked by every Nth ck edge, so a ring off frequency moves div against the reference."""
    refs = first + PERIOD * np.arange(len(errors))
    ring = PERIOD / (loop.N * speed)
    start = refs[0] + errors[0] - CK_DELAY
    cks = start + ring * np.arange(-loop.N, loop.N * (len(errors) + 1))
    if speed == 1.0:
        # each cycle's ck edges placed so that div lands on its error
        cks = np.concatenate([refs[k] + errors[k] - CK_DELAY + ring * np.arange(loop.N) for k in range(len(errors))] +
                             [refs[-1] + errors[-1] - CK_DELAY + ring * np.arange(loop.N, 2 * loop.N)])
        cks = np.concatenate((refs[0] + errors[0] - CK_DELAY - ring * np.arange(loop.N, 0, -1), cks))
    divs = cks[np.arange(loop.N, cks.size, loop.N)] + CK_DELAY
    return refs, divs, cks


# COUNTS

def test_counts_in_lock_are_n():
    refs, divs, cks = edge_set([20, 12, 5, -2, -8, -12, -14, -15, -15, -14, -13])
    counts = loop.window_counts(refs, divs, cks)
    assert counts == [loop.N] * 10


def test_counts_slip_off_frequency():
    # a ring 1% fast slips one count within the ten windows, while div still holds N ck edges
    refs, divs, cks = edge_set([20] * 11, speed=1.01)
    counts = loop.window_counts(refs, divs, cks)
    assert measure.counts(divs, cks)[:5] == [loop.N] * 5
    assert sum(count != loop.N for count in counts) >= 1
    assert loop.N + 1 in counts
    slow = loop.window_counts(*edge_set([20] * 11, speed=0.99))
    assert loop.N - 1 in slow


def test_counts_anchor_at_zero_error():
    # a start at +47 ps that settles to -85 ps stays within half a ring period (125 ps) of the reference
    settling = np.linspace(47, -85, 11)
    assert loop.window_counts(*edge_set(settling)) == [loop.N] * 10
    # a start at +40 ps that drifts to +164 ps passes it, so a count slips late in the run
    drifting = np.linspace(40, 164, 11)
    counts = loop.window_counts(*edge_set(drifting))
    assert counts[:5] == [loop.N] * 5
    assert sum(count != loop.N for count in counts) == 1
    assert loop.N - 1 in counts
    # the mirror drift, from -40 to -164 ps, slips the other way
    assert loop.N + 1 in loop.window_counts(*edge_set(-drifting))


def test_counts_refuse_missing_edges():
    refs, divs, cks = edge_set([0] * 4)
    with pytest.raises(MeasureError):
        loop.window_counts(refs[:1], divs, cks)
    with pytest.raises(MeasureError):
        loop.window_counts(refs, [], cks)
    with pytest.raises(MeasureError):
        loop.window_counts(refs, divs, cks[cks > refs[1]])
    with pytest.raises(MeasureError):
        loop.window_counts([], divs, cks)
    with pytest.raises(MeasureError):
        loop.window_counts(refs, divs, [])
    # a div edge half a reference period from the first reference edge belongs to no cycle
    with pytest.raises(MeasureError):
        loop.window_counts(refs, divs + PERIOD / 2, cks + PERIOD / 2)


# DECISIONS

def test_correction_counts_wrong_signs_in_both_orders():
    errors = np.array([20, 15, 9, 4, -4, -8, -11, -12]) * 1e-12
    pump = np.sign(errors) * 5e-12
    early = (errors < 0).astype(int)
    right = loop.correction(errors, pump, early)
    assert right == dict(wrong=0, late=4, early=4)
    # one pump and one detector decision turned over, first on the late side, then on the early side
    pump[1], early[6] = -pump[1], 1 - early[6]
    assert loop.correction(errors, pump, early)["wrong"] == 2
    assert loop.correction(errors[::-1], pump[::-1], early[::-1])["wrong"] == 2
    stuck = np.ones(errors.size, int)
    assert loop.correction(errors, np.sign(errors), stuck)["wrong"] == 4


def test_correction_skips_the_dead_band():
    errors = np.array([20, 10, 2.5, -2.9, -5, -9, -12, 6]) * 1e-12
    wrong_inside = np.array([1, 1, -1, 1, -1, -1, -1, 1]) * 1e-12
    early = np.array([0, 0, 1, 0, 1, 1, 1, 0])
    result = loop.correction(errors, wrong_inside, early)
    assert result == dict(wrong=0, late=3, early=3)
    assert loop.correction(errors, wrong_inside, early, dead_band=0.0)["wrong"] == 4


def test_too_few_decisions_of_a_sign_fail_the_row():
    errors = np.array([20, 15, 9, 4, 3.5, -4, -8]) * 1e-12
    result = loop.correction(errors, np.sign(errors), (errors < 0).astype(int))
    assert result["wrong"] == 0 and result["early"] == 2
    value, reason = loop.sign_error_figure(result)
    assert value == loop.UNJUDGED and value > 0 and "fewer than 3" in reason
    value, reason = loop.sign_error_figure(dict(wrong=1, late=3, early=3))
    assert value == 1 and reason == ""


def test_correction_refuses_bad_input():
    with pytest.raises(MeasureError):
        loop.correction([1e-11, -1e-11], [1.0], [0, 1])
    with pytest.raises(MeasureError):
        loop.correction([1e-11], [1.0], [0.5])
    with pytest.raises(MeasureError):
        loop.correction([1e-11], [1.0], [0], dead_band=5e-12)


def test_pulse_widths_read_each_cycle():
    t = np.arange(0, 12000) * 1e-12
    v = np.zeros_like(t)
    for start, width in ((1000, 50), (5000, 25)):
        v[start:start + width] = VDD
    widths = loop.pulse_widths(t, v, VDD / 2, [1000e-12, 5000e-12, 9000e-12], 1000e-12)
    assert widths == pytest.approx([50e-12, 25e-12, 0.0], abs=1.5e-12)
    # an edge closer to the run's start than span is read from the start
    early = np.zeros_like(t)
    early[300:320] = VDD
    assert loop.pulse_widths(t, early, VDD / 2, [280e-12], 1000e-12) == pytest.approx([20e-12], abs=1.5e-12)
    v[8000:] = VDD
    with pytest.raises(MeasureError):
        loop.pulse_widths(t, v, VDD / 2, [9000e-12], 500e-12)
    with pytest.raises(MeasureError):
        loop.pulse_widths(t, v, VDD / 2, [0.0], 500e-12)


# SPUR

def tone_edges(beta, cycles=10, drift=25e-12, modulus=16):
    """Rising edges at modulus times fref with a phase tone of peak beta at fref and the loop's settling on top."""
    period = loop.T_REF / modulus
    index = np.arange(cycles * modulus + 1)
    t = index * period
    settling = drift * np.exp(-t / (7 * loop.T_REF)) + 3e-12 * (t / loop.T_REF) ** 2 / cycles
    tone = beta / (2 * math.pi) * period * np.sin(2 * math.pi * index / modulus + 0.4)
    return 1e-9 + t + settling + tone


def test_reference_spur_of_known_tone():
    assert loop.reference_spur(tone_edges(0.02), 16) == pytest.approx(-40.0, abs=0.3)
    assert loop.reference_spur(tone_edges(0.04), 16) == pytest.approx(-33.98, abs=0.3)
    assert loop.reference_spur(tone_edges(0.0), 16) < -70
    assert loop.reference_spur(tone_edges(0.02, modulus=13), 13) == pytest.approx(-40.0, abs=0.3)


def test_reference_spur_ignores_the_settling():
    quiet = loop.reference_spur(tone_edges(0.0, drift=40e-12), 16)
    assert quiet < -60
    # the plain fit of an ideal clock reads the same settling as a spur
    assert measure.spur_dbc(tone_edges(0.0, drift=40e-12), loop.F_REF) > quiet + 20


def test_reference_spur_refuses_short_runs():
    with pytest.raises(MeasureError):
        loop.reference_spur(tone_edges(0.02)[:40], 16)
    with pytest.raises(MeasureError):
        loop.reference_spur(tone_edges(0.02)[::-1], 16)


def test_worst_spur_in_both_orders():
    assert loop.worst_spur({"ck0": -52.0, "ck90": -47.5}) == ("ck90", -47.5)
    assert loop.worst_spur({"ck90": -47.5, "ck0": -52.0}) == ("ck90", -47.5)
    with pytest.raises(MeasureError):
        loop.worst_spur({})


# TRACE OF THE TRANSISTOR RUN

def pulses(ps, rises, widths):
    v = np.zeros(ps.size)
    for rise, width in zip(rises, widths):
        v[int(round(rise)):int(round(rise + width))] = VDD
    return v


def transistor_table(errors, code=905, state=0x35, pump=16):
    """A transistor run's table with ideal edges on a 1 ps grid."""
    refs, divs, cks = edge_set(errors, first=2000.0)
    ps = np.arange(0, int(refs[-1] + 1500))
    t = ps * 1e-12
    nearest = divs[np.argmin(np.abs(divs[:, None] - refs[None, :]), axis=0)]
    later = np.maximum(refs, nearest) + 30
    data = {"time": t, "v(xip.xpll.ref)": pulses(ps, refs, [PERIOD / 2] * refs.size),
            "v(xip.xpll.div)": pulses(ps, divs, [PERIOD / 2] * divs.size),
            "v(xip.ck)": pulses(ps, cks, [PERIOD / loop.N / 2] * cks.size),
            "v(xip.xpll.up)": pulses(ps, refs, later - refs), "v(xip.xpll.dn)": pulses(ps, nearest, later - nearest),
            "v(xip.xpll.vfine)": np.full(ps.size, 0.352), "v(xip.xpll.vcm)": np.full(ps.size, 0.35)}
    # the detector decides at each reference edge and holds its decision
    decisions = np.zeros(ps.size)
    for ref, error in zip(refs, errors):
        decisions[int(ref) + 50:] = VDD if error < 0 else 0.0
    data["v(early)"] = decisions
    levels = {"band": (18, 5), "icp": (pump, 5), "n": (loop.N, 5)}
    for name, (value, width) in levels.items():
        for bit in range(width):
            data[f"v({name}{bit})"] = np.full(ps.size, VDD * ((value >> bit) & 1))
    for name, level in zip(dac_lines.NAMES, dac_lines.levels(code)):
        data[f"v({name})"] = np.full(ps.size, VDD * level)
    for name in loop.FLAGS:
        data[f"v(f_{name})"] = np.zeros(ps.size)
    for bit in range(8):
        data[f"v(f_r{bit})"] = np.full(ps.size, VDD * ((state >> bit) & 1))
    return data


ERRORS = [20, 12, 5, -2, -8, -12, -14, -15, -15, -14, -13]


def test_transistor_trace_reads_a_known_run():
    run = loop.transistor_trace(transistor_table(ERRORS), VDD / 2)
    assert run["errors"] * 1e12 == pytest.approx(ERRORS, abs=1.0)
    assert run["counts"] == [loop.N] * 10
    assert run["pump"] * 1e12 == pytest.approx(ERRORS[:-1], abs=1.5)
    assert run["early"] == [0, 0, 0, 1, 1, 1, 1, 1, 1, 1]
    assert run["codes"] == [905] * 10 and run["bands"][0] == 18 and run["pump_code"][0] == 16
    assert run["fine"][0] == pytest.approx(2e-3)
    result = loop.correction(run["errors"][:-1], run["pump"], run["early"])
    assert result == dict(wrong=0, late=3, early=6)


def test_transistor_trace_needs_every_column_and_cycle():
    data = transistor_table(ERRORS)
    del data["v(early)"]
    with pytest.raises(MeasureError):
        loop.transistor_trace(data, VDD / 2)
    data = transistor_table(ERRORS)
    cut = data["time"] < 30e-9
    with pytest.raises(BenchError):
        loop.transistor_trace({name: values[cut] for name, values in data.items()}, VDD / 2)


@pytest.mark.parametrize("name", ["loop_transistor_garbled.txt", "loop_transistor_absent.txt"])
def test_transistor_table_refuses_garbled_or_missing_files(name):
    with pytest.raises((MeasureError, BenchError)):
        common.read_run(CASES / name, 1e-9)


def test_trace_file_carries_the_start_state(tmp_path):
    path = tmp_path / "trace.json"
    loop.write_trace(path, "transistor run", dict(modulus=16, band=18, code=905, fraction=0.0, fine=2e-3, error=2e-11,
                                                  gear=3),
                     [dict(error_s=2e-11, dac=905, state=5, gear=3, icp=16, lock=0, lol=0)])
    record = json.loads(path.read_text())
    assert record["start"]["error"] == 2e-11 and record["modulus"] == loop.N
    assert record["cycles"][0]["icp"] == 16


# DECK PREPARATION

def test_divider_hold_starts_div_high_and_steady():
    netlist = "".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
    chain, drivers = loop.static_chain(netlist, "divider", ["div", "div_ck"])
    inner = set(loop.inner_nodes(netlist, "divider"))
    assert chain and chain < inner and len(drivers) == 1 and not drivers & chain
    levels = loop.output_hold(netlist, "divider", ["div", "div_ck"])
    driver = drivers.pop()
    assert levels[driver] == 0 and all(levels[net] is None for net in chain)
    assert [net for net, level in levels.items() if level == 1]
    assert loop.static_chain(netlist, "divider", ["ck"]) == (set(), set())


def test_output_hold_refuses_an_odd_chain():
    netlist = """.subckt twin ck q vdd vss
Np1 a ck vdd vdd pmos_lvt l=20n nfin=1
Nn1 a ck m vss nmos_lvt l=20n nfin=1
Nn2 m ck vss vss nmos_lvt l=20n nfin=1
Np2 q a vdd vdd pmos_lvt l=20n nfin=1
Nn3 q a vss vss nmos_lvt l=20n nfin=1
.ends
"""
    assert loop.output_hold(netlist, "twin", ["q"])["a"] == 0
    # one more inverter, and a low driver would start q low
    netlist = netlist.replace("Np2 q a", "Np3 b a vdd vdd pmos_lvt l=20n nfin=1\nNn4 b a vss vss nmos_lvt l=20n nfin=1\nNp2 q b")
    netlist = netlist.replace("Nn3 q a", "Nn3 q b")
    with pytest.raises(BenchError):
        loop.output_hold(netlist, "twin", ["q"])


def test_reset_outputs_cover_every_control():
    levels = loop.reset_outputs(18, 905)
    assert set(levels) == set(loop.CONTROLS + ["settle"] + loop.LANE_CONTROLS)
    assert dac_lines.code_of({name: levels[name] for name in dac_lines.NAMES}) == 905
    assert sum(levels[f"icp{bit}"] << bit for bit in range(5)) == loop.N
    assert sum(levels[f"dly{bit}"] << bit for bit in range(6)) == 32 and levels["settle"] == 1
    # dcc is offset binary at the logic's pins, so its mid code is 32 as dly's is
    assert sum(levels[f"dcc{bit}"] << bit for bit in range(6)) == 32


class DeckSetup:
    """The parts of common.Setup that the deck writers read."""

    def __init__(self, folder):
        self.corner, self.vdd, self.dir = "tt", VDD, folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp"))))


def test_start_and_transistor_decks_are_written(tmp_path):
    setup = DeckSetup(tmp_path)
    start = loop.free_deck(setup, tmp_path / "kit.spice", [loop.Window(18, 896, loop.START_LENGTH, first=True)],
                           [loop.RELEASE], loop.RELEASE + loop.START_LENGTH, "start.txt", as_transistor=True)
    assert "xb_settle 0 vdd settle_drive settle" in start and loop.TRANSISTOR_OPTIONS in start
    assert "v(xpll.xdivider.yr)={vdd}" in start and "v(xpll.xdivider.rd)" not in start
    assert "v(xpll.xoutbuf.inp)" in start and "v(xpll.xoutbuf.inp)=" not in start
    held = loop.free_deck(setup, tmp_path / "kit.spice", [loop.Window(18, 896, loop.START_LENGTH, first=True)],
                          [loop.RELEASE], loop.RELEASE + loop.START_LENGTH, "start.txt", as_transistor=True,
                          held="v(xpll.xoutbuf.inp)=0.52")
    assert any(line.startswith(".ic ") and line.endswith(" v(xpll.xoutbuf.inp)=0.52") for line in held.splitlines())
    assert "v(xpll.xidac.nref)" in held.split("save ")[1]
    preset = loop.reset_outputs(18, 905)
    deck = loop.transistor_deck(setup, tmp_path / "kit.spice", 4e-9, 44.3e-9, "transistor.txt", preset,
                                held="v(xip.xpll.xoutbuf.inp)=0.52 v(xip.xpll.xoutbuf.inn)=0.1 v(xip.xpll.xidac.nref)=0.35")
    assert any(line.startswith(".ic ") and line.endswith(" v(xip.xpll.xidac.nref)=0.35") for line in deck.splitlines())
    assert "v(xip.xpll.xidac.nref)" in deck.split("save ")[1]
    assert f"v(xip.xqgen.ckp)={0.38 * VDD:.5g}" in deck and f"v(xip.xqgen.ckn)={0.52 * VDD:.5g}" in deck
    assert "v(xip.xqgen.xbuf2a.zp)=" in deck and "v(xip.xqgen.l1a)=" in deck
    assert "v(xip.xpll.xoutbuf.inn)=0.1" in deck and "v(xip.xpll.xoutbuf.inn)" in deck.split("save ")[1]
    lines = deck.splitlines()
    assert any(line.startswith("xip ") and line.endswith(" cavquad") for line in lines)
    assert any(line.startswith("xser ") and " vdds 0 serializer" in line for line in lines)
    assert "v(xip.xqgen.s1a)" in deck and "v(xip.xpll.xdivider.yr)={vdd}" in deck
    assert "v(xip.xpll.xpfd.rstn)=0" in deck
    assert sum(line.startswith("B") and "time <" in line for line in lines) == len(preset)
    assert "Alane [duty_hi quad_hi]" in deck
    assert f".options rshunt=1e10 {loop.TRANSISTOR_OPTIONS}\n" in deck
    last = loop.transistor_deck(setup, tmp_path / "kit.spice", 4e-9, 44.3e-9, "transistor.txt", preset,
                                step=loop.TRANSISTOR_STEPS[-1])
    assert f".options rshunt=1e10 {loop.LAST_STEP_OPTIONS}\n" in last and "method=trap" not in last


def test_preset_and_settling_decks_are_written(tmp_path):
    setup = DeckSetup(tmp_path)
    free = loop.free_deck(setup, tmp_path / "kit.spice", [loop.Window(18, 1024, 2e-9, first=True)], [loop.RELEASE],
                          loop.RELEASE + 2e-9, "free.txt")
    assert "method=trap" in free and "Rsettle settle_drive settle 200" in free
    pinned = loop.pinned_deck(setup, 18, 0.45, [loop.RELEASE], 2e-9, "pinned.txt")
    assert any(line.startswith("xvco ") and line.endswith(" vco") for line in pinned.splitlines())
    files = {"top": tmp_path / "top.sp", "model": tmp_path / "model.sp"}
    deck = loop.settling_deck(setup, tmp_path / "kit.spice", files, 1e-9, 170e-9, "settling.txt")
    assert "pll_settling" in deck and "Alane" not in deck


def test_feed_nodes_follow_the_vco(tmp_path):
    setup = DeckSetup(tmp_path)
    assert loop.feed_nodes(setup) == ("xpll.pfeed", "xpll.pring")
    setup.netlist.write_text(setup.netlist.read_text().replace("Rfilter pring pfeed", "Rfilter pring pmissing"))
    with pytest.raises(BenchError):
        loop.feed_nodes(setup)


def test_dac_currents_reference_the_feed_line(tmp_path, monkeypatch):
    setup = DeckSetup(tmp_path)
    seen = {}

    def points(setup, name, title, circuit, points):
        seen["circuit"] = circuit
        return [-1e-6] * len(points)

    monkeypatch.setattr(decks, "operating_points", points)
    assert decks.dac_currents(setup, [(1024, 0.45)]) == [1e-6]
    line = next(line.split() for line in seen["circuit"].splitlines() if line.startswith("xidac"))
    assert line[-5:] == ["pring", "vring", "vdd", "0", "idac"]
    assert "pbias" not in line


# MODEL AGAINST THE TRANSISTOR RUN

def test_model_error_of_a_known_difference():
    transistor = np.array([20, 12, 5, -2, -8, -12]) * 1e-12
    model = transistor + np.array([0, 1, -3, 2, 0, 1]) * 1e-12
    assert loop.model_error(transistor, model) == pytest.approx(15.0)
    # a model with twice the response, or the opposite sign, is far off
    assert loop.model_error(transistor, 2 * transistor) == pytest.approx(100.0)
    assert loop.model_error(transistor, -transistor) == pytest.approx(200.0)


def test_model_error_scales_by_the_transistor_run():
    small = np.array([10, 5, 0, -5]) * 1e-12
    large = np.array([20, 10, 0, -10]) * 1e-12
    assert loop.model_error(small, large) == pytest.approx(100.0)
    assert loop.model_error(large, small) == pytest.approx(50.0)


def test_model_error_refuses_bad_trajectories():
    good = np.array([20, 10, 0]) * 1e-12
    with pytest.raises(MeasureError):
        loop.model_error(good, good[:2])
    with pytest.raises(MeasureError):
        loop.model_error(good[:1], good[:1])
    with pytest.raises(MeasureError):
        loop.model_error(good, np.array([20e-12, float("nan"), 0.0]))
    with pytest.raises(MeasureError):
        loop.model_error(np.zeros(3), good)


def test_model_steps_from_its_own_lock_with_the_same_offset(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(loop.model, "trajectory", lambda setup, path, state, cycles: seen.append((state, cycles)) or
                        np.arange(cycles + 1) * 1e-12)
    lock = dict(band=16, code=1003, fraction=0.75, gear=3)
    errors = loop.model_step(DeckSetup(tmp_path), tmp_path / "fit.txt", lock, 9.5, 31e-12, 2e-3, 11)
    (state, cycles), = seen
    assert cycles == 11 and errors.size == 11
    # 1003.75 + 9.5 codes
    assert (state["band"], state["code"]) == (16, 1013) and state["fraction"] == pytest.approx(0.25)
    assert state["error"] == pytest.approx(31e-12) and state["fine"] == pytest.approx(2e-3) and state["gear"] == 3
    seen.clear()
    loop.model_step(DeckSetup(tmp_path), tmp_path / "fit.txt", lock, -1.0, 31e-12, 0.0, 11)
    assert (seen[0][0]["code"], seen[0][0]["fraction"]) == (1002, pytest.approx(0.75))


def test_comparison_fit_holds_the_feed_where_the_bands_were_measured():
    fit = dict(kf_rel=0.6, feed_release=2e-5, feed_final=-9e-4, feed_tau=1.7e-6)
    held = loop.comparison_fit(fit)
    assert held["feed_release"] == 0.0 and held["feed_final"] == 0.0 and held["kf_rel"] == 0.6
    assert fit["feed_final"] == -9e-4


# DECISIONS PREDICTED BY THE MODEL AND THE START CHOSEN FROM THEM

PREDICTED = np.array([34.9, 25.2, 16.2, 8.6, 2.3, -2.9, -7.2, -10.7, -13.7, -16.0]) * 1e-12


def test_decision_counts_of_a_known_trajectory():
    assert loop.decision_counts(PREDICTED) == dict(late=4, early=4)
    assert loop.decision_counts(PREDICTED, margin=4.5e-12) == dict(late=4, early=3)
    # the same errors with the sign swapped swap the counts
    assert loop.decision_counts(-PREDICTED[:7]) == dict(late=1, early=4)
    assert loop.decision_margin(PREDICTED) == pytest.approx(4.2e-12)
    assert loop.decision_margin(-PREDICTED) == pytest.approx(4.2e-12)
    assert loop.decision_margin(PREDICTED[:6]) < 0


def test_decision_counts_refuse_bad_input():
    with pytest.raises(MeasureError):
        loop.decision_counts([])
    with pytest.raises(MeasureError):
        loop.decision_counts([1e-11, float("nan")])
    with pytest.raises(MeasureError):
        loop.decision_counts(PREDICTED, dead_band=4e-12)
    with pytest.raises(MeasureError):
        loop.decision_margin(PREDICTED[:3])


def test_start_chosen_for_the_widest_margin_in_either_order():
    one_sided = np.array([20, 17, 14, 11, 9, 7, 6, 5, 4, 3]) * 1e-12
    narrow = np.array([25, 18, 11, 5, 0, -4, -7, -9, -11, -13]) * 1e-12
    predictions = {(20e-12, 0): one_sided, (25e-12, 8): narrow, (35e-12, 10): PREDICTED}
    for order in (list(predictions.items()), list(predictions.items())[::-1]):
        key, counts, margin = loop.choose_start(dict(order))
        assert key == (35e-12, 10) and counts == dict(late=4, early=4) and margin == pytest.approx(4.2e-12)
    # equal margins go to the smaller largest error
    key, _, _ = loop.choose_start({(40e-12, 10): PREDICTED * 1.2, (35e-12, 12): PREDICTED * 1.2 - 0.0,
                                   (30e-12, 8): np.concatenate((PREDICTED[:1] * 0.9, PREDICTED[1:] * 1.2))})
    assert key == (30e-12, 8)
    with pytest.raises(MeasureError):
        loop.choose_start({})


def linear_model(alpha, drift_per_code):
    """A model whose error loses alpha of itself each cycle and drifts drift_per_code for each code above 1000."""
    def trajectory(setup, path, state, cycles):
        error, drift = state["error"], drift_per_code * (state["code"] + state["fraction"] - 1000)
        errors = []
        for _ in range(cycles):
            errors.append(error)
            error = error * (1 - alpha) + drift
        return np.array(errors)
    return trajectory


def test_start_chosen_from_a_known_model(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.model, "trajectory", linear_model(0.2, -0.9e-12))
    lock = dict(band=16, code=1000, fraction=0.0, gear=3)
    predictions = loop.predicted_starts(DeckSetup(tmp_path), tmp_path / "fit.txt", lock, 10)
    assert len(predictions) == len(loop.START_ERRORS) * len(loop.START_OFFSETS)
    assert all(errors.size == 10 for errors in predictions.values())
    (error, offset), counts, margin = loop.choose_start(predictions)
    assert min(counts.values()) >= 4 and margin > 2e-12
    # the chosen start read back through the same model: its fourth decision of each sign clears the band
    errors = linear_model(0.2, -0.9e-12)(None, None, dict(error=error, code=1000 + offset, fraction=0.0), 10)
    assert loop.decision_margin(errors) == pytest.approx(margin)
    assert errors[0] > 0 and errors[-1] < 0


# LOCK CODE FROM A RUN'S OWN ERRORS

def settling(start, alpha, drift, cycles=11, threshold=0.0):
    errors = [start]
    for _ in range(cycles - 1):
        errors.append(errors[-1] - alpha * (errors[-1] - threshold) + drift)
    return np.array(errors)


def test_lock_code_of_a_known_run():
    # 0.44 ps a cycle for each code; the run at 1010 drifts -4.4 ps a cycle, so it is ten codes fast
    per_code = -0.44e-12
    errors = settling(35e-12, 0.16, 10 * per_code)
    assert loop.lock_code(errors, 1010, per_code, 0.0) == pytest.approx(1000.0, abs=1e-6)
    assert loop.lock_code(errors, 1010, 2 * per_code, 0.0) == pytest.approx(1005.0, abs=1e-6)
    # a detector threshold of -1.5 ps: at the lock code the error holds there
    shifted = settling(35e-12, 0.16, 10 * per_code, threshold=-1.5e-12)
    assert loop.lock_code(shifted, 1010, per_code, -1.5e-12) == pytest.approx(1000.0, abs=1e-6)
    slow = settling(-20e-12, 0.16, -6 * per_code)
    assert loop.lock_code(slow, 994, per_code, 0.0) == pytest.approx(1000.0, abs=1e-6)


def test_lock_code_refuses_bad_runs():
    errors = settling(35e-12, 0.16, -4.4e-12)
    with pytest.raises(MeasureError):
        loop.lock_code(errors[:3], 1010, -0.44e-12, 0.0)
    with pytest.raises(MeasureError):
        loop.lock_code(errors, 1010, 0.44e-12, 0.0)
    with pytest.raises(MeasureError):
        loop.lock_code(np.where(np.arange(11) == 4, np.nan, errors), 1010, -0.44e-12, 0.0)
    with pytest.raises(MeasureError):
        loop.lock_code(np.full(11, 5e-12), 1010, -0.44e-12, 0.0)
    # an error that grows is no settling loop
    with pytest.raises(MeasureError):
        loop.lock_code(settling(5e-12, -0.1, 1e-12), 1010, -0.44e-12, 0.0)


# DAC REFERENCE

def reference_table(kick, held=0.3624, tau=10e-9, release=0.12e-9, stop=3.2e-9):
    """A run whose reference rests at held until settle falls, then jumps by kick within 0.3 ns and decays."""
    t = np.linspace(0.0, stop, 1601)
    settle = np.where(t < release, VDD, 0.0)
    after = np.clip((t - release) / 0.3e-9, 0.0, 1.0)
    nref = held + kick * after * np.exp(-np.clip(t - release, 0.0, None) / tau)
    return {"time": t, "v(xpll.xidac.nref)": nref, "v(settle)": settle}


def test_reference_kick_of_a_known_run():
    for kick in (10.9e-3, -4e-3):
        found = loop.reference_kick(reference_table(kick), VDD / 2, "xpll.")
        assert found["held"] == pytest.approx(0.3624) and found["tau"] == pytest.approx(10e-9, rel=1e-3)
        assert found["kick"] == pytest.approx(kick, rel=1e-3)
        name, value = loop.reference_hold(found, "xip.xpll.").split("=")
        assert name == "v(xip.xpll.xidac.nref)" and float(value) == pytest.approx(0.3624 - kick, abs=2e-6)
    # a shorter time constant is read as such, not as a smaller kick
    fast = loop.reference_kick(reference_table(10.9e-3, tau=3e-9), VDD / 2, "xpll.")
    assert fast["kick"] == pytest.approx(10.9e-3, rel=1e-3) and fast["tau"] == pytest.approx(3e-9, rel=1e-3)


def test_reference_kick_refuses_bad_runs():
    good = reference_table(10.9e-3)
    with pytest.raises(MeasureError):
        loop.reference_kick({key: value for key, value in good.items() if key != "v(xpll.xidac.nref)"}, VDD / 2, "xpll.")
    with pytest.raises(MeasureError):
        loop.reference_kick(good, VDD / 2, "xip.xpll.")
    twice = dict(good, **{"v(settle)": np.where((good["time"] < 0.12e-9) | ((good["time"] > 1e-9) & (good["time"] < 1.5e-9)),
                                                VDD, 0.0)})
    with pytest.raises(MeasureError):
        loop.reference_kick(twice, VDD / 2, "xpll.")
    with pytest.raises(MeasureError):
        loop.reference_kick(reference_table(10.9e-3, stop=1.0e-9), VDD / 2, "xpll.")
    with pytest.raises(MeasureError):
        loop.reference_kick(reference_table(10.9e-3, tau=-10e-9), VDD / 2, "xpll.")
    crossing = dict(good, **{"v(xpll.xidac.nref)": good["v(xpll.xidac.nref)"] - 12e-3 * (good["time"] > 2e-9)})
    with pytest.raises(MeasureError):
        loop.reference_kick(crossing, VDD / 2, "xpll.")


# OUTPUT BUFFER COUPLINGS

def test_coupling_nodes_of_the_output_buffer():
    netlist = "".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
    assert loop.coupling_nodes(netlist) == {"ckp": "inp", "ckn": "inn"}
    with pytest.raises(BenchError):
        loop.coupling_nodes(netlist.replace("Ccouplen ckn inn", "Ccouplen ckx inn"))
    with pytest.raises(BenchError):
        loop.coupling_nodes("")


def test_coupling_state_and_hold():
    netlist = "".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
    t = np.arange(0, 4001) * 1e-12
    ring = 0.45 * (np.sin(2 * math.pi * 4e9 * t) > 0)
    data = {"time": t, "v(xpll.ckp)": np.where(t < 1e-9, 0.40, ring), "v(xpll.ckn)": np.where(t < 1e-9, 0.0, 0.45 - ring),
            "v(xpll.xoutbuf.inp)": np.where(t < 1e-9, 0.34, ring + 0.12), "v(xpll.xoutbuf.inn)": 0.45 - ring + 0.10}
    state = loop.coupling_state(data, netlist, "xpll.", 2e-9, 4e-9)
    assert state["ckp"]["held"] == pytest.approx(0.40) and state["ckn"]["held"] == pytest.approx(0.0)
    assert state["ckp"]["charge"] == pytest.approx(-0.12) and state["ckn"]["charge"] == pytest.approx(-0.10)
    terms = loop.coupling_hold(state, "xip.xpll.").split()
    assert terms == ["v(xip.xpll.xoutbuf.inp)=0.520000", "v(xip.xpll.xoutbuf.inn)=0.100000"]
    del data["v(xpll.xoutbuf.inn)"]
    with pytest.raises(BenchError):
        loop.coupling_state(data, netlist, "xpll.", 2e-9, 4e-9)
    with pytest.raises(BenchError):
        loop.coupling_state(data, netlist, "xpll.", 5e-9, 6e-9)


# OPERATING POINT FROM A GUESS AT THE DEFAULT TOLERANCE

def test_first_point_keeps_circuit_voltages_only():
    assert loop.read_first_point(CASES / "loop_guess_known.raw") == {"mid": pytest.approx(0.35)}


@pytest.mark.parametrize("name", ["loop_guess_cut.raw", "loop_transistor_garbled.txt", "loop_guess_absent.raw"])
def test_first_point_refuses_garbled_or_missing_files(name):
    with pytest.raises(BenchError):
        loop.read_first_point(CASES / name)


needs_ngspice = pytest.mark.tools("ngspice")


@needs_ngspice
@pytest.mark.parametrize("options", [loop.TRANSISTOR_OPTIONS, loop.LAST_STEP_OPTIONS])
def test_nodeset_carries_the_guess_but_not_the_held_nodes(tmp_path, options):
    deck = f"""* divider
Vdd vdd 0 1
R1 vdd top 1k
R2 top mid 1k
R3 mid 0 2k
C1 top 0 1p
.ic v(top)=0.9
.options rshunt=1e10 {options}
.control
save v(mid)
tran 1p 10p 0 1p
wrdata out.txt v(mid)
echo {common.DONE}
.endc
.end
"""
    out = loop.with_nodeset(deck, tmp_path / "divider.sp")
    nodeset = [line for line in out.splitlines() if line.startswith(".nodeset ")]
    terms = dict(term.split("=") for line in nodeset for term in line.split()[1:])
    # .ic holds top at 0.9 V through the operating point, which leaves mid at 0.6 V
    assert float(terms["v(mid)"]) == pytest.approx(0.6, abs=1e-6)
    assert float(terms["v(vdd)"]) == pytest.approx(1.0) and "v(top)" not in terms
    assert out.index(".nodeset") < out.index(".options") and "tran 1p 10p" in out
    guess = (tmp_path / "divider_guess.sp").read_text()
    assert loop.GUESS_OPTIONS in guess and options not in guess and options in out
    with pytest.raises(BenchError):
        loop.with_nodeset(deck.replace(options, "method=gear"), tmp_path / "other.sp")


def test_guess_leaves_the_dac_reference_to_its_own_level(tmp_path):
    deck = f"""* reference
.subckt half top
R1 top nref 1k
R2 nref 0 1k
Cn nref 0 1p
.ends
Vdd vdd 0 1
xidac vdd half
R3 vdd mid 1k
R4 mid 0 1k
.ic v(xidac.nref)=0.3 v(mid)=0.4
.options rshunt=1e10 {loop.TRANSISTOR_OPTIONS}
.control
save v(mid)
tran 1p 10p 0 1p
wrdata out.txt v(mid)
echo {common.DONE}
.endc
.end
"""
    out = loop.with_nodeset(deck, tmp_path / "reference.sp")
    guess = (tmp_path / "reference_guess.sp").read_text()
    assert ".ic v(mid)=0.4\n" in guess and "nref" not in guess.split(".ic ")[1].splitlines()[0]
    assert ".ic v(xidac.nref)=0.3 v(mid)=0.4\n" in out
    nodeset = " ".join(line for line in out.splitlines() if line.startswith(".nodeset "))
    assert "v(vdd)=" in nodeset and "nref" not in nodeset and "v(mid)" not in nodeset


def test_guess_takes_the_next_shunt_only_when_no_operating_point_is_found(tmp_path, monkeypatch):
    deck = f"""* divider
Vdd vdd 0 1
R1 vdd mid 1k
R2 mid 0 1k
.options rshunt=1e10 {loop.TRANSISTOR_OPTIONS}
.control
save v(mid)
tran 1p 10p 0 1p
wrdata out.txt v(mid)
echo {common.DONE}
.endc
.end
"""
    real, tried = loop.run_ngspice, []

    def failing(text, path, reason="Error: Transient op failed, timestep too small"):
        shunt = re.search(r"(?m)^\.options (rshunt=\S+)", text)[1]
        tried.append(shunt)
        if shunt in failing.refused:
            raise BenchError(f"ngspice failed on {Path(path).name}: {reason}; see log")
        return real(text, path)

    monkeypatch.setattr(loop, "run_ngspice", failing)
    failing.refused = {"rshunt=1e10"}
    out = loop.with_nodeset(deck, tmp_path / "divider.sp")
    assert tried == ["rshunt=1e10", "rshunt=1e9"] and ".nodeset v(" in out
    assert ".options rshunt=1e10 " in out and "rshunt=1e9" not in out
    # the last shunt failing, or any other failure, stops the bench
    failing.refused = set(loop.GUESS_SHUNTS)
    with pytest.raises(BenchError, match="op failed"):
        loop.with_nodeset(deck, tmp_path / "again.sp")
    tried.clear()
    monkeypatch.setattr(loop, "run_ngspice", lambda text, path: failing(text, path, "Error: unknown subckt"))
    with pytest.raises(BenchError, match="unknown subckt"):
        loop.with_nodeset(deck, tmp_path / "other.sp")
    assert tried == ["rshunt=1e10"]


def test_run_tight_steps_down_only_on_a_time_step_too_small(tmp_path, monkeypatch):
    tried = []

    def run(deck, path):
        tried.append(deck)
        if deck != "deck 3":
            raise BenchError("ngspice failed on x.sp: doAnalyses: TRAN:  Timestep too small; time = 2.1e-09")
        return ""

    monkeypatch.setattr(loop, "with_nodeset", lambda deck, path: deck)
    monkeypatch.setattr(loop, "run_ngspice", run)
    steps = (5e-12, 4e-12, 3e-12)
    assert loop.run_tight(lambda step: f"deck {step * 1e12:.0f}", tmp_path / "x.sp", steps) == 3e-12
    assert tried == ["deck 5", "deck 4", "deck 3"]
    with pytest.raises(BenchError):
        loop.run_tight(lambda step: f"deck {step * 1e12:.0f}", tmp_path / "x.sp", steps[:2])

    def other(deck, path):
        tried.append(deck)
        raise BenchError("ngspice failed on x.sp: exit code 1")

    tried.clear()
    monkeypatch.setattr(loop, "run_ngspice", other)
    with pytest.raises(BenchError):
        loop.run_tight(lambda step: f"deck {step * 1e12:.0f}", tmp_path / "x.sp", steps)
    assert tried == ["deck 5"]


def test_only_the_last_step_integrates_by_gear(tmp_path):
    first, last = loop.TRANSISTOR_STEPS[0], loop.TRANSISTOR_STEPS[-1]
    assert loop.transistor_options(first) == loop.TRANSISTOR_OPTIONS and "method=trap" in loop.TRANSISTOR_OPTIONS
    assert loop.transistor_options(last) == loop.LAST_STEP_OPTIONS and "method=gear" in loop.LAST_STEP_OPTIONS
    setup = DeckSetup(tmp_path)
    windows = [loop.Window(18, 896, loop.START_LENGTH, first=True)]
    decks = {step: loop.free_deck(setup, tmp_path / "kit.spice", windows, [loop.RELEASE],
                                  loop.RELEASE + loop.START_LENGTH, "start.txt", as_transistor=True, transistor_step=step)
             for step in (first, last)}
    # the start run stays under trap at every step; only the transistor run turns to gear at the last
    assert all("method=gear" not in deck and loop.TRANSISTOR_OPTIONS in deck for deck in decks.values())
    assert f"0 {last:.3g}\n" in decks[last]


def test_settling_deck_takes_its_options_and_the_ladder_tightens_reltol(tmp_path):
    setup = DeckSetup(tmp_path)
    files = {"top": tmp_path / "pll_settling.sp", "model": tmp_path / "ring_model.sp"}
    decks = [loop.settling_deck(setup, tmp_path / "kit.spice", files, 1e-9, 170e-9, "settling.txt", options)
             for options in loop.SETTLE_OPTIONS]
    assert f".options rshunt=1e10 {loop.SETTLE_OPTIONS[0]}\n" in decks[0] and "reltol" not in loop.SETTLE_OPTIONS[0]
    assert f".options rshunt=1e10 {loop.SETTLE_OPTIONS[1]}\n" in decks[1] and "reltol=1e-4" in loop.SETTLE_OPTIONS[1]
    assert all("chgtol=1e-16" in options and "method=gear" in options for options in loop.SETTLE_OPTIONS)


def test_first_to_end_moves_on_only_at_a_time_step_too_small():
    tried = []

    def run(rung):
        tried.append(rung)
        if rung == "a":
            raise BenchError("ngspice failed on s.sp: doAnalyses: TRAN:  Timestep too small; time = 7.2e-09")

    assert loop.first_to_end(run, ("a", "b"), "s.sp", str) == "b" and tried == ["a", "b"]
    tried.clear()
    with pytest.raises(BenchError):
        loop.first_to_end(run, ("a",), "s.sp", str)
    assert tried == ["a"]
