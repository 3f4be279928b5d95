import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spice.core import ALPHA0, F_OUT, START_UP, deck, read_state, reading, schedule
from spice.corner import Corner
from spice.measure import crossings
from spice.ngspice import column, cpu_seconds, read_raw, simulate

NODES = ("capa", "capb", "vint", "vc")
CYCLE_PROBES = {"capa": "xosc.capa", "capb": "xosc.capb", "vint": "xosc.vint", "vc": "xosc.vc",
                "vosc": "xosc.vosc", "phi": "phi", "phib": "phib", "vref": "vref"}

# OPERATING POINT
BAND_SETTLE = 25e-9         # a band's frequency to about 1 %, enough to choose it
BAND_READ = 30e-9           # two periods or more of code 7
VREF_SETTLE = 50e-9         # the inner loop's step response within 0.05 % after a few mV of vref
VREF_READ = 30e-9
FREQ_TOLERANCE = 1e-3
GAIN_GUESS = 2.8            # |df/dvref| over f at alpha 0.5, per volt
MOST_VREF_RUNS = 4

# KICKS
# Every run from the settled state takes the same most time step, since the step moves the period by
# parts in 10^4 and the kicks are placed from the period of the first run. At 50 ps the phase walks by
# picoseconds between runs.
STEP = 20e-12
# At reltol=1e-4 a kicked run and its reference fall into periods that differ by up to 6e-5 for tens of periods
# (0.3 ps a period) and back, which the fit of vc's small settled advance took for a decay of 0.925 a period. At
# 1e-5 vc recovers by the inner loop's 0.7 a period, as the other nodes do, at 1.5 times the CPU time.
TOLERANCE = "reltol=1e-5"
# At 12 kicks capa's Gamma bends so much between kicks that their scatter about the line through their neighbours
# reached a tenth of their movement, where the bench refuses a node; at 16 it stays near a thirtieth.
KICKS = 16
KICK_OFFSET = 0.5           # kicks sit half a step off phi's edge
WINDOW = 6                  # periods from one kick to the next
FIRST_WINDOW = 16           # for the first kick, long enough to read its advance settled
LEAD = 2                    # periods ahead of the first kick
FAST = 2                    # periods after a kick left out of the fit
RATIOS = np.arange(0.30, 0.951, 0.005)
MOST_RATIO = 0.9
# A kick on vc leaves a tenth of the advance that it makes on its way, so it takes five times the charge, 4 mV
# on vc, to stand above the numerical noise of a kick. Its advance is still linear in it within that noise.
# vint takes twice the charge of the branches: with the plate gates its kicks at 1 % stood only 7.3 times above
# their numerical noise on the core's schematic.
KICK_SHARE = {"capa": 0.01, "capb": 0.01, "vint": 0.02, "vc": 0.05}      # kick charge over the node's q_max
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
LINEARITY_KICKS = (4, 12)   # phases of these kicks again at twice the charge, one in each half of the cycle
LINEARITY = 0.1
RESIZE_MARGIN = 1.5
MOST_SHARE = 0.2            # largest kick charge over the node's q_max when a kick is sized again
RUNS_AT_ONCE = 2            # kicked runs side by side, in CI too, on a machine that others share

# THRESHOLD PULSES
# A pulse in series with one comparator's threshold input spans exactly one trip of that comparator. It rises and
# falls while the branch is held in reset, far below the threshold, so its edges move nothing but the charge of the
# comparator's input gates.
THRESHOLD_V = 4e-3          # some 15 ps of trip time on the branch's ramp
THRESHOLD_START = -0.25     # from phi's rising edge, for the comparator on capa; capb's half a period later
THRESHOLD_STOP = 0.75
THRESHOLD_EDGE = 50e-12
THRESHOLD_PULSES = 4        # alternately on capa and capb, each sign once
THRESHOLD_WINDOW = WINDOW   # periods from one pulse to the next after the first
THRESHOLD_LENGTH = 400      # periods of the response, the fitted recovery beyond its window
COMPARATOR_INPUTS = {"capa": "xcomp_a", "capb": "xcomp_b"}
TWIN = ("capb", "capa")     # on the schematic the first branch's Gamma stands for the second's

# NODE CAPACITANCE
# One kick a node, two periods apart, of a charge that steps the node by some 25 mV
SIZING_CHARGE = {"capa": 20e-15, "capb": 20e-15, "vint": 5e-15, "vc": 5e-15}
SIZING_PHASE = {"capa": 0.25, "capb": 0.75, "vint": 0.25, "vc": 0.25}    # the branches while they charge
STEP_READ = 50e-12          # after the kick, so the banks behind their switches count
STEP_AHEAD = 20e-12
CYCLE_POINTS = 200

# CHECKS
MIN_KICKS = KICKS
MOST_GAP = 0.1              # largest stretch of the cycle without a kick
SETTLE_SHARE = 0.03         # fit residual, and the first window against its fit
MOVE_SHARE = 0.1            # slow part still moving in the last period of a window
NOISE_FLOOR = 0.05e-12      # numerical noise, whatever the node's advances
LEAST_SIGNAL = 10           # rms movement of the kicks over the noise of one kick


@dataclass
class NodeIsf:
    phase: np.ndarray
    gamma: np.ndarray
    c_node_f: float
    swing_v: float
    q_max_c: float
    gamma_rms: float
    gamma_dc: float


