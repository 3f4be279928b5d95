import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import linear
from model.noise import phase_noise_dbc_hz, power_law_area
from spice import extract
from spice.ngspice import cpu_seconds

from . import device_noise
from .device_noise import CORE_SOURCES, FILTER_SOURCES, NODES, inlined, source_of

F_OUT = 200e6
RATIO = 8
BAND_HZ = (10e3, 12.5e6)
POINTS_PER_DECADE = 40
CHECK_PER_DECADE = 10       # a coarser grid, to show that the integral has converged
COMPARATORS = "comparators"
REVERSING = ("R1", "output select")        # sources whose bias current turns over each half-period
REQUIRED = ["branch rppd", "branch PMOS switch", "R1", "integrator OTA", "bias", COMPARATORS, "pump", "Rz"]


# CHECKS

def checked_psd(values, label):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{label}: a noise density is missing or not finite")
    if np.any(values < 0):
        raise ValueError(f"{label}: a noise density is negative")
    return values


def checked_axis(frequency, label):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) \
            or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{label}: the frequency axis must be two or more positive rising values")
    return frequency


def log_interp(target, frequency, values):
    """Log-log interpolation of a density, and linear in log f next to a zero."""
    values = np.asarray(values, dtype=float)
    target, frequency = np.log(target), np.log(frequency)
    positive = values > 0
    loglog = np.exp(np.interp(target, frequency, np.log(np.where(positive, values, 1.0))))
    both = np.interp(target, frequency, positive.astype(float)) > 1 - 1e-9
    return np.where(both, loglog, np.interp(target, frequency, values))


# OFFSET GRID AND INTEGRATION

def offsets(span=BAND_HZ, per_decade=POINTS_PER_DECADE):
    low, high = span
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ValueError(f"the band {low} to {high} Hz is empty")
    return np.geomspace(low, high, math.ceil(per_decade * math.log10(high / low)) + 1)


def rj_ps(offset_hz, l_dbc_hz, carrier_hz=F_OUT):
    """sqrt(2*integral of L df)/(2*pi*carrier), L as a power density taken as a power law between offsets."""
    offset_hz = checked_axis(offset_hz, "integration")
    level = np.asarray(l_dbc_hz, dtype=float)
    if level.shape != offset_hz.shape or np.any(np.isnan(level)) or np.any(level == np.inf):
        raise ValueError("the phase noise must be a finite level (or no noise) at every offset")
    return math.sqrt(2 * power_law_area(offset_hz, 10 ** (level / 10))) / (2 * math.pi * carrier_hz) * 1e12


# CORE SOURCES THROUGH THE ISF

def isf_weights(isf, phase):
    """Gamma/q_max of each ISF node at the bias phases, in 1/C, as (phase, node)."""
    missing = [node for node in NODES if node not in isf]
    if missing:
        raise ValueError(f"no ISF for {', '.join(missing)}")
    columns = []
    for node in NODES:
        entry = isf[node]
        at, gamma = np.asarray(entry.phase, dtype=float), np.asarray(entry.gamma, dtype=float)
        if at.shape != gamma.shape or len(at) < 2 or not (np.all(np.isfinite(at)) and np.all(np.isfinite(gamma))):
            raise ValueError(f"ISF of {node}: phase and gamma must be finite and of one length")
        if not (math.isfinite(entry.q_max_c) and entry.q_max_c > 0):
            raise ValueError(f"ISF of {node}: q_max must be positive")
        order = np.argsort(at)
        columns.append(np.interp(phase, at[order] % 1.0, gamma[order], period=1.0) / entry.q_max_c)
    return np.array(columns).T


@dataclasses.dataclass
class Cyclostationary:
    white: float                # mean over the cycle of (sum of weighted currents)^2 at the carrier
    baseband: np.ndarray        # (frequency): squared mean over the cycle, the part that reaches dc


