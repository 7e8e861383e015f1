import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from common import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 250e-12
VDD = 0.7


def edges(delay, count=8, period=PERIOD):
    return delay + period * np.arange(count)


def trapezoid(t, delay, duty, edge=10e-12, period=PERIOD, vdd=VDD):
    """A clock with linear edges, its mid-swing crossings at delay and delay + duty * period."""
    phase = ((t - delay) % period) / period * period
    high = duty * period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    wrapped = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return vdd * np.maximum(np.minimum(rise, fall), wrapped)


def lane_table(delays, duties, pi_in=(0.5, 0.5), theta=90.0, stop=3e-9, step=0.5e-12):
    t = np.arange(0.0, stop, step)
    table = {"time": t, "v(ck)": trapezoid(t, 0.0, 0.5),
             "v(xqgen.ck1p)": trapezoid(t, 0.0, pi_in[0]), "v(xqgen.ck1n)": trapezoid(t, pi_in[0] * PERIOD, 1 - pi_in[0]),
             "v(xqgen.ck2p)": trapezoid(t, theta / 360 * PERIOD, pi_in[1]),
             "v(xqgen.ck2n)": trapezoid(t, (theta / 360 + pi_in[1]) * PERIOD, 1 - pi_in[1]),
             "v(xqgen.l1a)": 0.35 + 0.1 * np.sin(2 * np.pi * t / PERIOD),
             "v(xqgen.l2a)": 0.35 + 0.2 * np.sin(2 * np.pi * t / PERIOD)}
    for node in ("l1b", "l1c", "l1d", "l2b", "l2c", "l2d"):
        table[f"v(xqgen.{node})"] = 0.40 + 0.05 * np.sin(2 * np.pi * t / PERIOD)
    for phase, delay, duty in zip(lane.PHASES, delays, duties):
        table[f"v({phase})"] = trapezoid(t, delay, duty)
    table["v(dout)"] = serializer_output(t, delays, table)
    return table


def serializer_output(t, delays, table, period=PERIOD):
    """dout of an ideal serializer on the given phases: bit k of each cycle while ck(k) and ck(k+90) are high."""
    sequence = lane.prbs7(4 * int(t[-1] / period) + 8, state=1)
    high = [table[f"v({phase})"] > VDD / 2 for phase in lane.PHASES]
    out = np.zeros_like(t, dtype=bool)
    for slot in range(4):
        cycle = np.floor((t - delays[slot]) / period).astype(int) + 1
        selected = np.array(sequence)[4 * cycle + slot] == 1
        out |= selected & high[slot] & high[(slot + 1) % 4]
    return VDD * out


# PHASES AND SPACINGS

def test_mean_phase_known_delay():
    assert lane.mean_phase(edges(30e-12), edges(0.0), PERIOD) == pytest.approx(0.12)


def test_mean_phase_near_the_reference_edge_does_not_split():
    # edges 1 ps before and after the reference average to 0, not to one half
    jittered = np.sort(np.concatenate([edges(-1e-12, 4, 2 * PERIOD) + PERIOD, edges(1e-12, 4, 2 * PERIOD)]))
    value = lane.mean_phase(jittered, edges(0.0), PERIOD)
    assert min(value, 1 - value) < 0.01


def test_spacing_errors_known_pattern():
    delays = [0.0, 65e-12, 125e-12, 185e-12]  # 93.6, 86.4, 86.4, 93.6 degrees
    errors = lane.spacing_errors([edges(delay) for delay in delays], PERIOD)
    assert errors == pytest.approx([3.6, -3.6, -3.6, 3.6], abs=1e-6)


def test_spacing_errors_see_a_late_ck90_with_its_sign():
    early = lane.spacing_errors([edges(d) for d in (0.0, 60e-12, 125e-12, 187.5e-12)], PERIOD)
    late = lane.spacing_errors([edges(d) for d in (0.0, 65e-12, 125e-12, 187.5e-12)], PERIOD)
    assert early[0] == pytest.approx(-3.6) and late[0] == pytest.approx(3.6)


def test_spacing_errors_refuse_swapped_phases():
    with pytest.raises(MeasureError):
        lane.spacing_errors([edges(d) for d in (0.0, 125e-12, 62.5e-12, 187.5e-12)], PERIOD)


def test_spacing_errors_refuse_three_phases_and_garbled_edges():
    with pytest.raises(MeasureError):
        lane.spacing_errors([edges(0.0)] * 3, PERIOD)
    with pytest.raises(MeasureError):
        lane.spacing_errors([edges(0.0), edges(62.5e-12)[::-1], edges(125e-12), edges(187.5e-12)], PERIOD)
    with pytest.raises(MeasureError):
        lane.spacing_errors([edges(0.0), np.array([1e-12]), edges(125e-12), edges(187.5e-12)], PERIOD)


