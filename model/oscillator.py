import math

from scipy.optimize import brentq

LONGEST_HALF_S = 200e-9     # a branch that has not tripped by then has stopped


def steady_x(alpha):
    """Root of (1 - alpha)*x = 1 - exp(-x), the half-period in units of RC."""
    if not 0 < alpha < 1:
        raise ValueError(f"alpha {alpha} outside 0 to 1")
    return brentq(lambda x: (1 - alpha) * x - 1 + math.exp(-x), 1e-9, 50 / (1 - alpha))


class Branch:
    """Charging of the active branch, with R1 loading it towards vint (held at vref).

    A branch may start part-way through a half-period, at start with the voltage v_start, when vref moves
    within it. Times are from the half-period's start."""

    def __init__(self, params, band, vref, scale=1.0, start=0.0, v_start=0.0):
        loading = params.r_over_r1_ratio
        self.tau = params.rc_s(band) * scale / (1 + loading)
        self.v_final = (params.vdd_v + loading * vref) / (1 + loading)
        self.delay = params.td_ramp_s * scale
        self.held = params.vref_offset_v + params.vref_gain_ratio * vref
        self.tau1 = params.tau1_s
        self.start = start
        self.charge_from = max(start, self.delay)
        self.v_from = v_start if start >= self.delay else 0.0

    def voltage(self, t):
        if t <= self.charge_from:
            return self.v_from
        return self.v_final + (self.v_from - self.v_final) * math.exp(-(t - self.charge_from) / self.tau)

    def area(self, t):
        """Integral of the branch voltage from the branch's start to t."""
        if t <= self.charge_from:
            return self.v_from * max(t - self.start, 0.0)
        u = (t - self.charge_from) / self.tau
        return (self.v_from * (self.charge_from - self.start) + self.v_final * (t - self.charge_from)
                + (self.v_from - self.v_final) * self.tau * (1 - math.exp(-u)))

    def threshold(self, vc_start, t):
        """vc from the inverting integrator of the branch against the level it holds, vc_start at the branch's start."""
        return vc_start + (self.held * (t - self.start) - self.area(t)) / self.tau1

    def trip(self, vc_start):
        """First time the branch meets vc, or None when it does not by LONGEST_HALF_S."""

        def gap(t):
            return self.voltage(t) - self.threshold(vc_start, t)

        step = self.tau / 2
        low = self.charge_from
        if gap(low) >= 0:
            return low
        high = low + step
        while gap(high) < 0:
            low, high = high, high + step
            if high > LONGEST_HALF_S:
                return None
        return brentq(gap, low, high, xtol=1e-16, rtol=1e-12)


def half_period(params, band, vref, vc_start, scale=1.0):
    """Duration of one half-period and vc at its end, or None when the branch never trips."""
    branch = Branch(params, band, vref, scale)
    trip = branch.trip(vc_start)
    if trip is None:
        return None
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
    """Phase, vc and branch of the core between half-period boundaries.

    vref is read at the start of each half-period and again whenever the loop moves it within one, so
    that pump charge acts on the half-period in which it lands."""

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
        self.start, self.band = now, band
        return self.solve(Branch(self.params, band, vref, self.scale), self.vc, vref)

    def solve(self, branch, vc_start, vref):
        """The rest of the half-period on one branch segment; stops when it never trips in range."""
        trip = branch.trip(vc_start)
        if trip is None or not running(self.params, branch.threshold(vc_start, trip)):
            self.end = None
            return False
        self.branch, self.branch_vc, self.vref, self.trip = branch, vc_start, vref, trip
        duration = trip + self.params.td_comparator_s * self.scale
        self.end = self.start + duration
        self.vc = branch.threshold(vc_start, duration)
        return True

    def retune(self, now, vref):
        """vref moved to a new level at now, within the running half-period."""
        if self.end is None or vref == self.vref or now >= self.end:
            return True
        t = max(now - self.start, self.branch.start)
        branch = Branch(self.params, self.band, vref, self.scale, t, self.branch.voltage(t))
        vc_now = self.branch.threshold(self.branch_vc, t)
        if t < self.trip:
            return self.solve(branch, vc_now, vref)

        # tripped already: the flip keeps its time, and only vc at the end moves
        duration = self.end - self.start
        self.branch, self.branch_vc, self.vref = branch, vc_now, vref
        self.vc = branch.threshold(vc_now, duration)
        return True

    def shift(self, lag):
        """Move the running half-period later by lag."""
        if self.end is not None:
            self.start += lag
            self.end += lag

    def resume(self, now, band, vref):
        """Restart from the periodic state when vref has come back to where vc is in range."""
        state = steady_state(self.params, band, vref, self.scale)
        if state is None or not running(self.params, state[1]):
            return False
        self.vc = state[2]
        return self.begin(now, band, vref)
