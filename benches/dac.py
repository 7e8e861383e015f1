#!/usr/bin/env python3

import re
import sys

import numpy as np

import common
import dac_lines
import measure
import mismatch
from common import BenchError, figure, run_ngspice
from measure import MeasureError

VRING = 0.46  # V, between the ring's supply at code 0 (0.44 V) and at full scale (0.49 V) at tt
MISMATCH_CORNER = "tt"
RELTOL = 1e-6  # a thousandth of an LSB of a 0.76 mA span; Newton's default 1e-3 reads whole LSBs
COMPOSITION_LIMIT = 0.05  # LSB between the composed transfer and a whole-cell point
WEIGHT = 1 << dac_lines.BINARY_BITS

# Codes each variant of the cell is solved at: code 0 and one code per element turned off gives every
# element's current; the codes below every carry and four mixed codes check the composition.
ELEMENT_CODES = [0] + [1 << bit for bit in range(dac_lines.BINARY_BITS)] + \
    [WEIGHT * index for index in range(1, dac_lines.UNARY + 1)]
CHECK_CODES = [WEIGHT * index - 1 for index in range(1, dac_lines.UNARY + 2)] + [682, 1000, 1365, 1500]
CODES = sorted(set(ELEMENT_CODES + CHECK_CODES))


# TRANSFER AND DNL

def compose(sinks):
    """The DAC's transfer over every code, in A, from the current it sinks at ELEMENT_CODES.

    sinks maps code to the current drawn from vring there. The transfer is the current left in vring
    against code 0: the sum of the elements that a code switches off."""
    missing = [code for code in ELEMENT_CODES if code not in sinks]
    if missing:
        raise MeasureError(f"no sink current at codes {missing[:4]}")
    binary = [sinks[0] - sinks[1 << bit] for bit in range(dac_lines.BINARY_BITS)]
    unary = [sinks[WEIGHT * index] - sinks[WEIGHT * (index + 1)] for index in range(dac_lines.UNARY)]
    codes = np.arange(dac_lines.FULL + 1)
    transfer = np.zeros(codes.size)
    for bit, current in enumerate(binary):
        transfer += ((codes >> bit) & 1) * current
    upper = codes >> dac_lines.BINARY_BITS
    for index, current in enumerate(unary):
        transfer += (upper > index) * current
    return transfer


def composition_error(transfer, sinks, lsb):
    """Largest difference, in LSB, between the composed transfer and the whole cell at the check codes."""
    missing = [code for code in CHECK_CODES if code not in sinks]
    if missing:
        raise MeasureError(f"no sink current at check codes {missing[:4]}")
    return max(abs((sinks[0] - sinks[code]) - transfer[code]) / lsb for code in CHECK_CODES)


def dnl(transfer):
    """DNL of every transition (code k to k + 1), in LSB of the end-point line."""
    transfer = np.asarray(transfer, float)
    if transfer.shape != (dac_lines.FULL + 1,):
        raise MeasureError(f"a transfer needs {dac_lines.FULL + 1} codes, not {transfer.size}")
    if not np.all(np.isfinite(transfer)):
        raise MeasureError("the transfer holds a value that is not finite")
    span = transfer[-1] - transfer[0]
    if not span > 0:
        raise MeasureError("the transfer does not rise from code 0 to full scale")
    return np.diff(transfer) / (span / dac_lines.FULL) - 1


