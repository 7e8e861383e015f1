#!/usr/bin/env python3
"""Writes the ASAP7 standard cells in the form that ngspice's OSDI BSIM-CMG reads.

OUTPUT gets the extracted netlists (.sp, with parasitics). OUTPUT with _cdl before its suffix gets the
transistor netlists (.cdl), with each cell's ports put in the order of its extracted netlist."""

import os
import re
import sys
from pathlib import Path

FLAVOURS = ("R", "L", "SL")


def device(line):
    """An M card as an OSDI instance: N in front of the name, no W."""
    match = re.match(r"(?i)^(M\S*)(\s.*)$", line)
    if not match:
        return line
    return "N" + match[1] + re.sub(r"(?i)\s+W=\S+", "", match[2])


def convert(text):
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s\$\S.*$", "", line).rstrip()
        if re.match(r"^\+\s*(\$.*)?$", line):
            continue
        lines.append(device(line))
    return "\n".join(lines)


def port_orders(text):
    return {match[1].lower(): match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text)}


def convert_cdl(text, orders):
    lines = []
    for line in text.split("\n"):
        head = re.match(r"(?i)^\.subckt\s+(\S+)\s+(.*)$", line)
        if head:
            ports = head[2].split()
            wanted = orders.get(head[1].lower(), ports)
            if sorted(map(str.lower, wanted)) != sorted(map(str.lower, ports)):
                raise SystemExit(f"kitcells.py: {head[1]} has other ports in its CDL than in its extracted netlist")
            line = f".subckt {head[1]} {' '.join(wanted)}"
        elif re.match(r"(?i)^\.ends", line):
            line = ".ends"
        lines.append(device(line.rstrip()))
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: kitcells.py OUTPUT")
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("kitcells.py: PDK_ROOT is not set")
    extracted, plain = [], []
    for flavour in FLAVOURS:
        folder = Path(root, "asap7", "netlist")
        paths = [folder / f"asap7sc7p5t_28_{flavour}.{suffix}" for suffix in ("sp", "cdl")]
        for path in paths:
            if not path.is_file():
                sys.exit(f"kitcells.py: {path} is missing")
        text = paths[0].read_text()
        extracted.append(convert(text))
        plain.append(convert_cdl(paths[1].read_text(), port_orders(text)))
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    note = "* ASAP7 standard cells for ngspice, written by tools/kitcells.py from the kit's {} netlists\n"
    out.write_text(note.format("extracted") + "\n".join(extracted) + "\n")
    out.with_name(out.stem + "_cdl" + out.suffix).write_text(note.format("CDL") + "\n".join(plain) + "\n")


if __name__ == "__main__":
    main()