def test_worst_keeps_sign_in_both_orders():
    assert lane.worst([1.0, -2.5, 2.0]) == -2.5
    assert lane.worst([2.0, -2.5, 1.0]) == -2.5
    assert lane.worst([2.5, -1.0]) == 2.5
    with pytest.raises(MeasureError):
        lane.worst([])


def test_duty_farthest_in_both_orders():
    assert lane.duty_farthest([0.49, 0.525, 0.51]) == 0.525
    assert lane.duty_farthest([0.51, 0.525, 0.49]) == 0.525
    assert lane.duty_farthest([0.52, 0.47]) == 0.47
    with pytest.raises(MeasureError):
        lane.duty_farthest([])


# LANE FIGURES

def test_lane_figures_known_waveforms():
    delays = [0.0, 65e-12, 125e-12, 185e-12]
    duties = [0.48, 0.5, 0.53, 0.5]
    figures = lane.lane_figures(lane_table(delays, duties, pi_in=(0.46, 0.44), theta=80.0, stop=6e-9), VDD, PERIOD, 0.5e-9, 5.9e-9,
                                windows_from=0.5e-9)
    assert figures["rise_errors"] == pytest.approx([3.6, -3.6, -3.6, 3.6], abs=0.05)
    assert figures["duties"] == pytest.approx(duties, abs=1e-3)
    assert figures["skew"] == pytest.approx(7.2, abs=0.05)
    assert figures["duty_pi_in"] == pytest.approx(0.46, abs=1e-3)
    # the XOR's mean: 80 degrees between the rising edges and 72.8 between the falling ones
    assert figures["theta"] == pytest.approx(76.4, abs=0.1)
    assert figures["swing"] == pytest.approx((0.15 / VDD, 0.55 / VDD), abs=1e-3)
    assert figures["swings"]["l1b"] == pytest.approx((0.35 / VDD, 0.45 / VDD), abs=1e-3)
    windows = [(delays[k] + duties[k] * PERIOD - delays[(k + 1) % 4]) % PERIOD / PERIOD * 360 for k in range(4)]
    assert figures["windows"] == pytest.approx(windows, abs=0.3)
    # falling edges: each phase falls duty * period after it rises
    falls = [delay + duty * PERIOD for delay, duty in zip(delays, duties)]
    expected = [((falls[(k + 1) % 4] - falls[k]) % PERIOD) / PERIOD * 360 - 90 for k in range(4)]
    assert figures["fall_errors"] == pytest.approx(expected, abs=0.05)


def test_lane_figures_refuse_a_window_outside_the_run():
    table = lane_table([0.0, 62.5e-12, 125e-12, 187.5e-12], [0.5] * 4)
    with pytest.raises(MeasureError):
        lane.lane_figures(table, VDD, PERIOD, 0.5e-9, 4e-9)


def test_lane_figures_refuse_a_missing_node():
    table = lane_table([0.0, 62.5e-12, 125e-12, 187.5e-12], [0.5] * 4)
    del table["v(ck90)"]
    with pytest.raises(KeyError):
        lane.lane_figures(table, VDD, PERIOD, 0.5e-9, 2.9e-9)


# CHARACTERISTIC

def test_interpolate_between_codes():
    assert lane.interpolate([0, 32, 63], [0.44, 0.50, 0.56], 16) == pytest.approx(0.47)
    assert lane.interpolate([0, 32, 63], [80.0, 90.0, 110.0], 63) == pytest.approx(110.0)


def test_interpolate_never_extrapolates():
    with pytest.raises(MeasureError):
        lane.interpolate([8, 32, 56], [0.44, 0.50, 0.56], 60)


def test_interpolate_refuses_garbled_points():
    with pytest.raises(MeasureError):
        lane.interpolate([32, 0, 63], [0.5, 0.44, 0.56], 10)
    with pytest.raises(MeasureError):
        lane.interpolate([0, 32], [0.5, 0.44, 0.56], 10)
    with pytest.raises(MeasureError):
        lane.interpolate([0, 32, 63], [0.5, float("nan"), 0.56], 10)


# DETECTOR TRIP POINTS

def test_bisect_finds_trip_points_of_either_sense():
    trips, brackets = lane.bisect({"rising": (0.44, 0.56), "falling": (75.0, 105.0)}, 12,
                                  lambda values: {"rising": int(values["rising"] > 0.5031), "falling": int(values["falling"] < 88.2)})
    assert trips["rising"][0] == pytest.approx(0.5031, abs=1e-4) and trips["rising"][1] == 1
    assert trips["falling"][0] == pytest.approx(88.2, abs=0.02) and trips["falling"][1] == 0
    assert brackets["rising"][0] <= 0.5031 <= brackets["rising"][1]
    assert brackets["falling"][1] - brackets["falling"][0] == pytest.approx(30.0 / 2 ** 12)


