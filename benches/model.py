import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import common
import dac_lines
import decks
import divider
import lane
import measure
import qgen
import vco
from common import ROOT, BenchError, figure, run_ngspice
from measure import MeasureError

F_REF = 250e6
T_REF = 1 / F_REF
MODULI = list(range(13, 20))
CENTRE = 1024
DETECTOR_JITTER = ROOT / "model" / "detector_jitter.txt"
OTHER_SIGMAS = (0.3e-12, 1.0e-12)  # diagnostic jitter values, run at SIGMA_MODULI only
SEED = int(__import__("os").environ.get("MODEL_SEED", "7"))

# RING WINDOWS
# vring settles with a time constant near 1 ns after a DAC or vfine step, so those windows skip
# longer; bands switch within a few periods. Bands are measured at the lower DAC code and scaled to
# the centre by band 16's ratio.
FIT_BANDS = (0, 1, 2, 4, 8, 16)
CHECK_BANDS = (12, 20, 24, 28)
DAC_BAND = 16
DAC_CODES = (1536, 512)
BAND_CODE = 512
FINE_STEP = 0.01  # V of vfine against vcm for Kf
RING_STEP = 2.5e-12
MEASURE = 1.0e-9
START_SKIP = 8.0e-9  # the output buffer's couplings settle with tau near 3 ns after release
FINE_SKIP = 2.5e-9
DAC_SKIP = 3.5e-9
BAND_SKIP = 0.4e-9

# DAC CURRENTS
CARRY_SPACING = 32  # codes each side of every multiple of 32 are measured; the rest interpolated

# DETECTORS
SKEWS = (-20e-12, -3e-12, -2e-12, -1e-12, 0.0, 1e-12, 2e-12, 20e-12)  # div after ref at the inputs
SKEW_PERIOD = 1.0e-9
INPUT_EDGE = 20e-12
DETECTOR_MODULUS = 16

# COLD START
RESET_RELEASE = 10e-9
BIAS_WAIT = 50 * T_REF  # reset synchroniser, 48 bias cycles and the state change
POWER_RAMP = 1e-9
FEED_RUN = 4e-6
FEED_STEP = 1e-9  # the filter settles in tens of ns during the bias wait, and sub-mV offsets matter
FEED_SKIP = 5e-9  # after release: settle's edge steps pfeed by tens of uV, and pring recovers from it
FEED_TAUS = np.geomspace(0.1e-6, 100e-6, 301)  # time constants tried by the feed fit, then refined
FEED_POINTS = 400  # of the feed current after release, for its fit

# DIVIDER
DIVIDER_FREQUENCY = 4.0e9
DIVIDER_STEPS = 20  # time points a ck cycle; counts and the high time need no finer
DIVIDER_METHOD = "gear"  # trap stops with a time step too small on ck at ff

# LANE
LANE_DUTY = 0.5  # input duty of the lane's characteristic
LANE_ENTRIES = ("skew_dcc32", "skew_step_low", "skew_step_high", "theta_dly32", "theta_step_low", "theta_step_high",
                "skew_trip0", "skew_trip1", "quad_trip", "duty_above0", "duty_above1", "quad_above",
                "spacing1", "spacing3")

# MODEL RUNS
LOCK_CYCLES = 2000  # 8 us
PM_SETTLE = 400
PM_SKIP = 128
PM_LENGTH = 1024
PM_BINS = (2, 3, 4, 6, 8, 10, 12, 16, 20, 25, 33, 49, 66, 98)  # fm = bin / PM_LENGTH * fref, 0.49 to 24 MHz
TRACKING = (5, 6, 7, 8)  # lock, duty and delay trim, done
SIGMA_MODULI = (13,)  # where the other jitter values are run, the highest beta over alpha squared
PM_AMPLITUDE = 0.5  # of sigma, inside the detector's linear range
LOGIC_DELAY = 100e-12


# RING: BANDS, DAC AND KF FROM ONE FREE RUN

def ring_windows():
    """(band, code, vfine - vcm, skip) of each window, in run order."""
    windows = [(DAC_BAND, CENTRE, 0.0, START_SKIP), (DAC_BAND, CENTRE, FINE_STEP, FINE_SKIP),
               (DAC_BAND, CENTRE, -FINE_STEP, FINE_SKIP)]
    windows += [(DAC_BAND, code, 0.0, DAC_SKIP) for code in DAC_CODES]
    windows += [(band, BAND_CODE, 0.0, BAND_SKIP) for band in FIT_BANDS + CHECK_BANDS if band != DAC_BAND]
    return windows


def ring_deck(setup, windows, starts, stop, table):
    controls = [f"band{bit}" for bit in range(5)] + dac_lines.NAMES
    levels = {name: [] for name in controls}
    for band, code, _, _ in windows:
        for name, value in zip(controls, decks.bits(band, 5) + dac_lines.levels(code)):
            levels[name].append(value)
    sources = "\n".join(f"V{name} {name}_drive 0 {decks.pwl(levels[name], starts, setup.vdd)}\n"
                        f"R{name} {name}_drive {name} 200" for name in controls)
    fine = decks.pwl([offset / setup.vdd for _, _, offset, _ in windows], starts, setup.vdd)
    saved = "v(ck) v(vring) v(vfine) v(vcm) v(pring) v(pfeed)"
    return f"""* cavquad ring free run for the model, {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
Vdd vdd 0 {{vdd}}
{sources}
Vsettle settle_drive 0 pwl(0 {{vdd}} {decks.RELEASE:.4g} {{vdd}} {decks.RELEASE + decks.CONTROL_EDGE:.4g} 0)
Rsettle settle_drive settle 200
Voffset fine_offset 0 {fine}
Efine vfine fine_offset vcm 0 1

xbias pbias nbias pring vcm vdd 0 bias
xidac {' '.join(dac_lines.NAMES)} pfeed vring vdd 0 idac
xvco band0 band1 band2 band3 band4 vfine vcm pring nbias settle pfeed vring ckp ckn vdd 0 vco
xoutbuf ckp ckn ck vdd 0 outbuf
Cload ck 0 {vco.CK_LOAD:g}
Cw_ckp ckp 0 {{1f*wire*cscale}}
Cw_ckn ckn 0 {{1f*wire*cscale}}
Cw_ck ck 0 {{1f*wire*cscale}}
Cw_vring vring 0 {{1f*wire*cscale}}
Cw_pring pring 0 {{1f*wire*cscale}}
Cw_pfeed pfeed 0 {{1f*wire*cscale}}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {RING_STEP / 2:.3g} {stop:.10g} 0 {RING_STEP:.3g}
wrdata {table} {saved}
echo {common.DONE}
.endc
.end
"""


