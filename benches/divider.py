#!/usr/bin/env python3

import sys

import numpy as np

import common
import measure
from common import BenchError, figure, run_ngspice
from measure import MeasureError

MODULI = list(range(13, 20))
F_LOW = 3e9
F_HIGH = {"ss": 6.5e9, "tt": 7.0e9, "ff": 7.5e9}  # above the ring's top at each corner, with margin
DELAY_N = 16

# The band search starts at band 16 (mid-range) with the DAC at its centre and steps to a faster band only
# after a slower one counted below the target, so with modulus N the ring stays at band 16 or within 8 bands
# (1.04^8 = 1.37) above N x 250 MHz, and acquisition stays within the DAC's span of the target. N = 13 to 16
# thus stay under 5.5 GHz, below the ring's top at every corner, while N = 17 to 19 can reach it.
MODULI_HIGH = [17, 18, 19]

PERIODS = 3  # output periods judged per modulus
START_CYCLES = 32  # the counter reaches its terminal state within 15 counts of two cycles from an unused state
MARGIN_CYCLES = 1

# The output period in which N changes is left out, because its count mixes both moduli. N changes as ck
# falls, half a cycle away from the rising edges at which the counter loads, and a load for N = 13 to 15
# opens its period one cycle later, so the periods from the first div edge a cycle after the change are clean.
SETTLE_CYCLES = 1

EDGE = 10e-12
CONTROL_EDGE = 20e-12
STEPS_PER_CYCLE = 50
MAX_STEP = 4e-12  # at 3 GHz and ff a 6.7 ps step stopped the run with a time step too small on ck

DIV_PINS = 1.5e-15  # flip-flop clock pin and comparator input
DIV_WIRE = 1e-15
DIV_CK_LOAD = 2e-15
CK_WIRE = 1e-15


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


# COUNTING

def _edges(values, name):
    try:
        edges = np.asarray(values, float)
    except (TypeError, ValueError):
        raise MeasureError(f"the {name} edges are not a list of times") from None
    if edges.ndim != 1 or edges.size == 0:
        raise MeasureError(f"no {name} edges")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"the {name} edges hold a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"the {name} edges do not rise in time")
    return edges


def period_counts(div_edges, ck_edges, begin, end, least=PERIODS):
    """Input rising edges in each whole output period between begin and end.

    The boundaries are div's rising edges, each period from one up to the next."""
    div = _edges(div_edges, "div")
    ck = _edges(ck_edges, "ck")
    if not begin < end:
        raise MeasureError("the counting window is empty")
    div = div[(div >= begin) & (div <= end)]
    if div.size < least + 1:
        raise MeasureError(f"{div.size} div edges between {begin:.4g} s and {end:.4g} s, "
                           f"so under {least} whole output periods")
    if ck[0] >= div[0] or ck[-1] < div[-1]:
        raise MeasureError("the ck edges do not span the div periods")
    return div, measure.counts(div, ck)


def miscounts(counts, modulus):
    """Output periods that do not hold exactly the modulus."""
    if len(counts) == 0:
        raise MeasureError("no periods to judge")
    return sum(1 for count in counts if count != modulus)


def delays(div_edges, ck_edges):
    """From each div rising edge back to the ck rising edge just before it."""
    div, ck = np.asarray(div_edges, float), np.asarray(ck_edges, float)
    index = np.searchsorted(ck, div) - 1
    if np.any(index < 0):
        raise MeasureError("a div edge comes before every ck edge")
    return div - ck[index]


# DECK

def plan(frequency, moduli):
    """Per modulus, the time N changes, the time counting begins and the end of its window."""
    cycle = 1 / frequency
    windows, time, previous = [], cycle / 4, None
    for modulus in moduli:
        wait = START_CYCLES if previous is None else SETTLE_CYCLES
        cycles = wait + max(previous or modulus, modulus) + PERIODS * modulus + MARGIN_CYCLES
        windows.append((time, time + wait * cycle, time + cycles * cycle))
        time += cycles * cycle
        previous = modulus
    return windows


def controls(vdd, starts, moduli):
    """The modulus lines from kit buffers, as static levels stepped at each window's start."""
    lines = []
    for bit in range(5):
        levels = [vdd * bits(modulus, 5)[bit] for modulus in moduli]
        points = [(0.0, levels[0])]
        for level, start in zip(levels[1:], starts[1:]):
            if level != points[-1][1]:
                points += [(start, points[-1][1]), (start + CONTROL_EDGE, level)]
        text = " ".join(f"{t:.7g} {v:.4g}" for t, v in points)
        lines += [f"Vn{bit} n{bit}_drive 0 pwl({text})", f"Rn{bit} n{bit}_drive n{bit} 200"]
    return lines


