#!/usr/bin/env python3

import copy
import re
import sys

import common
import lane
import qgen
from common import BenchError, figure
from measure import MeasureError

DUTY_IN = 0.5
TEMPERATURES = (-40.0, 125.0)
SUPPLIES = (0.665, 0.735)  # 0.7 V +-5%
GROUPS = ("temperature", "supply", "crossings")


def header_point(text):
    """Temperature and supply of a corner header, each from its single line."""
    temps = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", text)
    supplies = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    if len(temps) != 1 or len(supplies) != 1:
        raise BenchError(f"the header holds {len(temps)} .temp and {len(supplies)} vdd lines, not one of each")
    try:
        return float(temps[0]), float(supplies[0])
    except ValueError:
        raise BenchError(f"the header's temperature {temps[0]!r} or supply {supplies[0]!r} is not a number") from None


def held_header(text, temp, vdd):
    """The corner header with its temperature and supply moved, its process and passives kept."""
    header_point(text)
    text = re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    return re.sub(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)


def point_tag(temp, vdd):
    """A figure name's part for a point, such as m40c_0v665 for -40 C and 0.665 V."""
    return f"{'m' if temp < 0 else ''}{abs(temp):g}c_{vdd:.3f}".replace(".", "v")


def held_points(temp, vdd, temperatures=TEMPERATURES, supplies=SUPPLIES):
    """The points of each group for a calibration at (temp, vdd): both ends of the temperature range at the
    corner's supply, both ends of the supply range at the corner's temperature, and the four crossings of the
    two ranges. A point may sit in two groups, or be the calibration's own point."""
    return {"temperature": [(end, vdd) for end in temperatures],
            "supply": [(temp, end) for end in supplies],
            "crossings": [(hot, supply) for hot in temperatures for supply in supplies]}


def runs_needed(groups, own):
    """Each point of the groups once, in order, leaving out the calibration's own point."""
    points = []
    for members in groups.values():
        points += [point for point in members if point != own and point not in points]
    return points


def group_worst(groups, errors):
    """The worst quadrature error of each group, from the errors of every point."""
    missing = [point for members in groups.values() for point in members if point not in errors]
    if missing:
        raise MeasureError(f"no quadrature error at {missing}")
    return {name: max(errors[point] for point in members) for name, members in groups.items()}


def held_setup(setup, temp, vdd):
    """The corner's setup with the lane moved to temp and vdd, in a folder of its own."""
    moved = copy.copy(setup)
    moved.dir = setup.dir / f"held_{point_tag(temp, vdd)}"
    moved.dir.mkdir(exist_ok=True)
    moved.header = moved.dir / "header.spice"
    moved.header.write_text(held_header(setup.header.read_text(), temp, vdd))
    moved.vdd = vdd
    return moved


def report_point(tag, figures):
    figure(f"qerr_{tag}_deg", qgen.quadrature_error(figures))
    figure(f"qerr_fall_{tag}_deg", qgen.quadrature_error(figures, "fall_errors"))
    figure(f"duty_{tag}_pct", 100 * lane.duty_farthest(figures["duties"]))
    figure(f"theta_{tag}_deg", figures["theta"])
    figure(f"skew_{tag}_deg", figures["skew"])
    figure(f"window_error_{tag}_deg", qgen.window_error(figures["windows"]))
    for index in range(4):
        figure(f"rise_error_{index}_{tag}_deg", figures["rise_errors"][index])


def main():
    setup = common.Setup("quadrature generator with frozen codes: calibration at the corner, then the lane at the "
                         "ends of the temperature and supply ranges")
    own = header_point(setup.header.read_text())
    result = qgen.run_point(lane.Lane(setup), DUTY_IN)
    codes = result["codes"]
    print(f"note: codes from the logic's quadrature calibration (cavquad_qcal in Icarus) on the lane's characteristic "
          f"at {own[0]:g} C and {own[1]:g} V, 50% input duty, frozen there; figures from the lane on transistors "
          "(schematic) at those codes with the corner's process and passives, PRBS7 data")
    qgen.report(result)

    groups = held_points(*own)
    errors = {own: qgen.quadrature_error(result["trimmed"])}
    failed = []
    for temp, vdd in runs_needed(groups, own):
        tag = point_tag(temp, vdd)
        before = common.cpu_seconds()
        try:
            figures = lane.Lane(held_setup(setup, temp, vdd)).run_lane(
                f"held_{tag}", DUTY_IN, codes["dcc"], codes["dly"], qgen.MODULUS, delay=result["trimmed"]["delay"])
        except (BenchError, MeasureError) as error:
            print(f"held point {temp:g} C, {vdd:g} V failed: {error}", file=sys.stderr)
            failed.append(tag)
            continue
        report_point(tag, figures)
        figure(f"cpu_held_{tag}_s", common.cpu_seconds() - before)
        errors[(temp, vdd)] = qgen.quadrature_error(figures)
    figure("cpu_s", common.cpu_seconds())
    if failed:
        raise BenchError(f"the lane did not run to its figures at {', '.join(failed)}")
    for name, worst in group_worst(groups, errors).items():
        figure(f"qerr_{name}_deg", worst)

    # the codes are held and measured even when the calibration failed, but such a point never passes
    failure = qgen.calibration_failure(codes)
    if failure:
        raise BenchError(failure)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"qgen_hold bench failed: {error}", file=sys.stderr)
        sys.exit(1)
