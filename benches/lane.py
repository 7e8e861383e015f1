import math
import re
from pathlib import Path

import numpy as np

import common
import measure
from common import ROOT, BenchError, run_ngspice
from measure import MeasureError

F_REF = 250e6
PI_CURRENT = {13: 0, 14: 0, 15: 1, 16: 1, 17: 2, 18: 2, 19: 2}
MID_DCC = 32  # offset binary, no correction
MID_DLY = 32

CLOCK_EDGE = 20e-12
SOURCE_OHMS = 1000
CODE_BUFFER = "BUFx2_ASAP7_75t_R"  # the IP's buffer on every lane control (top/cavquad.sp)
CODE_RISE = (50e-12, 100e-12)
STEP = 2e-12
PHASES = ["ck0", "ck90", "ck180", "ck270"]


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def pulse_source(name, node, low, high_level, delay, width, period, ohms):
    if ohms is None:
        return f"V{name} {node} 0 PULSE({low} {high_level} {delay:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {width:.6g} {period:.6g})"
    return (f"V{name} {node}_src 0 PULSE({low} {high_level} {delay:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {width:.6g} {period:.6g})\n"
            f"R{name} {node}_src {node} {ohms}")


def clock_source(name, node, period, duty, start, ohms=SOURCE_OHMS):
    """A clock of the given duty with real edges through a source resistance (none when ohms is None), duty
    taken at mid-swing."""
    high = duty * period - CLOCK_EDGE
    if high <= 0 or high >= period - 2 * CLOCK_EDGE:
        raise BenchError(f"duty {duty} does not fit a period of {period:g} s with {CLOCK_EDGE:g} s edges")
    return pulse_source(name, node, 0, "{vdd}", start, high, period, ohms)


def steady_clock(name, node, period, duty, rise, ohms=SOURCE_OHMS):
    """clock_source for a clock whose mid-swing rise falls at rise modulo the period, already at its steady state
    from time 0: a clock that is high at 0 starts high and first falls."""
    rise = rise % period
    fall = (rise + duty * period) % period
    if fall > rise:
        return clock_source(name, node, period, duty, rise, ohms)
    high = (1 - duty) * period - CLOCK_EDGE
    if high <= 0 or high >= period - 2 * CLOCK_EDGE:
        raise BenchError(f"duty {duty} does not fit a period of {period:g} s with {CLOCK_EDGE:g} s edges")
    return pulse_source(name, node, "{vdd}", 0, fall, high, period, ohms)


def code_buffer_cell():
    """CODE_BUFFER's netlist from the kit's CDL view, as the IP's benches simulate it. With the extracted view the
    lane's operating point failed at tt and its runs crawled at ss and ff."""
    if not common.KIT_CDL.is_file():
        raise BenchError(f"{common.KIT_CDL} is missing: run make build")
    found = re.search(rf"(?ims)^\.subckt\s+{CODE_BUFFER}\s.*?^\.ends\b[^\n]*\n", common.KIT_CDL.read_text())
    if not found:
        raise BenchError(f"the kit has no cell {CODE_BUFFER}")
    return found[0]


def buffered(name, source):
    """An ideal source on name_drive and CODE_BUFFER from there to the pin, as the IP drives the lane's controls."""
    return f"V{name} {name}_drive 0 {source}\nxb_{name} 0 vdd {name}_drive {name} {CODE_BUFFER}"


def buffered_pins(text):
    """The pins that buffered() drives in a deck."""
    return re.findall(rf"(?m)^xb_(\S+) 0 vdd \1_drive \1 {CODE_BUFFER}$", text)


def code_holds(text):
    """.ic items holding every buffered pin of a deck low, where every code and control starts. Without them the
    delay-line copies found no operating point at tt."""
    return " ".join(f"v({pin})=0" for pin in buffered_pins(text))


def code_sources(prefix, codes, count, vdd):
    """Code bits through kit buffers from ideal sources, as a list of (start, code) segments.

    The lane's operating point converged only with every code low (the delay banks are MOS gates whose drain
    and source share a node), so the bits start low and the first code rises over CODE_RISE."""
    lines = []
    for bit in range(count):
        points = [(0.0, 0.0)]
        for index, (start, code) in enumerate(codes):
            level = bits(code, count)[bit] * vdd
            begin = CODE_RISE[0] if index == 0 else start
            if level != points[-1][1]:
                points += [(begin, points[-1][1]), (begin + CODE_RISE[1] - CODE_RISE[0], level)]
        if len(points) == 1:
            points.append((CODE_RISE[1], 0.0))
        text = " ".join(f"{t:.7g} {v:.4g}" for t, v in points)
        lines.append(buffered(f"{prefix}{bit}", f"pwl({text})"))
    return "\n".join(lines)


# SERIALIZER DATA AND ITS BIT WINDOWS

DATA_EDGE = 20e-12
# From this seed state every window holds a single 1 within the last 5 ns of an 11 ns run at every N.
PRBS_STATE = 1
# The serializer's data: PRBS7, or 1, 0, 1, 0 on d0 to d3 (dout toggling every bit, as a forwarded clock or a
# training sequence sends). Toggling data has a single 1 only in windows 0 and 2, so its windows are read from
# the single-bit pulses of either level.
PATTERNS = {"prbs7": ("high",), "toggle": ("high", "low")}


def prbs7(count, state=0x7F):
    """count bits of the PRBS7 sequence x^7 + x^6 + 1 from a non-zero seed state."""
    if not 0 < state < 128:
        raise BenchError("a PRBS7 seed state is a non-zero 7-bit value")
    bits_out = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits_out.append(new)
    return bits_out


def data_bits(pattern, count):
    """count bits of the serializer's data in the named pattern."""
    if pattern == "prbs7":
        return prbs7(count, state=PRBS_STATE)
    if pattern == "toggle":
        return [1 - index % 2 for index in range(count)]
    raise BenchError(f"no data pattern {pattern!r}; known: {', '.join(PATTERNS)}")


def serializer_data(period, stop, vdd, ck0_rise, pattern="prbs7"):
    """The pattern's data on d0 to d3, bit 4c + k on dk in ck0's cycle c, ck0 rising at ck0_rise modulo the period.
    Window k is open from 90(k+1) to 90(k+2) degrees after ck0 rises, so dk changes 180 degrees from its window's
    middle, where a lane delay off by up to a third of a period still leaves it settled when it is selected."""
    count = int(stop / period) + 3
    sequence = data_bits(pattern, 4 * count)
    first = ck0_rise % period
    lines = []
    for slot in range(4):
        offset = ((slot + 1.5) * 90 + 180) / 360 * period
        level = sequence[4 + slot] * vdd
        points = [(0.0, level)]
        for cycle in range(count - 1):
            at = first + (cycle - 1) * period + offset
            new = sequence[4 * (cycle + 1) + slot] * vdd
            if 0 < at - DATA_EDGE and at < stop and new != level:
                points += [(at - DATA_EDGE / 2, level), (at + DATA_EDGE / 2, new)]
                level = new
        text = " ".join(f"{t:.7g} {v:.4g}" for t, v in points)
        lines.append(f"Vd{slot} d{slot}_drive 0 pwl({text})\nRd{slot} d{slot}_drive d{slot} 1k")
    return "\n".join(lines)