def worst(values):
    """The DNL of largest magnitude, with its sign, and the lower code of its transition."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no DNL, or one that is not finite")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def carries(values):
    """DNL at each transition into a unary element (127 to 128, 255 to 256 and so on)."""
    values = np.asarray(values, float)
    return values[WEIGHT - 1::WEIGHT]


def worst_seed(results):
    """The seed whose worst |DNL| is largest; results maps seed to its worst DNL."""
    if not results:
        raise MeasureError("no seed gave a DNL")
    return max(results, key=lambda seed: abs(results[seed]))


# RUNS

def subckt(netlist, cell):
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*\n", netlist)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return match[0]


def renamed(text, cell, name):
    text = re.sub(rf"(?im)^\.subckt\s+{cell}\b", f".subckt {name}", text)
    return re.sub(rf"(?im)^\.ends\b[^\n]*", f".ends {name}", text)


def variants(setup, seeds):
    """The idac and bias text of each variant: nominal (None) and one draw each seed, on both cells."""
    netlist = setup.netlist.read_text()
    cells = subckt(netlist, "idac") + subckt(netlist, "bias")
    return {seed: cells if seed is None else mismatch.with_mismatch(cells, seed) for seed in [None] + list(seeds)}


def tag(seed):
    return "nominal" if seed is None else f"seed{seed}"


def feed_lines(setup, cells):
    """pring of each variant's bias and one feed unit's current at VRING, from a two-point DC run."""
    lines = [f"* cavquad DAC bench, feed line, {setup.corner}", f'.include "{setup.header}"']
    names = []
    for seed, text in cells.items():
        name = f"bias_{tag(seed)}"
        names.append(name)
        lines += [renamed(subckt(text, "bias"), "bias", name),
                  f"x{name} pbias_{tag(seed)} nbias_{tag(seed)} pring_{tag(seed)} vcm_{tag(seed)} vdd 0 {name}"]
    table = "feed.txt"
    lines += ["Vdd vdd 0 {vdd}",
              "* one feed unit of the ring, its drain at the ring's supply",
              f"Nunit unit pring_nominal vdd vdd pmos_lvt l=40n nfin=2",
              f"Vunit unit 0 {VRING}",
              "Vstep step 0 0",
              ".control", "set wr_singlescale", "set wr_vecnames", "dc vstep 0 1 1",
              f"wrdata {table} i(vunit) " + " ".join(f"v(pring_{tag(seed)})" for seed in cells),
              f"echo {common.DONE}", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", setup.dir / "feed.sp")
    data = measure.read_table(setup.dir / table)
    try:
        pring = {seed: float(data[f"v(pring_{tag(seed)})"][0]) for seed in cells}
        unit = float(data["i(vunit)"][0])
    except KeyError as error:
        raise BenchError(f"feed.txt lacks {error}") from None
    if not unit > 0:
        raise BenchError(f"the feed unit carries {unit:g} A into vring")
    return pring, unit


def points_deck(setup, text, pring, table):
    """The DAC alone with its reference on pring and vring held, one operating point at each code of CODES.

    Every point is solved from scratch. A DC sweep starts each point from the one before, and on a seed at
    tt it left a point with node voltages of 1e18 V that ngspice took as converged."""
    control = []
    for point, code in enumerate(CODES):
        control += [f"alter {source} dc = {volts:.6g}" for source, volts in dac_lines.settings(code, setup.vdd)]
        redirect = ">" if point == 0 else ">>"
        control += ["op", "let sink = -i(vforce)", "let reference = v(xdac.nref)",
                    f"echo point {code} $&sink $&reference {redirect} {table}"]
    return "\n".join([f"* cavquad DAC bench, transfer, {setup.corner}", f'.include "{setup.header}"',
                      renamed(subckt(text, "idac"), "idac", "idac_bench"), "Vdd vdd 0 {vdd}",
                      f"Vpring pring 0 {pring:.9g}", f"Vforce vring 0 {VRING}", dac_lines.sources(0, 0.0),
                      "xdac " + " ".join(dac_lines.NAMES) + " pring vring vdd 0 idac_bench",
                      f".options reltol={RELTOL:g}", ".control"] + control +
                     [f"echo {common.DONE}", ".endc", ".end"]) + "\n"


def read_points(path, vdd):
    """Sink current at each code of CODES from a points file, refused unless every code is there once, in
    order, with a finite current and the reference gate between the rails."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) != len(CODES) or any(len(words) != 4 or words[0] != "point" for words in lines):
        raise MeasureError(f"{path} holds {len(lines)} lines, not one point line for each of {len(CODES)} codes")
    try:
        codes = [int(words[1]) for words in lines]
        sinks = [float(words[2]) for words in lines]
        references = [float(words[3]) for words in lines]
    except ValueError:
        raise MeasureError(f"{path} holds a point that is not numbers") from None
    if codes != CODES:
        raise MeasureError(f"{path}: the points are not the codes asked for")
    if not np.all(np.isfinite(sinks)) or not all(0 < value < vdd for value in references):
        raise MeasureError(f"{path}: a point left the reference gate outside the rails or a current not finite")
    return dict(zip(codes, sinks))


def variant_run(setup, seed, text, pring):
    name = f"points_{tag(seed)}"
    run_ngspice(points_deck(setup, text, pring, f"{name}.txt"), setup.dir / f"{name}.sp")
    sinks = read_points(setup.dir / f"{name}.txt", setup.vdd)
    transfer = compose(sinks)
    lsb = (transfer[-1] - transfer[0]) / dac_lines.FULL
    error = composition_error(transfer, sinks, lsb)
    if error > COMPOSITION_LIMIT:
        raise BenchError(f"{tag(seed)}: the composed transfer misses a whole-cell point by {error:.3f} LSB, "
                         f"over the {COMPOSITION_LIMIT} LSB allowed")
    return dict(transfer=transfer, dnl=dnl(transfer), error=error)


# BENCH

def main():
    setup = common.Setup("segmented DAC: transfer, span and worst DNL over eight fixed mismatch seeds")
    begun = common.cpu_seconds()
    seeds = mismatch.SEEDS if setup.corner == MISMATCH_CORNER else []
    cells = variants(setup, seeds)
    pring, unit = feed_lines(setup, cells)

    nominal = variant_run(setup, None, cells[None], pring[None])
    span = nominal["transfer"][-1] - nominal["transfer"][0]
    value, code = worst(nominal["dnl"])
    figure("span_ua", span * 1e6)
    figure("span_feed_units", span / unit)
    figure("lsb_na", span / dac_lines.FULL * 1e9)
    figure("dnl_nominal_lsb", abs(value))
    figure("dnl_nominal_code", code)
    errors = [nominal["error"]]

    if seeds:
        worsts, carried, spans = {}, [], []
        for seed in seeds:
            result = variant_run(setup, seed, cells[seed], pring[seed])
            value, code = worst(result["dnl"])
            worsts[seed] = value
            carried.append(carries(result["dnl"]))
            spans.append(result["transfer"][-1] - result["transfer"][0])
            errors.append(result["error"])
            figure(f"seed{seed}_dnl_lsb", abs(value))
            figure(f"seed{seed}_dnl_code", code)
        chosen = worst_seed(worsts)
        print("note: delvtrand of 15 mV over the root of the fin count on every transistor of the DAC and its bias, "
              f"one draw a seed; the DAC alone from operating points with vring held at {VRING} V (schematic)")
        figure("dnl_lsb", abs(worsts[chosen]))
        figure("worst_seed", chosen)
        figure("dnl_sigma_carry_lsb", float(np.sqrt(np.mean(np.concatenate(carried) ** 2))))
        figure("span_seed_min_ua", min(spans) * 1e6)
        figure("span_seed_max_ua", max(spans) * 1e6)
    else:
        print(f"note: the mismatch seeds run at {MISMATCH_CORNER} only; here the DAC is nominal (schematic)")
    figure("composition_error_lsb", max(errors))
    figure("cpu_s", common.cpu_seconds() - begun)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, dac_lines.LineError, mismatch.MismatchError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
