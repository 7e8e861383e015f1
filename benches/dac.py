#!/usr/bin/env python3

import re
import sys

import numpy as np

import common
import mismatch
from common import BenchError, figure, run_ngspice
from measure import MeasureError

FULL = 2047
BINARY_BITS = 6
UNARY = FULL >> BINARY_BITS
SEEDS = range(1, 9)

# vring of the ring at band 16 on 1.8 to 2.6 mA of feed, middle of each corner's spread over temperature
HELD_VRING = {"tt": 0.47, "ss": 0.50, "ff": 0.43}
VRING_ENDS = (0.35, 0.55)

# Codes run whole to check the composed transfer and the decoder: full scale and both ends of the main carry
CHECK_CODES = (FULL, 1023, 1024)

NODES = f"xdac.s0 xdac.s{UNARY - 1} xdac.sb{BINARY_BITS - 1}"  # sink tops of a unary corner element and the binary MSB

CAP_FREQUENCY = 100e6

CONNECTED_SHARE = 0.98  # of the element's current at code 0
DUMPED_SHARE = 0.01


# TRANSFER ARITHMETIC

def linearity(levels):
    """DNL and INL in LSB of a transfer given as one level a code, by the end-point line.

    dnl[k] belongs to the transition from code k to code k + 1."""
    try:
        levels = np.asarray(levels, float)
    except (TypeError, ValueError):
        raise MeasureError("the transfer is not a list of numbers") from None
    if levels.ndim != 1 or levels.size < 3:
        raise MeasureError("a transfer needs at least three codes")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("the transfer holds a value that is not finite")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if not lsb > 0:
        raise MeasureError("the transfer does not rise from its first code to its last")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    worst = int(np.argmax(np.abs(dnl)))
    return dict(lsb=lsb, dnl=dnl, inl=inl, worst=worst, worst_dnl=float(dnl[worst]),
                worst_inl=float(inl[np.argmax(np.abs(inl))]), monotonic=bool(np.all(dnl > -1)))


def worst_seed(results):
    """The seed whose worst DNL is the largest in size, from linearity results by seed."""
    if not results:
        raise MeasureError("no seed was run")
    return max(results, key=lambda seed: abs(results[seed]["worst_dnl"]))


def carry_sigma(results):
    """RMS DNL over every carry into a unary element and every seed, from linearity results by seed.

    The carries exchange the most current between elements, so they set the DNL's spread."""
    if not results:
        raise MeasureError("no seed was run")
    carries = np.arange(1 << BINARY_BITS, FULL + 1, 1 << BINARY_BITS) - 1
    values = []
    for one in results.values():
        if np.shape(one["dnl"]) != (FULL,):
            raise MeasureError(f"a seed's DNL has {np.size(one['dnl'])} transitions, not {FULL}")
        values.append(np.asarray(one["dnl"])[carries])
    return float(np.sqrt(np.mean(np.square(values))))


def compose(unary, binary):
    """The current left in vring at every code, from the elements' currents, relative to code 0.

    Unary element e leaves vring while the upper code exceeds e; binary element k while bit k is set."""
    unary, binary = np.asarray(unary, float), np.asarray(binary, float)
    if unary.shape != (UNARY,) or binary.shape != (BINARY_BITS,):
        raise MeasureError(f"the DAC has {UNARY} unary and {BINARY_BITS} binary elements, "
                           f"not {unary.size} and {binary.size}")
    if not (np.all(np.isfinite(unary)) and np.all(np.isfinite(binary))):
        raise MeasureError("an element current is not finite")
    codes = np.arange(FULL + 1)
    upper = np.concatenate(([0.0], np.cumsum(unary)))[codes >> BINARY_BITS]
    lower = sum(binary[bit] * ((codes >> bit) & 1) for bit in range(BINARY_BITS))
    return upper + lower


def expected_connected(code):
    """Unary and binary elements that sink from vring at a code."""
    upper = code >> BINARY_BITS
    return (np.arange(UNARY) >= upper), np.array([not (code >> bit) & 1 for bit in range(BINARY_BITS)])


# NETLIST

def idac_block(text):
    match = re.search(r"(?ims)^\.subckt\s+idac\s.*?^\.ends\b[^\n]*\n?", text)
    if not match:
        raise BenchError("the netlist holds no idac subcircuit")
    return match


def devices(block):
    """(name, drain, gate, source) of every transistor of a cell, names and nets in lower case."""
    found = []
    for line in block.split("\n"):
        fields = line.split("$")[0].lower().split()
        if len(fields) >= 5 and fields[0].startswith("n"):
            found.append(tuple(fields[:4]))
    return found


