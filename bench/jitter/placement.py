import dataclasses
import re
from pathlib import Path

CORE = "xosc"
OTA_O1 = ("xota", "o1")     # the OTA's first-stage output, by instance and net
SCHEMATIC = Path(__file__).resolve().parents[2] / "ip/osc_core.spice"
MOST_MISMATCH = 0.01        # of a schematic device's width (resistor: length, capacitor: area) in its drawn parts
FLOATING = "floating_wire"  # the place of the extraction's resistors that hold floating wire at ground


# DRAWN CORE
# The drawn core's netlist is flat: its devices are X0 to Xn, and its inner nets carry the schematic's names with
# the instance path joined by underscores (xota_o1). Each drawn device is placed on the schematic device with the
# same model and nets, so that its noise goes to that device's source.

def inlined(path, defined):
    """A schematic's text with its includes in place, leaving out subcircuits already defined."""
    own = path.read_text()
    for name in re.findall(r"(?im)^\.subckt\s+(\S+)", own):
        if name.lower() in defined:
            own = re.sub(rf"(?ims)^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*\n?", "", own)
        defined.add(name.lower())
    lines = []
    for line in own.splitlines():
        found = re.match(r'(?i)\.include\s+"?([^"\s]+)"?', line.strip())
        lines.append(inlined(path.parent / found.group(1), defined) if found else line)
    return "\n".join(lines) + "\n"


def subcircuits(text):
    """{name: (ports, element lines)} of every subcircuit in a netlist's text, in lower case."""
    text = re.sub(r"\n\+", " ", text.lower())
    cells = {}
    for found in re.finditer(r"(?ms)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text):
        lines = [line.split(";")[0].strip() for line in found.group(3).splitlines()]
        cells[found.group(1)] = ([port for port in found.group(2).split() if "=" not in port],
                                 [line for line in lines if line and line[0] not in "*."])
    return cells


def element(line):
    """(instance, nets, model, parameters) of a subcircuit call."""
    tokens = line.split()
    names = [token for token in tokens[1:] if "=" not in token]
    if len(names) < 2:
        raise ValueError(f"unreadable element: {line}")
    return tokens[0], names[:-1], names[-1], dict(token.split("=", 1) for token in tokens[1:] if "=" in token)


def schematic_devices(cells, cell, path="", prefix="", nets=None):
    """(path, model, nets, parameters) of every kit device under cell, its inner nets named as in the drawn core."""
    ports, lines = cells[cell]
    nets = nets or {port: port for port in ports}
    for line in lines:
        name, terminals, model, parameters = element(line)
        mapped = [nets.get(terminal, prefix + terminal) for terminal in terminals]
        if model in cells:
            yield from schematic_devices(cells, model, path + name + ".", prefix + name + "_",
                                         dict(zip(cells[model][0], mapped)))
        else:
            yield path + name, model, mapped, parameters


def _value(text):
    found = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk]?)", text)
    if not found:
        raise ValueError(f"unreadable size {text}")
    return float(found.group(1)) * dict(f=1e-15, p=1e-12, n=1e-9, u=1e-6, m=1e-3, k=1e3, meg=1e6).get(found.group(2), 1)


def _key_and_size(model, nets, parameters):
    """What a drawn part shares with its schematic device, and the size that the parts add up to."""
    if len(nets) == 4:
        drain, gate, source, bulk = nets
        return (model, gate, frozenset((drain, source)), bulk, parameters.get("l")), _value(parameters["w"])
    if len(nets) == 3:
        return (model, frozenset(nets[:2]), nets[2], parameters.get("w")), _value(parameters["l"])
    if len(nets) == 2:
        return (model, frozenset(nets)), _value(parameters["w"]) * _value(parameters["l"])
    raise ValueError(f"a {model} with {len(nets)} nets")


def placement(drawn, cells, cell="osc_core"):
    """{drawn instance: schematic path} for every device of a flat drawn cell, from the subcircuits of its
    schematic. A drawn device must match one schematic device in model, nets and length (MOS), width (resistor)
    or nothing more (capacitor), and the drawn widths (lengths, areas) of each schematic device must add up to
    its own within MOST_MISMATCH. Parasitic capacitors are left out, the extraction's resistors from a floating
    piece of wire to ground go to FLOATING, and any other element fails."""
    owners, sizes = {}, {}
    for path, model, nets, parameters in schematic_devices(cells, cell):
        key, size = _key_and_size(model, nets, parameters)
        if key in owners:
            raise ValueError(f"schematic devices {owners[key]} and {path} share their nets, so drawn parts cannot "
                             "be told apart")
        owners[key], sizes[path] = path, size
    places, drawn_sizes, unplaced = {}, dict.fromkeys(sizes, 0.0), []
    wired = {net for line in drawn if line[0] == "x" for net in element(line)[1]}
    for line in drawn:
        if line[0] == "c":
            continue
        floating = re.fullmatch(r"(rfloat\d+)\s+(\S+)\s+0\s+\S+", line)
        if floating and floating.group(2) not in wired:
            places[floating.group(1)] = FLOATING
            continue
        if line[0] != "x":
            raise ValueError(f"the drawn {cell} holds an element that is no kit device: {line}")
        name, nets, model, parameters = element(line)
        key, size = _key_and_size(model, nets, parameters)
        if key not in owners:
            unplaced.append(f"{name} ({model} on {' '.join(nets)})")
            continue
        places[name] = owners[key]
        drawn_sizes[owners[key]] += size
    if unplaced:
        raise ValueError(f"{len(unplaced)} devices of the drawn {cell} match no schematic device: "
                         + ", ".join(unplaced[:8]))
    for path, size in sizes.items():
        if abs(drawn_sizes[path] - size) > MOST_MISMATCH * size:
            raise ValueError(f"schematic device {path} of {cell} is drawn at {drawn_sizes[path]:.4g} "
                             f"where it has {size:.4g}")
    return places


@dataclasses.dataclass
class CoreView:
    places: dict                # drawn instance: schematic path, empty for the schematic
    o1: str                     # the OTA's first-stage output in the bench


def core_view(netlist):
    """How the bench's netlist holds osc_core: as its schematic, or flat as drawn, with its devices placed."""
    cells = subcircuits(Path(netlist).read_text(errors="replace"))
    if "osc_core" not in cells:
        raise ValueError(f"{netlist} has no osc_core")
    _, lines = cells["osc_core"]
    if any(element(line)[2] in cells for line in lines if line[0] == "x"):
        return CoreView({}, f"{CORE}.{OTA_O1[0]}.{OTA_O1[1]}")
    places = placement(lines, subcircuits(inlined(SCHEMATIC, set())))
    node = "_".join(OTA_O1)
    if not any(node in element(line)[1] for line in lines if line[0] == "x"):
        raise ValueError(f"the drawn osc_core has no net {node}")
    return CoreView(places, f"{CORE}.{node}")


def placed_name(device, places):
    """A noise source's name with its schematic path put in where it is a drawn core device:
    n.xosc.x17.nsg13_lv_nmos becomes n.xosc.xota.xmb.x17.nsg13_lv_nmos."""
    found = re.search(rf"\.{CORE}\.([^.]+)(\.|$)", device)
    if not places or not found:
        return device
    if found.group(1) not in places:
        raise ValueError(f"noise source {device} is no device of the drawn core")
    return f"{device[:found.start(1)]}{places[found.group(1)]}.{device[found.start(1):]}"
