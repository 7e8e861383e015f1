#!/usr/bin/env python3

import re
import subprocess
import sys

import numpy as np

import common
import lane
import qgen
from common import ROOT, BenchError, figure, run_ngspice
from loop import BRIDGE_EDGE, COSIM_DELAY, INTERFACE_BUFFER
from measure import MeasureError, crossings

T_REF = 1 / lane.F_REF
RESET_RELEASE = 2.25 * T_REF  # reset, start and first edge as the qgen bench's Icarus harness has them
START = (3 * T_REF, 4 * T_REF)  # high across the rising edge at 3.5 reference periods
START_EDGE = 3.5 * T_REF
DECISIONS = 18  # two duty searches and one delay search of six bits each
DECISION_CYCLES = 4
CAL_CYCLES = DECISIONS * DECISION_CYCLES
# cavquad_qcal has no time-out of its own (the sequencer's covers the whole start-up, 1125 cycles), so the
# run is bounded by count: the calibration's 72 cycles and half a cycle for done to reach its bridge.
RUN_CYCLES = CAL_CYCLES + 0.5
LEVEL_MARGIN = 0.25  # of vdd: a comparator output or a code bit nearer mid-rail than this is undecided
READ_BEFORE = 1e-12  # the logic takes a level 1 ps before its edge, through the input bridge's delay

COSIM_TOP = "cavquad_qcal_cosim"
PROGRAM = "qcal_cosim.vvp"
REPORT = "qcal_report.txt"
CODES = [f"dcc{bit}" for bit in range(5, -1, -1)] + [f"dly{bit}" for bit in range(5, -1, -1)] + ["chop", "cmp_ck"]
FLAGS = ["delay_search", "done", "fail"]
LANE_CONTROLS = [f"dcc{bit}" for bit in range(6)] + [f"dly{bit}" for bit in range(6)] + ["pi_i0", "pi_i1", "chop", "cmp_ck"]
SAVED = ["ref_ck", "duty_hi", "quad_hi"] + LANE_CONTROLS + [f"f_{flag}" for flag in FLAGS]

DECISION_LINE = re.compile(r"qcal decision (\d+) (duty|delay) chop ([01]) dcc (\d+) dly (\d+) duty_hi ([01]) "
                           r"quad_hi ([01]) time_ps (\d+)")
RESULT_LINE = re.compile(r"qcal result dcc (\d+) dly (\d+) done ([01]) fail ([01]) decisions (\d+) time_ps (\d+)")


# LOGIC

