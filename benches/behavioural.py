import math
import re

import numpy as np

from measure import MeasureError

STATE_CAP = 1e-12
HOLD_WIDTH = 0.02  # V, settle's transition in the hold factor
GAIN_SWITCH = 0.05
DRIVE = 100.0  # ohm, behind div and div_ck
FIT_SPAN = 0.025  # V about the fit's centre; straight lines beyond


# FITS

def fit_ring(anchor, pinned, running=()):
    """Frequency and net load current of the ring, with its feed and gm cell, against vring and vfine.

    pinned: points with vring held by a source (vring, fine = vfine - vcm, vcm, f, load), whose curves in
    vring set the shape and whose vfine steps give the gm cell's share. anchor: the free-running PLL at
    its preset (vring, f, and load, the DAC's current there), through which both curves pass, since a
    ring on its own decoupled supply runs a little differently from one on an ideal source. running:
    further free-running points, against which the fit's frequency error is reported."""
    for point in [anchor] + list(pinned):
        if not all(np.isfinite(point[key]) for key in ("vring", "f", "load")):
            raise MeasureError("a ring point is not finite")
    for point in running:
        if not (np.isfinite(point["vring"]) and np.isfinite(point["f"])):
            raise MeasureError("a running point is not finite")
    on_axis = [point for point in pinned if abs(point["fine"]) < 1e-3]
    levels = np.array([point["vring"] for point in on_axis], float)
    if len(set(np.round(levels, 4))) < 3:
        raise MeasureError("the pinned points need three vring levels with vfine at vcm")
    centre = float(anchor["vring"])
    x = levels - centre
    frequency = np.polyfit(x, [point["f"] for point in on_axis], 2)
    current = np.polyfit(x, [point["load"] for point in on_axis], 2)

    groups = {}
    for point in pinned:
        groups.setdefault(round(point["vring"], 4), []).append(point)
    held = max(groups.values(), key=lambda group: np.ptp([point["fine"] for point in group]))
    fines = np.array([point["fine"] for point in held], float)
    if np.ptp(fines) < 1e-3:
        raise MeasureError("the pinned points need two vfine levels at one vring")
    gm = -float(np.polyfit(fines, [point["load"] for point in held], 1)[0])

    fit = dict(v0=centre, vcm=float(np.mean([point["vcm"] for point in held])),
               f0=float(anchor["f"]), f1=float(frequency[1]), f2=float(frequency[0]),
               load0=float(anchor["load"]), load1=float(current[1]), load2=float(current[0]), gm=gm,
               f_shift=float(anchor["f"] - frequency[2]), load_shift=float(anchor["load"] - current[2]))
    if fit["f1"] <= 0:
        raise MeasureError("the pinned ring does not speed up with vring")
    if fit["load1"] <= 0:
        raise MeasureError("the pinned ring's load does not rise with vring")
    if fit["gm"] <= 0:
        raise MeasureError("raising vfine does not add current into vring")
    errors = [abs(frequency_at(fit, point["vring"]) / point["f"] - 1) for point in running]
    fit["f_error"] = max(errors, default=0.0)
    return fit


def frequency_at(fit, vring):
    step = vring - fit["v0"]
    return fit["f0"] + fit["f1"] * step + fit["f2"] * step * step


def kf(fit):
    """Hz per volt of vfine through the gm cell, with vring free, at the fit's centre."""
    return fit["f1"] * fit["gm"] / fit["load1"]


def edge_gain(t_edge, frequency, modulus, duty):
    """tanh gain that gives a 20 to 80% edge of t_edge at the divided phase's rate."""
    if not (t_edge > 0 and frequency > 0 and modulus > 0 and 0 < duty < 1):
        raise MeasureError("edge gain needs a positive edge time, frequency and modulus, and a duty inside (0, 1)")
    rate = 2 * math.pi * frequency / modulus * math.sin(math.pi * duty)
    return 2 * math.atanh(0.6) / (rate * t_edge)