def ring_run(setup):
    windows = ring_windows()
    lengths = [skip + MEASURE for *_, skip in windows]
    starts = decks.RELEASE + np.concatenate(([0.0], np.cumsum(lengths)[:-1]))
    stop = float(starts[-1] + lengths[-1])
    table = setup.dir / "ring.txt"
    run_ngspice(ring_deck(setup, windows, starts, stop, table.name), setup.dir / "ring.sp")
    data = common.read_run(table, stop)
    t = data["time"]
    results = []
    for (band, code, offset, skip), start, length in zip(windows, starts, lengths):
        begin = start + skip
        inside = (t >= begin) & (t <= start + length)
        try:
            frequency = measure.frequency(t[inside], data["v(ck)"][inside], setup.vdd / 2, begin)
        except MeasureError as error:
            raise BenchError(f"ring window band {band} code {code}: {error}") from None
        results.append(dict(band=band, code=code, offset=offset, f=frequency,
                            vring=float(np.mean(data["v(vring)"][inside])),
                            fine=float(np.mean(data["v(vfine)"][inside] - data["v(vcm)"][inside]))))
    release = abs(float(np.interp(decks.RELEASE, t, data["v(pfeed)"] - data["v(pring)"])))
    return results, release


def fit_bands(points):
    """Every band's frequency from 1/f linear in the switched banks: 1/f = a + sum of bit * c_bit.

    points: (band, f). Returns the 32 frequencies and the largest relative error at the points."""
    points = list(points)
    if len(points) < 6:
        raise MeasureError("a band fit needs six or more bands")
    rows = np.array([[1.0] + decks.bits(band, 5) for band, _ in points], float)
    if np.linalg.matrix_rank(rows) < 6:
        raise MeasureError("the bands measured do not fix every bank")
    inverse = np.array([1 / f for _, f in points], float)
    if not np.all(np.isfinite(inverse)) or np.any(inverse <= 0):
        raise MeasureError("a band frequency is not positive")
    weights, *_ = np.linalg.lstsq(rows, inverse, rcond=None)
    table = [1 / float(np.dot([1.0] + decks.bits(band, 5), weights)) for band in range(32)]
    error = max(abs(table[band] / f - 1) for band, f in points)
    if any(not b > a for a, b in zip(table[1:], table[:-1])):
        raise MeasureError("the fitted bands do not fall in frequency with the band code")
    return table, error


def fit_kf(centre, low, high):
    """Kf over f, 1/V, from the centre window and two vfine steps at the same band and code."""
    slope = (high["f"] - low["f"]) / (high["fine"] - low["fine"])
    if not slope > 0:
        raise MeasureError("raising vfine does not speed the ring up")
    return slope / centre["f"]


def dac_sweep_codes():
    codes = set()
    for carry in range(0, 2049, CARRY_SPACING):
        codes.update(code for code in (carry - 1, carry) if 0 <= code <= 2047)
    return sorted(codes)


def fit_dac(windows, currents):
    """Relative frequency of every DAC code against the centre, and df/d(sink current) there.

    windows: free-run points (code, f, vring) at one band. currents: {code: sink current} from operating
    points. The frequency is a quadratic in the sink current through the free-run points, and codes not
    measured are interpolated in current."""
    codes = np.array(sorted(currents), float)
    if codes[0] != 0 or codes[-1] != 2047 or CENTRE not in currents:
        raise MeasureError("the DAC currents must include codes 0, 1024 and 2047")
    sinks = np.array([currents[int(code)] for code in codes], float)
    window_sinks = np.array([np.interp(point["code"], codes, sinks) for point in windows])
    frequencies = np.array([point["f"] for point in windows], float)
    if len(windows) < 3 or len({point["code"] for point in windows}) != len(windows):
        raise MeasureError("the DAC fit needs three distinct free-run codes")
    shape = np.polyfit(window_sinks - currents[CENTRE], frequencies, 2)
    all_sinks = np.interp(np.arange(2048), codes, sinks) - currents[CENTRE]
    relative = np.polyval(shape, all_sinks) / np.polyval(shape, 0.0) - 1
    if np.any(np.diff(np.polyval(shape, np.linspace(all_sinks.min(), all_sinks.max(), 64))) > 0):
        raise MeasureError("the fitted ring frequency does not fall with the DAC's sink current")
    return relative, float(shape[1])


def dac_currents(setup, windows):
    codes = dac_sweep_codes()
    order = sorted(windows, key=lambda point: point["code"])
    vrings = [float(np.interp(code, [p["code"] for p in order], [p["vring"] for p in order])) for code in codes]
    return dict(zip(codes, decks.dac_currents(setup, list(zip(codes, vrings)))))


# PROPORTIONAL PATH

def pump_points(setup, moduli=MODULI):
    """Pump currents at icp = N into vfine held at vcm, and vcm with the pump enabled and idle."""
    circuit = "\n".join(["Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}", "Vpin vfine vcm 0"] +
                        [f"Vicp{bit} icp{bit} 0 0" for bit in range(5)] +
                        ["xbias pbias nbias pring vcm vdd 0 bias",
                         "xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 pbias nbias vfine vcm vdd 0 cp"])
    high, low = setup.vdd, 0.0
    idle = [("vup", low), ("vupb", high), ("vdn", low), ("vdnb", high)]
    source = [("vup", high), ("vupb", low), ("vdn", low), ("vdnb", high)]
    sink = [("vup", low), ("vupb", high), ("vdn", high), ("vdnb", low)]
    points = [([(f"vicp{bit}", 0.0) for bit in range(5)] + idle, "v(vcm)")]
    for modulus in moduli:
        code = [(f"vicp{bit}", level * setup.vdd) for bit, level in enumerate(decks.bits(modulus, 5))]
        points += [(code + idle, "v(vcm)"), (code + source, "i(vpin)"), (code + sink, "-i(vpin)")]
    values = decks.operating_points(setup, "pump", "pump currents", circuit, points)
    rest, values = values[0], values[1:]
    result = {}
    for index, modulus in enumerate(moduli):
        shift, up, dn = values[3 * index: 3 * index + 3]
        if not (up > 0 and dn > 0):
            raise BenchError(f"the pump at icp = {modulus} sources {up:g} A and sinks {dn:g} A")
        result[modulus] = dict(up=up, dn=dn, vcm_shift=shift - rest)
    return result


def fine_shifts(setup, vring, moduli=MODULI):
    """The enabled idle pump's shift of the fine path at each N, referred to vfine, from operating points of
    the gm cell with the ring held, its phases and vring pinned.

    The gm cell compares vfine with vcm, so most of the pump's shift of vcm is common mode to it; the model
    takes only what reaches the ring current."""
    netlist = setup.netlist.read_text()
    # the ring's phases are pinned as it holds them, so its operating point has one solution
    circuit = "\n".join([".options rshunt=1e10", "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
                         "Vsettle settle 0 {vdd}", f"Vpin vring 0 {vring:.5g}", f"Vckp ckp 0 {vring:.5g}", "Vckn ckn 0 0",
                         "Vstep pump_out vfine 0"] +
                        [f"Vicp{bit} icp{bit} 0 0" for bit in range(5)] + [f"Vband{bit} band{bit} 0 0" for bit in range(5)] +
                        ["xbias pbias nbias pring vcm vdd 0 bias",
                         "xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 pbias nbias pump_out vcm vdd 0 cp",
                         decks.instance("xvco", "vco", netlist)])
    idle = [(f"vicp{bit}", 0.0) for bit in range(5)]
    points = [(idle + [("vstep", 0.0)], "i(vpin)"), (idle + [("vstep", -FINE_STEP)], "i(vpin)")]
    for modulus in moduli:
        points.append(([(f"vicp{bit}", level * setup.vdd) for bit, level in enumerate(decks.bits(modulus, 5))] +
                       [("vstep", 0.0)], "i(vpin)"))
    rest, raised, *enabled = decks.operating_points(setup, "fine_shift", "fine path against the idle pump", circuit, points)
    if not abs(raised - rest) > 0:
        raise BenchError("a step of vfine does not move the gm cell's current")
    return {modulus: (current - rest) / (raised - rest) * FINE_STEP for modulus, current in zip(moduli, enabled)}


