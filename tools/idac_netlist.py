#!/usr/bin/env python3
"""Writes cells/idac.sp, the segmented integral-path DAC, to standard output."""

import sys

BINARY_BITS = 5  # dac[4:0] weighted, dac[10:5] thermometer
ROWS = COLUMNS = 8  # 63 unary elements of 32 LSB in an 8 x 8 array less one
SEGMENTS = 24  # series gates of every sink stack
SEGMENT_LENGTH = "120n"
FINS_PER_LSB = 1
DIODE_LSB = 41  # full scale is 2047/DIODE_LSB feed units (49.9)

SINK = "nmos_lvt"
LOGIC_N = "nmos_lvt l=20n nfin=2"
LOGIC_P = "pmos_lvt l=20n nfin=2"


class Netlist:
    def __init__(self):
        self.lines = []
        self.wires = []

    def add(self, text):
        self.lines.append(text)

    def wire(self, *nets):
        self.wires += [net for net in nets if net not in self.wires]

    def stack(self, name, drain, gate, fins, reason):
        node = drain
        for segment in range(SEGMENTS):
            source = "vss" if segment == SEGMENTS - 1 else f"{name}_{segment + 1}"
            self.add(f"N{name}_{segment} {node} {gate} {source} vss {SINK} l={SEGMENT_LENGTH} nfin={fins} $ {reason}")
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
        """Lines prefix0..prefix6, line j high while the 3-bit value on bits exceeds j."""
        low, middle, high = bits
        inverted = {
            0: lambda out: self.nor(f"{prefix}0g", [high, middle, low], out),
            1: lambda out: self.nor(f"{prefix}1g", [high, middle], out),
            2: lambda out: self.aoi21(f"{prefix}2g", middle, low, high, out),
            3: lambda out: self.inverter(f"{prefix}3g", high, out, fins=1),
            4: lambda out: self.oai21(f"{prefix}4g", middle, low, high, out),
            5: lambda out: self.nand(f"{prefix}5g", [high, middle], out),
            6: lambda out: self.nand(f"{prefix}6g", [high, middle, low], out),
        }
        for line in range(7):
            inverted[line](f"{prefix}{line}b")
            self.inverter(f"{prefix}{line}d", f"{prefix}{line}b", f"{prefix}{line}")
            self.wire(f"{prefix}{line}b", f"{prefix}{line}")


