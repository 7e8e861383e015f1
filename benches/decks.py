import re

import behavioural
import common
import dac_lines
from common import BenchError, run_ngspice

# CONTROLS AND RELEASE OF THE HELD RING
RELEASE = 0.1e-9
CONTROL_EDGE = 20e-12
FEED_LIMIT = 0.1e-3


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def pwl(levels, starts, vdd):
    points = [(0.0, levels[0] * vdd)]
    for level, start in zip(levels[1:], starts[1:]):
        if level * vdd != points[-1][1]:
            points += [(start, points[-1][1]), (start + CONTROL_EDGE, level * vdd)]
    return "pwl(" + " ".join(f"{t:.7g} {v:.5g}" for t, v in points) + ")"


def instance(name, cell, netlist, nets=None):
    """Instance line with each port of the cell on the net of its own name, or on the net given."""
    nets = {"vss": "0"} | (nets or {})
    return f"{name} {' '.join(nets.get(port, port) for port in behavioural.subckt_ports(netlist, cell))} {cell}"


def operating_points(setup, name, title, circuit, points):
    """Values from a series of operating points of one small circuit.

    points holds, for each point, the (source, volts) pairs to set and the expression to read. Returns the
    value of each point, in order, and fails unless every point printed one."""
    steps = []
    for index, (settings, expression) in enumerate(points):
        steps += [f"alter {source} dc = {volts:.6g}" for source, volts in settings]
        steps += ["op", f"let value = {expression}", f"echo point {index} value $&value"]
    deck = f"""* cavquad {title}, {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
Vdd vdd 0 {{vdd}}
{circuit}
.control
{chr(10).join(steps)}
echo {common.DONE}
.endc
.end
"""
    text = run_ngspice(deck, setup.dir / f"{name}.sp")
    found = {int(index): float(value) for index, value in re.findall(r"(?m)^point (\d+) value (\S+)", text)}
    if sorted(found) != list(range(len(points))):
        raise BenchError(f"the {title} run printed values for points {sorted(found)} of {len(points)}")
    return [found[index] for index in range(len(points))]


def dac_currents(setup, points):
    """Current that the DAC sinks from vring at each (code, vring), from operating points."""
    netlist = setup.netlist.read_text()
    ports = behavioural.subckt_ports(netlist, "idac")
    # the DAC's reference port, just before vring, takes the ring's filtered feed gate, which sits at pring at DC
    reference = ports[ports.index("vring") - 1]
    circuit = "\n".join(["Vpin vring 0 0.4", dac_lines.sources(0, 0)] +
                        [instance("xbias", "bias", netlist), instance("xidac", "idac", netlist, {reference: "pring"})])
    points = [(dac_lines.settings(code, setup.vdd) + [("vpin", vring)],
               "i(vpin)") for code, vring in points]
    # the pin source delivers what the DAC sinks
    return [-current for current in operating_points(setup, "dac", "DAC current into vring", circuit, points)]