@dataclass
class ThresholdResponse:
    node: str                   # branch of the comparator
    period: float
    advance: np.ndarray         # per volt of threshold error at one trip, s, at each rising edge of phi after it
    settled: float              # what the trip leaves for good, s per volt
    ratio: float                # decay of the recovery over one period


@dataclass
class Shifts:
    phase: np.ndarray           # of each kick, from the last rising edge of phi before it
    advance: np.ndarray         # settled advance of each kick, s, positive when the edges come earlier
    tail: np.ndarray            # amplitude of the slow part of each kick's advance, s
    excursion: np.ndarray       # largest advance of each kick on its way, s
    last_move: np.ndarray       # what the slow part still moved over the last period of each kick's window, s
    first_read: float           # the advance read directly at the end of the first window, s
    ratio: float                # decay of the slow part over one period
    scatter: float              # rms of the fit's residual, s
    period: float


# EXTRACTION

def _finite(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{label} must be a one-dimensional sequence of finite numbers")
    return array


def kick_response(edges, reference, kick_times, fast=FAST, ratios=RATIOS):
    """The settled advance of each kick from phi's edges with the kicks and without them.

    The difference reference - edges is the advance so far. Past the first `fast` periods after a kick it
    settles as one exponential of the inner loop, A - B * ratio**m after m periods, with one ratio for every
    kick. Later kicks add to what is left of earlier ones, so the advances come from one least-squares fit
    over every edge at least `fast` periods after the last kick, and the ratio from a search over ratios.
    """
    edges, reference = _finite(edges, "edges"), _finite(reference, "reference edges")
    kick_times = _finite(kick_times, "kick times")
    if len(kick_times) == 0:
        raise ValueError("no kicks")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(reference) <= 0) or np.any(np.diff(kick_times) <= 0):
        raise ValueError("edges and kick times must increase")
    if len(reference) < 3:
        raise ValueError("fewer than 3 reference edges")
    period = float(np.mean(np.diff(reference)))

    # a kicked record may gain or lose an edge at its very end
    count = min(len(edges), len(reference))
    if abs(len(edges) - len(reference)) > 1 or np.any(np.abs(edges[:count] - reference[:count]) > period / 4):
        raise ValueError("the kicked edges do not pair with the reference edges")
    edges, reference = edges[:count], reference[:count]
    advance = reference - edges

    # EDGES IN THE FIT
    latest = np.searchsorted(kick_times, reference) - 1
    since = (reference - kick_times[np.maximum(latest, 0)]) / period
    used = np.flatnonzero((latest >= 0) & (since >= fast))
    counts = np.bincount(latest[used], minlength=len(kick_times))
    if np.any(counts < 2):
        kick = int(np.argmax(counts < 2))
        raise ValueError(f"{counts[kick]} settled edges after kick {kick}, where the fit needs 2")

    elapsed = (reference[used, None] - kick_times[None, :]) / period
    after = elapsed > 0

    def fit(ratio):
        basis = np.hstack([after, -np.where(after, ratio ** np.where(after, elapsed, 0), 0)])
        solution = np.linalg.lstsq(basis, advance[used], rcond=None)[0]
        return float(np.sqrt(np.mean((basis @ solution - advance[used]) ** 2))), solution

    scatter, ratio = min((fit(ratio)[0], ratio) for ratio in ratios)
    solution = fit(ratio)[1]
    levels, tails = solution[:len(kick_times)], solution[len(kick_times):]

    last = np.array([since[used][latest[used] == kick].max() for kick in range(len(kick_times))])
    before = np.searchsorted(edges, kick_times) - 1
    if np.any(before < 0):
        raise ValueError("a kick comes before the first edge")
    phases = (kick_times - edges[before]) / period
    if np.any(phases >= 1):
        raise ValueError("a kick lies more than a period after the edge before it")
    excursions = []
    for kick in range(len(kick_times)):
        window = np.flatnonzero(latest == kick)
        excursions.append(np.max(np.abs(advance[window] - advance[window[0] - 1])) if window[0] else 0.0)
    first_window = used[latest[used] == 0]
    return Shifts(phases, levels, tails, np.array(excursions), tails * ratio ** (last - 1) * (1 - ratio),
                  float(np.mean(advance[first_window[-2:]])), ratio, scatter, period)


def _scale(shifts):
    """The larger of the rms advance and the rms excursion of a node's kicks.

    A kick on vc moves the phase by ten times more on its way than it leaves, so its settled advance is read
    to a share of that movement rather than of itself.
    """
    return float(max(np.sqrt(np.mean(shifts.advance ** 2)), np.sqrt(np.mean(shifts.excursion ** 2))))