def compile_logic(folder):
    sources = [ROOT / "benches" / "qcal_cosim.sv", ROOT / "rtl" / "cavquad_qcal.sv"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    built = subprocess.run(["iverilog", "-g2012", "-s", COSIM_TOP, "-o", str(folder / PROGRAM)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()[:400]}")


def logic_block():
    """The reference clock, reset and start, and the calibration logic in d_cosim with its bridges: the lane's
    duty_hi and quad_hi in, the codes out on l_ nodes and the flags on f_ nodes."""
    edge = lane.CLOCK_EDGE
    outputs = " ".join(f"d_{name}" for name in CODES + FLAGS)
    return f"""* REFERENCE CLOCK, RESET AND START
Vref ref_ck 0 PULSE(0 {{vdd}} {T_REF / 2 - edge / 2:.6g} {edge:g} {edge:g} {T_REF / 2 - edge:.6g} {T_REF:.6g})
Vrst v_rst_n 0 PWL(0 0 {RESET_RELEASE - edge / 2:.6g} 0 {RESET_RELEASE + edge / 2:.6g} {{vdd}})
Vstart v_start 0 PWL(0 0 {START[0] - edge / 2:.6g} 0 {START[0] + edge / 2:.6g} {{vdd}} {START[1] - edge / 2:.6g} {{vdd}} {START[1] + edge / 2:.6g} 0)

* CALIBRATION LOGIC
* one threshold, since an unknown level between two would clock the logic on both of its steps
Ain [ref_ck v_rst_n v_start duty_hi quad_hi] [d_clk d_rst_n d_start d_duty_hi d_quad_hi] to_logic
.model to_logic adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p)
Aqcal [d_clk d_rst_n d_start d_duty_hi d_quad_hi] [{outputs}] qcal
.model qcal d_cosim simulation="ivlng" sim_args=["{PROGRAM}"] delay={COSIM_DELAY * 1e12:g}p
Acodes [{' '.join(f'd_{name}' for name in CODES)}] [{' '.join(f'l_{name}' for name in CODES)}] to_analog
Aflags [{' '.join(f'd_{name}' for name in FLAGS)}] [{' '.join(f'f_{name}' for name in FLAGS)}] to_analog
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={BRIDGE_EDGE * 1e12:g}p t_fall={BRIDGE_EDGE * 1e12:g}p)"""


def controls(vdd, pi_i):
    """The logic's codes into the lane through kit buffers, and pi_i from static levels through the same."""
    static = "\n".join(f"Vpi_i{bit} l_pi_i{bit} 0 {level * vdd:.4g}" for bit, level in enumerate(lane.bits(pi_i, 2)))
    buffers = "\n".join(f"xb_{name} 0 vdd l_{name} {name} {INTERFACE_BUFFER}\nCw_l_{name} l_{name} 0 {{1f*wire*cscale}}"
                        for name in LANE_CONTROLS)
    return f"""{logic_block()}
{static}

* LOGIC OUTPUTS INTO THE LANE
{buffers}"""


def calibration_deck(the_lane, duty_in, modulus, stop):
    setup = the_lane.setup
    # the lane's netlist carries the kit buffer (lane.CODE_BUFFER, the same cell as INTERFACE_BUFFER)
    deck = lane.lane_deck(setup, "qcal", duty_in, [], modulus, stop,
                          controls=controls(setup.vdd, lane.PI_CURRENT[modulus]), saved=SAVED)
    return the_lane.own_cells(deck)


# REPORT OF THE LOGIC

def parse_report(text):
    """The logic's decision lines and its result line. Every line must be one of the two, the decisions must
    run 1, 2, 3 and so on, and there must be exactly one result line, after the last decision."""
    decisions, results = [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        if match := DECISION_LINE.fullmatch(line.strip()):
            number, stage, chop, dcc, dly, duty_hi, quad_hi, time_ps = match.groups()
            if results:
                raise BenchError(f"a decision after the result line: {line.strip()}")
            decisions.append(dict(number=int(number), stage=stage, chop=int(chop), dcc=int(dcc), dly=int(dly),
                                  duty_hi=int(duty_hi), quad_hi=int(quad_hi), time=int(time_ps) * 1e-12))
        elif match := RESULT_LINE.fullmatch(line.strip()):
            dcc, dly, done, fail, count, time_ps = map(int, match.groups())
            results.append(dict(dcc=dcc, dly=dly, done=done, fail=fail, decisions=count, time=time_ps * 1e-12))
        else:
            raise BenchError(f"the logic's report holds a line it cannot read: {line.strip()[:120]}")
    if [decision["number"] for decision in decisions] != list(range(1, len(decisions) + 1)):
        raise BenchError("the logic's decisions are not numbered in order from 1")
    if len(results) != 1:
        raise BenchError(f"the logic's report holds {len(results)} result lines, not one")
    result = results[0]
    if result["decisions"] != len(decisions):
        raise BenchError(f"the result line counts {result['decisions']} decisions, the report lists {len(decisions)}")
    for decision in decisions + [result]:
        if not 0 <= decision["dcc"] <= 63 or not 0 <= decision["dly"] <= 63:
            raise BenchError(f"a code outside six bits: dcc {decision['dcc']}, dly {decision['dly']}")
    return decisions, result


# MEASUREMENTS ON THE LANE

def level_at(table, node, time, vdd):
    """The logic level of node at time, refused when it lies within LEVEL_MARGIN of mid-rail."""
    name = f"v({node})"
    if name not in table:
        raise MeasureError(f"the run did not write {name}")
    t = table["time"]
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{time:.4g} s lies outside the run")
    value = float(np.interp(time, t, table[name]))
    if LEVEL_MARGIN * vdd < value < (1 - LEVEL_MARGIN) * vdd:
        raise MeasureError(f"{node} is undecided at {value:.3g} V at {time * 1e9:.3f} ns")
    return int(value > vdd / 2), value


def lane_codes(table, time, vdd):
    """dcc and dly as the lane's code inputs hold them at time, from their six bits each."""
    codes = {}
    for name in ("dcc", "dly"):
        codes[name] = sum(level_at(table, f"{name}{bit}", time, vdd)[0] << bit for bit in range(6))
    return codes


def rises(table, node, vdd, start):
    name = f"v({node})"
    if name not in table:
        raise MeasureError(f"the run did not write {name}")
    edges = crossings(table["time"], table[name], vdd / 2, "rise")
    return edges[edges >= start]


def decision_checks(table, decisions, vdd, period):
    """For each decision: the comparator level that the logic took, which must be decided and agree with the
    logic's own reading, and the lane's skew and theta over the reference period before the comparator clock
    that the decision used."""
    checked = []
    for decision in decisions:
        node = "duty_hi" if decision["stage"] == "duty" else "quad_hi"
        bit, volts = level_at(table, node, decision["time"] - READ_BEFORE, vdd)
        if bit != decision[node]:
            raise MeasureError(f"decision {decision['number']}: {node} reads {volts:.3g} V at the lane, "
                               f"but the logic took {decision[node]}")
        stop = decision["time"] - T_REF
        figures = lane.lane_figures(table, vdd, period, stop - T_REF, stop)
        checked.append(dict(decision, volts=volts, skew=figures["skew"], theta=figures["theta"]))
    return checked


def clockings(table, vdd):
    """Rising edges of cmp_ck at the lane after start."""
    return rises(table, "cmp_ck", vdd, START_EDGE).size


# RUN

def run(the_lane, duty_in, modulus, cycles=RUN_CYCLES):
    setup = the_lane.setup
    period = 1 / (modulus * lane.F_REF)
    compile_logic(setup.dir)
    report = setup.dir / REPORT
    report.unlink(missing_ok=True)
    stop = START_EDGE + cycles * T_REF
    deck = calibration_deck(the_lane, duty_in, modulus, stop)
    path = setup.dir / "qcal.sp"
    run_ngspice(deck, path)
    table = common.read_run(setup.dir / "qcal.txt", stop)
    if not report.is_file():
        raise BenchError(f"the logic wrote no {REPORT}")
    decisions, result = parse_report(report.read_text())
    return dict(table=table, decisions=decisions, result=result, stop=stop,
                checked=decision_checks(table, decisions, setup.vdd, period))


def check_result(table, result, vdd, decisions):
    """The codes and flags at the lane at the run's last point, which must agree with the logic's result line."""
    end = float(table["time"][-1])
    codes = lane_codes(table, end, vdd)
    done = level_at(table, "f_done", end, vdd)[0]
    fail = level_at(table, "f_fail", end, vdd)[0]
    if (codes["dcc"], codes["dly"], done, fail) != (result["dcc"], result["dly"], result["done"], result["fail"]):
        raise MeasureError(f"the lane ends at dcc {codes['dcc']}, dly {codes['dly']}, done {done}, fail {fail}, "
                           f"the logic at dcc {result['dcc']}, dly {result['dly']}, done {result['done']}, fail {result['fail']}")
    clocked = clockings(table, vdd)
    if clocked != 2 * len(decisions):
        raise MeasureError(f"the comparators were clocked {clocked} times for {len(decisions)} decisions")
    return dict(codes, done=done, fail=fail, clockings=clocked)


def main():
    duty = qgen.duty_in_percent() if "--duty" in sys.argv else 50.0
    ratio = qgen.modulus()
    cycles = qgen.option("--cycles")  # by hand, for a short check of the deck
    cycles = RUN_CYCLES if cycles is None else float(cycles)
    setup = common.Setup("quadrature calibration on transistors: cavquad_qcal in d_cosim around the whole lane")
    the_lane = lane.Lane(setup)
    outcome = run(the_lane, duty / 100, ratio, cycles)
    for decision in outcome["checked"]:
        node = "duty_hi" if decision["stage"] == "duty" else "quad_hi"
        print(f"note: decision {decision['number']}, {decision['stage']} search, chop {decision['chop']}, "
              f"dcc {decision['dcc']} dly {decision['dly']} on trial: skew {decision['skew']:+.3f} deg, "
              f"theta {decision['theta']:.3f} deg, {node} {decision['volts']:.3f} V ({decision[node]}) "
              f"at {decision['time'] * 1e9:.3f} ns")
    result = outcome["result"]
    ended = check_result(outcome["table"], result, setup.vdd, outcome["decisions"])
    print("note: cavquad_qcal in Icarus through d_cosim, its codes into the lane on transistors (schematic) "
          "through kit buffers, and the lane's comparators back to it")
    figure("dcc", ended["dcc"])
    figure("dly", ended["dly"])
    figure("cal_done", ended["done"])
    figure("cal_fail", ended["fail"])
    figure("decisions", result["decisions"])
    figure("comparator_clocks", ended["clockings"])
    figure("done_ns", (result["time"] - START_EDGE) * 1e9)
    figure("run_ns", outcome["stop"] * 1e9)
    figure("duty_in_pct", duty)
    figure("modulus", ratio)
    figure("cpu_s", common.cpu_seconds())
    if not ended["done"] or result["decisions"] != DECISIONS:
        raise BenchError(f"the calibration took {result['decisions']} decisions and ended with done {ended['done']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"qcal transistor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
