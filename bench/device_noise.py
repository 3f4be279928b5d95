import dataclasses
import itertools
import math
import re
from pathlib import Path

import numpy as np

from model.noise import power_law_area
from spice import measure
from spice.extract import instance
from spice.ngspice import read_raw, simulate


NODES = ("capa", "capb", "vint", "vc")          # the nodes that carry an ISF
HELD = dict(capa="xosc.capa", capb="xosc.capb", vint="xosc.vint", vc="xosc.vc", phi="phi", phib="phib")
PAIRS = tuple(itertools.combinations(NODES, 2))
CORE = "xosc"
OTA_O1 = ("xota", "o1")     # the OTA's first-stage output, by instance and net
SCHEMATIC = Path(__file__).resolve().parent.parent / "ip/osc_core.spice"
MOST_MISMATCH = 0.01        # of a schematic device's width (resistor: length, capacitor: area) in its drawn parts
FLOATING = "floating_wire"  # the place of the extraction's resistors that hold floating wire at ground
COMPARATORS = dict(capa="xosc.resetb", capb="xosc.setb")     # output of the comparator on each branch
FLICKER = re.compile(r"flicker|1/f")                           # parts of a device's noise that are flicker

PHASES = 16                 # bias points of the cycle
CORE_SWEEP = (3, 1e3, 1e9)  # points a decade, first and last frequency
TRIP_SWEEP = (5, 1e3, 1e11)
FILTER_SWEEP = (10, 1e3, 1e8)
CHOKE_H = 1e9               # holds a node's bias but leaves it free from 1 kHz up
OTA_SPAN = (0.3, 1.1)       # gate of the OTA's output PMOS, searched for its balance
OTA_STEP = 1e-3
TRIP_SPAN = 0.08            # held branch voltage searched either side of vc for the trip
TRIP_STEP = 0.2e-3
WHITE_FROM = 10e6           # comparator noise above this is taken as white

# SOURCES
# Each device goes to the first source whose pattern matches its instance path.
CORE_SOURCES = [
    ("branch rppd", r"\.xosc\.xbranch_[ab]\.xr\."),
    ("branch PMOS switch", r"\.xosc\.xbranch_[ab]\.xps\."),
    ("branch reset, bank and drivers", r"\.xosc\.xbranch_[ab]\."),
    ("R1", r"\.xosc\.xr1\."),
    ("integrator OTA", r"\.xosc\.xota\."),
    ("comparator kickback", r"\.xosc\.xcomp_[ab]\."),
    ("output select", r"\.xosc\.xtg_[ab]\."),
    ("bias", r"\.xbias\.|\.xosc\.xd(iode|foot)\."),
    ("other core devices", r"."),
]
FILTER_SOURCES = [
    ("Rz", r"\.xfilter\."),
    ("pump", r"."),
]


def source_of(device, table):
    for name, pattern in table:
        if re.search(pattern, device):
            return name
    raise ValueError(f"device {device} belongs to no source")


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


# RESULTS

@dataclasses.dataclass
class CoreNoise:
    phase: np.ndarray           # bias points, fraction of the period from phi's rising crossing
    frequency_hz: np.ndarray
    devices: list
    cross: np.ndarray           # (device, phase, frequency, node, node): real cross spectra into NODES, A^2/Hz
    flicker: np.ndarray         # the flicker parts of cross
    direction: np.ndarray       # (phase): sign of the current through R1 from vosc to vint


@dataclasses.dataclass
class IntegratorNoise:
    frequency_hz: np.ndarray
    devices: list
    vref_v2_hz: np.ndarray      # (device, frequency): current into vc referred to the OTA's vref input
    gm_a_v: np.ndarray          # (frequency): current into vc per volt at vref
    o1_v: float                 # bias of the first-stage output


@dataclasses.dataclass
class TripNoise:
    node: str
    phase: float                # the branch rising through vc plus the comparator's static offset
    trip_v: float               # held branch voltage where the comparator output crosses VDD/2
    gain: float                 # low-frequency gain from the branch to the comparator output
    white_v2: float             # input-referred variance of the white part over the comparator's band
    frequency_hz: np.ndarray
    flicker_v2_hz: np.ndarray   # input-referred density above the white level


