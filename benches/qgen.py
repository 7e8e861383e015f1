#!/usr/bin/env python3

import os
import re
import subprocess
import sys

import numpy as np

import common
import lane
from common import ROOT, BenchError, figure
from measure import MeasureError

MODULUS = 16
CAL_LIMIT_NS = 2000  # a calibration takes 72 reference cycles (288 ns)

HARNESS = """`timescale 1ps/1ps
module qgen_cal;
  localparam real TREF = 4000.0;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic duty_hi = 1'b0, quad_hi = 1'b0;
  logic [5:0] dcc, dly;
  logic chop, cmp_ck, delay_search, done, fail;

  real skew_table [0:63];
  real theta_table [0:63];
  real trip_chop0, trip_chop1, trip_quad;
  integer above_chop0, above_chop1, above_quad;
  integer decisions = 0;

  cavquad_qcal u_qcal (
    .clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .duty_hi(duty_hi), .quad_hi(quad_hi),
    .override_dcc(1'b0), .override_dly(1'b0), .dcc_write(6'd0), .dly_write(6'd0),
    .dcc(dcc), .dly(dly), .chop(chop), .cmp_ck(cmp_ck), .delay_search(delay_search), .done(done), .fail(fail));

  always #(TREF / 2) clk = ~clk;

  // DETECTORS FROM THE LANE'S CHARACTERISTIC
  // The comparators resolve 100 ps after cmp_ck rises and hold their decision until the next rise.
  always @(posedge cmp_ck) begin
    decisions = decisions + 1;
    #100;
    duty_hi = chop ? ((skew_table[dcc] > trip_chop1) ? above_chop1 : !above_chop1)
                   : ((skew_table[dcc] > trip_chop0) ? above_chop0 : !above_chop0);
    quad_hi = (theta_table[dly] > trip_quad) ? above_quad : !above_quad;
  end

  integer file, code, got;
  initial begin
    file = $fopen("__TABLE__", "r");
    if (file == 0) begin
      $display("ERROR: cannot open the characteristic");
      $finish;
    end
    for (code = 0; code < 64; code = code + 1) begin
      got = $fscanf(file, "%f %f\\n", skew_table[code], theta_table[code]);
      if (got != 2) begin
        $display("ERROR: characteristic line %0d unread", code);
        $finish;
      end
    end
    got = $fscanf(file, "%f %d %f %d %f %d\\n", trip_chop0, above_chop0, trip_chop1, above_chop1, trip_quad, above_quad);
    if (got != 6) begin
      $display("ERROR: trip points unread");
      $finish;
    end
    $fclose(file);
    #(2.25 * TREF) rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    fork
      wait (done === 1'b1);
      #(__LIMIT__ * 1000.0);
    join_any
    #(2 * TREF);
    $display("cal dcc %0d dly %0d done %0d fail %0d decisions %0d time_ns %0d", dcc, dly, done, fail, decisions, $time / 1000);
    $finish;
  end
endmodule
"""


def table_text(skews, thetas, trips):
    """The characteristic as the harness reads it: skew and theta for each port code, then the trip points."""
    if len(skews) != 64 or len(thetas) != 64:
        raise BenchError("the characteristic needs 64 skew and 64 theta values")
    lines = [f"{skew:.6f} {theta:.4f}" for skew, theta in zip(skews, thetas)]
    order = ("chop0", "chop1", "quad")
    lines.append(" ".join(f"{trips[name][0]:.6f} {trips[name][1]}" for name in order))
    return "\n".join(lines) + "\n"


def calibrate(folder, skews, thetas, trips):
    """Codes chosen by the logic's quadrature calibration, run in Icarus on the lane's characteristic."""
    table = folder / "characteristic.txt"
    table.write_text(table_text(skews, thetas, trips))
    bench = folder / "qgen_cal.sv"
    bench.write_text(HARNESS.replace("__TABLE__", str(table)).replace("__LIMIT__", str(CAL_LIMIT_NS)))
    source = ROOT / "rtl" / "cavquad_qcal.sv"
    if not source.is_file():
        raise BenchError(f"{source} is missing")
    image = folder / "qgen_cal.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "qgen_cal", "-o", str(image), str(bench), str(source)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "qgen_cal.log").write_text(ran.stdout + ran.stderr)
    return parse_calibration(ran.stdout)


