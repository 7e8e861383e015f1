#!/usr/bin/env python3
"""Writes the noise1 tables that tests/test_noise.py reads: python3 tests/cases/noise_cases.py"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
HEAD = " frequency         frequency         onoise_n.xvco.nmpp1 onoise_n.xvco.nmpp1_id onoise_r.xcp.rp   onoise_spectrum\n"


def main():
    f = np.logspace(3, 9, 7)
    ring = np.sqrt(1e-22 + 1e-16 / f)  # white 1e-22 A^2/Hz, flicker corner at 1 MHz
    rp = np.sqrt(np.full(f.size, 4e-22))
    total = np.sqrt(ring ** 2 + rp ** 2)
    rows = [f" {a:.10e}  {a:.10e}  {b:.10e}  {b:.10e}  {c:.10e}  {d:.10e}\n" for a, b, c, d in zip(f, ring, rp, total)]
    (HERE / "noise_known.txt").write_text(HEAD + "".join(rows))
    rows[3] = rows[3].replace("e-11", "e-1l", 1)
    (HERE / "noise_garbled.txt").write_text(HEAD + "".join(rows))
    (HERE / "noise_no_spectrum.txt").write_text(" frequency         onoise_n.xvco.nmpp1\n"
                                                + "".join(f" {a:.10e}  {b:.10e}\n" for a, b in zip(f, ring)))


if __name__ == "__main__":
    main()