def cyclostationary(weights, cross, frequency, carrier_hz=F_OUT, flicker=None, direction=None):
    """Frequency noise of one device from its cross spectra into the ISF nodes.

    At each bias phase the weighted sum of its currents, sum of Gamma_n/q_n * i_n, has the density
    w'Rw. Its mean over the cycle is what white noise gives through Gamma_rms, and the square of the
    mean of its signed amplitude is the part that reaches dc, where flicker acts through Gamma_dc.
    The thermal part keeps its sign against the device's current into its main node. The flicker part,
    a slow change of the device's conductance, drives a current in the direction of its bias current, so
    its sign also turns with direction, (phase, node), the sign of that bias current into each node."""
    weights = np.asarray(weights, dtype=float)
    cross = np.asarray(cross, dtype=float)
    frequency = checked_axis(frequency, "device noise")
    if cross.shape != (weights.shape[0], len(frequency), weights.shape[1], weights.shape[1]):
        raise ValueError("cross spectra and ISF weights do not match in phases or nodes")
    flicker = np.zeros_like(cross) if flicker is None else np.asarray(flicker, dtype=float)
    direction = np.ones(weights.shape) if direction is None else np.asarray(direction, dtype=float)
    if flicker.shape != cross.shape or direction.shape != weights.shape:
        raise ValueError("the flicker parts or the current's direction do not match the cross spectra")
    if not (np.all(np.isfinite(cross)) and np.all(np.isfinite(flicker)) and np.all(np.isfinite(direction))):
        raise ValueError("a cross spectrum is not finite")
    checked_psd(np.einsum("pfnn->pfn", cross), "current noise into a node")
    checked_psd(np.einsum("pfnn->pfn", flicker), "flicker into a node")
    if np.any(np.einsum("pfnn->pfn", flicker) > np.einsum("pfnn->pfn", cross) * (1 + 1e-9)):
        raise ValueError("the flicker into a node exceeds its total noise")
    main = int(np.argmax(np.einsum("pfnn->n", cross)))

    def signed_mean(part, turn):
        power = np.maximum(np.einsum("pn,pfnm,pm->pf", weights, part, weights), 0.0)
        sign = np.sign(np.einsum("pn,pfn->pf", weights, part[:, :, :, main])) * turn[:, None]
        return np.mean(sign * np.sqrt(power), axis=0) ** 2

    baseband = signed_mean(cross - flicker, np.ones(len(weights))) + signed_mean(flicker, direction[:, main])
    power = np.maximum(np.einsum("pn,pfnm,pm->pf", weights, cross, weights), 0.0)
    white = float(log_interp(carrier_hz, frequency, np.mean(power, axis=0)))
    return Cyclostationary(white, baseband)


def core_frequency_noise(parts, frequency, offset_hz, carrier_hz=F_OUT, dc=True):
    """Single-sided density of d(phi)/dt, rad^2/s^2/Hz, of a group of devices: the white level through the
    cycle, less its dc part, plus the dc part at each offset (left out where dc is false)."""
    total = np.zeros(len(offset_hz))
    for part in parts:
        at_carrier = float(log_interp(carrier_hz, frequency, part.baseband))
        total += max(part.white - at_carrier, 0.0)
        if dc:
            total += log_interp(offset_hz, frequency, part.baseband)
    return total


def free_running_dbc_hz(frequency_noise, offset_hz, psd_ref, q_ref):
    """L of a core source from Hajimiri-Lee, with Gamma_eff,rms = sqrt(S_phidot)*q_max/sqrt(S_i) at its main node,
    which folds the cycle, the other nodes and flicker into the effective ISF."""
    levels = []
    for density, offset in zip(frequency_noise, offset_hz):
        if density <= 0:
            levels.append(-np.inf)
            continue
        gamma_eff = math.sqrt(density) * q_ref / math.sqrt(psd_ref)
        levels.append(phase_noise_dbc_hz(gamma_eff, psd_ref, q_ref, float(offset)))
    return np.array(levels)


