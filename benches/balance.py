#!/usr/bin/env python3

import re
import sys

import numpy as np

import common
import loop
import measure
from common import ROOT, BenchError, figure, run_ngspice
from decks import bits
from measure import MeasureError

N = 16
T_REF = loop.T_REF
REF_EDGE = loop.REF_EDGE
START = 0.1e-9  # midpoint of the falling edges that open the run
FIRST = START + T_REF / 2  # midpoint of the first rising reference edge at its source
DIV_EDGE = 20e-12  # at the stand-in for the retiming stage
SWEEP = np.arange(-16, 16.5, 4) * 1e-12  # div less ref at the sources, with DIV_LEAD taken off
DIV_LEAD = 10e-12  # the divider's drivers are about 10 ps slower than the reference buffer
FLIP_STEPS = 6  # halves the sweep's 4 ps bracket to 0.0625 ps
FLIP_RESOLUTION = 0.1e-12
DECISION_READ = loop.DECISION_READ
WINDOW = (-0.25, 0.75)  # charge window about each reference edge, in periods, clear of every edge
TAIL = 0.1e-9  # past the last window, for the buffers' delay
# Maximum steps, each tried when the one before stops with a time step too small. At tt a 5 ps maximum step
# moved the skews by 0.04 ps and the zero-charge skew by 0.013 ps against 1 ps, for 40% of its CPU; the
# default reltol moved the skews by 0.25 ps.
STEPS = (5e-12, 4e-12, 3e-12)
# Gear with a tight charge tolerance, for the PFD's kit flip-flops as they reset (loop.SETTLE_OPTIONS)
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16 klu"
BLOCKS = ("refbuf", "pfd", "bbpd", "cp", "bias")


# MEASUREMENT

def zero_crossing(skews, charges):
    """Skew at which the charge changes sign, by linear interpolation between the two points around it.

    Fails unless the points change sign exactly once."""
    try:
        skews, charges = np.asarray(skews, float), np.asarray(charges, float)
    except (TypeError, ValueError):
        raise MeasureError("skews and charges must be numbers") from None
    if skews.ndim != 1 or skews.shape != charges.shape or skews.size < 2:
        raise MeasureError("a zero crossing needs two or more points, as many skews as charges")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise MeasureError("a skew or charge is not finite")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) <= 0):
        raise MeasureError("two points share one skew")
    signs = np.sign(charges)
    if np.any(signs == 0):
        index = np.nonzero(signs == 0)[0]
        if index.size > 1:
            raise MeasureError("more than one point has zero charge")
        return float(skews[index[0]])
    changes = np.nonzero(signs[:-1] != signs[1:])[0]
    if changes.size != 1:
        raise MeasureError(f"the charge changes sign {changes.size} times over the sweep, not once")
    low = changes[0]
    x0, x1, y0, y1 = skews[low], skews[low + 1], charges[low], charges[low + 1]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))


def flip_bracket(skews, early):
    """The two neighbouring skews between which the decision goes from early (1) to late (0)."""
    skews, early = np.asarray(skews, float), np.asarray(early)
    if skews.ndim != 1 or skews.shape != early.shape or skews.size < 2:
        raise MeasureError("a bracket needs two or more decisions, one for each skew")
    if not np.all(np.isin(early, (0, 1))):
        raise MeasureError("a decision is neither 0 nor 1")
    order = np.argsort(skews)
    skews, early = skews[order], early[order]
    changes = np.nonzero(early[:-1] != early[1:])[0]
    if changes.size != 1 or early[0] != 1:
        raise MeasureError(f"the decisions over the sweep read {''.join(str(int(one)) for one in early)}, "
                           "not early once and then late")
    return float(skews[changes[0]]), float(skews[changes[0] + 1])


def bisect_flip(decide, early, late, steps=FLIP_STEPS):
    """Halves the bracket [early, late] steps times; decide(skew) gives 1 for early and 0 for late.

    Returns the final bracket's ends and what decide returned at each step."""
    if not early < late:
        raise MeasureError("the early end of the bracket must lie below its late end")
    if steps < 1:
        raise MeasureError("the bisection needs at least one step")
    trail = []
    for _ in range(steps):
        middle = (early + late) / 2
        decision = decide(middle)
        if decision not in (0, 1):
            raise MeasureError(f"the decision at {middle:.4g} s is {decision!r}, neither 0 nor 1")
        trail.append((middle, decision))
        if decision:
            early = middle
        else:
            late = middle
    return early, late, trail


def decision(level, vdd):
    """Early (1) or late (0) from the detector's output level, read at half the supply as the logic reads it.

    Within a few femtoseconds of the flip the detector can still sit near mid-rail at the read, and the
    logic then takes whichever side of half the supply it lies on."""
    if not np.isfinite(level):
        raise MeasureError("the detector's output level is not finite")
    return int(level >= vdd / 2)


