#!/usr/bin/env python3
"""Plots the lock transient of one settling run of the loop bench.

Reads settling.txt from a run folder of benches/loop.py (default: the tt run under
build/signoff/cavquad/spec/loop) and writes doc/plots/lock.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "cavquad" / "spec" / "loop" / "tt"
    vdd = float(sys.argv[2]) if len(sys.argv) > 2 else 0.7
    run = loop.trace(measure.read_table(folder / "settling.txt"), vdd / 2)
    cycles = range(len(run["errors"]))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.plot(cycles, run["errors"] * 1e12, "o-", markersize=3)
    top.axhspan(-10, 10, color="0.9", zorder=0, label="lock limit, 10 ps")
    top.axvspan(loop.CYCLES - loop.WINDOW - 0.5, loop.CYCLES - 0.5, color="tab:green", alpha=0.1, label="judged cycles")
    top.set_ylabel("div - ref at detector (ps)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.step(cycles, run["codes"], where="post")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("reference cycle")
    bottom.grid(alpha=0.3)
    top.set_title(f"Settling run, behavioural ring and divider ({folder.name}, benches/loop.py)", fontsize=9)
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / "lock.png"
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