def threshold_dbc_hz(trip, response, offset_hz, carrier_hz=F_OUT):
    """L of a comparator's input noise, taken once a period as a threshold error of that trip.

    The trip's error moves the edges by the response h[m] at the m-th edge after it, and the integrator takes
    back all but its settled part. Over one sample a period, H(f) = sum of (h[m] - h_settled) z^m plus
    h_settled/(1 - z), z = exp(-j*2*pi*f*T), and the edge times take 2*T*var(v_n)*|H|^2 from the white part of
    the noise and S_v*|H|^2 from its flicker excess."""
    if trip.node != response.node:
        raise ValueError(f"the response of the comparator on {response.node} given for the one on {trip.node}")
    advance = np.asarray(response.advance, dtype=float)
    if advance.ndim != 1 or len(advance) < 2 or not np.all(np.isfinite(advance)) or not math.isfinite(response.settled):
        raise ValueError(f"comparator on {trip.node}: the threshold response is missing or not finite")
    if not (math.isfinite(response.period) and response.period > 0):
        raise ValueError(f"comparator on {trip.node}: the period must be positive")
    if not (math.isfinite(trip.white_v2) and trip.white_v2 >= 0):
        raise ValueError(f"comparator on {trip.node}: the white variance is negative or not finite")
    flicker = log_interp(offset_hz, checked_axis(trip.frequency_hz, "comparator noise"),
                         checked_psd(trip.flicker_v2_hz, f"comparator on {trip.node}"))
    z = np.exp(-2j * math.pi * np.asarray(offset_hz)[:, None] * response.period * np.arange(len(advance)))
    transfer = np.abs((z * (advance - response.settled)).sum(axis=1) + response.settled / (1 - z[:, 1])) ** 2
    edge_time = (2 * response.period * trip.white_v2 + flicker) * transfer
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * math.pi * carrier_hz) ** 2 * edge_time / 2)


# VREF-SIDE SOURCES

def vref_dbc_hz(loop, offset_hz, vref_v2_hz):
    """L in lock of a noise voltage at vref: |Kvco| through the inner loop and 1/s, closed by the loop."""
    transfer = loop.core(offset_hz) / (1 + loop.open_loop(offset_hz))
    density = np.abs(transfer) ** 2 * checked_psd(vref_v2_hz, "noise at vref") / 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(density)


def in_lock_dbc_hz(loop, offset_hz, free_dbc_hz):
    """The oscillator's own noise high-passed by the loop, 1/(1 + G)."""
    return free_dbc_hz + 20 * np.log10(np.abs(1 / (1 + loop.open_loop(offset_hz))))


# ESTIMATE

def main_node(core, members, carrier_hz=F_OUT):
    """The node that takes most of a group's white current noise, and that noise averaged over the cycle."""
    carrier = int(np.argmin(abs(np.log(core.frequency_hz / carrier_hz))))
    into = np.einsum("dpnn->n", core.cross[members, :, carrier]) / len(core.phase)
    return NODES[int(np.argmax(into))], float(np.max(into))


def vint_path_ohm(isf, loop, params):
    """Resistance from the active branch to vint that vint's Gamma_dc stands for.

    A dc current into vint must flow back through that path, so the integrator moves the branch mean,
    vref_offset + vref_gain*vref, by the current times the path, and the frequency by |Kvco|/vref_gain
    times that. Gamma_dc/q_max is 2*pi times the frequency per ampere."""
    entry = isf["vint"]
    return entry.gamma_dc * params.vref_gain_ratio / (entry.q_max_c * 2 * math.pi * loop.kvco_hz_v)


@dataclasses.dataclass
class Source:
    name: str
    route: str
    in_lock_dbc_hz: np.ndarray
    free_dbc_hz: np.ndarray


def add_dbc(*levels):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(sum(10 ** (np.asarray(level) / 10) for level in levels))


def bias_direction(core, name):
    """(phase, node) sign of a source's bias current into each node. The current of R1 and of the conducting
    output gate turns over with vosc about vint, and every other source's keeps its direction."""
    direction = np.asarray(core.direction, dtype=float)
    if direction.shape != (len(core.phase),) or not np.all(np.isin(direction, (-1.0, 0.0, 1.0))):
        raise ValueError("the direction of the current through R1 is missing or not a sign at each bias phase")
    if name not in REVERSING:
        return np.ones((len(core.phase), len(NODES)))
    into = {"vint": direction, "vc": direction, "capa": -direction, "capb": -direction}
    return np.array([into[node] for node in NODES]).T


