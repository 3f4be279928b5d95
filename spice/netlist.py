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


def subckt_text(netlists, name):
    """The body of a subcircuit, from the first of the netlists that defines it."""
    netlists = [netlists] if isinstance(netlists, (str, Path)) else list(netlists)
    for netlist in netlists:
        found = re.search(rf"(?ims)^\s*\.subckt\s+{name}\s.*?^\s*\.ends\b", Path(netlist).read_text())
        if found:
            return found.group(0)
    raise ValueError(f"{', '.join(map(str, netlists))}: no .subckt {name}")


def inner_net(netlists, cell, label, path):
    """A net inside a cell's instance, as ngspice names it: label.x1.net where the cell keeps its hierarchy, and
    label.x1_net where it is the flat netlist extracted from a layout, whose nets carry the path in their names."""
    flat = path.replace(".", "_")
    if re.search(rf"(?im)[\s=]{re.escape(flat)}(\s|$)", subckt_text(netlists, cell)):
        return f"{label}.{flat}"
    return f"{label}.{path}"
