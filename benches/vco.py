#!/usr/bin/env python3

import os
import resource
import sys

import numpy as np

import common
import dac_lines
import header as corner_header
import measure
from common import BenchError, figure, run_ngspice
from measure import MeasureError

BANDS = 32
DAC_FULL = dac_lines.FULL
DAC_CENTRE = 1024
CENTRE_LINE = dac_lines.UNARY_NAMES[(DAC_CENTRE >> dac_lines.BINARY_BITS) - 1]  # the top line set at the centre
F_REF = 250e6
MODULI = range(13, 20)
TARGETS = {modulus: modulus * F_REF for modulus in MODULI}
F_4GHZ = 16 * F_REF
COUNT_ERROR = 1 / 64  # one count of the search's 64-cycle window, as a share of the target
TEMPERATURES = (-40, 25, 125)
PROBE_BAND = 16
VFINE_STEP = 0.05
SUPPLY_STEP = 0.05

FEED_LIMIT = 0.1e-3  # |pfeed - settled pfeed| in every measured window
SETTLE_LIMIT = 0.05  # % between a window's measured period and the one before it
ZONE_MARGIN = 0.02  # error allowed in the predicted centres when choosing bands to measure
FIRST_SETTLE = 4  # periods after release
FINE_SETTLE = 6  # periods after a vfine step
VRING_SLOPE = 0.25e-3  # V/C, first guess of vring at another temperature
VRING_PER_SUPPLY = 0.25  # V/V, first guess of vring at the low supply (0.2 at ff to 0.44 at ss)

MAX_STEP = 2e-12  # trap at 2 ps reads a 4 GHz ring 0.03% slow against 1 ps, at 4 ps 0.13%
START_STEP = 4e-12
EDGE = 10e-12
CK_LOAD = 4e-15
DRIVE = 200  # ohms, as from a kit buffer
HYSTERESIS = 0.05  # V on ckp - ckn, for the sequencer's clock and for the edges measured here
SLOWEST = 1.5e9  # lowest ring frequency a run allows for before it gives up
# Shunts on every node for the feed's operating point, where the free ring can leave Newton without a
# solution (-40 C at tt, 125 C at ff). At 0.3 V and 1e11 ohm a shunt carries 3 pA at pfeed, under 2% of
# the gate leakage that the filter carries.
SHUNTS = (1e12, 1e11)

RAMP = 1e-9
RELEASE = 210e-9  # start from rest: settle falls where the logic releases it, after its bias wait
START_RUN = 2.5e-9


# WINDOWS

def window(band, code, settle=1, fine=0):
    """One step of a run, held for settle ring periods and then measured over one more."""
    return dict(band=band, code=code, fine=fine, settle=settle)


def band_settle(previous, band):
    """Ring periods to skip after a band change, from the capacitance switched (in band steps).

    A carry such as 15 to 16 switches 31 units on and off at once and needs several periods."""
    switched = previous ^ band
    return 1 if switched <= 3 else 2 if switched <= 7 else 3 if switched <= 15 else 4


def sweep(bands, code):
    """Windows over bands in rising order at one code."""
    order = sorted(bands)
    plan = [window(order[0], code, FIRST_SETTLE)]
    return plan + [window(band, code, band_settle(previous, band)) for previous, band in zip(order, order[1:])]


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def state_table(plan):
    """d_state lines: each window for settle + 1 ring periods, then a final state that raises done."""
    def outputs(w, index, done):
        values = bits(w["band"], 5) + dac_lines.levels(w["code"]) + [int(w["fine"] > 0), int(w["fine"] < 0), index % 2, done]
        return " ".join(f"{value}s" for value in values)

    lines, state = [], 0
    for index, w in enumerate(plan):
        for _ in range(w["settle"] + 1):
            lines += [f"{state} {outputs(w, index, 0)} {level} -> {state + 1}" for level in (0, 1)]
            state += 1
    lines += [f"{state} {outputs(plan[-1], len(plan) - 1, 1)} {level} -> {state}" for level in (0, 1)]
    return "\n".join(lines) + "\n"


# EDGES AND WINDOWS