def filter_values(setup):
    """Rp and Cp2 seen at vfine with the pump idle, from its admittance at two frequencies."""
    deck = f"""* cavquad proportional filter, {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
Vdd vdd 0 {{vdd}}
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
{chr(10).join(f"Vicp{bit} icp{bit} 0 {level * setup.vdd:.4g}" for bit, level in enumerate(decks.bits(DETECTOR_MODULUS, 5)))}
Vpin vfine vcm dc 0 ac 1
xbias pbias nbias pring vcm vdd 0 bias
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 pbias nbias vfine vcm vdd 0 cp
.control
ac lin 1 1meg 1meg
let conductance = real(i(vpin))
print conductance
ac lin 1 1g 1g
let capacitance = imag(i(vpin))/(2*pi*1e9)
print capacitance
echo {common.DONE}
.endc
.end
"""
    text = run_ngspice(deck, setup.dir / "filter.sp")
    values = {}
    for name in ("conductance", "capacitance"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise BenchError(f"the filter run printed no single {name}")
        values[name] = abs(float(found[0]))
    if not (values["conductance"] > 0 and values["capacitance"] > 0):
        raise BenchError("the filter run gave no positive Rp or Cp2")
    return 1 / values["conductance"], values["capacitance"]


# DETECTORS: PUMP CHARGE AND BANG-BANG DECISION AGAINST THE SKEW OF div

def detector_deck(setup, kit, stop, table):
    refs, divs = [], []
    for index, skew in enumerate(SKEWS):
        edge = 0.3e-9 + index * SKEW_PERIOD
        refs.append(edge)
        divs.append(edge + skew)

    def pulses(edges):
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge - INPUT_EDGE / 2, 0.0), (edge + INPUT_EDGE / 2, setup.vdd),
                       (edge + SKEW_PERIOD / 2 - INPUT_EDGE / 2, setup.vdd), (edge + SKEW_PERIOD / 2 + INPUT_EDGE / 2, 0.0)]
        return "pwl(" + " ".join(f"{t:.9g} {v:.4g}" for t, v in points) + ")"

    code = "\n".join(f"Vicp{bit} icp{bit} 0 {level * setup.vdd:.4g}"
                     for bit, level in enumerate(decks.bits(DETECTOR_MODULUS, 5)))
    saved = "v(ref) v(div) v(up) v(dn) v(early) i(vpin)"
    return f"""* cavquad detectors against skew, {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
.include "{kit}"
Vdd vdd 0 {{vdd}}
Vref ref_src 0 {pulses(refs)}
Rref ref_src ref 200
Vdiv div_src 0 {pulses(divs)}
Rdiv div_src div 200
{code}
Vpin vfine vcm 0
xbias pbias nbias pring vcm vdd 0 bias
xpfd ref div up upb dn dnb vdd 0 pfd
xbbpd ref div early vdd 0 bbpd
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 pbias nbias vfine vcm vdd 0 cp
Cw_ref ref 0 {{1f*wire*cscale}}
Cw_div div 0 {{1f*wire*cscale}}
Cw_up up 0 {{1f*wire*cscale}}
Cw_upb upb 0 {{1f*wire*cscale}}
Cw_dn dn 0 {{1f*wire*cscale}}
Cw_dnb dnb 0 {{1f*wire*cscale}}
Cw_early early 0 {{1f*wire*cscale}}
Cpin_early early 0 0.5f
.ic v(xpfd.qnu)={{vdd}} v(xpfd.qnd)={{vdd}}
.options rshunt=1e10 method=gear reltol=1e-4 chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran 0.5p {stop:.10g} 0 2p
wrdata {table} {saved}
echo {common.DONE}
.endc
.end
"""


def detector_run(setup, kit):
    stop = 0.3e-9 + len(SKEWS) * SKEW_PERIOD
    table = setup.dir / "detectors.txt"
    run_ngspice(detector_deck(setup, kit, stop, table.name), setup.dir / "detectors.sp")
    data = common.read_run(table, stop)
    t, half = data["time"], setup.vdd / 2
    refs = measure.crossings(t, data["v(ref)"], half)
    if refs.size != len(SKEWS):
        raise BenchError(f"the detector run shows {refs.size} reference edges, not {len(SKEWS)}")
    charges, decisions, widths = [], [], []
    for index, start in enumerate(refs):
        end = start + SKEW_PERIOD
        begin = start - 0.1e-9
        # charge into vfine over the cycle, and early just before the next edge
        charges.append(-measure.average_power(t, data["i(vpin)"], 1.0, begin, begin + SKEW_PERIOD) * SKEW_PERIOD)
        decisions.append(int(np.interp(end - 0.1e-9, t, data["v(early)"]) > half))
        inside = (t >= begin) & (t <= begin + SKEW_PERIOD)
        rises = measure.crossings(t[inside], data["v(up)"][inside], half)
        falls = measure.crossings(t[inside], data["v(up)"][inside], half, "fall")
        widths.append(float(falls[0] - rises[0]) if rises.size and falls.size and falls[0] > rises[0] else math.nan)
    return detector_fit(SKEWS, charges, decisions, widths)


def detector_fit(skews, charges, decisions, widths):
    """PFD zero, pump slope, reset pulse and the detector's threshold from a skew sweep.

    skews: div after ref. charges: net charge into vfine. decisions: early, 1 when div led."""
    skews, charges = np.asarray(skews, float), np.asarray(charges, float)
    if skews.size != charges.size or skews.size != len(decisions) or skews.size < 4:
        raise MeasureError("the skew sweep needs matching skews, charges and decisions")
    if np.any(np.diff(skews) <= 0):
        raise MeasureError("the skews must rise")
    slope, offset = np.polyfit(skews, charges, 1)
    if not slope > 0:
        raise MeasureError("the pump's charge does not rise with div's lag")
    zero = -offset / slope
    flips = [index for index in range(len(decisions) - 1) if decisions[index] != decisions[index + 1]]
    if decisions[0] != 1 or decisions[-1] != 0 or len(flips) != 1:
        raise MeasureError(f"the detector's decisions {list(decisions)} do not change once from early to late")
    threshold = 0.5 * (skews[flips[0]] + skews[flips[0] + 1])
    centre = int(np.argmin(np.abs(skews)))
    if not np.isfinite(widths[centre]):
        raise MeasureError("no up pulse at zero skew")
    return dict(zero=float(zero), slope=float(slope), threshold=float(threshold),
                step=float(skews[flips[0] + 1] - skews[flips[0]]), reset=float(widths[centre]))


