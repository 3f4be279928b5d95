import dataclasses
import itertools
import math
import re
from pathlib import Path

import numpy as np

from model.noise import power_law_area
from spice import measure
from spice.core import mode_pins, neighbours
from spice.netlist import instance
from spice.ngspice import read_raw, simulate

from .operating import NODES
from .placement import placed_name

HELD = dict(capa="xosc.capa", capb="xosc.capb", vint="xosc.vint", vc="xosc.vc", phi="phi", phib="phib")
PAIRS = tuple(itertools.combinations(NODES, 2))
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
    lines.append(f"Vhold_vref vref 0 dc {vref_v:.6f}" + (" ac 1" if vref_input else ""))
    return lines + mode_pins(False) + neighbours(corner)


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

def ota_balance(corner, band, state, folder, o1_node):
    """Bias of the OTA's first-stage output where the output stage sources what its sink takes at vc's mean.
    In the cycle vc's capacitive load takes no mean current, so the integrator sits there on average."""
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
    return float(zeros[0])


def integrator_noise(corner, band, phase, waves, folder, o1_node):
    """Bias of the OTA's first-stage output, and the noise current into vc at the integrator's mean bias
    referred to vref.

    The current noise into vc is taken with vint held at vref, where the integrator holds it on average,
    and divided by the gain from vref. Below the cycle rate this is how the OTA and its bias move the
    frequency: the integrator cancels a slow current into vc by an offset at its input."""
    folder = Path(folder) / "noise_integrator"
    state = mean_state(phase, waves)
    o1 = ota_balance(corner, band, state, folder, o1_node)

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

    frequency, devices, cross, flicker = core_spectra(folder, len(states), outputs)
    return CoreNoise(points, frequency, devices, cross, flicker, current_direction(phase, waves, points))


def core_spectra(folder, phases, outputs):
    """Frequency axis, devices, and the cross spectra and their flicker parts from the raw files of the core's
    noise run. The raw files are read and removed, since they hold every noise source of every device."""
    spectra = {}
    for k in range(phases):
        for name in outputs:
            path = folder / f"p{k:02d}_{name}.raw"
            spectra[k, name] = read_noise_parts(path)
            path.unlink()
    frequency = spectra[0, NODES[0]][0]
    devices = sorted(spectra[0, NODES[0]][1])
    for (k, name), (found, totals, _, _) in spectra.items():
        if len(found) != len(frequency) or not np.allclose(found, frequency) or sorted(totals) != devices:
            raise ValueError(f"bias point {k}, output {name}: a different frequency axis or device list")
    cross, flicker = (cross_spectra(spectra, devices, phases, len(frequency), part) for part in (1, 2))
    return frequency, devices, cross, flicker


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


def trip_states(phase, waves):
    """(phase, held state) of each comparator where its branch rises through vc."""
    states = {}
    for node in COMPARATORS:
        at = crossing_phase(phase, waves[node], waves["vc"])
        states[node] = (at, state_at(phase, waves, at))
    return states


def trip_search(corner, band, states, o1_v, o1_node, folder):
    """Static offset of each comparator: the held branch voltage that puts its output at VDD/2, with the rest
    held as at the crossing, less vc there."""
    first = next(iter(states.values()))[1]
    lines = core_lines(corner, band, first["vref"], "Comparator trip search", vref_input=False)
    lines += held(first, o1_v, o1_node)
    body = []
    for node, (_, state) in states.items():
        body += alter(state) + [
            f"dc vhold_{node} {state['vc'] - TRIP_SPAN:.6f} {state['vc'] + TRIP_SPAN:.6f} {TRIP_STEP:g}",
            f"write sweep_{node}.raw v({COMPARATORS[node]})"]
    simulate("\n".join(lines + control(body, sqrnoise=False)) + "\n", folder, "trip_search")
    offsets = {}
    for node, (at, state) in states.items():
        names, data = read_raw(folder / f"sweep_{node}.raw")
        edges = measure.crossings(data[:, 0], data[:, 1], corner.vdd / 2, rising=False)
        if len(edges) != 1:
            raise ValueError(f"the comparator on {node} crosses VDD/2 {len(edges)} times in the held sweep")
        offsets[node] = float(edges[0]) - state["vc"]
    return offsets


def comparator_noise(corner, band, node, at, state, o1_v, o1_node, folder):
    """TripNoise of the comparator on node, held at its trip. One run a comparator, so that its branch source
    is the only AC input."""
    lines = core_lines(corner, band, state["vref"], "Comparator noise at its trip", vref_input=False)
    lines += held(state, o1_v, o1_node, ac=node)
    body = [f"noise v({COMPARATORS[node]}) vhold_{node} {sweep_text(TRIP_SWEEP)} 1", "setplot noise1",
            f"write trip_{node}.raw"]
    simulate("\n".join(lines + control(body)) + "\n", folder, f"trip_{node}")
    frequency, _, spectrum = read_noise(folder / f"trip_{node}.raw")
    return trip_figures(node, at, state[node], frequency, spectrum["onoise_spectrum"], spectrum["inoise_spectrum"])


def trip_noise(corner, band, phase, waves, o1_v, o1_node, folder):
    """Input-referred noise of each comparator at its trip. The comparator decides where the branch passes
    vc plus its static offset, so its trip phase is there."""
    folder = Path(folder) / "noise_trip"
    states = trip_states(phase, waves)
    offsets = trip_search(corner, band, states, o1_v, o1_node, folder)
    results = []
    for node, offset in offsets.items():
        at = crossing_phase(phase, np.asarray(waves[node], dtype=float) - offset, waves["vc"])
        state = dict(state_at(phase, waves, at), **{node: float(np.interp(at, phase, waves["vc"], period=1.0) + offset)})
        results.append(comparator_noise(corner, band, node, at, state, o1_v, o1_node, folder))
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
    # the core rail in bypass, as the loop runs, is VDD less the pass device's few mV
    lines += [instance(corner.netlist, "bias", "bias", dict(en="en", ib_cmp="ib_cmp", ib_ota="ib_ota",
                                                             ib_cp="ib_cp", ib_reg="ib_reg", vdd="vdd", vss="0")),
              "Xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u",
              "Xload_ota ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u",
              "Xload_reg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u",
              instance(corner.netlist, "pump", "pump", dict(up="up", upb="upb", dn="dn", dnb="dnb", cp_en="cp_en",
                       preset="preset", en="en", ib="ib_cp", vout="vref", vz="vz", vddc="vdd", vdd="vdd",
                       vss="0")),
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