def cycles(data, vdd, count, charge=True):
    """Per reference cycle: skew at the detectors (div less ref), net charge into vfine (None without charge)
    and the detector's decision."""
    needed = ["time", "v(ref)", "v(div)", "v(early)"] + (["i(vsense)"] if charge else [])
    absent = [name for name in needed if name not in data]
    if absent:
        raise MeasureError(f"the run's table has no {', '.join(absent)}")
    t, half = data["time"], vdd / 2
    refs = measure.crossings(t, data["v(ref)"], half, "rise")
    divs = measure.crossings(t, data["v(div)"], half, "rise")
    if refs.size != count or divs.size != count:
        raise MeasureError(f"{refs.size} reference and {divs.size} div edges, not {count} of each")
    skews = measure.edge_errors(refs, divs)
    if np.any(np.abs(skews) > 0.25 * T_REF):
        raise MeasureError("a div edge lies more than a quarter period from its reference edge")
    rows = []
    for ref, skew in zip(refs, skews):
        read = ref + DECISION_READ * T_REF
        if read > t[-1]:
            raise MeasureError(f"the decision after the edge at {ref:.4g} s falls past the run")
        level = float(np.interp(read, t, data["v(early)"]))
        row = dict(skew=float(skew), charge=None, early=decision(level, vdd), settled=abs(level - half) > 0.3 * vdd)
        if charge:
            begin, end = ref + WINDOW[0] * T_REF, ref + WINDOW[1] * T_REF
            if begin < t[0] or end > t[-1]:
                raise MeasureError(f"the charge window of the edge at {ref:.4g} s reaches outside the run")
            inside = (t > begin) & (t < end)
            grid = np.concatenate(([begin], t[inside], [end]))
            row["charge"] = float(np.trapezoid(np.interp(grid, t, data["i(vsense)"]), grid))
        rows.append(row)
    return rows


# DECK

def front_end(top, netlist):
    """The top's lines for the reference buffer, PFD, detector, pump and bias and the wires on their nets."""
    body = re.search(r"(?ims)^\.subckt\s+pll\s[^\n]*\n(.*?)^\.ends", top.replace("\n+", " "))
    if not body:
        raise BenchError("the PLL top has no subcircuit pll")
    lines, nets = [], set()
    for cell in BLOCKS:
        found = [line.split() for line in body[1].splitlines() if re.match(rf"(?i)^x\S*\s.*\s{cell}\s*$", line)]
        if len(found) != 1:
            raise BenchError(f"the PLL top has {len(found)} instances of {cell}, not one")
        words = found[0]
        if len(words) - 2 != len(loop.behavioural.subckt_ports(netlist, cell)):
            raise BenchError(f"the top's {words[0]} does not match the ports of {cell}")
        nets.update(word.lower() for word in words[1:-1])
        lines.append(" ".join("0" if word.lower() == "vss" else word for word in words))
    wires = [line.split() for line in body[1].splitlines() if re.match(r"(?i)^c\S*\s", line)]
    lines += [" ".join("0" if word.lower() == "vss" else word for word in words)
              for words in wires if words[1].lower() in nets]
    return "\n".join(lines), nets


def divider_output(netlist):
    """The divider's static output drivers (the inverters after its retiming stage) as their own subcircuit."""
    chain, drivers = loop.static_chain(netlist, "divider", ["div", "div_ck"])
    if len(drivers) != 1:
        raise BenchError("the divider's outputs are not driven from one retiming net")
    driver = drivers.pop()
    body = re.search(r"(?ims)^\.subckt\s+divider\s[^\n]*\n(.*?)^\.ends", netlist)
    driven = chain | {"div", "div_ck"}
    lines = []
    for line in body[1].splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0].lower() == "n" and {words[1].lower(), words[3].lower()} & driven:
            lines.append(line)
        elif words and words[0][0].lower() == "c" and words[1].lower() in chain | {driver}:
            lines.append(line)
    return f".subckt divider_output {driver} div div_ck vdd vss\n" + "\n".join(lines) + "\n.ends\n"


