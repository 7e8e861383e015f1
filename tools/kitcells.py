#!/usr/bin/env python3
"""Writes the ASAP7 standard cells in the form that ngspice's OSDI BSIM-CMG reads."""

import os
import re
import sys
from pathlib import Path

FLAVOURS = ("R", "L", "SL")


def convert(text):
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s\$\S.*$", "", line).rstrip()
        if line.startswith("+") and lines and not line[1:].strip():
            continue
        if re.match(r"(?i)^\+\s*\$", line):
            continue
        device = re.match(r"(?i)^(M\S*)(\s.*)$", line)
        if device:
            rest = re.sub(r"(?i)\s+W=\S+", "", device[2])
            line = "N" + device[1] + rest
        lines.append(line)
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: kitcells.py OUTPUT")
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("kitcells.py: PDK_ROOT is not set")
    parts = []
    for flavour in FLAVOURS:
        path = Path(root, "asap7", "netlist", f"asap7sc7p5t_28_{flavour}.sp")
        if not path.is_file():
            sys.exit(f"kitcells.py: {path} is missing")
        parts.append(convert(path.read_text()))
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* ASAP7 standard cells for ngspice, written by tools/kitcells.py\n" + "\n".join(parts) + "\n")


if __name__ == "__main__":
    main()
