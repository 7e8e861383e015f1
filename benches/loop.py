import copy
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import behavioural
import common
import dac_lines
import lane
import measure
import model
from common import ROOT, BenchError, figure, run_ngspice
from decks import CONTROL_EDGE, FEED_LIMIT, RELEASE, bits, dac_currents, instance, operating_points, pwl
from measure import MeasureError

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF

RING_STEP = 2.5e-12  # free runs of the PLL with the pump idle

CONTROLS = [f"band{bit}" for bit in range(5)] + dac_lines.NAMES + \
    [f"icp{bit}" for bit in range(5)] + [f"n{bit}" for bit in range(5)]


def inner_nodes(netlist, cell):
    """Nets of a subcircuit that are not its ports, from its device lines."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    ports = set(match[1].lower().split())
    nets = set()
    for line in match[2].splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        kind = words[0][0].lower()
        if kind == "n":
            nets.update(words[1:5])
        elif kind in "rc":
            nets.update(words[1:3])
    return sorted(net for net in (net.lower() for net in nets) if net not in ports and net != "0")


def channel_devices(netlist, cell):
    """(drain, gate, source, model) of each transistor of a subcircuit."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    devices = [line.split("$")[0].lower().split() for line in match[2].splitlines()]
    return [(words[1], words[2], words[3], words[5]) for words in devices if len(words) > 5 and words[0][0] == "n"]


def static_chain(netlist, cell, outputs):
    """Inner nets of a subcircuit that drive the given ports through static inverters only, and the
    nets that drive the chain.

    Walks back from each port while the node is driven by devices that run from a supply and share
    one gate, and stops at the first node that a clocked stage drives."""
    devices = channel_devices(netlist, cell)
    inner = set(inner_nodes(netlist, cell))

    def gate_of(node):
        channel = [(drain, gate, source) for drain, gate, source, _ in devices if node in (drain, source)]
        gates = {gate for _, gate, _ in channel}
        others = {source if drain == node else drain for drain, _, source in channel}
        return gates.pop() if channel and len(gates) == 1 and others <= {"vdd", "vss"} else None

    chain, drivers, todo = set(), set(), [net.lower() for net in outputs]
    while todo:
        gate = gate_of(todo.pop())
        if gate in inner and gate not in chain and gate_of(gate):
            chain.add(gate)
            todo.append(gate)
        elif gate in inner and gate not in chain:
            drivers.add(gate)
    return chain, drivers


def output_hold(netlist, cell, outputs):
    """Levels (0 or 1, None for free) that start the outputs high and steady as the operating point's
    holds are released.

    The static chain is left free, the clocked net that drives it is held low, and the gates of its
    pull-ups to vdd are held high so that it stays low once released."""
    chain, drivers = static_chain(netlist, cell, outputs)
    if len(drivers) != 1 or len(chain) % 2:
        raise BenchError(f"the {cell} outputs are not driven through an even chain of inverters from one clocked net")
    driver = drivers.pop()
    pullups = {gate for drain, gate, source, model in channel_devices(netlist, cell)
               if "pmos" in model and {drain, source} == {driver, "vdd"}}
    if not pullups:
        raise BenchError(f"no pull-up to vdd drives {driver} in the {cell}")
    return {net: None for net in chain} | {driver: 0} | {gate: 1 for gate in pullups}


def divider_hold(setup, prefix, output=False):
    """.ic terms that hold the divider's inner nodes at 0 through an operating point.

    With output set, div starts high and shows no edge as the holds are released (output_hold)."""
    netlist = setup.netlist.read_text()
    levels = output_hold(netlist, "divider", ["div", "div_ck"]) if output else {}
    terms = []
    for net in inner_nodes(netlist, "divider"):
        level = levels.get(net, 0)
        if level is not None:
            terms.append(f"v({prefix}{net})={{vdd}}" if level else f"v({prefix}{net})=0")
    return " ".join(terms)


def feed_nodes(setup):
    """The ring's filtered feed gate and the line its filter resistor hangs from, in a deck with the PLL
    as xpll; either is a vco port or a node inside the vco."""
    netlist = setup.netlist.read_text()
    ports = behavioural.subckt_ports(netlist, "vco")
    body = re.search(r"(?ims)^\.subckt\s+vco\s[^\n]*\n(.*?)^\.ends", netlist)
    resistor = re.search(r"(?im)^r\S*\s+(\S+)\s+pfeed\s", body[1]) if body else None
    if not resistor:
        raise BenchError("the vco has no filter resistor into pfeed")
    line = re.search(r"(?im)^xvco\s.*$", (ROOT / "top" / "pll.sp").read_text().replace("\n+", " "))
    if not line:
        raise BenchError("the PLL top has no xvco line")
    nets = dict(zip(ports, line[0].lower().split()[1:-1]))
    return tuple(f"xpll.{nets[node]}" if node in nets else f"xpll.xvco.{node}" for node in ("pfeed", resistor[1].lower()))


