#!/usr/bin/env python3

import re
import resource
import sys
import time

import numpy as np

import common
import measure
from common import BenchError, figure, run_ngspice
from measure import MeasureError

BANDS = 32
DAC_FULL = 2047
DAC_CENTRE = 1024
F_TARGET = 4e9
VFINE_STEP = 0.05
COLD, HOT = -40, 125
DRIFT_BANDS = [0, 4, 8, 12, 16, 20, 24, 28, 31]

MAX_STEP = 2e-12
EDGE = 10e-12
SKIP = 0.35e-9  # edges ignored at the start of each window
SETTLE_EXTRA = 0.6e-9  # added after a DAC or vfine change, for vring to settle
SUPPLY_SETTLE = 3e-9  # added after a supply step, for the bias to follow
FIRST_SETTLE = 3e-9  # added to the first window of a run, for the AC-coupled buffer to centre
CK_LOAD = 4e-15

RAMP = 1e-9  # supply ramp from rest
RELEASE = 12e-9  # settle falls here, after the bias (about 9 ns) and the feed filter have settled


# DECK

def window(band, code, offset=0.0, settled=True, slowest=None, supply=1.0, first=False):
    """One step of a sweep, long enough for four rising edges of ck even well below the band's usual frequency."""
    if slowest is None:
        slowest = 3.6e9 * 0.972 ** band
    skip = SKIP + (0 if settled else SETTLE_EXTRA) + (SUPPLY_SETTLE if supply != 1.0 else 0) + (FIRST_SETTLE if first else 0)
    return dict(band=band, code=code, offset=offset, supply=supply, skip=skip, length=skip + 3.3 / slowest)


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def pwl(levels, starts):
    """A piecewise-linear source text holding levels[i] from starts[i], with EDGE-long transitions."""
    points = [(0.0, 0.0), (RAMP, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        if level != points[-1][1]:
            points += [(start, points[-1][1]), (start + EDGE, level)]
    return "pwl(" + " ".join(f"{t:.7g} {v:.6g}" for t, v in points) + ")"


class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.vdd = setup.vdd
        text = setup.netlist.read_text()
        self.real_bias = re.search(r"(?im)^\.subckt\s+bias\s", text) is not None
        for cell in ("vco", "idac", "outbuf"):
            if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
                raise BenchError(f"the netlist has no subcircuit {cell}")
        self.cpu = 0.0

    def common_part(self, temp, supply):
        """Supply, bias and blocks. The supply ramps from 0 and every node starts at 0."""
        vdd = self.vdd
        lines = [f'.include "{self.setup.header}"', f'.include "{self.setup.netlist}"']
        if temp is not None:
            lines.append(f".temp {temp}")

        # supply, metered per block
        lines.append(f"Vdd vdd 0 {supply}")
        lines += ["Vmeter_vco vdd vdd_vco 0", "Vmeter_dac vdd vdd_dac 0", "Vmeter_buf vdd vdd_buf 0",
                  "Vmeter_bias vdd vdd_bias 0"]

        # bias
        if self.real_bias:
            lines.append("Xbias pbias nbias vcm vdd_bias 0 bias")
        else:
            # eight unit sources in one diode, as the bias cell drives pbias
            lines += [f"Ibias pbias 0 pwl(0 0 {RAMP:g} 80u)", "Nbias pbias pbias vdd_bias vdd_bias pmos_lvt l=40n nfin=16",
                      f"Vcm vcm 0 pwl(0 0 {RAMP:g} {vdd / 2})"]

        # blocks
        lines += ["Xvco band0 band1 band2 band3 band4 vfine pbias settle vring ckp ckn vdd_vco 0 vco",
                  "Xdac " + " ".join(f"dac{bit}" for bit in range(11)) + " pbias vring vdd_dac 0 idac",
                  "Xbuf ckp ckn ck vdd_buf 0 outbuf",
                  f"Cload ck 0 {CK_LOAD:g}"]
        for net in ("pbias", "vring", "ckp", "ckn", "ck", "vfine", "settle"):
            lines.append(f"Cw_{net} {net} 0 {{1f*wire*cscale}}")
        return lines

    def controls(self, bands, codes, offsets, starts):
        """Logic-level controls through 200 ohm, as from kit buffers, and vfine about vcm.

        Each level rises with the supply, and settle is held high until the first window."""
        lines = []
        for bit in range(5):
            levels = [self.vdd * bits(band, 5)[bit] for band in bands]
            lines += [f"Vband{bit} band{bit}_drive 0 {pwl(levels, starts)}", f"Rband{bit} band{bit}_drive band{bit} 200"]
        for bit in range(11):
            levels = [self.vdd * bits(code, 11)[bit] for code in codes]
            lines += [f"Vdac{bit} dac{bit}_drive 0 {pwl(levels, starts)}", f"Rdac{bit} dac{bit}_drive dac{bit} 200"]
        lines += [f"Voffset vfine_offset 0 {pwl(offsets, starts)}", "Efine vfine vfine_offset vcm 0 1",
                  f"Vsettle settle_drive 0 pwl(0 0 {RAMP:g} {self.vdd} {RELEASE:g} {self.vdd} {RELEASE + EDGE:g} 0)",
                  "Rsettle settle_drive settle 200"]
        return lines

    def run(self, name, lines, stop, vectors):
        deck = [f"vco bench {name}"] + lines + [
            f".tran {MAX_STEP:g} {stop:.9g} 0 {MAX_STEP:g} uic",
            ".options method=trap",
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {name}.txt " + " ".join(vectors),
            f"echo {common.DONE}", ".endc", ".end", ""]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run_ngspice("\n".join(deck), self.setup.dir / f"{name}.sp")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        return measure.read_table(self.setup.dir / f"{name}.txt")

    def sweep(self, name, windows, temp=None):
        """From rest through a list of windows; the frequency of ck in each.

        The first window begins when settle falls, so its edges also show that the ring started."""
        starts = RELEASE + np.concatenate(([0.0], np.cumsum([w["length"] for w in windows])[:-1]))
        stop = starts[-1] + windows[-1]["length"]
        supply = pwl([self.vdd * w["supply"] for w in windows], starts)
        lines = self.common_part(temp, supply) + self.controls([w["band"] for w in windows], [w["code"] for w in windows],
                                                               [w["offset"] for w in windows], starts)
        table = self.run(name, lines, stop, ["v(ck)", "v(ckp)", "v(vring)", "v(vfine)", "v(pbias)", "i(vmeter_vco)",
                                             "i(vmeter_dac)", "i(vmeter_buf)", "i(vmeter_bias)"])
        t = table["time"]
        if t[-1] < stop * (1 - 1e-4):
            raise BenchError(f"{name} stopped at {t[-1]:g} s before {stop:g} s")
        results = []
        for start, window in zip(starts, windows):
            begin, end = start + window["skip"], min(start + window["length"], t[-1])
            inside = (t >= begin) & (t <= end)
            try:
                frequency = measure.frequency(t[inside], table["v(ck)"][inside], self.vdd / 2, begin)
            except MeasureError as error:
                raise BenchError(f"{name}: band {window['band']} code {window['code']} does not oscillate ({error})") from None
            swing = np.ptp(table["v(ckp)"][inside])
            duty = measure.duty(t[inside], table["v(ck)"][inside], self.vdd / 2, begin)
            # a meter's branch current is positive into its block, the opposite of a supply's
            power = {block: measure.average_power(t, -table[f"i(vmeter_{block})"], self.vdd, begin, end)
                     for block in ("vco", "dac", "buf", "bias")}
            results.append(dict(window, f=frequency, swing=swing, duty=duty, vring=float(np.mean(table["v(vring)"][inside])),
                                vfine=float(np.mean(table["v(vfine)"][inside])), power=power))
        return results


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


def main():
    setup = common.Setup("ring oscillator bench: band range, overlap, fine gain, drift and start-up")
    bench = Bench(setup)
    if not bench.real_bias:
        print("note: the netlist has no bias cell, so an ideal 8 x 10 uA stand-in makes pbias and an ideal source vcm")
    begun = time.process_time()

    # RANGE AT THE CORNER
    windows = []
    for band in range(BANDS):
        windows.append(window(band, 0, settled=band > 0, first=band == 0))
    for band in reversed(range(BANDS)):
        windows.append(window(band, DAC_FULL, settled=band < BANDS - 1))
    try:
        span = bench.sweep("range", windows)
    except BenchError:
        figure("start_ok", 0)
        raise
    low = [r["f"] for r in span[:BANDS]]
    high = [r["f"] for r in reversed(span[BANDS:])]

    # DRIFT OVER TEMPERATURE
    # The bias current rises steeply with temperature, so the cold windows allow for a ring
    # at a third of its frequency at the corner.
    cold = [r["f"] for r in bench.sweep("cold", [window(band, DAC_CENTRE, settled=band > 0, slowest=0.35 * low[band],
                                                        first=band == 0)
                                                 for band in DRIFT_BANDS], temp=COLD)]
    hot = [r["f"] for r in bench.sweep("hot", [window(band, DAC_CENTRE, settled=band > 0, slowest=0.8 * low[band],
                                                      first=band == 0)
                                               for band in DRIFT_BANDS], temp=HOT)]
    drift = [(h - c) / (0.5 * (h + c)) * 100 for h, c in zip(hot, cold)]

    # FINE GAIN AT THE BAND NEAREST 4 GHZ
    middle = [np.sqrt(a * b) for a, b in zip(low, high)]
    band4 = int(np.argmin([abs(np.log(m / F_TARGET)) for m in middle]))
    gain = bench.sweep("gain", [window(band4, DAC_CENTRE, offset, settled=False, first=offset == 0)
                                for offset in (0.0, -VFINE_STEP, VFINE_STEP)]
                       + [window(band4, DAC_CENTRE, supply=factor) for factor in (0.95, 1.05)])
    kf = (gain[2]["f"] - gain[1]["f"]) / (gain[2]["vfine"] - gain[1]["vfine"])
    if kf <= 0:
        raise BenchError(f"raising vfine does not raise the frequency (Kf {kf:g} Hz/V)")
    lsb = (high[band4] - low[band4]) / DAC_FULL
    code4 = DAC_CENTRE + (F_TARGET - gain[0]["f"]) / lsb

    # START-UP FROM REST, IN THE FIRST WINDOW OF THE RANGE RUN
    first = span[0]
    start_ok = int(first["swing"] > 0.6 * first["vring"] and 1e9 < first["f"] < 12e9)

    # FIGURES
    steps = step_ratios(middle)
    figure("f_low_ghz", low[BANDS - 1] / 1e9)
    figure("f_high_ghz", high[0] / 1e9)
    figure("overlap_pct", overlap_pct(low, high))
    figure("band_step_min_pct", min(steps))
    figure("band_step_max_pct", max(steps))
    figure("kf_ghz_per_v", kf / 1e9)
    figure("band_4ghz", band4)
    figure("dac_code_4ghz", code4)
    figure("f_band_4ghz_centre_ghz", gain[0]["f"] / 1e9)
    figure("supply_pct_low", (gain[3]["f"] / gain[0]["f"] - 1) * 100)
    figure("supply_pct_high", (gain[4]["f"] / gain[0]["f"] - 1) * 100)
    figure("dac_lsb_mhz", lsb / 1e6)
    figure("dac_span_pct", (high[band4] - low[band4]) / gain[0]["f"] * 100)
    figure("ck_duty_pct", gain[0]["duty"] * 100)
    figure("vring_v", gain[0]["vring"])
    figure("vfine_v", gain[0]["vfine"])
    power = gain[0]["power"]
    figure("ring_power_mw", power["vco"] * 1e3)
    figure("ring_current_ma", power["vco"] / bench.vdd * 1e3)
    figure("dac_power_mw", power["dac"] * 1e3)
    figure("outbuf_power_mw", power["buf"] * 1e3)
    figure("bias_power_mw", power["bias"] * 1e3)
    for band in range(BANDS):
        figure(f"f_band{band:02d}_low_ghz", low[band] / 1e9)
        figure(f"f_band{band:02d}_high_ghz", high[band] / 1e9)
    for band, value in zip(DRIFT_BANDS, drift):
        figure(f"drift_pct_band{band:02d}", value)
    figure("drift_pct_max", max(abs(d) for d in drift))
    figure("start_ok", start_ok)
    figure("cpu_s", bench.cpu)
    figure("python_cpu_s", time.process_time() - begun)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
