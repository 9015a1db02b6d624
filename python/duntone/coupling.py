"""Extracted capacitance between int1's floating nodes and the lines that must not reach them."""
import re

SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
MIM = "sky130_fd_pr__cap_mim_m3_1"

NODES = ("S", "Y")
TARGETS = ("DL", "F", "P1", "P1B", "P1E", "P1EB", "P2", "P2B", "P2E", "P2EB")


class NetlistError(ValueError):
    """An extracted netlist that the figures cannot be taken from."""


def parse_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a capacitance: {text!r}")
    number, suffix = match.groups()
    scale = suffix[:1].lower()
    if suffix[:3].lower() == "meg" or scale not in SUFFIX:
        raise NetlistError(f"unknown unit in {text!r}")
    return float(number) * SUFFIX[scale]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(text, cell="int1"):
    """Parasitic capacitance and MIM units between each pair of nets of one subcircuit."""
    capacitance = {}
    units = {}
    ports = None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if len(words) > 1 and words[1].lower() == cell.lower():
                ports = [word.upper() for word in words[2:]]
            continue
        if ports is None:
            continue
        if key == ".ends":
            break
        if key.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"short capacitor line: {line}")
            pair = frozenset((words[1].upper(), words[2].upper()))
            if len(pair) == 2:
                capacitance[pair] = capacitance.get(pair, 0.0) + parse_value(words[3])
        elif key.startswith("x") and any(word.lower() == MIM for word in words):
            pair = frozenset((words[1].upper(), words[2].upper()))
            units[pair] = units.get(pair, 0) + 1
    if ports is None:
        raise NetlistError(f"no subcircuit {cell}")
    return ports, capacitance, units


def coupling(text, cell="int1"):
    """(node, target, farads, units) for every node in NODES and target in TARGETS."""
    ports, capacitance, units = read_netlist(text, cell)
    nets = set(ports)
    for pair in list(capacitance) + list(units):
        nets.update(pair)
    missing = [name for name in NODES + ("DL", "F") if name not in nets]
    if missing:
        raise NetlistError(f"nets missing from {cell}: {' '.join(missing)}")
    rows = []
    for node in NODES:
        for target in TARGETS:
            pair = frozenset((node, target))
            rows.append((node, target, capacitance.get(pair, 0.0), units.get(pair, 0)))
    return rows


def gain_error_pct(text, unit_farads, cell="int1"):
    """Change of C_dac/C_fb that the parasitic capacitance from S to DL and to F makes."""
    _, capacitance, units = read_netlist(text, cell)
    dac = units.get(frozenset(("S", "DL")), 0)
    feedback = units.get(frozenset(("S", "F")), 0)
    if dac == 0 or feedback == 0:
        raise NetlistError("no MIM units from S to DL or to F")
    built = (dac * unit_farads + capacitance.get(frozenset(("S", "DL")), 0.0)) / \
        (feedback * unit_farads + capacitance.get(frozenset(("S", "F")), 0.0))
    return (built / (dac / feedback) - 1.0) * 100.0