@dataclasses.dataclass
class FilterNoise:
    frequency_hz: np.ndarray
    devices: list
    on_a2_hz: np.ndarray        # (device, frequency): current into held vref, both steering switches on
    off_a2_hz: np.ndarray       # the same with both off


@dataclasses.dataclass
class DeviceNoise:
    core: CoreNoise
    integrator: IntegratorNoise
    trips: list
    filter: FilterNoise


# RAW NOISE PLOTS

def read_noise(path):
    """Frequency, each device's total density and the summed spectra from a binary raw file of a noise1
    plot written under sqrnoise. Names may hold spaces."""
    frequency, totals, _, spectrum = read_noise_parts(path)
    return frequency, totals, spectrum


def read_noise_parts(path):
    """As read_noise, with each device's flicker parts summed as a third item."""
    names, data = read_raw(path, plot="Noise Spectral Density")
    if names[0] != "frequency":
        raise ValueError(f"{path}: no frequency axis")

    # a device's total comes before its parts, which carry its name and a suffix
    totals, flicker = {}, {}
    for k, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        owner = next((total for total in totals if device.startswith(total + "_")), None)
        if owner is None:
            totals[device] = data[:, k]
            flicker[device] = np.zeros(len(data))
        elif FLICKER.search(device[len(owner) + 1:]):
            flicker[owner] = flicker[owner] + data[:, k]
    for device, part in flicker.items():
        if np.any(part < 0) or np.any(part > totals[device] * (1 + 1e-9) + 1e-300):
            raise ValueError(f"{path}: the flicker of {device} is negative or exceeds its total")
    spectrum = {name: data[:, names.index(name)] for name in ("onoise_spectrum", "inoise_spectrum") if name in names}
    return data[:, 0], totals, flicker, spectrum


def sweep_text(sweep):
    points, first, last = sweep
    return f"dec {points} {first:g} {last:g}"


# DECKS

def core_lines(corner, band, vref_v, title, vref_input=True):
    """The core with its schematic bias, output buffer and loads, en high, band pins driven by kit inverters,
    and vref held by a source, which is the input of the noise runs unless vref_input is false."""
    vdd = corner.vdd
    lines = corner.preamble(title)
    lines += [f"Vcore vdd 0 {vdd}", f"Vdrive vdd_drive 0 {vdd}",
              "Vset_en en_n 0 0", "Xdrive_en en en_n vdd_drive 0 sg13g2_inv_1"]
    for bit in range(3):
        lines += [f"Vset_band{bit} band{bit}_n 0 {0 if band >> bit & 1 else vdd}",
                  f"Xdrive_band{bit} band{bit} band{bit}_n vdd_drive 0 sg13g2_inv_1"]
    lines += [f"Vhold_vref vref 0 dc {vref_v:.6f}" + (" ac 1" if vref_input else ""),
              instance(corner.netlist, "bias", "bias", dict(en="en", ib_cmp="ib_cmp", ib_ota="ib_ota",
                                                             ib_cp="ib_cp", vdd="vdd", vss="0")),
              "Xload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u",
              "Xw_ib_cmp ib_cmp 0 cparasitic c=10f",
              "Xw_ib_ota ib_ota 0 cparasitic c=10f",
              instance(corner.netlist, "osc_core", "osc", dict(vref="vref", band0="band0", band1="band1",
                       band2="band2", en="en", ib_cmp="ib_cmp", ib_ota="ib_ota", phi="phi", phib="phib",
                       vdd="vdd", vss="0")),
              instance(corner.netlist, "out_buffer", "buffer", dict({"in": "phi"}, out="clk_out", vdd="vdd", vss="0")),
              "Xload_out clk_out 0 cparasitic c=100f",
              "Xload_clock clock_n phi vdd 0 sg13g2_inv_1",
              "Xw_phi phi 0 cparasitic c=6f"]
    return lines


