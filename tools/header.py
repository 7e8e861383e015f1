#!/usr/bin/env python3
"""Prints the model and corner lines that signoff puts ahead of a deck, for runs outside signoff."""

import os
import sys

CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 1.0),
    "ss": ("SS", 0.665, 125, 1.2, 1.2),
    "ff": ("FF", 0.735, -40, 0.8, 0.8),
}


def header(corner, wire=1.0):
    if corner not in CORNERS:
        raise SystemExit(f"header.py: unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("header.py: PDK_ROOT is not set")
    models, vdd, temp, rscale, cscale = CORNERS[corner]
    return "\n".join([
        f".include {root}/asap7/models/ngspice/7nm_{models}.pm",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param rscale={rscale}",
        f".param cscale={cscale}",
        f".param wire={wire}",
    ]) + "\n"


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: header.py CORNER [WIRE]")
    sys.stdout.write(header(sys.argv[1], float(sys.argv[2]) if len(sys.argv) == 3 else 1.0))


if __name__ == "__main__":
    main()