def unary_element(netlist, row, column):
    """One 32-LSB sink steered to vring or to the dump by t = R[row] + R[row-1] * C[column].

    The PMOS path to vring conducts exactly when t is low and the NMOS path to vdd when t is high, so the
    switches form the element's decoding gate and no inverter sits in the array."""
    element = ROWS * row + column
    sink, middle, dump = f"s{element}", f"m{element}", f"n{element}"
    add = netlist.add
    netlist.stack(f"u{element}", sink, "nref", 32 * FINS_PER_LSB, f"32 LSB, one of {SEGMENTS} gates that set its matching")

    own = f"r{row}" if row < ROWS - 1 else None  # R[7] is always low
    above = f"r{row - 1}" if row > 0 else None  # R[-1] is always high
    column_line = f"c{column}" if column < COLUMNS - 1 else None  # C[7] is always low
    pmos = "pmos_slvt l=20n nfin=4"
    nmos = "nmos_slvt l=20n nfin=2"
    series = "nmos_slvt l=20n nfin=4"
    why_series = "$ in series, wider to hold the dump's level"
    why_p = "$ 8 uA at about 20 mV, slvt for gate drive at vring"
    why_n = "$ dump holds the sink within 70 mV of its level on vring"

    # PATH TO VRING
    if column_line is None:
        add(f"Np{element}r {sink} {own} vring vdd {pmos} {why_p}")
    elif own is None:
        add(f"Np{element}a {sink} {above} vring vdd {pmos} {why_p}")
        add(f"Np{element}c {sink} {column_line} vring vdd {pmos} {why_p}")
    elif above is None:
        add(f"Np{element}r {middle} {own} vring vdd {pmos} {why_p}")
        add(f"Np{element}c {sink} {column_line} {middle} vdd {pmos} {why_p}")
        netlist.wire(middle)
    else:
        add(f"Np{element}r {middle} {own} vring vdd {pmos} {why_p}")
        add(f"Np{element}a {sink} {above} {middle} vdd {pmos} {why_p}")
        add(f"Np{element}c {sink} {column_line} {middle} vdd {pmos} {why_p}")
        netlist.wire(middle)

    # DUMP TO VDD
    if column_line is None:
        add(f"Nd{element}r vdd {own} {sink} vss {nmos} {why_n}")
    elif own is None:
        add(f"Nd{element}a vdd {above} {dump} vss {series} {why_series}")
        add(f"Nd{element}c {dump} {column_line} {sink} vss {series} {why_series}")
        netlist.wire(dump)
    elif above is None:
        add(f"Nd{element}r vdd {own} {sink} vss {nmos} {why_n}")
        add(f"Nd{element}c vdd {column_line} {sink} vss {nmos} {why_n}")
    else:
        add(f"Nd{element}r vdd {own} {sink} vss {nmos} {why_n}")
        add(f"Nd{element}a vdd {above} {dump} vss {series} {why_series}")
        add(f"Nd{element}c {dump} {column_line} {sink} vss {series} {why_series}")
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
    add(f"* The full scale is the sink fins over the diode's, 2047/{DIODE_LSB} = {2047 / DIODE_LSB:.1f} feed units.")
    add("* A new span changes only the diode's fin count (DIODE_LSB in the generator). The stacks are lvt, which")
    add("* puts nref within about 10 mV of vring, so the reference unit runs at the feed's drain voltage.")
    add("Nref nref pref vdd vdd pmos_lvt l=40n nfin=2 $ one feed unit, so the DAC follows the ring's feed")
    netlist.stack("diode", "nref", "nref", DIODE_LSB * FINS_PER_LSB, f"one unit over {DIODE_LSB} LSB of fins sets the LSB")
    netlist.wire("nref")
    add("")
    add("* ROW AND COLUMN THERMOMETERS")
    add("* Rows r0..r6 decode dac[10:8] and columns c0..c6 decode dac[7:5]. Line j is high while its bits exceed j.")
    netlist.thermometer("r", ("dac8", "dac9", "dac10"))
    netlist.thermometer("c", ("dac5", "dac6", "dac7"))
    add("")
    add("* BINARY SINKS")
    add("* A cleared bit steers its sink into vring, so the current left in vring rises with the code.")
    for bit in range(BINARY_BITS):
        weight = 1 << bit
        netlist.stack(f"b{bit}", f"sb{bit}", "nref", weight * FINS_PER_LSB, f"{weight} LSB, one of {SEGMENTS} gates that set its matching")
        add(f"Npb{bit} sb{bit} dac{bit} vring vdd pmos_slvt l=20n nfin=1 $ on while dac{bit} is low, at most 4 uA")
        add(f"Ndb{bit} vdd dac{bit} sb{bit} vss nmos_slvt l=20n nfin=1 $ dump while dac{bit} is high, keeps the sink on")
        netlist.wire(f"sb{bit}")
    add("")
    add("* UNARY SINKS")
    add(f"* Every sink is a stack of {SEGMENTS} gates of {SEGMENT_LENGTH[:-1]} nm with one fin per LSB, in moderate inversion")
    add("* (gm/Id about 8.5/V at tt). Each gate draws its own offset, 15 mV over the root of its fins, so one")
    add("* LSB varies by about 2.6 %. The worst transitions are the carries from the binary part into a unary")
    add("* element, which exchange 31 LSB of binary sinks for a 32-LSB element (sigma 0.21 LSB). Six binary bits")
    add("* would give 0.29. A longer single gate gets no credit for its length, so matching comes from the count")
    add("* of gates. Stacks of 12 gates of 480 nm with two fins per LSB read 0.26 LSB over the same seeds, with")
    add("* four times the gate capacitance on nref (about 5 pF here).")
    for row in range(ROWS):
        for column in range(COLUMNS):
            if ROWS * row + column < ROWS * COLUMNS - 1:
                unary_element(netlist, row, column)
    add("")
    add("* WIRE LOADS")
    for net in netlist.wires:
        add(f"Cw_{net} {net} vss {{0.15f*wire*cscale}}")
    add(".ends")
    return "\n".join(netlist.lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(build())
