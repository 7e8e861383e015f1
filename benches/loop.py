import math
import re
import subprocess
import sys

import numpy as np

import common
import measure
from common import ROOT, BenchError, figure, run_ngspice
from measure import MeasureError

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
CYCLES = 40
WINDOW = 10
MAX_STEP = 5e-12
PHASE_ERROR = 30e-12
DAC_OFFSET = -8
START_GEAR = 1
DWELL = 15
SETTLE_TIME = 20e-9
INTERFACE_BUFFER = "BUFx2_ASAP7_75t_R"
RAMP = 1e-9
FREE_WINDOW = 8e-9
RELEASE = 12e-9
RING_STOP = 10e-9
RING_WINDOW = 4e-9
REF_EDGE = 40e-12
# One edge stored in the ring at start, as shares of vring
RING_IC_NODES = [("p1", 0), ("n1", 1), ("p2", 1), ("n2", 0), ("p3", 0), ("n3", 1)]
RING_IC_PORTS = [("ckp", 1), ("ckn", 0)]
VRING_GUESS = 0.8

# Nodes, as the bench deck names them through the hierarchy
REF_NODE = "xip.xpll.ref"
DIV_NODE = "xip.xpll.div"
CK_NODE = "xip.ck"

LOGIC_INPUTS = ["clk", "rst_n", "div_ck", "early", "duty_hi", "quad_hi", "we"] + \
    [f"a{bit}" for bit in range(3, -1, -1)] + [f"w{bit}" for bit in range(7, -1, -1)]
LOOP_OUTPUTS = [f"band{bit}" for bit in range(4, -1, -1)] + [f"dac{bit}" for bit in range(10, -1, -1)] + \
    [f"icp{bit}" for bit in range(4, -1, -1)] + [f"n{bit}" for bit in range(4, -1, -1)] + \
    ["settle", "lock", "lol", "cal_done", "cal_fail"]
AUX_OUTPUTS = [f"dcc{bit}" for bit in range(5, -1, -1)] + [f"dly{bit}" for bit in range(5, -1, -1)] + \
    ["pi_i1", "pi_i0", "chop", "cmp_ck"] + [f"r{bit}" for bit in range(7, -1, -1)]
CONTROLS = [f"band{bit}" for bit in range(5)] + [f"dac{bit}" for bit in range(11)] + \
    [f"icp{bit}" for bit in range(5)] + [f"n{bit}" for bit in range(5)] + ["settle"] + \
    [f"dcc{bit}" for bit in range(6)] + [f"dly{bit}" for bit in range(6)] + ["pi_i0", "pi_i1", "chop", "cmp_ck"]
SAVED = [f"v({node})" for node in (REF_NODE, DIV_NODE, CK_NODE, "ck0", "xip.xpll.pbias", "xip.xpll.vring",
                                     "xip.xpll.vfine", "xip.xpll.xvco.pfeed")] + ["i(vdd)"] + \
    [f"v({name})" for name in CONTROLS[:16]]
FLAGS = ["lock", "lol", "cal_done", "cal_fail"] + [f"r{bit}" for bit in range(8)]


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def includes(setup, kit):
    names = [setup.header, setup.netlist, kit, ROOT / "top" / "pll.sp", ROOT / "top" / "qgen.sp",
             ROOT / "top" / "cavquad.sp", ROOT / "benches" / "serializer.sp"]
    return "\n".join(f'.include "{name}"' for name in names)


# BIAS POINT
# The ring has several DC solutions, so no run takes an operating point. The oscillator preset starts
# with uic from the bias cell's own operating point, the feed filter charged and one edge stored in the
# ring; the whole deck starts from rest, with reset holding the ring until the bias has started.