def window_widths(t, dout, reference, period, level, levels=("high",)):
    """Mean length in degrees of each of the serializer's four bit windows, from dout's single-bit pulses of the
    given levels (high for single 1s, low for single 0s).

    reference holds ck0's rising edges: window k opens 90(k+1) degrees after one, and dout follows it by the
    serializer's own delay, taken as the pulses' common offset from that grid and assumed under 80 degrees. A
    pulse shorter than one and a half windows is a single bit and is credited to the window in which it
    begins. Its length includes the difference of the serializer's own rise and fall delays, with opposite signs
    for the two levels."""
    if not levels or set(levels) - {"high", "low"}:
        raise MeasureError(f"pulse levels are high and low, not {levels!r}")
    reference = _ordered_edges(reference, "ck0")
    rises, falls = measure.crossings(t, dout, level, "rise"), measure.crossings(t, dout, level, "fall")
    pulses = []
    for kind in levels:
        starts, ends = (rises, falls) if kind == "high" else (falls, rises)
        for start in starts:
            earlier, later = reference[reference <= start], ends[ends > start]
            if earlier.size == 0 or later.size == 0:
                continue
            length = (later[0] - start) / period * 360
            if length < 135:
                pulses.append(((start - earlier[-1]) / period * 360, length))
    if not pulses:
        raise MeasureError("dout shows no single bit")
    phases = np.array([phase for phase, _ in pulses])
    offset = float(np.angle(np.mean(np.exp(2j * math.pi * phases / 90))) / (2 * math.pi) * 90 % 90)
    if offset > 80:
        offset -= 90  # a delay of zero read just under 90
    widths = {slot: [] for slot in range(4)}
    for phase, length in pulses:
        widths[int(round((phase - offset) / 90) - 1) % 4].append(length)
    for slot, found in widths.items():
        if not found:
            raise MeasureError(f"no single bit of the measured levels in window {slot}")
    return [float(np.mean(widths[slot])) for slot in range(4)]


def phase_windows(rises, falls, period):
    """Mean length in degrees of the four bit windows that the phases give: window k from the rise of ck(k+90)
    to the next fall of ck(k), which must be high when ck(k+90) rises. Each phase's rises and falls must
    alternate."""
    if len(rises) != 4 or len(falls) != 4:
        raise MeasureError(f"four phases are needed, not {len(rises)} rising and {len(falls)} falling")
    if period <= 0:
        raise MeasureError("the period must be positive")
    for index, phase in enumerate(PHASES):
        _alternating(rises[index], falls[index], phase)
    windows = []
    for slot in range(4):
        opens = _ordered_edges(rises[(slot + 1) % 4], PHASES[(slot + 1) % 4])
        high_from, high_to = np.asarray(rises[slot], float), np.asarray(falls[slot], float)
        lengths = []
        for start in opens:
            risen, fallen, closes = high_from[high_from < start], high_to[high_to < start], high_to[high_to > start]
            if risen.size == 0 or closes.size == 0:
                continue  # the run's first and last edges
            if fallen.size and fallen[-1] > risen[-1]:
                raise MeasureError(f"{PHASES[slot]} is low when {PHASES[(slot + 1) % 4]} rises, so window {slot} never opens")
            lengths.append((closes[0] - start) / period * 360)
        if len(lengths) < 2:
            raise MeasureError(f"fewer than two whole windows {slot} in the run")
        windows.append(float(np.mean(lengths)))
    return windows


def _alternating(rises, falls, name):
    rises, falls = _ordered_edges(rises, f"{name}'s rising"), _ordered_edges(falls, f"{name}'s falling")
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    if any(first[1] == second[1] for first, second in zip(edges, edges[1:])):
        raise MeasureError(f"the rising and falling edges of {name} do not alternate")


# EDGE MEASUREMENTS

