#!/usr/bin/env python3
"""Plots the band tuning ranges that the oscillator bench printed at each corner.

Reads the command.log of each corner under a signoff run folder (default
build/signoff/cavquad.sim.vco/spec/vco) and writes doc/plots/tuning.png."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}


def ranges(log):
    text = log.read_text()
    found = {}
    for band, edge, value in re.findall(r"(?m)^f_band(\d+)_(low|high)_ghz = (\S+)", text):
        found.setdefault(int(band), {})[edge] = float(value)
    if len(found) != 32 or any(len(pair) != 2 for pair in found.values()):
        sys.exit(f"plot_tuning.py: {log} does not hold both ends of all 32 bands")
    return [(found[band]["low"], found[band]["high"]) for band in range(32)]


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "cavquad.sim.vco" / "spec" / "vco"
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for offset, (corner, colour) in zip((-0.2, 0.0, 0.2), CORNERS.items()):
        log = folder / corner / "command.log"
        if not log.is_file():
            sys.exit(f"plot_tuning.py: {log} is missing")
        for band, (low, high) in enumerate(ranges(log)):
            axes.plot([band + offset] * 2, [low, high], color=colour, linewidth=2, label=corner if band == 0 else None)
    axes.axhspan(3.25, 4.75, color="0.9", zorder=0, label="3.25 to 4.75 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz), DAC code 0 to 2047")
    axes.set_title("Oscillator bands at each corner's own temperature, schematic (benches/vco.py)", fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / "tuning.png"
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
