import math

import numpy as np


class MeasureError(Exception):
    """A waveform or table that cannot give the figure asked for."""


# TABLES

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows of data")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path} has no header of vector names (set wr_vecnames)")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names of its header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: its first column does not rise, so it is not a time scale")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value columns differ in length or hold under two points")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def _after(edges, start):
    return edges[edges >= start]


def frequency(t, v, level, start=0.0):
    """Mean frequency in Hz from the rising crossings after start."""
    edges = _after(crossings(t, v, level, "rise"), start)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s; a frequency needs three")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, start=0.0):
    """Share of each period that v spends above level, averaged over whole periods after start."""
    rises = _after(crossings(t, v, level, "rise"), start)
    falls = _after(crossings(t, v, level, "fall"), start)
    if rises.size < 2:
        raise MeasureError("a duty cycle needs two rising edges")
    highs = []
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if inside.size != 1:
            raise MeasureError(f"the period starting at {first:g} s holds {inside.size} falling edges")
        highs.append((inside[0] - first) / (last - first))
    return float(np.mean(highs))


def transition_times(t, v, low, high, edge="rise"):
    """Each edge's time from crossing low to crossing high (rise), or high to low (fall)."""
    if not low < high:
        raise MeasureError("the lower level must lie below the upper one")
    first, second = (low, high) if edge == "rise" else (high, low)
    starts, ends = crossings(t, v, first, edge), crossings(t, v, second, edge)
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size and (later[0] < starts[starts > start][0] if np.any(starts > start) else True):
            times.append(later[0] - start)
    if not times:
        raise MeasureError(f"no whole {edge} edge between {low:g} and {high:g}")
    return np.array(times)


# LOOP

def edge_errors(ref_edges, div_edges):
    """For each reference edge, div's nearest rising edge less the reference edge, in seconds.

    Positive means div lags the reference (the ring is slow)."""
    ref_edges, div_edges = np.asarray(ref_edges, float), np.asarray(div_edges, float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("edge errors need reference and divider edges")
    index = np.searchsorted(div_edges, ref_edges)
    before = div_edges[np.clip(index - 1, 0, div_edges.size - 1)]
    after = div_edges[np.clip(index, 0, div_edges.size - 1)]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    return nearest - ref_edges


def worst_error(errors):
    """The error of largest size, with its sign."""
    errors = np.asarray(errors, float)
    if errors.size == 0:
        raise MeasureError("no errors to judge")
    return float(errors[np.argmax(np.abs(errors))])


def counts(div_edges, ck_edges):
    """Rising edges of the ring clock in each divider period."""
    div_edges, ck_edges = np.asarray(div_edges, float), np.asarray(ck_edges, float)
    if div_edges.size < 2:
        raise MeasureError("a count needs two divider edges")
    return [int(np.count_nonzero((ck_edges >= first) & (ck_edges < last))) for first, last in zip(div_edges[:-1], div_edges[1:])]


def spur_dbc(edges, f_ref):
    """Sideband at f_ref of a clock, in dBc, from its rising-edge times.

    The edges are fitted with an ideal clock; the residual time error, as phase, is
    projected on f_ref. A phase tone of peak beta gives two sidebands of beta/2."""
    edges = np.asarray(edges, float)
    if edges.size < 8:
        raise MeasureError(f"a spur needs at least eight edges, not {edges.size}")
    if f_ref <= 0:
        raise MeasureError("the reference frequency must be positive")
    span = edges[-1] - edges[0]
    if span * f_ref < 1:
        raise MeasureError("the edges span less than one reference period")
    k = np.arange(edges.size)
    slope, offset = np.polyfit(k, edges, 1)
    phase = 2 * math.pi * (edges - (offset + slope * k)) / slope
    tone = 2 * np.mean(phase * np.exp(-2j * math.pi * f_ref * edges))
    beta = abs(tone)
    return 20 * math.log10(max(beta / 2, 1e-10))


# POWER

def average_power(t, current, volts, start, stop):
    """Mean power in watts drawn from a supply of the given voltage between start and stop.

    current is the branch current of the supply's source, negative when it delivers power, as ngspice gives it."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    if not start < stop:
        raise MeasureError("the power window is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the power window reaches outside the run")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, current)
    return float(-volts * np.trapezoid(values, grid) / (stop - start))