def check_settled(shifts, share=SETTLE_SHARE, move_share=MOVE_SHARE, floor=NOISE_FLOOR, most_ratio=MOST_RATIO):
    """Refuse a node whose phase does not settle as one decay, or whose first, long window disagrees with
    its fit by more than share of the node's scale (_scale), or where a kick still moves by more than
    move_share of its advance or of its slow part, whichever is larger, in the last period of its window.
    Returns the largest of those last two shares."""
    scale = max(_scale(shifts), floor / share)
    if shifts.ratio > most_ratio:
        raise ValueError(f"the phase has not settled: its slow part decays by only {shifts.ratio:.3f} a period")
    if shifts.scatter > share * scale:
        raise ValueError(f"the phase has not settled as one decay: the fit leaves {shifts.scatter * 1e12:.3f} ps "
                         f"rms against a scale of {scale * 1e12:.3f} ps")
    moves = np.abs(shifts.last_move) / np.maximum(np.maximum(np.abs(shifts.advance), np.abs(shifts.tail)), floor)
    worst = int(np.argmax(moves))
    if moves[worst] > move_share:
        raise ValueError(f"the phase has not settled: kick {worst} still moves "
                         f"{abs(shifts.last_move[worst]) * 1e12:.3f} ps in the last period of its window")
    error = abs(shifts.first_read - shifts.advance[0])
    if error > share * scale:
        raise ValueError(f"the phase has not settled: the first, long window reads {shifts.first_read * 1e12:.3f} ps "
                         f"where the fit gives {shifts.advance[0] * 1e12:.3f} ps")
    return max(float(moves[worst]), error / scale)


def gamma_values(advances, charges, period, q_max):
    """Gamma = dphi * q_max / dq, with dphi = 2 pi * advance / period."""
    advances, charges = _finite(advances, "advances"), _finite(charges, "charges")
    if len(advances) != len(charges):
        raise ValueError(f"{len(advances)} advances for {len(charges)} charges")
    if np.any(charges == 0) or not (period > 0 and q_max > 0):
        raise ValueError("charges must be non-zero, and the period and q_max positive")
    return 2 * np.pi * advances / period * q_max / charges


def isf_figures(phase, gamma, least=MIN_KICKS, most_gap=MOST_GAP):
    """Gamma_rms and Gamma_dc over the cycle, from samples at phases (fractions of a period) that cover it.

    Gamma is taken as linear between samples and periodic, so unequal spacing counts each sample by the
    stretch of the cycle that it stands for.
    """
    phase, gamma = _finite(phase, "phase"), _finite(gamma, "gamma")
    if len(phase) != len(gamma):
        raise ValueError(f"{len(phase)} phases for {len(gamma)} values of gamma")
    if len(phase) < least:
        raise ValueError(f"{len(phase)} kicks, fewer than {least}")
    if np.any((phase < 0) | (phase >= 1)):
        raise ValueError("a phase lies outside 0 to 1")
    order = np.argsort(phase)
    phase, gamma = phase[order], gamma[order]
    if np.any(np.diff(phase) <= 0):
        raise ValueError("two kicks share a phase")
    gaps = np.diff(np.concatenate([phase, [phase[0] + 1]]))
    if np.max(gaps) > most_gap:
        start = phase[int(np.argmax(gaps))]
        raise ValueError(f"the kicks leave {np.max(gaps):.3f} of the cycle from phase {start:.3f} uncovered")

    following = np.roll(gamma, -1)
    mean = float(np.sum(gaps * (gamma + following) / 2))
    square = float(np.sum(gaps * (gamma ** 2 + gamma * following + following ** 2) / 3))
    return math.sqrt(square), mean


def kick_noise(phase, advance, charges):
    """Numerical noise of one kick's advance, from how far each advance per charge lies off the line through
    its two neighbours in phase. The median keeps the steep stretches of Gamma out of it."""
    phase, advance, charges = (_finite(values, label) for values, label in
                               ((phase, "phase"), (advance, "advances"), (charges, "charges")))
    if not len(phase) == len(advance) == len(charges) or len(phase) < 3 or np.any(charges == 0):
        raise ValueError("the noise estimate needs three kicks or more, each with a charge")
    order = np.argsort(phase)
    phase, per_charge, size = phase[order], (advance / charges)[order], np.abs(charges[order])
    wrapped = np.concatenate([[phase[-1] - 1], phase, [phase[0] + 1]])
    before, after = wrapped[:-2], wrapped[2:]
    weight = (phase - before) / (after - before)
    line = np.roll(per_charge, 1) * (1 - weight) + np.roll(per_charge, -1) * weight
    spread = np.sqrt(1 + weight ** 2 + (1 - weight) ** 2)
    return float(1.4826 * np.median(np.abs(per_charge - line) * size / spread))


def check_linearity(single, double, share=LINEARITY, scale=0.0, least=0.0, noise=0.0):
    """Shifts of kicks of twice the charge against the shifts of one charge at the same phase, within share
    of the larger of the single shift and scale, plus three times the noise of one kick. One single shift at
    least must reach least. Returns each pair's ratio of half the double shift to the single one."""
    single, double = _finite(single, "single shifts"), _finite(double, "double shifts")
    if len(single) != len(double) or len(single) == 0:
        raise ValueError("the linearity check needs pairs of shifts")
    if not np.any(np.abs(single) >= least):
        raise ValueError("no kick of the linearity check shifts the phase enough to judge it")
    errors = np.abs(double / 2 - single)
    limits = share * np.maximum(np.abs(single), scale) + 3 * noise
    if np.any(errors > limits):
        worst = int(np.argmax(errors / limits))
        raise ValueError(f"kick shift not linear in charge: {single[worst] * 1e12:.3f} ps for one charge and "
                         f"{double[worst] * 1e12:.3f} ps for twice that")
    with np.errstate(divide="ignore", invalid="ignore"):
        return double / (2 * single)


