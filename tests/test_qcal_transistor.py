import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import qcal_transistor as qcal  # noqa: E402
from common import BenchError, run_ngspice  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7
PERIOD = 250e-12
needs_cosim = pytest.mark.tools("iverilog", "ngspice")


def trapezoid(t, delay, duty=0.5, edge=10e-12, period=PERIOD):
    phase = (t - delay) % period
    high = duty * period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    wrapped = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return VDD * np.maximum(np.minimum(rise, fall), wrapped)


def run_table(delays=(0.0, 60e-12, 125e-12, 187.5e-12), theta=90.0, stop=40e-9, levels=None):
    """A lane run whose phases rise at the given delays, theta between ck1p and ck2p, static controls at the
    levels given (0 unless told) and cmp_ck clocked twice for each decision of the known report."""
    t = np.arange(0.0, stop, 1e-12)
    table = {"time": t, "v(ck)": trapezoid(t, 0.0), "v(xqgen.ck1p)": trapezoid(t, 0.0),
             "v(xqgen.ck1n)": trapezoid(t, PERIOD / 2), "v(xqgen.ck2p)": trapezoid(t, theta / 360 * PERIOD),
             "v(xqgen.ck2n)": trapezoid(t, (theta / 360 + 0.5) * PERIOD)}
    table.update({f"v(xqgen.{node})": np.full_like(t, 0.5) for node in lane.LOADS})
    table["v(dout)"] = np.zeros_like(t)
    table.update({f"v({phase})": trapezoid(t, delay) for phase, delay in zip(lane.PHASES, delays)})
    for name in qcal.SAVED:
        table[f"v({name})"] = np.full_like(t, (levels or {}).get(name, 0.0) * VDD)
    return table


def clock_pulses(t, rises, width=4e-9):
    return VDD * np.any([(t >= rise) & (t < rise + width) for rise in rises], axis=0)


# LOGIC REPORT

def test_parse_report_reads_decisions_and_result():
    decisions, result = qcal.parse_report((CASES / "qcal_report_done.txt").read_text())
    assert result == dict(dcc=19, dly=26, done=1, fail=0, decisions=18, time=pytest.approx(302.002e-9))
    assert len(decisions) == 18
    assert decisions[0] == dict(number=1, stage="duty", chop=0, dcc=32, dly=32, duty_hi=1, quad_hi=1,
                                time=pytest.approx(30.002e-9))
    assert [decision["stage"] for decision in decisions].count("delay") == 6
    assert decisions[13]["dly"] == 16 and decisions[13]["quad_hi"] == 0


@pytest.mark.parametrize("name", ["qcal_report_garbled.txt", "qcal_report_missing.txt", "qcal_report_short.txt",
                                  "qcal_report_cut.txt"])
def test_parse_report_refuses_garbled_missing_and_cut_results(name):
    with pytest.raises(BenchError):
        qcal.parse_report((CASES / name).read_text())


def test_parse_report_refuses_an_empty_report_and_two_results():
    with pytest.raises(BenchError):
        qcal.parse_report("")
    text = (CASES / "qcal_report_done.txt").read_text()
    with pytest.raises(BenchError):
        qcal.parse_report(text + text.splitlines()[-1] + "\n")


def test_parse_report_refuses_decisions_out_of_order_or_after_the_result():
    lines = (CASES / "qcal_report_done.txt").read_text().splitlines()
    with pytest.raises(BenchError):
        qcal.parse_report("\n".join([lines[1], lines[0]] + lines[2:]))
    with pytest.raises(BenchError):
        qcal.parse_report("\n".join(lines + [lines[17]]))


def test_parse_report_refuses_a_code_outside_six_bits():
    text = (CASES / "qcal_report_done.txt").read_text().replace("result dcc 19", "result dcc 64")
    with pytest.raises(BenchError):
        qcal.parse_report(text)


# LEVELS AND CODES AT THE LANE

def test_level_at_reads_both_levels_and_refuses_mid_rail():
    table = run_table(levels={"duty_hi": 1.0})
    assert qcal.level_at(table, "duty_hi", 10e-9, VDD) == (1, pytest.approx(VDD))
    assert qcal.level_at(table, "quad_hi", 10e-9, VDD) == (0, 0.0)
    table["v(quad_hi)"][:] = 0.4
    with pytest.raises(MeasureError):
        qcal.level_at(table, "quad_hi", 10e-9, VDD)