def test_the_bench_brackets_are_fine_enough():
    assert (lane.SKEW_SPAN[1] - lane.SKEW_SPAN[0]) / 2 ** lane.TRIP_STEPS <= 0.15
    assert (lane.THETA_SPAN[1] - lane.THETA_SPAN[0]) / 2 ** lane.TRIP_STEPS <= 0.25


def test_bisect_refuses_a_trip_point_outside_the_span():
    with pytest.raises(MeasureError):
        lane.bisect({"stuck": (0.44, 0.56)}, 4, lambda values: {"stuck": 1})


@pytest.mark.parametrize("trip", [0.40, 0.60])
def test_bisect_refuses_a_trip_point_below_or_above_the_span(trip):
    with pytest.raises(MeasureError):
        lane.bisect({"one": (0.44, 0.56)}, 6, lambda values: {"one": int(values["one"] > trip)})


def test_bisect_takes_one_run_for_the_sense_and_one_a_step():
    runs = []

    def evaluate(values):
        runs.append(values)
        return {"one": int(values["one"] > 0.5)}

    lane.bisect({"one": (0.44, 0.56)}, 6, evaluate)
    assert len(runs) == 7 and runs[0] == {"one": 0.56}


def test_decisions_read_from_a_run_log():
    text = (CASES / "qgen_detector_run.log").read_text()
    assert lane.decisions(text, VDD) == {"c0": 1, "c1": 0, "q": 1}


def test_decisions_of_a_run_with_one_chop_state():
    text = (CASES / "qgen_detector_one_chop.log").read_text()
    assert lane.decisions(text, VDD, ("c0", "q")) == {"c0": 0, "q": 1}
    with pytest.raises(MeasureError):
        lane.decisions(text, VDD)
    with pytest.raises(MeasureError):
        lane.decisions((CASES / "qgen_detector_run.log").read_text(), VDD, ("c0", "q"))


def test_detector_deck_leaves_the_chop_high_detector_out():
    class Setup:
        corner, vdd, header = "tt", VDD, Path("header.spice")

    both = lane.detector_deck(Setup(), "trip", Path("lane.spice"), 16, -0.5, 0.5, 90.0, decision_at=45e-9)
    one = lane.detector_deck(Setup(), "trip", Path("lane.spice"), 16, -0.5, None, 90.0, decision_at=45e-9)
    assert "xc1dcd" in both and "echo decision c1" in both
    assert "c1_" not in one and "xc0dcd" in one and "echo decision q" in one
    assert "PULSE(0 {vdd} 4.5e-08" in one and "tran 1e-12 4.65e-08 0 2e-12" in one


def test_decisions_refuse_undecided_missing_and_garbled():
    for name in ("qgen_detector_undecided.log", "qgen_detector_missing.log", "qgen_detector_garbled.log"):
        with pytest.raises(MeasureError):
            lane.decisions((CASES / name).read_text(), VDD)


# DECKS

def test_clock_source_refuses_a_duty_that_does_not_fit():
    with pytest.raises(BenchError):
        lane.clock_source("ck", "ck", PERIOD, 0.05, 0.0)


def test_code_sources_hold_bits_low_until_after_the_operating_point():
    text = lane.code_sources("dly", [(0.0, 5), (10e-9, 2)], 3, VDD)
    lines = dict(line.split(" ", 1) for line in text.splitlines() if line.startswith("V"))
    assert lines["Vdly0"].startswith("dly0_drive 0 pwl(0 0 5e-11 0 1e-10 0.7 1e-08 0.7 1.005e-08 0)")
    assert lines["Vdly1"].startswith("dly1_drive 0 pwl(0 0 1e-08 0 1.005e-08 0.7)")
    assert lines["Vdly2"].startswith("dly2_drive 0 pwl(0 0 5e-11 0 1e-10 0.7 1e-08 0.7 1.005e-08 0)")


def test_code_sources_drive_each_pin_through_the_kit_buffer():
    text = lane.code_sources("dly", [(0.0, 5)], 3, VDD)
    for bit in range(3):
        assert f"xb_dly{bit} 0 vdd dly{bit}_drive dly{bit} {lane.CODE_BUFFER}" in text.splitlines()
    assert not [line for line in text.splitlines() if line.startswith("R")]