def node_isf(shifts, charges, capacitance, swing, kicks=KICKS, floor=0.0):
    """NodeIsf of a node from the shifts of its run, with its settling and linearity checks, and the
    figures of those checks.

    The first `kicks` kicks are the regular ones. Each later kick, of twice the charge, is held against
    the advance that Gamma of the regular kicks, taken as linear between them, gives at its own phase.
    """
    settling = check_settled(shifts)
    regular = slice(0, kicks)
    charges = np.asarray(charges, dtype=float)
    q_max = capacitance * swing
    gamma = gamma_values(shifts.advance[regular], charges[regular], shifts.period, q_max)
    rms, dc = isf_figures(shifts.phase[regular], gamma)
    order = np.argsort(shifts.phase[regular])
    phase, gamma = shifts.phase[regular][order], gamma[order]

    wrapped = np.concatenate([phase - 1, phase, phase + 1])
    expected = np.interp(shifts.phase[kicks:], wrapped, np.tile(gamma, 3)) * charges[kicks:] / q_max
    expected *= shifts.period / (2 * np.pi)
    rms_advance = float(np.sqrt(np.mean(shifts.advance[regular] ** 2)))
    noise = kick_noise(shifts.phase[regular], shifts.advance[regular], charges[regular])
    if _scale(shifts) < LEAST_SIGNAL * max(noise, floor):
        raise ValueError(f"the kicks move the phase by {_scale(shifts) * 1e12:.3f} ps rms, only "
                         f"{_scale(shifts) / max(noise, floor):.1f} times the numerical noise of a kick "
                         f"({noise * 1e12:.3f} ps from their scatter, {floor * 1e12:.3f} ps from two runs with no charge)")
    linearity = check_linearity(expected / 2, shifts.advance[kicks:], scale=_scale(shifts), least=rms_advance / 4,
                                noise=noise)

    isf = NodeIsf(phase, gamma, capacitance, swing, q_max, rms, dc)
    return isf, {"settling": settling, "linearity": linearity, "rms_advance": rms_advance, "noise": noise,
                 "period": shifts.period, "scatter": shifts.scatter, "ratio": shifts.ratio,
                 "first_read": shifts.first_read, "first_fit": shifts.advance[0]}


def threshold_response(shifts, edges, reference, times, volts, nodes, length=THRESHOLD_LENGTH, share=LINEARITY):
    """Each comparator's response to a threshold error of one trip, from pulses at times of volts on the
    comparators of nodes, with shifts from kick_response of the same records.

    The advance at each edge after a pulse is read less what the fit leaves of the pulses before it, per volt,
    and averaged over the comparator's pulses. Beyond its window the response goes on as its fitted recovery.
    The first edge's response of every pulse, per volt, must agree within share of their mean, plus three times
    the fit's scatter over the pulse."""
    check_settled(shifts)
    edges, reference = _finite(edges, "edges"), _finite(reference, "reference edges")
    times, volts = _finite(times, "pulse times"), _finite(volts, "pulse voltages")
    if not len(times) == len(volts) == len(nodes) == len(shifts.advance) or np.any(volts == 0):
        raise ValueError("each pulse needs a time, a non-zero voltage and a comparator")
    count = min(len(edges), len(reference))
    advance = reference[:count] - edges[:count]
    reference = reference[:count]

    def earlier(k, at):
        elapsed = (at - times[:k]) / shifts.period
        return np.sum(shifts.advance[:k] - shifts.tail[:k] * shifts.ratio ** elapsed)

    windows, offsets = [], []
    for k, time in enumerate(times):
        end = times[k + 1] if k + 1 < len(times) else reference[-1] + shifts.period / 2
        inside = np.flatnonzero((reference > time) & (reference < end))
        if len(inside) < FAST + 2:
            raise ValueError(f"{len(inside)} edges after threshold pulse {k}")
        windows.append(np.array([advance[i] - earlier(k, reference[i]) for i in inside]) / volts[k])
        offsets.append((reference[inside[0]] - time) / shifts.period)

    responses = {}
    for node in dict.fromkeys(nodes):
        mine = [k for k in range(len(times)) if nodes[k] == node]
        read = min(len(windows[k]) for k in mine)
        first = np.array([windows[k][0] for k in mine])
        spread = share * abs(np.mean(first)) + 3 * shifts.scatter / np.min(np.abs(volts[mine]))
        if np.max(np.abs(first - np.mean(first))) > spread:
            raise ValueError(f"the comparator on {node}: threshold pulses of either sign give "
                             + ", ".join(f"{value * 1e9:.3f}" for value in first) + " ps/mV at the first edge")
        settled = float(np.mean(shifts.advance[mine] / volts[mine]))
        tail = float(np.mean(shifts.tail[mine] / volts[mine]))
        elapsed = np.arange(read, length) + float(np.mean([offsets[k] for k in mine]))
        measured = np.mean([windows[k][:read] for k in mine], axis=0)
        response = np.concatenate([measured, settled - tail * shifts.ratio ** elapsed])
        responses[node] = ThresholdResponse(node, shifts.period, response, settled, shifts.ratio)
    return responses


# RUNS

