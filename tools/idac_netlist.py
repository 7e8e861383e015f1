#!/usr/bin/env python3
"""Writes cells/idac.sp, the segmented integral-path DAC, to standard output."""

import sys

BINARY_BITS = 6  # dac[5:0] weighted, dac[10:6] thermometer
ROWS, COLUMNS = 4, 8  # 31 unary elements of 64 LSB in a 4 x 8 array less one
UNARY_LSB = 1 << BINARY_BITS
SEGMENTS = 4  # series gates of every sink stack
SEGMENT_LENGTH = "13.3u"
FINS_PER_LSB = 16  # in each gate
DIODE_LSB = 27  # fins of the diode per gate over FINS_PER_LSB, trimmed to the span at tt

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

    def thermometer(self, prefix, bits):
        """Lines prefix0.., line j high while the value on bits (least significant first) exceeds j.

        The middle line is the top bit itself, so it has no gate."""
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
        self.lines_of[prefix] = [high if line == count // 2 else f"{prefix}{line}" for line in range(count)]
        for line, gate in inverted.items():
            gate(f"{prefix}{line}b")
            self.inverter(f"{prefix}{line}d", f"{prefix}{line}b", f"{prefix}{line}")
            self.wire(f"{prefix}{line}b", f"{prefix}{line}")


def unary_element(netlist, row, column):
    """One 64-LSB sink steered to vring or to the dump by t = R[row] + R[row-1] * C[column].

    The PMOS path to vring conducts exactly when t is low and the NMOS path to vdd when t is high, so the
    switches form the element's decoding gate and no inverter sits in the array."""
    element = COLUMNS * row + column
    sink, middle, dump = f"s{element}", f"m{element}", f"n{element}"
    add = netlist.add
    netlist.stack(f"u{element}", sink, "nref", UNARY_LSB, STACK_REASON.format(UNARY_LSB))

    rows, columns = netlist.lines_of["r"], netlist.lines_of["c"]
    own = rows[row] if row < ROWS - 1 else None  # R[3] is always low
    above = rows[row - 1] if row > 0 else None  # R[-1] is always high
    column_line = columns[column] if column < COLUMNS - 1 else None  # C[7] is always low
    pmos = "pmos_slvt l=20n nfin=8"
    nmos = "nmos_slvt l=20n nfin=4"
    series = "nmos_slvt l=20n nfin=8"
    why_series = "$ in series, wider to hold the dump's level"
    why_p = "$ 14 uA at about 20 mV, slvt for gate drive at vring"
    why_n = "$ dump holds the sink near its level on vring"

    # PATH TO VRING
    if column_line is None:
        add(f"Nsp{element}r {sink} {own} vring vdd {pmos} {why_p}")
    elif own is None:
        add(f"Nsp{element}a {sink} {above} vring vdd {pmos} {why_p}")
        add(f"Nsp{element}c {sink} {column_line} vring vdd {pmos} {why_p}")
    elif above is None:
        add(f"Nsp{element}r {middle} {own} vring vdd {pmos} {why_p}")
        add(f"Nsp{element}c {sink} {column_line} {middle} vdd {pmos} {why_p}")
        netlist.wire(middle)
    else:
        add(f"Nsp{element}r {middle} {own} vring vdd {pmos} {why_p}")
        add(f"Nsp{element}a {sink} {above} {middle} vdd {pmos} {why_p}")
        add(f"Nsp{element}c {sink} {column_line} {middle} vdd {pmos} {why_p}")
        netlist.wire(middle)

    # DUMP TO VDD
    if column_line is None:
        add(f"Nsd{element}r vdd {own} {sink} vss {nmos} {why_n}")
    elif own is None:
        add(f"Nsd{element}a vdd {above} {dump} vss {series} {why_series}")
        add(f"Nsd{element}c {dump} {column_line} {sink} vss {series} {why_series}")
        netlist.wire(dump)
    elif above is None:
        add(f"Nsd{element}r vdd {own} {sink} vss {nmos} {why_n}")
        add(f"Nsd{element}c vdd {column_line} {sink} vss {nmos} {why_n}")
    else:
        add(f"Nsd{element}r vdd {own} {sink} vss {nmos} {why_n}")
        add(f"Nsd{element}a vdd {above} {dump} vss {series} {why_series}")
        add(f"Nsd{element}c {dump} {column_line} {sink} vss {series} {why_series}")
        netlist.wire(dump)
    netlist.wire(sink)


def build():
    netlist = Netlist()
    add = netlist.add
    ports = " ".join(f"dac{bit}" for bit in range(11))
    add("* Generated by tools/idac_netlist.py, which is the file to edit.")
    add(f".subckt idac {ports} pref vring vdd vss")
    add("")
    add("* REFERENCE")
    add(f"* The LSB is the diode's current over {DIODE_LSB} LSB of fins. Gate leakage of the long sinks takes about")
    add("* a third of the feed unit from nref before the diode sees it, so DIODE_LSB is trimmed to the span that")
    add("* the DAC bench reads at tt rather than set by the fin ratio.")
    add("Nref nref pref vdd vdd pmos_lvt l=40n nfin=2 $ one feed unit, so the DAC follows the ring's feed")
    netlist.stack("diode", "nref", "nref", DIODE_LSB, f"one unit over {DIODE_LSB} LSB of fins sets the LSB, sized as the sinks")
    netlist.wire("nref")
    add("")
    add("* ROW AND COLUMN THERMOMETERS")
    add("* Rows r0..r2 decode dac[10:9] and columns c0..c6 decode dac[8:6]. Line j is high while its bits exceed j.")
    netlist.thermometer("r", ("dac9", "dac10"))
    netlist.thermometer("c", ("dac6", "dac7", "dac8"))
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
    add("* UNARY SINKS")
    add("* Matching follows a stack's total fins, since every gate draws its own offset, while the inversion")
    add(f"* level follows the current per fin times the stack's length. {SEGMENTS} gates of {SEGMENT_LENGTH[:-1]} um with "
        f"{FINS_PER_LSB} fins per LSB")
    add(f"* match {SEGMENTS * FINS_PER_LSB} one-fin gates per LSB at about the inversion of a 24-gate stack of 120 nm. "
        "The worst")
    add("* transitions are the carries, which exchange 63 LSB of binary sinks for a 64-LSB element. Fewer gates")
    add("* would cut the transistor count again, but the gate area and its leakage on nref grow as the square of")
    add("* the fins per gate. More gates leak less, but six gates of 6.67 um took the PLL free run to twice the CPU.")
    for row in range(ROWS):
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
