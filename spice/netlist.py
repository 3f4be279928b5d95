import re
from pathlib import Path


def subckt_ports(netlists, name):
    """Port names of a subcircuit as the first of the netlists that defines it declares them, continuation lines
    included."""
    netlists = [netlists] if isinstance(netlists, (str, Path)) else list(netlists)
    for netlist in netlists:
        text = Path(netlist).read_text()
        found = re.search(rf"(?im)^\s*\.subckt\s+{name}\s+((?:[^\n]*\n\+)*[^\n]*)", text)
        if found:
            ports = found.group(1).replace("\n+", " ").split()
            return [port for port in ports if "=" not in port]
    raise ValueError(f"{', '.join(map(str, netlists))}: no .subckt {name}")


def instance(netlists, cell, label, nodes):
    """An instance line with nodes matched to the cell's own port order."""
    ports = subckt_ports(netlists, cell)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ValueError(f"{cell}: no node for ports {', '.join(missing)}")
    return f"X{label} " + " ".join(nodes[port] for port in ports) + f" {cell}"