def core_source(name, members, isf, noise, loop, weights, offset_hz, carrier_hz=F_OUT):
    """A core source through the ISF of the node it mostly meets. Below the cycle rate a source at vc
    goes in as its noise at vref from the integrator at its mean bias, and only its upconverted part
    through the ISF, since the sign of its current into vc turns over the cycle where the OTA's input
    swings."""
    core = noise.core
    main, psd_ref = main_node(core, members, carrier_hz)
    at_dc = main != "vc"
    direction = bias_direction(core, name)
    parts = [cyclostationary(weights, core.cross[d], core.frequency_hz, carrier_hz, core.flicker[d], direction)
             for d in members]
    density = core_frequency_noise(parts, core.frequency_hz, offset_hz, carrier_hz, dc=at_dc)
    free = free_running_dbc_hz(density, offset_hz, psd_ref, isf[main].q_max_c) if psd_ref > 0 \
        else np.full(len(offset_hz), -np.inf)
    source = Source(name, f"ISF at {main}", in_lock_dbc_hz(loop, offset_hz, free), free)
    if at_dc:
        return source
    integrator = noise.integrator
    rows = [integrator.devices.index(core.devices[d]) for d in members if core.devices[d] in integrator.devices]
    if len(rows) != len(members):
        raise ValueError(f"{name}: devices missing from the integrator's noise run")
    voltage = log_interp(offset_hz, integrator.frequency_hz, checked_psd(integrator.vref_v2_hz[rows].sum(axis=0), name))
    with np.errstate(divide="ignore"):
        free_vref = 10 * np.log10(np.abs(loop.core(offset_hz)) ** 2 * voltage / 2)
    return Source(name, f"ISF at {main} above dc, at vref through the integrator at dc",
                  add_dbc(source.in_lock_dbc_hz, vref_dbc_hz(loop, offset_hz, voltage)), add_dbc(free, free_vref))


def comparator_source(isf, noise, loop, weights, offset_hz, thresholds, carrier_hz=F_OUT):
    """The comparators' input noise as threshold errors of their trips, with their kickback into the held
    nodes."""
    trips = noise.trips
    if sorted(trip.node for trip in trips) != ["capa", "capb"] or sorted(thresholds) != ["capa", "capb"]:
        raise ValueError("a comparator's trip noise or threshold response is missing")
    free = add_dbc(*(threshold_dbc_hz(trip, thresholds[trip.node], offset_hz, carrier_hz) for trip in trips))
    core = noise.core
    members = [d for d, device in enumerate(core.devices) if source_of(device, CORE_SOURCES) == "comparator kickback"]
    parts = [cyclostationary(weights, core.cross[d], core.frequency_hz, carrier_hz, core.flicker[d]) for d in members]
    kickback = core_frequency_noise(parts, core.frequency_hz, offset_hz, carrier_hz)
    with np.errstate(divide="ignore"):
        free = add_dbc(free, 10 * np.log10(kickback / (2 * (2 * math.pi * offset_hz) ** 2)))
    return Source(COMPARATORS, "threshold error of each trip, and kickback through the ISF",
                  in_lock_dbc_hz(loop, offset_hz, free), free)


def estimate(params, isf, noise, thresholds, offset_hz, carrier_hz=F_OUT):
    """Every source's phase noise at the output in lock, at ratio 8."""
    loop = linear.Loop(params, RATIO)
    weights = isf_weights(isf, noise.core.phase)
    groups = {}
    for d, device in enumerate(noise.core.devices):
        groups.setdefault(source_of(device, CORE_SOURCES), []).append(d)
    sources = [core_source(name, members, isf, noise, loop, weights, offset_hz, carrier_hz)
               for name, members in groups.items() if name != "comparator kickback"]
    sources.append(comparator_source(isf, noise, loop, weights, offset_hz, thresholds, carrier_hz))

    duty = params.pfd_reset_s * params.f_ref_hz
    impedance2 = np.abs(loop.impedance(offset_hz)) ** 2
    groups = {}
    for d, device in enumerate(noise.filter.devices):
        groups.setdefault(source_of(device, FILTER_SOURCES), []).append(d)
    for name, members in groups.items():
        on = checked_psd(noise.filter.on_a2_hz[members].sum(axis=0), name)
        off = checked_psd(noise.filter.off_a2_hz[members].sum(axis=0), name)
        voltage = impedance2 * log_interp(offset_hz, noise.filter.frequency_hz, duty * on + (1 - duty) * off)
        with np.errstate(divide="ignore"):
            free = 10 * np.log10(np.abs(loop.core(offset_hz)) ** 2 * voltage / 2)
        sources.append(Source(name, "current into vref through the filter", vref_dbc_hz(loop, offset_hz, voltage), free))

    missing = [name for name in REQUIRED if name not in {source.name for source in sources}]
    if missing:
        raise ValueError(f"no noise from {', '.join(missing)}")
    return loop, duty, sources