# SUBCIRCUITS

def clamped_quadratic(level, slope, curvature, dv):
    """B-source text of a quadratic in dv within FIT_SPAN, continued by its tangent beyond."""
    inside = f"min(max({dv},-{FIT_SPAN}),{FIT_SPAN})"
    return f"{level} + {slope:.6g}*{inside} + {curvature:.6g}*{inside}*{inside} + " \
           f"({slope:.6g} + {2 * curvature:.6g}*{inside})*({dv}-{inside})"


def ring_model(fit, divider, vdd):
    """Behavioural ring, buffer and divider: vring's load, and the divided phase.

    divider carries duty, rise and fall (20 to 80% times) of the transistor divider's output."""
    half = vdd / 2
    duty = divider["duty"]
    cos_duty, sin_duty = math.cos(math.pi * duty), math.sin(math.pi * duty)
    rise = edge_gain(divider["rise"], fit["f0"], 16, duty)
    fall = edge_gain(divider["fall"], fit["f0"], 16, duty)
    dv = f"(V(vring)-{fit['v0']:.6g})"
    load = clamped_quadratic(f"{fit['load0']:.6g}", fit["load1"], fit["load2"], dv)
    frequency = clamped_quadratic(f"{fit['f0']:.8g}", fit["f1"], fit["f2"], dv)
    modulus = " + ".join(f"{1 << bit}*0.5*(1+tanh((V(n{bit})-{half:.4g})/{HOLD_WIDTH}))" for bit in range(5))
    return f""".subckt ring_model band0 band1 band2 band3 band4 vfine settle vring ckp ckn ck n0 n1 n2 n3 n4 div div_ck vdd vss

* LOAD ON VRING, FEED AND GM CELL INCLUDED
Bload vring vss I = {load} - {fit['gm']:.6g}*(V(vfine)-{fit['vcm']:.6g})
Cring vring vss {fit['cring']:.4g}

* FREQUENCY, MODULUS AND HOLD
Bfreq freq vss V = max({frequency}, 0)
Bmodulus modulus vss V = max({modulus}, 13)
* held while settle is high or the modulus pins are outside 13 to 19 (the logic's outputs before reset)
Brun run vss V = 0.5*(1-tanh((V(settle)-{half:.4g})/{HOLD_WIDTH}))*0.25*(1+tanh(({modulus}-12.5)/0.1))*(1+tanh((19.5-({modulus}))/0.1))

* DIVIDED PHASE IN CYCLES
* Integrating the phase itself keeps its error independent of the time step, since its rate
* changes slowly; the div waveform is taken from its sine and cosine.
Cphase phase vss {STATE_CAP:g}
Bphase vss phase I = {STATE_CAP:g}*V(freq)/V(modulus)*V(run)
Bx x vss V = cos(6.283185307*V(phase))
By y vss V = sin(6.283185307*V(phase))

* DIVIDER OUTPUT, HIGH FOR {duty:.4f} OF A PERIOD
Bgain gain vss V = {rise:.6g} + ({fall - rise:.6g})*0.5*(1+tanh(((V(y)*({cos_duty:.6f})-V(x)*({sin_duty:.6f})))/{GAIN_SWITCH}))
Bdiv drive vss V = {vdd:.4g}*0.5*(1+tanh(V(gain)*((V(x)*({cos_duty:.6f})+V(y)*({sin_duty:.6f}))-({cos_duty:.6f}))))
Rdiv drive div {DRIVE:g}
Rdiv_ck drive div_ck {DRIVE:g}

* ring phases not modelled
Rckp ckp vss 1k
Rckn ckn vss 1k
Rck ck vss 1k
.ends ring_model
"""


def subckt_ports(netlist, cell):
    """Port names of a subcircuit, in order."""
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", netlist.replace("\n+", " "))
    if not match:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    return match[1].split("$")[0].lower().split()