def held(state, o1_v, o1_node, ac=None):
    """Sources that hold the state nodes at a bias point, and the OTA's first-stage output at its bias
    through a choke, since that node moves little within a cycle but must stay free for the noise."""
    lines = [f"Vhold_{name} {node} 0 dc {state[name]:.6f}" + (" ac 1" if name == ac else "")
             for name, node in HELD.items()]
    return lines + [f"Vhold_o1 o1_bias 0 dc {o1_v:.6f}", f"Lchoke_o1 o1_bias {o1_node} {CHOKE_H:g}"]


def alter(state):
    return [f"alter vhold_{name} dc = {state[name]:.6f}" for name in list(HELD) + ["vref"]]


def control(body, sqrnoise=True):
    head = [".control", "set num_threads=1", "set filetype=binary"] + (["set sqrnoise"] if sqrnoise else [])
    return head + body + ["quit", ".endc", ".end"]


# BIAS POINTS

def check_cycle(phase, waves):
    phase = np.asarray(phase, dtype=float)
    missing = [name for name in list(HELD) + ["vref"] if name not in waves]
    if missing:
        raise ValueError(f"the cycle lacks {', '.join(missing)}")
    if phase.ndim != 1 or len(phase) < 4 * PHASES or np.any(np.diff(phase) <= 0) or phase[0] < 0 or phase[-1] >= 1:
        raise ValueError(f"the cycle's phase axis must rise within 0 to 1 in {4 * PHASES} or more samples")
    for name in list(HELD) + ["vref"]:
        wave = np.asarray(waves[name], dtype=float)
        if wave.shape != phase.shape or not np.all(np.isfinite(wave)):
            raise ValueError(f"the cycle's {name} is not a finite wave on its phase axis")
    return phase


def state_at(phase, waves, at):
    return {name: float(np.interp(at, phase, np.asarray(waves[name], dtype=float), period=1.0))
            for name in list(HELD) + ["vref"]}


def mean_state(phase, waves):
    """Every held node at its mean over the cycle."""
    closed = np.concatenate([phase, [phase[0] + 1]])
    means = {}
    for name in list(HELD) + ["vref"]:
        wave = np.asarray(waves[name], dtype=float)
        means[name] = float(np.trapezoid(np.concatenate([wave, wave[:1]]), closed))
    return means


# INTEGRATOR AT ITS MEAN BIAS

def integrator_noise(corner, band, phase, waves, folder, o1_node):
    """Bias of the OTA's first-stage output, and the noise current into vc at the integrator's mean bias
    referred to vref.

    In the cycle vc's capacitive load takes no mean current, so the first-stage output sits where the
    output stage sources what its sink takes at vc's mean. The current noise into vc is then taken with
    vint held at vref, where the integrator holds it on average, and divided by the gain from vref. Below
    the cycle rate this is how the OTA and its bias move the frequency: the integrator cancels a slow
    current into vc by an offset at its input."""
    folder = Path(folder) / "noise_integrator"
    state = mean_state(phase, waves)
    lines = core_lines(corner, band, state["vref"], "OTA output stage balance", vref_input=False)
    lines += held(state, 0.5 * corner.vdd, o1_node)
    lines += control([f"dc vhold_o1 {OTA_SPAN[0]:g} {OTA_SPAN[1]:g} {OTA_STEP:g}", "write balance.raw i(vhold_vc)"],
                     sqrnoise=False)
    simulate("\n".join(lines) + "\n", folder, "balance")
    names, data = read_raw(folder / "balance.raw")
    current = data[:, 1]
    zeros = np.concatenate([measure.crossings(data[:, 0], current, 0.0),
                            measure.crossings(data[:, 0], current, 0.0, rising=False)])
    if len(zeros) != 1:
        raise ValueError(f"the OTA's output current crosses zero {len(zeros)} times over its gate span")
    o1 = float(zeros[0])

    state["vint"] = state["vref"]
    lines = core_lines(corner, band, state["vref"], "Integrator noise at its mean bias")
    lines += held(state, o1, o1_node) + ["Hsense sense 0 Vhold_vc 1"]
    lines += control([f"noise v(sense) vhold_vref {sweep_text(CORE_SWEEP)} 1", "setplot noise1",
                      "write integrator.raw"])
    simulate("\n".join(lines) + "\n", folder, "integrator_noise")
    frequency, totals, spectrum = read_noise(folder / "integrator.raw")
    gain = spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]
    devices = sorted(totals)
    return IntegratorNoise(frequency, devices, np.array([totals[d] / gain for d in devices]), np.sqrt(gain), o1)


