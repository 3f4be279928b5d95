import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from . import oscillator
from .predict import preset

SEARCH_HZ = (1e3, 12e6)


# INNER LOOP

def inner_time_constant_s(params, band, vref, step_v=1e-3, halves=400):
    """Time constant of the core's frequency after a small vref step, from the edge model.

    The summed excess of the half-periods over their settled value is the initial excess times
    tau/Th for a first-order settling, which gives tau without fitting a curve."""
    before = oscillator.steady_state(params, band, vref)
    after = oscillator.steady_state(params, band, vref + step_v)
    if before is None or after is None:
        raise ValueError(f"the core does not run at band {band} and vref {vref:.4f} V")
    settled = after[0]
    vc, excess = before[2], 0.0
    for _ in range(halves):
        solved = oscillator.half_period(params, band, vref + step_v, vc)
        excess += solved[0] - settled
        vc = solved[1]
    return abs(excess * settled / (before[0] - settled))


# OPEN AND CLOSED LOOP

class Loop:
    def __init__(self, params, ratio):
        self.params, self.ratio = params, ratio
        self.band, self.vref = preset(params, ratio * params.f_ref_hz)
        self.kvco_hz_v = oscillator.gain_hz_per_v(params, self.band, self.vref)
        self.inner_s = inner_time_constant_s(params, self.band, self.vref)

    def impedance(self, frequency_hz):
        """Loop filter impedance at vref, in ohms."""
        p = self.params
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        series = p.cp_f * p.cz_f / (p.cp_f + p.cz_f)
        return (1 + s * p.rz_ohm * p.cz_f) / (s * (p.cp_f + p.cz_f) * (1 + s * p.rz_ohm * series))

    def core(self, frequency_hz):
        """Output phase per volt at vref, in rad/V, through the inner loop's pole."""
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        return 2 * math.pi * self.kvco_hz_v / (1 + s * self.inner_s) / s

    def open_loop(self, frequency_hz):
        p = self.params
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        detector = p.icp_a * p.pfd_gain_ratio / (2 * math.pi)
        hold = np.exp(-s / (2 * p.f_ref_hz))
        return detector * self.impedance(frequency_hz) * self.core(frequency_hz) * hold / self.ratio

    def closed_loop(self, frequency_hz):
        gain = self.open_loop(frequency_hz)
        return gain / (1 + gain)

    def sampled_open_loop(self, frequency_hz):
        """Open loop with the pump as an impulse sampler at the reference edge and no hold: the impulse response
        g(t) of the loop above without its delay, taken once a reference period, L(z) = T * sum of g(kT) z^-k."""
        p = self.params
        period = 1 / p.f_ref_hz
        zero = p.rz_ohm * p.cz_f
        pole = p.rz_ohm * p.cp_f * p.cz_f / (p.cp_f + p.cz_f)
        inner = self.inner_s
        gain = p.icp_a * p.pfd_gain_ratio * self.kvco_hz_v / (self.ratio * (p.cp_f + p.cz_f))

        # g(t)/gain = t + (zero - pole - inner) + two decaying terms, which start g at 0
        delay = np.exp(-2j * math.pi * np.asarray(frequency_hz, dtype=float) * period)
        total = period * delay / (1 - delay) ** 2 + (zero - pole - inner) / (1 - delay)
        for tau, other in ((pole, inner), (inner, pole)):
            total = total + tau * (tau - zero) / (tau - other) / (1 - math.exp(-period / tau) * delay)
        return gain * period * total

    def sampled_closed_loop(self, frequency_hz):
        gain = self.sampled_open_loop(frequency_hz)
        return gain / (1 + gain)


# FIGURES OF A RESPONSE

def bandwidth_of(response, span=SEARCH_HZ):
    """Lowest frequency where |response| falls to 1/sqrt(2) of its low-frequency value."""
    floor = abs(response(span[0]))
    grid = np.geomspace(*span, 400)
    level = np.abs(response(grid)) / floor - 1 / math.sqrt(2)
    below = np.nonzero(level < 0)[0]
    if not len(below) or below[0] == 0:
        raise ValueError("no -3 dB point inside the search span")
    k = below[0]
    return brentq(lambda f: abs(response(f)) / floor - 1 / math.sqrt(2), grid[k - 1], grid[k], xtol=1e-3)


def peaking_of(response, span=SEARCH_HZ):
    """Highest |response| over its low-frequency value, in dB (0 when it never rises)."""
    floor = abs(response(span[0]))
    grid = np.geomspace(*span, 400)
    magnitude = np.abs(response(grid)) / floor
    k = int(np.argmax(magnitude))
    if 0 < k < len(grid) - 1:
        best = minimize_scalar(lambda f: -abs(response(f)) / floor, bounds=(grid[k - 1], grid[k + 1]),
                               method="bounded", options=dict(xatol=1e-6 * grid[k]))
        peak = max(magnitude[k], -best.fun)
    else:
        peak = magnitude[k]
    return max(20 * math.log10(peak), 0.0)


def step_to_response(step, period):
    """Closed-loop response of a system sampled once a period, from its unit step response."""
    step = np.asarray(step, dtype=float)
    if step.ndim != 1 or len(step) < 16 or not np.all(np.isfinite(step)):
        raise ValueError("a step response needs 16 or more finite samples")
    if abs(step[-1] - 1) > 0.02:
        raise ValueError(f"the step response ends at {step[-1]:.3f}, not settled at 1")
    impulse = np.diff(np.concatenate([[0.0], step]))
    k = np.arange(len(impulse))

    def response(frequency_hz):
        f = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        values = np.exp(-2j * math.pi * np.outer(f, k) * period) @ impulse
        return values if np.ndim(frequency_hz) else values[0]

    return response


# LOOP FIGURES

def bandwidth_hz(params, ratio):
    return bandwidth_of(Loop(params, ratio).closed_loop)


def peaking_db(params, ratio):
    return peaking_of(Loop(params, ratio).closed_loop)
