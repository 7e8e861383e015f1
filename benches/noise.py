#!/usr/bin/env python3

import math
import re
import sys
from pathlib import Path

import numpy as np

import common
import dac_lines
import lane
import measure
from common import BenchError, figure, run_ngspice
from measure import MeasureError

F_REF = 250e6
T_REF = 1 / F_REF
MODULI = (13, 16, 19)
PLOT_MODULUS = 16
BAND = 16  # near 4 GHz at the DAC centre
CODE = 1024
RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3", "ckp", "ckn")
BAND_LOW, BAND_HIGH = 10e3, 125e6  # integration band of the random jitter row

# KICK RUN
RELEASE = 0.1e-9
EDGE = 20e-12
STEP = 1.25e-12  # 200 steps a period at 4 GHz
START_RUN = 3.0e-9  # the ring's amplitude settles within 2 ns of release
KICK_SPACING = 7  # ring periods from one kick to the next
KICK_WIDTH = 2e-12  # triangle at the base, under 1% of a period
KICKS = 20
CHECK_KICKS = 6  # at twice the charge, for linearity
KICK_CHARGE = 1e-15  # shifts of 0.1 to 0.5 ps, against about 5 fs of numerical scatter
FIT_BEFORE = 4  # edges before a kick in its phase fit
FIT_SKIP = 2  # edges after a kick left out while the amplitude recovers
FIT_AFTER = 4
ISF_ORDER = 4  # Fourier harmonics of the fitted ISF
LINEARITY_LIMIT = 0.15  # of the ratio of the large kicks' shifts to twice the small kicks' fit
STEP_CURRENT = 20e-6  # into vring for its current-to-frequency slope
STEP_SETTLE = 6  # periods after the step before its frequency is read
STEP_READ = 10
BIAS_POINTS = 12  # bias points across one ring period for .noise

# NOISE ANALYSES
NOISE_START, NOISE_STOP, NOISE_POINTS = 1e3, 1e9, 3  # per decade
REFERENCE_FLOOR_DBC = -150.0  # stated floor of the 250 MHz reference, dBc/Hz
REF_EDGE = 40e-12  # reference source edge, as the loop benches drive it
PUMP_ON = 92e-12  # both pump halves on for the PFD's reset pulse (model bench's detector run at ss)
SIGMA_START = 0.3e-12
SIGMA_TOLERANCE = 1e-3
SIGMA_ITERATIONS = 50
DAC_STEP_FRACTION = 1 / 256  # integral step per decision in the tracking gear, in DAC LSBs

# LANE
LANE_EDGE = 12e-12  # 0 to 100%, about the delay line's output edge (9 to 10 ps from 10 to 90% at tt, dly 24)
LANE_START = 50e-12
LANE_PERIODS = 16  # the ss stage 2 still moved 1.2% a period after eight
LANE_STEP = 1e-12
LANE_SETTLED = 0.01  # largest change of a crossing's slope over the last period
LANE_SWEEP = (20, 1e3, 1e12)  # points a decade, start, stop
LANE_LOAD = 4e-15  # at each buffer output in the noise decks
FLICKER_TOP = 1e7  # white and flicker are fitted below the self-bias loop's corner
SWEEP_TAIL = 0.01  # the density at the sweep's top, as a share of its peak, at most
STAGES = (("1", "pibuf"), ("2", "phbuf"))


class NoiseError(MeasureError):
    pass


# EDGES AND KICKS

def rising_edges(t, v, level):
    edges = measure.crossings(t, v, level, "rise")
    if edges.size < 3:
        raise MeasureError("fewer than three rising edges")
    return edges


def kick_shift(edges, kick, before=FIT_BEFORE, skip=FIT_SKIP, after=FIT_AFTER):
    """Delay that a kick at time kick leaves on the edges after it, in s (positive: later).

    A line with a slow quadratic drift is fitted through the edges on both sides, with a step between
    them; the step is the shift. The first skip edges after the kick are left out."""
    edges = np.asarray(edges, float)
    first_after = int(np.searchsorted(edges, kick))
    if first_after < before or first_after + skip + after > edges.size:
        raise MeasureError(f"the kick at {kick * 1e9:.3f} ns lacks edges on one side for its fit")
    index = np.r_[np.arange(first_after - before, first_after), np.arange(first_after + skip, first_after + skip + after)]
    k = index - first_after
    rows = np.column_stack([np.ones(k.size), k, k ** 2, (k >= 0).astype(float)])
    solution, *_ = np.linalg.lstsq(rows, edges[index], rcond=None)
    return float(solution[3])


def kick_phase(kick, node_edges):
    """Phase of a kick in radians after the last rising edge of its node, and that node's period."""
    node_edges = np.asarray(node_edges, float)
    last = int(np.searchsorted(node_edges, kick)) - 1
    if last < 1 or last + 1 >= node_edges.size:
        raise MeasureError(f"the kick at {kick * 1e9:.3f} ns has no whole node period around it")
    period = float(node_edges[last] - node_edges[last - 1])
    return 2 * math.pi * ((kick - node_edges[last]) / period % 1.0), period


def isf_fit(phases, sensitivities, order=ISF_ORDER):
    """Fourier coefficients (c0, a1, b1, a2, b2, ...) of s(phase) = c0 + sum a_n cos + b_n sin, by least squares."""
    phases, sensitivities = np.asarray(phases, float), np.asarray(sensitivities, float)
    if phases.size != sensitivities.size or phases.size < 2 * order + 3:
        raise MeasureError(f"an ISF of order {order} needs at least {2 * order + 3} kicks, not {phases.size}")
    if not np.all(np.isfinite(sensitivities)):
        raise MeasureError("a kick's shift is not finite")
    rows = isf_rows(phases, order)
    coefficients, *_ = np.linalg.lstsq(rows, sensitivities, rcond=None)
    residual = sensitivities - rows @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def isf_rows(phases, order):
    phases = np.asarray(phases, float)
    columns = [np.ones(phases.size)]
    for n in range(1, order + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.column_stack(columns)


def isf_value(coefficients, phases):
    order = (len(coefficients) - 1) // 2
    return isf_rows(phases, order) @ np.asarray(coefficients, float)


def isf_stats(coefficients):
    """Mean and rms over a period of a Fourier series (c0, a1, b1, ...)."""
    coefficients = np.asarray(coefficients, float)
    return float(coefficients[0]), float(math.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(coefficients[1:] ** 2)))


# NOISE OUTPUT

def read_noise(path):
    """Frequencies and every density vector of a noise1 plot written by wrdata, in units/sqrt(Hz)."""
    table = measure.read_table(path)
    names = list(table)
    if names[0] != "frequency" or "onoise_spectrum" not in table:
        raise NoiseError(f"{Path(path).name} holds no frequency scale and onoise_spectrum")
    frequency = table.pop("frequency")
    if np.any(frequency <= 0) or frequency.size < 4:
        raise NoiseError(f"{Path(path).name}: fewer than four positive frequencies")
    for name, values in table.items():
        if np.any(values < 0):
            raise NoiseError(f"{Path(path).name}: {name} holds a negative density")
    return frequency, table


def device_spectra(densities):
    """Power densities (A^2/Hz) of each device, from onoise_<device> totals, device names lower case."""
    spectra = {}
    for name, values in densities.items():
        match = re.fullmatch(r"onoise_(.+)", name)
        if not match or name == "onoise_spectrum":
            continue
        device = match[1]
        # per-generator vectors carry a suffix after the device's own total
        if re.search(r"_(1overf|id|igb|igbd|igbs|igd|igs|rd|rg|rs|corl|therm|thermal|shot|flicker)$", device):
            continue
        spectra[device] = np.asarray(values, float) ** 2
    if not spectra:
        raise NoiseError("no device contributions in the noise output")
    return spectra