def ring_edges(t, v, band=HYSTERESIS):
    """Rising zero crossings of v, each counted only when v then passes +band after it was last below -band,
    as the sequencer's clock bridge sees them."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value columns differ in length or hold under two points")
    zeros = measure.crossings(t, v, 0.0, "rise")
    events = sorted([(time, 1) for time in measure.crossings(t, v, band, "rise")]
                    + [(time, -1) for time in measure.crossings(t, v, -band, "fall")])
    armed = t[0] if v[0] < -band else None
    edges = []
    for time, kind in events:
        if kind < 0:
            armed = time
        elif armed is not None:
            before = zeros[(zeros >= armed) & (zeros <= time)]
            if before.size:
                edges.append(before[-1])
            armed = None
    return np.array(edges)


def window_edges(edges, boundaries, plan):
    """For each window, the ring edges of its last two periods.

    boundaries holds, for every window, the time at which the sequencer left it (a marker toggle, or done
    for the last). The sequencer moves on at a ring edge, so each window closes on the last edge before its
    boundary, and every window after the first spans exactly settle + 1 periods."""
    edges, boundaries = np.asarray(edges, float), np.asarray(boundaries, float)
    if boundaries.size != len(plan):
        raise MeasureError(f"the sequencer ran {boundaries.size} of {len(plan)} windows")
    if np.any(np.diff(boundaries) <= 0):
        raise MeasureError("the window boundaries do not rise in time")
    closing = np.searchsorted(edges, boundaries) - 1
    spans = []
    for index, (last, w) in enumerate(zip(closing, plan)):
        if index > 0 and last - closing[index - 1] != w["settle"] + 1:
            raise MeasureError(f"window {index} spans {last - closing[index - 1]} ring periods, not {w['settle'] + 1}")
        if last < 2:
            raise MeasureError(f"window {index} closes before two whole periods")
        spans.append(edges[last - 2:last + 1])
    return spans


def period_figures(span):
    """Frequency of the last period of three edges, and its change from the period before in %."""
    span = np.asarray(span, float)
    if span.size != 3:
        raise MeasureError(f"a window's figures need three edges, not {span.size}")
    periods = np.diff(span)
    if np.any(periods <= 0):
        raise MeasureError("the edges do not rise in time")
    return 1 / periods[1], abs(periods[1] / periods[0] - 1) * 100


def decoded(table, at, vdd):
    """Band and code class (0, centre or full) that the control pins hold at time at."""
    level = {name: np.interp(at, table["time"], table[f"v({name})"]) > vdd / 2
             for name in [f"band{bit}" for bit in range(5)] + ["dac0", CENTRE_LINE]}
    band = sum(1 << bit for bit in range(5) if level[f"band{bit}"])
    code = {(False, False): 0, (False, True): DAC_CENTRE, (True, True): DAC_FULL}.get((level["dac0"], level[CENTRE_LINE]))
    return band, code


# FIGURES

def overlap_pct(low, high):
    """Least overlap of band b with band b+1, in percent of band b's span."""
    values = [(high[b + 1] - low[b]) / (high[b] - low[b]) * 100 for b in range(len(low) - 1)]
    if any(high[b] <= low[b] for b in range(len(low))):
        raise BenchError("a band whose top code is not above its bottom code")
    return min(values)


def step_ratios(frequencies):
    """Frequency ratio of each band to the next, as a percent step."""
    return [(frequencies[b] / frequencies[b + 1] - 1) * 100 for b in range(len(frequencies) - 1)]


def worse_range(slowest, fastest):
    """The range over temperature: the highest of the slowest band's lows and the lowest of the fastest
    band's highs, each with the temperature that sets it. Both arguments map temperature to frequency."""
    if not slowest or not fastest:
        raise BenchError("no range measured")
    low_at = max(slowest, key=lambda temp: slowest[temp])
    high_at = min(fastest, key=lambda temp: fastest[temp])
    return slowest[low_at], low_at, fastest[high_at], high_at


def gain(x_low, x_high, f_low, f_high):
    """Frequency change per unit of x between two points."""
    if x_high == x_low:
        raise BenchError("a gain needs two different inputs")
    return (f_high - f_low) / (x_high - x_low)


def drift_pct(cold, hot):
    return (hot - cold) / (0.5 * (hot + cold)) * 100


class MissingBands(BenchError):
    """The search's choice depends on bands that were not measured."""

    def __init__(self, bands, temp=None):
        self.bands = sorted(set(bands))
        self.temp = temp
        where = "" if temp is None else f" at {temp:g} C"
        super().__init__(f"the band search needs bands {self.bands}{where} at the DAC centre, which were not measured")


def pick(centres, frequency):
    """The band that the search keeps for a ring whose count reads frequency: the nearest centre, the faster
    band on a tie. centres maps band to its frequency at the DAC centre and must hold both neighbours."""
    known = sorted(centres)
    values = [centres[band] for band in known]
    if any(later >= earlier for earlier, later in zip(values, values[1:])):
        raise BenchError("band centres do not fall with the band code, so the binary search cannot work")
    above = [band for band in known if centres[band] >= frequency]
    below = [band for band in known if centres[band] < frequency]
    if not above:
        if 0 not in centres:
            raise MissingBands([0])
        return 0
    if not below:
        if BANDS - 1 not in centres:
            raise MissingBands([BANDS - 1])
        return BANDS - 1
    faster, slower = above[-1], below[0]
    if slower != faster + 1:
        raise MissingBands([faster + 1, slower - 1])
    return faster if frequency - centres[slower] >= centres[faster] - frequency else slower


def search_bands(centres, target, error=COUNT_ERROR):
    """Every band the search can keep for target when its counts are off by up to one, either way."""
    fastest = pick(centres, target * (1 + error))
    slowest = pick(centres, target * (1 - error))
    return list(range(fastest, slowest + 1))


def room_pct(ends, band, target):
    """Room left in the DAC for target in band, in % of target, negative when target lies outside.

    ends maps a band to its (zero-code, full-scale) frequencies. One of the two may be None where only the
    end nearer the target was measured."""
    low, high = ends.get(band, (None, None))
    if low is None and high is None:
        raise BenchError(f"band {band} has no DAC end frequencies")
    if low is not None and high is not None and not high > low:
        raise BenchError(f"band {band}: its full-scale frequency is not above its zero-code frequency")
    rooms = [room for room in (None if low is None else target - low, None if high is None else high - target)
             if room is not None]
    return min(rooms) / target * 100


def cases(centres, targets=TARGETS):
    """Every (modulus, target, temperature the search runs at, band it can keep there)."""
    found = []
    for modulus, target in sorted(targets.items()):
        for picked_at in sorted(centres):
            try:
                bands = search_bands(centres[picked_at], target)
            except MissingBands as missing:
                raise MissingBands(missing.bands, picked_at) from None
            found += [(modulus, target, picked_at, band) for band in bands]
    return found