def deck(setup, name, frequency, moduli, stop):
    cycle = 1 / frequency
    high = cycle / 2 - EDGE
    step = min(MAX_STEP, cycle / STEPS_PER_CYCLE)
    starts = [start for start, _, _ in plan(frequency, moduli)]
    lines = [f"* divider bench, {name}, {frequency / 1e9:g} GHz",
             f'.include "{setup.header}"', f'.include "{setup.netlist}"',
             "Vdd vdd 0 {vdd}",
             "",
             "* INPUT CLOCK",
             f"Vck ck_src 0 PULSE(0 {{vdd}} {cycle / 4:.6g} {EDGE:g} {EDGE:g} {high:.6g} {cycle:.6g})",
             "Nmpck ck ck_src vdd vdd pmos_lvt l=20n nfin=6",
             "Nmnck ck ck_src 0 0 nmos_lvt l=20n nfin=6",
             f"Cw_ck ck 0 {{{CK_WIRE:g}*wire*cscale}}",
             "",
             "* MODULUS"] + controls(setup.vdd, starts, moduli) + [
             "",
             "* DIVIDER AND ITS LOADS",
             "xdivider ck n0 n1 n2 n3 n4 div div_ck vdd 0 divider",
             f"Cpin_div div 0 {{{DIV_PINS:g}*cscale}}",
             f"Cw_div div 0 {{{DIV_WIRE:g}*wire*cscale}}",
             f"Cpin_div_ck div_ck 0 {{{DIV_CK_LOAD:g}*cscale}}",
             # At ff the default charge tolerance lets trap fail to converge on ck a few picoseconds after its edge
             ".options rshunt=1e10 method=trap chgtol=1e-16",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "save v(ck) v(div) v(div_ck)",
             f"tran {step / 2:.3g} {stop:.9g} 0 {step:.3g}",
             f"wrdata {name}.txt v(ck) v(div) v(div_ck)",
             f"echo {common.DONE}",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def sweep(setup, name, frequency, moduli):
    """Counts, duty and delay of div for each modulus at one input frequency."""
    windows = plan(frequency, moduli)
    stop = windows[-1][2]
    run_ngspice(deck(setup, name, frequency, moduli, stop), setup.dir / f"{name}.sp")
    table = common.read_run(setup.dir / f"{name}.txt", stop)
    t, level = table["time"], setup.vdd / 2
    ck = measure.crossings(t, table["v(ck)"], level, "rise")
    div = measure.crossings(t, table["v(div)"], level, "rise")
    results = {}
    for modulus, (_, begin, end) in zip(moduli, windows):
        try:
            edges, counts = period_counts(div, ck, begin, end)
        except MeasureError as error:
            raise BenchError(f"{name}: N = {modulus}: {error}") from None
        guard = 0.25 / frequency
        inside = (t >= edges[0] - guard) & (t <= edges[-1] + guard)
        try:
            duty = measure.duty(t[inside], table["v(div)"][inside], level, edges[0] - guard)
        except MeasureError as error:
            raise BenchError(f"{name}: N = {modulus}: no duty cycle ({error})") from None
        results[modulus] = dict(counts=counts, duty=duty, delay=delays(edges, ck))
    return results


def main():
    setup = common.Setup("feedback divider bench: count at every modulus, duty and delay")
    if setup.corner not in F_HIGH:
        raise BenchError(f"no top frequency is set for corner {setup.corner}")
    frequencies = {"f3": F_LOW, "fmax": F_HIGH[setup.corner]}
    moduli = {"f3": MODULI, "fmax": MODULI_HIGH}
    results = {label: sweep(setup, f"div_{label}", frequency, moduli[label])
               for label, frequency in frequencies.items()}

    # FIGURES
    wrong = sum(miscounts(one["counts"], modulus) for runs in results.values() for modulus, one in runs.items())
    duties = [one["duty"] * 100 for runs in results.values() for one in runs.values()]
    delay = results["f3"][DELAY_N]["delay"]
    figure("miscounts", wrong)
    figure("duty_min_pct", min(duties))
    figure("duty_max_pct", max(duties))
    figure("delay_ps", float(np.mean(delay)) * 1e12)
    figure("f_max_ghz", frequencies["fmax"] / 1e9)
    for label, runs in results.items():
        for modulus, one in runs.items():
            figure(f"count_min_n{modulus}_{label}", min(one["counts"]))
            figure(f"count_max_n{modulus}_{label}", max(one["counts"]))
            figure(f"periods_n{modulus}_{label}", len(one["counts"]))
    for label, runs in results.items():
        for modulus, one in runs.items():
            figure(f"duty_pct_n{modulus}_{label}", one["duty"] * 100)
    figure("cpu_s", common.cpu_seconds())
    if wrong:
        for label, runs in results.items():
            for modulus, one in runs.items():
                if miscounts(one["counts"], modulus):
                    print(f"note: N = {modulus} at {frequencies[label] / 1e9:g} GHz counted {one['counts']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