class _Runner:
    """Chained runs of the core, each from the state in which the last one ended."""

    def __init__(self, corner, folder):
        self.corner, self.folder = corner, Path(folder)
        self.state, self.count = None, 0

    def run(self, band, vref, length, read, probes=("phi",)):
        self.count += 1
        first = self.state is None
        length += START_UP if first else 0
        folder = self.folder / f"run{self.count:02d}"
        simulate(deck(self.corner, [(band, vref)], schedule([length]), list(probes), state=self.state,
                      state_at=length - 100e-12), folder, "core")
        names, data = read_raw(folder / "run.raw")
        self.state = read_state(folder / "state.ic")
        frequency, _ = reading(data[:, 0], column(names, data, "phi"), self.corner.vdd / 2, length - read, length,
                               least_edges=3)
        return frequency


_STATES = {}


def _key(corner, band, vref_v):
    return str(corner.folder), band, round(vref_v, 7)


def operating_point(corner):
    """(band, vref_v, frequency_hz) of the 200 MHz point: the band that the logic's search keeps at
    vref = ALPHA0 * VDD, then vref by secant steps until the frequency is within FREQ_TOLERANCE."""
    runner = _Runner(corner, corner.folder / "isf_operating")
    vref = ALPHA0 * corner.vdd

    # BAND SEARCH
    found = {}
    band = 0
    for bit in (4, 2, 1):
        found[band | bit] = runner.run(band | bit, vref, BAND_SETTLE + BAND_READ, BAND_READ)
        if found[band | bit] >= F_OUT:
            band |= bit
    if band < 7:
        for code in (band, band + 1):
            if code not in found:
                found[code] = runner.run(code, vref, BAND_SETTLE + BAND_READ, BAND_READ)
        if abs(found[band + 1] - F_OUT) < abs(found[band] - F_OUT):
            band += 1
    print(f"# band search at {vref:.4f} V: " + ", ".join(f"code {code} {freq / 1e6:.2f} MHz"
                                                         for code, freq in sorted(found.items())), flush=True)

    # VREF SEARCH
    points = []
    for _ in range(MOST_VREF_RUNS):
        frequency = runner.run(band, vref, VREF_SETTLE + VREF_READ, VREF_READ)
        points.append((vref, frequency))
        print(f"# vref {vref:.5f} V: {frequency / 1e6:.4f} MHz", flush=True)
        if abs(frequency / F_OUT - 1) <= FREQ_TOLERANCE:
            _STATES[_key(corner, band, vref)] = runner.state
            return band, vref, frequency
        if len(points) == 1:
            vref -= (F_OUT - frequency) / (GAIN_GUESS * frequency)
        else:
            (v1, f1), (v2, f2) = points[-2:]
            vref = v2 + (F_OUT - f2) * (v2 - v1) / (f2 - f1)
    raise ValueError(f"vref search missed {F_OUT / 1e6:g} MHz within {MOST_VREF_RUNS} runs")


def _state(corner, band, vref_v, folder):
    """The settled state at band and vref_v, from operating_point or from a start-up run of its own."""
    key = _key(corner, band, vref_v)
    if key not in _STATES:
        runner = _Runner(corner, Path(folder) / "start")
        runner.run(band, vref_v, VREF_SETTLE + VREF_READ, VREF_READ)
        _STATES[key] = runner.state
    return _STATES[key]


def _pulses(kicks):
    """PWL points of current pulses (time of centre, charge), each KICK_WIDTH long between half heights."""
    points = [(0.0, 0.0)]
    for centre, charge in kicks:
        current = charge / KICK_WIDTH
        start, stop = centre - (KICK_WIDTH + KICK_EDGE) / 2, centre + (KICK_WIDTH + KICK_EDGE) / 2
        points += [(start, 0.0), (start + KICK_EDGE, current), (stop - KICK_EDGE, current), (stop, 0.0)]
    return "PWL(" + " ".join(f"{time:.9e} {value:.6e}" for time, value in points) + ")"


def _kick_source(node, kicks):
    # The source drives its current from ground into the node.
    return f"Ikick_{node} 0 {CYCLE_PROBES[node]} {_pulses(kicks)}"


def _short_run(corner, band, vref_v, folder, periods, lines=()):
    state = _state(corner, band, vref_v, folder)
    length = periods / F_OUT
    simulate(deck(corner, [(band, vref_v)], schedule([length]), list(CYCLE_PROBES.values()), state=state,
                  extra=[*lines, f".options {TOLERANCE}"], max_step=STEP), folder, "cycle")
    names, data = read_raw(Path(folder) / "run.raw")
    edges = crossings(data[:, 0], column(names, data, "phi"), corner.vdd / 2, band=0.1 * corner.vdd)
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} rising edges of phi in {periods} periods")
    return names, data, edges


def _one_cycle(names, data, start, stop):
    phase = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    times = start + phase * (stop - start)
    return phase, {name: np.interp(times, data[:, 0], column(names, data, probe))
                   for name, probe in CYCLE_PROBES.items()}


def cycle(corner, band, vref_v, folder):
    """One settled cycle of the unkicked core from phi's rising crossing of VDD/2, on a phase axis of
    CYCLE_POINTS, with the voltages of CYCLE_PROBES."""
    folder = Path(folder) / "cycle"
    names, data, edges = _short_run(corner, band, vref_v, folder, 4)
    return _one_cycle(names, data, edges[-2], edges[-1])


