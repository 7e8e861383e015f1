import numpy as np

BINARY_BITS = 8
UNARY_BITS = 3
UNARY = (1 << UNARY_BITS) - 1  # elements of 256 LSB
FULL = (1 << (BINARY_BITS + UNARY_BITS)) - 1

# Port order of idac and pll, which every deck drives through these names
BINARY_NAMES = [f"dac{bit}" for bit in range(BINARY_BITS)]
UNARY_NAMES = [f"dac_unary{index}" for index in range(UNARY)]
NAMES = BINARY_NAMES + UNARY_NAMES

# The logic's unary_vec, MSB first as d_cosim lists a vector's nodes
COSIM_UNARY = UNARY_NAMES[::-1]


class LineError(ValueError):
    pass


def levels(code):
    """Line levels (0 or 1) in NAMES order. A set line switches its sink off, so the ring's current rises
    with the code; unary line k is set while the code's upper bits exceed k."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= FULL:
        raise LineError(f"a DAC code must be an integer from 0 to {FULL}, not {code!r}")
    code = int(code)
    upper = code >> BINARY_BITS
    return [(code >> bit) & 1 for bit in range(BINARY_BITS)] + [int(upper > index) for index in range(UNARY)]


def code_of(lines):
    """The code that line levels (a mapping of every name to 0 or 1) stand for. Lines that are no
    thermometer code fail."""
    missing = [name for name in NAMES if name not in lines]
    if missing:
        raise LineError(f"no level for {', '.join(missing[:3])}")
    values = [lines[name] for name in NAMES]
    if any(value not in (0, 1) for value in values):
        raise LineError("a line level is neither 0 nor 1")
    unary = values[BINARY_BITS:]
    upper = sum(unary)
    if unary != [1] * upper + [0] * (UNARY - upper):
        raise LineError(f"the unary lines {''.join(map(str, unary))} (element 0 first) are no thermometer code")
    return (upper << BINARY_BITS) + sum(value << bit for bit, value in enumerate(values[:BINARY_BITS]))


def codes(data, times, half):
    """Codes that the saved line voltages (v(name) in data) hold just after each time."""
    missing = [name for name in NAMES if f"v({name})" not in data]
    if missing:
        raise LineError(f"the table lacks v({missing[0]})")
    index = np.minimum(np.searchsorted(data["time"], times), data["time"].size - 1)
    return [code_of({name: int(data[f"v({name})"][row] > half) for name in NAMES}) for row in index]


def sources(code, vdd):
    """One voltage source a line, holding the lines at code."""
    return "\n".join(f"V{name} {name} 0 {level * vdd:.6g}" for name, level in zip(NAMES, levels(code)))


def settings(code, vdd):
    """(source, volts) pairs that set the sources of sources() to another code."""
    return [(f"v{name}", level * vdd) for name, level in zip(NAMES, levels(code))]