def _ordered_edges(edges, name):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError(f"{name} has fewer than two edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"the {name} edges do not rise in time")
    return edges


def mean_phase(edges, reference, period):
    """Mean delay of edges after the reference edges, as a fraction of the period in [0, 1)."""
    edges = _ordered_edges(edges, "the measured clock")
    reference = _ordered_edges(reference, "the reference clock")
    if period <= 0:
        raise MeasureError("the period must be positive")
    fractions = []
    for start in reference:
        later = edges[edges >= start]
        if later.size == 0:
            break
        fractions.append((later[0] - start) / period)
    if len(fractions) < 2:
        raise MeasureError("fewer than two edges follow the reference edges")
    fractions = np.asarray(fractions) % 1.0
    # average on the circle, so that edges close to the reference edge do not split across 0 and 1
    angle = np.angle(np.mean(np.exp(2j * math.pi * fractions)))
    return float((angle / (2 * math.pi)) % 1.0)


def spacing_errors(edges, period):
    """Spacings of the four phases in order (0 to 90, 90 to 180, 180 to 270, 270 to 0) less 90 degrees."""
    if len(edges) != 4:
        raise MeasureError(f"four phases are needed, not {len(edges)}")
    phases = [0.0] + [mean_phase(edges[index], edges[0], period) for index in (1, 2, 3)]
    spacings = [(phases[(index + 1) % 4] - phases[index]) % 1.0 * 360 for index in range(4)]
    if abs(sum(spacings) - 360) > 1e-6:
        raise MeasureError("the phases are out of order: their spacings do not add up to one period")
    return [spacing - 90 for spacing in spacings]


def worst(values):
    """The value of largest size, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasureError("nothing to judge")
    return float(values[np.argmax(np.abs(values))])


def duty_farthest(duties):
    """The duty farthest from one half."""
    duties = np.asarray(duties, float)
    if duties.size == 0:
        raise MeasureError("no duty to judge")
    return float(duties[np.argmax(np.abs(duties - 0.5))])


# CHARACTERISTICS

def interpolate(codes, values, code):
    """Piecewise-linear value at code from values measured at a few codes, never extrapolated."""
    codes, values = np.asarray(codes, float), np.asarray(values, float)
    if codes.size < 2 or codes.shape != values.shape:
        raise MeasureError("a characteristic needs two or more codes with one value each")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("the codes of a characteristic must rise")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a characteristic holds a value that is not finite")
    if not codes[0] <= code <= codes[-1]:
        raise MeasureError(f"code {code} lies outside the measured codes {codes[0]:g} to {codes[-1]:g}")
    return float(np.interp(code, codes, values))


# LANE ON TRANSISTORS

# The integrating nodes of the interpolators: each pi's two loads.
LOADS = ["l1a", "l1b", "l1c", "l1d", "l2a", "l2b", "l2c", "l2d"]
PHASE_BUFFERS = ["xbuf1a", "xbuf1b", "xbuf2a", "xbuf2b"]  # the two pibuf between the stages, the two output phbuf
TAIL_SHARE = {0: 0.30, 1: 0.375, 2: 0.45}  # RL / Rt of the pi tails at each pi_i code (1.5k against 5k, 4k, 3.33k)
SWITCHED_VGS = 0.28  # volts, about the Vgs of a switched pi pair at its tail current
# The duty corrector's feedback settles within about 5 ns at ss; it ends at 0.484 to 0.496 of vdd at
# every corner (the corrector alone, 40 ns), so it starts there.
CORRECTOR_LEVEL = 0.49


def lane_preset(vdd, pi_i, prefix="xqgen.", corrector=(0.0, 1.0)):
    """Node levels in volts that hold the lane at an operating point near its running state.

    The phase buffers' inputs are AC-coupled and self-biased at mid-rail with high gain at DC, and the operating
    point of the whole lane does not converge from there, so their slicers and drivers are held at logic levels
    (at ff the point failed with the slicers alone held) and their coupled nodes at mid-rail. Each interpolator's loads start at their running mean, vdd less RL times one tail's
    current, so that the coupling capacitors start charged as they run and the lane needs no settling time for
    them. The duty corrector's feedback nodes start at their running level, and its outputs are held at logic levels
    (corrector, as shares of vdd): held at mid-rail, where
    the tt operating point puts them, the point did not converge under mismatch (seed 4), as every inverter of the
    delay line then sat at its trip."""
    middle = vdd - TAIL_SHARE[pi_i] * (vdd - SWITCHED_VGS)
    levels = {"ckp": corrector[0] * vdd, "ckn": corrector[1] * vdd, "xdcc.fb": CORRECTOR_LEVEL * vdd, "xdcc.d": CORRECTOR_LEVEL * vdd}
    levels.update({node: middle for node in LOADS})
    for buffer in PHASE_BUFFERS:
        levels.update({f"{buffer}.xp": vdd / 2, f"{buffer}.xn": vdd / 2, f"{buffer}.yp": 0.0, f"{buffer}.yn": vdd,
                       f"{buffer}.zp": vdd, f"{buffer}.zn": 0.0})
    levels.update({"s1a": vdd, "s1b": vdd, "s1c": 0.0, "s1d": 0.0})
    return {prefix + node: level for node, level in levels.items()}


def preset_text(levels):
    return " ".join(f"v({node})={level:.5g}" for node, level in levels.items())


SAVED_LANE = PHASES + ["dout", "ck", "xqgen.ck1p", "xqgen.ck1n", "xqgen.ck2p", "xqgen.ck2n"] + [f"xqgen.{node}" for node in LOADS]


def lane_deck(setup, name, duty_in, segments, modulus, stop, extra="", delay=None, controls=None, saved=(), pattern="prbs7"):
    """The lane and its serializer with data in the given pattern, fed ck of the given duty through a source
    resistance.

    segments lists (start, dcc, dly) in time order; the first starts at 0. delay is the lane's delay from ck to ck0,
    which times the serializer's data, or None for a first guess of half a period. controls, when given, stands in
    for the static codes and detector controls and must drive dcc0 to dcc5, dly0 to dly5, pi_i0, pi_i1, chop and
    cmp_ck; saved names further nodes to write."""
    period = 1 / (modulus * F_REF)
    pi_i = PI_CURRENT[modulus]
    saved = " ".join(f"v({node})" for node in SAVED_LANE + list(saved))
    if controls is None:
        controls = f"""* STATIC CODES AND DETECTOR CONTROLS
{code_sources("dcc", [(start, dcc) for start, dcc, _ in segments], 6, setup.vdd)}
{code_sources("dly", [(start, dly) for start, _, dly in segments], 6, setup.vdd)}
{code_sources("pi_i", [(0.0, pi_i)], 2, setup.vdd)}
{buffered("chop", "0")}
{buffered("cmp_ck", "0")}"""
    return f"""* cavquad lane, {name}, {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
.include "{ROOT / 'top' / 'qgen.sp'}"
.include "{ROOT / 'benches' / 'serializer.sp'}"
{extra}
Vdd vdd 0 {{vdd}}
Vdds vdds 0 {{vdd}}

* INPUT CLOCK
* ck's wire as top/pll.sp has it
{clock_source("ck", "ck", period, duty_in, period / 4)}
Cw_ck ck 0 {{1f*wire*cscale}}

{controls}

xqgen ck {' '.join(f'dcc{bit}' for bit in range(6))} {' '.join(f'dly{bit}' for bit in range(6))} pi_i0 pi_i1 chop cmp_ck ck0 ck90 ck180 ck270 duty_hi quad_hi vdd 0 qgen

{serializer_block(period, stop, setup.vdd, period / 4 + (period / 2 if delay is None else delay), pattern)}

* The operating point is taken from the lane's preset (lane_preset). With the dly pins on kit buffers trap
* stopped at ff (trouble at ck) and so did gear, where a charge tolerance of 1e-16 ran through; at tt it cost no
* CPU and moved the spacings by under 0.02 degree.
.ic {preset_text(lane_preset(setup.vdd, pi_i))} {code_holds(controls)}
.options rshunt=1e10 method=trap chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
save {saved} i(vdd)
tran {STEP / 2:.3g} {stop:.6g} 0 {STEP:.3g}
wrdata {name}.txt {saved} i(vdd)
echo {common.DONE}
.endc
.end
"""


def serializer_block(period, stop, vdd, ck0_rise, pattern="prbs7"):
    return f"""* SERIALIZER, {pattern.upper()} DATA
{serializer_data(period, stop, vdd, ck0_rise, pattern)}
xser ck0 ck90 ck180 ck270 d0 d1 d2 d3 dout vdds 0 serializer
Cw_dout dout 0 {{1f*wire*cscale}}
Cdout dout 0 {{4f*cscale}} $ line driver input"""


def serializer_deck(setup, name, modulus, stop, pattern="prbs7"):
    """The bench's serializer alone, fed four ideal 50% phases exactly 90 degrees apart with CLOCK_EDGE edges,
    with the data and the loads of lane_deck."""
    period = 1 / (modulus * F_REF)
    start = period / 4
    clocks = "\n".join(steady_clock(phase, phase, period, 0.5, start + index * period / 4, ohms=None)
                       for index, phase in enumerate(PHASES))
    saved = " ".join(f"v({node})" for node in PHASES + ["dout"])
    return f"""* cavquad serializer on ideal phases, {name}, {setup.corner}
.include "{setup.header}"
.include "{ROOT / 'benches' / 'serializer.sp'}"
Vdds vdds 0 {{vdd}}

* IDEAL PHASES
{clocks}

{serializer_block(period, stop, setup.vdd, start, pattern)}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {STEP / 2:.3g} {stop:.6g} 0 {STEP:.3g}
wrdata {name}.txt {saved}
echo {common.DONE}
.endc
.end
"""


# DETECTOR TRIP POINTS

TRIP_STEPS = 7  # brackets of 0.125 degree of skew and 0.23 degree of theta
TRIP_STEP = 2e-12  # 5 ps stopped with a time step too small on a clock node at ff
SKEW_SPAN = (-8.0, 8.0)  # the 32-fin comparator's offset sigma is about 2 degrees of skew
THETA_SPAN = (75.0, 105.0)
# The filters start at the linear mean of their inputs, which is not their settled level. Decided at 2.5, 6,
# 9, 15 and 20 ns, the skew trips read -0.69, -0.31, -0.19, -0.06 and -0.06 degrees at tt and -1.19, -0.31,
# -0.19, -0.06 and -0.06 at ff, the same in both chop states, and theta 90.35 at 2.5 ns against 89.88 from
# 15 ns on (seven steps, tools/trip_settling.py --at 2.5,6,9,15,20 on
# commit a584d3f with the decision time made a parameter, schematic). 15 ns is settled to
# within one bracket.
DECISION_AT = 15e-9
DECISION_READ = 1.5e-9


def skew_edges(skew):
    """Rising edges of ck0, ck90, ck180 and ck270 in degrees: ck90 later and ck270 earlier by half of skew, so
    that the ck0 to ck90 spacing less the ck180 to ck270 spacing equals skew."""
    return [0.0, 90.0 + skew / 2, 180.0, 270.0 - skew / 2]


def detector_deck(setup, name, netlist, modulus, skew_chop0, skew_chop1, theta, cells=("dcd", "strongarm", "qed", "strongarm"),
                  decision_at=DECISION_AT):
    """Duty detector in both chop states and the quadrature detector, each on its own comparator, fed clocks
    with real edges and 50% duty through a source resistance and clocked once, as the logic clocks them. With
    skew_chop1 None the chop-high detector is left out."""
    period = 1 / (modulus * F_REF)
    dcd, duty_cmp, qed, quad_cmp = cells
    vdd = setup.vdd
    start = period / 4
    lines = [f"* cavquad detector trip points, {name}, {setup.corner}",
             f'.include "{setup.header}"', f'.include "{netlist}"', "Vdd vdd 0 {vdd}", "", "* CLOCKS"]
    presets = []
    labels = ["c0", "q"] if skew_chop1 is None else ["c0", "c1", "q"]
    for label, skew, chop in (("c0", skew_chop0, 0), ("c1", skew_chop1, 1)):
        if label not in labels:
            continue
        edges = skew_edges(skew)
        for phase, edge in zip(PHASES, edges):
            lines.append(steady_clock(f"{label}{phase}", f"{label}_{phase}", period, 0.5, start + edge / 360 * period))
        lines += [f"V{label}chop {label}_chop 0 {chop * vdd:.4g}",
                  f"x{label}dcd {' '.join(f'{label}_{phase}' for phase in PHASES)} {label}_chop {label}_vdp {label}_vdn vdd 0 {dcd}",
                  f"x{label}cmp cmp_ck {label}_vdp {label}_vdn {label}_out vdd 0 {duty_cmp}"]
        lines += [f"Cw_{label}_{node} {label}_{node} 0 {{1f*wire*cscale}}" for node in PHASES + ["vdp", "vdn", "out"]]
        first, second = (edges[1] - edges[0]) / 360, (edges[3] - edges[2]) / 360
        if chop:
            first, second = second, first
        presets += [f"v(x{label}dcd.{node}p)={(1 - first) * vdd:.5g}" for node in ("a", "b")]
        presets += [f"v(x{label}dcd.{node}n)={(1 - second) * vdd:.5g}" for node in ("a", "b")]
        presets += [f"v({label}_vdp)={(1 - first) * vdd:.5g}", f"v({label}_vdn)={(1 - second) * vdd:.5g}"]
    lines += [steady_clock("q1", "q_ck1p", period, 0.5, start),
              steady_clock("q1n", "q_ck1n", period, 0.5, start + period / 2),
              steady_clock("q2", "q_ck2p", period, 0.5, start + theta / 360 * period),
              steady_clock("q2n", "q_ck2n", period, 0.5, start + theta / 360 * period + period / 2),
              f"xqed q_ck1p q_ck1n q_ck2p q_ck2n q_vqp q_vqn vdd 0 {qed}",
              f"xqcmp cmp_ck q_vqp q_vqn q_out vdd 0 {quad_cmp}"]
    lines += [f"Cw_q_{node} q_{node} 0 {{1f*wire*cscale}}" for node in ("ck1p", "ck1n", "ck2p", "ck2n", "vqp", "vqn", "out")]
    xor = theta / 180
    presets += [f"v(xqed.ax)={xor * vdd:.5g}", f"v(q_vqp)={xor * vdd:.5g}",
                f"v(xqed.ay)={(1 - xor) * vdd:.5g}", f"v(q_vqn)={(1 - xor) * vdd:.5g}"]
    stop = decision_at + DECISION_READ
    lines += ["", "* COMPARATOR CLOCK, ONE DECISION",
              f"Vcmp cmp_src 0 PULSE(0 {{vdd}} {decision_at:.4g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} 1n 8n)",
              f"Rcmp cmp_src cmp_ck {SOURCE_OHMS}",
              "Cw_cmp_ck cmp_ck 0 {1f*wire*cscale}",
              "",
              "* The filters start at the linear mean of their inputs and settle from there before the decision.",
              ".ic " + " ".join(presets),
              ".options rshunt=1e10 method=trap",
              ".control",
              f"tran {TRIP_STEP / 2:.3g} {stop:.6g} 0 {TRIP_STEP:.3g}",
              "let missing = 0"]
    for label in labels:
        lines += [f"let {label}_level = -1",
                  f"meas tran {label}_level find v({label}_out) at={stop * 0.999:.6g}",
                  f"if {label}_level < 0", "  let missing = missing + 1", "end",
                  f"echo decision {label} $&{label}_level"]
    lines += ["if missing > 0", "  echo ERROR: a decision was not measured", "end", f"echo {common.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def decisions(text, vdd, labels=("c0", "c1", "q")):
    """The comparator outputs of a detector run, as 1 or 0, refused when one sits near mid-rail."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "decision":
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise MeasureError(f"a decision that is not a number: {line.strip()}") from None
    if set(found) != set(labels):
        raise MeasureError(f"the detector run printed decisions for {sorted(found)}, not {', '.join(labels)}")
    out = {}
    for label, level in found.items():
        if 0.25 * vdd < level < 0.75 * vdd:
            raise MeasureError(f"comparator {label} is undecided at {level:.3g} V")
        out[label] = int(level > vdd / 2)
    return out


def bisect(spans, steps, evaluate):
    """Trip points of several comparators, found together by bisection.

    spans maps each comparator to its (low, high) input span, and evaluate(values) gives each one's decision
    at the input values asked. The decision at the span's top gives the sense, and the bisection starts there.
    Returns, for each, the trip point (the final bracket's middle) and the decision above it, and the final
    brackets. Fails when a comparator never decided the other way, so that its trip point may lie outside its
    span."""
    highs = evaluate({label: span[1] for label, span in spans.items()})
    bounds = {label: list(span) for label, span in spans.items()}
    crossed = {label: False for label in spans}
    for _ in range(steps):
        middles = {label: sum(bound) / 2 for label, bound in bounds.items()}
        found = evaluate(middles)
        for label, middle in middles.items():
            above = found[label] == highs[label]
            bounds[label][above] = middle
            crossed[label] |= not above
    for label in spans:
        if not crossed[label]:
            raise MeasureError(f"comparator {label} decided {highs[label]} everywhere in {spans[label]}, "
                               "so its trip point lies outside the span")
    trips = {label: (sum(bound) / 2, highs[label]) for label, bound in bounds.items()}
    return trips, {label: tuple(bound) for label, bound in bounds.items()}


# ONE SUBCIRCUIT A LANE INSTANCE

def subcircuits(text):
    """Each .subckt block of a netlist by its lower-case name."""
    return {match[1].lower(): match[0] for match in
            re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text)}


def instance_copies(cells, top, name="qgen"):
    """The top's subcircuit and the cells it uses, with every instance given its own copy of its cell.

    A threshold offset written into a subcircuit is shared by all its instances, so a mismatch draw needs one
    copy an instance. Returns the netlist text of the copies and the top, and the map of instance to copy."""
    blocks = subcircuits(cells)
    tops = subcircuits(top)
    if name not in tops:
        raise BenchError(f"the top holds no subcircuit {name}")
    copies, lines, names = [], [], {}
    for line in tops[name].splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            cell = words[-1].lower()
            if cell not in blocks:
                raise BenchError(f"{words[0]} uses {cell}, which the cells do not define")
            copy = f"{cell}_{words[0][1:].lower()}"
            names[words[0].lower()] = copy
            copies.append(re.sub(rf"(?im)^(\.subckt\s+){cell}\b", rf"\g<1>{copy}", blocks[cell], count=1))
            line = " ".join(words[:-1] + [copy])
        lines.append(line)
    return "".join(copies) + "\n".join(lines) + "\n", names


# DUTY CORRECTOR AND DELAY LINE AT A FEW CODES

# The delay line alone, with dcc at its middle. With dcc and dly both at 63 the delayed chain stopped at ss and
# N = 19, a pair that the calibration never sets, since dcc is settled first and dly then moves from 32.
CHARACTER_CODES = [(32, 0), (32, 32), (32, 63)]  # (dcc, dly), one copy each
CHARACTER_STOP = 6e-9
CHARACTER_WINDOW = 2e-9


def character_deck(setup, name, netlist, duty_in, modulus, codes=CHARACTER_CODES, cells=("dcc", "dcdl", "pi", "qed")):
    """One duty corrector and delay line for each (dcc, dly) pair, all fed one ck, their outputs loaded by the
    first interpolator stage and the quadrature detector. The dcc code acts at the output phase buffers, not on
    these copies, so only dly differs between them."""
    period = 1 / (modulus * F_REF)
    dcc_cell, dcdl_cell, pi_cell, qed_cell = cells
    saved = ["v(ck)"]
    lines = [f"* cavquad duty corrector and delay line, {name}, {setup.corner}",
             f'.include "{setup.header}"', f'.include "{netlist}"', "Vdd vdd 0 {vdd}", "",
             "* INPUT CLOCK", clock_source("ck", "ck", period, duty_in, period / 4), "Cw_ck ck 0 {1f*wire*cscale}",
             code_sources("pi_i", [(0.0, PI_CURRENT[modulus])], 2, setup.vdd)]
    for index, (dcc, dly) in enumerate(codes):
        tag = f"k{index}"
        lines += ["", f"* COPY {index}: DCC {dcc}, DLY {dly}",
                  code_sources(f"{tag}dly", [(0.0, dly)], 6, setup.vdd),
                  f"x{tag}dcc ck {tag}ckp {tag}ckn vdd 0 {dcc_cell}",
                  f"x{tag}dcdl {tag}ckp {tag}ckn {' '.join(f'{tag}dly{bit}' for bit in range(6))} "
                  f"{tag}ck1p {tag}ck1n {tag}ck2p {tag}ck2n vdd 0 {dcdl_cell}"]
        lines += [f"Cw_{tag}{node} {tag}{node} 0 {{1f*wire*cscale}}" for node in ("ckp", "ckn")]
        # the delay line's real loads: the first interpolator stage and the quadrature detector
        lines += [f"Cw_{tag}{node} {tag}{node} 0 {{1f*wire*cscale}}" for node in ("ck1p", "ck1n", "ck2p", "ck2n")]
        lines += [f"x{tag}pia {tag}ck1p {tag}ck1n {tag}ck2p {tag}ck2n pi_i0 pi_i1 {tag}l1a {tag}l1c vdd 0 {pi_cell}",
                  f"x{tag}pib {tag}ck2p {tag}ck2n {tag}ck1n {tag}ck1p pi_i0 pi_i1 {tag}l1b {tag}l1d vdd 0 {pi_cell}",
                  f"x{tag}qed {tag}ck1p {tag}ck1n {tag}ck2p {tag}ck2n {tag}vqp {tag}vqn vdd 0 {qed_cell}"]
        lines += [f"Cl_{tag}{node} {tag}{node} 0 {{10f*cscale}}" for node in ("l1a", "l1b", "l1c", "l1d")]
        saved += [f"v({tag}ck1p)", f"v({tag}ck2p)"]
    middle = lane_preset(setup.vdd, PI_CURRENT[modulus], prefix="")["l1a"]
    corrector = CORRECTOR_LEVEL * setup.vdd
    held = " ".join(f"v(k{index}ckp)=0 v(k{index}ckn)={{vdd}} v(k{index}ck1p)=0 v(k{index}ck2p)=0 v(k{index}ck1n)={{vdd}} "
                    f"v(xk{index}dcc.fb)={corrector:.5g} v(xk{index}dcc.d)={corrector:.5g} "
                    f"v(k{index}ck2n)={{vdd}} " + " ".join(f"v(k{index}{node})={middle:.5g}" for node in ("l1a", "l1b", "l1c", "l1d"))
                    for index in range(len(codes)))
    held += " " + code_holds("\n".join(lines))
    lines += ["", "* The duty correctors' outputs sit at mid-rail with high gain at DC, and with mismatch the operating",
              "* point did not converge from there, so it is taken with them and the delay lines held at logic levels,",
              "* and the interpolators' loads at their running mean.",
              f".ic {held}",
              ".options rshunt=1e10 method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saved)}",
              f"tran {STEP / 2:.3g} {CHARACTER_STOP:.6g} 0 {STEP:.3g}",
              f"wrdata {name}.txt {' '.join(saved)}", f"echo {common.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def xor_theta(t, first, second, vdd, period):
    """theta as the quadrature detector sees it, degrees: the XOR's mean follows the mean of the rising-edge and
    the falling-edge delays from first to second, (theta_rise + theta_fall) / 2."""
    level = vdd / 2
    rise = mean_phase(measure.crossings(t, second, level, "rise"), measure.crossings(t, first, level, "rise"), period)
    fall = mean_phase(measure.crossings(t, second, level, "fall"), measure.crossings(t, first, level, "fall"), period)
    # the mean on the circle, so that delays either side of a period's end do not split
    return float(360 * (np.angle(np.exp(2j * math.pi * rise) + np.exp(2j * math.pi * fall)) / (2 * math.pi) % 1.0))


def character_points(table, vdd, period, count):
    """Duty of ck1p and theta (ck1p to ck2p, degrees, the XOR's mean) of each copy over the last CHARACTER_WINDOW."""
    t = table["time"]
    inside = t >= t[-1] - CHARACTER_WINDOW
    points = []
    for index in range(count):
        first, second = table[f"v(k{index}ck1p)"][inside], table[f"v(k{index}ck2p)"][inside]
        duty = measure.duty(t[inside], first, vdd / 2)
        points.append((duty, xor_theta(t[inside], first, second, vdd, period)))
    return points


# LANE FIGURES

def lane_figures(table, vdd, period, start, stop, windows_from=None, levels=("high",)):
    """Spacing errors (rising and falling edges), phase duties, the bit windows that the phases give, the skew
    that the duty detector sees (ck0 to ck90 less ck180 to ck270 spacing, degrees), the duty and theta at the
    interpolator input and the first stage's swing, between start and stop. The serializer's own windows, from
    its dout pulses of the given levels, are taken from windows_from on, when given, and the lane's delay from ck
    to ck0 is returned with them."""
    t = table["time"]
    if t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run does not cover {start:.4g} s to {stop:.4g} s")
    inside = (t >= start) & (t <= stop)
    level = vdd / 2
    wave = {node: table[f"v({node})"][inside] for node in SAVED_LANE}
    t = t[inside]
    rises = [measure.crossings(t, wave[phase], level, "rise") for phase in PHASES]
    falls = [measure.crossings(t, wave[phase], level, "fall") for phase in PHASES]
    duties = [measure.duty(t, wave[phase], level) for phase in PHASES]
    if windows_from is None:
        serializer_windows = None
    else:
        later = table["time"] >= windows_from
        serializer_windows = window_widths(table["time"][later], table["v(dout)"][later],
                                measure.crossings(table["time"][later], table["v(ck0)"][later], level, "rise"), period, level,
                                levels)
    delay = period * mean_phase(rises[0], measure.crossings(t, wave["ck"], level, "rise"), period)
    swings = {node: (float(wave[f"xqgen.{node}"].min() / vdd), float(wave[f"xqgen.{node}"].max() / vdd)) for node in LOADS}
    rise_errors = spacing_errors(rises, period)
    return dict(
        rise_errors=rise_errors,
        fall_errors=spacing_errors(falls, period),
        duties=duties,
        windows=phase_windows(rises, falls, period),
        serializer_windows=serializer_windows,
        delay=delay,
        skew=rise_errors[0] - rise_errors[2],
        duty_ck=measure.duty(t, wave["ck"], level),
        duty_pi_in=measure.duty(t, wave["xqgen.ck1p"], level),
        theta=xor_theta(t, wave["xqgen.ck1p"], wave["xqgen.ck2p"], vdd, period),
        swings=swings,
        swing=(min(low for low, _ in swings.values()), max(high for _, high in swings.values())))


# THE DUTY TRIM ON REPLAYED INTERPOLATOR OUTPUTS

TRIM_CODES = (0, 32, 63)
REPLAY_STOP = 5e-9
# The balance DAC's conductance against the self-bias resistor in cells/phbuf.sp (4.35 Mohm for the top bit
# against 100 kohm). Each side starts at its running level, since the self-bias settles with 1.6 ns at ss.
TRIM_SHARE = 100e3 / 4.35e6 * 63 / 32
REPLAY_WINDOW = 1.5e-9
OUTPUT_BUFFERS = (("xbuf2a", ("l2c", "l2a"), ("ck180", "ck0")), ("xbuf2b", ("l2b", "l2d"), ("ck90", "ck270")))


REPLAY_POINTS = 64  # a period's samples; the four sources share them, so their breakpoints coincide


def replay_source(name, node, t, v, period, stop):
    """A PWL source repeating one period of a recorded waveform until stop, resampled at REPLAY_POINTS a period."""
    t = np.asarray(t, float) - t[0]
    if t[-1] < period * (1 - 1e-6):
        raise MeasureError(f"the recording of {node} is shorter than a period")
    grid = np.arange(REPLAY_POINTS) * period / REPLAY_POINTS
    samples = np.interp(grid, t, np.asarray(v, float))
    points = [(repeat * period + time, value) for repeat in range(int(stop / period) + 2) for time, value in zip(grid, samples)]
    text = " ".join(f"{time:.7g} {value:.5g}" for time, value in points if time <= stop + period)
    return f"V{name} {node} 0 pwl({text})"


def replay_deck(setup, name, netlist, table, period, cells, codes=TRIM_CODES):
    """The two output phase buffers at each trim code, their inputs replaying the interpolators' outputs of the
    last period of a lane run, loaded as the lane loads them."""
    t = table["time"]
    last = slice(max(int(np.searchsorted(t, t[-1] - period, side="right")) - 1, 0), None)
    lines = [f"* cavquad duty trim on replayed interpolator outputs, {name}, {setup.corner}",
             f'.include "{setup.header}"', f'.include "{netlist}"', "Vdd vdd 0 {vdd}", ""]
    for node in ("l2a", "l2b", "l2c", "l2d"):
        lines.append(replay_source(node, node, t[last], table[f"v(xqgen.{node})"][last], period, REPLAY_STOP))
    saved, held = [], []
    for index, code in enumerate(codes):
        tag = f"c{index}"
        lines += ["", f"* CODE {code}", code_sources(f"{tag}b", [(0.0, code)], 6, setup.vdd)]
        for (instance, (inp, inn), (outp, outn)), cell in zip(OUTPUT_BUFFERS, cells):
            lines.append(f"x{tag}{instance} {inp} {inn} {' '.join(f'{tag}b{bit}' for bit in range(6))} "
                         f"{tag}{outp} {tag}{outn} vdd 0 {cell}")
            level = [(setup.vdd / 2 + TRIM_SHARE * setup.vdd * share) / (1 + TRIM_SHARE) for share in (code / 63, 1 - code / 63)]
            held += [f"v(x{tag}{instance}.xp)={level[0]:.5g}", f"v(x{tag}{instance}.xn)={level[1]:.5g}",
                     f"v(x{tag}{instance}.yp)=0", f"v(x{tag}{instance}.yn)={{vdd}}"]
        for phase in PHASES:
            lines += [f"Cw_{tag}{phase} {tag}{phase} 0 {{1f*wire*cscale}}", f"Cl_{tag}{phase} {tag}{phase} 0 {{8f*cscale}}"]
            saved.append(f"v({tag}{phase})")
    held.append(code_holds("\n".join(lines)))
    lines += ["", "* the serializer's and the duty detector's gates on each phase, about 8 fF",
              f".ic {' '.join(held)}", ".options rshunt=1e10 method=trap", ".control", "set wr_singlescale",
              "set wr_vecnames", f"save {' '.join(saved)}", f"tran {STEP / 2:.3g} {REPLAY_STOP:.6g} 0 {STEP:.3g}",
              f"wrdata {name}.txt {' '.join(saved)}", f"echo {common.DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def replay_skews(table, vdd, period, count=len(TRIM_CODES)):
    """The skew (ck0 to ck90 less ck180 to ck270 spacing, degrees) of each code's copies over the replay's end."""
    t = table["time"]
    inside = t >= t[-1] - REPLAY_WINDOW
    skews = []
    for index in range(count):
        rises = [measure.crossings(t[inside], table[f"v(c{index}{phase})"][inside], vdd / 2, "rise") for phase in PHASES]
        errors = spacing_errors(rises, period)
        skews.append(errors[0] - errors[2])
    return skews


# CHARACTERISTIC OF ONE LANE

OP_FAILED = ("transient op failed", "initial timepoint")
SHUNT = "rshunt=1e10"
LOWER_SHUNT = "rshunt=1e9"


def fewer_holds(deck):
    """The deck's operating-point holds cut to those at logic levels (the duty correctors' outputs, the phase
    buffers' slicers and drivers and the buffered code pins), or None when nothing is left to cut."""
    found = re.search(r"(?m)^\.ic (.*)$", deck)
    if not found:
        return None
    pins = {f"v({pin})=0" for pin in buffered_pins(deck)}
    kept = [item for item in found[1].split() if re.match(r"v\((\w+\.)?(k\d+)?ck[pn]\)=|v\(\S+\.[yz][pn]\)=", item) or item in pins]
    if len(kept) == len(found[1].split()) or not kept:
        return None
    return deck[:found.start()] + ".ic " + " ".join(kept) + deck[found.end():]


def run_deck(deck, path, fallbacks):
    """Run a deck with trap integration, or once more with gear when trap stops with a time step too small.

    At ff the 1 kohm clock nodes stopped trap within 50 ps of the start, and one lane run stopped gear as well at
    0.85 ns with a 2 ps step, which a 1 ps step passed; so a run that stops gear too is tried once more under
    trap with half the step. Under mismatch the operating point failed on some seeds with one set of holds and
    converged with another (seed 3 with the delay lines and the interpolators' loads held, seeds 2, 5 and 6 with
    only the duty correctors' outputs held), so a failed point is tried again with the holds cut to those at
    logic levels. Each deck that needed either is added to fallbacks, which the benches print."""
    try:
        return run_with_shunt(deck, path, fallbacks)
    except BenchError as error:
        text = str(error).lower()
        if not any(words in text for words in OP_FAILED) or SHUNT not in deck:
            raise
    # At ff the whole lane at dcc 32 and dly 32 found no operating point with any holds under trap or gear, and
    # found one with every node shunted by 1 Gohm, which moved the tt lane's spacings by under 0.01 degree.
    fallbacks.append(Path(path).stem + " (1 Gohm shunt)")
    return run_with_shunt(deck.replace(SHUNT, LOWER_SHUNT), path, fallbacks)


def run_with_shunt(deck, path, fallbacks):
    """run_deck's tries at the deck's own shunt: the holds cut, then gear."""
    try:
        return run_ngspice(deck, path)
    except BenchError as error:
        text = str(error).lower()
        cut = fewer_holds(deck)
        if any(words in text for words in OP_FAILED) and cut:
            fallbacks.append(Path(path).stem + " (fewer holds)")
            return run_with_shunt(cut, path, fallbacks)
        if "timestep too small" not in text or "method=trap" not in deck:
            raise
    fallbacks.append(Path(path).stem + " (gear)")
    try:
        return run_ngspice(deck.replace("method=trap", "method=gear"), path)
    except BenchError as error:
        finer = finer_step(deck)
        if "timestep too small" not in str(error).lower() or finer is None:
            raise
    fallbacks.append(Path(path).stem + " (half the step)")
    return run_ngspice(finer, path)


def finer_step(deck):
    """The deck with its transient's step and maximum step halved, or None when it has no such line."""
    found = re.search(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", deck)
    if not found:
        return None
    step, stop, largest = found.groups()
    return deck[:found.start()] + f"tran {float(step) / 2:.3g} {stop} 0 {float(largest) / 2:.3g}" + deck[found.end():]


LANE_STOP = 9e-9
WINDOWS_STOP = 11e-9  # every window holds a single 1 of the PRBS in the last 5 ns at every N
LANE_WINDOW = 2e-9  # eight periods at 4 GHz after the phase buffers' self-bias has settled
WINDOWS_SPAN = 5e-9


class Lane:
    """The lane's netlist at a corner, with one mismatch draw on every instance when a seed is given, and the
    serializer's data pattern."""

    def __init__(self, setup, seed=None, pattern="prbs7"):
        import mismatch
        # ngspice runs in the deck's folder, so every path that a deck includes is made absolute
        setup.dir, setup.header, setup.netlist = setup.dir.resolve(), setup.header.resolve(), setup.netlist.resolve()
        if pattern not in PATTERNS:
            raise BenchError(f"no data pattern {pattern!r}; known: {', '.join(PATTERNS)}")
        self.setup = setup
        self.seed = seed
        self.pattern = pattern
        cells = setup.netlist.read_text()
        tag = "" if seed is None else f"_seed{seed}"
        copies, self.names = instance_copies(cells, (ROOT / "top" / "qgen.sp").read_text())
        if seed is not None:
            copies = mismatch.with_mismatch(copies, seed)
        self.netlist = setup.dir / f"lane{tag}.spice"
        self.netlist.write_text(cells + "\n" + copies + "\n" + code_buffer_cell())
        self.tag = tag
        self.fallbacks = []

    def cell(self, instance):
        return self.names[instance]

    def own_cells(self, deck):
        """A lane deck with the lane's own netlist, its copies and their draw, in place of the cells and the top."""
        return deck.replace(f'.include "{ROOT / "top" / "qgen.sp"}"\n', "").replace(f'.include "{self.setup.netlist}"',
                                                                                  f'.include "{self.netlist}"')

    def run_lane(self, name, duty_in, dcc, dly, modulus, delay=None):
        """Figures of the whole lane at fixed codes over the last LANE_WINDOW of the run, and the serializer's windows
        over the last WINDOWS_SPAN when the lane's delay is given."""
        period = 1 / (modulus * F_REF)
        stop = LANE_STOP if delay is None else WINDOWS_STOP
        deck = self.own_cells(lane_deck(self.setup, name + self.tag, duty_in, [(0.0, dcc, dly)], modulus, stop, delay=delay,
                                        pattern=self.pattern))
        run_deck(deck, self.setup.dir / f"{name}{self.tag}.sp", self.fallbacks)
        table = common.read_run(self.setup.dir / f"{name}{self.tag}.txt", stop)
        self.last_table = table
        return lane_figures(table, self.setup.vdd, period, stop - LANE_WINDOW, stop, None if delay is None else stop - WINDOWS_SPAN,
                            PATTERNS[self.pattern])

    def ideal_serializer(self, modulus):
        """The serializer's own windows, fed ideal phases, over the last WINDOWS_SPAN of a run as long as the
        trimmed lane's, and the windows that the phases give."""
        name = f"serializer_ideal{self.tag}"
        period = 1 / (modulus * F_REF)
        run_deck(serializer_deck(self.setup, name, modulus, WINDOWS_STOP, self.pattern), self.setup.dir / f"{name}.sp", self.fallbacks)
        table = common.read_run(self.setup.dir / f"{name}.txt", WINDOWS_STOP)
        later = table["time"] >= WINDOWS_STOP - WINDOWS_SPAN
        t, level = table["time"][later], self.setup.vdd / 2
        wave = {phase: table[f"v({phase})"][later] for phase in PHASES}
        phases = phase_windows([measure.crossings(t, wave[phase], level, "rise") for phase in PHASES],
                               [measure.crossings(t, wave[phase], level, "fall") for phase in PHASES], period)
        windows = window_widths(t, table["v(dout)"][later], measure.crossings(t, wave["ck0"], level, "rise"), period, level,
                                PATTERNS[self.pattern])
        return windows, phases

    def trim_skews(self, table, modulus):
        """The skew at each of TRIM_CODES, from the output phase buffers on the interpolators' outputs of a lane run."""
        name = f"replay{self.tag}"
        period = 1 / (modulus * F_REF)
        cells = (self.cell("xbuf2a"), self.cell("xbuf2b"))
        run_deck(replay_deck(self.setup, name, self.netlist, table, period, cells), self.setup.dir / f"{name}.sp", self.fallbacks)
        return replay_skews(common.read_run(self.setup.dir / f"{name}.txt", REPLAY_STOP), self.setup.vdd, period)

    def trip_points(self, modulus, decision_at=DECISION_AT, steps=TRIP_STEPS, label="trip", spans=None):
        """Trip points of the lane's own detectors: the skew (ck0 to ck90 less ck180 to ck270 spacing, degrees)
        in both chop states, and theta between ck1p and ck2p, with the decision above each. spans, when given,
        replaces the bench's (SKEW_SPAN, THETA_SPAN) and may leave chop1 out. The final brackets are kept in
        trip_brackets."""
        if spans is None:
            spans = {"chop0": SKEW_SPAN, "chop1": SKEW_SPAN, "quad": THETA_SPAN}
        count = [0]

        def evaluate(values):
            count[0] += 1
            return self.decide(modulus, values, decision_at, f"{label}{count[0]}{self.tag}")

        trips, self.trip_brackets = bisect(spans, steps, evaluate)
        return trips

    def decide(self, modulus, values, decision_at, name):
        """One detector run's decisions at the skew in each chop state (chop0, and chop1 unless left out) and at
        theta (quad)."""
        cells = (self.cell("xdcd"), self.cell("xduty"), self.cell("xqed"), self.cell("xquad"))
        deck = detector_deck(self.setup, name, self.netlist, modulus, values["chop0"], values.get("chop1"), values["quad"],
                             cells, decision_at)
        text = run_deck(deck, self.setup.dir / f"{name}.sp", self.fallbacks)
        labels = {"chop0": "c0", "chop1": "c1", "quad": "q"}
        found = decisions(text, self.setup.vdd, [labels[key] for key in values])
        return {key: found[labels[key]] for key in values}

    def character(self, duty_in, modulus):
        """Duty at the interpolator input and theta at each of CHARACTER_CODES, from copies of the lane's
        own duty corrector and delay line."""
        name = f"character{self.tag}"
        cells = (self.cell("xdcc"), self.cell("xdcdl"), self.cell("xpi1a"), self.cell("xqed"))
        run_deck(character_deck(self.setup, name, self.netlist, duty_in, modulus, cells=cells), self.setup.dir / f"{name}.sp",
                 self.fallbacks)
        table = common.read_run(self.setup.dir / f"{name}.txt", CHARACTER_STOP)
        return character_points(table, self.setup.vdd, 1 / (modulus * F_REF), len(CHARACTER_CODES))