def _capacitance(time, wave, centre, charge, period):
    """Charge over the step that a kick gives, read against the same stretch of the cycle before.

    The difference to the cycle before is taken just ahead of the kick and STEP_READ after it, so the ramp
    of the node and what earlier kicks left on it both drop out.
    """
    half = (KICK_WIDTH + KICK_EDGE) / 2
    ahead, after = centre - half - STEP_AHEAD, centre + half + STEP_READ
    change = [np.interp(moment, time, wave) - np.interp(moment - period, time, wave) for moment in (ahead, after)]
    step = change[1] - change[0]
    if not step * charge > 0:
        raise ValueError(f"a kick of {charge * 1e15:.1f} fC stepped its node by {step * 1e3:.3f} mV")
    return charge / step


def measure_nodes(corner, band, vref_v, folder):
    """Period, first rising edge, swing and capacitance of each kicked node, from one short run with a sizing
    kick a node after a clean cycle."""
    folder = Path(folder)
    _, _, edges = _short_run(corner, band, vref_v, folder / "clean", 3)
    period = float(np.mean(np.diff(edges)))
    first = float(edges[0])

    kicks = {node: first + (1 + 2 * index + SIZING_PHASE[node]) * period for index, node in enumerate(NODES)}
    lines = [_kick_source(node, [(kicks[node], SIZING_CHARGE[node])]) for node in NODES]
    names, data, edges = _short_run(corner, band, vref_v, folder / "sizing", 2 * len(NODES) + 2, lines)
    _, clean = _one_cycle(names, data, edges[0], edges[1])
    if edges[1] > min(kicks.values()):
        raise ValueError("the sizing kicks come before the clean cycle has ended")
    sizes = {}
    for node in NODES:
        capacitance = _capacitance(data[:, 0], column(names, data, CYCLE_PROBES[node]), kicks[node],
                                   SIZING_CHARGE[node], period)
        swing = float(np.ptp(clean[node]))
        sizes[node] = (capacitance, swing)
    return period, first, sizes


def _schedule(first, period):
    """Centres of the regular kicks, then of the linearity kicks at the phases of their partners, and the end
    of the last window."""
    phases = (np.arange(KICKS) + KICK_OFFSET) / KICKS
    phases = np.concatenate([phases, phases[list(LINEARITY_KICKS)]])
    windows = np.full(len(phases), WINDOW)
    windows[0] = FIRST_WINDOW
    starts = LEAD + np.concatenate([[0], np.cumsum(windows)])
    return first + (starts[:-1] + phases) * period, first + (starts[-1] + 0.5) * period


def _kicked_edges(corner, band, vref_v, folder, node, kicks, stop):
    """phi's rising edges with kicks (centre, charge) into node, or with no charge when node is None."""
    state = _state(corner, band, vref_v, folder)
    source = _kick_source(node, kicks) if node else _kick_source(NODES[0], [(centre, 0.0) for centre, _ in kicks])
    simulate(deck(corner, [(band, vref_v)], schedule([stop]), ["phi"], state=state,
                  extra=[source, f".options {TOLERANCE}"], max_step=STEP), folder, "kicks")
    names, data = read_raw(Path(folder) / "run.raw")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise ValueError(f"the run of {node or 'the reference'} ended at {data[-1, 0] * 1e9:.1f} ns")
    return crossings(data[:, 0], column(names, data, "phi"), corner.vdd / 2, band=0.1 * corner.vdd)


def threshold_netlist(text, sources):
    """The netlist text with a source, from sources {node: PWL}, in series with the threshold input of the
    comparator on each node. The source sits between vc and that comparator's input alone. In an extracted
    core the comparator's pair is found as the devices gated by vc with a channel on that comparator's nets."""
    found = re.search(r"(?ims)^\.subckt\s+osc_core\b.*?^\.ends\b", text)
    if not found:
        raise ValueError("the netlist has no osc_core to pulse a comparator's threshold in")
    block = found.group(0)
    for node, pwl in sources.items():
        instance = COMPARATOR_INPUTS[node]
        moved = f"vthreshold_{node}"
        line = re.search(rf"(?im)^{instance}\s+\S+\s+(\S+)\b", block)
        if line and line.group(1).lower() == "vc":
            block = block[:line.start(1)] + moved + block[line.end(1):]
        else:
            pair = re.compile(rf"(?im)^(x\S*\s+{instance}_\S+\s+)vc(\s+{instance}_\S+\s)")
            block, count = pair.subn(rf"\g<1>{moved}\g<2>", block)
            if not count:
                raise ValueError(f"the core's netlist has no comparator {instance} with its threshold at vc")
        block = re.sub(r"(?im)^\.ends\b", f"Vthreshold_{node} {moved} vc {pwl}\n.ends", block)
    return text[:found.start()] + block + text[found.end():]


def _threshold_pwl(pulses):
    """PWL of voltage pulses (start, stop, volts), each with THRESHOLD_EDGE ramps."""
    points = [(0.0, 0.0)]
    for start, stop, volts in pulses:
        points += [(start, 0.0), (start + THRESHOLD_EDGE, volts), (stop, volts), (stop + THRESHOLD_EDGE, 0.0)]
    return "PWL(" + " ".join(f"{time:.9e} {value:.6e}" for time, value in points) + ")"


