#!/usr/bin/env python3
"""Write doc/qgen.md from the qgen, qgen_hold and qgen_mismatch runs of one signoff run.

usage: tools/qgen_doc.py SIGNOFF_FOLDER RUN

SIGNOFF_FOLDER is signoff's output folder (build/signoff/cavquad), whose spec/qgen/CORNER_duty_in_D/command.log
(and CORNER_data_toggle_1_duty_in_D for toggling data), spec/qgen_hold/CORNER/command.log and
spec/qgen_mismatch/tt/command.log hold the benches' printout. RUN names the run in the document.
"""
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "doc" / "qgen.md"
CORNERS = ("tt", "ss", "ff")
DUTIES = (45, 50, 55)
SEEDS = range(1, 9)
TOGGLE_CORNERS = ("ff",)
HOLD_GROUPS = ("temperature", "supply", "crossings")
POINT_FIGURES = ("qerr_deg", "qerr_fall_deg", "duty_pct", "qerr_untrimmed_deg", "dcc", "dly", "cal_fail",
                 "trip_skew_chop0_deg", "trip_skew_chop1_deg", "trip_quad_deg", "skew_deg", "model_skew_error_deg",
                 "model_theta_error_deg", "theta_deg", "window_error_deg", "serializer_window_error_deg",
                 "serializer_ideal_window_error_deg", "pi_swing_low", "pi_swing_high", "cpu_s")


class DocError(Exception):
    pass


def figures(text, prefix=""):
    """The 'name = number' lines of a printout whose names start with prefix, prefix removed."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or not match[1].startswith(prefix):
            continue
        name = match[1][len(prefix):]
        try:
            value = float(match[2])
        except ValueError:
            raise DocError(f"{match[1]} is not a number: {match[2]!r}") from None
        if name in found:
            raise DocError(f"{match[1]} is printed twice")
        found[name] = value
    return found


def point(text, prefix=""):
    """A point's figures; a mismatch seed's printout (with a prefix) has no cpu_s of its own."""
    values = figures(text, prefix)
    own = ("cpu_s", "serializer_ideal_window_error_deg")
    missing = [name for name in POINT_FIGURES if name not in values and not (prefix and name in own)]
    if missing:
        raise DocError(f"the printout lacks {', '.join(missing)}")
    return values


def read(path):
    if not path.is_file():
        raise DocError(f"{path} is missing")
    return path.read_text(errors="replace")


def point_log(folder, corner, duty, toggle=False):
    """The command.log of a qgen point, as signoff run (duty_in_45) or signoff sim (duty_in_45.0) names it."""
    # signoff names a point by its variables in alphabetical order: ff_data_toggle_1_duty_in_45
    toggles = ("data_toggle_1_", "data_toggle_1.0_") if toggle else ("",)
    names = [folder / "spec" / "qgen" / f"{corner}_{extra}duty_in_{label}" / "command.log"
             for label in (duty, f"{duty:.1f}") for extra in toggles]
    return read(next((name for name in names if name.is_file()), names[0]))


def held(text):
    """A qgen_hold printout: its own point's qerr, codes and groups, and each held point's figures by tag."""
    values = figures(text)
    wanted = ["qerr_deg", "dcc", "dly", "cal_fail", "cpu_s"] + [f"qerr_{group}_deg" for group in HOLD_GROUPS]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise DocError(f"the qgen_hold printout lacks {', '.join(missing)}")
    tags = re.findall(r"(?m)^qerr_(m?\d+c_\dv\d+)_deg = ", text)
    if not tags:
        raise DocError("the qgen_hold printout holds no held point")
    points = {}
    for tag in tags:
        names = [f"qerr_{tag}_deg", f"theta_{tag}_deg", f"duty_{tag}_pct"]
        if any(name not in values for name in names):
            raise DocError(f"the qgen_hold printout lacks a figure of {tag}")
        points[tag] = [values[name] for name in names]
    return values, points


def tag_label(tag):
    """-40 C, 0.665 V for m40c_0v665."""
    temp, supply = tag.split("c_")
    return f"{temp.replace('m', '-')} C, {supply.replace('v', '.')} V"


def number(value, digits=2):
    return f"{value:.{digits}f}"


def point_row(label, values):
    cpu = f"{values['cpu_s']:.0f}" if "cpu_s" in values else ""
    ideal = number(values["serializer_ideal_window_error_deg"]) if "serializer_ideal_window_error_deg" in values else ""
    return (f"| {label} | {number(values['qerr_deg'])} | {number(values['qerr_fall_deg'])} | {number(values['duty_pct'])} | "
            f"{number(values['qerr_untrimmed_deg'])} | {values['dcc']:.0f} | {values['dly']:.0f} | {values['cal_fail']:.0f} | "
            f"{values['trip_skew_chop0_deg']:+.2f} / {values['trip_skew_chop1_deg']:+.2f} | {number(values['trip_quad_deg'], 1)} | "
            f"{values['skew_deg']:+.2f} | {values['model_skew_error_deg']:+.2f} | {number(values['theta_deg'], 1)} | "
            f"{number(values['window_error_deg'])} | {number(values['serializer_window_error_deg'])} | {ideal} | "
            f"{number(values['pi_swing_low'])} to {number(values['pi_swing_high'])} | "
            f"{cpu} |")


HEADER = ("| {what} | qerr (°) | Falling edges (°) | duty_pct (%) | Untrimmed qerr (°) | dcc | dly | cal_fail | "
          "Skew trips, chop low / high (°) | θ trip (°) | Skew after trim (°) | Model skew error (°) | θ (°) | "
          "Window error (°) | Serializer's window error (°) | Serializer on ideal phases (°) | Load swing (of vdd) | cpu_s |"
          "\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")

DESIGN = """# Quadrature generator