def deck(setup, kit, skews, table, charge=True, step=STEPS[0]):
    """One reference cycle for each skew (div less ref at the sources, positive when div lags).

    The run starts with ref and div high, as half a period into a cycle, so that the first edges see the
    low time of a running loop. A run for decisions alone stops at the reference's falling edge."""
    netlist = setup.netlist.read_text()
    lines, nets = front_end((ROOT / "top" / "pll.sp").read_text(), netlist)
    missing = {"ref_in", "ref", "div", "early", "vfine", "vcm"} - nets
    if missing:
        raise BenchError(f"the top's blocks do not reach {', '.join(sorted(missing))}")
    last = FIRST + (len(skews) - 1) * T_REF
    stop = last + (WINDOW[1] if charge else 0.5) * T_REF + TAIL
    points = [(0.0, 1.0), (START - DIV_EDGE / 2, 1.0), (START + DIV_EDGE / 2, 0.0)]
    for index, skew in enumerate(skews):
        rise = FIRST + index * T_REF + skew
        points += [(rise - DIV_EDGE / 2, 0.0), (rise + DIV_EDGE / 2, 1.0),
                   (rise + T_REF / 2 - DIV_EDGE / 2, 1.0), (rise + T_REF / 2 + DIV_EDGE / 2, 0.0)]
    div = " ".join(f"{time:.12g} {{{level:g}*vdd}}" for time, level in points)
    code = "\n".join(f"Vicp{bit} icp{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits(N, 5)))
    saved = "v(ref) v(div) v(early) i(vsense)"
    return f"""* cavquad pump and detector balance, {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
.include "{kit}"
{divider_output(netlist)}
Vdd vdd 0 {{vdd}}

* REFERENCE THROUGH 50 OHM
Vref ref_src 0 PULSE({{vdd}} 0 {START - REF_EDGE / 2:.6g} {REF_EDGE:.3g} {REF_EDGE:.3g} {T_REF / 2 - REF_EDGE:.6g} {T_REF:.6g})
Rref ref_src ref_in 50

* DIVIDER OUTPUT
* The retiming stage's output r is an inverter of its pull-down's strength (two 2-fin NMOS in series)
Vdiv div_src 0 PWL({div})
Nrp r div_src vdd vdd pmos_lvt l=20n nfin=2
Nrn r div_src 0 0 nmos_lvt l=20n nfin=1
xdrive r div div_ck vdd 0 divider_output
Cw_div_ck div_ck 0 {{1f*wire*cscale}}

* BLOCKS AS IN THE TOP
{lines}

* PUMP CODE AND OUTPUT
{code}
Vsense vfine vcm 0

.ic v(xpfd.qnu)={{vdd}} v(xpfd.qnd)={{vdd}}
.options rshunt=1e10 {OPTIONS}
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {step / 10:.3g} {stop:.10g} 0 {step:.3g}
wrdata {table} {saved}
echo {common.DONE}
.endc
.end
""", stop


def run(setup, kit, name, skews, charge=True):
    path = setup.dir / f"{name}.sp"
    stops = {}

    def attempt(step):
        text, stops[step] = deck(setup, kit, skews, f"{name}.txt", charge, step)
        run_ngspice(text, path)

    step = loop.first_to_end(attempt, STEPS, path.name, lambda step: f"at a {step * 1e12:g} ps maximum step")
    data = common.read_run(setup.dir / f"{name}.txt", stops[step])
    try:
        return cycles(data, setup.vdd, len(skews), charge)
    except MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


def main():
    setup = common.Setup("pump against bang-bang detector: zero-charge skew and decision flip")
    kit = setup.kit_cells(ROOT / "top" / "pll.sp")

    # SWEEP
    sources = SWEEP - DIV_LEAD
    rows = run(setup, kit, "sweep", sources)
    print("source_skew_ps  skew_ps  charge_fC  early")
    for source, row in zip(sources, rows):
        print(f"{source * 1e12:9.3f} {row['skew'] * 1e12:9.3f} {row['charge'] * 1e15:10.4f} {row['early']:3d}")
    skews = [row["skew"] for row in rows]
    charges = [row["charge"] for row in rows]
    pump_zero = zero_crossing(skews, charges)
    early, late = flip_bracket(sources, [row["early"] for row in rows])

    # BISECTION
    found = dict(zip(sources, rows))

    def decide(source):
        name = f"flip{len(found) - len(sources)}"
        result = run(setup, kit, name, [source], charge=False)[-1]
        found[source] = result
        print(f"{name}: source skew {source * 1e12:.4f} ps, skew {result['skew'] * 1e12:.4f} ps, early {result['early']}"
              + ("" if result["settled"] else " (still near mid-rail at the read)"))
        return result["early"]

    early, late, _ = bisect_flip(decide, early, late)
    ends = [found[early]["skew"], found[late]["skew"]]
    if abs(ends[1] - ends[0]) > FLIP_RESOLUTION:
        raise BenchError(f"the detector's final bracket spans {abs(ends[1] - ends[0]) * 1e12:.3f} ps at its inputs, "
                         f"over {FLIP_RESOLUTION * 1e12:g} ps")
    flip = float(np.mean(ends))

    # FIGURES
    slope = np.polyfit(skews, charges, 1)[0]
    figure("pump_zero_ps", pump_zero * 1e12)
    figure("detector_flip_ps", flip * 1e12)
    figure("balance_ps", abs(pump_zero - flip) * 1e12)
    figure("flip_bracket_ps", abs(ends[1] - ends[0]) * 1e12)
    figure("pump_gain_fc_per_ps", slope * 1e3)
    figure("cpu_s", common.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"balance bench failed: {error}", file=sys.stderr)
        sys.exit(1)