# COLD START OF THE BIAS AND THE RING'S FEED

def feed_deck(setup, table):
    release = RESET_RELEASE + BIAS_WAIT
    saved = "v(pring) v(pfeed) i(vpin)"
    return f"""* cavquad bias and ring feed from power-up, ring stopped, {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
Vdd vdd 0 dc {{vdd}} pwl(0 0 {POWER_RAMP:.4g} {{vdd}})
Vsettle settle 0 dc {{vdd}} pwl(0 0 {POWER_RAMP:.4g} {{vdd}} {release:.6g} {{vdd}} {release + decks.CONTROL_EDGE:.6g} 0)
Vpin vring 0 0
{dac_lines.sources(CENTRE, setup.vdd)}
{chr(10).join(f"Vband{bit} band{bit} 0 {level * setup.vdd:.4g}" for bit, level in enumerate(decks.bits(DAC_BAND, 5)))}
xbias pbias nbias pring vcm vdd 0 bias
xidac {' '.join(dac_lines.NAMES)} pfeed vring vdd 0 idac
xvco band0 band1 band2 band3 band4 vcm vcm pring nbias settle pfeed vring ckp ckn vdd 0 vco
* trap stopped in the bias start-up during the supply ramp at tt
.options rshunt=1e10 method=gear
.control
op
let held = i(vpin)
print held
let settled = v(pfeed)
print settled
alter vsettle dc = 0
op
let free = i(vpin)
print free
alter vsettle dc = {setup.vdd:.4g}
set wr_singlescale
set wr_vecnames
save {saved}
tran 0.1n {release + FEED_RUN:.6g} 0 {FEED_STEP:.3g} uic
wrdata {table} {saved}
echo {common.DONE}
.endc
.end
"""


def feed_run(setup):
    """Feed current into a stopped ring from power-up, against its held operating point."""
    release = RESET_RELEASE + BIAS_WAIT
    table = setup.dir / "feed.txt"
    text = run_ngspice(feed_deck(setup, table.name), setup.dir / "feed.sp")
    found = {name: re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text) for name in ("held", "settled", "free")}
    if any(len(values) != 1 for values in found.values()):
        raise BenchError("the feed run did not print its held current, settled pfeed and free current once each")
    held, settled, free = (float(found[name][0]) for name in ("held", "settled", "free"))
    data = common.read_run(table, release + FEED_RUN)
    result = feed_fit(data["time"], data["i(vpin)"], release, held, free)
    result["start_offset"] = vco.start_offset(data["time"], data["v(pfeed)"], release, settled)
    return result


def feed_fit(t, current, release, held, free):
    """Feed current's change from its held value just after release and when settled, in A, and its time
    constant.

    The settled change is the operating point with settle low (free) less the held one, since the leakage
    drop settles over more than the run. One exponential towards free, fitted from FEED_SKIP after release,
    gives the time constant and the change just after release."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    if not held > 0 or not free > 0:
        raise MeasureError("the held or free feed current is not positive")
    if t.shape != current.shape or not np.all(np.isfinite(current)):
        raise MeasureError("the feed current is missing or not finite")
    if t[-1] < release + 3e-6:
        raise MeasureError("the feed run ends before the filter settles")
    start = release + FEED_SKIP
    x = np.linspace(0, t[-1] - start, FEED_POINTS)
    y = np.interp(x + start, t, current) - free
    result = dict(held=held, release=float(y[0]) + free - held, final=free - held, tau=1e-6)
    if np.max(np.abs(y)) < 1e-5 * held:
        # nothing to settle: the time constant cannot be seen and does not matter
        return result

    def best(taus):
        shapes = np.exp(-x[None, :] / taus[:, None])
        amplitudes = shapes @ y / np.sum(shapes ** 2, axis=1)
        residuals = np.sqrt(np.mean((y[None, :] - amplitudes[:, None] * shapes) ** 2, axis=1))
        index = int(np.argmin(residuals))
        return index, float(taus[index]), float(amplitudes[index]), float(residuals[index])

    index, tau, amplitude, residual = best(FEED_TAUS)
    if index in (0, FEED_TAUS.size - 1) or residual > 0.1 * abs(amplitude):
        raise MeasureError(f"the feed current does not settle like one time constant towards its free value "
                           f"(best {tau * 1e6:.3g} us, residual {residual / max(abs(amplitude), 1e-30):.2f} of the step)")
    _, tau, amplitude, residual = best(np.geomspace(FEED_TAUS[index - 1], FEED_TAUS[index + 1], 41))
    result.update(release=amplitude + free - held, tau=tau)
    return result


# DIVIDER HIGH TIME AT EVERY N

def divider_duties(setup, steps=DIVIDER_STEPS, method=DIVIDER_METHOD, moduli=MODULI):
    """div's duty at each N from one settled period each, driven by a clock at the ring's rate."""
    cycle = 1 / DIVIDER_FREQUENCY
    starts, windows, time = [], [], cycle / 4 + divider.START_CYCLES * cycle
    for modulus in moduli:
        starts.append(time if windows else 0.0)
        # one period to take the new modulus, then two whole periods
        end = time + (3 * modulus + 2) * cycle
        windows.append((modulus, time + (modulus + 1) * cycle, end))
        time = end
    stop = time
    text = divider.deck(setup, "divider", DIVIDER_FREQUENCY, moduli, stop)
    text = re.sub(r"(?m)^Vn(\d) .*\n^Rn\1 .*$", "", text)
    text = text.replace("* MODULUS", "* MODULUS\n" + "\n".join(divider.controls(setup.vdd, starts, moduli)))
    step = cycle / steps
    text, replaced = re.subn(r"(?m)^tran \S+ (\S+) 0 \S+$", f"tran {step / 2:.3g} \\1 0 {step:.3g}", text)
    if replaced != 1 or text.count("Vn0 ") != 1 or "method=trap" not in text:
        raise BenchError("the divider deck's modulus, transient or options lines were not found")
    text = text.replace("method=trap", f"method={method}")
    run_ngspice(text, setup.dir / "divider.sp")
    data = common.read_run(setup.dir / "divider.txt", stop)
    t, half = data["time"], setup.vdd / 2
    ck = measure.crossings(t, data["v(ck)"], half)
    rises = measure.crossings(t, data["v(div)"], half)
    falls = measure.crossings(t, data["v(div)"], half, "fall")
    return divider_fit(windows, ck, rises, falls)


def divider_fit(windows, ck, rises, falls):
    """Duty of the last whole period in each (modulus, begin, end) window; the count must equal N."""
    duties = {}
    for modulus, begin, end in windows:
        inside = rises[(rises >= begin) & (rises < end)]
        if inside.size < 2:
            raise MeasureError(f"divider at N = {modulus}: {inside.size} rising edges in its window")
        first, second = inside[-2], inside[-1]
        count = int(np.count_nonzero((ck >= first) & (ck < second)))
        if count != modulus:
            raise MeasureError(f"divider at N = {modulus} counted {count}")
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError(f"divider at N = {modulus}: {fall.size} falling edges in a period")
        duties[modulus] = float((fall[0] - first) / (second - first))
    return duties


# LANE: THE QUADRATURE BENCH'S CHARACTERISTIC AT 50% INPUT AND N = 16

def lane_run(setup):
    """The lane's trip points, delay-line copies, one lane run at the mid codes and the duty trim replayed on it,
    as the quadrature bench measures them, and the model's lane entries from them."""
    the_lane = lane.Lane(setup)
    trips = the_lane.trip_points(DETECTOR_MODULUS)
    points = the_lane.character(LANE_DUTY, DETECTOR_MODULUS)
    untrimmed = the_lane.run_lane("lane", LANE_DUTY, lane.MID_DCC, lane.MID_DLY, DETECTOR_MODULUS)
    skews = the_lane.trim_skews(the_lane.last_table, DETECTOR_MODULUS)
    skew_table, theta_table = qgen.model_tables(skews, points, untrimmed)
    report = dict(trips=trips, points=points, skews=skews, untrimmed=untrimmed, fallbacks=the_lane.fallbacks)
    return lane_fit(skew_table, theta_table, trips, untrimmed["rise_errors"]), report


