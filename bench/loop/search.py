import numpy as np

from spice import measure
from spice.ngspice import column, read_raw, seconds_of, simulate
from spice.pll import F_OUT, MAX_STEP, T_REF, deck, read_state

from .figures import edges

ALPHA0 = 0.5
EN_AT = 5e-9
START_UP = 400e-9           # bias start-up takes up to 220 ns at ss_hot
# In regulated mode preset is high for 1.2 us, which brings the rail within 0.5 % of its target 1 us after en, and
# then falls, as on leaving PRESET. The rail's step at the fall dies away within some 0.6 us (1.4 mV from 0.3 to
# 0.6 us after it at ss_hot, the regulator alone at 1 mA), so the search runs start 0.8 us later.
PRESET_FALL = 1.2e-6
START_UP_REGULATED = 2.0e-6
START_OPTIONS = ("reltol=1e-3",)
OSC_RUN = 200e-9
OSC_WINDOW = 120e-9         # frequency read over the last part of each run, in two halves
BAND_RUN = 120e-9           # band choice needs about 1 %, so no settling
SETTLED = 100e3             # the two halves must agree this well
FREQ_TOLERANCE = 100e3
# With the model's gain the runs in lock start where the line through the last point gives F_OUT, so a point within
# 0.25 % leaves them a few kHz off, and a second run would only confirm it.
AIMED_TOLERANCE = 500e3
VREF_STEP = 0.005
MOST_VREF_RUNS = 6
SEARCH_PROBES = ["clk_out", "div", "xpll.phi", "xpll.vref", "xpll.vddc"]