# cells that the ring model replaces, by instance, and the ports it takes from each
REPLACED = {"xvco": "vco", "xoutbuf": "outbuf", "xdivider": "divider"}
MODEL_PORTS = {"vco": [f"band{bit}" for bit in range(5)] + ["vfine", "settle", "vring", "ckp", "ckn"],
               "outbuf": ["ck"], "divider": [f"n{bit}" for bit in range(5)] + ["div", "div_ck", "vdd", "vss"]}


def device_nodes(line):
    """Nodes of a device line: two for R and C, the ports of an instance, none for anything else."""
    words = line.split("$")[0].lower().split()
    if not words or words[0][0] not in "rcx":
        return []
    if words[0][0] == "x":
        return words[1:-1]
    return words[1:3]


def passive_network(netlist, cell, port, nets, prefix):
    """The R and C lines of a cell that hang on one port with every node a port, on the instance's nets;
    none unless a resistor is among them."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+[^\n]*\n(.*?)^\.ends", netlist)
    ports = subckt_ports(netlist, cell)
    lines = []
    for line in (match[1].splitlines() if match else []):
        words = line.split("$")[0].split()
        if len(words) < 4 or words[0][0].lower() not in "rc":
            continue
        nodes = [word.lower() for word in words[1:3]]
        if port in nodes and all(node in ports for node in nodes):
            lines.append(" ".join([f"{words[0]}_{prefix}"] + [nets[node] for node in nodes] + words[3:]))
    # capacitors alone would leave the net floating
    return lines if any(line[0].lower() == "r" for line in lines) else []


def settling_top(pll, netlist):
    """The PLL top with its ring, buffer and divider replaced by the behavioural ring_model.

    The instances are found by name and their nets by the cells' port names, so the cells may gain
    ports. A port of the replaced cells whose net the rest of the PLL still uses keeps the cell's own
    R and C network on it, as the filtered feed gate does; without one, another instance on the net must
    drive it (a bias line that the ring only reads), or the bench stops."""
    text = re.sub(r"(?m)^\.subckt\s+pll\b", ".subckt pll_settling", pll.replace("\n+", " "))
    text = re.sub(r"(?m)^\.ends\s+pll\b", ".ends pll_settling", text)
    kept, found = [], {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        name = words[0].lower() if words else ""
        if name not in REPLACED:
            kept.append(line)
            continue
        cell, ports = REPLACED[name], subckt_ports(netlist, REPLACED[name])
        if words[-1].lower() != cell or len(words) - 2 != len(ports):
            raise MeasureError(f"{name} is not an instance of the {cell} subcircuit with its {len(ports)} ports")
        found[name] = dict(zip(ports, (word.lower() for word in words[1:-1])))
    if set(found) != set(REPLACED):
        raise MeasureError(f"the PLL top lacks {sorted(set(REPLACED) - set(found))}")

    roles = {}
    for name, cell in REPLACED.items():
        for port in MODEL_PORTS[cell]:
            if port not in found[name]:
                raise MeasureError(f"the {cell} subcircuit has no port {port}")
            roles[port] = found[name][port]

    # nets the rest of the PLL still needs, other than wire loads
    used, instances = set(), set()
    for line in kept:
        nodes = device_nodes(line)
        if line.strip()[:1].lower() == "x":
            instances.update(nodes)
        if not (line.strip()[:1].lower() == "c" and roles["vss"] in nodes):
            used.update(nodes)
    extra = []
    for name, cell in REPLACED.items():
        for port, net in found[name].items():
            if net in roles.values() or net not in used:
                continue
            lines = passive_network(netlist, cell, port, found[name], name)
            if not lines and net not in instances:
                raise MeasureError(f"the {cell} port {port} drives {net} in the PLL, which the ring model cannot stand in for")
            extra += [line for line in lines if line not in extra]

    model = "xosc " + " ".join(roles[port] for cell in REPLACED.values() for port in MODEL_PORTS[cell]) + " ring_model"
    ends = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    return "\n".join(kept[:ends] + [model] + extra + kept[ends:]) + "\n"