def track_room(centres, ends, targets=TARGETS):
    """Least DAC room over every target, temperature the search runs at, band it can keep there, and each
    other temperature, at which that band is held frozen.

    centres and ends map each temperature to the band tables there. Returns the worst case and the worst
    for each target."""
    if not targets or len(centres) < 2:
        raise BenchError("no target, or fewer than two temperatures to judge")
    if set(ends) != set(centres):
        raise BenchError("the centre and end tables are not at the same temperatures")
    worst, per_target = None, {}
    for modulus, target, picked_at, band in cases(centres, targets):
        for room_at in sorted(ends):
            if room_at == picked_at:
                continue
            room = room_pct(ends[room_at], band, target)
            case = dict(room=room, modulus=modulus, band=band, picked_at=picked_at, room_at=room_at)
            if worst is None or room < worst["room"]:
                worst = case
            if modulus not in per_target or room < per_target[modulus]["room"]:
                per_target[modulus] = case
    return worst, per_target


def end_codes(targets_by_band, centres, measured_margin=0.02, predicted_margin=0.04):
    """DAC codes to measure for each band at one temperature: only the end nearer every target that can
    keep the band where its centre lies clearly to one side of them all, else both.

    targets_by_band maps a band to the targets it is held for. centres maps a band to its centre at this
    temperature and whether that centre was measured (else predicted, with the wider margin)."""
    codes = {}
    for band, targets in targets_by_band.items():
        if band not in centres:
            raise MissingBands([band])
        centre, measured = centres[band]
        margin = measured_margin if measured else predicted_margin
        wanted = set()
        for target in targets:
            if target < centre * (1 - margin):
                wanted.add(0)
            elif target > centre * (1 + margin):
                wanted.add(DAC_FULL)
            else:
                wanted.update((0, DAC_FULL))
        codes[band] = wanted
    return codes


def needed_centres(centres, targets=TARGETS):
    """Bands the search's choice depends on that centres does not hold yet."""
    missing = set()
    for target in targets.values():
        for frequency in (target * (1 + COUNT_ERROR), target * (1 - COUNT_ERROR)):
            try:
                pick(centres, frequency)
            except MissingBands as gap:
                missing.update(gap.bands)
    return sorted(band for band in missing if 0 <= band < BANDS)


def zone(predicted, targets=TARGETS, margin=ZONE_MARGIN):
    """Bands whose predicted centre lies near any target, with one more on each side of each target."""
    chosen = set()
    order = sorted(predicted)
    for target in targets.values():
        top, bottom = target * (1 + COUNT_ERROR + margin), target * (1 - COUNT_ERROR - margin)
        inside = [band for band in order if bottom <= predicted[band] <= top]
        faster = [band for band in order if predicted[band] > top]
        slower = [band for band in order if predicted[band] < bottom]
        chosen.update(inside + faster[-1:] + slower[:1])
    return sorted(chosen)


def start_offset(t, pfeed, release, settled):
    """How far pfeed was from its settled source (pring with settle low, from an operating point) when settle
    fell, in V. pring itself is compared settled, since at release it still carries the filter's pull."""
    t, pfeed = np.asarray(t, float), np.asarray(pfeed, float)
    if t.shape != pfeed.shape or t.size < 2 or not np.all(np.isfinite(pfeed)):
        raise MeasureError("the start run's pfeed is missing or not finite")
    if not np.isfinite(settled):
        raise MeasureError("the settled pring is not a number")
    if not t[0] <= release <= t[-1]:
        raise MeasureError(f"the release at {release * 1e9:g} ns lies outside the start run")
    return abs(float(np.interp(release, t, pfeed)) - settled)


def release_error(offsets, vrings, preset):
    """The feed error that the release itself leaves, and the share of vring's moves that pfeed follows.

    offsets and vrings are the windows' pfeed error and vring in a run whose windows differ in DAC code,
    the first starting at release from vring = preset. The later windows give the coupling (the feed
    device's gate-drain capacitance), which takes the preset's own error out of the first window."""
    offsets, vrings = np.asarray(offsets, float), np.asarray(vrings, float)
    if offsets.size < 2 or offsets.shape != vrings.shape or np.ptp(vrings) == 0:
        raise BenchError("the release error needs windows at two or more vring levels")
    coupling = np.polyfit(vrings, offsets, 1)[0]
    return offsets[0] - coupling * (vrings[0] - preset), coupling


