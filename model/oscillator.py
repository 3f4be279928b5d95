"""Relaxation oscillator solved one half-period at a time."""

import math

from scipy.optimize import brentq

LONGEST_HALF_S = 200e-9     # a branch that has not tripped by then has stopped


def steady_x(alpha):
    """Root of (1 - alpha)*x = 1 - exp(-x), the half-period in units of RC."""
    if not 0 < alpha < 1:
        raise ValueError(f"alpha {alpha} outside 0 to 1")
    return brentq(lambda x: (1 - alpha) * x - 1 + math.exp(-x), 1e-9, 50 / (1 - alpha))


class Branch:
    """Charging of the active branch, with R1 loading it towards vint (held at vref)."""

    def __init__(self, params, band, vref, scale=1.0):
        loading = params.r_over_r1_ratio
        self.tau = params.rc_s(band) * scale / (1 + loading)
        self.v_final = (params.vdd_v + loading * vref) / (1 + loading)
        self.delay = params.td_ramp_s * scale
        self.held = params.vref_offset_v + params.vref_gain_ratio * vref
        self.tau1 = params.tau1_s

    def voltage(self, t):
        if t <= self.delay:
            return 0.0
        return self.v_final * (1 - math.exp(-(t - self.delay) / self.tau))

    def area(self, t):
        """Integral of the branch voltage from the latch flip to t."""
        if t <= self.delay:
            return 0.0
        u = (t - self.delay) / self.tau
        return self.v_final * self.tau * (u - 1 + math.exp(-u))

    def threshold(self, vc_start, t):
        """vc from the inverting integrator of the branch against the level it holds."""
        return vc_start + (self.held * t - self.area(t)) / self.tau1


def half_period(params, band, vref, vc_start, scale=1.0):
    """Duration of one half-period and vc at its end, or None when the branch never trips."""
    branch = Branch(params, band, vref, scale)

    def gap(t):
        return branch.voltage(t) - branch.threshold(vc_start, t)

    step = branch.tau / 2
    low = branch.delay
    high = low + step
    while gap(high) < 0:
        low, high = high, high + step
        if high > LONGEST_HALF_S:
            return None
    trip = brentq(gap, low, high, xtol=1e-16, rtol=1e-12)
    duration = trip + params.td_comparator_s * scale
    return duration, branch.threshold(vc_start, duration), branch.threshold(vc_start, trip)


def steady_state(params, band, vref, scale=1.0):
    """Half-period, vc at the trip and vc at the start of a half-period in the periodic state."""
    branch = Branch(params, band, vref, scale)
    ratio = branch.delay / branch.tau
    held = branch.held
    excess = branch.v_final - held
    if excess <= 0 or held <= 0:
        return None

    # branch mean equals the held level: (v_final - held)*y - v_final*(1 - exp(-y)) = held*delay/tau
    def balance(y):
        return excess * y - branch.v_final * (1 - math.exp(-y)) - held * ratio

    y = brentq(balance, 1e-9, 100 * branch.v_final / excess + ratio)
    duration = branch.delay + branch.tau * y
    trip = duration - params.td_comparator_s * scale
    if trip <= branch.delay:
        return None
    vc_trip = branch.voltage(trip)
    vc_start = vc_trip - (held * trip - branch.area(trip)) / branch.tau1
    return duration, vc_trip, vc_start


def frequency_hz(params, band, vref, scale=1.0):
    state = steady_state(params, band, vref, scale)
    return None if state is None else 1 / (2 * state[0])


def gain_hz_per_v(params, band, vref, scale=1.0, dv=1e-4):
    """Magnitude of df/dvref on the periodic state."""
    up, down = frequency_hz(params, band, vref + dv, scale), frequency_hz(params, band, vref - dv, scale)
    return abs(up - down) / (2 * dv)


def running(params, vc):
    return params.vc_min_v <= vc <= params.vc_max_v


class Oscillator:
    """Phase, vc and branch of the core between half-period boundaries."""

    def __init__(self, params, scale=1.0):
        self.params, self.scale = params, scale
        self.stop()

    def stop(self):
        self.vc = self.params.vdd_v         # held at vdd while en is low
        self.phi = False
        self.end = None

    def stopped(self):
        return self.end is None

    def begin(self, now, band, vref):
        """Start the next half-period at now. Returns False and stops when the branch never trips in range."""
        solved = half_period(self.params, band, vref, self.vc, self.scale)
        if solved is None or not running(self.params, solved[2]):
            self.end = None
            return False
        duration, self.vc, _ = solved
        self.end = now + duration
        return True

    def resume(self, now, band, vref):
        """Restart from the periodic state when vref has come back to where vc is in range."""
        state = steady_state(self.params, band, vref, self.scale)
        if state is None or not running(self.params, state[1]):
            return False
        self.vc = state[2]
        return self.begin(now, band, vref)