def test_level_at_refuses_a_missing_node_and_a_time_outside_the_run():
    table = run_table()
    with pytest.raises(MeasureError):
        qcal.level_at(table, "dcc6", 10e-9, VDD)
    with pytest.raises(MeasureError):
        qcal.level_at(table, "dcc0", 50e-9, VDD)


def test_lane_codes_weigh_the_bits_in_order():
    # 37 and 41 share bits 0 and 5 only, so a reversed order reads 41 for 37
    levels = {f"dcc{bit}": value for bit, value in enumerate(lane.bits(37, 6))}
    levels |= {f"dly{bit}": value for bit, value in enumerate(lane.bits(6, 6))}
    assert qcal.lane_codes(run_table(levels=levels), 10e-9, VDD) == {"dcc": 37, "dly": 6}


def test_check_result_agrees_with_the_logic_and_counts_the_comparator_clocks():
    decisions, result = qcal.parse_report((CASES / "qcal_report_done.txt").read_text())
    levels = {f"dcc{bit}": value for bit, value in enumerate(lane.bits(19, 6))}
    levels |= {f"dly{bit}": value for bit, value in enumerate(lane.bits(26, 6))} | {"f_done": 1.0}
    table = run_table(levels=levels)
    table["v(cmp_ck)"] = clock_pulses(table["time"], 18e-9 + 8e-9 * np.arange(2))
    ended = qcal.check_result(table, result, VDD, decisions[:1])
    assert ended == dict(dcc=19, dly=26, done=1, fail=0, clockings=2)


def test_check_result_refuses_other_codes_and_missing_clocks():
    decisions, result = qcal.parse_report((CASES / "qcal_report_done.txt").read_text())
    levels = {f"dcc{bit}": value for bit, value in enumerate(lane.bits(19, 6))}
    levels |= {f"dly{bit}": value for bit, value in enumerate(lane.bits(27, 6))} | {"f_done": 1.0}
    table = run_table(levels=levels)
    table["v(cmp_ck)"] = clock_pulses(table["time"], [18e-9, 26e-9])
    with pytest.raises(MeasureError):
        qcal.check_result(table, result, VDD, decisions[:1])
    levels["dly0"] = 0
    table = run_table(levels=levels)
    table["v(cmp_ck)"] = clock_pulses(table["time"], [18e-9])
    with pytest.raises(MeasureError):
        qcal.check_result(table, result, VDD, decisions[:1])


# DECISIONS ON THE LANE

def test_decision_checks_read_the_comparator_and_the_skew_before_it():
    decisions, _ = qcal.parse_report((CASES / "qcal_report_done.txt").read_text())
    # ck0 to ck90 spacing 86.4 degrees and ck180 to ck270 90 degrees: a skew of -3.6 degrees
    table = run_table(levels={"duty_hi": 1.0})
    checked = qcal.decision_checks(table, decisions[:1], VDD, PERIOD)
    assert checked[0]["skew"] == pytest.approx(-3.6, abs=0.01)
    assert checked[0]["theta"] == pytest.approx(90.0, abs=0.01)
    assert checked[0]["volts"] == pytest.approx(VDD)
    # ck180 to ck270 short instead, and ck0 to ck90 long
    table = run_table(delays=(0.0, 62.5e-12, 127.5e-12, 187.5e-12), theta=80.0, levels={"duty_hi": 1.0})
    checked = qcal.decision_checks(table, decisions[:1], VDD, PERIOD)
    assert checked[0]["skew"] == pytest.approx(3.6, abs=0.01)
    assert checked[0]["theta"] == pytest.approx(80.0, abs=0.01)
    table = run_table(delays=(0.0, 65e-12, 125e-12, 187.5e-12), levels={"duty_hi": 1.0})
    assert qcal.decision_checks(table, decisions[:1], VDD, PERIOD)[0]["skew"] == pytest.approx(3.6, abs=0.01)