def _threshold_edges(corner, band, vref_v, folder, pulses, stop):
    """phi's rising edges with threshold pulses {node: [(start, stop, volts)]}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells_threshold.spice"
    netlist.write_text(threshold_netlist(corner.netlist.read_text(errors="replace"),
                                         {node: _threshold_pwl(spans) for node, spans in pulses.items()}))
    pulsed = Corner(corner.header, netlist, corner.folder, corner.vdd, corner.name)
    state = _state(corner, band, vref_v, folder)
    simulate(deck(pulsed, [(band, vref_v)], schedule([stop]), ["phi"], state=state,
                  extra=[f".options {TOLERANCE}"], max_step=STEP), folder, "pulses")
    names, data = read_raw(folder / "run.raw")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise ValueError(f"the threshold run ended at {data[-1, 0] * 1e9:.1f} ns")
    return crossings(data[:, 0], column(names, data, "phi"), corner.vdd / 2, band=0.1 * corner.vdd)


def _threshold_schedule(first, period):
    """Comparator, voltage and time of each threshold pulse, the end of the run, and the pulses' (start, stop,
    volts) spans per comparator at a scale of their voltage."""
    index = np.arange(THRESHOLD_PULSES)
    nodes = [("capa", "capb")[k % 2] for k in index]
    volts = THRESHOLD_V * np.where(index % 4 < 2, 1.0, -1.0)
    cycles = LEAD + np.concatenate([[0], FIRST_WINDOW + THRESHOLD_WINDOW * index[:-1]])
    starts = first + (cycles + 0.5 * (index % 2)) * period
    times = starts + (THRESHOLD_START + THRESHOLD_STOP) / 2 * period
    stop = first + (cycles[-1] + THRESHOLD_WINDOW + 1) * period

    def spans(scale):
        return {node: [(start + THRESHOLD_START * period, start + THRESHOLD_STOP * period, scale * value)
                       for start, value, owner in zip(starts, volts, nodes) if owner == node]
                for node in COMPARATOR_INPUTS}
    return nodes, volts, times, stop, spans


def numerical_floor(edges, reference, centres, fast=FAST):
    """Rms of the advances that the kick fit reads at centres between two runs with no charge, whose sources
    differ only in their breakpoints. The longer record is cut to the shorter, and the centres to those with
    settled edges in both."""
    edges, reference = _finite(edges, "edges"), _finite(reference, "reference edges")
    count = min(len(edges), len(reference))
    edges, reference = edges[:count], reference[:count]
    if np.array_equal(edges, reference):
        raise ValueError("the two runs with no charge gave the same edges, so they cannot show a noise floor")
    period = float(np.mean(np.diff(reference)))
    centres = _finite(centres, "kick times")
    centres = centres[centres < reference[-1] - (fast + 1.5) * period]
    if len(centres) < 3:
        raise ValueError(f"{len(centres)} kick times within both runs with no charge, where the floor needs 3")
    shifts = kick_response(edges, reference, centres)
    return float(np.sqrt(np.mean(shifts.advance ** 2)))


def _node_fit(node, edges, reference, centres, charges, size, floor):
    try:
        isf, info = node_isf(kick_response(edges, reference, centres), charges, *size, floor=floor)
    except ValueError as error:
        raise ValueError(f"{node}: {error}") from None
    info["kick"] = abs(charges[0])
    return isf, info


def mirrored(isf, capacitance, swing):
    """The other branch's NodeIsf from one branch's: the same charge moves the phase as much half a period later."""
    q_max = capacitance * swing
    phase = (isf.phase + 0.5) % 1.0
    order = np.argsort(phase)
    scale = q_max / isf.q_max_c
    return NodeIsf(phase[order], isf.gamma[order] * scale, capacitance, swing, q_max, isf.gamma_rms * scale,
                   isf.gamma_dc * scale)


def measure(corner, band, vref_v, folder, twin=False):
    """Gamma of each node in NODES from KICKS settled kicks over the cycle, with the linearity and settling
    checks, each comparator's ThresholdResponse, and the numerical floor of a kick. Returns (NodeIsf by node,
    the checks' figures by node, ThresholdResponse by node, floor) and writes isf.csv and isf_nodes.csv in
    folder. With twin, for the schematic's two equal branches, capb is not kicked and takes capa's Gamma half
    a period on."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kicked = [node for node in NODES if not (twin and node == TWIN[0])]
    period, first, sizes = measure_nodes(corner, band, vref_v, folder)
    centres, stop = _schedule(first, period)
    partners = list(LINEARITY_KICKS)
    nodes, volts, times, threshold_stop, spans = _threshold_schedule(first, period)

    # Kicks alternate in sign, so the phase that they leave behind stays within one shift of the plan
    signs = np.array([(-1) ** index for index in range(KICKS)] + [(-1) ** partner for partner in partners])
    scales = np.array([1.0] * KICKS + [2.0] * len(partners))
    charges = {node: KICK_SHARE[node] * sizes[node][0] * sizes[node][1] * signs * scales for node in NODES}

    # ZERO-CHARGE PAIR, THRESHOLD PULSES AND KICKS
    # The threshold run at zero volts is the second run with no charge, beside the kicks' reference.
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        futures = {"reference": pool.submit(_kicked_edges, corner, band, vref_v, folder / "reference", None,
                                            list(zip(centres, charges[NODES[0]])), stop),
                   "still": pool.submit(_threshold_edges, corner, band, vref_v, folder / "threshold_reference",
                                        spans(0.0), threshold_stop),
                   "pulsed": pool.submit(_threshold_edges, corner, band, vref_v, folder / "threshold", spans(1.0),
                                         threshold_stop)}
        futures |= {node: pool.submit(_kicked_edges, corner, band, vref_v, folder / node, node,
                                      list(zip(centres, charges[node])), stop) for node in kicked}
        edges = {name: future.result() for name, future in futures.items()}
    floor = numerical_floor(edges["still"], edges["reference"], centres)
    thresholds = threshold_response(kick_response(edges["pulsed"], edges["still"], times), edges["pulsed"],
                                    edges["still"], times, volts, nodes)

    # A node whose kicks do not stand LEAST_SIGNAL times above the floor and the scatter of its kicks is
    # kicked again once, harder by the missing factor and a margin, up to MOST_SHARE of its q_max.
    results, report = {}, {}
    for node in kicked:
        try:
            results[node], report[node] = _node_fit(node, edges[node], edges["reference"], centres, charges[node],
                                                    sizes[node], floor)
        except ValueError as error:
            shifts = kick_response(edges[node], edges["reference"], centres)
            noise = kick_noise(shifts.phase[:KICKS], shifts.advance[:KICKS], charges[node][:KICKS])
            factor = RESIZE_MARGIN * LEAST_SIGNAL * max(noise, floor) / _scale(shifts)
            share = KICK_SHARE[node] * factor
            if "numerical noise" not in str(error) or factor <= 1 or share > MOST_SHARE:
                raise
            print(f"# {node}: {error}; kicked again at {share * 100:.1f} % of q_max", flush=True)
            charges[node] = charges[node] * factor
            again = _kicked_edges(corner, band, vref_v, folder / f"{node}_again", node,
                                  list(zip(centres, charges[node])), stop)
            results[node], report[node] = _node_fit(node, again, edges["reference"], centres, charges[node],
                                                    sizes[node], floor)
    if twin:
        node, source = TWIN
        results[node] = mirrored(results[source], *sizes[node])
        report[node] = dict(report[source], twin=source)
    results = {node: results[node] for node in NODES}

    with open(folder / "isf.csv", "w") as table:
        table.write("node,phase,gamma\n")
        for node, isf in results.items():
            for phase, value in zip(isf.phase, isf.gamma):
                table.write(f"{node},{phase:.5f},{value:.6g}\n")
    with open(folder / "isf_nodes.csv", "w") as table:
        table.write("node,c_node_f,swing_v,q_max_c,gamma_rms,gamma_dc,kick_c,rms_advance_s,kick_noise_s,floor_s,"
                    "fit_residual_s,decay_ratio,settling_share,linearity_ratios,kicked_as\n")
        for node, isf in results.items():
            info = report[node]
            table.write(f"{node},{isf.c_node_f:.5g},{isf.swing_v:.5g},{isf.q_max_c:.5g},{isf.gamma_rms:.5g},"
                        f"{isf.gamma_dc:.5g},{info['kick']:.4g},{info['rms_advance']:.4g},{info['noise']:.3g},"
                        f"{floor:.3g},{info['scatter']:.3g},"
                        f"{info['ratio']:.3f},{info['settling']:.3g},"
                        f"{' '.join(f'{ratio:.4f}' for ratio in info['linearity'])},{info.get('twin', node)}\n")
    return results, report, thresholds, floor