Each lane takes the PLL's clock ck and makes ck0, ck90, ck180 and ck270 for its 4:1 serializer. The input duty
corrector (dcc) holds ckp and ckn near 50% with its own loop. The delay line (dcdl) makes 0°, θ, 180° and
θ + 180° from a reference and a delayed chain of four RC stages each, an inverter into an ideal resistor into
a node loaded by MOS-gate banks, set by dly in the delayed chain and held off in the reference chain. The
resistors set the stages' delays, so θ at a frozen code moves about 2° over temperature and supply. Two
stages of current-mode interpolators (pi) follow, with a phase buffer after each (pibuf between the stages,
phbuf at the outputs).

Each pi has two NMOS pairs whose rail-to-rail complementary inputs steer resistor tails into two resistor
loads. The loads' RC (about 40 ps at tt) makes the summed current ramp between the two inputs' crossings, so the
loads cross midway between them and hold a DC level set by their resistors, whatever the input duty. Nothing
integrates, so nothing drifts to a rail. The first stage takes 0° with θ and θ with 180°, whose midpoints lie
90° apart for any θ. Its buffers restore rail-to-rail edges, and the second stage interpolates adjacent
first-stage phases. The loads nearly settle between the two crossings, so a crossing leans toward the later
input, and away from θ = 90° the odd and even output spacings part by 0.4 to 0.6° a degree of θ: the
calibration sets θ near 90°, and the delay line holds it there once the codes freeze.

Each buffer AC-couples the two loads into self-biased inverters with a weak cross pair between the two sides.
A slicer's threshold then moves the two edges of its pulse by equal times in opposite directions, and the
pulse's centre stays in place. The second stage works on the centres of the first stage's pulses, so the
first buffers need no trim. The output buffers' widths set the rising edges, and their balance is the lane's
duty trim: the 6-bit dcc code (offset binary, 32 balanced) moves the two sides' self-bias levels apart through
binary-weighted resistors, and a higher code widens ck180 and ck90 and narrows ck0 and ck270.

The loads sit high in the supply, because the pairs' sources follow their rail-to-rail gates a Vgs down. Their
swing is printed for every load node, against the 0.2 to 0.8 of vdd that the plan asks of an integrating node.

## Detectors and calibration

The duty detector (dcd) compares the rising-edge spacing from ck0 to ck90 with the one from ck180 to ck270
(the skew) through two NAND paths and three RC poles into a StrongARM. The chop swaps the phase pairs at its
input. The quadrature detector (qed) compares the filtered XOR and XNOR of the delay line's outputs, taken
with their own complements so that each of the four outputs carries the same gates. Its decision follows the
XOR's mean, (θ_rise + θ_fall)/2, and the bench models it so.

cavquad_qcal searches dly first and then dcc twice (chop low, then high), keeping the mean. The duty trim acts
at the output buffers, whose error follows θ, so it is searched after the delay line. One full calibration
on transistors at tt, with cavquad_qcal in d_cosim driving the lane, is recorded in `doc/qgen_transistor_cal.md`
(`make qgen-transistor-cal`).

## Benches