class Search:
    """Open-loop runs of the whole PLL with the pump off and vref held on the filter."""

    def __init__(self, corner, options=(), regulate=False):
        self.corner, self.runs, self.options, self.regulate = corner, 0, tuple(options), regulate
        self.state = None
        self.points = {}           # band: [(vref, frequency)]
        self.rail = None           # mean vddc over the last run's window
        self.cpu = []

    def start_up(self, band):
        """Supply ramp from the discharged state and en, as the logic does, up to a running oscillator at band.

        Nothing is read from this run but its end state, which the first search run settles from like any other, so
        it runs at a looser tolerance, at about half the CPU. In regulated mode preset is high at first, as in
        BIAS, so that the regulator's target filter is shorted and the rail settles, and then falls as it does for
        ACQUIRE, so that the search reads a rail that has stopped moving.
        """
        folder = self.corner.folder / "start_up"
        stop = START_UP_REGULATED if self.regulate else START_UP
        log = simulate(deck(self.corner, band, stop, en_at=EN_AT, probes=["clk_out", "xpll.vref"],
                            state_at=stop - 2 * MAX_STEP, options=START_OPTIONS, regulate=self.regulate,
                            preset_until=PRESET_FALL if self.regulate else None), folder, "start_up")
        self.state, _ = read_state(folder / "state.ic")
        self.cpu.append(seconds_of(log))
        print(f"# search start-up: band {band}, {self.cpu[-1]:.0f} s CPU", flush=True)

    def run(self, band, vref, settle=True, again=2):
        # Every run starts from the state where the last one ended, since a running oscillator has no operating
        # point. The reference stays low, since PFD edges beating with the divider would move vref through the
        # pump's switches.
        if self.state is None:
            self.start_up(band)
        self.runs += 1
        folder = self.corner.folder / f"osc{self.runs:02d}"
        window = OSC_WINDOW if settle else BAND_RUN / 2
        stop = OSC_RUN if settle else BAND_RUN
        log = simulate(deck(self.corner, band, stop, state=self.state, vref=vref, probes=SEARCH_PROBES,
                            state_at=stop - 2 * MAX_STEP, options=self.options, regulate=self.regulate),
                       folder, "osc")
        names, data = read_raw(folder / "run.raw")
        out = edges(names, data, "clk_out", self.corner.vdd)
        late_all = out[out > stop - window]
        if len(late_all) < 4:
            raise SystemExit(f"band {band}, vref {vref:.4f} V: the oscillator gave {len(late_all)} edges late in the run")
        frequency = (len(late_all) - 1) / (late_all[-1] - late_all[0])

        # vref as it was over the window, since the pump's leakage moves it a little in each run
        time = data[:, 0]
        inside = (time >= late_all[0]) & (time <= late_all[-1])
        span = time[inside][-1] - time[inside][0]
        held = float(np.trapezoid(column(names, data, "xpll.vref")[inside], time[inside]) / span)
        self.rail = float(np.trapezoid(column(names, data, "xpll.vddc")[inside], time[inside]) / span)
        self.state, taken = read_state(folder / "state.ic")
        self.last = (names, data, taken)
        self.cpu.append(seconds_of(log))
        print(f"# search run {self.runs}: band {band} vref {held:.5f} V: {frequency / 1e6:.4f} MHz, "
              f"{self.cpu[-1]:.0f} s CPU", flush=True)
        if not settle:
            return frequency
        halves = [late_all[late_all <= stop - window / 2], late_all[late_all > stop - window / 2]]
        early, late = ((len(half) - 1) / (half[-1] - half[0]) for half in halves)
        print(f"#   halves {early / 1e6:.4f} and {late / 1e6:.4f} MHz", flush=True)
        if abs(late - early) > SETTLED:
            if not again:
                raise SystemExit(f"band {band}, vref {vref:.4f} V: the frequency has not settled")
            return self.run(band, vref, again=again - 1)
        self.points.setdefault(band, []).append((held, frequency))
        return frequency

    def preset(self, band=None, aim=None, start=None):
        """Band and vref for F_OUT within FREQ_TOLERANCE, or AIMED_TOLERANCE with the model.

        The first run starts with vref at start, the model's vref for F_OUT at its band, or without one at ALPHA0·VDD,
        the level that the logic presets. With the model, aim(vref, frequency) gives the model's vref for F_OUT with
        its curve moved through that first point, and later runs take the line through the last two points. Without
        the model the band comes from a search at ALPHA0, as the logic's.
        """
        vref = ALPHA0 * self.corner.vdd
        if band is None:
            band = 0
            found = {}
            for bit in (4, 2, 1):
                found[band | bit] = self.run(band | bit, vref, settle=False)
                if found[band | bit] >= F_OUT:
                    band |= bit
            for code in (band, band + 1):
                if code <= 7 and code not in found:
                    found[code] = self.run(code, vref, settle=False)
            if band < 7 and abs(found[band + 1] - F_OUT) < abs(found[band] - F_OUT):
                band += 1
        frequency = self.run(band, vref if start is None else start)
        vref = self.points[band][-1][0]
        tolerance = AIMED_TOLERANCE if aim is not None else FREQ_TOLERANCE
        for _ in range(MOST_VREF_RUNS):
            if abs(frequency - F_OUT) <= tolerance:
                break
            points = self.points[band]
            aimed = aim(*points[-1]) if aim is not None and len(points) == 1 else None
            if aimed is not None:
                vref = aimed
            elif len(points) == 1:
                vref = points[-1][0] + (VREF_STEP if frequency > F_OUT else -VREF_STEP)
            else:
                (v1, f1), (v2, f2) = points[-2:]
                vref = v2 + (F_OUT - f2) * (v2 - v1) / (f2 - f1)
            frequency = self.run(band, vref)
        if abs(frequency - F_OUT) > tolerance:
            raise SystemExit(f"vref search missed {F_OUT / 1e6:g} MHz by {(frequency - F_OUT) / 1e3:.0f} kHz")
        return band, frequency

    def gain(self, band, vref, model_gain):
        """Oscillator gain at the band and the frequency at vref, from a straight line through the settled
        points within 2 % of F_OUT where they span half a VREF_STEP or more, otherwise from the nearest point
        and model_gain (the model's, fitted to the core bench at this corner)."""
        near = [(v, f) for v, f in self.points[band] if abs(f - F_OUT) < 0.02 * F_OUT]
        voltages, frequencies = zip(*near)
        if max(voltages) - min(voltages) >= VREF_STEP / 2 or model_gain is None:
            if len(near) < 2:
                raise SystemExit("one search point near F_OUT and no model gain")
            slope, intercept = np.polyfit(voltages, frequencies, 1)
            return float(slope), float(intercept + slope * vref), "search runs"
        nearest_v, nearest_f = min(near, key=lambda point: abs(point[0] - vref))
        return model_gain, nearest_f + model_gain * (vref - nearest_v), "model"

    def divider_delay(self):
        """Delay from the oscillator's rising phi edge, through the level shifter, to the divider's rising edge in
        the last run, and the div edge's full swing time (its 20 to 80 % time over 0.6)."""
        names, data, taken = self.last
        vdd = self.corner.vdd
        phi = edges(names, data, "xpll.phi", vdd)
        div = edges(names, data, "div", vdd)
        div = div[div > taken - OSC_WINDOW]
        if len(div) < 2:
            raise SystemExit("the last search run gave too few divider edges")
        before = phi[np.searchsorted(phi, div) - 1]
        time, level = data[:, 0], column(names, data, "div")
        low = measure.crossings(time, level, 0.2 * vdd)
        high = measure.crossings(time, level, 0.8 * vdd)
        low = low[(low > taken - OSC_WINDOW) & (low < high[-1])]
        swing = high[np.searchsorted(high, low)] - low
        return float(np.median(div - before)), float(np.median(swing)) / 0.6

    def next_divider_edge(self, scale=1.0):
        """Time of the first divider edge of a run that starts from the last run's end state, with the divider's
        period from that state on scaled by scale, for a run that starts at another vref."""
        names, data, taken = self.last
        div = edges(names, data, "div", self.corner.vdd)
        div = div[(div > taken - OSC_WINDOW) & (div < taken)]
        if len(div) < 2:
            raise SystemExit("the last search run gave too few divider edges")
        period = np.mean(np.diff(div[-3:]))
        after = div[-1] + period - taken
        while after < 0.75 * T_REF:
            after += period
        # all of that time runs after the state was taken, at the new rate
        return after * scale