# CORE AT BIAS POINTS

def core_noise(corner, band, phase, waves, o1_v, o1_node, folder):
    """Short-circuit current noise into the held nodes at bias points of the cycle.

    Every state node is held by a source at its voltage at that phase, so the operating point is the bias
    of that phase and every held node is an AC ground. The current that a device's noise drives into a
    held node is then its Norton current there, the charge per unit time that the ISF of that node turns
    into phase. One run per output, each node alone and each pair summed, gives the real part of the cross
    spectrum of every pair."""
    folder = Path(folder) / "noise_core"
    points = np.arange(PHASES) / PHASES
    states = [state_at(phase, waves, at) for at in points]
    outputs = {node: [node] for node in NODES} | {f"{a}_{b}": [a, b] for a, b in PAIRS}
    lines = core_lines(corner, band, states[0]["vref"], "Core held at bias points of its cycle")
    lines += held(states[0], o1_v, o1_node)
    for name, nodes in outputs.items():
        lower = "0"
        for k, node in enumerate(nodes):
            upper = f"sense_{name}" if k == len(nodes) - 1 else f"sense_{name}_{k}"
            lines.append(f"Hsense_{name}_{node} {upper} {lower} Vhold_{node} 1")
            lower = upper

    # Every plot is dropped once written: ngspice keeps them all, and the drawn core's 160 took 19 GB
    body = []
    for k, state in enumerate(states):
        body += alter(state)
        for name in outputs:
            body += [f"noise v(sense_{name}) vhold_vref {sweep_text(CORE_SWEEP)} 1",
                     "setplot noise1", f"write p{k:02d}_{name}.raw", "destroy all"]
    simulate("\n".join(lines + control(body)) + "\n", folder, "noise_core")

    # raw files are read and removed, since they hold every noise source of every device
    spectra = {}
    for k in range(len(states)):
        for name in outputs:
            path = folder / f"p{k:02d}_{name}.raw"
            spectra[k, name] = read_noise_parts(path)
            path.unlink()
    frequency = spectra[0, NODES[0]][0]
    devices = sorted(spectra[0, NODES[0]][1])
    for (k, name), (found, totals, _, _) in spectra.items():
        if len(found) != len(frequency) or not np.allclose(found, frequency) or sorted(totals) != devices:
            raise ValueError(f"bias point {k}, output {name}: a different frequency axis or device list")
    cross, flicker = (cross_spectra(spectra, devices, len(states), len(frequency), part) for part in (1, 2))
    return CoreNoise(points, frequency, devices, cross, flicker, current_direction(phase, waves, points))


def cross_spectra(spectra, devices, phases, points, part):
    """(device, phase, frequency, node, node) from the runs of each node and each pair summed."""
    cross = np.zeros((len(devices), phases, points, len(NODES), len(NODES)))
    for d, device in enumerate(devices):
        for k in range(phases):
            for i, node in enumerate(NODES):
                cross[d, k, :, i, i] = spectra[k, node][part][device]
            for a, b in PAIRS:
                i, j = NODES.index(a), NODES.index(b)
                both = spectra[k, f"{a}_{b}"][part][device]
                cross[d, k, :, i, j] = cross[d, k, :, j, i] = (both - cross[d, k, :, i, i] - cross[d, k, :, j, j]) / 2
    return cross