def calibration_failure(codes):
    """Why a calibration's codes are no trimmed lane, or None when it ended with cal_done and without cal_fail."""
    if codes["done"] != 1:
        return f"the calibration did not raise cal_done within {CAL_LIMIT_NS} ns (dcc {codes['dcc']}, dly {codes['dly']})"
    if codes["fail"]:
        return f"the calibration raised cal_fail, a search ended at its range end (dcc {codes['dcc']}, dly {codes['dly']})"
    return None


def parse_calibration(text):
    """dcc, dly, done, fail and the decision count from the harness's closing line."""
    if "ERROR" in text:
        raise BenchError("the calibration harness failed: " + next(line for line in text.splitlines() if "ERROR" in line))
    found = re.findall(r"^cal dcc (\d+) dly (\d+) done ([01]) fail ([01]) decisions (\d+) time_ns (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError("the calibration harness printed no single result line")
    dcc, dly, done, fail, decisions, _ = map(int, found[0])
    if not 0 <= dcc <= 63 or not 0 <= dly <= 63:
        raise BenchError(f"the calibration gave codes outside six bits: dcc {dcc}, dly {dly}")
    return dict(dcc=dcc, dly=dly, done=done, fail=fail, decisions=decisions)


# MODEL OF THE LANE FOR THE CALIBRATION

def skew_model(skews, run, sweep=lane.TRIM_CODES):
    """Skew seen by the duty detector (ck0 to ck90 less ck180 to ck270 spacing, degrees) for every dcc code: the
    whole lane's at dcc 32 in the run, moved by the output phase buffers' change with dcc on the replayed
    interpolator outputs, piecewise linear between the measured codes."""
    skew_mid = lane.interpolate(sweep, skews, lane.MID_DCC)
    return [run["skew"] + lane.interpolate(sweep, skews, code) - skew_mid for code in range(64)]


def theta_model(points, run, codes=lane.CHARACTER_CODES):
    """theta (the XOR's mean) for every dly code: the delay line copies' curve, moved to the lane's own value at the
    mid codes in the run, piecewise linear between the measured codes."""
    dlys = [dly for _, dly in codes]
    thetas = [theta for _, theta in points]
    theta_mid = lane.interpolate(dlys, thetas, lane.MID_DLY)
    return [run["theta"] + lane.interpolate(dlys, thetas, code) - theta_mid for code in range(64)]


def model_tables(skews, points, untrimmed, sweep=lane.TRIM_CODES, codes=lane.CHARACTER_CODES):
    """The skew and theta tables of one lane run (skew_model and theta_model)."""
    return skew_model(skews, untrimmed, sweep), theta_model(points, untrimmed, codes)


def quadrature_error(figures, edges="rise_errors"):
    """Worst phase spacing error in degrees, from the rising edges unless told otherwise."""
    return abs(lane.worst(figures[edges]))


def window_error(windows):
    """Worst departure of the four bit windows from 90 degrees."""
    if windows is None or len(windows) != 4:
        raise MeasureError("four bit windows are needed")
    return abs(lane.worst([width - 90 for width in windows]))


def run_point(the_lane, duty_in, modulus=MODULUS, label=""):
    """Trip points, characteristic, calibration and the transistor runs of one lane at one input duty.

    The calibration searches dly first and then dcc, whose effect follows theta, so the duty trim's characteristic
    is taken from a lane run at the dly that the delay search chooses: the calibration is run once on the lane at
    the mid codes to find dly, and again with the skew measured there."""
    cpu = {"start": common.cpu_seconds()}
    trips = the_lane.trip_points(modulus)
    cpu["trips"] = common.cpu_seconds()
    points = the_lane.character(duty_in, modulus)
    cpu["character"] = common.cpu_seconds()
    untrimmed = the_lane.run_lane(f"untrimmed{label}", duty_in, lane.MID_DCC, lane.MID_DLY, modulus)
    untrimmed_table = the_lane.last_table
    cpu["untrimmed"] = common.cpu_seconds()
    # the delay search comes first and does not read the skew, so the first run takes the skew as flat
    theta_table = theta_model(points, untrimmed)
    first = calibrate(the_lane.setup.dir, [untrimmed["skew"]] * 64, theta_table, trips)
    delayed = untrimmed
    if first["dly"] != lane.MID_DLY:
        delayed = the_lane.run_lane(f"delayed{label}", duty_in, lane.MID_DCC, first["dly"], modulus)
    skews = the_lane.trim_skews(untrimmed_table if delayed is untrimmed else the_lane.last_table, modulus)
    skew_table = skew_model(skews, delayed)
    codes = calibrate(the_lane.setup.dir, skew_table, theta_table, trips)
    if codes["dly"] != first["dly"]:
        raise BenchError(f"the delay search chose dly {codes['dly']} on its second run against {first['dly']} on its first")
    dcc = codes["dcc"]
    cpu["delayed_and_replay"] = common.cpu_seconds()
    trimmed = the_lane.run_lane(f"trimmed{label}", duty_in, dcc, codes["dly"], modulus, delay=untrimmed["delay"])
    cpu["trimmed"] = common.cpu_seconds()
    steps = list(cpu.values())
    return dict(trips=trips, brackets=the_lane.trip_brackets, cpu={name: later - earlier for name, earlier, later in
                                                                   zip(list(cpu)[1:], steps, steps[1:])},
                points=points, untrimmed=untrimmed, delayed=delayed, trimmed=trimmed, codes=codes, dcc=dcc,
                fallbacks=the_lane.fallbacks, skews=skews, predicted_skew=skew_table[codes["dcc"]],
                predicted_theta=theta_table[codes["dly"]])


def report(result, prefix=""):
    trimmed, untrimmed, trips = result["trimmed"], result["untrimmed"], result["trips"]
    figure(f"{prefix}qerr_deg", quadrature_error(trimmed))
    figure(f"{prefix}qerr_fall_deg", quadrature_error(trimmed, "fall_errors"))
    figure(f"{prefix}duty_pct", 100 * lane.duty_farthest(trimmed["duties"]))
    figure(f"{prefix}qerr_untrimmed_deg", quadrature_error(untrimmed))
    figure(f"{prefix}qerr_fall_untrimmed_deg", quadrature_error(untrimmed, "fall_errors"))
    figure(f"{prefix}duty_untrimmed_pct", 100 * lane.duty_farthest(untrimmed["duties"]))
    figure(f"{prefix}dcc", result["dcc"])
    figure(f"{prefix}dly", result["codes"]["dly"])
    figure(f"{prefix}cal_done", result["codes"]["done"])
    figure(f"{prefix}cal_fail", result["codes"]["fail"])
    figure(f"{prefix}trip_skew_chop0_deg", trips["chop0"][0])
    figure(f"{prefix}trip_skew_chop1_deg", trips["chop1"][0])
    figure(f"{prefix}trip_quad_deg", trips["quad"][0])
    for name, (low, high) in result["brackets"].items():
        print(f"note: {prefix}trip {name} {trips[name][0]:.4f} deg, final bracket {low:.4f} to {high:.4f} deg, "
              f"decided at {lane.DECISION_AT * 1e9:g} ns")
    # the mismatch bench runs two seeds side by side in one process, so its steps' CPU is not printed
    if not prefix:
        for name, seconds in result["cpu"].items():
            figure(f"cpu_{name}_s", seconds)
    figure(f"{prefix}duty_ck_pct", 100 * trimmed["duty_ck"])
    figure(f"{prefix}duty_pi_in_pct", 100 * trimmed["duty_pi_in"])
    figure(f"{prefix}theta_deg", trimmed["theta"])
    figure(f"{prefix}skew_deg", trimmed["skew"])
    figure(f"{prefix}skew_untrimmed_deg", untrimmed["skew"])
    figure(f"{prefix}model_skew_error_deg", trimmed["skew"] - result["predicted_skew"])
    figure(f"{prefix}model_theta_error_deg", trimmed["theta"] - result["predicted_theta"])
    figure(f"{prefix}pi_swing_low", min(result["untrimmed"]["swing"][0], trimmed["swing"][0]))
    figure(f"{prefix}pi_swing_high", max(result["untrimmed"]["swing"][1], trimmed["swing"][1]))
    for node, (low, high) in trimmed["swings"].items():
        figure(f"{prefix}swing_{node}_low", low)
        figure(f"{prefix}swing_{node}_high", high)
    figure(f"{prefix}window_error_deg", window_error(trimmed["windows"]))
    for index, width in enumerate(trimmed["windows"]):
        figure(f"{prefix}window_{index}_deg", width)
    figure(f"{prefix}serializer_window_error_deg", window_error(trimmed["serializer_windows"]))
    for index, width in enumerate(trimmed["serializer_windows"]):
        figure(f"{prefix}serializer_window_{index}_deg", width)
    figure(f"{prefix}lane_delay_ps", trimmed["delay"] * 1e12)
    for index, phase in enumerate(lane.PHASES):
        figure(f"{prefix}duty_{phase}_pct", 100 * trimmed["duties"][index])
    for index in range(4):
        figure(f"{prefix}rise_error_{index}_deg", trimmed["rise_errors"][index])
        figure(f"{prefix}fall_error_{index}_deg", trimmed["fall_errors"][index])
    if result["fallbacks"]:
        print(f"note: runs that needed a fallback (fewer operating-point holds, gear after trap stopped, or a 1 Gohm shunt): {', '.join(result['fallbacks'])}")
    for code, skew in zip(lane.TRIM_CODES, result["skews"]):
        print(f"note: output phase buffers at dcc {code} on the replayed interpolator outputs: skew {skew:.3f} deg")
    for (dcc, dly), (duty, theta) in zip(lane.CHARACTER_CODES, result["points"]):
        print(f"note: characteristic copy dcc {dcc} dly {dly}: duty at the interpolator input {100 * duty:.3f} %, theta {theta:.3f} deg")


def option(name):
    """The value of a by-hand option, taken out of the arguments, or None."""
    if name not in sys.argv:
        return None
    index = sys.argv.index(name)
    value = sys.argv[index + 1] if index + 1 < len(sys.argv) else ""
    del sys.argv[index:index + 2]
    return value


def modulus():
    """N from --modulus by hand, else 16."""
    value = option("--modulus")
    if value is None:
        return MODULUS
    if value not in [str(n) for n in lane.PI_CURRENT]:
        raise BenchError(f"--modulus takes 13 to 19, not {value!r}")
    return int(value)


def duty_in_percent():
    """The input duty in percent: --duty by hand, else the row's duty_in."""
    value = option("--duty")
    if value is None:
        value = os.environ.get("SIGNOFF_DUTY_IN", "")
    try:
        duty = float(value)
    except ValueError:
        raise BenchError(f"no input duty: give --duty PERCENT or the row's duty_in (got {value!r})") from None
    if not 40 <= duty <= 60:
        raise BenchError(f"input duty {duty} % lies outside 40 to 60 %")
    return duty


def data_pattern():
    """The serializer's data: --data PATTERN by hand, else toggling data where the row's data_toggle is 1, else PRBS7."""
    value = option("--data")
    if value is not None:
        if value not in lane.PATTERNS:
            raise BenchError(f"--data takes {' or '.join(lane.PATTERNS)}, not {value!r}")
        return value
    value = os.environ.get("SIGNOFF_DATA_TOGGLE", "0")
    try:
        toggle = float(value)
    except ValueError:
        raise BenchError(f"data_toggle is 0 or 1, not {value!r}") from None
    if toggle not in (0, 1):
        raise BenchError(f"data_toggle is 0 or 1, not {value!r}")
    return "toggle" if toggle else "prbs7"


def main():
    duty = duty_in_percent()
    ratio = modulus()
    pattern = data_pattern()
    setup = common.Setup("quadrature generator: calibration on the lane's characteristic, then the lane at its codes")
    the_lane = lane.Lane(setup, pattern=pattern)
    result = run_point(the_lane, duty / 100, ratio)
    before = common.cpu_seconds()
    serializer, sources = the_lane.ideal_serializer(ratio)
    print("note: codes from the logic's quadrature calibration (cavquad_qcal in Icarus) acting on the lane's "
          "transistor-measured characteristic; figures from the lane on transistors (schematic) at those codes, "
          "its code pins driven through kit buffers; window_error_deg from the phases' edges, the serializer's "
          f"figures from its dout pulses ({pattern} data, single-bit pulses of the {' and '.join(lane.PATTERNS[pattern])} level)")
    report(result)

    # the serializer alone on ideal phases
    figure("serializer_ideal_window_error_deg", window_error(serializer))
    for index, width in enumerate(serializer):
        figure(f"serializer_ideal_window_{index}_deg", width)
    print(f"note: the ideal phases' own windows {', '.join(f'{width:.3f}' for width in sources)} deg")
    figure("cpu_serializer_ideal_s", common.cpu_seconds() - before)
    figure("duty_in_pct", duty)
    figure("data_toggle", int(pattern == "toggle"))
    figure("modulus", ratio)
    figure("pi_i", lane.PI_CURRENT[ratio])
    figure("cpu_s", common.cpu_seconds())

    # the lane is measured at a failed calibration's codes too, and its figures printed, but never passes
    failure = calibration_failure(result["codes"])
    if failure:
        raise BenchError(failure)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"qgen bench failed: {error}", file=sys.stderr)
        sys.exit(1)