def steering(block):
    """Each element's sink device and the steering switches that carry its current to vring or the dump.

    Unary sinks are nu<element>_0 and binary ones nb<bit>_0, each the top of its stack. Steering switches
    are named ns..., and a sink reaches vring or vdd through one of them, or through one into an inner node
    of its network and one out of it."""
    found = devices(block)
    switches = [device for device in found if device[0].startswith("ns")]
    rails = ("vring", "vdd")

    def exits(node):
        return [(name, drain if source == node else source) for name, drain, _, source in switches
                if node in (drain, source) and (drain if source == node else source) in rails]

    def hops(node):
        return [(name, drain if source == node else source) for name, drain, _, source in switches
                if node in (drain, source) and (drain if source == node else source) not in rails]

    elements = {}
    for kind, pattern in (("unary", r"nu(\d+)_0"), ("binary", r"nb(\d+)_0")):
        elements[kind] = {}
        for name, drain, _, _ in found:
            if match := re.fullmatch(pattern, name):
                paths = [(None, name_, rail) for name_, rail in exits(drain)]
                for hop, bus in hops(drain):
                    if not exits(bus):
                        raise BenchError(f"node {bus} of {name} reaches neither vring nor the dump")
                    paths += [(hop, name_, rail) for name_, rail in exits(bus)]
                if not paths:
                    raise BenchError(f"sink {name} has no steering switch")
                elements[kind][int(match[1])] = dict(sink=name, paths=paths)
    unary, binary = elements["unary"], elements["binary"]
    if sorted(unary) != list(range(UNARY)) or sorted(binary) != list(range(BINARY_BITS)):
        raise BenchError(f"the idac cell shows {len(unary)} unary and {len(binary)} binary sinks, "
                         f"not {UNARY} and {BINARY_BITS}")
    onto_vring = [(name, 1 if drain == "vring" else -1) for name, drain, _, source in switches if "vring" in (drain, source)]
    return unary, binary, onto_vring


def vring_share(element, current):
    """The share of an element's sink current that its switches carry to vring, from switch currents by name."""
    def share(names, rail_of):
        total = sum(abs(current[name]) for name in names)
        return sum(abs(current[name]) for name in names if rail_of[name] == "vring") / total if total > 0 else 0.0

    direct = [(name, rail) for hop, name, rail in element["paths"] if hop is None]
    by_hop = {}
    for hop, name, rail in element["paths"]:
        if hop is not None:
            by_hop.setdefault(hop, []).append((name, rail))
    first = [name for name, _ in direct] + list(by_hop)
    total = sum(abs(current[name]) for name in first)
    if total <= 0:
        return 0.0
    value = sum(abs(current[name]) for name, rail in direct if rail == "vring")
    for hop, onward in by_hop.items():
        value += abs(current[hop]) * share([name for name, _ in onward], dict(onward))
    return value / total


# DECK