def total_dbc_hz(sources):
    return add_dbc(*(source.in_lock_dbc_hz for source in sources))


# BENCH

def write_table(path, offset_hz, sources):
    names = [source.name for source in sources] + ["total"]
    levels = [source.in_lock_dbc_hz for source in sources] + [total_dbc_hz(sources)]
    with open(path, "w") as table:
        table.write("offset_hz," + ",".join(f'"{name}"' for name in names) + "\n")
        for k, offset in enumerate(offset_hz):
            table.write(f"{offset:.6e}," + ",".join(f"{level[k]:.3f}" for level in levels) + "\n")


ROOT = Path(__file__).resolve().parent.parent


def with_core_schematic(netlist, folder):
    """The bench's netlist with the core's schematic added, where the configuration leaves the core out."""
    netlist = Path(netlist)
    if re.search(r"(?im)^\.subckt\s+osc_core\b", netlist.read_text(errors="replace")):
        return netlist, "extracted core" if "extracted by Magic" in netlist.read_text(errors="replace") else "schematic"
    text = netlist.read_text(errors="replace") + "\n* CORE SCHEMATIC\n"
    text += inlined(ROOT / "ip/osc_core.spice", {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)})
    combined = Path(folder) / "cells_with_core.spice"
    combined.write_text(text)
    return combined, "schematic core"