def current_direction(phase, waves, points):
    """Sign of the current through R1 from vosc to vint at each bias point. The conducting output gate
    carries the same current from its branch to vosc."""
    if "vosc" not in waves:
        raise ValueError("the cycle lacks vosc")
    gap = np.asarray(waves["vosc"], dtype=float) - np.asarray(waves["vint"], dtype=float)
    if gap.shape != np.shape(phase) or not np.all(np.isfinite(gap)):
        raise ValueError("the cycle's vosc is not a finite wave on its phase axis")
    direction = np.sign(np.interp(points, phase, gap, period=1.0))
    if np.all(direction >= 0) or np.all(direction <= 0):
        raise ValueError("the current through R1 keeps one direction over the cycle")
    return direction


# COMPARATORS AT THE TRIP

def crossing_phase(phase, branch, vc):
    """Phase where the branch rises through vc, which must happen once a cycle."""
    gap = np.asarray(branch, dtype=float) - np.asarray(vc, dtype=float)
    found = measure.crossings(np.concatenate([phase - 1, phase, phase + 1]), np.tile(gap, 3), 0.0)
    found = found[(found >= phase[0]) & (found < phase[0] + 1)] % 1.0
    if len(found) != 1:
        raise ValueError(f"the branch rises through vc {len(found)} times in a cycle")
    return float(found[0])


def trip_noise(corner, band, phase, waves, o1_v, o1_node, folder):
    """Input-referred noise of each comparator at its trip. The held branch voltage that puts the
    comparator's output at VDD/2 is found first, with the rest held as at the crossing."""
    folder = Path(folder) / "noise_trip"
    states = {}
    for node in COMPARATORS:
        at = crossing_phase(phase, waves[node], waves["vc"])
        states[node] = (at, state_at(phase, waves, at))

    first = next(iter(states.values()))[1]
    lines = core_lines(corner, band, first["vref"], "Comparator trip search", vref_input=False)
    lines += held(first, o1_v, o1_node)
    body = []
    for node, (_, state) in states.items():
        body += alter(state) + [
            f"dc vhold_{node} {state['vc'] - TRIP_SPAN:.6f} {state['vc'] + TRIP_SPAN:.6f} {TRIP_STEP:g}",
            f"write sweep_{node}.raw v({COMPARATORS[node]})"]
    simulate("\n".join(lines + control(body, sqrnoise=False)) + "\n", folder, "trip_search")

    # The comparator decides where the branch passes vc plus its static offset, so its trip phase is there
    results = []
    for node, (at, state) in states.items():
        names, data = read_raw(folder / f"sweep_{node}.raw")
        edges = measure.crossings(data[:, 0], data[:, 1], corner.vdd / 2, rising=False)
        if len(edges) != 1:
            raise ValueError(f"the comparator on {node} crosses VDD/2 {len(edges)} times in the held sweep")
        offset = float(edges[0]) - state["vc"]
        at = crossing_phase(phase, np.asarray(waves[node], dtype=float) - offset, waves["vc"])
        state = dict(state_at(phase, waves, at), **{node: float(np.interp(at, phase, waves["vc"], period=1.0) + offset)})

        # one run a comparator, so that its branch source is the only AC input
        lines = core_lines(corner, band, state["vref"], "Comparator noise at its trip", vref_input=False)
        lines += held(state, o1_v, o1_node, ac=node)
        body = [f"noise v({COMPARATORS[node]}) vhold_{node} {sweep_text(TRIP_SWEEP)} 1", "setplot noise1",
                f"write trip_{node}.raw"]
        simulate("\n".join(lines + control(body)) + "\n", folder, f"trip_{node}")
        frequency, _, spectrum = read_noise(folder / f"trip_{node}.raw")
        results.append(trip_figures(node, at, state[node], frequency, spectrum["onoise_spectrum"],
                                    spectrum["inoise_spectrum"]))
    return results


