#!/usr/bin/env python3
"""Writes the noise1 tables that tests/test_noise.py reads: python3 tests/cases/noise_cases.py"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
HEAD = " frequency         frequency         onoise_n.xvco.nmpp1 onoise_n.xvco.nmpp1_id onoise_r.xcp.rp   onoise_spectrum\n"
LANE_COLUMNS = ["frequency", "frequency", "onoise_r.xpi1a.rlp", "onoise_r.xpi1a.rlp_thermal", "onoise_n.xpi1a.nap",
                "onoise_n.xpi1a.nap_1overf", "onoise_r.xpi1a.rta0", "onoise_n.xbuf1a.nmp1p", "onoise_spectrum"]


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


def lane():
    """A pi's output noise: loads white 4e-17 V^2/Hz and tails 1e-17 under a 4 GHz pole, its pair 1e-12/f,
    and a buffer device that the pi's sum must leave out."""
    f = np.logspace(3, 12, 91)
    pole = 1 / (1 + (f / 4e9) ** 2)
    load, pair, tail, other = np.sqrt(4e-17 * pole), np.sqrt(1e-12 / f), np.sqrt(1e-17 * pole), np.sqrt(np.full(f.size, 1e-14))
    total = np.sqrt(load ** 2 + pair ** 2 + tail ** 2 + other ** 2)
    columns = [f, f, load, load, pair, pair, tail, other, total]
    rows = ["".join(f" {column[index]:.10e}" for column in columns) + "\n" for index in range(f.size)]
    head = " ".join(LANE_COLUMNS) + "\n"
    (HERE / "lane_noise_known.txt").write_text(head + "".join(rows))
    garbled = list(rows)
    garbled[40] = garbled[40].replace("e-", "e--", 1)
    (HERE / "lane_noise_garbled.txt").write_text(head + "".join(garbled))
    buffer_only = [" frequency frequency onoise_n.xbuf1a.nmp1p onoise_spectrum\n"] + \
        [f" {a:.10e} {a:.10e} {b:.10e} {b:.10e}\n" for a, b in zip(f, other)]
    (HERE / "lane_noise_no_pi.txt").write_text("".join(buffer_only))


if __name__ == "__main__":
    main()
    lane()
