import math
from dataclasses import dataclass

import numpy as np

# KICK FITS
# At 12 kicks capa's Gamma bends so much between kicks that their scatter about the line through their neighbours
# reached a tenth of their movement, where the bench refuses a node; at 16 it stays near a thirtieth.
KICKS = 16
FAST = 2                    # periods after a kick left out of the fit
RATIOS = np.arange(0.30, 0.951, 0.005)
MOST_RATIO = 0.9
LINEARITY = 0.1
THRESHOLD_LENGTH = 400      # periods of the response, the fitted recovery beyond its window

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


def kick_scale(shifts):
    """The larger of the rms advance and the rms excursion of a node's kicks.

    A kick on vc moves the phase by ten times more on its way than it leaves, so its settled advance is read
    to a share of that movement rather than of itself.
    """
    return float(max(np.sqrt(np.mean(shifts.advance ** 2)), np.sqrt(np.mean(shifts.excursion ** 2))))


def check_settled(shifts, share=SETTLE_SHARE, move_share=MOVE_SHARE, floor=NOISE_FLOOR, most_ratio=MOST_RATIO):
    """Refuse a node whose phase does not settle as one decay, or whose first, long window disagrees with
    its fit by more than share of the node's scale (kick_scale), or where a kick still moves by more than
    move_share of its advance or of its slow part, whichever is larger, in the last period of its window.
    Returns the largest of those last two shares."""
    scale = max(kick_scale(shifts), floor / share)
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
    if kick_scale(shifts) < LEAST_SIGNAL * max(noise, floor):
        raise ValueError(f"the kicks move the phase by {kick_scale(shifts) * 1e12:.3f} ps rms, only "
                         f"{kick_scale(shifts) / max(noise, floor):.1f} times the numerical noise of a kick "
                         f"({noise * 1e12:.3f} ps from their scatter, {floor * 1e12:.3f} ps from two runs with no charge)")
    linearity = check_linearity(expected / 2, shifts.advance[kicks:], scale=kick_scale(shifts), least=rms_advance / 4,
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


def node_fit(node, edges, reference, centres, charges, size, floor):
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