def deck(setup, name, netlist, points, bias, capacitance=()):
    """One operating point per (code, vring), each printing the vring current and every switch current.

    Each code in capacitance then gets a small-signal run at the held vring for the capacitance on vring."""
    held = points[0][1]
    lines = [f"* DAC bench, {len(points)} operating points",
             f'.include "{setup.header}"', f'.include "{netlist}"',
             "Vdd vdd 0 {vdd}",
             "",
             "* REFERENCE",
             "* The bias cell drives the reference gate as the feed's filtered gate does at DC, and a feed",
             "* unit at vring's level reads the unit current.",
             "Xbias pbias nbias pring vcm vdd 0 bias",
             "Nunit unit pring vdd vdd pmos_lvt l=40n nfin=2 $ one feed unit",
             f"Vunit unit 0 {held}",
             f"Vring vring 0 dc {held} ac 1",
             "",
             "* CODE"]
    lines += [f"Vdac{bit} dac{bit} 0 0" for bit in range(11)]
    lines += ["Xdac " + " ".join(f"dac{bit}" for bit in range(11)) + " pring vring vdd 0 idac",
              f".nodeset {bias}",
              # Direct Newton does not converge on the sink stacks, so each point starts with gmin
              # stepping, and rshunt ties the switch networks' inner nodes while both sides are off.
              ".options klu rshunt=1e10 noopiter",
              ".control"]
    probes = " ".join(f"@n.xdac.{device}[ids]" for device in setup.probed)
    nodes = " ".join(f"v({node})" for node in NODES.split())
    for index, (code, vring) in enumerate(points):
        lines += [f"alter vdac{bit} = {setup.vdd * ((code >> bit) & 1):.4f}" for bit in range(11)]
        lines += [f"alter vring = {vring:.4f}", f"alter vunit = {vring:.4f}", "op",
                  f"print i(vring) i(vunit) v(pring) v(xdac.nref) {nodes} > {name}_point{index}.txt",
                  f"print {probes} > {name}_switches{index}.txt"]
    for code in capacitance:
        lines += [f"alter vdac{bit} = {setup.vdd * ((code >> bit) & 1):.4f}" for bit in range(11)]
        lines += [f"alter vring = {held:.4f}", f"alter vunit = {held:.4f}", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                  f"print imag(i(vring)) > {name}_cap{code}.txt"]
    lines += [f"echo {common.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def bias_point(setup):
    """The bias cell's operating point alone, as a start for the DAC decks."""
    nodes = ["pbias", "nbias", "pring", "vcm", "xbias.pcore", "xbias.ncore", "xbias.src", "xbias.kick"]
    text = "\n".join([
        "* bias point", f'.include "{setup.header}"', f'.include "{setup.netlist}"', "Vdd vdd 0 {vdd}",
        "Xbias pbias nbias pring vcm vdd 0 bias", ".options klu", ".control", "op",
        "print " + " ".join(f"v({node})" for node in nodes), f"echo {common.DONE}", ".endc", ".end", ""])
    log = run_ngspice(text, setup.dir / "bias.sp")
    values = {}
    for node in nodes:
        match = re.search(rf"^v\({re.escape(node)}\) = (\S+)", log, re.M)
        if not match:
            raise BenchError(f"the bias run printed no v({node})")
        values[node] = float(match[1])
    return " ".join(f"v({node})={value:.6f}" for node, value in values.items())


def run_points(setup, name, netlist, points, bias, capacitance=()):
    for path in setup.dir.glob(f"{name}_*.txt"):
        path.unlink()
    run_ngspice(deck(setup, name, netlist, points, bias, capacitance), setup.dir / f"{name}.sp")
    results = []
    for index in range(len(points)):
        values = {}
        for kind in ("point", "switches"):
            path = setup.dir / f"{name}_{kind}{index}.txt"
            if not path.is_file():
                raise BenchError(f"{name}: operating point {index} printed no {kind} file")
            values.update(read_values(path))
        wanted = ["i(vring)", "i(vunit)", "v(pring)", "v(xdac.nref)"] + [f"v({node})" for node in NODES.split()] + \
            [f"@n.xdac.{n}[ids]" for n in setup.probed]
        missing = [key for key in wanted if key not in values]
        if missing:
            raise BenchError(f"{name}: operating point {index} lacks {missing[0]}")
        if not all(np.isfinite(values[key]) for key in wanted):
            raise BenchError(f"{name}: operating point {index} holds a value that is not finite")
        current = {name: values[f"@n.xdac.{name}[ids]"] for name in setup.probed}
        element = lambda group: np.array([current[group[key]["sink"]] * vring_share(group[key], current)
                                          for key in sorted(group)])
        results.append(dict(unit=values["i(vunit)"], pbias=values["v(pring)"],
                            nref=values["v(xdac.nref)"], unary=element(setup.unary), binary=element(setup.binary),
                            nodes={node: values[f"v({node})"] for node in NODES.split()}))
        # Drawn current as the switches' sum: i(vring) carries Newton's current tolerance, a thousandth of
        # the 0.46 mA at vring, which is about 0.8 LSB.
        results[-1]["drawn"] = sum(sign * current[name] for name, sign in setup.onto_vring)
    for code in capacitance:
        values = read_values(setup.dir / f"{name}_cap{code}.txt") if (setup.dir / f"{name}_cap{code}.txt").is_file() else {}
        if "imag(i(vring))" not in values:
            raise BenchError(f"{name}: the small-signal run at code {code} printed no vring current")
        results[0].setdefault("capacitance", {})[code] = -values["imag(i(vring))"] / (2 * np.pi * CAP_FREQUENCY)
    return results


def read_values(path):
    """The name = value lines of an ngspice print, refused when one is not a number."""
    values = {}
    for line in path.read_text(errors="replace").split("\n"):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not match:
            raise BenchError(f"{path.name}: unread line {line.strip()!r}")
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise BenchError(f"{path.name}: {match[1]} is not a number") from None
        if not np.isfinite(values[match[1].lower()]):
            raise BenchError(f"{path.name}: {match[1]} is not finite")
    return values


# CHECKS

def check_decoder(point, reference, code):
    """Each element sinks its code-0 current when the decoder connects it and almost none when it dumps it."""
    for kind, connected in zip(("unary", "binary"), expected_connected(code)):
        share = point[kind] / reference[kind]
        for index, (on, value) in enumerate(zip(connected, share)):
            if (on and abs(value - 1) > 1 - CONNECTED_SHARE) or (not on and abs(value) > DUMPED_SHARE):
                raise BenchError(f"code {code}: {kind} element {index} carries {value:.3f} of its current, "
                                 f"but the decoder should have it {'connected' if on else 'dumped'}")


def main():
    setup = common.Setup("DAC bench: transfer, DNL and INL with and without mismatch")
    if setup.corner not in HELD_VRING:
        raise BenchError(f"no vring level is set for corner {setup.corner}")
    held = HELD_VRING[setup.corner]
    text = setup.netlist.read_text()
    block = idac_block(text)
    setup.unary, setup.binary, setup.onto_vring = steering(block[0])
    setup.probed = sorted({name for group in (setup.unary, setup.binary) for element in group.values()
                           for name in [element["sink"]] + [switch for path in element["paths"] for switch in path[:2] if switch]})
    bias = bias_point(setup)

    # NOMINAL
    points = [(0, held)] + [(code, held) for code in CHECK_CODES] + [(0, vring) for vring in VRING_ENDS]
    capacitance = (0, FULL) if setup.corner == "tt" else ()
    nominal = run_points(setup, "nominal", setup.netlist, points, bias, capacitance)
    base = nominal[0]
    levels = compose(base["unary"], base["binary"])
    result = linearity(levels)
    for (code, _), point in zip(points[1:1 + len(CHECK_CODES)], nominal[1:]):
        check_decoder(point, base, code)
    errors = [abs((base["drawn"] - point["drawn"]) - levels[code]) / result["lsb"]
              for (code, _), point in zip(points[1:1 + len(CHECK_CODES)], nominal[1:])]
    spans = {vring: compose(point["unary"], point["binary"])[-1]
             for vring, point in zip(VRING_ENDS, nominal[1 + len(CHECK_CODES):])}
    with open(setup.dir / "transfer.txt", "w") as out:
        out.write(f"code current_a  # left in vring relative to code 0, vring {held} V, corner {setup.corner}\n")
        out.writelines(f"{code} {level:.6e}\n" for code, level in enumerate(levels))

    # MISMATCH
    seeds = {}
    if setup.corner == "tt":
        for seed in SEEDS:
            try:
                varied = mismatch.with_mismatch(block[0], seed)
            except mismatch.MismatchError as error:
                raise BenchError(f"seed {seed}: {error}") from None
            path = setup.dir / f"cells_seed{seed}.spice"
            path.write_text(text[:block.start()] + varied + "\n" + text[block.end():])
            point = run_points(setup, f"seed{seed}", path, [(0, held)], bias)[0]
            seeds[seed] = linearity(compose(point["unary"], point["binary"]))

    # FIGURES
    span = levels[-1]
    figure("span_ua", span * 1e6)
    figure("span_units", span / base["unit"])
    figure("unit_ua", base["unit"] * 1e6)
    figure("lsb_na", result["lsb"] * 1e9)
    figure("dnl_nominal_lsb", abs(result["worst_dnl"]))
    figure("dnl_nominal_code", result["worst"] + 1)
    figure("inl_nominal_lsb", abs(result["worst_inl"]))
    figure("monotonic_nominal", int(result["monotonic"]))
    figure("composition_error_lsb", max(errors))
    figure("vring_v", held)
    for code, value in base.get("capacitance", {}).items():
        figure(f"vring_cap_ff_code{code}", value * 1e15)
    figure("nref_v", base["nref"])
    for node in NODES.split():
        swing = max(abs(point["nodes"][node] - base["nodes"][node]) for point in nominal[1:1 + len(CHECK_CODES)])
        figure(f"swing_mv_{node.split('.')[-1]}", swing * 1e3)
    for vring, value in spans.items():
        figure(f"span_ua_vring{round(vring * 1000)}mv", value * 1e6)
    figure("span_change_pct_per_100mv", (spans[VRING_ENDS[1]] - spans[VRING_ENDS[0]]) / span * 100
           / ((VRING_ENDS[1] - VRING_ENDS[0]) / 0.1))
    if seeds:
        worst = worst_seed(seeds)
        figure("dnl_lsb", abs(seeds[worst]["worst_dnl"]))
        figure("dnl_seed", worst)
        figure("dnl_code", seeds[worst]["worst"] + 1)
        figure("dnl_sigma_carry_lsb", carry_sigma(seeds))
        figure("inl_lsb", max(abs(one["worst_inl"]) for one in seeds.values()))
        figure("monotonic_seeds", sum(one["monotonic"] for one in seeds.values()))
        for seed, one in seeds.items():
            figure(f"dnl_lsb_seed{seed}", abs(one["worst_dnl"]))
            figure(f"dnl_code_seed{seed}", one["worst"] + 1)
    figure("cpu_s", common.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"DAC bench failed: {error}", file=sys.stderr)
        sys.exit(1)