def trip_figures(node, at, trip_v, frequency, output_v2_hz, input_v2_hz):
    """White variance and flicker excess, input-referred through the low-frequency gain.

    Above the comparator's own band the input-referred density grows as the gain falls, so the output
    density over the low-frequency gain is integrated instead, which band-limits the noise as the
    comparator does."""
    frequency, output, referred = (np.asarray(values, dtype=float) for values in (frequency, output_v2_hz, input_v2_hz))
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(referred))) or np.any(output < 0) or np.any(referred <= 0):
        raise ValueError(f"comparator on {node}: a negative or non-finite noise density")
    gain2 = output[0] / referred[0]
    white_out = np.interp(WHITE_FROM, frequency, output)
    white = np.where(frequency < WHITE_FROM, white_out, output)
    variance = (white_out * frequency[0] + power_law_area(frequency, white)) / gain2
    excess = np.maximum(output - white_out, 0.0) / gain2
    return TripNoise(node, at, trip_v, math.sqrt(gain2), variance, frequency, excess)


# FILTER SIDE

def filter_noise(corner, vref_v, folder):
    """Short-circuit current noise into vref held at the lock point, from the pump with its bias and the
    loop filter, once with both steering switches on, as in the PFD's reset overlap, and once with both off."""
    folder = Path(folder) / "noise_filter"
    vdd = corner.vdd
    levels = dict(en=1, cp_en=1, preset=0, up=0, upb=1, dn=0, dnb=1)
    lines = corner.preamble("Pump and loop filter with vref held") + [f"Vip vdd 0 {vdd}", f"Vdrive vdd_drive 0 {vdd}"]
    for pin, level in levels.items():
        lines += [f"Vset_{pin} {pin}_n 0 {vdd * (1 - level)}", f"Xdrive_{pin} {pin} {pin}_n vdd_drive 0 sg13g2_inv_1"]
    lines += [instance(corner.netlist, "bias", "bias", dict(en="en", ib_cmp="ib_cmp", ib_ota="ib_ota",
                                                             ib_cp="ib_cp", vdd="vdd", vss="0")),
              "Xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u",
              "Xload_ota ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u",
              instance(corner.netlist, "pump", "pump", dict(up="up", upb="upb", dn="dn", dnb="dnb", cp_en="cp_en",
                       preset="preset", en="en", ib="ib_cp", vout="vref", vz="vz", vdd="vdd", vss="0")),
              instance(corner.netlist, "loop_filter", "filter", dict(vout="vref", vz="vz", vdd="vdd", vss="0")),
              f"Vhold_vref vref 0 dc {vref_v:.6f} ac 1",
              "Hsense sense 0 Vhold_vref 1"]
    analysis = f"noise v(sense) vhold_vref {sweep_text(FILTER_SWEEP)} 1"
    body = [analysis, "setplot noise1", "write off.raw"]
    body += [f"alter vset_{pin} dc = {vdd * levels[pin]}" for pin in ("up", "upb", "dn", "dnb")]
    body += [analysis, "setplot noise3", "write on.raw"]
    simulate("\n".join(lines + control(body)) + "\n", folder, "noise_filter")
    frequency, off, _ = read_noise(folder / "off.raw")
    found, on, _ = read_noise(folder / "on.raw")
    if len(found) != len(frequency) or not np.allclose(found, frequency) or sorted(on) != sorted(off):
        raise ValueError("the two filter-side runs differ in frequencies or devices")
    devices = sorted(on)
    return FilterNoise(frequency, devices, np.array([on[d] for d in devices]), np.array([off[d] for d in devices]))


# ALL SOURCES

def measure_all(corner, band, vref_v, phase, waves, folder, view):
    """Every source's noise, with the drawn core's devices named by their places in the schematic."""
    phase = check_cycle(phase, waves)
    integrator = integrator_noise(corner, band, phase, waves, folder, view.o1)
    core = core_noise(corner, band, phase, waves, integrator.o1_v, view.o1, folder)
    trips = trip_noise(corner, band, phase, waves, integrator.o1_v, view.o1, folder)
    core.devices = [placed_name(device, view.places) for device in core.devices]
    integrator.devices = [placed_name(device, view.places) for device in integrator.devices]
    return DeviceNoise(core, integrator, trips, filter_noise(corner, vref_v, folder))