def test_lane_deck_buffers_every_control_of_the_lane():
    class Setup:
        corner, vdd, header, netlist = "tt", VDD, Path("header.spice"), Path("cells.spice")

    deck = lane.lane_deck(Setup(), "lane", 0.5, [(0.0, 32, 32)], 16, 1e-9)
    pins = deck.split("\nxqgen ck ")[1].split()[:16]
    assert pins[-2:] == ["chop", "cmp_ck"]
    for pin in pins:
        assert f"\nxb_{pin} 0 vdd {pin}_drive {pin} {lane.CODE_BUFFER}\n" in deck
        assert f"\nR{pin} " not in deck


def test_buffered_pins_start_held_low_and_keep_their_holds():
    class Setup:
        corner, vdd, header, netlist = "tt", VDD, Path("header.spice"), Path("cells.spice")

    deck = lane.lane_deck(Setup(), "lane", 0.5, [(0.0, 32, 32)], 16, 1e-9)
    held = deck.split("\n.ic ")[1].split("\n")[0].split()
    pins = [f"dcc{bit}" for bit in range(6)] + [f"dly{bit}" for bit in range(6)] + ["pi_i0", "pi_i1", "chop", "cmp_ck"]
    assert [f"v({pin})=0" for pin in pins] == [item for item in held if item.split("(")[1].split(")")[0] in pins]
    cut = lane.fewer_holds(deck).split("\n.ic ")[1].split("\n")[0].split()
    assert all(f"v({pin})=0" in cut for pin in pins) and "v(xqgen.l1a)=0.5425" not in " ".join(cut)


def test_the_bench_buffers_the_lane_as_the_ip_does():
    import loop
    top = (ROOT / "top" / "cavquad.sp").read_text()
    buffers = {words[4]: words[5] for words in (line.split() for line in top.splitlines()) if words and words[0].startswith("xb_")}
    instance = next(line.split() for line in top.splitlines() if line.startswith("xqgen "))
    controls = instance[2:18]
    assert controls[0] == "b_dcc0" and controls[-1] == "b_cmp_ck"
    assert {buffers[pin] for pin in controls} == {lane.CODE_BUFFER} == {loop.INTERFACE_BUFFER}


