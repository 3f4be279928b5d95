import dataclasses
import math

import numpy as np

from . import linear
from .noise import phase_noise_dbc_hz, power_law_area

F_OUT = 200e6
RATIO = 8
BAND_HZ = (10e3, 12.5e6)
POINTS_PER_DECADE = 40
CHECK_PER_DECADE = 10       # a coarser grid, to show that the integral has converged
COMPARATORS = "comparators"
KICKBACK = "comparator kickback"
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

def isf_weights(isf, phase, nodes):
    """Gamma/q_max of each ISF node at the bias phases, in 1/C, as (phase, node) in the order of nodes."""
    missing = [node for node in nodes if node not in isf]
    if missing:
        raise ValueError(f"no ISF for {', '.join(missing)}")
    columns = []
    for node in nodes:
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


def free_vref_dbc_hz(loop, offset_hz, vref_v2_hz):
    """L of the free-running core from a noise voltage at vref, |Kvco| through the inner loop and 1/s."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.abs(loop.core(offset_hz)) ** 2 * vref_v2_hz / 2)


# ESTIMATE

def main_node(core, members, nodes, carrier_hz=F_OUT):
    """The node that takes most of a group's white current noise, and that noise averaged over the cycle."""
    carrier = int(np.argmin(abs(np.log(core.frequency_hz / carrier_hz))))
    into = np.einsum("dpnn->n", core.cross[members, :, carrier]) / len(core.phase)
    return nodes[int(np.argmax(into))], float(np.max(into))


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


def bias_direction(core, name, nodes):
    """(phase, node) sign of a source's bias current into each node. The current of R1 and of the conducting
    output gate turns over with vosc about vint, and every other source's keeps its direction."""
    direction = np.asarray(core.direction, dtype=float)
    if direction.shape != (len(core.phase),) or not np.all(np.isin(direction, (-1.0, 0.0, 1.0))):
        raise ValueError("the direction of the current through R1 is missing or not a sign at each bias phase")
    if name not in REVERSING:
        return np.ones((len(core.phase), len(nodes)))
    into = {"vint": direction, "vc": direction, "capa": -direction, "capb": -direction}
    return np.array([into[node] for node in nodes]).T


def core_source(name, members, isf, noise, loop, weights, offset_hz, nodes, carrier_hz=F_OUT):
    """A core source through the ISF of the node it mostly meets. Below the cycle rate a source at vc
    goes in as its noise at vref from the integrator at its mean bias, and only its upconverted part
    through the ISF, since the sign of its current into vc turns over the cycle where the OTA's input
    swings."""
    core = noise.core
    main, psd_ref = main_node(core, members, nodes, carrier_hz)
    at_dc = main != "vc"
    direction = bias_direction(core, name, nodes)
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
    return Source(name, f"ISF at {main} above dc, at vref through the integrator at dc",
                  add_dbc(source.in_lock_dbc_hz, vref_dbc_hz(loop, offset_hz, voltage)),
                  add_dbc(free, free_vref_dbc_hz(loop, offset_hz, voltage)))


def comparator_source(noise, loop, weights, offset_hz, thresholds, kickback, carrier_hz=F_OUT):
    """The comparators' input noise as threshold errors of their trips, with their kickback into the held
    nodes from the core devices in kickback."""
    trips = noise.trips
    if sorted(trip.node for trip in trips) != ["capa", "capb"] or sorted(thresholds) != ["capa", "capb"]:
        raise ValueError("a comparator's trip noise or threshold response is missing")
    free = add_dbc(*(threshold_dbc_hz(trip, thresholds[trip.node], offset_hz, carrier_hz) for trip in trips))
    core = noise.core
    parts = [cyclostationary(weights, core.cross[d], core.frequency_hz, carrier_hz, core.flicker[d]) for d in kickback]
    density = core_frequency_noise(parts, core.frequency_hz, offset_hz, carrier_hz)
    with np.errstate(divide="ignore"):
        free = add_dbc(free, 10 * np.log10(density / (2 * (2 * math.pi * offset_hz) ** 2)))
    return Source(COMPARATORS, "threshold error of each trip, and kickback through the ISF",
                  in_lock_dbc_hz(loop, offset_hz, free), free)


def filter_source(name, members, noise, loop, duty, offset_hz):
    """A pump or filter source as its current into vref through the filter's impedance, weighted by the
    share of the reference period with the steering switches on."""
    on = checked_psd(noise.filter.on_a2_hz[members].sum(axis=0), name)
    off = checked_psd(noise.filter.off_a2_hz[members].sum(axis=0), name)
    impedance2 = np.abs(loop.impedance(offset_hz)) ** 2
    voltage = impedance2 * log_interp(offset_hz, noise.filter.frequency_hz, duty * on + (1 - duty) * off)
    return Source(name, "current into vref through the filter", vref_dbc_hz(loop, offset_hz, voltage),
                  free_vref_dbc_hz(loop, offset_hz, voltage))


def groups(names, devices):
    """Indices of devices by the source name of each, in the order in which the sources first come."""
    if len(names) != len(devices):
        raise ValueError(f"{len(names)} source names for {len(devices)} devices")
    found = {}
    for d, name in enumerate(names):
        found.setdefault(name, []).append(d)
    return found


def estimate(params, isf, noise, thresholds, offset_hz, nodes, core_names, filter_names, carrier_hz=F_OUT):
    """Every source's phase noise at the output in lock, at ratio 8. nodes are the ISF nodes in the order of
    the cross spectra, and core_names and filter_names the source of each device of the core's and the
    filter side's noise runs."""
    loop = linear.Loop(params, RATIO)
    weights = isf_weights(isf, noise.core.phase, nodes)
    core = groups(core_names, noise.core.devices)
    kickback = core.pop(KICKBACK, [])
    sources = [core_source(name, members, isf, noise, loop, weights, offset_hz, nodes, carrier_hz)
               for name, members in core.items()]
    sources.append(comparator_source(noise, loop, weights, offset_hz, thresholds, kickback, carrier_hz))

    duty = params.pfd_reset_s * params.f_ref_hz
    sources += [filter_source(name, members, noise, loop, duty, offset_hz)
                for name, members in groups(filter_names, noise.filter.devices).items()]

    missing = [name for name in REQUIRED if name not in {source.name for source in sources}]
    if missing:
        raise ValueError(f"no noise from {', '.join(missing)}")
    return loop, duty, sources


def total_dbc_hz(sources):
    return add_dbc(*(source.in_lock_dbc_hz for source in sources))
