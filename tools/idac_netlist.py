#!/usr/bin/env python3
"""Writes cells/idac.sp, the segmented integral-path DAC, to standard output."""

import sys

BINARY_BITS = 6  # dac[5:0] weighted, dac[10:6] thermometer
ROWS, COLUMNS = 4, 8  # 31 unary elements of 64 LSB in a 4 x 8 array less one
UNARY_LSB = 1 << BINARY_BITS
SEGMENTS = 4  # series gates of every sink stack
SEGMENT_LENGTH = "13.3u"
FINS_PER_LSB = 16  # in each gate
DIODE_LSB = 31  # fins of the diode per gate over FINS_PER_LSB, trimmed to the span at tt

SINK = "nmos_lvt"
STACK_REASON = "{} LSB, fins per LSB set the matching and the length the inversion"
LOGIC_N = "nmos_lvt l=20n nfin=2"
LOGIC_P = "pmos_lvt l=20n nfin=2"


class Netlist:
    def __init__(self):
        self.lines = []
        self.wires = []
        self.lines_of = {}

    def add(self, text):
        self.lines.append(text)

    def wire(self, *nets):
        self.wires += [net for net in nets if net not in self.wires]

    def stack(self, name, drain, gate, weight, reason):
        node = drain
        for segment in range(SEGMENTS):
            source = "vss" if segment == SEGMENTS - 1 else f"{name}_{segment + 1}"
            # The weight goes in nfin, since m= on these long gates stopped the operating point at full scale.
            self.add(f"N{name}_{segment} {node} {gate} {source} vss {SINK} l={SEGMENT_LENGTH} "
                     f"nfin={FINS_PER_LSB * weight} $ {reason}")
            node = source

    # STATIC CMOS GATES

    def inverter(self, name, data, out, fins=2):
        self.add(f"N{name}_p {out} {data} vdd vdd pmos_lvt l=20n nfin={fins} $ drives a row or column line")
        self.add(f"N{name}_n {out} {data} vss vss nmos_lvt l=20n nfin={fins} $ drives a row or column line")

    def nor(self, name, inputs, out):
        node = "vdd"
        for index, data in enumerate(inputs):
            below = out if index == len(inputs) - 1 else f"{name}_s{index}"
            self.add(f"N{name}_p{index} {below} {data} {node} vdd {LOGIC_P} $ series pull-up, decoder speed is not critical")
            node = below
        for index, data in enumerate(inputs):
            self.add(f"N{name}_n{index} {out} {data} vss vss {LOGIC_N} $ parallel pull-down")

    def nand(self, name, inputs, out):
        for index, data in enumerate(inputs):
            self.add(f"N{name}_p{index} {out} {data} vdd vdd {LOGIC_P} $ parallel pull-up")
        node = out
        for index, data in enumerate(inputs):
            below = "vss" if index == len(inputs) - 1 else f"{name}_s{index}"
            self.add(f"N{name}_n{index} {node} {data} {below} vss {LOGIC_N} $ series pull-down, decoder speed is not critical")
            node = below

    def aoi21(self, name, first, second, third, out):
        """out = not(first and second or third)"""
        self.add(f"N{name}_pa {name}_s {first} vdd vdd {LOGIC_P} $ parallel pair of the pull-up")
        self.add(f"N{name}_pb {name}_s {second} vdd vdd {LOGIC_P} $ parallel pair of the pull-up")
        self.add(f"N{name}_pc {out} {third} {name}_s vdd {LOGIC_P} $ series with the pair")
        self.add(f"N{name}_na {out} {first} {name}_t vss {LOGIC_N} $ series pair of the pull-down")
        self.add(f"N{name}_nb {name}_t {second} vss vss {LOGIC_N} $ series pair of the pull-down")
        self.add(f"N{name}_nc {out} {third} vss vss {LOGIC_N} $ parallel to the pair")

    def oai21(self, name, first, second, third, out):
        """out = not((first or second) and third)"""
        self.add(f"N{name}_pa {name}_s {first} vdd vdd {LOGIC_P} $ series pair of the pull-up")
        self.add(f"N{name}_pb {out} {second} {name}_s vdd {LOGIC_P} $ series pair of the pull-up")
        self.add(f"N{name}_pc {out} {third} vdd vdd {LOGIC_P} $ parallel to the pair")
        self.add(f"N{name}_na {name}_t {first} vss vss {LOGIC_N} $ parallel pair of the pull-down")
        self.add(f"N{name}_nb {name}_t {second} vss vss {LOGIC_N} $ parallel pair of the pull-down")
        self.add(f"N{name}_nc {out} {third} {name}_t vss {LOGIC_N} $ series with the pair")

    def thermometer(self, prefix, bits, buffered):
        """Lines prefix0.., line j high while the value on bits (least significant first) exceeds j.

        Unbuffered lines are the gates' inverted outputs. The middle line is the top bit itself in either case."""
        if len(bits) == 2:
            low, high = bits
            inverted = {
                0: lambda out: self.nor(f"{prefix}0g", [high, low], out),
                2: lambda out: self.nand(f"{prefix}2g", [high, low], out),
            }
        else:
            low, middle, high = bits
            inverted = {
                0: lambda out: self.nor(f"{prefix}0g", [high, middle, low], out),
                1: lambda out: self.nor(f"{prefix}1g", [high, middle], out),
                2: lambda out: self.aoi21(f"{prefix}2g", middle, low, high, out),
                4: lambda out: self.oai21(f"{prefix}4g", middle, low, high, out),
                5: lambda out: self.nand(f"{prefix}5g", [high, middle], out),
                6: lambda out: self.nand(f"{prefix}6g", [high, middle, low], out),
            }
        count = (1 << len(bits)) - 1
        if buffered:
            self.lines_of[prefix] = [high if line == count // 2 else f"{prefix}{line}" for line in range(count)]
        else:
            self.lines_of[prefix] = [high if line == count // 2 else f"{prefix}{line}b" for line in range(count)]
        for line, gate in inverted.items():
            gate(f"{prefix}{line}b")
            self.wire(f"{prefix}{line}b")
            if buffered:
                self.inverter(f"{prefix}{line}d", f"{prefix}{line}b", f"{prefix}{line}")
                self.wire(f"{prefix}{line}")


def unary_element(netlist, row, column):
    """One 64-LSB sink, steered onto its row's bus x while C[column] is high and onto bus y otherwise."""
    element = COLUMNS * row + column
    add = netlist.add
    if column == COLUMNS - 1:
        # C[7] is always low, so the sink sits on bus y without a switch.
        netlist.stack(f"u{element}", f"y{row}", "nref", UNARY_LSB, STACK_REASON.format(UNARY_LSB))
        return
    sink = f"s{element}"
    netlist.stack(f"u{element}", sink, "nref", UNARY_LSB, STACK_REASON.format(UNARY_LSB))
    line = netlist.lines_of["c"][column]
    high_bus, low_bus = (f"x{row}", f"y{row}") if line.startswith("dac") else (f"y{row}", f"x{row}")
    add(f"Nse{element}n {high_bus} {line} {sink} vss nmos_slvt l=20n nfin=8 $ 16 uA, keeps the sink above 0.3 V "
        "with vring at 0.55 V")
    add(f"Nse{element}p {sink} {line} {low_bus} vdd pmos_slvt l=20n nfin=8 $ 16 uA at about 20 mV")
    netlist.wire(sink)


def row_buses(netlist, row):
    """Bus x goes to the dump while R[row-1] is high, bus y while R[row] is high, and each to vring otherwise."""
    add = netlist.add
    rows = netlist.lines_of["r"]
    for bus, line in ((f"x{row}", rows[row - 1] if row > 0 else "vdd"), (f"y{row}", rows[row] if row < ROWS - 1 else "vss")):
        # Tied gates keep the same drop on the buses that never change.
        if line != "vss":
            add(f"Ns{bus}d vdd {line} {bus} vss nmos_slvt l=20n nfin=32 $ dump, holds up to 8 sinks near their level on vring")
        if line != "vdd":
            add(f"Ns{bus}v {bus} {line} vring vdd pmos_slvt l=20n nfin=64 $ 128 uA at about 20 mV, slvt for gate drive at vring")
        netlist.wire(bus)


def build():
    netlist = Netlist()
    add = netlist.add
    ports = " ".join(f"dac{bit}" for bit in range(11))
    add("* Generated by tools/idac_netlist.py, which is the file to edit.")
    add(f".subckt idac {ports} pref vring vdd vss")
    add("")
    add("* REFERENCE")
    add(f"* The LSB is the diode's current over {DIODE_LSB} LSB of fins. Gate leakage of the long sinks takes about")
    add("* a quarter of the feed unit from nref before the diode sees it, so DIODE_LSB is trimmed to the span that")
    add("* the DAC bench reads at tt rather than set by the fin ratio.")
    add("Nref nref pref vdd vdd pmos_lvt l=40n nfin=2 $ one feed unit, so the DAC follows the ring's feed")
    netlist.stack("diode", "nref", "nref", DIODE_LSB, f"one unit over {DIODE_LSB} LSB of fins sets the LSB, sized as the sinks")
    netlist.wire("nref")
    add("")
    add("* ROW AND COLUMN THERMOMETERS")
    add("* Rows r0..r2 decode dac[10:9] and columns c0..c6 decode dac[8:6]. Line j is high while its bits exceed j.")
    netlist.thermometer("r", ("dac9", "dac10"), buffered=True)
    netlist.thermometer("c", ("dac6", "dac7", "dac8"), buffered=False)
    add("")
    add("* BINARY SINKS")
    add("* A cleared bit steers its sink into vring, so the current left in vring rises with the code.")
    for bit in range(BINARY_BITS):
        weight = 1 << bit
        netlist.stack(f"b{bit}", f"sb{bit}", "nref", weight, STACK_REASON.format(weight))
        add(f"Nsb{bit}v sb{bit} dac{bit} vring vdd pmos_slvt l=20n nfin={max(1, weight // 8)} "
            f"$ on while dac{bit} is low, {weight / 4:g} uA at most 20 mV")
        add(f"Nsb{bit}d vdd dac{bit} sb{bit} vss nmos_slvt l=20n nfin={max(1, weight // 16)} "
            f"$ dump while dac{bit} is high, keeps the sink on")
        netlist.wire(f"sb{bit}")
    add("")
    add("* UNARY SINKS AND ROW BUSES")
    add("* A sink steers onto its row's bus x while its column line is high and onto bus y otherwise, and the row")
    add("* lines send each bus to vring or to the dump. An element costs two switches and the column lines need")
    add("* no buffers, which keeps the cell at 279 transistors for the PLL decks.")
    add("*")
    add("* Matching follows a stack's total fins, since every gate draws its own offset, while the inversion")
    add(f"* level follows the current per fin times the stack's length. {SEGMENTS} gates of {SEGMENT_LENGTH[:-1]} um with "
        f"{FINS_PER_LSB} fins per LSB")
    add("* match 64 one-fin gates per LSB at about the inversion of a 24-gate stack of 120 nm. The worst transitions")
    add("* are the carries, which exchange 63 LSB of binary sinks for a 64-LSB element. Fewer gates would cut")
    add("* the transistor count again at the square of the fins per gate in gate area and leakage.")
    for row in range(ROWS):
        row_buses(netlist, row)
        for column in range(COLUMNS):
            if COLUMNS * row + column < ROWS * COLUMNS - 1:
                unary_element(netlist, row, column)
    add("")
    add("* WIRE LOADS")
    for net in netlist.wires:
        add(f"Cw_{net} {net} vss {{0.15f*wire*cscale}}")
    add(".ends")
    return "\n".join(netlist.lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(build())
