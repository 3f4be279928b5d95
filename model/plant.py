import math

from .filter import Filter
from .oscillator import Oscillator

INFINITY = math.inf
RETUNE_V = 1e-6              # about 0.5 kHz of core frequency


class Plant:
    def __init__(self, params, frequency_scale=1.0, regulated_scale=1.0):
        for name, scale in (("frequency", frequency_scale), ("regulated", regulated_scale)):
            if not scale > 0:
                raise ValueError(f"{name} scale {scale} must be positive")
        self.params = params
        self.frequency_scale = frequency_scale
        self.regulated_scale = regulated_scale      # core frequency in regulated mode over bypass, at the same alpha
        self.period = 1 / params.f_ref_hz
        self.now = 0.0
        self.filter = Filter(params)
        self.oscillator = Oscillator(params, 1 / frequency_scale)
        self.pins = dict(en=False, band=0, ratio_code=7, preset=False, cp_en=False, regulate=False)

        # BIAS AND CORE
        self.start_at = None        # bias started and first half-period due
        self.started = False

        # DIVIDER
        self.count = 0
        self.div_edges = []

        # PFD
        self.up = self.down = False
        self.reset_at = None

    def scaled(self, factor):
        """A fresh plant on the same parameters with the oscillator frequency multiplied by factor."""
        return Plant(self.params, self.frequency_scale * factor, self.regulated_scale)

    # PINS
    def cycle(self, en, band, ratio_code, preset, cp_en, regulate=False):
        """One reference period from a rising reference edge. Returns the rising div edges in it."""
        start = self.now
        self.set_pins(en, band, ratio_code, preset, cp_en, regulate)
        self.pfd_edge("up")
        return [edge - start for edge in self.advance(start + self.period)]

    def set_pins(self, en, band, ratio_code, preset, cp_en, regulate=False):
        band, ratio_code = int(band), int(ratio_code)
        if not 0 <= band <= 7 or not 0 <= ratio_code <= 7:
            raise ValueError(f"band {band} or ratio code {ratio_code} outside 0 to 7")
        self.pins = dict(en=bool(en), band=band, ratio_code=ratio_code, preset=bool(preset), cp_en=bool(cp_en),
                         regulate=bool(regulate))

        # The preset and vref follow the core's rail in both modes, so alpha holds and only the time scale moves.
        mode = self.regulated_scale if regulate else 1.0
        self.oscillator.scale = 1 / (self.frequency_scale * mode)
        if not en:
            self.oscillator.stop()
            self.start_at, self.started = None, False
            self.count, self.div_edges = 0, []
        elif self.start_at is None:
            self.start_at = self.now + self.params.start_s
        elif self.started and self.oscillator.stopped():
            self.oscillator.resume(self.now, band, self.filter.vout)

    @property
    def ratio(self):
        return self.pins["ratio_code"] + 1

    # PFD AND PUMP
    def pfd_edge(self, which):
        if self.reset_at is not None:
            return
        if which == "up":
            self.up = True
        else:
            self.down = True
        if self.up and self.down:
            self.reset_at = self.now + self.params.pfd_reset_s

    def pump_current(self):
        """Current into vref. The pump sinks on up, since the oscillator curve falls."""
        p = self.params
        if not self.pins["cp_en"]:
            return 0.0
        if self.up and self.down:
            return p.icp_down_a - p.icp_up_a + p.pump_offset_c / p.pfd_reset_s
        if self.up:
            return -p.icp_up_a * p.pfd_gain_ratio
        if self.down:
            return p.icp_down_a * p.pfd_gain_ratio
        return 0.0

    # EVENTS
    def next_oscillator_event(self):
        if not self.pins["en"]:
            return INFINITY
        if not self.started:
            return self.start_at
        return INFINITY if self.oscillator.stopped() else self.oscillator.end

    def advance(self, until):
        """Run to the time until and return the absolute times of the div edges on the way."""
        edges = []
        while True:
            t_oscillator = self.next_oscillator_event()
            t_div = self.div_edges[0] if self.div_edges else INFINITY
            t_reset = INFINITY if self.reset_at is None else self.reset_at
            t = min(t_oscillator, t_div, t_reset, until)
            if self.retune(t):
                t_oscillator = self.next_oscillator_event()
                t = min(t, t_oscillator)
            self.filter.advance(t - self.now, self.pump_current(), self.pins["preset"])
            self.now = t
            if t == until:
                return edges
            if t == t_reset:
                self.up = self.down = False
                self.reset_at = None
            elif t == t_div:
                self.div_edges.pop(0)
                edges.append(t)
                self.pfd_edge("down")
            elif t == t_oscillator:
                self.half_period_end()

    def retune(self, until):
        """Hand the core the mean of vref up to the next event. True when its half-period was solved again.

        The pump's charge lands just after a phi edge, so a core that read vref only at its half-period
        starts would miss part of the step on Cp and put the loop's bandwidth 3 to 9 % low."""
        if not self.started or self.oscillator.stopped() or until <= self.now:
            return False
        vref = self.filter.mean_vout(until - self.now, self.pump_current(), self.pins["preset"])
        if abs(vref - self.oscillator.vref) <= RETUNE_V:
            return False
        self.oscillator.retune(self.now, vref)
        return True

    def half_period_end(self):
        if not self.started:
            self.started = True
        else:
            self.oscillator.phi = not self.oscillator.phi
            if self.oscillator.phi:
                self.count += 1
                if self.count >= self.ratio:
                    self.count = 0
                    self.div_edges.append(self.now + self.params.div_delay_s)
        self.oscillator.begin(self.now, self.pins["band"], self.filter.vout)

    # STATES FOR THE LOOP RUNS
    def hold_running(self, band, vref, ratio_code):
        """Enabled, biased and running on the periodic state at vref, with the filter charged to vref."""
        self.set_pins(True, band, ratio_code, False, True)
        self.filter.set(vref, vref)
        self.started = True
        self.oscillator.stop()
        if not self.oscillator.resume(self.now, band, vref):
            raise ValueError(f"the core does not run at band {band} and vref {vref:.4f} V")