def main():
    from . import isf as sensitivity
    from spice.corner import Corner

    # every deck of the bench, the model's too, reads the netlist from the environment
    netlist, core_view = with_core_schematic(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    corner = Corner.from_environment()
    print(f"# oscillator core: {core_view}", flush=True)
    folder = corner.folder

    # MODEL AND OPERATING POINT
    params = extract.parameters(folder)
    band, vref, frequency = sensitivity.operating_point(corner)
    print(f"# core at band {band}, vref {vref:.5f} V: {frequency / 1e6:.3f} MHz", flush=True)

    # SENSITIVITIES AND DEVICE NOISE
    view = device_noise.core_view(corner.netlist)
    if view.places:
        devices = [place for place in view.places.values() if place != device_noise.FLOATING]
        print(f"# drawn core: {len(devices)} devices placed on {len(set(devices))} schematic devices by model, nets and "
              f"size, {len(view.places) - len(devices)} floating-wire resistors; OTA first stage at {view.o1}")
    isf, report, thresholds, floor = sensitivity.measure(corner, band, vref, folder, twin=not view.places)
    print(f"# numerical floor of a kick, from two runs with no charge: {floor * 1e12:.3f} ps")
    for node in NODES:
        entry, info = isf[node], report[node]
        if "twin" in info:
            print(f"# ISF {node}: {info['twin']}'s Gamma half a period on, the schematic's branches being equal: "
                  f"Gamma_rms {entry.gamma_rms:.4f}, Gamma_dc {entry.gamma_dc:+.4f}, q_max {entry.q_max_c * 1e15:.1f} fC "
                  f"({entry.c_node_f * 1e15:.0f} fF, {entry.swing_v:.3f} V)")
            continue
        print(f"# ISF {node}: Gamma_rms {entry.gamma_rms:.4f}, Gamma_dc {entry.gamma_dc:+.4f}, "
              f"q_max {entry.q_max_c * 1e15:.1f} fC ({entry.c_node_f * 1e15:.0f} fF, {entry.swing_v:.3f} V), kicks of "
              f"{info['kick'] / entry.q_max_c * 100:.1f} % of q_max moving the phase {info['rms_advance'] * 1e12:.3f} ps "
              f"rms, scatter of a kick {info['noise'] * 1e12:.3f} ps, recovery {info['ratio']:.3f} a period, "
              f"settling share {info['settling']:.3f}, linearity "
              + " ".join(f"{ratio:.3f}" for ratio in info["linearity"]))
    for node, response in thresholds.items():
        print(f"# threshold of the comparator on {node}: {response.advance[0] * 1e9:+.3f} ps/mV at the first edge, "
              f"{response.advance[5] * 1e9:+.3f} at the sixth, {response.settled * 1e9:+.4f} settled, recovery "
              f"{response.ratio:.3f} a period")
    phase, waves = sensitivity.cycle(corner, band, vref, folder)
    noise = device_noise.measure_all(corner, band, vref, phase, waves, folder, view)
    integrator = noise.integrator
    ota = [d for d, device in enumerate(integrator.devices) if source_of(device, CORE_SOURCES) == "integrator OTA"]
    density = np.sqrt(log_interp(np.array([10e3, 1e6]), integrator.frequency_hz, integrator.vref_v2_hz[ota].sum(axis=0)))
    print(f"# OTA first stage held at {integrator.o1_v:.4f} V, its output balanced at vc's mean; "
          f"{integrator.gm_a_v[0] * 1e3:.2f} mA/V from vref to vc; input noise {density[0] * 1e9:.1f} nV/rtHz at "
          f"10 kHz and {density[1] * 1e9:.1f} at 1 MHz")
    for trip in noise.trips:
        print(f"# comparator on {trip.node}: trip at phase {trip.phase:.3f}, {trip.trip_v:.4f} V held, gain "
              f"{trip.gain:.1f}, input noise {math.sqrt(trip.white_v2) * 1e6:.0f} uV rms over its band")

    # PHASE NOISE AND JITTER
    grid = offsets()
    loop, duty, sources = estimate(params, isf, noise, thresholds, grid)
    print(f"# loop at ratio {RATIO}: |Kvco| {loop.kvco_hz_v / 1e6:.1f} MHz/V, inner loop {loop.inner_s * 1e9:.2f} ns, "
          f"bandwidth {linear.bandwidth_of(loop.closed_loop) / 1e6:.3f} MHz, pump on for {duty * 100:.2f} % of "
          f"a reference period (model at {corner.name})")
    total = total_dbc_hz(sources)
    result = rj_ps(grid, total)
    at_1mhz = np.argmin(abs(grid - 1e6))
    for source in sorted(sources, key=lambda source: -rj_ps(grid, source.in_lock_dbc_hz)):
        own = rj_ps(grid, source.in_lock_dbc_hz)
        print(f"# source {source.name}: {own:.2f} ps rms, {100 * (own / result) ** 2:.1f} % of the variance, "
              f"L(1 MHz) {source.in_lock_dbc_hz[at_1mhz]:.1f} dBc/Hz in lock, {source.free_dbc_hz[at_1mhz]:.1f} "
              f"free running, {source.route}")
    core = noise.core
    unsigned = dataclasses.replace(noise, core=dataclasses.replace(core, direction=np.ones(len(core.phase))))
    _, _, plain = estimate(params, isf, unsigned, thresholds, grid)
    print("# check: with their flicker unsigned, as if their current kept its direction, " + ", ".join(
        f"{source.name} would give {rj_ps(grid, source.in_lock_dbc_hz):.2f} ps" for source in plain
        if source.name in REVERSING))
    print(f"# check: vint's Gamma_dc stands for {vint_path_ohm(isf, loop, params) / 1e3:.1f} kOhm from the active "
          f"branch to vint, R1 and a transmission gate")
    coarse = offsets(per_decade=CHECK_PER_DECADE)
    _, _, check = estimate(params, isf, noise, thresholds, coarse)
    print(f"# integrated from {BAND_HZ[0] / 1e3:g} kHz to {BAND_HZ[1] / 1e6:g} MHz on {POINTS_PER_DECADE} points a "
          f"decade; {CHECK_PER_DECADE} a decade gives {rj_ps(coarse, total_dbc_hz(check)):.3f} ps")
    print("# reference ideal: its phase noise reaches the output through N*G/(1+G) and is not in rj_ps")
    print("# estimate from simulated sensitivities (ISF) and device noise (.noise), not from a noiseless run")
    write_table(folder / "phase_noise.csv", grid, sources)
    (folder / "run.txt").write_text(f"{corner.name}, {core_view}, ratio {RATIO}, rj {result:.2f} ps from "
                                    f"{BAND_HZ[0] / 1e3:g} kHz to {BAND_HZ[1] / 1e6:g} MHz\n")
    print(f"# cpu time {cpu_seconds():.0f} s")
    print(f"# rj_ps: model estimate from the {core_view}'s impulse sensitivity and device noise")
    print(f"rj_ps = {result:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