def test_code_buffer_cell_from_the_kit_and_refused_without_it(tmp_path, monkeypatch):
    cell = lane.code_buffer_cell()
    assert cell.startswith(f".subckt {lane.CODE_BUFFER} VSS VDD A Y") and cell.rstrip().endswith(".ends")
    assert cell.count("nfin=") == 4
    monkeypatch.setattr(lane.common, "KIT_CDL", tmp_path / "nokit.sp")
    with pytest.raises(BenchError):
        lane.code_buffer_cell()
    (tmp_path / "nokit.sp").write_text(".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    with pytest.raises(BenchError):
        lane.code_buffer_cell()


def test_instance_copies_give_each_instance_its_own_cell():
    cells = ".subckt inv a y vdd vss\nNp y a vdd vdd pmos_lvt l=20n nfin=2\n.ends\n"
    top = ".subckt qgen a b vdd vss\nx1 a m vdd vss inv\nx2 m b vdd vss inv\n.ends qgen\n"
    text, names = lane.instance_copies(cells, top)
    assert names == {"x1": "inv_1", "x2": "inv_2"}
    assert ".subckt inv_1 a y vdd vss" in text and ".subckt inv_2 a y vdd vss" in text
    assert "x2 m b vdd vss inv_2" in text


def test_instance_copies_refuse_an_unknown_cell():
    with pytest.raises(BenchError):
        lane.instance_copies(".subckt inv a y\n.ends\n", ".subckt qgen a b\nx1 a b nand\n.ends\n")


def test_run_deck_falls_back_to_gear_only_on_a_time_step_too_small(monkeypatch):
    calls = []

    def fake(deck, path):
        calls.append(deck)
        if "method=trap" in deck:
            raise BenchError("ngspice failed on a.sp: doAnalyses: TRAN:  Timestep too small; time = 4e-11")
        return "done"

    monkeypatch.setattr(lane, "run_ngspice", fake)
    fallbacks = []
    assert lane.run_deck(".options method=trap\n", Path("/tmp/a.sp"), fallbacks) == "done"
    assert calls == [".options method=trap\n", ".options method=gear\n"] and fallbacks == ["a (gear)"]


def test_run_deck_cuts_the_holds_when_the_operating_point_fails(monkeypatch):
    calls = []

    def fake(deck, path):
        calls.append(deck)
        if "v(xqgen.l1a)" in deck:
            raise BenchError("ngspice failed on a.sp: Error: Transient op failed, timestep too small")
        return "done"

    monkeypatch.setattr(lane, "run_ngspice", fake)
    fallbacks = []
    deck = ".ic v(xqgen.ckp)=0 v(xqgen.ckn)=0.7 v(xqgen.l1a)=0.5 v(xqgen.xbuf1a.xp)=0.35 v(xqgen.xbuf1a.yp)=0\n.options method=trap\n"
    assert lane.run_deck(deck, Path("/tmp/a.sp"), fallbacks) == "done"
    assert calls[1] == ".ic v(xqgen.ckp)=0 v(xqgen.ckn)=0.7 v(xqgen.xbuf1a.yp)=0\n.options method=trap\n"
    assert fallbacks == ["a (fewer holds)"]


def test_run_deck_gives_up_when_no_hold_is_left_to_cut(monkeypatch):
    def fake(deck, path):
        raise BenchError("ngspice failed on a.sp: Error: Transient op failed, timestep too small")

    monkeypatch.setattr(lane, "run_ngspice", fake)
    with pytest.raises(BenchError):
        lane.run_deck(".ic v(xqgen.ckp)=0\n.options method=trap\n", Path("/tmp/a.sp"), [])


def test_run_deck_lowers_the_shunt_when_every_operating_point_fails(monkeypatch):
    calls = []

    def fake(deck, path):
        calls.append(deck)
        if "rshunt=1e10" in deck:
            raise BenchError("ngspice failed on a.sp: Error: Transient op failed, timestep too small")
        return "done"

    monkeypatch.setattr(lane, "run_ngspice", fake)
    fallbacks = []
    deck = ".ic v(xqgen.ckp)=0 v(xqgen.l1a)=0.5\n.options rshunt=1e10 method=trap\n"
    assert lane.run_deck(deck, Path("/tmp/a.sp"), fallbacks) == "done"
    assert calls[-1] == ".ic v(xqgen.ckp)=0 v(xqgen.l1a)=0.5\n.options rshunt=1e9 method=trap\n"
    assert fallbacks == ["a (fewer holds)", "a (gear)", "a (1 Gohm shunt)"]
    assert len(calls) == 4


def test_run_deck_lowers_the_shunt_only_for_an_operating_point(monkeypatch):
    calls = []

    def fake(deck, path):
        calls.append(deck)
        raise BenchError("ngspice failed on a.sp: doAnalyses: TRAN:  Timestep too small; time = 4e-11")

    monkeypatch.setattr(lane, "run_ngspice", fake)
    with pytest.raises(BenchError):
        lane.run_deck(".options rshunt=1e10 method=trap\n", Path("/tmp/a.sp"), [])
    assert not any("rshunt=1e9" in deck for deck in calls)


def test_run_deck_passes_other_failures_on(monkeypatch):
    def fake(deck, path):
        raise BenchError("ngspice failed on a.sp: Error: unknown subckt")

    monkeypatch.setattr(lane, "run_ngspice", fake)
    fallbacks = []
    with pytest.raises(BenchError):
        lane.run_deck(".options method=trap\n", Path("/tmp/a.sp"), fallbacks)
    assert fallbacks == []


def test_steady_clock_starts_high_when_its_high_time_spans_zero():
    low = lane.steady_clock("a", "a", PERIOD, 0.5, 0.25 * PERIOD)
    high = lane.steady_clock("b", "b", PERIOD, 0.5, 1.0 * PERIOD - 1e-12)
    assert "PULSE(0 {vdd} 6.25e-11 " in low
    # rises 1 ps before the period ends, so it is high at 0 and first falls half a period later
    assert "PULSE({vdd} 0 1.24e-10 " in high and " 1.05e-10 2.5e-10)" in high


# SERIALIZER WINDOWS

def test_prbs7_has_its_period_and_balance():
    sequence = lane.prbs7(254)
    assert sequence[:127] == sequence[127:]
    assert sum(sequence[:127]) == 64
    assert sequence[:7] != [1] * 7


def test_prbs7_refuses_a_zero_seed():
    with pytest.raises(BenchError):
        lane.prbs7(10, state=0)


def serial_output(t, windows, sequence, start=0.1e-9, period=PERIOD, edge=4e-12):
    """dout high while a 1 is selected: window k opens 90(k+1) degrees after ck0 rises and lasts windows[k]."""
    out = np.zeros_like(t)
    for index, bit in enumerate(sequence):
        cycle, slot = divmod(index, 4)
        opens = start + cycle * period + (slot + 1) * period / 4
        closes = opens + windows[slot] / 360 * period
        if bit:
            out = np.maximum(out, np.clip((t - opens) / edge + 0.5, 0, 1) * np.clip((closes - t) / edge + 0.5, 0, 1))
    return VDD * out


def test_window_widths_known_windows():
    t = np.arange(0.0, 4e-9, 0.25e-12)
    windows = [95.0, 88.0, 90.0, 86.0]
    dout = serial_output(t, windows, lane.prbs7(60))
    reference = edges(0.1e-9, count=16)
    found = lane.window_widths(t, dout, reference, PERIOD, VDD / 2)
    assert found == pytest.approx(windows, abs=0.2)


def test_window_widths_follow_the_slot_not_the_order():
    t = np.arange(0.0, 4e-9, 0.25e-12)
    windows = [86.0, 90.0, 88.0, 95.0]
    dout = serial_output(t, windows, lane.prbs7(60))
    found = lane.window_widths(t, dout, edges(0.1e-9, count=16), PERIOD, VDD / 2)
    assert found == pytest.approx(windows, abs=0.2)


def test_window_widths_refuse_a_slot_without_a_single_one():
    t = np.arange(0.0, 4e-9, 0.25e-12)
    sequence = [1, 0, 0, 0] * 15
    dout = serial_output(t, [90.0] * 4, sequence)
    with pytest.raises(MeasureError):
        lane.window_widths(t, dout, edges(0.1e-9, count=16), PERIOD, VDD / 2)


def boundary_output(t, windows, sequence, start=0.1e-9, period=PERIOD, edge=4e-12):
    """dout of a serializer whose window k ends where window k + 1 begins: window 0 opens 90 degrees after ck0
    rises, and the four windows, which must add up to 360 degrees, follow it in turn."""
    assert sum(windows) == pytest.approx(360)
    level = np.zeros_like(t)
    bounds = np.cumsum([90.0] + list(windows))
    for index, bit in enumerate(sequence):
        cycle, slot = divmod(index, 4)
        opens = start + cycle * period + bounds[slot] / 360 * period
        closes = start + cycle * period + bounds[slot + 1] / 360 * period
        level = np.where((t >= opens) & (t < closes), bit, level)
    # edges of about the given length, centred on each change by an odd number of samples
    samples = int(round(edge / (t[1] - t[0]))) | 1
    return VDD * np.convolve(level, np.ones(samples) / samples, mode="same")


@pytest.mark.parametrize("windows", [[95.0, 88.0, 90.0, 87.0], [87.0, 90.0, 88.0, 95.0]])
def test_window_widths_of_toggling_data_from_both_levels(windows):
    # a fine grid, so that the windows' ends fall within 0.04 degree of where they are asked
    t = np.arange(0.0, 4e-9, 0.025e-12)
    dout = boundary_output(t, windows, lane.data_bits("toggle", 60))
    found = lane.window_widths(t, dout, edges(0.1e-9, count=16), PERIOD, VDD / 2, lane.PATTERNS["toggle"])
    assert found == pytest.approx(windows, abs=0.2)


def test_window_widths_of_toggling_data_refused_from_single_ones_alone():
    t = np.arange(0.0, 4e-9, 0.25e-12)
    dout = boundary_output(t, [90.0] * 4, lane.data_bits("toggle", 60))
    with pytest.raises(MeasureError):
        lane.window_widths(t, dout, edges(0.1e-9, count=16), PERIOD, VDD / 2)


@pytest.mark.parametrize("levels", [(), ("middle",), ("high", "mid")])
def test_window_widths_refuse_unknown_levels(levels):
    t = np.arange(0.0, 4e-9, 0.25e-12)
    dout = boundary_output(t, [90.0] * 4, lane.data_bits("toggle", 60))
    with pytest.raises(MeasureError):
        lane.window_widths(t, dout, edges(0.1e-9, count=16), PERIOD, VDD / 2, levels)


def test_toggling_data_holds_one_zero_one_zero_on_the_four_inputs():
    assert lane.data_bits("toggle", 8) == [1, 0, 1, 0, 1, 0, 1, 0]
    text = lane.serializer_data(PERIOD, 3e-9, VDD, 30e-12, "toggle")
    for slot, bit in enumerate((1, 0, 1, 0)):
        points = text.split(f"Vd{slot} ")[1].split("pwl(")[1].split(")")[0].split()
        assert [float(value) for value in points[1::2]] == [bit * VDD]


def test_data_bits_refuse_an_unknown_pattern():
    with pytest.raises(BenchError):
        lane.data_bits("prbs9", 8)


@pytest.mark.parametrize("ck0_rise", [30e-12, 170e-12])
def test_serializer_data_changes_away_from_each_window(ck0_rise):
    text = lane.serializer_data(PERIOD, 3e-9, VDD, ck0_rise)
    assert text.count("pwl(") == 4
    for slot in range(4):
        points = text.split(f"Vd{slot} ")[1].split("pwl(")[1].split(")")[0].split()
        times = [float(value) for value in points[0::2]][1:]
        assert len(times) > 4
        for time in times:
            phase = ((time - ck0_rise) / PERIOD * 360) % 360
            middle = (slot + 1.5) * 90 % 360
            assert 160 < (phase - middle) % 360 < 200


# REPLAY

def test_replay_source_repeats_one_period():
    t = np.linspace(0.0, PERIOD, 200)
    text = lane.replay_source("x", "x", t, 0.5 + 0.1 * np.sin(2 * np.pi * t / PERIOD), PERIOD, 3 * PERIOD)
    values = [float(value) for value in text.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    quarter = lane.REPLAY_POINTS // 4
    assert levels[quarter] == pytest.approx(0.6, abs=1e-3)
    assert levels[lane.REPLAY_POINTS + quarter] == pytest.approx(0.6, abs=1e-3)
    assert times[lane.REPLAY_POINTS] == pytest.approx(PERIOD)


def test_replay_source_refuses_less_than_a_period():
    t = np.linspace(0.0, PERIOD / 2, 50)
    with pytest.raises(MeasureError):
        lane.replay_source("x", "x", t, np.ones_like(t), PERIOD, 3 * PERIOD)


def test_replay_skews_read_each_code():
    t = np.arange(0.0, 2e-9, 0.25e-12)
    table = {"time": t}
    for index, skew in enumerate((4.0, 0.0, -4.0)):
        delays = [0.0, (90 + skew / 2) / 360 * PERIOD, 0.5 * PERIOD, (270 - skew / 2) / 360 * PERIOD]
        for phase, delay in zip(lane.PHASES, delays):
            table[f"v(c{index}{phase})"] = trapezoid(t, delay, 0.5)
    assert lane.replay_skews(table, VDD, PERIOD) == pytest.approx([4.0, 0.0, -4.0], abs=0.05)


def test_replay_deck_takes_a_whole_period_from_a_coarse_recording(tmp_path):
    class Setup:
        corner, vdd, header = "tt", VDD, tmp_path / "header.spice"

    t = np.arange(0.0, 2e-9 + 1e-15, 3e-12)
    table = {"time": t}
    for node in ("l2a", "l2b", "l2c", "l2d"):
        table[f"v(xqgen.{node})"] = 0.5 + 0.1 * np.sin(2 * np.pi * t / PERIOD)
    deck = lane.replay_deck(Setup(), "replay", tmp_path / "lane.spice", table, PERIOD, ("phbuf_a", "phbuf_b"))
    assert sum(line.startswith("Vl2") for line in deck.splitlines()) == 4 and "xc2xbuf2b" in deck


@pytest.mark.parametrize("delay", [5e-12, 35e-12, 55e-12])
def test_window_widths_take_the_serializer_delay(delay):
    t = np.arange(0.0, 4e-9, 0.25e-12)
    windows = [95.0, 88.0, 90.0, 86.0]
    dout = serial_output(t, windows, lane.prbs7(60), start=0.1e-9 + delay)
    found = lane.window_widths(t, dout, edges(0.1e-9, count=16), PERIOD, VDD / 2)
    assert found == pytest.approx(windows, abs=0.2)


def test_run_deck_halves_the_step_when_gear_stops_too(monkeypatch):
    calls = []

    def fake(deck, path):
        calls.append(deck)
        if "0 2e-12" in deck:
            raise BenchError("ngspice failed on a.sp: doAnalyses: TRAN:  Timestep too small; time = 8e-10")
        return "done"

    monkeypatch.setattr(lane, "run_ngspice", fake)
    fallbacks = []
    deck = ".options method=trap\ntran 1e-12 9e-09 0 2e-12\n"
    assert lane.run_deck(deck, Path("/tmp/a.sp"), fallbacks) == "done"
    assert calls[-1] == ".options method=trap\ntran 5e-13 9e-09 0 1e-12\n"
    assert fallbacks == ["a (gear)", "a (half the step)"]


# WINDOWS FROM THE PHASES' EDGES

def phase_edges(delays, duties, count=8, period=PERIOD):
    rises = [edges(delay, count, period) for delay in delays]
    falls = [edges(delay + duty * period, count, period) for delay, duty in zip(delays, duties)]
    return rises, falls


def test_phase_windows_known_answer():
    # window k from the rise of ck(k+90) to the fall of ck(k): 198 less 86.4, 266.4 less 180, 342 less 273.6, 453.6 less 360
    delays = [0.0, 60e-12, 125e-12, 190e-12]  # 0, 86.4, 180, 273.6 degrees
    duties = [0.55, 0.5, 0.45, 0.5]
    rises, falls = phase_edges(delays, duties)
    windows = lane.phase_windows(rises, falls, PERIOD)
    assert windows == pytest.approx([111.6, 86.4, 68.4, 93.6], abs=1e-6)


def test_phase_windows_of_ideal_phases_are_90():
    rises, falls = phase_edges([0.0, 62.5e-12, 125e-12, 187.5e-12], [0.5] * 4)
    assert lane.phase_windows(rises, falls, PERIOD) == pytest.approx([90.0] * 4, abs=1e-9)


def test_phase_windows_catch_swapped_rises_and_falls():
    rises, falls = phase_edges([0.0, 62.5e-12, 125e-12, 187.5e-12], [0.5] * 4)
    rises[0], falls[0] = falls[0], rises[0]
    with pytest.raises(MeasureError):
        lane.phase_windows(rises, falls, PERIOD)
    # every phase swapped at 55% duty reads the low windows, 72 degrees, not the 108 of the high ones
    rises, falls = phase_edges([0.0, 62.5e-12, 125e-12, 187.5e-12], [0.55] * 4)
    assert lane.phase_windows(rises, falls, PERIOD) == pytest.approx([108.0] * 4, abs=1e-6)
    assert lane.phase_windows(falls, rises, PERIOD) == pytest.approx([72.0] * 4, abs=1e-6)


def test_window_error_takes_the_worst_window_in_both_orders():
    import qgen
    assert qgen.window_error([90.5, 87.5, 91.0, 92.0]) == pytest.approx(2.5)
    assert qgen.window_error([92.0, 91.0, 87.5, 90.5]) == pytest.approx(2.5)
    assert qgen.window_error([92.75, 88.0, 90.0, 90.0]) == pytest.approx(2.75)
    assert qgen.window_error([90.0, 90.0, 88.0, 92.75]) == pytest.approx(2.75)


def test_lane_figures_give_both_window_figures_per_slot():
    # a late ck180 narrows window 1 and widens window 2; the serializer's windows follow the same slots
    delays = [0.0, 62.5e-12, 130e-12, 187.5e-12]
    table = lane_table(delays, [0.5] * 4, stop=6e-9)
    figures = lane.lane_figures(table, VDD, PERIOD, 0.5e-9, 5.9e-9, windows_from=0.5e-9)
    assert figures["windows"] == pytest.approx([90.0, 82.8, 97.2, 90.0], abs=0.05)
    assert figures["serializer_windows"] == pytest.approx([90.0, 82.8, 97.2, 90.0], abs=0.5)  # dout sampled at 0.5 ps
    assert lane.lane_figures(table, VDD, PERIOD, 0.5e-9, 5.9e-9)["serializer_windows"] is None


def test_phase_windows_refuse_missing_edges():
    rises, falls = phase_edges([0.0, 62.5e-12, 125e-12, 187.5e-12], [0.5] * 4)
    with pytest.raises(MeasureError):
        lane.phase_windows(rises[:3], falls[:3], PERIOD)
    gapped = [rises[0], falls[0]]
    gapped[1] = np.delete(falls[0], 3)  # one fall of ck0 lost
    with pytest.raises(MeasureError):
        lane.phase_windows([gapped[0]] + rises[1:], [gapped[1]] + falls[1:], PERIOD)
    with pytest.raises(MeasureError):
        lane.phase_windows([np.array([])] + rises[1:], falls, PERIOD)
    with pytest.raises(MeasureError):
        lane.phase_windows([edges(0.0, 1)] + rises[1:], [edges(125e-12, 1)] + falls[1:], PERIOD)
    import qgen
    with pytest.raises(MeasureError):
        qgen.window_error(None)
    with pytest.raises(MeasureError):
        qgen.window_error([90.0, 90.0, 90.0])


def test_serializer_deck_feeds_ideal_phases():
    class Setup:
        corner, vdd, header = "tt", VDD, Path("header.spice")

    deck = lane.serializer_deck(Setup(), "serializer_ideal", 16, 11e-9)
    period = 1 / (16 * lane.F_REF)
    rises = {}
    for phase in lane.PHASES:
        line = next(line for line in deck.splitlines() if line.startswith(f"V{phase} {phase} 0 PULSE("))
        low, high, delay, rise, fall, width, repeat = line.split("PULSE(")[1].rstrip(")").split()
        assert float(repeat) == pytest.approx(period) and float(rise) == float(fall) == lane.CLOCK_EDGE
        # mid-swing high time is width plus one edge, so the duty is exactly one half
        assert (float(width) + lane.CLOCK_EDGE) / period == pytest.approx(0.5)
        middle = float(delay) + lane.CLOCK_EDGE / 2
        rises[phase] = middle if low == "0" else middle + period / 2
    spacings = [(rises[lane.PHASES[(index + 1) % 4]] - rises[lane.PHASES[index]]) % period / period * 360 for index in range(4)]
    assert spacings == pytest.approx([90.0] * 4, abs=1e-9)
    assert not [line for line in deck.splitlines() if line.startswith("R") and " ck" in line]
    assert "xser ck0 ck90 ck180 ck270 d0 d1 d2 d3 dout vdds 0 serializer" in deck
