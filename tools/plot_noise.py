#!/usr/bin/env python3
"""Plots the noise budget's phase noise by source at N = 16.

Reads phase_noise.txt from a run folder of benches/noise.py (default: the ss run under
build/signoff/cavquad/spec/noise) and writes doc/plots/phase_noise_ss.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

LABELS = {"free_ring": "ring, free running", "ring": "ring", "feed": "feed and its filter", "dac": "DAC",
          "gm": "gm cell", "pump": "pump and Rp", "bias": "bias", "reference": "reference and refbuf",
          "lane": "lane (interpolators and buffers)", "total": "total"}


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "cavquad" / "spec" / "noise" / "ss"
    run = measure.read_table(folder / "phase_noise.txt")
    frequency = run.pop("frequency")
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for name, values in run.items():
        style = dict(color="black", linewidth=2) if name == "total" else \
            dict(color="0.5", linestyle="--") if name == "free_ring" else {}
        axes.semilogx(frequency, values, label=LABELS.get(name, name), **style)
    axes.axvspan(10e3, 125e6, color="0.95", zorder=0)
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Noise budget estimate, N = 16 ({folder.name}, benches/noise.py; "
                   "ISF and .noise, schematic)", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / "phase_noise_ss.png"
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