def bias_point(setup):
    """Every node of the bias cell at its operating point, by name inside the cell, and its three lines."""
    deck = f"""* bias operating point
.include "{setup.header}"
.include "{setup.netlist}"
Vdd vdd 0 {{vdd}}
xbias pbias nbias vcm vdd 0 bias
.control
op
print all
echo {common.DONE}
.endc
.end
"""
    text = run_ngspice(deck, setup.dir / "bias.sp")
    found = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(?:v\()?([\w.#]+)\)? = (\S+)", text)
             if name.lower() not in ("vdd", "vdd#branch")}
    lines = {name: found.get(name) for name in ("pbias", "nbias", "vcm")}
    inner = {name.removeprefix("xbias."): value for name, value in found.items() if name.startswith("xbias.") and "#" not in name}
    if None in lines.values() or not inner:
        raise BenchError(f"the bias operating point gave no value for {[name for name, value in lines.items() if value is None] or 'its inner nodes'}")
    return lines | {"inner": inner}


def bias_ic(point, at):
    """The bias instance that drives the lines under the prefix at, at its operating point."""
    nodes = [(f"{at}{name}", point[name]) for name in ("pbias", "nbias", "vcm")]
    nodes += [(f"{at}xbias.{name}", value) for name, value in point["inner"].items()]
    return ".ic " + " ".join(f"v({node})={volts:.5g}" for node, volts in nodes)


def ring_ic(point, at, fine):
    """The feed filter at its operating point, vfine at vcm, and one edge in the ring under the prefix at."""
    nodes = [(f"{at}xvco.pfeed", point["pbias"]), (fine, point["vcm"])]
    nodes += [(f"{at}xvco.{node}", level * point["vring"]) for node, level in RING_IC_NODES]
    nodes += [(f"{at}{node}", level * point["vring"]) for node, level in RING_IC_PORTS]
    return ".ic " + " ".join(f"v({node})={volts:.4g}" for node, volts in nodes)


# PRESET: BAND AND DAC CODE FOR 4 GHZ

def ring_deck(setup, kit, point, band, dac, stop, table):
    """The oscillator with its real loads: bias, DAC, buffer, divider and the lane's duty corrector."""
    levels = {f"band{bit}": value for bit, value in enumerate(bits(band, 5))}
    levels |= {f"dac{bit}": value for bit, value in enumerate(bits(dac, 11))}
    levels |= {f"n{bit}": value for bit, value in enumerate(bits(N, 5))}
    levels |= {f"dcc{bit}": 0 for bit in range(6)} | {"settle": 0}
    sources = "\n".join(f"V{name} {name} 0 {{{value}*vdd}}" for name, value in levels.items())
    return f"""* oscillator preset at band {band}, code {dac}
.include "{setup.header}"
.include "{setup.netlist}"
.include "{kit}"
Vdd vdd 0 {{vdd}}
{sources}
xbias pbias nbias vcm vdd 0 bias
xidac {' '.join(f'dac{bit}' for bit in range(11))} pbias vring vdd 0 idac
xvco {' '.join(f'band{bit}' for bit in range(5))} vcm pbias settle vring ckp ckn vdd 0 vco
xoutbuf ckp ckn ck vdd 0 outbuf
xdivider ck {' '.join(f'n{bit}' for bit in range(5))} div div_ck vdd 0 divider
xdcc ck {' '.join(f'dcc{bit}' for bit in range(6))} pbias nbias lckp lckn vdd 0 dcc
Cw_ck ck 0 {{1f*wire*cscale}}
Cw_lckp lckp 0 {{2f*cscale}}
Cw_lckn lckn 0 {{2f*cscale}}
# uic takes every node left out of .ic as 0, the supply too, when it charges the capacitors
.ic v(vdd)={setup.vdd}
{bias_ic(point, '')}
{ring_ic(point, '', 'vcm')}
.options rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
save v(ck)
tran 1p {stop:.10g} 0 2p uic
wrdata {table} v(ck)
echo {common.DONE}
.endc
.end
"""


def ring_frequency(setup, kit, point, band, dac):
    name = f"ring_b{band}_d{dac}"
    table = setup.dir / f"{name}.txt"
    run_ngspice(ring_deck(setup, kit, point, band, dac, RING_STOP, table.name), setup.dir / f"{name}.sp")
    data = common.read_run(table, RING_STOP)
    return measure.frequency(data["time"], data["v(ck)"], setup.vdd / 2, start=RING_STOP - RING_WINDOW)


def preset(setup, kit, point):
    """The band whose mid-code frequency lies nearest 4 GHz, and the DAC code that gives 4 GHz there."""
    low, high = 0, 31
    tried = {}
    while low <= high:
        band = (low + high) // 2
        tried[band] = ring_frequency(setup, kit, point, band, 1024)
        if tried[band] > F_TARGET:
            low = band + 1
        else:
            high = band - 1
    band = min(tried, key=lambda one: abs(math.log(tried[one] / F_TARGET)))
    codes = {1024: tried[band]}
    for code in (768, 1280):
        codes[code] = ring_frequency(setup, kit, point, band, code)
    slope = (codes[1280] - codes[768]) / 512
    if slope <= 0:
        raise BenchError(f"the DAC does not raise the frequency at band {band}: {codes}")
    code = int(round(1024 + (F_TARGET - codes[1024]) / slope))
    if not 0 < code < 2047:
        raise BenchError(f"band {band} reaches 4 GHz only outside the DAC's range (code {code})")
    found = ring_frequency(setup, kit, point, band, code)
    code = int(round(code + (F_TARGET - found) / slope))
    return band, code, slope


# THE WHOLE TRANSISTOR DECK

def loop_deck(setup, kit, first_edge, stop, table, reference):
    if reference:
        edge = first_edge - REF_EDGE / 2
        ref = f"Vref ref_src 0 PULSE(0 {{vdd}} {edge:.6g} {REF_EDGE:.3g} {REF_EDGE:.3g} {T_REF / 2 - REF_EDGE:.6g} {T_REF:.6g})"
    else:
        ref = "Vref ref_src 0 0"
    digital_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    loop_out = " ".join(f"d_{name}" for name in LOOP_OUTPUTS)
    aux_out = " ".join(f"d_{name}" for name in AUX_OUTPUTS)
    serial = " ".join(f"sd{bit}" for bit in range(4))
    data = "\n".join(f"Vsd{bit} sd{bit} 0 {{{(0b1011 >> bit) & 1}*vdd}}" for bit in range(4))
    return f"""* cavquad closed loop, {setup.corner}
{includes(setup, kit)}

* SUPPLIES FROM REST
Vdd vdd 0 PWL(0 0 {RAMP:.3g} {{vdd}})
Vdds vdds 0 PWL(0 0 {RAMP:.3g} {{vdd}})

* REFERENCE THROUGH 50 OHM
{ref}
Rref ref_src ref_in 50

* LOGIC
Vrst v_rst_n 0 PWL(0 0 {RELEASE:.4g} 0 {RELEASE + 20e-12:.4g} {{vdd}})
{chr(10).join(f'V{name} v_{name} 0 0' for name in LOGIC_INPUTS if name not in ('clk', 'rst_n', 'div_ck', 'early', 'duty_hi', 'quad_hi'))}
Aclk [xip_ref_ck] [d_clk] to_logic
Adivck [xip_div_ck] [d_div_ck] to_logic
Aearly [xip_early] [d_early] to_logic
Aduty [duty_hi] [d_duty_hi] to_logic
Aquad [quad_hi] [d_quad_hi] to_logic
Arest [{' '.join(f'v_{name}' for name in LOGIC_INPUTS if name not in ('clk', 'div_ck', 'early', 'duty_hi', 'quad_hi'))}]
+ [{' '.join(f'd_{name}' for name in LOGIC_INPUTS if name not in ('clk', 'div_ck', 'early', 'duty_hi', 'quad_hi'))}] to_logic
.model to_logic adc_bridge(in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=1p fall_delay=1p)
Alogic [{digital_in}] [{loop_out} {aux_out}] logic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=5p
Aout [{' '.join(f'd_{name}' for name in CONTROLS)}] [{' '.join(CONTROLS)}] to_analog
Aflags [{' '.join(f'd_{name}' for name in FLAGS)}] [{' '.join(f'f_{name}' for name in FLAGS)}] to_analog
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p)

* THE IP
xip ref_in {' '.join(CONTROLS)} ck0 ck90 ck180 ck270 xip_div_ck xip_ref_ck xip_early duty_hi quad_hi vdd 0 cavquad

* SERIALIZER LOAD ON ITS OWN SUPPLY
{data}
xser ck0 ck90 ck180 ck270 {serial} dout vdds 0 serializer
* the line driver's input; a bare dout stops ngspice without a word
Cdout dout 0 4f

* The quadrature chain idles at mid-rail while reset holds the ring, and at the default reltol ngspice stops
* there with a time step too small
.options reltol=1e-4
.options rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
save {' '.join(SAVED)}
tran 1p {stop:.10g} 0 {MAX_STEP:.3g} uic
wrdata {table} {' '.join(SAVED)}
echo {common.DONE}
.endc
.end
"""


def compile_logic(setup, band, dac):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("rtl/ holds no SystemVerilog")
    top = "cavquad_cosim"
    parameters = {"WARM": 1, "BAND0": band, "DAC0": dac, "GEAR0": START_GEAR, "DWELL": DWELL, "N0": N}
    command = ["iverilog", "-g2012", "-s", top, "-o", str(setup.dir / "logic.vvp")]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()] + sources
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")


def reference_delay(setup, kit):
    """From the 50 ohm source's midpoint to the reference at the detectors, with their real loads."""
    table = setup.dir / "refbuf.txt"
    deck = f"""* reference buffer delay
.include "{setup.header}"
.include "{setup.netlist}"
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
    deck = deck.replace(f'.include "{setup.netlist}"', f'.include "{setup.netlist}"\n.include "{kit}"')
    run_ngspice(deck, setup.dir / "refbuf.sp")
    data = common.read_run(table, 3e-9)
    edges = measure.crossings(data["time"], data["v(ref)"], setup.vdd / 2)
    if edges.size == 0:
        raise BenchError("the reference buffer gave no rising edge")
    return edges[0] - 1e-9


def free_run(setup, kit, band, code, name):
    """The whole deck with the reference held low and the logic in reset at the given codes."""
    compile_logic(setup, band, code)
    table = setup.dir / f"{name}.txt"
    stop = SETTLE_TIME + T_REF + 1e-9
    run_ngspice(loop_deck(setup, kit, 0, stop, table.name, False), setup.dir / f"{name}.sp")
    data = common.read_run(table, stop)
    half = setup.vdd / 2
    inside = data["time"] >= stop - FREE_WINDOW
    return {"f": measure.frequency(data["time"][inside], data[f"v({CK_NODE})"][inside], half, stop - FREE_WINDOW),
            "div": measure.crossings(data["time"], data[f"v({DIV_NODE})"], half)}


def main():
    setup = common.Setup("Closed loop on transistors at one corner")
    # The interface buffers' extracted view stalls ngspice's first time steps under uic; see doc/failures.md
    kit = setup.kit_cells(ROOT / "top" / "cavquad.sp", ROOT / "benches" / "serializer.sp", plain=[INTERFACE_BUFFER])
    point = bias_point(setup) | {"vring": VRING_GUESS * setup.vdd}
    band, settled, slope = preset(setup, kit, point)
    figure("preset_band", band)
    figure("preset_dac", settled)
    figure("dac_step_mhz", slope / 1e6)

    delay = reference_delay(setup, kit)
    figure("refbuf_delay_ps", delay * 1e12)

    # The whole deck, running free at the start code, fixes where the first reference edge lands
    start_code = settled + DAC_OFFSET
    figure("start_dac", start_code)
    free = free_run(setup, kit, band, start_code, "free")
    figure("f_free_start_ghz", free["f"] / 1e9)
    figure("start_offset_lsb", (free["f"] - F_TARGET) / slope)
    div_edges = free["div"][free["div"] > SETTLE_TIME]
    if div_edges.size == 0:
        raise BenchError("the divider gave no edge before the reference starts")
    arrival = div_edges[0] - PHASE_ERROR
    first_edge = arrival - delay
    figure("first_ref_edge_ns", first_edge * 1e9)

    table = setup.dir / "loop.txt"
    stop = first_edge + CYCLES * T_REF + 0.5e-9
    run_ngspice(loop_deck(setup, kit, first_edge, stop, table.name, True), setup.dir / "loop.sp")
    report(setup, common.read_run(table, stop), first_edge)
    figure("cpu_s", common.cpu_seconds())


def report(setup, data, first_edge):
    t, half = data["time"], setup.vdd / 2
    refs = measure.crossings(t, data[f"v({REF_NODE})"], half)
    divs = measure.crossings(t, data[f"v({DIV_NODE})"], half)
    cks = measure.crossings(t, data[f"v({CK_NODE})"], half)
    refs = refs[refs > first_edge - 0.5 * T_REF]
    if refs.size < CYCLES:
        raise BenchError(f"the reference reached the detectors {refs.size} times, not {CYCLES}")
    errors = measure.edge_errors(refs[:CYCLES], divs)
    for cycle, error in enumerate(errors):
        print(f"error_ps_c{cycle:02d} = {error * 1e12:.4g}")
    window = errors[CYCLES - WINDOW:CYCLES]
    start, end = refs[CYCLES - WINDOW], refs[CYCLES - 1]
    last = divs[(divs > start - T_REF / 2) & (divs < end + T_REF / 2)]
    counts = measure.counts(last, cks)
    for cycle, count in enumerate(counts):
        print(f"count_c{CYCLES - WINDOW + cycle:02d} = {count}")
    wrong = [count for count in counts if count != N]
    if len(counts) < WINDOW - 1 or wrong:
        raise BenchError(f"the ring counted {counts} in the last cycles, not {N} each")
    figure("lock_error_ps", abs(measure.worst_error(window)) * 1e12)
    figure("lock_error_signed_ps", measure.worst_error(window) * 1e12)
    ck0 = measure.crossings(t, data["v(ck0)"], half)
    ck0 = ck0[(ck0 >= start) & (ck0 < start + WINDOW * T_REF)]
    figure("spur_dbc", measure.spur_dbc(ck0, F_REF))
    figure("power_mw", measure.average_power(t, data["i(vdd)"], setup.vdd, start, start + (WINDOW - 1) * T_REF) * 1e3)
    codes = sum(int(data[f"v(dac{bit})"][-1] > half) << bit for bit in range(11))
    figure("end_dac", codes)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