def white_flicker(frequency, spectrum):
    """(W, K) of W + K/f fitted to a power density in relative terms; both non-negative."""
    frequency, spectrum = np.asarray(frequency, float), np.asarray(spectrum, float)
    if frequency.size != spectrum.size or frequency.size < 4:
        raise NoiseError("a density needs four or more frequencies")
    if np.all(spectrum == 0):
        return 0.0, 0.0
    weights = 1 / np.maximum(spectrum, 1e-60)
    rows = np.column_stack([np.ones(frequency.size), 1 / frequency]) * weights[:, None]
    (white, flicker), *_ = np.linalg.lstsq(rows, spectrum * weights, rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def channel_nodes(netlist):
    """Ring node that each ring device's channel current enters, by the device's name in noise output."""
    match = re.search(r"(?ims)^\.subckt\s+vco\s[^\n]*\n(.*?)^\.ends", netlist)
    if not match:
        raise NoiseError("the netlist has no subcircuit vco")
    nodes = {}
    for line in match[1].splitlines():
        words = line.split("$")[0].split()
        if len(words) < 5 or not words[0].lower().startswith("n"):
            continue
        drain, source = words[1].lower(), words[3].lower()
        if drain in RING_NODES and source in RING_NODES:
            raise NoiseError(f"{words[0]} has its channel between two ring nodes")
        node = drain if drain in RING_NODES else source if source in RING_NODES else None
        if node:
            nodes[f"n.xvco.{words[0].lower()}"] = node
    if set(nodes.values()) != set(RING_NODES):
        raise NoiseError("some ring node has no device driving it")
    return nodes


def node_spectra(spectra, nodes):
    """Power densities summed by ring node, and the sum of what enters none (gate noise, loads)."""
    per_node = {node: 0.0 for node in RING_NODES}
    rest = 0.0
    for device, spectrum in spectra.items():
        if device in nodes:
            per_node[nodes[device]] = per_node[nodes[device]] + spectrum
        else:
            rest = rest + spectrum
    return per_node, np.asarray(rest, float)


def group_of(device):
    """Source group of a device in the noise decks, by its instance path."""
    device = device.lower()
    rules = [(r"xvco\.n(m|l|b|fix|kick|dummy)", "ring"), (r"xvco\.n(feed|settle|decap)|xvco\.rfilter", "feed"),
             (r"xvco\.ngm", "gm"), (r"xdac\.", "dac"), (r"xcp\.", "pump"), (r"xbias\.", "bias"),
             (r"xbuf\.", "ring"), (r"xrefbuf\.|^rref", "reference"), (r"x(pi|buf)[12][ab]\.", "lane")]
    for pattern, group in rules:
        if re.search(pattern, device):
            return group
    return "other"


# LANE MEASUREMENTS

def crossing_slopes(t, v, edge):
    """Times and slopes (V/s) of every crossing of zero in one direction, each slope from the two samples
    around it."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v >= 0
    index = np.nonzero((~above[:-1] & above[1:]) if edge == "rise" else (above[:-1] & ~above[1:]))[0]
    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    return t[index] - v[index] / slope, slope


def stage_crossing(table, nodes, stage, period, settled=LANE_SETTLED):
    """A pi's last rising output crossing: its time, slope, the pi's input levels there, and the time and slope
    of its buffer's slicer outputs (yp - yn) at their own crossing nearest to it."""
    t = table["time"]
    outp, outn = nodes["outputs"]
    times, slopes = crossing_slopes(t, table[f"v({outp})"] - table[f"v({outn})"], "rise")
    if times.size < 2 or times[-1] - times[-2] > 1.5 * period:
        raise MeasureError(f"stage {stage}'s pi output has no two rising crossings a period apart")
    if abs(slopes[-1] - slopes[-2]) > settled * slopes[-1]:
        raise MeasureError(f"stage {stage}'s pi output slope moved {slopes[-2]:.4g} to {slopes[-1]:.4g} V/s "
                           f"over the last period: not settled")
    crossing, slope = times[-1], slopes[-1]

    # The slicer can cross ahead of its input (31 ps at ff, N = 13), since the AC coupling and self-bias
    # lead the phase, so the nearest crossing on either side is taken.
    slicer = table[f"v(xbuf{stage}a.yp)"] - table[f"v(xbuf{stage}a.yn)"]
    times, slopes = crossing_slopes(t, slicer, nodes["slicer"])
    near = [(abs(time - crossing), time, abs(rate)) for time, rate in zip(times, slopes)
            if abs(time - crossing) < period / 4]
    if not near:
        raise MeasureError(f"stage {stage}'s buffer slicer does not cross within a quarter period of its input")
    _, delay, buffer_slope = min(near)
    inputs = tuple(float(np.interp(crossing, t, table[f"v({node})"])) for node in nodes["inputs"])
    return dict(time=crossing, slope=float(slope), buffer_slope=float(buffer_slope), inputs=inputs,
                delay=float(delay - crossing))


def edge_noise(frequency, density, slope, top=FLICKER_TOP, tail=SWEEP_TAIL):
    """Per-edge variance (s^2) and flicker coefficient (s^2) of a crossing of slope V/s through a voltage noise
    density (V^2/Hz): K/f fitted below top and taken apart, and the rest integrated over the sweep."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not slope > 0:
        raise NoiseError("a crossing needs a positive slope")
    if density[-1] > tail * np.max(density):
        raise NoiseError(f"the density at {frequency[-1]:.3g} Hz is still {density[-1] / np.max(density):.3f} of its "
                         "peak: the sweep ends too low")
    keep = frequency <= top
    if np.count_nonzero(keep) < 4:
        raise NoiseError(f"fewer than four frequencies below {top:g} Hz for the flicker fit")
    _, flicker = white_flicker(frequency[keep], density[keep])
    rest = np.maximum(density - flicker / frequency, 0.0)
    variance = integrate(frequency, rest, frequency[0], frequency[-1]) + rest[0] * frequency[0]
    return dict(variance=variance / slope ** 2, flicker=flicker / slope ** 2)


PI_PARTS = [("loads", r"rl[pn]"), ("pairs", r"n[ab][pn]"), ("tails", r"rt[ab]\d?|ns[ab]\d")]


def pi_parts(spectra, instance):
    """Power densities of one pi's load resistors, steering pairs and tails, from its devices' spectra."""
    parts = {part: 0.0 for part, _ in PI_PARTS}
    found = False
    for device, spectrum in spectra.items():
        match = re.fullmatch(rf"[a-z]\.{instance}\.(\w+)", device)
        if not match:
            continue
        part = next((part for part, pattern in PI_PARTS if re.fullmatch(pattern, match[1])), None)
        if part is None:
            raise NoiseError(f"{device} is no load, pair or tail of the interpolator")
        parts[part] = parts[part] + spectrum
        found = True
    if not found:
        raise NoiseError(f"the noise output holds no device of {instance}")
    return {part: np.asarray(density, float) for part, density in parts.items()}


# KICK RUN

def kick_plan(edge, period, offsets):
    """(time, node, charge) of every kick. edge is a rising edge of the output and offsets hold each node's
    rising edge after it, in s. Nodes are taken in turn, the small kicks' phases are stratified over the
    period in a scrambled order, and the last CHECK_KICKS, at twice the charge, fall between them."""
    order = np.argsort([(index * 0.6180339887) % 1.0 for index in range(KICKS)])
    fractions = [(int(np.nonzero(order == index)[0][0]) + 0.5) / KICKS for index in range(KICKS)]
    fractions += [(index + 0.25) / CHECK_KICKS for index in range(CHECK_KICKS)]
    plan = []
    for index, fraction in enumerate(fractions):
        node = RING_NODES[index % len(RING_NODES)]
        time = edge + (index + 1) * KICK_SPACING * period + offsets[node] + fraction * period
        plan.append((time, node, KICK_CHARGE * (2 if index >= KICKS else 1)))
    return plan


def node_name(node):
    return node if node in ("ckp", "ckn") else f"xvco.{node}"


def ring_blocks(setup):
    return [f'.include "{setup.header}"', f'.include "{setup.netlist}"', "Vdd vdd 0 {vdd}",
            "Xbias pbias nbias pring vcm vdd 0 bias",
            "Xvco band0 band1 band2 band3 band4 vfine vcm pring nbias settle pfeed vring ckp ckn vdd 0 vco",
            "Xdac " + " ".join(dac_lines.NAMES) + " pfeed vring vdd 0 idac",
            "Xbuf ckp ckn ck vdd 0 outbuf",
            "Cload ck 0 4f"] + [f"Cw_{net} {net} 0 {{1f*wire*cscale}}" for net in
                                ("pring", "nbias", "vcm", "pfeed", "vring", "ckp", "ckn", "ck", "vfine", "settle")]


def code_sources(vdd, band=BAND, code=CODE):
    bits = [(band >> bit) & 1 for bit in range(5)]
    return [f"Vband{bit} band{bit} 0 {level * vdd:.4g}" for bit, level in enumerate(bits)] + \
        dac_lines.sources(code, vdd).splitlines()


def kick_deck(setup, plan, step_at, stop, table):
    """The ring released from its held operating point, with the kicks and, unless step_at is None, the step."""
    lines = [f"* cavquad ring kicks for the ISF, {setup.corner}"] + ring_blocks(setup) + code_sources(setup.vdd)
    lines += ["Vfine vfine vcm 0",
              f"Vsettle settle_drive 0 pwl(0 {setup.vdd} {RELEASE:g} {setup.vdd} {RELEASE + EDGE:g} 0)",
              "Rsettle settle_drive settle 200"]
    for index, (time, node, charge) in enumerate(plan):
        peak = 2 * charge / KICK_WIDTH
        lines.append(f"Ikick{index} 0 {node_name(node)} pwl(0 0 {time:.6e} 0 {time + KICK_WIDTH / 2:.6e} {peak:.6e} "
                     f"{time + KICK_WIDTH:.6e} 0)")
    if step_at is not None:
        lines.append(f"Istep 0 vring pwl(0 0 {step_at:.6e} 0 {step_at + EDGE:.6e} {STEP_CURRENT:.6e})")
    saved = ["v(ckp)", "v(ckn)", "v(vring)", "v(pfeed)", "v(pring)"] + [f"v({node_name(node)})" for node in RING_NODES[:6]]
    lines += [".options method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved),
              f"tran {STEP / 2:g} {stop:.6e} 0 {STEP:g}", f"wrdata {table} " + " ".join(saved),
              f"echo {common.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_timing(plan, period):
    """Time of the vring current step, after the last kick's fit, and the run's stop time."""
    step_at = plan[-1][0] + (FIT_SKIP + FIT_AFTER + 2) * period
    stop = step_at + (STEP_SETTLE + STEP_READ + 3) * period * 1.15
    return step_at, stop


def start_figures(table):
    """The output's last rising edge, the ring's period, and each node's rising edge after the output's
    (mod a period), from the run before the kicks."""
    t = table["time"]
    edges = rising_edges(t, table["v(ckp)"] - table["v(ckn)"], 0.0)
    edges = edges[edges > t[-1] - 1.2e-9]
    if edges.size < 4:
        raise MeasureError("fewer than four ring edges at the end of the start run")
    period = float(np.median(np.diff(edges)))
    window = t > t[-1] - 1.2e-9
    offsets = {}
    for node in RING_NODES:
        wave = table[f"v({node_name(node)})"]
        middle = 0.5 * (wave[window].max() + wave[window].min())
        rises = measure.crossings(t[window], wave[window], middle, "rise")
        if rises.size < 2:
            raise MeasureError(f"node {node} does not swing at the end of the start run")
        offsets[node] = float((rises[-1] - edges[-1]) % period)
    return float(edges[-1]), period, offsets


def kick_results(table, plan, step_at):
    """ISF samples of every kick, the ring's period, the bias points of one quiet period and the slope of
    frequency against current into vring, from the kick run's table."""
    t = table["time"]
    edges = rising_edges(t, table["v(ckp)"] - table["v(ckn)"], 0.0)
    quiet = (edges > plan[0][0] - 1.2e-9) & (edges < plan[0][0])
    if np.count_nonzero(quiet) < 4:
        raise MeasureError("fewer than four ring edges before the first kick")
    period = float(np.median(np.diff(edges[quiet])))

    # every node's rising edges at the middle of its own swing
    window = (t > plan[0][0] - 4 * period) & (t < plan[0][0])
    waves = {node: table[f"v({node_name(node)})"] for node in RING_NODES}
    node_edges = {}
    for node, wave in waves.items():
        middle = 0.5 * (wave[window].max() + wave[window].min())
        node_edges[node] = rising_edges(t, wave, middle)

    samples = []
    for time, node, charge in plan:
        centre = time + KICK_WIDTH / 2
        shift = kick_shift(edges, centre)
        phase, _ = kick_phase(centre, node_edges[node])
        samples.append(dict(time=centre, node=node, charge=charge, phase=phase, shift=shift,
                            sensitivity=-2 * math.pi * shift / period / charge))

    # bias points over the last whole ring period before the first kick
    start = edges[edges < plan[0][0] - period][-1]
    points = []
    for index in range(BIAS_POINTS):
        at = start + index * period / BIAS_POINTS
        volts = {node: float(np.interp(at, t, wave)) for node, wave in waves.items()}
        volts["vring"] = float(np.interp(at, t, table["v(vring)"]))
        phases = {node: kick_phase(at, node_edges[node])[0] for node in RING_NODES}
        points.append(dict(time=at, volts=volts, phases=phases))
    cycle = (t >= start) & (t <= start + period)
    vring_mean = float(np.mean(table["v(vring)"][cycle]))
    vring_ripple = float(np.ptp(table["v(vring)"][cycle]))

    before = edges[(edges > step_at - 5 * period) & (edges < step_at)]
    after = edges[(edges > step_at + STEP_SETTLE * period) & (edges < step_at + (STEP_SETTLE + STEP_READ) * period)]
    if before.size < 3 or after.size < STEP_READ - 2:
        raise MeasureError("too few ring edges around the vring current step")
    f_before, f_after = 1 / np.mean(np.diff(before)), 1 / np.mean(np.diff(after))
    return dict(samples=samples, period=period, points=points, vring=vring_mean, vring_ripple=vring_ripple,
                hz_per_amp=float((f_after - f_before) / STEP_CURRENT),
                release=abs(float(np.interp(RELEASE, t, table["v(pfeed)"] - table["v(pring)"]))))


def isf_from_samples(samples):
    """The fitted ISF (rad/C) from the small kicks, its fit residual, and the large kicks' gain against it."""
    small = [s for s in samples if s["charge"] == KICK_CHARGE]
    large = [s for s in samples if s["charge"] != KICK_CHARGE]
    if not large:
        raise MeasureError("no large kicks to check linearity against")
    coefficients, residual = isf_fit([s["phase"] for s in small], [s["sensitivity"] for s in small])
    predicted = isf_value(coefficients, [s["phase"] for s in large])
    measured = np.array([s["sensitivity"] for s in large])
    if not np.any(predicted):
        raise MeasureError("the fitted ISF is zero at every large kick")
    ratio = float(np.dot(measured, predicted) / np.dot(predicted, predicted))
    return coefficients, residual, ratio


# NOISE DECKS
# Every .noise here runs on the sparse solver, since KLU breaks it. A node under study is held by a
# noiseless source through a zero-volt sense source, and a CCVS turns the sense current into the output
# voltage, so each output reads the short-circuit noise current into that node in A/sqrt(Hz). Each noise
# analysis leaves its density plot just before its integrated one, hence setplot previous.

def noise_sweep(output, source, detail=False, stop=NOISE_STOP):
    return f"noise v({output}) {source} dec {NOISE_POINTS} {NOISE_START:g} {stop:g}" + (" 1" if detail else "")


def icp_sources(vdd, modulus):
    return [f"Vicp{bit} icp{bit} 0 {((modulus >> bit) & 1) * vdd:.4g}" for bit in range(5)]


def pump_state(vdd, up, dn):
    return {"vup": up * vdd, "vupb": (1 - up) * vdd, "vdn": dn * vdd, "vdnb": (1 - dn) * vdd}


def held(node, volts, name=None):
    name = name or node.replace(".", "_")
    return [f"Vforce_{name} force_{name} 0 dc {volts:.6f}", f"Vsense_{name} {node} force_{name} 0",
            f"Hout_{name} out_{name} 0 Vsense_{name} 1"]


def ring_noise_deck(setup, points, vring):
    vdd = setup.vdd
    lines = [f"* cavquad ring and vring noise at bias points, {setup.corner}"] + ring_blocks(setup)
    lines += code_sources(vdd) + icp_sources(vdd, PLOT_MODULUS) + ["Vsettle settle 0 0"]
    lines += [f"V{name[1:]} {name[1:]} 0 {value:.4g}" for name, value in pump_state(vdd, 0, 0).items()]
    lines += ["Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 pbias nbias vfine_cp vcm vdd 0 cp",
              "Vfinetest vfine_cp vfine dc 0 ac 1"]
    first = points[0]["volts"]
    for node in RING_NODES:
        lines += held(node_name(node), first[node], node)
    lines += held("vring", vring)
    # The ring's nodes are summed into one output, and each device's contribution is then given to the
    # ring node that its channel current enters, which costs one analysis a bias point instead of eight.
    lines.append("Bsum out_ring 0 v=" + "+".join(f"i(vsense_{node})" for node in RING_NODES))
    control, files = [], []
    for index, point in enumerate(points):
        control += [f"alter vforce_{node} dc = {point['volts'][node]:.6f}" for node in RING_NODES]
        sweep = noise_sweep("out_ring", "vfinetest", detail=True)
        name = f"ring_b{index:02d}.txt"
        control += [sweep, "setplot previous", f"wrdata {name} all"]
        files.append((index, name))
    control += [f"alter vforce_{node} dc = {first[node]:.6f}" for node in RING_NODES]
    sweep = noise_sweep("out_vring", "vfinetest", detail=True)
    control += [sweep, "setplot previous", "wrdata vring_noise.txt all",
                "ac lin 1 1e6 1e6", "let gm = real(v(out_vring))", "echo value gm $&gm",
                "op", "let full = v(out_vring)", "echo value code_centre $&full"]
    control += [f"alter {source} dc = {volts:g}" for source, volts in dac_lines.settings(0, 0.0)]
    control += ["op", "let empty = v(out_vring)", "echo value code_zero $&empty"]
    return deck_text(lines, control), files


def deck_text(lines, control):
    return "\n".join(lines + [".control", "set wr_singlescale", "set wr_vecnames"] + control
                     + [f"echo {common.DONE}", ".endc", ".end"]) + "\n"


def pump_noise_deck(setup):
    vdd = setup.vdd
    lines = [f"* cavquad pump noise with both halves on, {setup.corner}", f'.include "{setup.header}"',
             f'.include "{setup.netlist}"', "Vdd vdd 0 {vdd}", "Xbias pbias nbias pring vcm vdd 0 bias",
             "Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 pbias nbias vfine vcm vdd 0 cp",
             "Vpin vfine vcm dc 0 ac 1", "Hout out 0 Vpin 1"]
    lines += [f"V{name[1:]} {name[1:]} 0 {value:.4g}" for name, value in pump_state(vdd, 0, 0).items()]
    lines += icp_sources(vdd, PLOT_MODULUS)
    control = ["ac lin 1 1e6 1e6", "let conductance = real(i(vpin))", "echo value conductance $&conductance"]
    for modulus in MODULI:
        control += [f"alter vicp{bit} dc = {((modulus >> bit) & 1) * vdd:.4g}" for bit in range(5)]
        for state, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            control += [f"alter {name} dc = {value:.4g}" for name, value in pump_state(vdd, up, dn).items()]
            control += ["op", "let current = i(vpin)", f"echo value {state}_{modulus} $&current"]
        control += [f"alter {name} dc = {value:.4g}" for name, value in pump_state(vdd, 1, 1).items()]
        sweep = noise_sweep("out", "vpin", detail=True)
        control += [sweep, "setplot previous", f"wrdata pump_n{modulus}.txt all"]
    return deck_text(lines, control)


def reference_noise_deck(setup):
    """refbuf at its trip point, driven through the reference's 50 Ohm."""
    vdd = setup.vdd
    lines = [f"* cavquad reference buffer noise, {setup.corner}", f'.include "{setup.header}"',
             f'.include "{setup.netlist}"', "Vdd vdd 0 {vdd}",
             f"Vref ref_src 0 dc {vdd / 2:.4g} ac 1", "Rref ref_src ref_in 50",
             "Xrefbuf ref_in ref ref_ck vdd 0 refbuf", "Cload_ref ref 0 6f", "Cload_refck ref_ck 0 2f"]
    control = [f"dc vref 0 {vdd:.4g} 0.001", f"meas dc ref_trip when v(ref)={vdd / 2:.4g}",
               "alter vref dc = $&ref_trip", "echo value ref_trip $&ref_trip"]
    sweep = noise_sweep("ref", "vref", stop=1e12)
    control += [sweep, "setplot previous", "wrdata refbuf_noise.txt onoise_spectrum inoise_spectrum"]
    return deck_text(lines, control)


# LANE DECKS
# The chain copies qgen from the delay line's outputs on, with qgen's instance and net names, so that a
# stage's devices read the same in both. Stage 1 is xpi1a and its pibuf xbuf1a, stage 2 is xpi2a and the
# phbuf xbuf2a that makes ck180 and ck0.

LANE_INSTANCES = [
    "xpi1a ck1p ck1n ck2p ck2n pi_i0 pi_i1 l1a l1c vdd 0 pi",
    "xpi1b ck2p ck2n ck1n ck1p pi_i0 pi_i1 l1b l1d vdd 0 pi",
    "xbuf1a l1a l1c s1a s1c vdd 0 pibuf",
    "xbuf1b l1b l1d s1b s1d vdd 0 pibuf",
    "xpi2a s1a s1c s1b s1d pi_i0 pi_i1 l2a l2c vdd 0 pi",
    "xpi2b s1b s1d s1c s1a pi_i0 pi_i1 l2b l2d vdd 0 pi",
    "xbuf2a l2c l2a dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 ck180 ck0 vdd 0 phbuf",
    "xbuf2b l2b l2d dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 ck90 ck270 vdd 0 phbuf",
]
LANE_NETS = ["ck1p", "ck1n", "ck2p", "ck2n", "l1a", "l1b", "l1c", "l1d", "s1a", "s1b", "s1c", "s1d",
             "l2a", "l2b", "l2c", "l2d", "ck0", "ck90", "ck180", "ck270"]
# the pi's inputs (ap an bp bn), outputs (outp outn), its buffer's inputs (inp inn), and the way yp - yn
# crosses as outp - outn rises
STAGE_NODES = {
    "1": dict(inputs=("ck1p", "ck1n", "ck2p", "ck2n"), outputs=("l1a", "l1c"), buffer=("l1a", "l1c"), slicer="fall"),
    "2": dict(inputs=("s1a", "s1c", "s1b", "s1d"), outputs=("l2a", "l2c"), buffer=("l2c", "l2a"), slicer="rise"),
}


def lane_codes(vdd, modulus):
    pi_i = lane.PI_CURRENT[modulus]
    return [f"Vpi_i{bit} pi_i{bit} 0 {level * vdd:.4g}" for bit, level in enumerate(lane.bits(pi_i, 2))] + \
        [f"Vdcc{bit} dcc{bit} 0 {level * vdd:.4g}" for bit, level in enumerate(lane.bits(lane.MID_DCC, 6))]


def lane_stop(modulus):
    return LANE_START + LANE_PERIODS / (modulus * F_REF)


def lane_chain_deck(setup, modulus, table):
    """Both interpolator stages and their buffers, fed four phases 90 degrees apart at N fref."""
    vdd, period = setup.vdd, 1 / (modulus * F_REF)
    lines = [f"* cavquad lane interpolators and buffers at N = {modulus}, {setup.corner}", f'.include "{setup.header}"',
             f'.include "{setup.netlist}"', "Vdd vdd 0 {vdd}"]
    for name, delay, low, high in (("ck1p", 0, 0, vdd), ("ck1n", 0, vdd, 0),
                                   ("ck2p", period / 4, 0, vdd), ("ck2n", period / 4, vdd, 0)):
        lines.append(f"V{name} {name} 0 pulse({low:.4g} {high:.4g} {LANE_START + delay:.6e} {LANE_EDGE:g} "
                     f"{LANE_EDGE:g} {period / 2 - LANE_EDGE:.6e} {period:.6e})")
    lines += lane_codes(vdd, modulus) + LANE_INSTANCES
    lines += [f"Cw_{net} {net} 0 {{1f*wire*cscale}}" for net in LANE_NETS]
    lines += [f"Cload_{net} {net} 0 {LANE_LOAD:g}" for net in ("ck0", "ck90", "ck180", "ck270")]

    # the lane's operating point did not converge with its buffers at mid-rail, so the run starts from the lane
    # bench's preset
    preset = {node: level for node, level in lane.lane_preset(vdd, lane.PI_CURRENT[modulus], prefix="").items()
              if node not in ("ckp", "ckn")}
    lines.append(".ic " + lane.preset_text(preset))
    saved = [f"v({node})" for stage in STAGE_NODES.values() for node in stage["inputs"] + stage["outputs"]]
    saved += [f"v(xbuf{stage}a.{node})" for stage in STAGE_NODES for node in ("yp", "yn")]
    lines += [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved),
              f"tran {LANE_STEP / 2:g} {lane_stop(modulus):.6e} 0 {LANE_STEP:g}", f"wrdata {table} " + " ".join(saved),
              f"echo {common.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lane_noise_deck(setup, modulus, points):
    """Each stage's pi held at its crossing, loaded by its buffer through a sense source at the buffer's inp.

    Two noise runs a stage: the pi's outputs, and the buffer's slicer outputs (yp, yn)."""
    vdd = setup.vdd
    lines = [f"* cavquad lane noise at the crossings, N = {modulus}, {setup.corner}", f'.include "{setup.header}"',
             f'.include "{setup.netlist}"', "Vdd vdd 0 {vdd}"] + lane_codes(vdd, modulus)
    count, start, stop = LANE_SWEEP
    control = []
    for stage, kind in STAGES:
        nodes, volts = STAGE_NODES[stage], points[stage]["inputs"]
        inputs = [f"in{stage}{name}" for name in ("ap", "an", "bp", "bn")]
        lines += [f"V{node} {node} 0 {value:.6f}" for node, value in zip(inputs, volts)]
        outp, outn = nodes["outputs"]
        inp, inn = nodes["buffer"]
        codes = " ".join(f"dcc{bit}" for bit in range(6)) + " " if kind == "phbuf" else ""
        lines += [f"xpi{stage}a {' '.join(inputs)} pi_i0 pi_i1 {outp} {outn} vdd 0 pi",
                  f"Vsense{stage} {inp} {inp}_in dc 0 ac 1",
                  f"xbuf{stage}a {inp}_in {inn} {codes}o{stage}p o{stage}n vdd 0 {kind}"]
        lines += [f"Cw_{net} {net} 0 {{1f*wire*cscale}}" for net in (outp, outn, f"o{stage}p", f"o{stage}n")]
        lines += [f"Cload_o{stage}{side} o{stage}{side} 0 {LANE_LOAD:g}" for side in "pn"]
        for output, name in ((f"{outp},{outn}", "pi"), (f"xbuf{stage}a.yp,xbuf{stage}a.yn", "buf")):
            control += [f"noise v({output}) vsense{stage} dec {count} {start:g} {stop:g} 1", "setplot previous",
                        f"wrdata lane_n{modulus}_{name}{stage}.txt all"]
    return deck_text(lines, control)


def printed_values(text, names):
    """The 'value NAME NUMBER' lines of a run, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^value {name} (\S+)\s*$", text)
        if len(found) != 1:
            raise NoiseError(f"the run printed {len(found)} values of {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise NoiseError(f"the run's {name} is not a number: {found[0]!r}") from None
        if not math.isfinite(values[name]):
            raise NoiseError(f"the run's {name} is not finite")
    return values


# PHASE NOISE THROUGH THE ISF
# With s(phase) the ISF in rad/C and a node's current noise W(phase) + K(phase)/f in A^2/Hz (one-sided),
# the node's phase noise is S_phi(f) = [mean(s^2 W) + mean(s sqrt K)^2 / f] / (2 pi f)^2, one-sided in
# rad^2/Hz: the white part through the ISF's rms, the flicker part through its dc value (Hajimiri and Lee,
# with the bias points' densities taking the noise's own cyclostationary shape).

def periodic_curve(phases, values, grid):
    """Values sampled at phases (rad) interpolated linearly and periodically onto grid."""
    phases, values = np.mod(np.asarray(phases, float), 2 * math.pi), np.asarray(values, float)
    order = np.argsort(phases)
    return np.interp(grid, phases[order], values[order], period=2 * math.pi)


def ring_coefficients(coefficients, samples, grid_points=720):
    """(white, flicker) of the ring's phase noise, S_phi = (white + flicker / f) / (2 pi f)^2.

    samples: (node, phase, W, K) of each node's current noise at its own phase. Every node takes the fitted
    ISF at its own phase, and the nodes' noise is independent."""
    grid = np.linspace(0, 2 * math.pi, grid_points, endpoint=False)
    isf = isf_value(coefficients, grid)
    white_sum, flicker_sum = 0.0, 0.0
    for node in sorted({sample[0] for sample in samples}):
        own = [sample for sample in samples if sample[0] == node]
        if len(own) < 4:
            raise NoiseError(f"node {node} needs four or more bias points")
        phases = [sample[1] for sample in own]
        white = periodic_curve(phases, [sample[2] for sample in own], grid)
        flicker = periodic_curve(phases, [math.sqrt(sample[3]) for sample in own], grid)
        white_sum += float(np.mean(isf ** 2 * white))
        flicker_sum += float(np.mean(isf * flicker)) ** 2
    return white_sum, flicker_sum


def node_residuals(coefficients, samples):
    """Rms of each node's kicks about the fitted ISF, as a share of the ISF's rms.

    Three or four kicks a node cannot fix a curve of their own, so this only shows how far the nodes
    depart from the symmetry that the single fitted curve assumes."""
    _, rms = isf_stats(coefficients)
    residuals = {}
    for node in RING_NODES:
        own = [s for s in samples if s["node"] == node]
        if not own:
            raise NoiseError(f"node {node} has no kick")
        error = np.array([s["sensitivity"] for s in own]) - isf_value(coefficients, [s["phase"] for s in own])
        residuals[node] = float(np.sqrt(np.mean(error ** 2)) / rms)
    return residuals


def white_isf_phase_noise(isf_rms, white, f):
    """S_phi of one white current source into a node with that ISF rms (rad/C), one-sided rad^2/Hz."""
    return isf_rms ** 2 * white / (2 * math.pi * np.asarray(f, float)) ** 2


def timing_from_phase(s_phi, f0):
    return np.asarray(s_phi, float) / (2 * math.pi * f0) ** 2


# LOOP
# Per reference cycle the proportional path removes alpha of the error e and the integral path adds beta*e
# to its frequency state, so L(z) = (alpha + beta z / (z - 1)) / (z - 1) with z = exp(j 2 pi f Tref).

def open_loop(f, alpha, beta, t_ref=T_REF):
    z = np.exp(2j * math.pi * np.asarray(f, float) * t_ref)
    return (alpha + beta * z / (z - 1)) / (z - 1)


def transfers(f, alpha, beta, t_ref=T_REF):
    """|.|^2 of the loop's transfers to the output: of the oscillator (high pass), of the reference (low
    pass), and of a disturbance in the proportional path referred to timing at the detector (the pump)."""
    z = np.exp(2j * math.pi * np.asarray(f, float) * t_ref)
    loop = open_loop(f, alpha, beta, t_ref)
    return dict(oscillator=np.abs(1 / (1 + loop)) ** 2, reference=np.abs(loop / (1 + loop)) ** 2,
                pump=np.abs(alpha / (z - 1) / (1 + loop)) ** 2)


def bang_bang_beta(sigma, step_hz, f_out, t_ref=T_REF):
    """Linearised integral gain for detector jitter sigma: Kbb = sqrt(2/pi) / sigma."""
    if not sigma > 0:
        raise NoiseError("the detector jitter must be positive")
    return step_hz * math.sqrt(2 / math.pi) / sigma * t_ref / f_out


def integrate(f, density, low, high):
    """Integral of a density over [low, high], trapezoidal in log frequency on the given grid."""
    f, density = np.asarray(f, float), np.asarray(density, float)
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise NoiseError("fewer than two frequencies inside the integration band")
    x, y = np.log(f[inside]), density[inside] * f[inside]
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def frequency_grid(low=1e3, high=F_REF / 2, per_decade=200):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def closed_loop(sources, f, alpha, step_hz, f_out, sigma_start=SIGMA_START):
    """Output timing densities by source and the detector's jitter, at the fixed point of sigma.

    sources: name -> (kind, timing density on f) with kind oscillator, reference, pump or additive (after the
    loop). The detector sees (oscillator - reference - pump) / (1 + L), integrated to fref / 2; the bang-bang
    gain follows sigma, so sigma is iterated to a fixed point."""
    sigma, history = sigma_start, []
    for _ in range(SIGMA_ITERATIONS):
        beta = bang_bang_beta(sigma, step_hz, f_out)
        gains = transfers(f, alpha, beta)
        error = sum(density * gains["pump" if kind == "pump" else "oscillator"]
                    for kind, density in sources.values() if kind != "additive")
        new = math.sqrt(integrate(f, error, f[0], f[-1]))
        history.append(new)
        if abs(new - sigma) <= SIGMA_TOLERANCE * sigma:
            sigma = new
            break
        sigma = 0.5 * (sigma + new)
    else:
        raise NoiseError(f"the detector jitter did not settle in {SIGMA_ITERATIONS} steps: {history[-3:]}")
    beta = bang_bang_beta(sigma, step_hz, f_out)
    gains = transfers(f, alpha, beta)
    output = {name: density * (1.0 if kind == "additive" else gains[kind]) for name, (kind, density) in sources.items()}
    error = sum(density * gains["pump" if kind == "pump" else "oscillator"]
                for kind, density in sources.values() if kind != "additive")
    return dict(sigma=sigma, beta=beta, output=output, steps=len(history), error=error)


# SOURCES

def log_interpolate(f_from, density, f_to):
    f_from, density = np.asarray(f_from, float), np.maximum(np.asarray(density, float), 1e-300)
    if np.min(f_to) < f_from[0] * (1 - 1e-9) or np.max(f_to) > f_from[-1] * (1 + 1e-9):
        raise NoiseError("a density is needed outside the frequencies of its noise run")
    return np.exp(np.interp(np.log(f_to), np.log(f_from), np.log(density)))


def group_spectra(frequency, densities, skip=("ring",)):
    """Power density of every source group in a detailed noise run, leaving out the groups in skip."""
    groups = {}
    for device, spectrum in device_spectra(densities).items():
        group = group_of(device)
        if group == "other":
            raise NoiseError(f"the noise run holds a device of no known group: {device}")
        if group not in skip:
            groups[group] = groups.get(group, 0) + spectrum
    return groups


def edge_jitter(white, flicker, slew, bandwidth):
    """Per-edge variance (s^2) and flicker coefficient (s^2) of a threshold crossing whose input-referred
    noise is white + flicker / f, for an edge of slew V/s; white noise counts over bandwidth."""
    if not slew > 0:
        raise NoiseError("an edge needs a positive slew")
    return white * bandwidth / slew ** 2, flicker / slew ** 2


def sampled_white(variance, rate):
    """One-sided density of independent per-edge timing errors of that variance at that rate."""
    return 2 * variance / rate


def reference_floor(dbc, f_ref=F_REF):
    return 2 * 10 ** (dbc / 10) / (2 * math.pi * f_ref) ** 2


def phase_noise_dbc(timing_density, f_out):
    return 10 * np.log10(np.maximum(timing_density * (2 * math.pi * f_out) ** 2 / 2, 1e-300))


def shares(output, f, low=BAND_LOW, high=BAND_HIGH):
    """Each group's share of the integrated output variance, in %, and the total in s^2. Source names are
    group or group:path."""
    variances = {}
    for name, density in output.items():
        group = name.split(":")[0]
        variances[group] = variances.get(group, 0.0) + integrate(f, density, low, high)
    total = sum(variances.values())
    if not total > 0:
        raise NoiseError("no noise in the integration band")
    return {group: value / total * 100 for group, value in variances.items()}, total


# BENCH

def worst_modulus(results):
    if not results:
        raise NoiseError("no N to judge")
    return max(results, key=lambda modulus: results[modulus]["rj"])


def ring_part(setup, points, vring):
    deck, files = ring_noise_deck(setup, points, vring)
    text = run_ngspice(deck, setup.dir / "ring_noise.sp")
    values = printed_values(text, ["gm", "code_centre", "code_zero"])
    nodes = channel_nodes(setup.netlist.read_text())
    samples, unassigned = [], []
    for index, name in files:
        frequency, densities = read_noise(setup.dir / name)
        per_node, rest = node_spectra(device_spectra(densities), nodes)
        unassigned.append(float(np.max(rest / np.maximum(sum(per_node.values()), 1e-300))))
        for node, spectrum in per_node.items():
            white, flicker = white_flicker(frequency, spectrum)
            samples.append((node, points[index]["phases"][node], white, flicker))
    frequency, densities = read_noise(setup.dir / "vring_noise.txt")
    # a DAC bit sinks while low, so code 0 sinks the most
    lsb = (values["code_centre"] - values["code_zero"]) / CODE
    if not lsb > 0:
        raise BenchError(f"the DAC's LSB current is not positive ({lsb:g} A)")
    return dict(samples=samples, vring_f=frequency, vring=group_spectra(frequency, densities),
                gm=abs(values["gm"]), lsb=lsb, unassigned=max(unassigned))


def pump_part(setup):
    text = run_ngspice(pump_noise_deck(setup), setup.dir / "pump_noise.sp")
    names = ["conductance"] + [f"{state}_{modulus}" for modulus in MODULI for state in ("up", "dn")]
    values = printed_values(text, names)
    result = dict(rp=1 / abs(values["conductance"]), icp={}, noise={})
    for modulus in MODULI:
        up, dn = values[f"up_{modulus}"], -values[f"dn_{modulus}"]
        if not (up > 0 and dn > 0):
            raise BenchError(f"the pump at icp = {modulus} sources {up:g} A and sinks {dn:g} A")
        result["icp"][modulus] = 0.5 * (up + dn)
        frequency, densities = read_noise(setup.dir / f"pump_n{modulus}.txt")
        result["noise"][modulus] = {group: white_flicker(frequency, spectrum)
                                    for group, spectrum in group_spectra(frequency, densities).items()}
    return result


def reference_part(setup):
    """Per-edge variance and flicker coefficient of the reference buffer."""
    text = run_ngspice(reference_noise_deck(setup), setup.dir / "reference_noise.sp")
    printed_values(text, ["ref_trip"])
    frequency, densities = read_noise(setup.dir / "refbuf_noise.txt")
    # the input-referred density holds while the gain is flat
    keep = frequency <= 1e9
    white, flicker = white_flicker(frequency[keep], densities["inoise_spectrum"][keep] ** 2)
    return edge_jitter(white, flicker, setup.vdd / REF_EDGE, 1 / (2 * REF_EDGE))


def lane_part(setup):
    """Each lane stage's per-edge variance and flicker coefficient at every N, with the figures behind them."""
    result = {}
    for modulus in MODULI:
        period = 1 / (modulus * F_REF)
        name = f"lane_n{modulus}"
        run_ngspice(lane_chain_deck(setup, modulus, f"{name}.txt"), setup.dir / f"{name}.sp")
        table = common.read_run(setup.dir / f"{name}.txt", lane_stop(modulus))
        points = {stage: stage_crossing(table, STAGE_NODES[stage], stage, period) for stage, _ in STAGES}
        run_ngspice(lane_noise_deck(setup, modulus, points), setup.dir / f"{name}_noise.sp")
        stages = {}
        for stage, kind in STAGES:
            point = points[stage]
            frequency, densities = read_noise(setup.dir / f"{name}_pi{stage}.txt")
            parts = pi_parts(device_spectra(densities), f"xpi{stage}a")
            stages[f"pi{stage}"] = dict(edge_noise(frequency, sum(parts.values()), point["slope"]),
                                        parts={part: integrate(frequency, density, frequency[0], frequency[-1])
                                               for part, density in parts.items()})
            frequency, densities = read_noise(setup.dir / f"{name}_buf{stage}.txt")
            own = [density for device, density in device_spectra(densities).items()
                   if re.match(rf"[a-z]\.xbuf{stage}a\.", device)]
            if not own:
                raise NoiseError(f"{name}_buf{stage}.txt holds no device of xbuf{stage}a")
            slicer = edge_noise(frequency, sum(own), point["buffer_slope"])
            carried = pi_parts(device_spectra(densities), f"xpi{stage}a")
            stages[f"pi{stage}"]["at_slicer"] = edge_noise(frequency, sum(carried.values()), point["buffer_slope"])
            # referred to the buffer's input through the gain that the edge itself sees, slope_y / slope_in
            slicer["input_rms"] = math.sqrt(slicer["variance"]) * point["slope"]
            stages[kind] = slicer
        result[modulus] = dict(stages=stages, points=points)
    return result


def lane_density(stages, f, f_out):
    """Timing density that one lane path adds: independent per-edge errors at f_out, and their flicker."""
    if not stages:
        raise NoiseError("a lane path needs at least one stage")
    variance = sum(stage["variance"] for stage in stages)
    flicker = sum(stage["flicker"] for stage in stages)
    return sampled_white(variance, f_out) + flicker / np.asarray(f, float)


def lane_figures(tag, result):
    stages, points = result["stages"], result["points"]
    for stage, kind in STAGES:
        point = points[stage]
        figure(f"lane_pi{stage}_slope_mv_per_ps_{tag}", point["slope"] * 1e-9)
        figure(f"lane_pi{stage}_sigma_fs_{tag}", math.sqrt(stages[f"pi{stage}"]["variance"]) * 1e15)
        carried = stages[f"pi{stage}"]["at_slicer"]["variance"]
        figure(f"lane_pi{stage}_at_slicer_sigma_fs_{tag}", math.sqrt(carried) * 1e15)
        figure(f"lane_{kind}_delay_ps_{tag}", point["delay"] * 1e12)
        figure(f"lane_{kind}_edge_gain_{tag}", point["buffer_slope"] / point["slope"])
        figure(f"lane_{kind}_input_uv_{tag}", stages[kind]["input_rms"] * 1e6)
        figure(f"lane_{kind}_sigma_fs_{tag}", math.sqrt(stages[kind]["variance"]) * 1e15)
    path = list(stages.values())
    figure(f"lane_sigma_fs_{tag}", math.sqrt(sum(stage["variance"] for stage in path)) * 1e15)
    parts = {part: sum(stages[f"pi{stage}"]["parts"][part] for stage, _ in STAGES) for part, _ in PI_PARTS}
    for part, value in parts.items():
        figure(f"lane_pi_{part}_pct_{tag}", value / sum(parts.values()) * 100)


def main():
    setup = common.Setup("Noise budget: the ring's ISF from kicks, .noise of the sources, through the loop")
    begun = common.cpu_seconds()
    text = setup.netlist.read_text().lower()
    for cell in ("vco", "idac", "outbuf", "bias", "cp", "refbuf", "pi", "pibuf", "phbuf"):
        if f".subckt {cell} " not in text:
            raise BenchError(f"the netlist has no subcircuit {cell}")
    print("noise: an estimate, not a simulation of random jitter: the ring's sensitivity comes from one noiseless "
          "transient with charge kicks, and the sources from .noise at bias points, combined by the ISF and the loop")

    # ISF FROM ONE TRANSIENT
    # A short run first finds the period and the nodes' edges, so that the kicks land at planned phases.
    run_ngspice(kick_deck(setup, [], None, START_RUN, "start.txt"), setup.dir / "start.sp")
    edge, period, offsets = start_figures(common.read_run(setup.dir / "start.txt", START_RUN))
    plan = kick_plan(edge, period, offsets)
    step_at, stop = kick_timing(plan, period)
    run_ngspice(kick_deck(setup, plan, step_at, stop, "kicks.txt"), setup.dir / "kicks.sp")
    kicks = kick_results(common.read_run(setup.dir / "kicks.txt", stop), plan, step_at)
    if kicks["release"] > 0.1e-3:
        raise BenchError(f"the feed filter was {kicks['release'] * 1e3:.3f} mV from pring at release")
    coefficients, residual, linearity = isf_from_samples(kicks["samples"])
    isf_dc, isf_rms = isf_stats(coefficients)
    f0 = 1 / kicks["period"]
    with open(setup.dir / "isf.txt", "w") as out:
        out.write("time_ns node charge_fc phase_rad shift_fs sensitivity_rad_per_fc\n")
        for s in kicks["samples"]:
            out.write(f"{s['time'] * 1e9:.5f} {s['node']} {s['charge'] * 1e15:.3f} {s['phase']:.5f} "
                      f"{s['shift'] * 1e15:.4f} {s['sensitivity'] * 1e-15:.6e}\n")
    figure("f_ring_ghz", f0 / 1e9)
    figure("kicks", len(plan))
    figure("isf_dc_rad_per_fc", isf_dc * 1e-15)
    figure("isf_rms_rad_per_fc", isf_rms * 1e-15)
    figure("isf_fit_residual_pct", residual / isf_rms * 100)
    figure("isf_linearity_ratio", linearity)
    figure("vring_hz_per_ua", kicks["hz_per_amp"] * 1e-6)
    figure("vring_ripple_mv", kicks["vring_ripple"] * 1e3)
    if abs(linearity - 1) > LINEARITY_LIMIT:
        raise BenchError(f"kicks of twice the charge moved the phase {linearity:.3f} times as much per charge")
    if not kicks["hz_per_amp"] > 0:
        raise BenchError("current into vring does not speed the ring up")

    # SOURCES FROM .NOISE
    ring = ring_part(setup, kicks["points"], kicks["vring"])
    pump = pump_part(setup)
    reference_buffer = reference_part(setup)
    lanes = lane_part(setup)
    for node, residual in node_residuals(coefficients, kicks["samples"]).items():
        figure(f"isf_residual_pct_{node}", residual * 100)
    ring_white, ring_flicker = ring_coefficients(coefficients, ring["samples"])
    kf_rel = ring["gm"] * kicks["hz_per_amp"] / f0
    figure("kf_ghz_per_v", kf_rel * f0 / 1e9)
    figure("dac_lsb_ua", ring["lsb"] * 1e6)
    figure("dac_lsb_khz", ring["lsb"] * kicks["hz_per_amp"] / 1e3)
    figure("rp_ohm", pump["rp"])
    figure("ring_unassigned_pct", ring["unassigned"] * 100)
    if ring["unassigned"] > 0.05:
        raise BenchError(f"{ring['unassigned'] * 100:.1f}% of the ring's noise enters no ring node's channel")
    figure("ring_white_a2_per_hz_node", ring_white / len(RING_NODES) / isf_rms ** 2)
    for modulus, result in lanes.items():
        lane_figures(f"n{modulus}", result)

    f = frequency_grid()
    radian = (2 * math.pi * f) ** 2
    free = {"ring": timing_from_phase((ring_white + ring_flicker / f) / radian, f0)}
    for group, spectrum in ring["vring"].items():
        density = kicks["hz_per_amp"] ** 2 * log_interpolate(ring["vring_f"], spectrum, f) / f ** 2
        free[group] = timing_from_phase(density, f0)
    reference = reference_floor(REFERENCE_FLOOR_DBC) + sampled_white(reference_buffer[0], F_REF) \
        + reference_buffer[1] / f

    # THROUGH THE LOOP AT EACH N
    results = {}
    for modulus in MODULI:
        f_out = modulus * F_REF
        icp = pump["icp"][modulus]
        alpha = kf_rel * icp * pump["rp"]
        step_hz = ring["lsb"] * kicks["hz_per_amp"] * f_out / f0 * DAC_STEP_FRACTION
        sources = {f"{group}:vring" if group != "ring" else "ring": ("oscillator", density)
                   for group, density in free.items()}
        for group, (white, flicker) in pump["noise"][modulus].items():
            sources[f"{group}:pump"] = ("pump", (white * PUMP_ON * T_REF + flicker / f * PUMP_ON ** 2) / icp ** 2)
        sources["reference"] = ("reference", reference)
        sources["lane"] = ("additive", lane_density(list(lanes[modulus]["stages"].values()), f, f_out))
        result = closed_loop(sources, f, alpha, step_hz, f_out)
        percent, total = shares(result["output"], f)
        result.update(alpha=alpha, rj=math.sqrt(total), shares=percent, f_out=f_out, sources=sources)
        results[modulus] = result
        tag = f"n{modulus}"
        figure(f"alpha_{tag}", alpha)
        figure(f"beta_{tag}", result["beta"])
        figure(f"fbw_mhz_{tag}", alpha / (2 * math.pi * T_REF) / 1e6)
        figure(f"rj_ps_{tag}", result["rj"] * 1e12)
        figure(f"sigma_detector_ps_{tag}", result["sigma"] * 1e12)
        fbw = alpha / (2 * math.pi * T_REF)
        figure(f"sigma_detector_fast_ps_{tag}", math.sqrt(integrate(f, result["error"], fbw, f[-1])) * 1e12)
        figure(f"sigma_steps_{tag}", result["steps"])
        figure(f"lane_rj_fs_{tag}", math.sqrt(integrate(f, sources["lane"][1], BAND_LOW, BAND_HIGH)) * 1e15)

    worst = worst_modulus(results)
    print(f"noise: the detector jitter is iterated to a fixed point at each N, as the bang-bang gain "
          f"sqrt(2/pi)/sigma sets beta; worst N = {worst}")
    for group, value in sorted(results[worst]["shares"].items()):
        figure(f"rj_share_{group}_pct", value)
    figure("sigma_detector_ps", min(result["sigma"] for result in results.values()) * 1e12)
    figure("rj_modulus", worst)
    figure("rj_ps", results[worst]["rj"] * 1e12)

    # PHASE NOISE TABLE FOR THE PLOT
    plotted = results[PLOT_MODULUS]
    groups = sorted({name.split(":")[0] for name in plotted["output"]})
    with open(setup.dir / "phase_noise.txt", "w") as out:
        out.write("frequency free_ring " + " ".join(groups) + " total\n")
        grouped = {group: sum(density for name, density in plotted["output"].items() if name.split(":")[0] == group)
                   for group in groups}
        columns = [phase_noise_dbc(free["ring"], plotted["f_out"])] + \
                  [phase_noise_dbc(grouped[group], plotted["f_out"]) for group in groups] + \
                  [phase_noise_dbc(sum(grouped.values()), plotted["f_out"])]
        for index, frequency in enumerate(f):
            out.write(f"{frequency:.6e} " + " ".join(f"{column[index]:.3f}" for column in columns) + "\n")
    figure("cpu_s", common.cpu_seconds() - begun)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
