from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = (ROOT / "cells" / "idac.sp").read_text()


def devices(text, length=None):
    """(name, drain, gate, source, kind) of every transistor, kind n or p, of one length if given."""
    found = []
    for line in text.split("\n"):
        fields = line.split("$")[0].split()
        if len(fields) >= 7 and fields[0].startswith("N") and (length is None or f"l={length}" in fields):
            found.append((fields[0], fields[1], fields[2], fields[3], fields[5][0]))
    return found


GATES = [device for device in devices(CELL, "20n") if not device[0].startswith("Ns")]
SWITCHES = [device for device in devices(CELL, "20n") if device[0].startswith("Ns")]


def on(kind, level):
    return level == (1 if kind == "n" else 0)


def logic_levels(code, gates=GATES):
    """Switch-level levels of the decoder's nets, from its 20 nm gates."""
    levels = {"vdd": 1, "vss": 0} | {f"dac{bit}": (code >> bit) & 1 for bit in range(11)}
    for _ in range(10):
        before = dict(levels)
        links = {}
        for name, drain, gate, source, kind in gates:
            if levels.get(gate) is not None and on(kind, levels[gate]):
                links.setdefault(drain, set()).add(source)
                links.setdefault(source, set()).add(drain)
        reached = {}
        for start in ("vdd", "vss"):
            seen, todo = {start}, [start]
            while todo:
                for node in links.get(todo.pop(), ()):
                    if node not in seen:
                        seen.add(node)
                        todo.append(node)
            reached[start] = seen - {"vdd", "vss"}
            for node in reached[start]:
                levels[node] = levels[start]
        assert not reached["vdd"] & reached["vss"], f"a gate shorts the rails at code {code}"
        if levels == before:
            break
    return levels


def terminals(levels, start, switches=SWITCHES):
    """The rails (vring, vdd) that conducting switches join to a sink's top, without passing through a rail."""
    links = {}
    for name, drain, gate, source, kind in switches:
        if levels.get(gate) is not None and on(kind, levels[gate]):
            links.setdefault(drain, set()).add(source)
            links.setdefault(source, set()).add(drain)
    seen, todo = {start}, [start]
    while todo:
        node = todo.pop()
        if node in ("vring", "vdd"):
            continue
        for other in links.get(node, ()):
            if other not in seen:
                seen.add(other)
                todo.append(other)
    return seen & {"vring", "vdd"}


@pytest.mark.parametrize("upper", range(32))
def test_the_decoder_steers_exactly_the_elements_below_the_upper_code(upper):
    levels = logic_levels(upper << 6)
    for element in range(31):
        expected = {"vdd"} if upper > element else {"vring"}
        assert terminals(levels, f"s{element}") == expected, f"element {element} at upper code {upper}"


@pytest.mark.parametrize("bit", range(6))
def test_a_binary_bit_steers_its_own_sink(bit):
    levels = logic_levels(1 << bit)
    for other in range(6):
        assert terminals(levels, f"sb{other}") == ({"vdd"} if other == bit else {"vring"})


def test_a_column_gate_fed_the_wrong_bit_is_caught():
    wrong = CELL.replace("Nc5g_p1 c5b dac7 vdd vdd", "Nc5g_p1 c5b dac6 vdd vdd").replace(
        "Nc5g_n1 c5g_s0 dac7 vss vss", "Nc5g_n1 c5g_s0 dac6 vss vss")
    assert wrong != CELL
    assert logic_levels(6 << 6)["c5b"] == 0
    assert logic_levels(6 << 6, [device for device in devices(wrong, "20n") if not device[0].startswith("Ns")])["c5b"] == 1


def test_a_switch_on_the_wrong_row_line_is_caught():
    wrong = CELL.replace("Nsp9a s9 r0 m9", "Nsp9a s9 dac10 m9")
    assert wrong != CELL
    switches = [device for device in devices(wrong, "20n") if device[0].startswith("Ns")]
    levels = logic_levels(10 << 6)
    assert terminals(levels, "s9") == {"vdd"}
    assert terminals(levels, "s9", switches) == {"vring", "vdd"}
