import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import behavioural  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def ring_points(f0=4e9, load0=-3e-4, v0=0.47):
    """Running points that sit on the pinned curves shifted by f0 - 4e9 and load0 + 3e-4."""
    return [dict(vring=v0 + step, f=f0 + 2e10 * step + 5e9 * step * step) for step in (-0.004, 0.0, 0.004)]


def pinned_points(gm=1.5e-3, v0=0.47, vcm=0.35):
    points = [dict(vring=v0 + step, fine=0.0, vcm=vcm, f=4e9 + 2e10 * step + 5e9 * step * step,
                   load=-3e-4 + 0.02 * step + 0.03 * step * step) for step in (-0.02, -0.01, 0.0, 0.01, 0.02)]
    return points + [dict(vring=v0, fine=fine, vcm=vcm, f=4e9, load=-3e-4 - gm * fine) for fine in (-0.04, 0.04)]


# RING FIT

def anchor(f=4e9, load=-3e-4, v0=0.47):
    return dict(vring=v0, f=f, load=load)


def test_fit_ring_recovers_known_coefficients():
    fit = behavioural.fit_ring(anchor(), pinned_points(), ring_points())
    assert fit["f0"] == pytest.approx(4e9, rel=1e-9)
    assert fit["f1"] == pytest.approx(2e10, rel=1e-6)
    assert fit["load1"] == pytest.approx(0.02, rel=1e-6)
    assert fit["gm"] == pytest.approx(1.5e-3, rel=1e-6)
    assert fit["vcm"] == pytest.approx(0.35)


def test_fit_ring_passes_through_the_anchor():
    up = behavioural.fit_ring(anchor(f=4.02e9, load=-2.9e-4), pinned_points())
    assert up["f0"] == pytest.approx(4.02e9, rel=1e-9)
    assert up["f_shift"] == pytest.approx(2e7, rel=1e-6)
    assert up["load0"] == pytest.approx(-2.9e-4, rel=1e-6)
    down = behavioural.fit_ring(anchor(f=3.98e9), pinned_points())
    assert down["f_shift"] == pytest.approx(-2e7, rel=1e-6)


def test_fit_ring_reports_its_error_on_running_points():
    assert behavioural.fit_ring(anchor(), pinned_points(), ring_points())["f_error"] < 1e-9
    off = behavioural.fit_ring(anchor(), pinned_points(), ring_points(f0=4.04e9))
    assert off["f_error"] == pytest.approx(0.01, rel=0.02)


def test_fit_ring_gm_sign_and_kf():
    # vfine raises the feed, so it lowers the net load; Kf is f1 * gm / load1
    fit = behavioural.fit_ring(anchor(), pinned_points(gm=3e-3))
    assert fit["gm"] == pytest.approx(3e-3, rel=1e-6)
    assert behavioural.kf(fit) == pytest.approx(2e10 * 3e-3 / 0.02, rel=1e-6)
    assert behavioural.kf(behavioural.fit_ring(anchor(), pinned_points(gm=1.5e-3))) == pytest.approx(1.5e9, rel=1e-6)
    with pytest.raises(MeasureError):
        behavioural.fit_ring(anchor(), pinned_points(gm=-1.5e-3))


def test_fit_ring_refuses_bad_points():
    with pytest.raises(MeasureError):
        behavioural.fit_ring(anchor(f=float("nan")), pinned_points())
    points = ring_points()
    points[1]["f"] = float("nan")
    with pytest.raises(MeasureError):
        behavioural.fit_ring(anchor(), pinned_points(), points)
    with pytest.raises(MeasureError):
        behavioural.fit_ring(anchor(), pinned_points()[:2] + pinned_points()[5:])
    with pytest.raises(MeasureError):
        behavioural.fit_ring(anchor(), [dict(point, fine=0.0) for point in pinned_points()])


# DIVIDER EDGE

def test_edge_gain_gives_the_edge_time():
    for t_edge in (5e-12, 10e-12):
        gain = behavioural.edge_gain(t_edge, 4e9, 16, 0.5)
        rate = 2 * math.pi * 4e9 / 16
        t = np.linspace(-40e-12, 40e-12, 8001)
        v = 0.5 * (1 + np.tanh(gain * np.sin(rate * t)))
        times = measure.transition_times(t, v, 0.2, 0.8, "rise")
        assert times[0] == pytest.approx(t_edge, rel=1e-2)


def test_edge_gain_refuses_bad_input():
    with pytest.raises(MeasureError):
        behavioural.edge_gain(0, 4e9, 16, 0.5)
    with pytest.raises(MeasureError):
        behavioural.edge_gain(5e-12, 4e9, 16, 1.2)


# SUBCIRCUITS

CELLS = (ROOT / "tests" / "cases" / "loop_cells_pbias.sp").read_text()
PLL = (ROOT / "tests" / "cases" / "loop_pll_pbias.sp").read_text()
DESIGN_CELLS = "".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
DESIGN_PLL = (ROOT / "top" / "pll.sp").read_text()