def main():
    corner = Corner.from_environment()
    band, vref, frequency = operating_point(corner)
    print(f"# code {band} at vref {vref:.5f} V: {frequency / 1e6:.4f} MHz")
    results, report, thresholds, floor = measure(corner, band, vref, corner.folder / "isf")
    print(f"# numerical floor of a kick, from two runs with no charge: {floor * 1e12:.3f} ps")
    for node, response in thresholds.items():
        print(f"# threshold of the comparator on {node}: {response.advance[0] * 1e9:+.3f} ps/mV at the first edge, "
              f"{response.settled * 1e9:+.4f} settled")
    for node, isf in results.items():
        info = report[node]
        print(f"{node}_gamma_rms = {isf.gamma_rms:.6g}")
        print(f"{node}_gamma_dc = {isf.gamma_dc:.6g}")
        print(f"{node}_q_max_fc = {isf.q_max_c * 1e15:.6g}")
        print(f"# {node}: {isf.c_node_f * 1e15:.1f} fF, swing {isf.swing_v:.4f} V, "
              f"kicks of {info['kick'] * 1e15:.4g} fC, rms advance {info['rms_advance'] * 1e12:.3f} ps, "
              f"noise of a kick {info['noise'] * 1e12:.3f} ps, "
              f"decay {info['ratio']:.3f} a period, fit residual {info['scatter'] * 1e12:.3f} ps")
        print(f"# {node}: first window {info['first_read'] * 1e12:.3f} ps against {info['first_fit'] * 1e12:.3f} ps "
              f"fitted, settling share {info['settling']:.3f}, linearity "
              + " ".join(f"{ratio:.3f}" for ratio in info["linearity"]))
    print(f"# period in the kicked runs {report[NODES[0]]['period'] * 1e12:.2f} ps")
    print(f"# cpu time {cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