def two_slopes(table, name):
    """Value at code 32 and the slope a code below and above it, of a 64-entry table that must be linear on
    each side of 32."""
    values = np.asarray(table, float)
    if values.shape != (64,) or not np.all(np.isfinite(values)):
        raise MeasureError(f"the {name} table needs 64 finite values")
    low = (values[32] - values[0]) / 32
    high = (values[63] - values[32]) / 31
    codes = np.arange(64)
    rebuilt = values[32] + np.where(codes < 32, low, high) * (codes - 32)
    if np.max(np.abs(rebuilt - values)) > 1e-9:
        raise MeasureError(f"the {name} table is not linear on each side of code 32")
    return float(values[32]), float(low), float(high)


def lane_fit(skew_table, theta_table, trips, rise_errors):
    """The model's lane entries, in degrees: the skew against dcc and theta against dly (value at 32 and a slope
    each side), the three trip points with the decision above each, and the ck90 to ck180 and ck270 to ck0
    spacings of the lane at the mid codes, which the trim leaves in place.

    skew_table, theta_table: qgen.model_tables. trips: Lane.trip_points. rise_errors: the four rising-edge
    spacings less 90 of that lane run."""
    fit = {}
    fit["skew_dcc32"], fit["skew_step_low"], fit["skew_step_high"] = two_slopes(skew_table, "skew")
    fit["theta_dly32"], fit["theta_step_low"], fit["theta_step_high"] = two_slopes(theta_table, "theta")
    for label, trip, above in (("chop0", "skew_trip0", "duty_above0"), ("chop1", "skew_trip1", "duty_above1"),
                               ("quad", "quad_trip", "quad_above")):
        try:
            level, decision = trips[label]
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"no trip point for {label}") from None
        if not math.isfinite(level) or decision not in (0, 1):
            raise MeasureError(f"the {label} trip point {level} with decision {decision} above it is unreadable")
        fit[trip], fit[above] = float(level), int(decision)
    errors = np.asarray(rise_errors, float)
    if errors.shape != (4,) or not np.all(np.isfinite(errors)) or abs(errors.sum()) > 1e-6:
        raise MeasureError("the lane's four spacing errors are missing or do not add up to one period")
    fit["spacing1"], fit["spacing3"] = 90 + float(errors[1]), 90 + float(errors[3])
    return fit


def lane_spacings(fit, dcc, dly):
    """The model's phase spacings at a pair of codes, degrees: ck0 to ck90, ck90 to ck180, ck180 to ck270, ck270
    to ck0, then ck1p to ck2p and ck2p to ck1n at the interpolators' input. Returns them with the skew and theta."""
    skew = fit["skew_dcc32"] + (dcc - 32) * (fit["skew_step_low"] if dcc < 32 else fit["skew_step_high"])
    theta = fit["theta_dly32"] + (dly - 32) * (fit["theta_step_low"] if dly < 32 else fit["theta_step_high"])
    pair = 360 - fit["spacing1"] - fit["spacing3"]
    spacings = [(pair + skew) / 2, fit["spacing1"], (pair - skew) / 2, fit["spacing3"], theta, 180 - theta]
    return spacings, skew, theta


# FIT