def test_decision_checks_take_quad_hi_in_the_delay_search():
    decisions, _ = qcal.parse_report((CASES / "qcal_report_done.txt").read_text())
    delay = [dict(decisions[13], time=30.002e-9)]  # quad_hi 0
    table = run_table(theta=80.0, levels={"duty_hi": 1.0})
    checked = qcal.decision_checks(table, delay, VDD, PERIOD)
    assert checked[0]["theta"] == pytest.approx(80.0, abs=0.01)
    table = run_table(levels={"quad_hi": 1.0})
    with pytest.raises(MeasureError):
        qcal.decision_checks(table, delay, VDD, PERIOD)


def test_decision_checks_refuse_an_undecided_or_contrary_comparator():
    decisions, _ = qcal.parse_report((CASES / "qcal_report_done.txt").read_text())
    table = run_table(levels={"duty_hi": 0.5})
    with pytest.raises(MeasureError):
        qcal.decision_checks(table, decisions[:1], VDD, PERIOD)
    table = run_table(levels={"duty_hi": 0.0})
    with pytest.raises(MeasureError):
        qcal.decision_checks(table, decisions[:1], VDD, PERIOD)


# DECK AND LOGIC

def test_cosim_instance_matches_the_wrapper_ports():
    wrapper = (ROOT / "benches" / "qcal_cosim.sv").read_text()
    widths = {name: int(high) + 1 for high, name in re.findall(r"logic \[(\d+):0\]\s+(\w+_vec)", wrapper)}
    instance = next(line for line in qcal.logic_block().splitlines() if line.startswith("Aqcal "))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", instance)
    assert len(inputs.split()) == widths["in_vec"] == 5
    assert len(outputs.split()) == widths["out_vec"] == 17


def test_controls_buffer_every_lane_control_from_the_logic():
    text = qcal.controls(VDD, 1)
    for name in qcal.LANE_CONTROLS:
        assert re.search(rf"(?m)^xb_{name} 0 vdd l_{name} {name} {qcal.INTERFACE_BUFFER}$", text)
    assert "Vpi_i0 l_pi_i0 0 0.7" in text and "Vpi_i1 l_pi_i1 0 0" in text
    assert "delay=30p" in text and "t_rise=20p" in text


@needs_cosim
def test_the_logic_in_d_cosim_finds_the_trips_of_ideal_comparators(tmp_path):
    # The comparators decide on the codes that leave the bridges: quad_hi above dly 22, searched first, then
    # duty_hi above dcc 40 with chop low and below dcc 45 with chop high, so the two duty searches end at 40 and 44
    # and keep (40 + 44 + 1) / 2 = 42. A swapped bit order or a lost decision gives other codes.
    qcal.compile_logic(tmp_path)
    code = {name: " + ".join(f"{1 << bit}*(V(l_{name}{bit})>0.35)" for bit in range(6)) for name in ("dcc", "dly")}
    stop = qcal.START_EDGE + qcal.RUN_CYCLES * qcal.T_REF
    deck = f"""* qcal in d_cosim, ideal comparators
.param vdd={VDD}
{qcal.logic_block()}
Bduty duty_hi 0 V = {VDD} * ((V(l_chop) < 0.35) * (({code['dcc']}) > 40.5) + (V(l_chop) > 0.35) * (({code['dcc']}) < 44.5))
Bquad quad_hi 0 V = {VDD} * (({code['dly']}) > 22.5)
.control
tran 20p {stop:.6g} 0 20p
echo cavquad_run_done
.endc
.end
"""
    run_ngspice(deck, tmp_path / "ideal.sp")
    decisions, result = qcal.parse_report((tmp_path / qcal.REPORT).read_text())
    assert (result["dcc"], result["dly"], result["done"], result["fail"], result["decisions"]) == (42, 22, 1, 0, 18)
    assert [decision["dcc"] for decision in decisions[:6]] == [32] * 6
    assert [decision["dcc"] for decision in decisions[6:12]] == [32, 48, 40, 44, 42, 41]
    assert [decision["chop"] for decision in decisions] == [0] * 12 + [1] * 6
    assert decisions[-1]["time"] == pytest.approx(qcal.START_EDGE + qcal.CAL_CYCLES * qcal.T_REF, abs=20e-12)