def temperature_tag(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


def probe_level(probe):
    """Mean of the logarithms of the probe band's two DAC ends."""
    return float(np.sqrt(probe["f"][0] * probe["f"][DAC_FULL]))


def predicted_centres(ends, centres, ratio, skew):
    """Centres at the DAC centre, from measured ones where there are any, else from the mean of the ends'
    logarithms times skew, all scaled by ratio."""
    predicted = {band: value * ratio for band, value in centres.items()}
    for band, pair in ends.items():
        predicted.setdefault(band, float(np.sqrt(pair[0] * pair[1])) * skew * ratio)
    return predicted


# BENCH

class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.vdd = setup.vdd
        text = setup.netlist.read_text().lower()
        for cell in ("vco", "idac", "outbuf", "bias"):
            if f".subckt {cell} " not in text:
                raise BenchError(f"the netlist has no subcircuit {cell}")
        if setup.under_signoff:
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        else:
            self.temp = float(corner_header.CORNERS[setup.corner][2])
        self.runs = []
        (setup.dir / "cpu.txt").write_text("")
        (setup.dir / "windows.txt").write_text("run window band code fine f_ghz change_pct feed_error_mv vring_v\n")
        self.feed_errors = []
        self.settle_errors = []

    def blocks(self, temp, supply):
        lines = [f'.include "{self.setup.header}"', f'.include "{self.setup.netlist}"', f".temp {temp:g}",
                 f"Vdd vdd 0 {supply}",
                 "Vmeter_vco vdd vdd_vco 0", "Vmeter_dac vdd vdd_dac 0", "Vmeter_buf vdd vdd_buf 0",
                 "Vmeter_bias vdd vdd_bias 0",
                 "Xbias pbias nbias pring vcm vdd_bias 0 bias",
                 "Xvco band0 band1 band2 band3 band4 vfine vcm pring nbias settle pfeed vring ckp ckn vdd_vco 0 vco",
                 "Xdac " + " ".join(dac_lines.NAMES) + " pfeed vring vdd_dac 0 idac",
                 "Xbuf ckp ckn ck vdd_buf 0 outbuf",
                 f"Cload ck 0 {CK_LOAD:g}"]
        lines += [f"Cw_{net} {net} 0 {{1f*wire*cscale}}" for net in ("pring", "nbias", "vcm", "pfeed", "vring",
                                                                      "ckp", "ckn", "ck", "vfine", "settle")]
        return lines

    def simulate(self, name, deck):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = run_ngspice("\n".join(deck) + "\n", self.setup.dir / f"{name}.sp")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.runs.append((name, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))
        with open(self.setup.dir / "cpu.txt", "a") as log:
            log.write(f"{name} {self.runs[-1][1]:.2f}\n")
        return text

    # FEED OPERATING POINT
    # With vring held at its running level and settle low, the filter resistor carries the feed device's
    # gate leakage, so the settled pfeed sits above pring. The ring's own state does not matter here.
    # Each point starts with no vectors, so a point that fails cannot print the one before it.

    def feed_point(self, name, temp, supply, vrings):
        """pring and the filter's leakage drop at each vring, retried once with a stronger shunt."""
        for attempt, shunt in enumerate(SHUNTS):
            run = name if attempt == 0 else f"{name}_shunt{attempt}"
            try:
                return self.feed_point_once(run, temp, supply, vrings, shunt)
            except BenchError as error:
                failure = error
        raise failure

    def feed_point_once(self, name, temp, supply, vrings, shunt):
        deck = [f"vco bench {name}"] + self.blocks(temp, supply) + [
            "Vforce vring 0 0.4", "Vsettle settle 0 0", "Vfine vfine vcm 0"]
        deck += [f"Vband{bit} band{bit} 0 0" for bit in range(5)]
        deck += [dac_lines.sources(DAC_CENTRE, supply)]
        deck += [f".options klu rshunt={shunt:g}", ".control"]
        for vring in vrings:
            deck += [f"alter vforce dc = {vring:.6f}", "destroy all", "op",
                     "let bias_uv = v(pring) * 1e6", "let leak_uv = (v(pfeed) - v(pring)) * 1e6",
                     "echo feed_point $&bias_uv $&leak_uv"]
        deck += [f"echo {common.DONE}", ".endc", ".end"]
        text = self.simulate(name, deck)
        values = [line.split()[1:] for line in text.splitlines() if line.startswith("feed_point ")]
        if len(values) != len(vrings) or any(len(value) != 2 for value in values):
            raise BenchError(f"{name}: {len(values)} of {len(vrings)} feed operating points were printed")
        try:
            bias = [float(value[0]) * 1e-6 for value in values]
            leak = [float(value[1]) * 1e-6 for value in values]
        except ValueError:
            raise BenchError(f"{name}: a feed operating point is not a number") from None
        return dict(pring=float(np.mean(bias)), leak=leak)

    # RELEASED RUNS
    # Every run below starts from an operating point with settle high, so the held ring has one DC state,
    # and releases the ring at 0. vring, pring and pfeed are preset there: vring to its running level, so the
    # feed device's gate-drain capacitance does not kick pfeed when the ring starts, and pfeed to its settled
    # level less the error that the release itself leaves (the settle edge and the held ring's current).
    # A d_state sequencer clocked by the ring steps the controls, so every window lasts a set number of periods.

    def released(self, name, temp, supply, plan, preset, leak, power=False):
        volts = self.vdd * supply
        total = sum(w["settle"] + 1 for w in plan)
        stop = total / SLOWEST + 2e-9
        (self.setup.dir / f"{name}.states").write_text(state_table(plan))
        pins = [f"band{bit}" for bit in range(5)] + dac_lines.NAMES
        outputs = pins + ["fine_up", "fine_down"]
        deck = [f"vco bench {name}"] + self.blocks(temp, volts)
        deck += [
            "Aclock [%vd(ckp ckn)] [ring_clock] ring_logic",
            f".model ring_logic adc_bridge(in_low={-HYSTERESIS} in_high={HYSTERESIS} rise_delay=1p fall_delay=1p)",
            "Vlow low 0 0",
            "Alow [low] [low_logic] low_logic_bridge",
            ".model low_logic_bridge adc_bridge(in_low=0.1 in_high=0.2 rise_delay=1p fall_delay=1p)",
            "Asequence [low_logic] ring_clock low_logic [" + " ".join(f"{pin}_state" for pin in outputs)
            + " marker_state done_state] sequence",
            f'.model sequence d_state(clk_delay=1p reset_delay=1p state_file="{name}.states" reset_state=0)',
            "Adrive [" + " ".join(f"{pin}_state" for pin in outputs) + " marker_state done_state] ["
            + " ".join(f"{pin}_drive" for pin in outputs) + " marker done] drive",
            f".model drive dac_bridge(out_low=0 out_high={volts:.6g} t_rise={EDGE:g} t_fall={EDGE:g})"]
        deck += [f"R{pin} {pin}_drive {pin} {DRIVE}" for pin in pins]
        deck += [f"Bfine vfine 0 v=v(vcm)+{VFINE_STEP / volts:.6g}*(v(fine_up_drive)-v(fine_down_drive))",
                 f"Vsettle settle_drive 0 pwl(0 {volts:.6g} {EDGE:g} 0)", f"Rsettle settle_drive settle {DRIVE}",
                 f".ic v(vring)={preset['vring']:.6f} v(pring)={preset['pring']:.7f} "
                 f"v(pfeed)={preset['pfeed']:.7f}",
                 f".tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}",
                 ".options method=trap klu"]
        vectors = ["v(ckp)", "v(ckn)", "v(marker)", "v(done)", "v(vring)", "v(pring)", "v(pfeed)",
                   "v(vfine)"] + [f"v({pin})" for pin in pins[:5] + ["dac0", CENTRE_LINE]]
        if power:
            vectors += [f"i(vmeter_{block})" for block in ("vco", "dac", "buf", "bias")]
        deck += [".control", "set wr_singlescale", "set wr_vecnames", f"stop when v(done) > {volts / 2:.4g}", "run",
                 f"wrdata {name}.txt " + " ".join(vectors), f"echo {common.DONE}", ".endc", ".end"]
        self.simulate(name, deck)

        table = measure.read_table(self.setup.dir / f"{name}.txt")
        t = table["time"]
        if table["v(done)"][-1] < volts / 2:
            if t[-1] >= stop * (1 - 1e-6):
                raise BenchError(f"{name}: the ring did not finish its {total} periods by {stop * 1e9:.1f} ns "
                                 f"(slower than {SLOWEST / 1e9:g} GHz, or stopped)")
            raise BenchError(f"{name}: ngspice stopped at {t[-1] * 1e9:.3f} ns, before the run's last window")
        edges = ring_edges(t, table["v(ckp)"] - table["v(ckn)"])
        toggles = np.sort(np.concatenate([measure.crossings(t, table["v(marker)"], volts / 2, edge)
                                          for edge in ("rise", "fall")]))
        done = measure.crossings(t, table["v(done)"], volts / 2, "rise")
        try:
            spans = window_edges(edges, np.concatenate([toggles, done[:1]]), plan)
        except MeasureError as error:
            raise BenchError(f"{name}: {error}") from None

        results = []
        for index, (w, span) in enumerate(zip(plan, spans)):
            frequency, change = period_figures(span)
            begin, end = span[1], span[2]
            inside = (t >= begin) & (t <= end)
            band, code = decoded(table, 0.5 * (begin + end), volts)
            if (band, code) != (w["band"], w["code"]):
                raise BenchError(f"{name}: window {index} held band {band}, code {code}, "
                                 f"not band {w['band']}, code {w['code']}")
            feed = float(np.mean(table["v(pfeed)"][inside] - table["v(pring)"][inside]))
            result = dict(w, f=frequency, change=change, feed_error=feed - leak,
                          vring=float(np.mean(table["v(vring)"][inside])),
                          vfine=float(np.mean(table["v(vfine)"][inside])))
            if power:
                result["power"] = {block: measure.average_power(t, -table[f"i(vmeter_{block})"], volts, begin, end)
                                   for block in ("vco", "dac", "buf", "bias")}
            results.append(result)
        with open(self.setup.dir / "windows.txt", "a") as log:
            for index, r in enumerate(results):
                log.write(f"{name} {index} {r['band']} {r['code']} {r['fine']} {r['f'] / 1e9:.6f} {r['change']:.4f} "
                          f"{r['feed_error'] * 1e3:+.4f} {r['vring']:.5f}\n")
        return results

    # PROBE
    # A short run at each temperature, released at code 0 and stepped to full scale, finds vring at both ends
    # of the DAC and the release error, from which every later run at that temperature takes its presets.

    def probe(self, temp, guess):
        tag = temperature_tag(temp)
        point = self.feed_point(f"feed_{tag}", temp, self.vdd, [guess])
        leak = point["leak"][0]
        preset = dict(vring=guess, pring=point["pring"], pfeed=point["pring"] + leak)
        plan = [window(PROBE_BAND, 0, FIRST_SETTLE), window(PROBE_BAND, DAC_FULL, 3)]
        results = self.released(f"probe_{tag}", temp, 1.0, plan, preset, leak)
        error, coupling = release_error([r["feed_error"] for r in results], [r["vring"] for r in results], guess)
        vrings = {0: results[0]["vring"], DAC_FULL: results[1]["vring"]}
        vrings[DAC_CENTRE] = 0.5 * (vrings[0] + vrings[DAC_FULL])
        settled = self.feed_point(f"feed_{tag}_codes", temp, self.vdd, list(vrings.values()))
        return dict(temp=temp, vring=vrings, pring=settled["pring"], error=error, coupling=coupling,
                    leak=dict(zip(vrings, settled["leak"])), f={r["code"]: r["f"] for r in results})

    def table_run(self, name, temp, probe, plan, supply=1.0, power=False, vring=None):
        """A released run at one code, run again once from the vring it found if its feed was not settled."""
        code = plan[0]["code"]
        if vring is None:
            vring = probe["vring"][code] + VRING_PER_SUPPLY * (supply - 1) * self.vdd
        if supply == 1.0:
            pring, leak = probe["pring"], probe["leak"][code]
        else:
            point = self.feed_point(f"feed_{name}", temp, self.vdd * supply, [vring])
            pring, leak = point["pring"], point["leak"][0]
        for attempt in range(2):
            preset = dict(vring=vring, pring=pring, pfeed=pring + leak - probe["error"])
            run = name if attempt == 0 else f"{name}_again"
            results = self.released(run, temp, supply, plan, preset, leak, power)
            worst = max(abs(r["feed_error"]) for r in results if r["fine"] == 0)
            if worst <= FEED_LIMIT or attempt == 1:
                break
            vring = results[0]["vring"]
            point = self.feed_point(f"feed_{name}_again", temp, self.vdd * supply, [vring])
            pring, leak = point["pring"], point["leak"][0]
        for index, result in enumerate(results):
            if result["settle"] > 1:
                self.settle_errors.append((result["change"], run, index))
            if result["fine"] == 0:
                self.feed_errors.append((abs(result["feed_error"]), run, index))
        return results

    # START FROM REST

    def start_from_rest(self):
        """Supply from 0 with settle held, then released: the ring must start and the buffer must toggle."""
        vdd = self.vdd
        stop = RELEASE + START_RUN
        ramp = f"pwl(0 0 {RAMP:g} {vdd})"
        deck = ["vco bench start"] + self.blocks(self.temp, ramp)
        deck += [f"Vband{bit} band{bit}_drive 0 {ramp if level else 0}"
                 for bit, level in enumerate(bits(PROBE_BAND, 5))]
        deck += [f"V{name} {name}_drive 0 0" for name in dac_lines.NAMES]
        deck += [f"R{pin} {pin}_drive {pin} {DRIVE}" for pin in [f"band{bit}" for bit in range(5)] + dac_lines.NAMES]
        deck += ["Vfine vfine vcm 0",
                 f"Vsettle settle_drive 0 pwl(0 0 {RAMP:g} {vdd} {RELEASE:g} {vdd} {RELEASE + EDGE:g} 0)",
                 f"Rsettle settle_drive settle {DRIVE}",
                 f".tran {START_STEP:g} {stop + 1e-9:.6g} 0 {START_STEP:g} uic", ".options method=trap klu",
                 ".control", "set wr_singlescale", "set wr_vecnames", f"stop when time > {stop:.6g}", "run",
                 "wrdata start.txt v(ckp) v(ckn) v(ck) v(vring) v(pring) v(pfeed)",
                 f"echo {common.DONE}", ".endc", ".end"]
        self.simulate("start", deck)
        table = common.read_run(self.setup.dir / "start.txt", stop)
        t = table["time"]
        late = t >= RELEASE + 1e-9
        edges = ring_edges(t[late], table["v(ckp)"][late] - table["v(ckn)"][late])
        ck_edges = measure.crossings(t[late], table["v(ck)"][late], vdd / 2, "rise")
        vring = float(np.mean(table["v(vring)"][late]))
        frequency = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else 0.0
        swing = float(np.ptp(table["v(ckp)"][late]))
        ok = edges.size >= 3 and ck_edges.size >= 3 and 1e9 < frequency < 12e9 and swing > 0.6 * vring
        settled = self.feed_point("start_feed", self.temp, vdd, [vring])["pring"]
        feed = start_offset(t, table["v(pfeed)"], RELEASE, settled)
        return dict(ok=int(ok), f=frequency, vring=vring, feed=feed)


def main():
    setup = common.Setup("ring oscillator bench: band range over temperature, overlap, tracking room, fine gain, "
                         "pushing, drift and start-up")
    begun = common.cpu_seconds()
    bench = Bench(setup)
    corner_temp = bench.temp
    others = [temp for temp in TEMPERATURES if temp != corner_temp]
    temps = [corner_temp] + others
    tables = {temp: dict(centre={}, ends={}) for temp in temps}

    # START FROM REST
    start = bench.start_from_rest()
    figure("start_ok", start["ok"])
    figure("start_f_ghz", start["f"] / 1e9)
    figure("start_feed_offset_mv", start["feed"] * 1e3)
    if not start["ok"]:
        raise BenchError("the ring did not start from rest")
    if start["feed"] > FEED_LIMIT:
        raise BenchError(f"the start run released settle with pfeed {start['feed'] * 1e3:.3f} mV from its settled "
                         f"source, over the {FEED_LIMIT * 1e3:g} mV allowed")

    # PROBES
    probes = {corner_temp: bench.probe(corner_temp, start["vring"])}
    for temp in others:
        probes[temp] = bench.probe(temp, probes[corner_temp]["vring"][0] + VRING_SLOPE * (temp - corner_temp))
    probe = probes[corner_temp]
    tag = temperature_tag(corner_temp)

    # BANDS AT THE CORNER
    low = {r["band"]: r["f"] for r in bench.table_run(f"low_{tag}", corner_temp, probe, sweep(range(BANDS), 0))}
    high = {r["band"]: r["f"] for r in bench.table_run(f"full_{tag}", corner_temp, probe,
                                                        sweep(range(BANDS), DAC_FULL))}
    low, high = [low[band] for band in range(BANDS)], [high[band] for band in range(BANDS)]
    tables[corner_temp]["ends"] = {band: (low[band], high[band]) for band in range(BANDS)}
    middle = [np.sqrt(a * b) for a, b in zip(low, high)]
    steps = step_ratios(middle)
    figure("overlap_pct", overlap_pct(low, high))
    figure("band_step_min_pct", min(steps))
    figure("band_step_max_pct", max(steps))
    for band in range(BANDS):
        figure(f"f_band{band:02d}_low_ghz", low[band] / 1e9)
        figure(f"f_band{band:02d}_high_ghz", high[band] / 1e9)

    # BAND ORDER
    # The search, and every figure that follows it, needs bands that slow down with the code. A bank out
    # of order already shows in the overlap above, and the rest is left unjudged, so its rows get no figure.
    in_order = all(later < earlier for earlier, later in zip(middle, middle[1:]))
    figure("band_order_ok", int(in_order))
    if not in_order:
        reversal = max((later / earlier - 1) * 100 for earlier, later in zip(middle, middle[1:]))
        figure("band_reversal_pct", reversal)
        print("note: the band centres do not fall with the band code, so the search, the range over "
              "temperature, the tracking room, Kf and drift are not measured")
        close(bench, begun, reversal)
        return

    # CENTRES AT EVERY TEMPERATURE, FINE GAIN AT THE CORNER
    # The corner's run ends with vfine steps on the band predicted nearest 4 GHz, and meters its supplies.
    predicted, skew, steps_run = {}, 1.0, None
    for temp in temps:
        table = tables[temp]
        ratio = probe_level(probes[temp]) / probe_level(probe)
        predicted[temp] = predicted_centres(tables[corner_temp]["ends"], tables[corner_temp]["centre"], ratio, skew)
        wanted = zone(predicted[temp])
        for attempt in range(3):
            if not wanted:
                break
            plan = sweep(wanted, DAC_CENTRE)
            fine = temp == corner_temp and attempt == 0
            if fine:
                guess = pick(predicted[temp], F_4GHZ)
                plan += [window(guess, DAC_CENTRE, max(FINE_SETTLE, band_settle(plan[-1]["band"], guess)), fine=1),
                         window(guess, DAC_CENTRE, FINE_SETTLE, fine=-1)]
            name = f"centre_{temperature_tag(temp)}" + (f"_more{attempt}" if attempt else "")
            results = bench.table_run(name, temp, probes[temp], plan, power=fine)
            table["centre"].update({r["band"]: r["f"] for r in results if r["fine"] == 0})
            if fine:
                steps_run = results
            wanted = needed_centres(table["centre"])
        if wanted:
            raise MissingBands(wanted, temp)
        if temp == corner_temp:
            skew = float(np.median([table["centre"][band] / middle[band] for band in table["centre"]]))

    # FINE GAIN, PUSHING AND POWER AT THE 4 GHZ BAND
    band4 = pick(tables[corner_temp]["centre"], F_4GHZ)
    if band4 != steps_run[-1]["band"]:
        steps_run = bench.table_run(f"band4_{tag}", corner_temp, probe,
                                    [window(band4, DAC_CENTRE, FIRST_SETTLE),
                                     window(band4, DAC_CENTRE, FINE_SETTLE, fine=1),
                                     window(band4, DAC_CENTRE, FINE_SETTLE, fine=-1)], power=True)
    centre = [r for r in steps_run if r["band"] == band4 and r["fine"] == 0][0]
    up, down = steps_run[-2:]
    supply_low = bench.table_run(f"band4_{tag}_supply_low", corner_temp, probe,
                                 [window(band4, DAC_CENTRE, FIRST_SETTLE)], supply=1 - SUPPLY_STEP)[0]
    supply_high = bench.table_run(f"band4_{tag}_supply_high", corner_temp, probe,
                                  [window(band4, DAC_CENTRE, FIRST_SETTLE)], supply=1 + SUPPLY_STEP,
                                  vring=2 * centre["vring"] - supply_low["vring"])[0]
    kf = gain(down["vfine"], up["vfine"], down["f"], up["f"])
    if kf <= 0:
        raise BenchError(f"raising vfine does not raise the frequency (Kf {kf:g} Hz/V)")
    pushing = gain((1 - SUPPLY_STEP) * bench.vdd, (1 + SUPPLY_STEP) * bench.vdd, supply_low["f"], supply_high["f"])
    lsb = (high[band4] - low[band4]) / DAC_FULL
    figure("kf_ghz_per_v", kf / 1e9)
    figure("pushing_ghz_per_v", pushing / 1e9)
    figure("supply_pct_low", (supply_low["f"] / centre["f"] - 1) * 100)
    figure("supply_pct_high", (supply_high["f"] / centre["f"] - 1) * 100)
    figure("band_4ghz", band4)
    figure("f_band_4ghz_centre_ghz", centre["f"] / 1e9)
    figure("dac_code_4ghz", DAC_CENTRE + (F_4GHZ - centre["f"]) / lsb)
    figure("dac_lsb_mhz", lsb / 1e6)
    figure("dac_span_pct", (high[band4] - low[band4]) / centre["f"] * 100)
    figure("vring_v", centre["vring"])
    figure("vfine_v", centre["vfine"])
    power = centre["power"]
    figure("ring_power_mw", power["vco"] * 1e3)
    figure("ring_current_ma", power["vco"] / bench.vdd * 1e3)
    figure("dac_power_mw", power["dac"] * 1e3)
    figure("outbuf_power_mw", power["buf"] * 1e3)
    figure("bias_power_mw", power["bias"] * 1e3)

    # DAC ENDS AT THE OTHER TEMPERATURES
    # Only bands that the search keeps at another temperature are needed here, and of those only the end
    # nearer the target where the band's centre lies clearly to one side of it.
    found = cases({temp: tables[temp]["centre"] for temp in temps})
    for temp in others:
        held = {}
        for _, target, picked_at, band in found:
            if picked_at != temp:
                held.setdefault(band, set()).add(target)
        here = {band: (tables[temp]["centre"][band], True) if band in tables[temp]["centre"]
                else (predicted[temp][band], False) for band in held}
        codes = end_codes(held, here)
        tag_here = temperature_tag(temp)
        lows = {r["band"]: r["f"] for r in bench.table_run(
            f"low_{tag_here}", temp, probes[temp], sweep({b for b in codes if 0 in codes[b]} | {BANDS - 1}, 0))}
        highs = {r["band"]: r["f"] for r in bench.table_run(
            f"full_{tag_here}", temp, probes[temp], sweep({b for b in codes if DAC_FULL in codes[b]} | {0}, DAC_FULL))}
        tables[temp]["ends"] = {band: (lows[band] if 0 in codes[band] else None,
                                       highs[band] if DAC_FULL in codes[band] else None) for band in codes}
        tables[temp]["slowest"], tables[temp]["fastest"] = lows[BANDS - 1], highs[0]
    tables[corner_temp]["slowest"], tables[corner_temp]["fastest"] = low[BANDS - 1], high[0]

    # RANGE OVER TEMPERATURE
    f_low, low_at, f_high, high_at = worse_range({temp: tables[temp]["slowest"] for temp in temps},
                                                 {temp: tables[temp]["fastest"] for temp in temps})
    figure("f_low_ghz", f_low / 1e9)
    figure("f_high_ghz", f_high / 1e9)
    figure("f_low_temp_c", low_at)
    figure("f_high_temp_c", high_at)
    for temp in TEMPERATURES:
        figure(f"f_low_ghz_{temperature_tag(temp)}", tables[temp]["slowest"] / 1e9)
        figure(f"f_high_ghz_{temperature_tag(temp)}", tables[temp]["fastest"] / 1e9)

    # TRACKING ROOM
    worst, per_target = track_room({temp: tables[temp]["centre"] for temp in temps},
                                   {temp: tables[temp]["ends"] for temp in temps})
    figure("track_room_pct", worst["room"])
    figure("track_room_n", worst["modulus"])
    figure("track_room_band", worst["band"])
    figure("track_room_picked_c", worst["picked_at"])
    figure("track_room_at_c", worst["room_at"])
    for modulus, case in per_target.items():
        figure(f"track_room_pct_n{modulus}", case["room"])

    # DRIFT FROM -40 TO 125 C AT THE DAC CENTRE
    cold, hot = (tables[temp]["centre"] for temp in (TEMPERATURES[0], TEMPERATURES[-1]))
    drifts = {band: drift_pct(cold[band], hot[band]) for band in sorted(set(cold) & set(hot))}
    if not drifts:
        raise BenchError("no band was measured at its DAC centre at both ends of the temperature range")
    for band, value in drifts.items():
        figure(f"drift_pct_band{band:02d}", value)
    figure("drift_pct_max", max(abs(value) for value in drifts.values()))

    # FEED, SETTLING AND CPU
    for temp in TEMPERATURES:
        figure(f"feed_leak_mv_{temperature_tag(temp)}", probes[temp]["leak"][DAC_CENTRE] * 1e3)
    close(bench, begun)


def close(bench, begun, reversal=None):
    """Feed and settling figures of every window so far, the CPU time, and their limits.

    For a bank out of order, whose worst reversal is given in %, a window that moved by less than a tenth
    of that reversal cannot change the verdict, so it is noted rather than failed."""
    feed, feed_run, feed_window = max(bench.feed_errors)
    change, change_run, change_window = max(bench.settle_errors)
    figure("feed_offset_mv", feed * 1e3)
    figure("window_change_pct", change)
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("runs", len(bench.runs))
    figure("ngspice_cpu_s", children.ru_utime + children.ru_stime)
    figure("python_cpu_s", own.ru_utime + own.ru_stime)
    figure("cpu_s", common.cpu_seconds() - begun)
    if feed > FEED_LIMIT:
        raise BenchError(f"{feed_run}: pfeed sat {feed * 1e3:.3f} mV from its settled level in window {feed_window}, "
                         f"over the {FEED_LIMIT * 1e3:g} mV allowed")
    if change > SETTLE_LIMIT and reversal is not None and change < 0.1 * reversal:
        print(f"note: {change_run} moved {change:.3f}% in window {change_window}, over the {SETTLE_LIMIT:g}% "
              f"allowed but under a tenth of the bands' {reversal:.1f}% reversal")
    elif change > SETTLE_LIMIT:
        raise BenchError(f"{change_run}: the ring moved {change:.3f}% between the last two periods of window "
                         f"{change_window}, over the {SETTLE_LIMIT:g}% allowed")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