def with_feed_port(cells, pll, order=False):
    """The vco with its filtered feed gate as a port, and the DAC's reference on that net."""
    cells = cells.replace(".subckt vco band0 band1 band2 band3 band4 vfine pbias settle vring ckp ckn vdd vss",
                          ".subckt vco band0 band1 band2 band3 band4 vfine pbias settle vring ckp ckn pfeed vdd vss")
    line = "xvco band0 band1 band2 band3 band4 vfine pbias settle vring ckp ckn pfeed vdd vss vco"
    if order:
        cells = cells.replace("ckp ckn pfeed vdd vss\n", "pfeed ckn ckp vdd vss\n")
        line = "xvco band0 band1 band2 band3 band4 vfine pbias settle vring pfeed ckn ckp vdd vss vco"
    pll = pll.replace("xvco band0 band1 band2 band3 band4 vfine pbias settle vring ckp ckn vdd vss vco", line)
    pll = pll.replace("dac10 pbias vring vdd vss idac", "dac10 pfeed vring vdd vss idac")
    return cells, pll


def model_line(text):
    return next(line.split() for line in text.splitlines() if line.lower().startswith("xosc"))


def test_settling_top_swaps_ring_buffer_and_divider():
    text = behavioural.settling_top(PLL, CELLS)
    assert ".subckt pll_settling" in text and ".ends pll_settling" in text
    names = [line.split()[0].lower() for line in text.splitlines() if line.strip()]
    assert "xosc" in names
    assert not {"xvco", "xoutbuf", "xdivider"} & set(names)
    assert "xcp" in names and "xidac" in names
    assert model_line(text)[1:-1] == ("band0 band1 band2 band3 band4 vfine settle vring ckp ckn ck "
                                      "n0 n1 n2 n3 n4 div div_ck vdd vss").split()


def test_settling_top_keeps_the_feed_port():
    cells, pll = with_feed_port(CELLS, PLL)
    text = behavioural.settling_top(pll, cells)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    feed = {words[0].lower(): [word.lower() for word in words[1:3]] for words in lines
            if words[0].lower().endswith("_xvco")}
    assert feed == {"rfilter_xvco": ["pbias", "pfeed"], "cfilter_xvco": ["pfeed", "vdd"],
                    "cw_pfeed_xvco": ["pfeed", "vss"]}
    assert "pfeed" not in model_line(text)


def test_settling_top_follows_port_names_not_order():
    cells, pll = with_feed_port(CELLS, PLL, order=True)
    line = model_line(behavioural.settling_top(pll, cells))
    assert line[9:11] == ["ckp", "ckn"]


def test_settling_top_refuses_a_port_it_cannot_model():
    cells, pll = with_feed_port(CELLS, PLL)
    cells = cells.replace("Rfilter pbias pfeed", "Rfilter pbias pinner").replace("Cfilter pfeed", "Cfilter pinner")
    # the feed gate now reaches the DAC only through a wire, with no other instance to drive it
    pll = pll.replace("dac10 pfeed vring vdd vss idac", "dac10 pdac vring vdd vss idac") + "Rwire pfeed pdac 1\n"
    with pytest.raises(MeasureError):
        behavioural.settling_top(pll, cells)


def test_settling_top_leaves_lines_the_ring_only_reads():
    # a vco that reads vcm, as a differential fine input does, and a feed gate filtered from its own bias line
    cells = CELLS.replace(".subckt vco band0 band1 band2 band3 band4 vfine pbias settle vring ckp ckn vdd vss",
                          ".subckt vco band0 band1 band2 band3 band4 vfine vcm pring settle pfeed vring ckp ckn vdd vss")
    cells = cells.replace("Rfilter pbias pfeed", "Rfilter pring pfeed")
    pll = PLL.replace("xvco band0 band1 band2 band3 band4 vfine pbias settle vring ckp ckn vdd vss vco",
                      "xvco band0 band1 band2 band3 band4 vfine vcm pbias settle pfeed vring ckp ckn vdd vss vco")
    pll = pll.replace("dac10 pbias vring vdd vss idac", "dac10 pfeed vring vdd vss idac")
    text = behavioural.settling_top(pll, cells)
    assert text.count("Rfilter_xvco pbias pfeed") == 1
    assert "vcm" not in model_line(text)


def test_settling_top_of_the_design_keeps_its_feed_filter():
    text = behavioural.settling_top(DESIGN_PLL, DESIGN_CELLS)
    assert text.count("Rfilter_xvco pring pfeed") == 1
    assert "pfeed" not in model_line(text)


def test_settling_top_needs_the_ring():
    cut = "\n".join(line for line in PLL.splitlines() if not line.lower().startswith("xdivider"))
    with pytest.raises(MeasureError):
        behavioural.settling_top(cut, CELLS)
    with pytest.raises(MeasureError):
        behavioural.settling_top(PLL.replace("ckp ckn vdd vss vco", "ckp vdd vss vco"), CELLS)


def test_ring_model_carries_the_fit():
    fit = behavioural.fit_ring(anchor(), pinned_points()) | {"cring": 5e-13}
    text = behavioural.ring_model(fit, dict(duty=0.5, rise=5e-12, fall=5e-12), 0.7)
    assert text.startswith(".subckt ring_model")
    assert "Cring vring vss 5e-13" in text
    assert f"{fit['f0']:.8g}" in text