The qgen bench runs at one corner and one input duty (the rows' duty_in of 45, 50 and 55%), at N = 16 with
pi_i = 1. ck comes from a pulse with 20 ps edges through 1 kΩ onto ck's wire load of top/pll.sp, every code and
control pin of the lane is driven by the IP's kit buffer (BUFx2_ASAP7_75t_R, CDL view) from an ideal source, and
the serializer loads the four phases on its own supply with PRBS7 data, or with 1, 0, 1, 0 on its inputs where
the row's data_toggle is 1. A point has these steps:

1. The trip points of the lane's own detectors, by bisection over seven steps after one run at the span's top,
   each deck holding the three detectors on their comparators with the filters preset to their inputs' mean,
   and one comparator clock at 15 ns. At tt the skew trip (chop low) and the θ trip read there lie within 0.1°
   of those of a deck three times as long (tests/test_trip_settled.py, about 3 CPU-minutes).
2. Copies of the lane's dcc and dcdl at dly 0, 32 and 63, loaded by copies of the first interpolator stage and
   the quadrature detector. They give θ (the XOR's mean) and the duty at the interpolator input.
3. The whole lane at the mid codes (32, 32), 9 ns from a preset operating point, figures over its last 2 ns.
4. cavquad_qcal in Icarus: its delay search on θ sets dly, and the lane runs again at that dly (when it is not 32).
5. The output buffers at dcc 0, 32 and 63, their inputs replaying one period of that run's interpolator
   outputs. They give the skew's change with dcc, and cavquad_qcal runs again for dcc.
6. The whole lane at the chosen codes for 11 ns. Its quadrature figures and the bit windows that the phases
   give (window k from the rise of ck(k+90) to the fall of ck(k)) come from the last 2 ns, and the serializer's
   own windows (dout's single-1 pulses, and its single-0 pulses with toggling data) from the last 5 ns.

The qgen bench also runs the serializer alone for 11 ns on ideal phases (50%, exactly 90° apart, 20 ps edges),
with the same data and loads, about 3 CPU-seconds. At tt its windows read 90.49, 89.99, 89.28 and 88.24°
(serializer_ideal_window_error_deg 1.76°, 2.65° at ss and 1.71° at ff, python3 benches/qgen.py --duty 50 on
commit 277f04a), so the serializer's dout pulses carry about 2° of their own on top of the lane's windows.

qgen_hold calibrates the lane in the same way at 50% input duty, at the corner's own temperature and supply,
and then runs the whole lane at those codes for 11 ns with the temperature and supply moved: both ends of -40
to 125 °C at the corner's supply, both ends of 0.665 to 0.735 V at the corner's temperature, and the four
crossings, each point once. The codes freeze at done in the IP, so the rows hold every such point.

qgen_mismatch runs the same at tt and 50% for seeds 1 to 8, two at a time in folders of their own, with
delvtrand of 15 mV/√nfin on every transistor of a copy of each cell instance.

| Figure | Meaning |
|---|---|
| qerr_deg | Worst deviation from 90° of the four rising-edge spacings, after trim |
| qerr_fall_deg | The same for the falling edges |
| qerr_untrimmed_deg | qerr_deg at the mid codes (32, 32) |
| duty_pct | The phase duty farthest from 50%, after trim |
| window_error_deg | Worst departure from 90° of the four bit windows that the phases' edges give |
| serializer_window_error_deg | The same for the serializer's windows from dout's pulses on the lane |
| serializer_ideal_window_error_deg | The same for the serializer on ideal phases (qgen bench only) |
| dcc, dly, cal_done, cal_fail | The calibration's result |
| trip_skew_chop0_deg, trip_skew_chop1_deg, trip_quad_deg | The detectors' trip points |
| skew_deg, model_skew_error_deg, model_theta_error_deg | The skew at the chosen codes, and measured less modelled |
| swing_NODE_low, swing_NODE_high, pi_swing_low, pi_swing_high | Range of each interpolator load, as a share of vdd |
"""


def document(folder, run):
    points = {}
    for corner in CORNERS:
        for duty in DUTIES:
            points[corner, duty] = point(point_log(folder, corner, duty))
    toggled = {(corner, duty): point(point_log(folder, corner, duty, toggle=True)) for corner in TOGGLE_CORNERS for duty in DUTIES}
    holds = {corner: held(read(folder / "spec" / "qgen_hold" / corner / "command.log")) for corner in CORNERS}
    mismatch_text = read(folder / "spec" / "qgen_mismatch" / "tt" / "command.log")
    seeds = {seed: point(mismatch_text, f"seed{seed}_") for seed in SEEDS if f"seed{seed}_qerr_deg" in mismatch_text}
    total = figures(mismatch_text)
    if "qerr_deg" not in total or "cpu_s" not in total:
        raise DocError("the mismatch printout lacks its worst qerr_deg or cpu_s")

    note = (f"Generated by `tools/qgen_doc.py` from the qgen, qgen_hold and qgen_mismatch runs of {run}; do not edit by hand. "
            "Every figure is from the schematic lane on transistors at the codes that cavquad_qcal chose in Icarus on "
            "that lane's characteristic.")
    lines = [DESIGN, "## Results", "", textwrap.fill(note, 114), "", HEADER.format(what="Corner, duty in")]
    lines += [point_row(f"{corner}, {duty}%", points[corner, duty]) for corner in CORNERS for duty in DUTIES]
    lines += ["", "### Toggling data", "", "The serializer's data at 1, 0, 1, 0; its windows from single-bit pulses of "
              "both levels.", "", HEADER.format(what="Corner, duty in")]
    lines += [point_row(f"{corner}, {duty}%", toggled[corner, duty]) for corner in TOGGLE_CORNERS for duty in DUTIES]
    lines += ["", "### Frozen codes", "",
              textwrap.fill("Calibrated at the corner's own temperature and supply at 50% input duty, then run with those "
                            "codes at the points below. Each cell gives qerr (°), θ (°) and the duty farthest from 50% (%).", 114),
              "", "| Corner | Own point qerr (°) | dcc, dly | " + " | ".join(f"{group} worst (°)" for group in HOLD_GROUPS) +
              " | Held points | cpu_s |", "|---|---|---|---|---|---|---|---|"]
    for corner, (values, held_points) in holds.items():
        cells = "; ".join(f"{tag_label(tag)}: {number(error)}, {number(theta, 1)}, {number(duty)}"
                          for tag, (error, theta, duty) in held_points.items())
        lines.append(f"| {corner} | {number(values['qerr_deg'])} | {values['dcc']:.0f}, {values['dly']:.0f} | " +
                     " | ".join(number(values[f"qerr_{group}_deg"]) for group in HOLD_GROUPS) +
                     f" | {cells} | {values['cpu_s']:.0f} |")
    lines += ["", "### Mismatch (tt, 50% input duty)", "", HEADER.format(what="Seed")]
    lines += [point_row(str(seed), values) for seed, values in seeds.items()]
    missing = [str(seed) for seed in SEEDS if seed not in seeds]
    if missing:
        lines += ["", f"Seeds {', '.join(missing)} gave no figures in this run."]
    lines += ["", f"The bench took {total['cpu_s']:.0f} CPU-seconds for the seeds run.", ""]

    worst_point = max(points, key=lambda key: points[key]["qerr_deg"])
    worst_duty = max(points, key=lambda key: abs(points[key]["duty_pct"] - 50))
    worst_seed = max(seeds, key=lambda seed: seeds[seed]["qerr_deg"]) if seeds else None
    lines += ["### Rows", "", "| Row | Limit | Worst figure | Where | Met |", "|---|---|---|---|---|",
              f"| quadrature_error | 2.5° | {number(points[worst_point]['qerr_deg'])}° | {worst_point[0]}, {worst_point[1]}% | "
              f"{'yes' if points[worst_point]['qerr_deg'] <= 2.5 else 'no'} |",
              f"| duty_cycle | 48 to 52% | {number(points[worst_duty]['duty_pct'])}% | {worst_duty[0]}, {worst_duty[1]}% | "
              f"{'yes' if 48 <= points[worst_duty]['duty_pct'] <= 52 else 'no'} |"]
    worst_toggle = max(toggled, key=lambda key: toggled[key]["qerr_deg"])
    lines.append(f"| quadrature_error_toggle | 2.5° | {number(toggled[worst_toggle]['qerr_deg'])}° | "
                 f"{worst_toggle[0]}, {worst_toggle[1]}% | {'yes' if toggled[worst_toggle]['qerr_deg'] <= 2.5 else 'no'} |")
    for group in HOLD_GROUPS:
        corner = max(holds, key=lambda name: holds[name][0][f"qerr_{group}_deg"])
        worst = holds[corner][0][f"qerr_{group}_deg"]
        lines.append(f"| quadrature_error_held_{group} | 2.5° | {number(worst)}° | {corner} | {'yes' if worst <= 2.5 else 'no'} |")
    if worst_seed is not None:
        met = seeds[worst_seed]["qerr_deg"] <= 2.5 and not missing
        lines.append(f"| quadrature_error_mismatch | 2.5° | {number(seeds[worst_seed]['qerr_deg'])}° | seed {worst_seed} | "
                     f"{'yes' if met else 'no'} |")
    failing = [f"seed {seed}" for seed, values in seeds.items() if values["qerr_deg"] > 2.5]
    if failing:
        lines += ["", f"Listed misses of the mismatch row: {', '.join(failing)}."]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        text = document(Path(argv[1]), argv[2])
    except DocError as error:
        sys.exit(f"qgen_doc: {error}")
    TARGET.write_text(text)


if __name__ == "__main__":
    main(sys.argv)