def band_levels(band):
    return "\n".join(f"Vband{bit} band{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits(band, 5)))


def coupling_nodes(netlist):
    """The output buffer's input couplings, as {ring port: the inner node it is coupled to}."""
    body = re.search(r"(?ims)^\.subckt\s+outbuf\s[^\n]*\n(.*?)^\.ends", netlist)
    pairs = {}
    for line in (body[1].splitlines() if body else []):
        words = line.split("$")[0].lower().split()
        if len(words) > 3 and words[0][0] == "c" and words[1] in ("ckp", "ckn") and words[2] not in ("vss", "0"):
            pairs[words[1]] = words[2]
    if sorted(pairs) != ["ckn", "ckp"]:
        raise BenchError("the output buffer has no coupling capacitor from each of ckp and ckn")
    return pairs


def coupling_state(data, netlist, prefix, begin, end):
    """The ring phases' held levels at the first point and each coupling capacitor's mean voltage from begin
    to end, in a run that saved them (prefix names the PLL's instance path)."""
    t = data["time"]
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 10:
        raise BenchError("the run holds too few points to read the output buffer's couplings")
    state = {}
    for port, node in coupling_nodes(netlist).items():
        ring, inner = f"v({prefix}{port})", f"v({prefix}xoutbuf.{node})"
        if ring not in data or inner not in data:
            raise BenchError(f"the run did not save {ring} and {inner}")
        state[port] = dict(node=node, held=float(data[ring][0]),
                           charge=float(np.mean(data[ring][inside] - data[inner][inside])))
    return state


def coupling_hold(state, prefix):
    """.ic terms that start each coupling capacitor at its running voltage while the ring is held.

    Released from rest, the capacitors take several nanoseconds to move from their held charge to the
    running one, and ck's edges drift by about 12 ps meanwhile (0.5% slow in the first nanosecond at tt)."""
    return " ".join(f"v({prefix}xoutbuf.{one['node']})={one['held'] - one['charge']:.6f}" for one in state.values())


# DAC REFERENCE STARTED AT ITS RUNNING LEVEL

REFERENCE_NODE = "xidac.nref"
REFERENCE_LENGTH = 3.0e-9
REFERENCE_FIT = (0.5e-9, 2.5e-9)  # after the release, once the kick has risen


def reference_kick(data, half, prefix):
    """The DAC reference's level with the ring held, and the kick it takes as the ring is released, from a run
    that saved it and settle.

    vring rises by about 60 mV at the release and the sinks' drains couple it into nref, which then returns to
    its held level with its own time constant of about 10 ns. The kick is read back to the release from an
    exponential fitted over REFERENCE_FIT."""
    name = f"v({prefix}{REFERENCE_NODE})"
    if "time" not in data or name not in data or "v(settle)" not in data:
        raise MeasureError(f"the run did not save {name} and v(settle)")
    t, level = np.asarray(data["time"], float), np.asarray(data[name], float)
    released = measure.crossings(t, data["v(settle)"], half, "fall")
    if released.size != 1:
        raise MeasureError(f"settle fell {released.size} times, not once")
    held = float(level[0])
    inside = (t >= released[0] + REFERENCE_FIT[0]) & (t <= released[0] + REFERENCE_FIT[1])
    if t[-1] < released[0] + REFERENCE_FIT[1] or np.count_nonzero(inside) < 10:
        raise MeasureError("the run holds too few points after the release to read the reference's kick")
    rise = level[inside] - held
    if not (np.all(rise > 0) or np.all(rise < 0)):
        raise MeasureError("the reference crosses its held level after the release")
    slope, intercept = np.polyfit(t[inside] - released[0], np.log(np.abs(rise)), 1)
    if not slope < 0:
        raise MeasureError("the reference's kick does not decay")
    return dict(held=held, kick=math.copysign(math.exp(intercept), rise[0]), tau=float(-1 / slope))


def reference_hold(reference, prefix):
    """.ic term that starts the DAC reference its kick away from its held level, so that the release brings it to
    the level it runs at."""
    return f"v({prefix}{REFERENCE_NODE})={reference['held'] - reference['kick']:.6f}"


# FREE RUN OF THE PLL, PUMP IDLE

@dataclass
class Window:
    band: int
    code: int
    length: float
    first: bool = False
    settle: float = 0.0

    @property
    def skip(self):
        # the first window holds the ring's start and the buffer's AC coupling settling
        return self.settle or (1.0e-9 if self.first else 0.4e-9)


def free_deck(setup, kit, windows, starts, stop, table, as_transistor=False, transistor_step=None, held=""):
    """The PLL alone with the pump idle; with as_transistor, released and integrated as the transistor run is.

    held holds .ic terms for the output buffer's couplings and the DAC reference (coupling_hold, reference_hold)."""
    levels = {name: [] for name in CONTROLS}
    for window in windows:
        values = dict(zip(CONTROLS, bits(window.band, 5) + dac_lines.levels(window.code) + [0] * 5 + bits(N, 5)))
        for name in CONTROLS:
            levels[name].append(values[name])
    sources = "\n".join(f"V{name} {name}_drive 0 {pwl(levels[name], starts, setup.vdd)}\nR{name} {name}_drive {name} 200"
                        for name in CONTROLS)
    hold = divider_hold(setup, "xpll.xdivider.", output=as_transistor)
    feed, source = feed_nodes(setup)
    couplings = coupling_nodes(setup.netlist.read_text())
    saved = f"v(ck) v(xpll.div) v(xpll.vring) v(xpll.vfine) v(xpll.vcm) v({source}) v({feed}) v(settle) " + \
        f"v(xpll.{REFERENCE_NODE}) " + \
        " ".join(f"v(xpll.{port}) v(xpll.xoutbuf.{node})" for port, node in couplings.items())
    if as_transistor:
        release = f"""Vsettle settle_drive 0 pwl(0 {{vdd}} {BRIDGE_RELEASE:.4g} {{vdd}} {BRIDGE_RELEASE + BRIDGE_EDGE:.4g} 0)
Cw_settle_drive settle_drive 0 {{1f*wire*cscale}}
xb_settle 0 vdd settle_drive settle {INTERFACE_BUFFER}"""
        # trap at every step: under gear at 3 ps the ff start run's divider left its held state four ck cycles
        # early (div rose 3.1 ns after release against 4.1 under trap), while the whole IP's under gear did not,
        # so the transistor run started 1018 ps off its chosen error
        options, step = TRANSISTOR_OPTIONS, transistor_step or TRANSISTOR_STEPS[0]
    else:
        release = f"""Vsettle settle_drive 0 pwl(0 {{vdd}} {RELEASE:.4g} {{vdd}} {RELEASE + CONTROL_EDGE:.4g} 0)
Rsettle settle_drive settle 200"""
        options, step = "method=trap", RING_STEP
    return f"""* cavquad PLL free run, pump idle, {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
.include "{kit}"
.include "{ROOT / 'top' / 'pll.sp'}"
Vdd vdd 0 {{vdd}}

* REFERENCE HELD LOW THROUGH 50 OHM
Vref ref_src 0 0
Rref ref_src ref_in 50

* CONTROLS AS FROM KIT BUFFERS
{sources}
{release}

{instance("xpll", "pll", (ROOT / "top" / "pll.sp").read_text())}

* The divider's dynamic nodes have no DC solution while the held ring leaves ck at mid-rail, so the
* operating point holds them at 0 and the transient releases them.
.ic {hold}{" " + held if held else ""}
.options rshunt=1e10 {options}
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {step / 2:.3g} {stop:.10g} 0 {step:.3g}
wrdata {table} {saved}
echo {common.DONE}
.endc
.end
"""


def free_run(setup, kit, name, windows, as_transistor=False, held=""):
    starts = RELEASE + np.concatenate(([0.0], np.cumsum([window.length for window in windows])[:-1]))
    stop = float(starts[-1] + windows[-1].length)
    table = setup.dir / f"{name}.txt"
    step = None
    if as_transistor:
        step = run_tight(lambda step: free_deck(setup, kit, windows, starts, stop, table.name, True, step, held),
                         setup.dir / f"{name}.sp", TRANSISTOR_STEPS)
    else:
        run_ngspice(free_deck(setup, kit, windows, starts, stop, table.name, held=held), setup.dir / f"{name}.sp")
    data = common.read_run(table, stop)
    t, half = data["time"], setup.vdd / 2

    # feed filter against its source at release
    feed, source = feed_nodes(setup)
    release = np.interp(BRIDGE_RELEASE if as_transistor else RELEASE, t, data[f"v({feed})"] - data[f"v({source})"])

    results = []
    for start, window in zip(starts, windows):
        begin, end = start + window.skip, start + window.length
        inside = (t >= begin) & (t <= end)
        try:
            frequency = measure.frequency(t[inside], data["v(ck)"][inside], half, begin)
        except MeasureError as error:
            raise BenchError(f"{name}: band {window.band} code {window.code}: {error}") from None
        results.append(dict(band=window.band, code=window.code, f=frequency,
                            vring=float(np.mean(data["v(xpll.vring)"][inside])),
                            fine=float(np.mean(data["v(xpll.vfine)"][inside] - data["v(xpll.vcm)"][inside]))))
    # couplings over the measured part of the first window
    coupled = coupling_state(data, setup.netlist.read_text(), "xpll.", starts[0] + windows[0].skip, starts[0] + windows[0].length)
    return dict(windows=results, feed_offset=abs(float(release)), data=data, step=step, coupling=coupled)


# RING WITH VRING PINNED: ITS LOAD AND FREQUENCY AGAINST VRING

PIN_LEVELS = [(-0.02, 0.0), (-0.01, 0.0), (0.0, 0.0), (0.01, 0.0), (0.02, 0.0), (0.0, -0.04), (0.0, 0.04)]
PIN_WINDOW = 1.2e-9
PIN_SKIP = 0.3e-9
PIN_FIRST = 0.8e-9


def pinned_deck(setup, band, vring, starts, stop, table):
    ring = [vring + step for step, _ in PIN_LEVELS]
    fine = [offset for _, offset in PIN_LEVELS]
    levels = band_levels(band)
    netlist = setup.netlist.read_text()
    hold = divider_hold(setup, "xdivider.")
    return f"""* cavquad ring with vring pinned, band {band}, {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
Vdd vdd 0 {{vdd}}
{levels}
{chr(10).join(f"Vn{bit} n{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits(N, 5)))}
Vsettle settle_drive 0 pwl(0 {{vdd}} {RELEASE:.4g} {{vdd}} {RELEASE + CONTROL_EDGE:.4g} 0)
Rsettle settle_drive settle 200
Vpin vring 0 {pwl([level / setup.vdd for level in ring], starts, setup.vdd)}
Voffset fine_offset 0 {pwl([offset / setup.vdd for offset in fine], starts, setup.vdd)}
Efine vfine fine_offset vcm 0 1

{instance("xbias", "bias", netlist)}
{instance("xvco", "vco", netlist)}
{instance("xoutbuf", "outbuf", netlist)}
{instance("xdivider", "divider", netlist)}
Cw_ckp ckp 0 {{1f*wire*cscale}}
Cw_ckn ckn 0 {{1f*wire*cscale}}
Cw_ck ck 0 {{1f*wire*cscale}}
Cw_div div 0 {{1f*wire*cscale}}
Cw_div_ck div_ck 0 {{1f*wire*cscale}}

.ic {hold}
.options rshunt=1e10 method=trap
.control
set wr_singlescale
set wr_vecnames
save v(ck) v(vring) v(vfine) v(vcm) i(vpin)
tran {RING_STEP / 2:.3g} {stop:.10g} 0 {RING_STEP:.3g}
wrdata {table} v(ck) v(vring) v(vfine) v(vcm) i(vpin)
echo {common.DONE}
.endc
.end
"""


def pinned_run(setup, band, vring):
    """Mean current drawn from vring and the frequency at each pinned level; the ring's own feed is inside."""
    lengths = [PIN_WINDOW + (PIN_FIRST if index == 0 else 0.0) for index in range(len(PIN_LEVELS))]
    starts = RELEASE + np.concatenate(([0.0], np.cumsum(lengths)[:-1]))
    stop = float(starts[-1] + lengths[-1])
    table = setup.dir / "pinned.txt"
    run_ngspice(pinned_deck(setup, band, vring, starts, stop, table.name), setup.dir / "pinned.sp")
    data = common.read_run(table, stop)
    t, half = data["time"], setup.vdd / 2
    points = []
    for index, (start, length) in enumerate(zip(starts, lengths)):
        begin = start + PIN_SKIP + (PIN_FIRST if index == 0 else 0.0)
        inside = (t >= begin) & (t <= start + length)
        edges = measure.crossings(t[inside], data["v(ck)"][inside], half)
        if edges.size < 3:
            raise BenchError(f"pinned ring at level {index}: {edges.size} edges")
        # whole ring periods only, so the switching current averages out
        load = measure.average_power(t, data["i(vpin)"], 1.0, edges[0], edges[-1])
        points.append(dict(vring=float(np.mean(data["v(vring)"][inside])),
                           fine=float(np.mean(data["v(vfine)"][inside] - data["v(vcm)"][inside])),
                           vcm=float(np.mean(data["v(vcm)"][inside])),
                           f=(edges.size - 1) / (edges[-1] - edges[0]), load=load))
    return points


def ring_capacitance(setup, band, vring):
    """Capacitance on vring of the held ring and its feed, from a small-signal run at 100 MHz."""
    levels = band_levels(band)
    netlist = setup.netlist.read_text()
    deck = f"""* cavquad ring capacitance on vring, {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
Vdd vdd 0 {{vdd}}
{levels}
Vsettle settle 0 {{vdd}}
Vpin vring 0 dc {vring:.5g} ac 1
{instance("xbias", "bias", netlist)}
{instance("xvco", "vco", netlist, {"vfine": "vcm"})}
{instance("xoutbuf", "outbuf", netlist)}
Cw_ck ck 0 {{1f*wire*cscale}}
.control
ac lin 1 100meg 100meg
let farads = -imag(i(vpin))/(2*pi*100e6)
print farads
echo {common.DONE}
.endc
.end
"""
    text = run_ngspice(deck, setup.dir / "ring_cap.sp")
    found = re.findall(r"(?m)^farads\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BenchError("the ring capacitance run printed no single value")
    value = float(found[0])
    if not 1e-15 < value < 1e-10:
        raise BenchError(f"the ring capacitance on vring reads {value:g} F")
    return value


# SETTLING RUN: TRANSISTOR LOOP AROUND THE FITTED RING AND DIVIDER

INTERFACE_BUFFER = "BUFx2_ASAP7_75t_R"
REF_EDGE = 40e-12
RESET_RELEASE = 0.1e-9
HOLD_DELAY = 40e-12  # reset release to settle falling at the ring: cosim, bridge and kit buffer
FIRST_EDGE = 0.25  # of a divided period from the ring's release to the first div edge
SETTLE_STEP = 10e-12
# Gear with tight tolerances: with trap, or with the default charge tolerance, the kit flip-flops of the PFD
# stop ngspice with a time step too small as they reset. Reltol at its default first, then 1e-4, each tried
# when the one before stops with a time step too small: a 40 ns cut of the deck at ss took 125 CPU-seconds at
# the default against 261 at 1e-4 without KLU, its ref and div edges 0.09 ps apart at most over its ten
# cycles, but at the default the ff run stopped 7.19 ns in.
SETTLE_OPTIONS = ("method=gear chgtol=1e-16 klu", "method=gear reltol=1e-4 chgtol=1e-16 klu")
SETTLE_DWELL = 15
SETTLE_GEAR = 1
CYCLES = 44
WINDOW = 10
DAC_OFFSET = -8
PHASE_ERROR = 30e-12

LOGIC_INPUTS = ["clk", "rst_n", "div_ck", "early", "duty_hi", "quad_hi", "we"] + \
    [f"a{bit}" for bit in range(3, -1, -1)] + [f"w{bit}" for bit in range(7, -1, -1)]
LOOP_OUTPUTS = [f"band{bit}" for bit in range(4, -1, -1)] + [f"dac{bit}" for bit in range(10, -1, -1)] + \
    [f"icp{bit}" for bit in range(4, -1, -1)] + [f"n{bit}" for bit in range(4, -1, -1)] + \
    ["settle", "lock", "lol", "cal_done", "cal_fail"]
AUX_OUTPUTS = [f"dcc{bit}" for bit in range(5, -1, -1)] + [f"dly{bit}" for bit in range(5, -1, -1)] + \
    ["pi_i1", "pi_i0", "chop", "cmp_ck"] + [f"r{bit}" for bit in range(7, -1, -1)]
FLAGS = ["lock", "lol", "cal_done", "cal_fail"] + [f"r{bit}" for bit in range(8)]
STATE_ADDRESS = 0xE  # read back {gear, state}
COSIM_DELAY = 30e-12
BRIDGE_EDGE = 20e-12
# settle leaves the logic's bridge as the reset release reaches it through the input bridge and d_cosim
BRIDGE_RELEASE = RESET_RELEASE + CONTROL_EDGE / 2 + 1e-12 + COSIM_DELAY
HANDOVER = (COSIM_DELAY + BRIDGE_EDGE + BRIDGE_RELEASE) / 2  # the bridges hold the reset levels


def compile_logic(setup, band, dac, gear, dwell, name="logic.vvp"):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("rtl/ holds no SystemVerilog")
    top = "cavquad_cosim"
    parameters = {"WARM": 1, "BAND0": band, "DAC0": dac, "GEAR0": gear, "DWELL": dwell, "N0": N}
    command = ["iverilog", "-g2012", "-s", top, "-o", str(setup.dir / name)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()] + sources
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")


def logic_block(outputs_used, program="logic.vvp", lane=False, preset=None):
    """d_cosim instance of the logic with its bridges; static inputs read the state register.

    With lane, the detectors' outputs duty_hi and quad_hi come from the circuit. preset gives the
    logic's reset level of outputs (0 or 1), which d_cosim delivers only after its output delay: each
    such output holds that level from the operating point until HANDOVER and then follows its bridge."""
    preset = preset or {}
    constant = {"we": 0} | ({} if lane else {"duty_hi": 0, "quad_hi": 0}) | {f"w{bit}": 0 for bit in range(8)} | \
        {f"a{bit}": (STATE_ADDRESS >> bit) & 1 for bit in range(4)}
    static = "\n".join(f"V{name} v_{name} 0 {{{value}*vdd}}" for name, value in constant.items())
    bridged = ["rst_n"] + list(constant)
    detectors = "\nAlane [duty_hi quad_hi] [d_duty_hi d_quad_hi] to_logic" if lane else ""
    return f"""{static}
Aclk [ref_ck] [d_clk] to_logic
Adivck [div_ck] [d_div_ck] to_logic
Aearly [early] [d_early] to_logic{detectors}
Arest [{' '.join(f'v_{name}' for name in bridged)}] [{' '.join(f'd_{name}' for name in bridged)}] to_logic
* one threshold, since an unknown level between two would clock the logic on both of its steps
.model to_logic adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p)
Alogic [{' '.join(f'd_{name}' for name in LOGIC_INPUTS)}] [{' '.join(f'd_{name}' for name in LOOP_OUTPUTS)} {' '.join(f'd_{name}' for name in AUX_OUTPUTS)} {' '.join(f'd_{name}' for name in dac_lines.COSIM_UNARY)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{program}"] delay={COSIM_DELAY * 1e12:g}p
Aout [{' '.join(f'd_{name}' for name in outputs_used)}] [{' '.join(name + ('_logic' if name in preset else '') for name in outputs_used)}] to_analog
{chr(10).join(f"B{name} {name} 0 V = time < {HANDOVER:.4g} ? {level}*{{vdd}} : V({name}_logic)" for name, level in preset.items())}
Aflags [{' '.join(f'd_{name}' for name in FLAGS)}] [{' '.join(f'f_{name}' for name in FLAGS)}] to_analog
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={BRIDGE_EDGE * 1e12:g}p t_fall={BRIDGE_EDGE * 1e12:g}p)
"""


def settling_deck(setup, kit, files, first_edge, stop, table, options=SETTLE_OPTIONS[0]):
    controls = CONTROLS + ["settle"]
    buffers = "\n".join(f"xb_{name} 0 vdd {name} b_{name} {INTERFACE_BUFFER}\nCw_{name} {name} 0 {{1f*wire*cscale}}"
                        for name in controls)
    edge = first_edge - REF_EDGE / 2
    saved = ["v(b_settle)", "v(ref_in)", "v(xpll.ref)", "v(xpll.div)", "v(xpll.vfine)", "v(xpll.vcm)", "v(xpll.vring)",
             "v(xpll.xosc.phase)", "i(vdd)"] + [f"v({name})" for name in controls] + \
        [f"v(f_{name})" for name in FLAGS]
    return f"""* cavquad settling run, {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
.include "{kit}"
.include "{files['top']}"
.include "{files['model']}"
Vdd vdd 0 {{vdd}}

* REFERENCE THROUGH 50 OHM
Vref ref_src 0 PULSE(0 {{vdd}} {edge:.6g} {REF_EDGE:.3g} {REF_EDGE:.3g} {T_REF / 2 - REF_EDGE:.6g} {T_REF:.6g})
Rref ref_src ref_in 50

* LOGIC
Vrst v_rst_n 0 PWL(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + CONTROL_EDGE:.4g} {{vdd}})
{logic_block(controls)}
{buffers}

xpll ref_in {' '.join('b_' + name for name in CONTROLS)} b_settle ck div_ck ref_ck early vdd 0 pll_settling

* divided phase a quarter period before its rising edge, PFD idle
.ic v(xpll.xosc.phase)=-0.25 v(xpll.xpfd.qnu)={{vdd}} v(xpll.xpfd.qnd)={{vdd}}
* gear with tight tolerances, for the PFD's kit flip-flops as they reset (SETTLE_OPTIONS)
.options rshunt=1e10 {options}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(saved)}
tran {SETTLE_STEP / 10:.3g} {stop:.10g} 0 {SETTLE_STEP:.3g}
wrdata {table} {' '.join(saved)}
echo {common.DONE}
.endc
.end
"""


def reference_delay(setup, kit):
    """From the 50 ohm source's midpoint to the reference at the detectors, with their real loads."""
    table = setup.dir / "refbuf.txt"
    deck = f"""* reference buffer delay
.include "{setup.header}"
.include "{setup.netlist}"
.include "{kit}"
Vdd vdd 0 {{vdd}}
Vref ref_src 0 PULSE(0 {{vdd}} {1e-9 - REF_EDGE / 2:.6g} {REF_EDGE:.3g} {REF_EDGE:.3g} {T_REF / 2 - REF_EDGE:.6g} {T_REF:.6g})
Rref ref_src ref_in 50
xrefbuf ref_in ref ref_ck vdd 0 refbuf
xpfd ref div up upb dn dnb vdd 0 pfd
xbbpd ref div early vdd 0 bbpd
Vdiv div 0 0
Cw_ref ref 0 {{1f*wire*cscale}}
Cw_ref_in ref_in 0 {{1f*wire*cscale}}
Cw_ref_ck ref_ck 0 {{1f*wire*cscale}}
.control
set wr_singlescale
set wr_vecnames
tran 1p 3n 0 2p
wrdata {table.name} v(ref)
echo {common.DONE}
.endc
.end
"""
    run_ngspice(deck, setup.dir / "refbuf.sp")
    data = common.read_run(table, 3e-9)
    edges = measure.crossings(data["time"], data["v(ref)"], setup.vdd / 2)
    if edges.size == 0:
        raise BenchError("the reference buffer gave no rising edge")
    return edges[0] - 1e-9


# PRESET FROM THE PLL ALONE

DIVIDER_START = 3.5e-9  # the counter has left its held start state
CALIBRATION_CODES = (768, 1024, 1280)
CALIBRATION_WINDOW = 2.5e-9
CALIBRATION_FIRST = 11.0e-9
CALIBRATION_SETTLE = 9.0e-9  # the output buffer's couplings settle with tau near 2.5 to 4 ns


def pump_vcm_shift(setup):
    """Change of vcm when the pump is enabled with both switches idle, from operating points.

    An enabled bank steers its current into vcm while idle, and any imbalance between source and
    sink moves vcm, which the gm cell sees against ground."""
    circuit = "\n".join(["Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}"] +
                        [f"Vicp{bit} icp{bit} 0 0" for bit in range(5)] +
                        [instance("xbias", "bias", setup.netlist.read_text()),
                         instance("xcp", "cp", setup.netlist.read_text())])
    points = [([(f"vicp{bit}", level * setup.vdd) for bit, level in enumerate(bits(code, 5))], "v(vcm)")
              for code in (0, N)]
    idle, pump = operating_points(setup, "pump_vcm", "pump idle current into vcm", circuit, points)
    return pump - idle


def reference_run(setup, kit, band):
    """The DAC reference's held level and release kick, from a short free run at the centre code."""
    run = free_run(setup, kit, "free_reference", [Window(band, CALIBRATION_CODES[1], REFERENCE_LENGTH, first=True)])
    try:
        return reference_kick(run["data"], setup.vdd / 2, "xpll.")
    except MeasureError as error:
        raise BenchError(f"free_reference: {error}") from None


def preset(setup, kit, band, reference):
    """The code that gives 4 GHz at the band that the model's fit picks, from one free run with the pump idle.

    The DAC reference starts where its release kick takes it to its running level (reference_hold), and the
    centre code runs first and long enough for the output buffer's couplings to settle, so that every window
    reads the settled ring; the run also gives the couplings' running charge."""
    codes = CALIBRATION_CODES
    order = [codes[1], codes[0], codes[2]]
    windows = [Window(band, order[0], CALIBRATION_FIRST, first=True, settle=CALIBRATION_SETTLE)]
    windows += [Window(band, code, CALIBRATION_WINDOW) for code in order[1:]]
    calibration = free_run(setup, kit, "free_band", windows, held=reference_hold(reference, "xpll."))
    at = {one["code"]: one for one in calibration["windows"]}
    slope = (at[codes[-1]]["f"] - at[codes[0]]["f"]) / (codes[-1] - codes[0])
    if slope <= 0:
        raise BenchError(f"the DAC does not raise the frequency at band {band}")
    code = codes[1] + (F_TARGET - at[codes[1]]["f"]) / slope
    if not 16 < code < 2031:
        raise BenchError(f"band {band} reaches 4 GHz only at DAC code {code:.0f}")
    return dict(band=band, code=int(round(code)), exact=float(code), slope=slope,
                vring=float(np.interp(code, codes, [at[one]["vring"] for one in codes])),
                running=[at[one] for one in codes],
                feed_offset=calibration["feed_offset"],
                fine_offset=max(abs(one["fine"]) for one in calibration["windows"]),
                divider=divider_waveform(setup, calibration), coupling=calibration["coupling"])


def divider_waveform(setup, run):
    """Duty and 20 to 80% edge times of the transistor divider's output, once the counter has left its start state."""
    data, start = run["data"], DIVIDER_START
    t = data["time"]
    inside = t >= start
    div = data["v(xpll.div)"][inside]
    low, high = 0.2 * setup.vdd, 0.8 * setup.vdd
    return dict(duty=measure.duty(t[inside], div, setup.vdd / 2, start),
                rise=float(np.mean(measure.transition_times(t[inside], div, low, high, "rise"))),
                fall=float(np.mean(measure.transition_times(t[inside], div, low, high, "fall"))))


def settling_run(setup, kit, start, fit, divider, delay):
    files = {"top": setup.dir / "pll_settling.sp", "model": setup.dir / "ring_model.sp"}
    files["top"].write_text(behavioural.settling_top((ROOT / "top" / "pll.sp").read_text(), setup.netlist.read_text()))
    files["model"].write_text(behavioural.ring_model(fit, divider, setup.vdd))
    compile_logic(setup, start["band"], start["code"], SETTLE_GEAR, SETTLE_DWELL)

    # first div edge a quarter of a divided period after the ring is released
    release = RESET_RELEASE + CONTROL_EDGE / 2 + HOLD_DELAY
    arrival = release + FIRST_EDGE * N / fit["f0"]
    first_edge = arrival - PHASE_ERROR - delay
    stop = first_edge + CYCLES * T_REF + 0.5e-9
    table = setup.dir / "settling.txt"
    path = setup.dir / "settling.sp"
    first_to_end(lambda options: run_ngspice(settling_deck(setup, kit, files, first_edge, stop, table.name, options), path),
                 SETTLE_OPTIONS, path.name, lambda options: f"with options {options}")
    return common.read_run(table, stop)


def decode(data, names, times, half):
    """Value of a bus, LSB first in names, just after each time."""
    index = np.minimum(np.searchsorted(data["time"], times), data["time"].size - 1)
    return [sum(int(data[f"v({name})"][row] > half) << bit for bit, name in enumerate(names)) for row in index]


def trace(data, half):
    """Per reference cycle of the settling run: reference edge, error at the detector, DAC code, state register,
    pump code and flags."""
    t = data["time"]
    refs = measure.crossings(t, data["v(xpll.ref)"], half)
    if refs.size < CYCLES:
        raise BenchError(f"the reference reached the detectors {refs.size} times, not {CYCLES}")
    refs = refs[:CYCLES]
    divs = measure.crossings(t, data["v(xpll.div)"], half)
    later = refs + 0.5 * T_REF
    return dict(refs=refs, errors=measure.edge_errors(refs, divs),
                codes=dac_lines.codes(data, later, half),
                states=decode(data, [f"f_r{bit}" for bit in range(8)], later, half),
                pump=decode(data, [f"icp{bit}" for bit in range(5)], later, half),
                flags={name: decode(data, [f"f_{name}"], later, half) for name in ("lock", "lol", "cal_done", "cal_fail")})


def settling_report(setup, data, start):
    """Figures of the settling run; returns its trace."""
    half = setup.vdd / 2
    run = trace(data, half)
    print("settling run: behavioural ring and divider fitted at this corner, the rest on transistors (schematic), "
          "logic in Icarus")
    cycles = []
    for cycle, (error, code, state, pump) in enumerate(zip(run["errors"], run["codes"], run["states"], run["pump"])):
        flags = {name: values[cycle] for name, values in run["flags"].items()}
        cycles.append(dict(ref_s=float(run["refs"][cycle]), error_s=float(error), dac=code, gear=state >> 4,
                           state=state & 15, icp=pump) | flags)
        print(f"settling_c{cycle:02d}: error {error * 1e12:8.3f} ps, dac {code}, gear {state >> 4}, state {state & 15}, "
              f"icp {pump}, lock {flags['lock']}, lol {flags['lol']}")
    write_trace(setup.dir / "settling_trace.json", "settling run",
                dict(modulus=N, band=start["band"], code=start["code"], fraction=0.0, error=float(run["errors"][0]),
                     gear=SETTLE_GEAR), cycles)
    window = run["errors"][CYCLES - WINDOW:]
    gears = [state >> 4 for state in run["states"][CYCLES - WINDOW:]]
    if any(gear != 3 for gear in gears):
        raise BenchError(f"the tracking gear did not act over the last {WINDOW} cycles (gears {gears})")
    released = measure.crossings(data["time"], data["v(b_settle)"], half, "fall")
    if released.size != 1:
        raise BenchError(f"settle fell {released.size} times at the ring, not once")
    figure("ring_release_ps", (released[0] - RESET_RELEASE) * 1e12)
    figure("start_error_ps", run["errors"][0] * 1e12)
    figure("lock_error_ps", abs(measure.worst_error(window)) * 1e12)
    figure("lock_error_signed_ps", measure.worst_error(window) * 1e12)
    figure("settled_dac", float(np.mean(run["codes"][CYCLES - WINDOW:])))
    return run


# TRANSISTOR RUN: WHOLE IP AND SERIALIZER STARTED IN LOCK

TRANSISTOR_CYCLES = 10
TRANSISTOR_GEAR = 3
# Maximum steps, each tried when the one before stops with a time step too small; the transistor run starts
# from the step its start run needed, so that both integrate alike.
TRANSISTOR_STEPS = (5e-12, 4e-12, 3e-12)
# Trap with reltol 1e-4: at the default tolerance the kit buffers stop the run with a time step too small,
# gear at the default tolerance slows the ring by 0.6%, and gear with the settling run's tolerances costs
# more than trap. xmu 0.45 damps trap; without it the tt start run stopped at 5 ps (at ref_in) and the tt
# transistor run at 4 ps with a time step too small. KLU took 11% less CPU than the default solver on the whole
# IP and half as much on the PLL alone.
TRANSISTOR_OPTIONS = "method=trap reltol=1e-4 xmu=0.45 klu"
# The transistor run's last step, 3 ps, runs gear in place of trap. In the ff start run at 3 ps the step
# stayed at its maximum through ck's edges (ck rose from 10 to 90% within one or two steps): at the default
# charge tolerance (1e-14 C) the truncation-error control does not bind on these nodes' femtocoulomb charges,
# so a fast edge is crossed in one step. At ff the transistor run under trap at 3 ps stopped with a time step
# too small 24.06 ns in, at a reference edge (at the same time with trtol 5, at 36.06 ns without KLU, at 42 ps
# with xmu 0.4). chgtol 1e-16 lets the control bind, but took 2.4 times the CPU in the start run. Gear at 3 ps
# ran the ff transistor run to its end in 2549 CPU-seconds, its errors within 1.0 ps of trap's over the five
# cycles that trap ran. The start run stays under trap (free_deck): the ring of the PLL alone ran 0.11% slower
# under gear than under trap at 3 ps.
LAST_STEP_OPTIONS = "method=gear reltol=1e-4 klu"


def transistor_options(step):
    """The transistor run's options at a maximum step of TRANSISTOR_STEPS (its start run's are trap at all)."""
    return LAST_STEP_OPTIONS if step == TRANSISTOR_STEPS[-1] else TRANSISTOR_OPTIONS


GUESS_OPTIONS = "method=trap klu"  # the whole IP's guess took 15 CPU-seconds with KLU against 171 without
# Shunts of the guess, each tried when the one before finds no operating point: the whole IP's guess at ff,
# DAC 1061, failed through gmin and source stepping at 1e10 (and without KLU, with gear or with gmin 1e-10),
# and converged at 1e9 and 1e8.
GUESS_SHUNTS = ("rshunt=1e10", "rshunt=1e9")
GUESS_TERMS = 40  # nodes a .nodeset line
TRANSISTOR_TAIL = 0.2e-9
START_LENGTH = 5.5e-9
DEAD_BAND = 3e-12
LEAST_DECISIONS = 3
UNJUDGED = 1000  # sign_errors when too few decisions of a sign lie outside the dead band
DECISION_READ = 0.45  # of a reference period, ahead of the logic's capture on the falling edge
SERIALIZER_DATA = (1, 0, 1, 0)
QUADRATURE = ("ck0", "ck90", "ck180", "ck270")
# The lane rings for about 8 ns after it leaves its held operating point (ck0 read -28.3 dBc over all ten
# cycles at ss and -53.4 dBc without the first), and a spur is a steady tone.
SPUR_SKIP = 1
# The lane starts from its preset (lane.lane_preset): the phase buffers' slicers held at logic levels, since the
# operating point does not converge with the lane's AC-coupled stages all at mid-rail, and the interpolators'
# loads at their running mean; the duty corrector's outputs are held where the tt operating point puts them (with
# them free the point failed at ff; held at logic levels instead, their release stopped the tt run 71 ps in with a
# time step too small). pi_i is at its default for N.
LANE_CONTROLS = [f"dcc{bit}" for bit in range(6)] + [f"dly{bit}" for bit in range(6)] + \
    ["pi_i0", "pi_i1", "chop", "cmp_ck"]


def read_first_point(path):
    """Node voltages at the first point of an ASCII raw file, without the simulator's inner device nodes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    head, found, values = text.partition("Values:\n")
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t(\S+)$", head)
    count = re.search(r"(?m)^No\. Variables: (\d+)$", head)
    if not found or not count or len(names) != int(count[1]) or not names or names[0][1] != "time":
        raise BenchError(f"{path} is not an ASCII raw file with time first")
    words = values.split()
    try:
        first = [float(word) for word in words[1:1 + len(names)]]
    except ValueError:
        raise BenchError(f"{path}: unreadable value in its first point") from None
    if len(first) != len(names) or words[0] != "0":
        raise BenchError(f"{path} holds no whole first point")
    voltages = {}
    for (_, name, kind), value in zip(names, first):
        node = re.fullmatch(r"v\(([^)#]+)\)", name)
        if kind == "voltage" and node and node[1] != "0":
            voltages[node[1]] = value
    return voltages


def with_nodeset(deck, path):
    """The deck with a .nodeset of its operating point as found at the default tolerance.

    At reltol 1e-4 the operating point of a deck whose ring is held can fail through gmin and source
    stepping (the PLL alone at tt, DAC code 1125), while the same point found at the default tolerance
    converges; given as a nodeset it lets the tight point converge in a few iterations. Nodes that .ic
    holds are left to it.

    The guess leaves the DAC reference free, since the deck's .ic holds it and the guess gives only a nodeset."""
    guess = Path(path).with_name(Path(path).stem + "_guess")
    lines = []
    for line in deck.splitlines():
        if line.startswith(".ic "):
            line = re.sub(r" v\([^)\s]*" + re.escape(REFERENCE_NODE) + r"\)=\S+", "", line)
        elif line.startswith(".options "):
            for options in (TRANSISTOR_OPTIONS, LAST_STEP_OPTIONS):
                line = line.replace(options, GUESS_OPTIONS)
        elif line.startswith("tran "):
            line = f"tran 1p 1p 0 1p\nset filetype=ascii\nwrite {guess.name}.raw all"
        elif line.startswith(("save ", "wrdata ")):
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    ran = any(f".options rshunt=1e10 {options}\n" in deck for options in (TRANSISTOR_OPTIONS, LAST_STEP_OPTIONS))
    if not ran or text.count(f".options {GUESS_SHUNTS[0]} {GUESS_OPTIONS}\n") != 1 or "write " not in text:
        raise BenchError(f"the deck for {Path(path).name} has no transient at the transistor run's options")
    for shunt in GUESS_SHUNTS:
        try:
            run_ngspice(text.replace(f".options {GUESS_SHUNTS[0]} ", f".options {shunt} "), guess.with_suffix(".sp"))
            break
        except BenchError as error:
            if "Transient op failed" not in str(error) or shunt == GUESS_SHUNTS[-1]:
                raise
            print(f"{guess.name}: no operating point with {shunt}; run again with the next shunt")
    voltages = read_first_point(guess.with_suffix(".raw"))
    held = {match.lower() for line in deck.splitlines() if line.startswith(".ic ")
            for match in re.findall(r"v\(([^)]+)\)", line)}
    terms = [f"v({node})={value:.9g}" for node, value in voltages.items() if node.lower() not in held]
    if not terms:
        raise BenchError(f"the guess run for {Path(path).name} gave no node voltages")
    nodeset = "\n".join(".nodeset " + " ".join(terms[index:index + GUESS_TERMS])
                         for index in range(0, len(terms), GUESS_TERMS))
    marker = "\n.options rshunt=1e10 "
    if deck.count(marker) != 1:
        raise BenchError("the deck has no single .options line")
    return deck.replace(marker, f"\n{nodeset}{marker}")


def first_to_end(run, rungs, name, describe):
    """Calls run(rung) for each of rungs in turn until one reaches its end; returns that rung. A time step too
    small moves on to the next rung; any other failure, or the last rung's, stops the bench."""
    for rung in rungs:
        try:
            run(rung)
            return rung
        except BenchError as error:
            if "Timestep too small" not in str(error) or rung == rungs[-1]:
                raise
            print(f"{name}: time step too small {describe(rung)}; run again at the next")
    raise BenchError(f"no run given for {name}")


def run_tight(deck, path, steps):
    """Runs the deck that deck(step) writes, with its nodeset, at the first of steps that reaches the end;
    returns that step. Any other failure, or the last step's, stops the bench."""
    return first_to_end(lambda step: run_ngspice(with_nodeset(deck(step), path), path), steps, path.name,
                        lambda step: f"at a {step * 1e12:g} ps maximum step")


def start_preset(setup, kit, band, code, coupling, reference):
    """First div edge after the release, from the PLL alone with the pump idle, released and integrated
    as the transistor run is, its output buffer's couplings started as coupling gives and its DAC reference
    as reference gives."""
    run = free_run(setup, kit, "free_start", [Window(band, code, START_LENGTH, first=True)], as_transistor=True,
                   held=coupling_hold(coupling, "xpll.") + " " + reference_hold(reference, "xpll."))
    data, half = run["data"], setup.vdd / 2
    released = measure.crossings(data["time"], data["v(settle)"], half, "fall")
    if released.size != 1:
        raise BenchError(f"settle fell {released.size} times in the start run, not once")
    divs = measure.crossings(data["time"], data["v(xpll.div)"], half)
    divs = divs[divs > released[0]]
    if divs.size == 0:
        raise BenchError("the divider gave no rising edge in the start run")
    return dict(release=float(released[0]), first_div=float(divs[0]), f=run["windows"][0]["f"], step=run["step"],
                fine=run["windows"][0]["fine"], feed_offset=run["feed_offset"], coupling=run["coupling"])


def reset_outputs(band, code):
    """The warm-started logic's outputs while reset is applied: codes as given, pump and modulus at N,
    settle high, the lane's codes at their mid values and pi_i at its default for N."""
    levels = dict(zip(CONTROLS, bits(band, 5) + dac_lines.levels(code) + bits(N, 5) + bits(N, 5)))
    lane = bits(32, 6) + bits(32, 6) + bits(1, 2) + [0, 0]
    return levels | {"settle": 1} | dict(zip(LANE_CONTROLS, lane))


def transistor_deck(setup, kit, first_edge, stop, table, preset, step=TRANSISTOR_STEPS[0], held=""):
    cavquad = (ROOT / "top" / "cavquad.sp").read_text()
    serializer = ROOT / "benches" / "serializer.sp"
    controls = CONTROLS + ["settle"] + LANE_CONTROLS
    data = "\n".join(f"Vd{index} d{index}_src 0 {{{level}*vdd}}\nRd{index} d{index}_src d{index} 100"
                     for index, level in enumerate(SERIALIZER_DATA))
    hold = divider_hold(setup, "xip.xpll.xdivider.", output=True) + " " + \
        lane.preset_text(lane.lane_preset(setup.vdd, lane.PI_CURRENT[N], prefix="xip.xqgen.", corrector=(0.38, 0.52)))
    edge = first_edge - REF_EDGE / 2
    saved = ["v(xip.xpll.ref)", "v(xip.xpll.div)", "v(xip.ck)", "v(xip.xpll.up)", "v(xip.xpll.dn)", "v(early)",
             "v(xip.xpll.vfine)", "v(xip.xpll.vcm)", f"v(xip.xpll.{REFERENCE_NODE})", "v(xip.b_settle)", "i(vdd)",
             "i(vdds)"] + \
        [f"v({name})" for name in QUADRATURE] + [f"v({name})" for name in CONTROLS] + [f"v(f_{name})" for name in FLAGS] + \
        [f"v({name}_logic)" for name in preset] + \
        [f"v(xip.xpll.{port}) v(xip.xpll.xoutbuf.{node})" for port, node in coupling_nodes(setup.netlist.read_text()).items()]
    return f"""* cavquad transistor run, {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
.include "{kit}"
.include "{ROOT / 'top' / 'pll.sp'}"
.include "{ROOT / 'top' / 'qgen.sp'}"
.include "{ROOT / 'top' / 'cavquad.sp'}"
.include "{serializer}"
Vdd vdd 0 {{vdd}}
Vdds vdds 0 {{vdd}}

* REFERENCE THROUGH 50 OHM
Vref ref_src 0 PULSE(0 {{vdd}} {edge:.6g} {REF_EDGE:.3g} {REF_EDGE:.3g} {T_REF / 2 - REF_EDGE:.6g} {T_REF:.6g})
Rref ref_src ref_in 50

* LOGIC
Vrst v_rst_n 0 PWL(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + CONTROL_EDGE:.4g} {{vdd}})
{logic_block(controls, "transistor_logic.vvp", lane=True, preset=preset)}

* PLL AND ONE LANE
{instance("xip", "cavquad", cavquad)}

* SERIALIZER ON ITS OWN SUPPLY
{data}
{instance("xser", "serializer", serializer.read_text())}
Cdout dout 0 {{4f*cscale}}

* divider output at the level its retiming stage holds, lane held, PFD idle, couplings at their running charge,
* DAC reference where its release kick takes it to its running level
* The PFD's reset is held through the operating point as well, since with its outputs alone held a flip-flop
* could keep the other state inside and set up at release (4 ns of up at ss).
.ic {hold} v(xip.xpll.xpfd.qnu)={{vdd}} v(xip.xpll.xpfd.qnd)={{vdd}} v(xip.xpll.xpfd.rstn)=0{" " + held if held else ""}
.options rshunt=1e10 {transistor_options(step)}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(saved)}
tran {step / 10:.3g} {stop:.10g} 0 {step:.3g}
wrdata {table} {' '.join(saved)}
echo {common.DONE}
.endc
.end
"""


def transistor_run(setup, kit, start, delay):
    """Ten reference cycles of the whole IP, the first reference edge placed start["error"] ahead of the
    first div edge that the start run gave."""
    compile_logic(setup, start["band"], start["code"], TRANSISTOR_GEAR, SETTLE_DWELL, "transistor_logic.vvp")
    first_edge = start["first_div"] - start["error"] - delay
    stop = first_edge + delay + TRANSISTOR_CYCLES * T_REF + TRANSISTOR_TAIL
    table = setup.dir / "transistor.txt"
    preset = reset_outputs(start["band"], start["code"])
    steps = TRANSISTOR_STEPS[TRANSISTOR_STEPS.index(start["step"]):]
    held = coupling_hold(start["coupling"], "xip.xpll.") + " " + reference_hold(start["reference"], "xip.xpll.")
    step = run_tight(lambda step: transistor_deck(setup, kit, first_edge, stop, table.name, preset, step, held),
                     setup.dir / "transistor.sp", steps)
    figure("transistor_step_ps", step * 1e12)
    data = common.read_run(table, stop)
    held = [name for name, level in preset.items()
            if (np.interp(HANDOVER, data["time"], data[f"v({name}_logic)"]) > setup.vdd / 2) != bool(level)]
    if held:
        raise BenchError(f"at the hand-over the logic's {', '.join(held[:4])} differ from the reset levels held before it")
    return data, first_edge + delay


def window_counts(refs, divs, cks):
    """Rising ck edges in each reference period, in windows fixed to the reference.

    Each window starts half a ring period ahead of where the ck edge that clocks div would lie at zero
    error: the ck edge that clocked the div edge nearest the first reference edge, less that div edge's
    error. A count slips once the error passes half a ring period either way, which a count between div
    edges cannot show."""
    refs, divs, cks = (np.asarray(edges, float) for edges in (refs, divs, cks))
    if refs.size < 2 or divs.size == 0 or cks.size < 3:
        raise MeasureError("a count needs two reference edges, a div edge and three ck edges")
    first = divs[np.argmin(np.abs(divs - refs[0]))]
    if abs(first - refs[0]) >= (refs[1] - refs[0]) / 2:
        raise MeasureError("no div edge lies within half a reference period of the first reference edge")
    before = cks[cks < first]
    if before.size < 2:
        raise MeasureError("no ck edge clocks the first div edge")
    period = float(np.median(np.diff(cks[(cks >= refs[0]) & (cks < refs[1])]))) if \
        np.count_nonzero((cks >= refs[0]) & (cks < refs[1])) > 1 else before[-1] - before[-2]
    if not 0 < first - before[-1] < period:
        raise MeasureError("the div edge lags its ck edge by more than a ring period")
    # the ck edge at zero error, less half a ring period, against the first reference edge
    shift = before[-1] - (first - refs[0]) - period / 2 - refs[0]
    return [int(np.count_nonzero((cks >= start + shift) & (cks < end + shift))) for start, end in zip(refs[:-1], refs[1:])]


def pulse_widths(t, v, level, edges, span):
    """Width of the pulse of v that rises within span of each edge, 0 where none rises."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    rises, falls = measure.crossings(t, v, level, "rise"), measure.crossings(t, v, level, "fall")
    widths = []
    for edge in edges:
        # the first reference edge can come within span of the run's start, where the line is held idle
        if edge <= t[0] or np.interp(max(edge - span, t[0]), t, v) >= level:
            raise MeasureError(f"the pulse line is high or unread ahead of the edge at {edge:.4g} s")
        near = rises[np.abs(rises - edge) <= span]
        if near.size > 1:
            raise MeasureError(f"{near.size} pulses rise near the edge at {edge:.4g} s")
        if near.size == 0:
            widths.append(0.0)
            continue
        ends = falls[falls > near[0]]
        if ends.size == 0:
            raise MeasureError(f"the pulse rising at {near[0]:.4g} s does not end")
        widths.append(float(ends[0] - near[0]))
    return np.array(widths)


def correction(errors, pump, early, dead_band=DEAD_BAND):
    """Decisions of the pump and the detector against the error's sign, outside the dead band.

    errors: div less reference at the detectors, positive when the ring lags. pump: up less dn pulse
    width, positive when the pump speeds the ring up. early: the detector's decision, 1 when it finds
    the ring early. Returns the wrong decisions and the judged cycles of each sign."""
    errors, pump, early = (np.asarray(values, float) for values in (errors, pump, early))
    if not errors.size == pump.size == early.size:
        raise MeasureError("errors, pump and detector decisions differ in length")
    if not 0 <= dead_band <= 3e-12:
        raise MeasureError("the dead band must lie between 0 and 3 ps")
    if not np.all(np.isin(early, (0, 1))):
        raise MeasureError("a detector decision is neither 0 nor 1")
    wrong, judged = 0, {1: 0, -1: 0}
    for error, width, decision in zip(errors, pump, early):
        if abs(error) <= dead_band:
            continue
        sign = 1 if error > 0 else -1
        judged[sign] += 1
        wrong += int(np.sign(width) != sign) + int((1 - 2 * decision) != sign)
    return dict(wrong=wrong, late=judged[1], early=judged[-1])


def sign_error_figure(result):
    """The lock_correction figure, and the reason when too few decisions of a sign were judged."""
    if min(result["late"], result["early"]) < LEAST_DECISIONS:
        return UNJUDGED, (f"only {result['late']} cycles with the ring late and {result['early']} with it early lie "
                          f"outside the dead band, fewer than {LEAST_DECISIONS} of a sign, so the correction is not shown")
    return result["wrong"], ""


def reference_spur(edges, modulus):
    """Sideband at the reference frequency, in dBc, from the rising edges of a clock at modulus times the reference.

    Each edge's time error is taken against its running mean over one reference period (modulus edges),
    which follows the loop's settling but holds nothing of the reference's tone, and the remainder is
    projected on one cycle per modulus edges over whole reference periods. A phase tone of peak beta
    gives two sidebands of beta/2."""
    edges = np.asarray(edges, float)
    if modulus < 2 or edges.size < 3 * modulus:
        raise MeasureError(f"a reference spur needs three reference periods of edges, not {edges.size}")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    if slope <= 0:
        raise MeasureError("the edges do not rise")
    error = edges - (offset + slope * index)
    if modulus % 2 == 0:
        weights = np.ones(modulus + 1)
        weights[[0, -1]] = 0.5
    else:
        weights = np.ones(modulus)
    mean = np.convolve(error, weights / modulus, mode="valid")
    middle = (weights.size - 1) // 2
    residual = error[middle:middle + mean.size] - mean
    residual = residual[:residual.size // modulus * modulus]
    tone = 2 * np.mean(residual * np.exp(-2j * math.pi * np.arange(residual.size) / modulus))
    beta = 2 * math.pi * abs(tone) / slope
    return 20 * math.log10(max(beta / 2, 1e-10))


def worst_spur(spurs):
    """The output with the highest spur, and its value."""
    if not spurs:
        raise MeasureError("no outputs to judge")
    name = max(spurs, key=lambda key: spurs[key])
    return name, spurs[name]


def model_error(transistor, model):
    """Largest difference between the model's and the transistor run's error over the same reference cycles,
    in percent of the transistor run's largest error.

    Both are errors at the detectors in seconds, one a reference cycle from the same start state, and the
    transistor run's largest error is the size of its phase-step response."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if transistor.size < 2 or transistor.size != model.size:
        raise MeasureError(f"the trajectories hold {transistor.size} and {model.size} cycles, not the same two or more")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("a trajectory holds a value that is not finite")
    scale = float(np.max(np.abs(transistor)))
    if scale <= 0:
        raise MeasureError("the transistor run's error is zero throughout")
    return float(np.max(np.abs(model - transistor))) / scale * 100


def transistor_trace(data, half, first=0.0):
    """Per reference cycle of the transistor run from the reference edge nearest first: edges, error,
    counts, decisions, buses and flags."""
    needed = ["v(xip.xpll.ref)", "v(xip.xpll.div)", "v(xip.ck)", "v(xip.xpll.up)", "v(xip.xpll.dn)", "v(early)",
              "v(xip.xpll.vfine)", "v(xip.xpll.vcm)"] + [f"v({name})" for name in CONTROLS] + \
        [f"v(f_{name})" for name in FLAGS]
    missing = [name for name in ["time"] + needed if name not in data]
    if missing:
        raise MeasureError(f"the transistor run's table lacks {', '.join(missing[:4])}")
    t = data["time"]
    refs = measure.crossings(t, data["v(xip.xpll.ref)"], half)
    refs = refs[refs > first - T_REF / 2]
    if refs.size < TRANSISTOR_CYCLES + 1:
        raise BenchError(f"the reference reached the detectors {refs.size} times, not {TRANSISTOR_CYCLES + 1}")
    refs = refs[:TRANSISTOR_CYCLES + 1]
    divs = measure.crossings(t, data["v(xip.xpll.div)"], half)
    cycles = refs[:-1]
    later = cycles + DECISION_READ * T_REF
    span = T_REF / 4
    fine = data["v(xip.xpll.vfine)"] - data["v(xip.xpll.vcm)"]
    return dict(refs=refs, errors=measure.edge_errors(refs, divs),
                counts=window_counts(refs, divs, measure.crossings(t, data["v(xip.ck)"], half)),
                pump=pulse_widths(t, data["v(xip.xpll.up)"], half, cycles, span) -
                pulse_widths(t, data["v(xip.xpll.dn)"], half, cycles, span),
                early=decode(data, ["early"], later, half),
                fine=np.interp(refs, t, fine),
                codes=dac_lines.codes(data, later, half),
                bands=decode(data, [f"band{bit}" for bit in range(5)], later, half),
                states=decode(data, [f"f_r{bit}" for bit in range(8)], later, half),
                pump_code=decode(data, [f"icp{bit}" for bit in range(5)], later, half),
                flags={name: decode(data, [f"f_{name}"], later, half) for name in ("lock", "lol", "cal_done", "cal_fail")})


def write_trace(path, run, start, cycles):
    """The per-cycle record of a loop run with its start state, as JSON."""
    record = dict(run=run, modulus=N, reference_period_s=T_REF, start=start, cycles=cycles)
    path.write_text(json.dumps(record, indent=1) + "\n")


# START CHOSEN FROM THE MODEL

START_ERRORS = (20e-12, 25e-12, 30e-12, 35e-12, 40e-12)
LOCK_CODE_MISS = 4  # codes between the expected lock code and the transistors' own
START_OFFSETS = tuple(range(0, 33, 2))  # DAC codes above the lock code, ring fast against the lagging start
DECISION_MARGIN = 2e-12
WANTED_DECISIONS = 4


def decision_counts(errors, dead_band=DEAD_BAND, margin=0.0):
    """Cycles whose error lies beyond the dead band by more than margin: late (div after the reference) and early."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("decision counts need a finite error trajectory")
    if not (0 <= dead_band <= 3e-12 and margin >= 0):
        raise MeasureError("the dead band must lie between 0 and 3 ps and the margin must not be negative")
    limit = dead_band + margin
    return dict(late=int(np.count_nonzero(errors > limit)), early=int(np.count_nonzero(errors < -limit)))


def decision_margin(errors, wanted=WANTED_DECISIONS, dead_band=DEAD_BAND):
    """How far the wanted-th largest error of each sign lies beyond the dead band, the smaller of the two;
    negative when fewer than wanted errors of a sign lie beyond it."""
    errors = np.asarray(errors, float)
    decision_counts(errors, dead_band)
    if errors.size < wanted:
        raise MeasureError(f"a trajectory of {errors.size} cycles cannot hold {wanted} decisions of a sign")
    late = np.sort(errors)[::-1][wanted - 1]
    early = np.sort(errors)[wanted - 1]
    return float(min(late, -early) - dead_band)


def choose_start(predictions):
    """The start whose predicted errors put the wanted number of decisions of each sign farthest beyond the
    dead band, and among equals the one with the smallest largest error.

    predictions: {(start error, DAC offset): errors over the judged cycles}. Returns the key, the counts
    beyond the dead band and that margin."""
    if not predictions:
        raise MeasureError("no predicted starts to choose from")
    scored = [((-round(decision_margin(errors), 13), float(np.max(np.abs(errors))), key[1], key[0]), key)
              for key, errors in predictions.items()]
    key = min(scored)[1]
    return key, decision_counts(predictions[key]), decision_margin(predictions[key])


def predicted_starts(folder, fit_path, lock, cycles):
    """The model's errors over the judged cycles for every start of START_ERRORS and START_OFFSETS, from its
    own lock state with vfine at vcm."""
    predictions = {}
    for offset in START_OFFSETS:
        for error in START_ERRORS:
            state = dict(modulus=N, band=lock["band"], code=lock["code"] + offset, fraction=lock["fraction"], fine=0.0,
                         error=error, gear=TRANSISTOR_GEAR)
            predictions[(error, offset)] = model.trajectory(folder, fit_path, state, cycles + 1)[:cycles]
    return predictions


# LOCK CODE FROM A RUN'S OWN ERRORS

def lock_code(errors, code, drift_per_code, threshold):
    """The DAC code, with fraction, at which a run would hold its error at the detector's threshold.

    The change of the error from each reference cycle to the next is fitted as a straight line in the
    error, so the proportional path sets the slope and the ring's offset from the target the intercept.
    drift_per_code: change of that intercept for one DAC code higher (negative, the ring runs faster)."""
    errors = np.asarray(errors, float)
    if errors.size < 4 or not np.all(np.isfinite(errors)):
        raise MeasureError("a lock code needs four or more finite errors")
    if not drift_per_code < 0:
        raise MeasureError("a higher DAC code must make the error fall")
    if np.ptp(errors[:-1]) < 2e-12:
        raise MeasureError("the errors span too little to fit the proportional path")
    slope, intercept = np.polyfit(errors[:-1], np.diff(errors), 1)
    if not -1 < slope < 0:
        raise MeasureError(f"the error's change against the error has slope {slope:.3f}, not a settling loop")
    return code - (slope * threshold + intercept) / drift_per_code


def comparison_fit(fit):
    """The model's fit for a deck that starts from an operating point: the feed filter starts where the
    band table was measured and does not move over ten reference cycles."""
    return fit | dict(feed_release=0.0, feed_final=0.0)


def model_step(folder, fit_path, lock, offset, error, fine, cycles):
    """The model's errors from its own lock state, with its DAC offset codes from its lock code and the
    reference's first edge error ahead of the first div edge."""
    code = lock["code"] + lock["fraction"] + offset
    whole = int(math.floor(code))
    state = dict(modulus=N, band=lock["band"], code=whole, fraction=code - whole, fine=fine, error=error,
                 gear=TRANSISTOR_GEAR)
    return model.trajectory(folder, fit_path, state, cycles)[:cycles]


def transistor_report(setup, data, first, start):
    half = setup.vdd / 2
    run = transistor_trace(data, half, first)
    print("transistor run: whole IP and serializer on transistors (schematic), logic in Icarus, "
          f"{TRANSISTOR_CYCLES} reference cycles started in lock")
    cycles = []
    for cycle in range(TRANSISTOR_CYCLES):
        record = dict(ref_s=float(run["refs"][cycle]), error_s=float(run["errors"][cycle]), count=run["counts"][cycle],
                      pump_s=float(run["pump"][cycle]), early=run["early"][cycle], fine_v=float(run["fine"][cycle]),
                      dac=run["codes"][cycle], band=run["bands"][cycle], gear=run["states"][cycle] >> 4,
                      state=run["states"][cycle] & 15, icp=run["pump_code"][cycle]) | \
            {name: values[cycle] for name, values in run["flags"].items()}
        cycles.append(record)
        print(f"transistor_c{cycle:02d}: error {record['error_s'] * 1e12:8.3f} ps, count {record['count']}, "
              f"up-dn {record['pump_s'] * 1e12:7.2f} ps, early {record['early']}, dac {record['dac']}, "
              f"gear {record['gear']}, state {record['state']}, icp {record['icp']}, lock {record['lock']}, lol {record['lol']}")
    # the accumulator's fraction starts at 0 in a warm start
    state = dict(modulus=N, band=start["band"], code=start["code"], fraction=0.0, fine=float(run["fine"][0]),
                 error=float(run["errors"][0]), gear=TRANSISTOR_GEAR)
    write_trace(setup.dir / "transistor_trace.json", "transistor run", state, cycles)

    judged = correction(run["errors"][:-1], run["pump"], run["early"])
    errors, reason = sign_error_figure(judged)
    if reason:
        print(f"sign_errors: {reason}")
    if min(judged["late"], judged["early"]) < WANTED_DECISIONS:
        print(f"judged: {judged['late']} late and {judged['early']} early decisions beyond the dead band, fewer than "
              f"{WANTED_DECISIONS} of a sign")
    window = (run["refs"][0], run["refs"][-1])
    t = data["time"]
    spurs = {}
    for name in QUADRATURE:
        edges = measure.crossings(t, data[f"v({name})"], half)
        spurs[name] = reference_spur(edges[(edges >= run["refs"][SPUR_SKIP]) & (edges < window[1])], N)
    worst, spur = worst_spur(spurs)
    print(f"spur_dbc: time error of each output's rising edges less its running mean over one reference period, "
          f"projected on the reference frequency over the last {TRANSISTOR_CYCLES - SPUR_SKIP} cycles; worst at {worst}")
    released = measure.crossings(t, data["v(xip.b_settle)"], half, "fall")
    if released.size != 1:
        raise BenchError(f"settle fell {released.size} times at the ring in the transistor run, not once")
    # the start run's settle drive stands in for the logic's bridge, so the two releases must agree
    figure("transistor_release_shift_ps", (released[0] - start["release"]) * 1e12)
    figure("transistor_start_error_ps", run["errors"][0] * 1e12)
    figure("transistor_end_error_ps", run["errors"][-1] * 1e12)
    figure("transistor_start_fine_mv", run["fine"][0] * 1e3)
    reference = data[f"v(xip.xpll.{REFERENCE_NODE})"]
    first_cycle, last_cycle = ((t >= run["refs"][index]) & (t < run["refs"][index + 1]) for index in (0, -2))
    figure("transistor_reference_drift_mv", (np.mean(reference[last_cycle]) - np.mean(reference[first_cycle])) * 1e3)
    figure("count_errors", sum(count != N for count in run["counts"]))
    figure("judged_late", judged["late"])
    figure("judged_early", judged["early"])
    figure("sign_errors", errors)
    figure("spur_dbc", spur)
    figure("power_mw", measure.average_power(t, data["i(vdd)"], setup.vdd, *window) * 1e3)
    figure("serializer_power_mw", measure.average_power(t, data["i(vdds)"], setup.vdd, *window) * 1e3)
    return run


def model_report(folder, fit_path, lock, run, offset):
    errors = np.asarray(run["errors"], float)
    steps = model_step(folder, fit_path, lock, offset, float(errors[0]), float(run["fine"][0]), errors.size)
    print(f"model_agreement: real-number model fitted at this corner, started at its own lock state (band "
          f"{lock['band']}, code {lock['code'] + lock['fraction']:.2f}) with the transistor run's offset of "
          f"{offset:+.2f} codes from its own lock code, its first error and its vfine")
    for cycle, (transistor, stepped) in enumerate(zip(errors, steps)):
        print(f"model_c{cycle:02d}: transistor {transistor * 1e12:8.3f} ps, model {stepped * 1e12:8.3f} ps")
    figure("model_error_pct", model_error(errors, steps))


def main():
    setup = common.Setup("Closed loop at one corner: model fit, preset, settling run, transistor run, model comparison")
    kit = setup.kit_cells(ROOT / "top" / "pll.sp", ROOT / "top" / "qgen.sp", ROOT / "top" / "cavquad.sp",
                          plain=[INTERFACE_BUFFER])
    mark = common.cpu_seconds()

    # MODEL FIT
    folder = copy.copy(setup)
    folder.dir = setup.dir / "model"
    folder.dir.mkdir(exist_ok=True)
    # This bench runs the model at N = 16 only, so the fit's per-N runs are made there alone. Its model runs
    # end before the logic clocks the lane's detectors, so the lane is not measured.
    fitted, report = model.fit_corner(folder, moduli=(N,), with_lane=False)
    model.write_fit(folder.dir / "model_fit.txt", fitted)
    fit_path = folder.dir / "model_fit_run.txt"
    model.write_fit(fit_path, comparison_fit(fitted))
    lock = model.warm_state(comparison_fit(fitted), N)
    print("model fit: the model bench's block runs at this corner (schematic); for the transistor run's "
          "comparison the feed filter is held where the band table was measured")
    figure("model_fit_band_error_pct", report["band_error"] * 100)
    figure("model_kf_ghz_per_v", fitted["kf_rel"] * report["centre"]["f"] / 1e9)
    figure("model_alpha", fitted["kf_rel"] * 0.5 * (fitted["i_up"][N] + fitted["i_dn"][N]) * fitted["rp"])
    figure("model_lock_band", lock["band"])
    figure("model_lock_dac", lock["code"] + lock["fraction"])
    figure("cpu_model_fit_s", common.cpu_seconds() - mark)
    mark = common.cpu_seconds()

    # PRESET
    reference = reference_run(setup, kit, lock["band"])
    print("DAC reference: held level and release kick, from a free run of the PLL alone on transistors (schematic)")
    figure("reference_held_mv", reference["held"] * 1e3)
    figure("reference_kick_mv", reference["kick"] * 1e3)
    figure("reference_tau_ns", reference["tau"] * 1e9)
    found = preset(setup, kit, lock["band"], reference)
    print("preset: PLL alone on transistors (schematic), pump idle, at the model's band, the DAC reference started "
          "at its running level")
    figure("feed_offset_mv", found["feed_offset"] * 1e3)
    if found["feed_offset"] > FEED_LIMIT:
        raise BenchError(f"the feed filter was {found['feed_offset'] * 1e3:.3f} mV from pbias when the ring was released")
    figure("free_fine_offset_mv", found["fine_offset"] * 1e3)
    figure("preset_band", found["band"])
    figure("preset_dac", found["exact"])
    figure("dac_step_mhz", found["slope"] / 1e6)
    figure("div_duty_pct", found["divider"]["duty"] * 100)
    figure("div_rise_ps", found["divider"]["rise"] * 1e12)
    figure("div_fall_ps", found["divider"]["fall"] * 1e12)
    figure("cpu_free_s", common.cpu_seconds() - mark)
    mark = common.cpu_seconds()

    # BEHAVIOURAL RING AND DIVIDER
    points = [(one["code"], one["vring"]) for one in found["running"]] + [(found["code"], found["vring"])]
    *sinks, anchor_sink = dac_currents(setup, points)
    anchor = dict(vring=found["vring"], f=F_TARGET, load=-anchor_sink)
    fit = behavioural.fit_ring(anchor, pinned_run(setup, found["band"], found["vring"]), found["running"])
    fit["cring"] = ring_capacitance(setup, found["band"], fit["v0"])
    figure("fit_kf_ghz_per_v", behavioural.kf(fit) / 1e9)
    figure("ring_cap_ff", fit["cring"] * 1e15)
    figure("fit_f_shift_pct", fit["f_shift"] / fit["f0"] * 100)
    figure("fit_f_error_pct", fit["f_error"] * 100)
    figure("fit_load_shift_ua", fit["load_shift"] * 1e6)

    delay = reference_delay(setup, kit)
    figure("refbuf_delay_ps", delay * 1e12)

    # the pump's idle current moves vcm, which the gm cell sees, so the settled code moves with it
    shift = pump_vcm_shift(setup)
    lsb = (sinks[0] - sinks[-1]) / (CALIBRATION_CODES[-1] - CALIBRATION_CODES[0])
    settled = int(round(found["code"] - fit["gm"] * shift / lsb))
    figure("pump_vcm_shift_mv", shift * 1e3)
    figure("settled_dac_expected", settled)
    figure("cpu_fit_s", common.cpu_seconds() - mark)
    mark = common.cpu_seconds()

    # SETTLING RUN
    start = dict(band=found["band"], code=settled + DAC_OFFSET)
    data = settling_run(setup, kit, start, fit, found["divider"], delay)
    run = settling_report(setup, data, start)
    figure("cpu_settling_s", common.cpu_seconds() - mark)
    mark = common.cpu_seconds()

    # START OF THE TRANSISTOR RUN
    # The whole IP's lock code is the preset's code for 4 GHz, settled and with the pump off, less the enabled
    # pump's offset in lock (its shift of the fine path and the net charge at the detector's threshold). The
    # settling run's code is shown beside it: its ring model, fitted to the preset, takes vfine against a fixed vcm.
    expected = found["exact"] - model.lock_offset(fitted, N) * F_TARGET / found["slope"]
    settling_expected = float(np.mean(run["codes"][CYCLES - WINDOW:])) + fit["gm"] * (shift - fitted["vcm_shift"][N]) / lsb
    predictions = predicted_starts(folder, fit_path, lock, TRANSISTOR_CYCLES)
    (error, offset), counts, margin = choose_start(predictions)
    code = int(round(expected + offset))
    print(f"transistor run start: chosen from the model's errors over {len(predictions)} starts, "
          f"{error * 1e12:.0f} ps and {offset:+d} codes from the lock code, which puts {WANTED_DECISIONS} decisions "
          f"of each sign farthest beyond the dead band")
    print("predicted: " + " ".join(f"{value * 1e12:.2f}" for value in predictions[(error, offset)]) + " ps")
    figure("start_error_chosen_ps", error * 1e12)
    figure("start_offset_chosen", offset)
    figure("predicted_late", counts["late"])
    figure("predicted_early", counts["early"])
    figure("predicted_margin_ps", margin * 1e12)
    if margin < DECISION_MARGIN:
        print(f"transistor run start: no start puts {WANTED_DECISIONS} decisions of each sign "
              f"{DECISION_MARGIN * 1e12:.0f} ps beyond the dead band in the model")
    figure("cpu_start_choice_s", common.cpu_seconds() - mark)
    mark = common.cpu_seconds()

    preset_start = start_preset(setup, kit, found["band"], code, found["coupling"], reference)
    print("transistor run preset: PLL alone on transistors (schematic), pump idle, released and integrated as in "
          "the transistor run, the output buffer's couplings and the DAC reference started at their running levels")
    figure("start_feed_offset_mv", preset_start["feed_offset"] * 1e3)
    if preset_start["feed_offset"] > FEED_LIMIT:
        raise BenchError(f"the feed filter was {preset_start['feed_offset'] * 1e3:.3f} mV from pbias at the start run's release")
    figure("start_coupling_shift_mv", max(abs(preset_start["coupling"][port]["charge"] - found["coupling"][port]["charge"])
                                          for port in found["coupling"]) * 1e3)
    figure("start_fine_offset_mv", preset_start["fine"] * 1e3)
    figure("start_f_offset_pct", (preset_start["f"] / F_TARGET - 1) * 100)
    figure("start_step_ps", preset_start["step"] * 1e12)
    # shown only: the start run reads its ring from 1 ns after the release, while the couplings still settle
    figure("start_idle_dac", code - (preset_start["f"] - F_TARGET) / found["slope"])
    figure("settling_lock_dac_expected", settling_expected)
    figure("transistor_lock_dac_expected", expected)
    figure("transistor_dac", code)
    figure("transistor_start_offset_planned", code - expected)
    figure("cpu_start_s", common.cpu_seconds() - mark)
    mark = common.cpu_seconds()

    # TRANSISTOR RUN
    start = dict(band=found["band"], code=code, error=error, reference=reference) | preset_start
    data, first = transistor_run(setup, kit, start, delay)
    run = transistor_report(setup, data, first, start)
    figure("cpu_transistor_s", common.cpu_seconds() - mark)
    mark = common.cpu_seconds()

    # LOCK CODES AND MODEL COMPARISON
    drift = -T_REF * found["slope"] / F_TARGET
    measured = lock_code(run["errors"], code, drift, fitted["bb_offset"])
    print("transistor_lock_dac: the code at which the transistor run's own errors, fitted cycle to cycle, would hold "
          "at the detector's threshold, with the DAC slope of the preset run")
    figure("transistor_lock_dac", measured)
    figure("transistor_start_offset_codes", code - measured)
    figure("transistor_lock_dac_miss", expected - measured)
    if abs(expected - measured) > LOCK_CODE_MISS:
        print(f"transistor_lock_dac_miss: the expected lock code lies {expected - measured:+.1f} codes from the "
              f"transistors' own, more than {LOCK_CODE_MISS}")
    figure("model_lock_offset", lock["code"] + lock["fraction"] - measured)
    model_report(folder, fit_path, lock, run, code - measured)
    figure("cpu_model_s", common.cpu_seconds() - mark)
    figure("cpu_s", common.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
