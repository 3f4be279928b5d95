import re
from pathlib import Path

RESISTORS = {"rppd", "rhigh", "rsil"}
# Instance labels of the decks' cells, as spice.core and the tone run name them
LABELS = {"xregulator": "regulator", "xbias": "bias", "xosc": "osc_core", "xpump": "pump", "xfilter": "loop_filter",
          "xrestore": "level_shifter", "xbuffer": "out_buffer"}


def subckts(netlist):
    """{cell: (ports, [(model, nodes)])} of every .subckt of a netlist, continuation lines joined."""
    text = Path(netlist).read_text(errors="replace").replace("\n+", " ")
    cells = {}
    for found in re.finditer(r"(?ims)^[ \t]*\.subckt\s+(\S+)([^\n]*)\n(.*?)^[ \t]*\.ends\b", text):
        ports = [port.lower() for port in found.group(2).split() if "=" not in port]
        devices = []
        for line in found.group(3).splitlines():
            fields = line.split(";")[0].split("$")[0].split()
            if len(fields) < 3 or not fields[0].lower().startswith("x"):
                continue
            terminals = [field.lower() for field in fields[1:] if "=" not in field]
            devices.append((terminals[-1], terminals[:-1]))
        cells[found.group(1).lower()] = (ports, devices)
    return cells


def resistor_nodes(netlist, cell):
    """Inner nodes of a cell that touch nothing but the ends of kit resistors.

    With KLU, ngspice cannot hold such a node by .ic (the kit's resistors are compiled models that leave the node no
    matrix entry of its own) and stops with "out of memory", so a start state must leave these nodes to the
    operating point.
    """
    cells = subckts(netlist)
    if cell not in cells:
        raise ValueError(f"{netlist}: no .subckt {cell}")
    ports, devices = cells[cell]
    touched, other = set(), set()
    for model, nodes in devices:
        for position, node in enumerate(nodes):
            (touched if model in RESISTORS and position < 2 else other).add(node)
    return touched - other - set(ports)


def solvable(state, netlist, labels=LABELS):
    """The state without the nodes that KLU cannot hold, for every labelled cell that the netlist defines."""
    cells = subckts(netlist)
    dropped = set()
    for label, cell in labels.items():
        if cell in cells:
            dropped |= {f"{label}.{node}" for node in resistor_nodes(netlist, cell)}
    return {node: value for node, value in state.items() if node not in dropped}