def write_fit(path, fit):
    lines = [f"band_hz {band} {value:.12e}" for band, value in enumerate(fit["band_hz"])]
    lines += [f"dac_rel {code} {value:.12e}" for code, value in enumerate(fit["dac_rel"])]
    for name in ("i_up", "i_dn", "vcm_shift", "div_duty"):
        lines += [f"{name} {modulus} {fit[name][modulus]:.12e}" for modulus in sorted(fit[name])]
    lane_names = [name for name in LANE_ENTRIES if name in fit]
    if lane_names and len(lane_names) != len(LANE_ENTRIES):
        raise BenchError(f"the fit holds {len(lane_names)} of the lane's {len(LANE_ENTRIES)} entries")
    for name in ("kf_rel", "rp", "cp2", "t_reset", "pfd_skew", "bb_offset", "bb_dead",
                 "feed_release", "feed_final", "feed_tau") + tuple(lane_names):
        value = fit[name]
        if not np.isfinite(value):
            raise BenchError(f"the fit's {name} is not finite")
        lines.append(f"{name} 0 {value:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def fit_corner(setup, moduli=MODULI, with_lane=True):
    """Every block measurement the model needs at this corner, and the fitted parameters, at each of moduli.

    Without the lane the fit serves only runs that never clock the lane's detectors; the model stops if the
    logic clocks them."""
    kit = setup.kit_cells(ROOT / "cells" / "pfd.sp")
    windows, release = ring_run(setup)
    at = {(one["band"], one["code"], one["offset"]): one for one in windows}
    centre = at[(DAC_BAND, CENTRE, 0.0)]
    scale = centre["f"] / at[(DAC_BAND, BAND_CODE, 0.0)]["f"]
    table, band_error = fit_bands([(band, at[(band, BAND_CODE, 0.0)]["f"] * scale) for band in FIT_BANDS + CHECK_BANDS])
    kf_rel = fit_kf(centre, at[(DAC_BAND, CENTRE, -FINE_STEP)], at[(DAC_BAND, CENTRE, FINE_STEP)])
    dac_windows = [at[(DAC_BAND, code, 0.0)] for code in sorted(DAC_CODES + (CENTRE,))]
    currents = dac_currents(setup, dac_windows)
    relative, slope = fit_dac(dac_windows, currents)

    pumps = pump_points(setup, moduli)
    shifts = fine_shifts(setup, centre["vring"], moduli)
    rp, cp2 = filter_values(setup)
    detectors = detector_run(setup, kit)
    feed = feed_run(setup)
    duties = divider_duties(setup, moduli=moduli)
    lane_entries, lane_report = lane_run(setup) if with_lane else ({}, None)

    # The charge slope of the skew run exceeds the pump's DC current (switching charge), so every
    # N's currents are scaled to it.
    pump = pumps[DETECTOR_MODULUS]
    dynamic = detectors["slope"] / (0.5 * (pump["up"] + pump["dn"]))
    # The model's PFD sets up late by this much, so that its zero of net charge falls where the
    # transistor pump's does, reset pulse and current mismatch included.
    skew = detectors["zero"] + detectors["reset"] * (pump["up"] - pump["dn"]) / pump["up"]
    lsb = centre["f"] * (relative[CENTRE + 64] - relative[CENTRE - 64]) / 128
    # the feed's current reaches vring like the DAC's, which sinks it, so one slope serves both
    fit = dict(band_hz=table, dac_rel=list(relative), kf_rel=kf_rel, rp=rp, cp2=cp2,
               i_up={m: pumps[m]["up"] * dynamic for m in moduli}, i_dn={m: pumps[m]["dn"] * dynamic for m in moduli},
               vcm_shift=shifts, div_duty=duties,
               t_reset=detectors["reset"], pfd_skew=skew, bb_offset=detectors["threshold"],
               bb_dead=0.0,
               feed_release=-slope * feed["release"] / centre["f"], feed_final=-slope * feed["final"] / centre["f"],
               feed_tau=feed["tau"], **lane_entries)
    report = dict(band_error=band_error, feed_offset=release, lsb_hz=lsb,
                  detectors=detectors, centre=centre, pumps=pumps, feed=feed, dynamic=dynamic, lane=lane_report)
    return fit, report


# MODEL RUNS

def compile_model(setup, name, modulus, warm=None):
    """The model and the logic for one N; warm holds band, code and gear for a start in lock."""
    sources = [str(ROOT / "model" / "cavquad_model.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    parameters = {"N0": modulus}
    if warm:
        parameters |= {"WARM": 1, "BAND0": warm["band"], "DAC0": warm["code"], "GEAR0": warm.get("gear", 3)}
    program = setup.dir / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "cavquad_model", "-o", str(program)]
    command += [f"-Pcavquad_model.{key}={value}" for key, value in parameters.items()] + sources
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the model: {done.stderr.strip()[:400]}")
    return program


def detector_jitter(path, corner):
    """The noise budget's jitter at the detector for a corner, in seconds, from its generated table."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            value = float(fields[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}: unreadable line {line!r}") from None
        if len(fields) != 2 or not 0 < value < 100:
            raise BenchError(f"{path}: unreadable line {line!r}")
        values[fields[0]] = value * 1e-12
    if corner not in values:
        raise BenchError(f"{path} gives no detector jitter at {corner}")
    return values[corner]


def run_model(setup, program, fit_path, name, cycles, sigma, extra=()):
    trace = setup.dir / f"{name}.trace"
    command = ["vvp", "-n", str(program), f"+fit={fit_path}", f"+trace={trace}", f"+cycles={cycles}",
               f"+sigma={sigma:.6e}", f"+seed={SEED}"] + list(extra)
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout or "Error" in done.stdout:
        raise BenchError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return read_trace(trace)


def read_trace(path):
    """Reference and div edges, state changes and the closing assertion counts of a model run."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the model trace {path}: {error}") from None
    refs, divs, states, release, end = [], [], [], None, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "r" and len(words) == 3:
                refs.append(float(words[2]))
            elif words[0] == "d" and len(words) == 2:
                divs.append(float(words[1]))
            elif words[0] == "s" and len(words) == 12:
                states.append(dict(t=float(words[1]), lock=words[2] == "1", lol=words[3] == "1", done=words[4] == "1",
                                   fail=words[5] == "1", state=int(words[6]), gear=int(words[7]), band=int(words[8]),
                                   dac=int(words[9]), dcc=int(words[10]), dly=int(words[11])))
            elif words[0] == "release" and len(words) == 2:
                release = float(words[1])
            elif words[0] == "end" and len(words) == 5:
                end = dict(order=int(words[1]), frozen=int(words[2]), lock=int(words[3]), t=float(words[4]))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
    if end is None:
        raise MeasureError(f"{path} has no closing line, so the run did not reach its end")
    return dict(refs=np.array(refs), divs=np.array(divs), states=states, release=release, end=end)


def lock_time(states, reset):
    """Time from reset release to lock with calibration done; None if it never comes or cal_fail rises."""
    if any(state["fail"] for state in states):
        return None
    for state in states:
        if state["lock"] and state["done"]:
            return state["t"] - reset
    return None


def lock_offset(fit, modulus):
    """The ring's relative frequency offset in lock from the enabled pump, against the pump off: its shift of
    the fine path and the net charge it leaves each cycle with div at the detector's threshold."""
    up, dn, reset = fit["i_up"][modulus], fit["i_dn"][modulus], fit["t_reset"]
    lag = fit["bb_offset"] - fit["pfd_skew"]
    charge = up * (lag + reset) - dn * reset if lag >= 0 else up * reset - dn * (reset - lag)
    return fit["kf_rel"] * (fit["vcm_shift"][modulus] + charge * fit["rp"] / T_REF)


def warm_state(fit, modulus):
    """Band the search keeps for N, and the DAC code with fraction that puts the ring on target in lock.

    In lock the detector holds div at its threshold, where the pump still leaves a net charge each
    cycle; the DAC carries the ring's offset from that charge, from the enabled pump's vcm shift and from
    the settled feed filter."""
    target = modulus * F_REF
    band = min(range(32), key=lambda one: abs(math.log(fit["band_hz"][one] / target)))
    offset = lock_offset(fit, modulus) + fit["feed_final"]
    needed = target / fit["band_hz"][band] - 1 - offset
    relative = np.asarray(fit["dac_rel"], float)
    index = int(np.clip(np.searchsorted(relative, needed) - 1, 0, 2046))
    share = (needed - relative[index]) / (relative[index + 1] - relative[index])
    if not 0 <= share <= 1:
        raise MeasureError(f"N = {modulus} needs a DAC code beyond the range at band {band}")
    return dict(band=band, code=index, fraction=float(share), gear=3)


def modulation_plan(sigma, sign=1):
    amplitude = sign * PM_AMPLITUDE * sigma
    lines, start = [], PM_SETTLE
    segments = []
    for bin_ in PM_BINS:
        lines.append(f"{start} {bin_ / PM_LENGTH * F_REF:.9e} {amplitude:.6e}")
        segments.append((start, bin_))
        start += PM_SKIP + PM_LENGTH
    return "\n".join(lines) + "\n", segments, start


def transfer(refs, divs, start, bin_, opposite=None, length=PM_LENGTH, skip=PM_SKIP):
    """Jitter transfer at one modulation bin: div's phase over the reference's, complex.

    refs: reference edges with cycle k at index k; the modulation of segment start is
    sin(2 pi bin (k - start) / length). opposite: (refs, divs) of a run with the same seed and the
    modulation's sign reversed, whose phases are subtracted first, so that the loop's own wander, common
    to both, drops out. The phases are taken against the ideal grid, less a straight line, and projected
    on the modulation with a Hann window over a whole number of its periods."""
    first = start + skip
    k = np.arange(first, first + length)
    grid = k * T_REF + T_REF / 2

    def phases(refs, divs):
        refs, divs = np.asarray(refs, float), np.asarray(divs, float)
        if refs.size < first + length:
            raise MeasureError(f"the run holds {refs.size} reference cycles, not the {first + length} needed")
        reference = refs[k] - grid
        return reference, reference + measure.edge_errors(refs[k], divs)

    reference, output = phases(refs, divs)
    if opposite is not None:
        other = phases(*opposite)
        reference, output = reference - other[0], output - other[1]
    # the window keeps the bang-bang path's slow wander out of the bin
    tone = np.exp(-2j * math.pi * bin_ * (k - start) / length) * np.hanning(length + 1)[:-1]
    projection = []
    for phase in (reference, output):
        phase = phase - np.polyval(np.polyfit(k - first, phase, 1), k - first)
        projection.append(np.sum(phase * tone))
    if abs(projection[0]) == 0:
        raise MeasureError("the reference carries no modulation at this bin")
    return projection[1] / projection[0]


def bandwidth(frequencies, gains_db):
    """First frequency, rising, where the gain falls through -3 dB, interpolated in log frequency."""
    frequencies, gains_db = np.asarray(frequencies, float), np.asarray(gains_db, float)
    if frequencies.size < 2 or frequencies.size != gains_db.size or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("a bandwidth needs two or more points at rising frequencies")
    if not np.all(np.isfinite(gains_db)):
        raise MeasureError("a gain is not finite")
    if gains_db[0] < -3:
        raise MeasureError("the gain is below -3 dB at the lowest frequency")
    below = np.nonzero(gains_db < -3)[0]
    if below.size == 0:
        raise MeasureError("the gain stays above -3 dB up to the highest frequency")
    high = below[0]
    low = high - 1
    share = (gains_db[low] + 3) / (gains_db[low] - gains_db[high])
    return float(math.exp(math.log(frequencies[low]) + share * math.log(frequencies[high] / frequencies[low])))


def peaking(gains_db):
    """Largest gain above 0 dB, or 0."""
    gains_db = np.asarray(gains_db, float)
    if gains_db.size == 0 or not np.all(np.isfinite(gains_db)):
        raise MeasureError("peaking needs finite gains")
    return max(0.0, float(np.max(gains_db)))


def response(setup, fit_path, fit, modulus, sigma):
    """Jitter transfer of the model started in lock at N, from two runs with the reference phase
    modulated in opposite senses and one seed."""
    warm = warm_state(fit, modulus)
    program = compile_model(setup, f"pm_n{modulus}", modulus, warm)
    runs = []
    for sign in (1, -1):
        plan, segments, cycles = modulation_plan(sigma, sign)
        name = f"pm_n{modulus}_{sigma * 1e15:.0f}fs_{'plus' if sign > 0 else 'minus'}"
        plan_path = setup.dir / f"{name}.plan"
        plan_path.write_text(plan)
        run = run_model(setup, program, fit_path, name, cycles, sigma,
                        [f"+pm={plan_path}", "+reset=0.1e-9", f"+fraction0={warm['fraction']:.6f}", "+feed_settled",
                         f"+phase0={fit['bb_offset']:.6e}"])
        # the pump must act and the accumulator track over every measured cycle
        left = [state for state in run["states"] if state["t"] > PM_SETTLE * T_REF and state["state"] not in TRACKING]
        if left:
            raise BenchError(f"N = {modulus}, sigma {sigma * 1e12:.2f} ps: the loop left tracking at "
                             f"{left[0]['t'] * 1e6:.3f} us (state {left[0]['state']}) during the modulated run")
        runs.append(run)
    points = [(bin_ / PM_LENGTH * F_REF, transfer(runs[0]["refs"], runs[0]["divs"], start, bin_,
                                                    (runs[1]["refs"], runs[1]["divs"])))
              for start, bin_ in segments]
    frequencies = [f for f, _ in points]
    gains = [20 * math.log10(abs(h)) for _, h in points]
    end = {key: runs[0]["end"][key] + runs[1]["end"][key] for key in ("order", "frozen", "lock")}
    return frequencies, gains, end


def cold_start(setup, fit_path, modulus, sigma):
    program = compile_model(setup, f"cold_n{modulus}", modulus)
    return run_model(setup, program, fit_path, f"cold_n{modulus}_{sigma * 1e15:.0f}fs", LOCK_CYCLES, sigma,
                     [f"+reset={RESET_RELEASE:.6e}"])


def trajectory(setup, fit_path, state, cycles, sigma=0.0):
    """Error at the detector in each reference cycle of the model started from a transistor run's state.

    state: modulus (N), band, code (DAC integer code), fraction (accumulator fraction, 0 to 1), fine
    (vfine - vcm, V), error (first div edge after the first reference edge, s), gear (3 tracks). The
    logic is released from reset at 0.1 ns, as in the transistor runs."""
    warm = dict(band=state["band"], code=state["code"], gear=state.get("gear", 3))
    program = compile_model(setup, "trajectory", state["modulus"], warm)
    run = run_model(setup, program, fit_path, "trajectory", cycles, sigma,
                    [f"+phase0={state['error']:.6e}", f"+v0={state['fine']:.6e}",
                     f"+fraction0={state.get('fraction', 0.0):.6f}", "+reset=0.1e-9", "+edges_only"])
    return measure.edge_errors(run["refs"], run["divs"])


# BENCH

def worst_bandwidth(values):
    """The bandwidth nearest either end of the 2 to 12 MHz row, by ratio."""
    values = list(values)
    if not values:
        raise MeasureError("no bandwidths to judge")
    return min(values, key=lambda value: min(value / 2e6, 12e6 / value))


def print_fit(fit, report):
    figure("feed_offset_mv", report["feed_offset"] * 1e3)
    figure("fit_band_error_pct", report["band_error"] * 100)
    for band in FIT_BANDS + CHECK_BANDS:
        figure(f"fit_band{band:02d}_ghz", fit["band_hz"][band] / 1e9)
    figure("fit_dac_lsb_khz", report["lsb_hz"] / 1e3)
    figure("fit_kf_ghz_per_v", fit["kf_rel"] * report["centre"]["f"] / 1e9)
    figure("fit_kf_rel_per_v", fit["kf_rel"])
    figure("fit_rp_ohm", fit["rp"])
    figure("fit_cp2_pf", fit["cp2"] * 1e12)
    for modulus in MODULI:
        up, dn = fit["i_up"][modulus], fit["i_dn"][modulus]
        figure(f"fit_icp_rp_v_n{modulus}", 0.5 * (up + dn) * fit["rp"])
        figure(f"fit_pump_mismatch_pct_n{modulus}", (up - dn) / (0.5 * (up + dn)) * 100)
        figure(f"fit_vcm_shift_mv_n{modulus}", fit["vcm_shift"][modulus] * 1e3)
        figure(f"fit_div_duty_pct_n{modulus}", fit["div_duty"][modulus] * 100)
        figure(f"fit_alpha_n{modulus}", fit["kf_rel"] * 0.5 * (up + dn) * fit["rp"])
    detectors = report["detectors"]
    figure("fit_pump_dynamic_ratio", report["dynamic"])
    figure("fit_pfd_zero_ps", detectors["zero"] * 1e12)
    figure("fit_pfd_reset_ps", detectors["reset"] * 1e12)
    figure("fit_bb_threshold_ps", detectors["threshold"] * 1e12)
    figure("fit_bb_step_ps", detectors["step"] * 1e12)
    figure("fit_pfd_to_bb_skew_ps", (detectors["zero"] - detectors["threshold"]) * 1e12)
    figure("fit_feed_release_pct", fit["feed_release"] * 100)
    figure("fit_feed_final_pct", fit["feed_final"] * 100)
    figure("fit_feed_tau_us", fit["feed_tau"] * 1e6)
    figure("feed_start_offset_mv", report["feed"]["start_offset"] * 1e3)
    figure("lane_fitted", 1)
    for name in LANE_ENTRIES:
        unit = "" if name.startswith(("duty_above", "quad_above")) else "_deg"
        figure(f"fit_{name}{unit}", fit[name])
    lane_report = report["lane"]
    figure("lane_skew_deg", lane_report["untrimmed"]["skew"])
    figure("lane_theta_deg", lane_report["untrimmed"]["theta"])
    figure("lane_qerr_deg", abs(lane.worst(lane_report["untrimmed"]["rise_errors"])))
    for code, skew in zip(lane.TRIM_CODES, lane_report["skews"]):
        print(f"lane: output phase buffers at dcc {code} on the replayed interpolator outputs, skew {skew:.3f} deg")
    for (_, dly), (duty, theta) in zip(lane.CHARACTER_CODES, lane_report["points"]):
        print(f"lane: delay-line copy at dly {dly}, theta {theta:.3f} deg, duty at the interpolator input {100 * duty:.3f} %")
    if lane_report["fallbacks"]:
        print(f"lane: runs that needed a fallback: {', '.join(lane_report['fallbacks'])}")


def main():
    setup = common.Setup("Real-number model: block fits at one corner, lock and jitter transfer at every N")
    fit, report = fit_corner(setup)
    print_fit(fit, report)
    if report["feed_offset"] > decks.FEED_LIMIT:
        raise BenchError(f"the feed filter was {report['feed_offset'] * 1e3:.3f} mV from pring when the ring was released")
    if report["feed"]["start_offset"] > decks.FEED_LIMIT:
        raise BenchError(f"from power-up the feed filter was {report['feed']['start_offset'] * 1e3:.3f} mV from its "
                         "settled level when settle fell")
    fit_path = setup.dir / "model_fit.txt"
    write_fit(fit_path, fit)
    print(f"model: the lane's skew, theta and detector trip points are the quadrature bench's, measured on transistors "
          f"(schematic) at {setup.corner}, {100 * LANE_DUTY:.0f}% input duty and N = {DETECTOR_MODULUS}; the skew is "
          f"taken at dly {lane.MID_DLY} for every dly")
    sigma_judged = detector_jitter(DETECTOR_JITTER, setup.corner)
    sigmas = (sigma_judged,) + OTHER_SIGMAS
    print(f"model: detector jitter {sigma_judged * 1e12:.2f} ps rms for every row, the noise budget's figure at the "
          f"detector at {setup.corner} ({DETECTOR_JITTER.relative_to(ROOT)}); the jitter transfer is also run at "
          f"{', '.join(f'{s * 1e12:.1f}' for s in OTHER_SIGMAS)} ps at N = {', '.join(map(str, SIGMA_MODULI))}")

    locks, bandwidths, peaks, failed = {}, {}, {}, []
    for modulus in MODULI:
        run = cold_start(setup, fit_path, modulus, sigma_judged)
        end = run["end"]
        locks[modulus] = lock_time(run["states"], RESET_RELEASE)
        if end["order"] or end["frozen"] or end["lock"]:
            locks[modulus] = None
        last = run["states"][-1]
        text = "none" if locks[modulus] is None else f"{locks[modulus] * 1e6:.3f} us"
        _, skew, theta = lane_spacings(fit, last["dcc"], last["dly"])
        print(f"model_n{modulus}: lock {text}, band {last['band']}, dac {last['dac']}, dcc {last['dcc']}, "
              f"dly {last['dly']} (skew {skew:+.3f} deg, theta {theta:.3f} deg), "
              f"cal_fail {int(any(state['fail'] for state in run['states']))}, assertions "
              f"{end['order']} phase order, {end['frozen']} frozen code, {end['lock']} lock losses")
        for state in run["states"]:
            print(f"model_n{modulus}_state: {state['t'] * 1e6:.3f} us, state {state['state']}, gear {state['gear']}, "
                  f"lock {int(state['lock'])}, lol {int(state['lol'])}, done {int(state['done'])}, "
                  f"fail {int(state['fail'])}, band {state['band']}, dac {state['dac']}")
        if locks[modulus] is None:
            failed.append(modulus)
        for sigma in OTHER_SIGMAS if modulus in SIGMA_MODULI else ():
            other = cold_start(setup, fit_path, modulus, sigma)
            time = lock_time(other["states"], RESET_RELEASE)
            held = not (other["end"]["order"] or other["end"]["frozen"] or other["end"]["lock"])
            text = "none" if time is None or not held else f"{time * 1e6:.3f} us"
            print(f"model_n{modulus}_s{sigma * 1e15:.0f}fs: lock {text}")
        for sigma in sigmas if modulus in SIGMA_MODULI else sigmas[:1]:
            frequencies, gains, end = response(setup, fit_path, fit, modulus, sigma)
            bw, peak = bandwidth(frequencies, gains), peaking(gains)
            tag = f"n{modulus}_s{sigma * 1e15:.0f}fs"
            figure(f"bw_mhz_{tag}", bw / 1e6)
            figure(f"peaking_db_{tag}", peak)
            print(f"model_transfer_{tag}: " + ", ".join(f"{f / 1e6:.2f} MHz {g:+.2f} dB" for f, g in zip(frequencies, gains)))
            print(f"model_transfer_{tag}: assertions {end['order']} phase order, {end['frozen']} frozen code, "
                  f"{end['lock']} lock losses")
            if sigma == sigma_judged:
                bandwidths[modulus], peaks[modulus] = bw, peak

    figure("sigma_ps", sigma_judged * 1e12)
    figure("bw_mhz", worst_bandwidth(bandwidths.values()) / 1e6)
    figure("bw_mhz_min", min(bandwidths.values()) / 1e6)
    figure("bw_mhz_max", max(bandwidths.values()) / 1e6)
    figure("peaking_db", max(peaks.values()))
    if failed:
        text = (f"model: no held lock with calibration done and no cal_fail within {LOCK_CYCLES * T_REF * 1e6:.0f} us at "
                f"N = {', '.join(map(str, failed))}; lock_us is given as that run length")
        print(text)
        print(text, file=sys.stderr)
        figure("lock_us", LOCK_CYCLES * T_REF * 1e6)
    else:
        figure("lock_us", max(locks.values()) * 1e6)
    figure("cpu_s", common.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
