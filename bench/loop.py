"""Closed-loop bench: preset search, a lock run and a short run through a 1 ns reference step on transistors, and a
settling run with the oscillator and divider fitted at the corner."""

import argparse
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.edges import phase_errors
from spice import measure
from spice.core import pwl
from spice.corner import Corner, stdcells
from spice.ngspice import SimulationError, column, cpu_seconds, read_raw, seconds_of, simulate

ROOT = Path(__file__).resolve().parent.parent

F_REF = 25e6
T_REF = 1 / F_REF
RATIO = 8
F_OUT = RATIO * F_REF
ALPHA0 = 0.5

# PRESET SEARCH
RAMP = 2e-9                 # supply ramp of the start-up run, from the discharged state
EN_AT = 5e-9
START_UP = 400e-9           # bias start-up takes up to 220 ns at ss_hot
START_OPTIONS = ("reltol=1e-3",)
OSC_RUN = 200e-9
OSC_WINDOW = 120e-9         # frequency read over the last part of each run, in two halves
BAND_RUN = 120e-9           # band choice needs about 1 %, so no settling
SETTLED = 100e3             # the two halves must agree this well
FREQ_TOLERANCE = 100e3
VREF_STEP = 0.005
MOST_VREF_RUNS = 6

# CLOSED LOOP
STEP = 1e-9
MAX_STEP = 100e-12
PRESTEP_CYCLES = 8
EDGE = 100e-12              # reference source rise and fall time
SOURCE_OHMS = 50
PUMP_ON_DELAY = 2e-9        # after the first aligned divider edge
LOOP_PROBES = ["ref", "div", "clk_out", "xpll.vref"]
FITTED_PROBES = ["ref", "div", "xpll.vref"]
SEARCH_PROBES = ["clk_out", "div", "xpll.phi", "xpll.vref"]

# LOCK AND SHORT RUNS ON TRANSISTORS
LOCK_CYCLES = 10
STATE_PHASE = 0.75          # of a period after the last reference edge, with the reference low and no edge near
AFTER_STEP_TT = 12          # cycles that the model is compared with
AFTER_STEP = 2              # elsewhere the step's cycle and the first correction
# At reltol 3e-4 the extracted core's phase wanders by 15 to 25 ps from one reference cycle to the next, which a
# run at 1e-4 does not show, and its frequency reads about 0.02 % high. The search, lock and short runs all run at
# 1e-4, so the lock run starts at the frequency that the search found.
PHASE_OPTIONS = ("reltol=1e-4",)

# SETTLING RUN
WARM_CYCLES = 25
SETTLING = 3.6e-6
SETTLED_CYCLES = 10
SPUR_CYCLES = 16

# RUN NAMES
LOCK_RUN = "lock run on transistors"
SHORT_RUN = "short run on transistors"
FULL_RUN = "settling run on transistors"
FITTED_RUN = "settling run with the fitted oscillator and divider and no output buffer"
FITTED = "fitted run"


def netlist_kind(corner):
    """How the oscillator core of the simulated netlist was made."""
    return "extracted core" if "extracted by Magic" in corner.netlist.read_text(errors="replace") else "schematic"


def top_cell(buffer=True):
    """The pll subcircuit alone, since the leaf cells come from the netlist that is simulated."""
    text = (ROOT / "ip/pll.spice").read_text()
    found = re.search(r"(?ims)^\.subckt\s+pll\b.*?^\.ends\b.*?$", text)
    if not found:
        raise SystemExit("ip/pll.spice holds no .subckt pll")
    cell = found.group(0)
    if not buffer:
        cell, removed = re.subn(r"(?im)^xbuffer\s.*\n", "", cell)
        if removed != 1:
            raise SystemExit("ip/pll.spice holds no single Xbuffer instance")
    return cell


# DECK

def step_wave(vdd, at, stop, rise):
    """Low until at, then high, as the inverted level that a kit inverter turns round. No time means low
    throughout, and a time of zero or less high throughout."""
    if at is None:
        return f"{vdd if rise else 0}"
    if at <= 0:
        return f"{0 if rise else vdd}"
    return pwl([(0, vdd if rise else 0), (at, vdd if rise else 0), (at + EDGE, 0 if rise else vdd), (stop, 0 if rise else vdd)])


def reference_source(pulses, vdd, stop):
    """Pulses (rise, high time) through a source impedance and two kit inverters."""
    points = [(0.0, 0.0)]
    for time, high in pulses:
        points += [(time, 0.0), (time + EDGE, vdd), (time + high, vdd), (time + high + EDGE, 0.0)]
    points.append((max(stop, points[-1][0] + EDGE), 0.0))
    return [f"Vref_source ref_source 0 {pwl(points)}",
            f"Rref_source ref_source ref_in {SOURCE_OHMS}",
            "Xref_first ref_mid ref_in vdd_drive 0 sg13g2_inv_1",
            "Xref_second ref ref_mid vdd_drive 0 sg13g2_inv_1"]


def deck(corner, band, stop, pulses=(), state=None, vref=None, en_at=None, pump_on_at=None, models=(),
         probes=LOOP_PROBES, state_at=None, ripple=0.0, buffer=True, max_step=MAX_STEP, options=()):
    """One run of the whole PLL, from the discharged state when no state is given, otherwise from that state.

    pump_on_at None keeps the pump off, zero or less has it on from the start, and a time turns it on then. Without
    buffer the output buffer's instance and its load are left out. A ripple (V) adds a sine at F_REF to the IP's
    supply. Options are ngspice options of this run alone.
    """
    vdd = corner.vdd
    first = state is None
    lines = [f"* PLL at {corner.name}", f'.include "{corner.header}"']
    lines += [f'.include "{path}"' for path in models]
    lines += [f'.include "{corner.netlist}"', f'.include "{stdcells()}"',
              top_cell(buffer)]

    # supplies, ramped from zero on the first run
    supply = pwl([(0, 0), (RAMP, vdd), (stop, vdd)]) if first else f"{vdd}"
    ip_supply = f"SIN({vdd} {ripple:g} {F_REF:g})" if ripple and not first else supply
    lines += [f"Vip vdd_ip 0 {ip_supply}", f"Vdrive vdd_drive 0 {supply}",
              "Xpll ref ratio0 ratio1 ratio2 band0 band1 band2 en cp_en preset clk_out div vdd_ip 0 pll"]
    if buffer:
        lines.append("Xload clk_out 0 cparasitic c=100f")

    # pins, each through its own kit inverter
    levels = {f"ratio{bit}": (RATIO - 1) >> bit & 1 for bit in range(3)}
    levels |= {f"band{bit}": band >> bit & 1 for bit in range(3)}
    levels["preset"] = 0
    if en_at is None:
        levels["en"] = 1
    for level in (0, 1):
        pins = [pin for pin, value in levels.items() if value == level]
        lines.append(f"Vset_{level} set_{level}_n 0 {0 if level else vdd}")
        lines += [f"Xdrive_{pin} {pin} set_{level}_n vdd_drive 0 sg13g2_inv_1" for pin in pins]
    if en_at is not None:
        lines += [f"Vset_en en_n 0 {step_wave(vdd, en_at, stop, True)}", "Xdrive_en en en_n vdd_drive 0 sg13g2_inv_1"]
    lines += [f"Vset_cp_en cp_en_n 0 {step_wave(vdd, pump_on_at, stop, True)}",
              "Xdrive_cp_en cp_en cp_en_n vdd_drive 0 sg13g2_inv_1"]
    lines += reference_source(pulses, vdd, stop)

    # start state
    # The first run starts discharged with uic, so it needs no operating point. Later runs give every
    # node of the PLL its voltage from the last run and let the operating point hold them: with uic the PSP
    # devices would start with no charge and kick vref by about 13 mV in the first step.
    if not first:
        pump_on = pump_on_at is not None and pump_on_at <= 0
        start = {node: value for node, value in state.items()
                 if node.startswith("xpll.") or node == "div" or (buffer and node == "clk_out")}
        start |= {pin: value * vdd for pin, value in levels.items()}
        start |= {f"set_{level}_n": (1 - level) * vdd for level in (0, 1)}
        start |= {"vdd_ip": vdd, "vdd_drive": vdd, "ref_source": 0, "ref_in": 0, "ref_mid": vdd, "ref": 0,
                  "cp_en": vdd if pump_on else 0, "cp_en_n": 0 if pump_on else vdd}
        if vref is not None:
            start = {node: value for node, value in start.items() if not node.startswith("xpll.xfilter.")}
            start["xpll.vref"] = start["xpll.vz"] = vref
        lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in sorted(start.items())))

    lines.append(" ".join([".options klu", *options]))
    lines += [f".tran 10p {stop:.6e} 0 {max_step:.0e}" + (" uic" if first else ""), ".control", "set filetype=binary",
              "save " + " ".join(probes) + " vip#branch"]
    # A run that writes its state ends there, since the stop condition would halt it again at every step.
    if state_at is not None:
        lines += [f"stop when time > {state_at:.6e}", "run", "wrnodev state.ic"]
    else:
        lines.append("run")
    lines += ["write run.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_state(path):
    """Every node voltage in a file that wrnodev wrote, and the time they were taken at."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no state file")
    text = path.read_text()
    taken = re.search(r"(?m)^\* Recorded at simulation time: (\S+)$", text)
    state = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        if found:
            state[found.group(1)] = float(found.group(2))
    if not taken or "xpll.vref" not in state:
        raise ValueError(f"{path}: no time or no vref in the state")
    return state, float(taken.group(1))


def continued_state(state, vdd):
    """A lock run's end state, checked for a low reference and a running pump, as the next run starts them."""
    for node, level in (("ref", 0), ("ref_mid", 1), ("cp_en", 1)):
        if node not in state or abs(state[node] - level * vdd) > 0.1 * vdd:
            raise ValueError(f"the end state holds {node} at {state.get(node, float('nan')):.3f} V, where "
                             f"{level * vdd:g} V continues the reference low and the pump on")
    return state


def edges(names, data, name, vdd):
    return measure.crossings(data[:, 0], column(names, data, name), vdd / 2, band=0.1 * vdd)


def reference_pulses(first_ref, cycles, step_at=None, clear=True):
    """Reference edges one period apart from first_ref, delayed by STEP from cycle step_at on.

    With clear, an extra edge half a period before the first clears the dn latch that the divider set while the
    reference was held low. It comes while the pump is still off and away from any divider edge.
    """
    pulses = [(first_ref - T_REF / 2, T_REF / 4)] if clear else []
    for cycle in range(cycles):
        delay = STEP if step_at is not None and cycle >= step_at else 0.0
        pulses.append((first_ref + cycle * T_REF + delay, T_REF / 2))
    return pulses


# PRESET SEARCH

class Search:
    """Open-loop runs of the whole PLL with the pump off and vref held on the filter."""

    def __init__(self, corner, options=()):
        self.corner, self.runs, self.options = corner, 0, tuple(options)
        self.state = None
        self.points = {}           # band: [(vref, frequency)]
        self.cpu = []

    def start_up(self, band):
        """Supply ramp from the discharged state and en, as the logic does, up to a running oscillator at band.

        Nothing is read from this run but its end state, which the first search run settles from like any other, so
        it runs at a looser tolerance, at about half the CPU.
        """
        folder = self.corner.folder / "start_up"
        log = simulate(deck(self.corner, band, START_UP, en_at=EN_AT, probes=["clk_out", "xpll.vref"],
                            state_at=START_UP - 2 * MAX_STEP, options=START_OPTIONS), folder, "start_up")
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
                            state_at=stop - 2 * MAX_STEP, options=self.options), folder, "osc")
        names, data = read_raw(folder / "run.raw")
        out = edges(names, data, "clk_out", self.corner.vdd)
        late_all = out[out > stop - window]
        if len(late_all) < 4:
            raise SystemExit(f"band {band}, vref {vref:.4f} V: the oscillator gave {len(late_all)} edges late in the run")
        frequency = (len(late_all) - 1) / (late_all[-1] - late_all[0])

        # vref as it was over the window, since the pump's leakage moves it a little in each run
        time = data[:, 0]
        inside = (time >= late_all[0]) & (time <= late_all[-1])
        held = float(np.trapezoid(column(names, data, "xpll.vref")[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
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
        """Band and vref for F_OUT within FREQ_TOLERANCE.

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
        for _ in range(MOST_VREF_RUNS):
            if abs(frequency - F_OUT) <= FREQ_TOLERANCE:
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
        if abs(frequency - F_OUT) > FREQ_TOLERANCE:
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
        """Delay from the oscillator's rising phi edge to the divider's rising edge in the last run, and the
        div edge's full swing time (its 20 to 80 % time over 0.6)."""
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


# FITTED OSCILLATOR AND DIVIDER

def control_line(vdd, vref, frequency, gain):
    """Breakpoints of the d_osc control characteristic: the fitted line over vref ± 0.2 V, or over a narrower span
    that keeps it above a quarter of the frequency, and flat beyond, since d_osc extrapolates its last segments."""
    span = min(0.2, 0.75 * frequency / abs(gain)) if gain else 0.2
    low, high = vref - span, vref + span
    voltages = [low - vdd, low, high, high + vdd]
    frequencies = [frequency + gain * (low - vref)] * 2 + [frequency + gain * (high - vref)] * 2
    return voltages, frequencies


def fitted_models(folder, vdd, band, vref, frequency, gain, delay, swing):
    """Behavioural oscillator and divider fitted at this corner: frequency against vref at the band, and the
    divider's delay, both from the transistor search runs."""
    folder.mkdir(parents=True, exist_ok=True)
    osc = folder / "osc_core_fitted.spice"
    divider = folder / "divider_fitted.spice"
    voltages, frequencies = control_line(vdd, vref, frequency, gain)
    # The bias outputs carry the diodes and footers of the core's comparator and integrator mirrors, so that the
    # bias cell sees the load that it has in the PLL.
    osc.write_text(f"""* Oscillator at band {band}, fitted from the transistor search runs: {frequency / 1e6:.6f} MHz at {vref:.6f} V, {gain / 1e6:.3f} MHz/V
.subckt osc_core vref band0 band1 band2 en ib_cmp ib_ota phi phib vdd vss
Aosc vref phi_d osc
.model osc d_osc(cntl_array=[{" ".join(f"{v:.9g}" for v in voltages)}] freq_array=[{" ".join(f"{f:.9g}" for f in frequencies)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
Ainv phi_d phib_d inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
Adac [phi_d phib_d] [phi phib] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
Xdiode_cmp ib_cmp ib_cmp dfoot_cmp vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; the core's comparator bias diode
Xdfoot_cmp dfoot_cmp en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; and its footer
Xdiode_ota ib_ota ib_ota dfoot_ota vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; the integrator's bias diode
Xdfoot_ota dfoot_ota en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; and its footer
.ends osc_core
""")
    # the dac crosses mid-supply half its edge after the event
    event_delay = max(delay - swing / 2, 1e-12)
    divider.write_text(f"""* Divide by {RATIO}, with the transistor divider's delay of {delay * 1e12:.1f} ps from phi and its edges
.subckt divider clk ratio0 ratio1 ratio2 en div vdd vss
Aadc [clk] [clk_d] adc
.model adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
Adiv clk_d div_d divide
.model divide d_fdiv(div_factor={RATIO} high_cycles={RATIO // 2} i_count=0 rise_delay={event_delay:.4e} fall_delay={event_delay:.4e})
Adac [div_d] [div] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise={swing:.4e} t_fall={swing:.4e})
.ends divider
""")
    return [osc, divider]


# FIGURES

def record_edges(names, data, first, vdd, stop, cycles, output=True):
    """Reference, divider and, with output, output edges of a record that must reach stop and hold cycles
    reference edges from first on."""
    time = data[:, 0]
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the record ends at {time[-1]:.6g} s, short of {stop:.6g} s")
    ref = edges(names, data, "ref", vdd)
    ref = ref[ref > first - T_REF / 4]
    if len(ref) != cycles:
        raise ValueError(f"{len(ref)} reference edges where {cycles} were planned")
    return time, ref, edges(names, data, "div", vdd), edges(names, data, "clk_out", vdd) if output else None


def count_errors(ref, div, out):
    """Reference cycles whose divider period holds other than RATIO output edges, counted between marks half an
    output period before each output edge that follows a divider edge."""
    div = div[(div > ref[0] - T_REF / 2) & (div < ref[-1] + T_REF / 2)]
    if len(div) < 2:
        raise ValueError(f"{len(div)} divider edges to count between")
    following = np.searchsorted(out, div)
    if following[-1] >= len(out):
        raise ValueError("no output edge after the last divider edge")
    lag = np.median(out[following] - div)
    counts = np.diff(np.searchsorted(out, div + lag - 1 / F_OUT / 2))
    return int(np.sum(counts != RATIO))


def prestep_line(errors, step_at):
    """Slope per cycle and value at the step's cycle of a straight line through the PRESTEP_CYCLES errors before it."""
    if step_at < PRESTEP_CYCLES or len(errors) <= step_at:
        raise ValueError(f"{len(errors)} cycles with the step at {step_at}: too few before or none after")
    slope, at_step = np.polyfit(np.arange(-PRESTEP_CYCLES, 0), errors[step_at - PRESTEP_CYCLES:step_at], 1)
    return float(slope), float(at_step)


def correction_pct(errors, step_at):
    """Share of the step that the cycle after it corrects, each error taken from the line that the cycles before
    the step continue. Positive for a correction of the right sign."""
    if len(errors) < step_at + 2:
        raise ValueError(f"{len(errors)} cycles: no cycle after the step's")
    slope, at_step = prestep_line(errors, step_at)
    step = errors[step_at] - at_step
    if abs(step) < STEP / 2:
        raise ValueError(f"the step moved the error by {step * 1e12:.0f} ps, where {STEP * 1e12:.0f} ps was applied")
    return float((step - (errors[step_at + 1] - at_step - slope)) / step * 100)


def settling_figures(names, data, first, vdd, stop, cycles, output=True):
    """Figures of a settling run with the step at WARM_CYCLES; the record must reach stop and hold cycles reference
    edges. Without output only the phase figures are read."""
    time, ref, div, out = record_edges(names, data, first, vdd, stop, cycles, output)
    errors = phase_errors(ref, div, T_REF)
    result = {
        "prestep_error_ps": measure.worst_abs(errors[WARM_CYCLES - PRESTEP_CYCLES:WARM_CYCLES]) * 1e12,
        "start_error_ps": -np.sign(STEP) * errors[WARM_CYCLES] * 1e12,
        "phase_error_ps": measure.worst_abs(errors[-SETTLED_CYCLES:]) * 1e12,
        "short_correction_pct": correction_pct(errors, WARM_CYCLES),
    }
    if output:
        # the record's last point is the stop time as ngspice rounded it
        window = (time[-1] - SPUR_CYCLES * T_REF, time[-1])
        current = -column(names, data, "vip")
        result |= {
            "spur_dbc": measure.spur_dbc(out[-(SPUR_CYCLES * RATIO + 1):], F_REF, F_OUT),
            "power_mw": measure.mean_power(time, current, vdd, *window) * 1e3,
            "short_count_errors": count_errors(ref, div, out),
        }
    return result, ref, errors


def short_figures(names, data, first, vdd, stop, cycles):
    """Figures of the short run: PRESTEP_CYCLES cycles in lock, then the step. The phase error, spur and power come
    from the cycles before the step, the edge counts from every cycle, and the correction from the cycle after it."""
    time, ref, div, out = record_edges(names, data, first, vdd, stop, cycles)
    errors = phase_errors(ref, div, T_REF)
    step_at = PRESTEP_CYCLES

    # output edges of the whole cycles before the divider edge that meets the step
    before = out[(out > time[0]) & (out < ref[step_at] + errors[step_at])][-(step_at * RATIO + 1):]
    if len(before) < step_at * RATIO + 1 or before[0] < ref[0] - T_REF / 2:
        raise ValueError(f"{len(before)} output edges before the step, where {step_at * RATIO + 1} belong")
    current = -column(names, data, "vip")
    return {
        "prestep_error_ps": measure.worst_abs(errors[:step_at]) * 1e12,
        "spur_dbc": measure.spur_dbc(before, F_REF, F_OUT),
        "power_mw": measure.mean_power(time, current, vdd, ref[0], ref[0] + step_at * T_REF) * 1e3,
        "short_count_errors": count_errors(ref, div, out),
        "short_correction_pct": correction_pct(errors, step_at),
    }, ref, errors


def lock_reading(names, data, ref, errors):
    """Divider rate and mean vref over the second half of a lock run's whole reference cycles."""
    half = len(ref) // 2
    div = ref[half:] + errors[half:]
    if len(div) < 3:
        raise ValueError(f"{len(div)} divider edges in the second half of the lock run")
    rate = RATIO * (len(div) - 1) / (div[-1] - div[0])
    time = data[:, 0]
    inside = (time >= ref[half]) & (time <= ref[-1])
    vref = column(names, data, "xpll.vref")
    held = float(np.trapezoid(vref[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return float(rate), held


def step_response(params, errors, step_at):
    """The model's answer to the step, started from the phase and frequency error of the line through the cycles
    before it."""
    import model.loop
    slope, at_step = prestep_line(errors, step_at)
    # a divider that gains on the reference means an oscillator that runs fast
    return model.loop.step_response(params, RATIO, STEP, len(errors) - step_at, start_error_s=at_step,
                                    start_freq_error=-slope / T_REF)


# RUNS

def write_traces(folder, names, data, ref, errors, title):
    (folder / "run.txt").write_text(title + "\n")
    with open(folder / "phase.csv", "w") as table:
        table.write("cycle,ref_s,error_ps\n")
        for cycle, (time, error) in enumerate(zip(ref, errors)):
            table.write(f"{cycle},{time:.6e},{error * 1e12:.3f}\n")
    vref = column(names, data, "xpll.vref")
    pick = np.linspace(0, len(vref) - 1, 2000).astype(int)
    np.savetxt(folder / "vref.csv", np.column_stack([data[pick, 0], vref[pick]]), delimiter=",",
               header="time_s,vref_v", comments="")


def picoseconds(errors):
    return " ".join(f"{error * 1e12:.1f}" for error in errors)


def align(corner, band, state, models):
    """First divider edge and the reference path's delay, from a two-cycle run with a fitted oscillator."""
    folder = corner.folder / "align"
    stop = 2 * T_REF
    log = simulate(deck(corner, band, stop, [(T_REF / 8, T_REF / 2)], state=state, models=models, probes=FITTED_PROBES,
                        buffer=False), folder, "align")
    names, data = read_raw(folder / "run.raw")
    div = edges(names, data, "div", corner.vdd)
    ref = edges(names, data, "ref", corner.vdd)
    div = div[div > 0.75 * T_REF]
    if len(div) < 1 or len(ref) < 1:
        raise SystemExit("the fitted oscillator gave no divider edge, or the reference none, within two cycles")
    return div[0], ref[0] - T_REF / 8, seconds_of(log)


def settling_run(corner, band, state, vref, first_div, source_delay, title, models=(), ripple=0.0):
    """Warm-up in lock from vref, the 1 ns step, and the settling that follows, on transistors or, with models,
    with the fitted oscillator and divider and no output buffer."""
    cycles = WARM_CYCLES + int(round(SETTLING / T_REF))
    first_ref = first_div - source_delay
    stop = first_div + (cycles - 0.5) * T_REF
    folder = corner.folder / "loop"
    output = not models
    log = simulate(deck(corner, band, stop, reference_pulses(first_ref, cycles, WARM_CYCLES), state=state, vref=vref,
                        pump_on_at=first_div + PUMP_ON_DELAY, models=models, ripple=ripple, buffer=output,
                        probes=LOOP_PROBES if output else FITTED_PROBES), folder, "loop")
    names, data = read_raw(folder / "run.raw")
    result, ref, errors = settling_figures(names, data, first_div, corner.vdd, stop, cycles, output)
    write_traces(folder, names, data, ref, errors, title)
    return result, errors, seconds_of(log)


def lock_run(corner, band, state, vref, first_div, source_delay, options=PHASE_OPTIONS):
    """LOCK_CYCLES whole reference cycles on transistors from the search's end state with vref and vz at vref, the
    reference aligned to the divider's next edge and the pump on from just after it. The end state is written
    STATE_PHASE of a period after the last reference edge."""
    folder = corner.folder / "lock"
    first_ref = first_div - source_delay
    state_at = first_ref + (LOCK_CYCLES + STATE_PHASE) * T_REF
    log = simulate(deck(corner, band, state_at + 2 * MAX_STEP, reference_pulses(first_ref, LOCK_CYCLES + 1),
                        state=state, vref=vref, pump_on_at=first_div + PUMP_ON_DELAY, state_at=state_at,
                        options=options), folder,
                        "lock")
    names, data = read_raw(folder / "run.raw")
    _, ref, div, _ = record_edges(names, data, first_div, corner.vdd, state_at, LOCK_CYCLES + 1, output=False)
    errors = phase_errors(ref, div, T_REF)
    rate, held = lock_reading(names, data, ref, errors)
    write_traces(folder, names, data, ref, errors, LOCK_RUN)
    end_state, taken = read_state(folder / "state.ic")
    return {"state": continued_state(end_state, corner.vdd), "taken": taken, "first_ref": first_ref, "rate": rate,
            "vref": held, "errors": errors, "cpu": seconds_of(log)}


def short_run(corner, band, lock, after, options=PHASE_OPTIONS):
    """PRESTEP_CYCLES reference cycles from the lock run's end state, with vref and vz at its mean vref and the
    reference going on in its phase, then the step and after more cycles."""
    folder = corner.folder / "short"
    cycles = PRESTEP_CYCLES + after
    first_ref = lock["first_ref"] + (LOCK_CYCLES + 1) * T_REF - lock["taken"]
    stop = first_ref + (cycles - 0.5) * T_REF + STEP
    log = simulate(deck(corner, band, stop, reference_pulses(first_ref, cycles, PRESTEP_CYCLES, clear=False),
                        state=lock["state"], vref=lock["vref"], pump_on_at=0, options=options), folder, "short")
    names, data = read_raw(folder / "run.raw")
    result, ref, errors = short_figures(names, data, first_ref, corner.vdd, stop, cycles)
    write_traces(folder, names, data, ref, errors, SHORT_RUN)
    return result, errors, seconds_of(log)


def report(result, run_of):
    for name, value in result.items():
        print(f"# {name}: {run_of[name]}")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true",
                        help="settle on transistors alone, in place of the fitted oscillator and divider "
                             "(also set by PLL_LOOP_RUN=full, for signoff sim)")
    parser.add_argument("--ripple-mv", type=float, default=float(os.environ.get("PLL_LOOP_RIPPLE_MV", "0")),
                        help="amplitude of a sine at the reference frequency on the IP's supply in the settling "
                             "run on transistors (also PLL_LOOP_RIPPLE_MV)")
    args = parser.parse_args(argv)
    args.full |= os.environ.get("PLL_LOOP_RUN", "") == "full"
    if args.ripple_mv and not args.full:
        raise SystemExit("supply ripple needs the settling run on transistors (--full), since the fitted "
                         "oscillator does not see its supply")
    corner = Corner.from_environment()
    netlist = netlist_kind(corner)

    # model at this corner, and its preset
    import spice.extract
    import model.loop
    import model.oscillator
    import model.predict
    # A model that cannot be fitted costs the preset and step_error_pct, which then goes unprinted and fails
    # its row, but leaves the transistor figures standing.
    started = cpu_seconds()
    try:
        params = spice.extract.parameters(corner.folder / "model", report=lambda line: print(line, flush=True),
                                          core_step=spice.extract.BENCH_CORE_STEP)
        band, vref = model.predict.preset(params, F_OUT)
        print(f"# model preset: band {band}, vref {vref:.5f} V", flush=True)
    except (ValueError, SimulationError) as error:
        print(f"# no model at this corner: {error}", flush=True)
        params = band = vref = None
    run_cpu = {"model fit": cpu_seconds() - started}

    def aim(held, frequency):
        """The model's vref for F_OUT, with its curve moved through the measured point."""
        try:
            modelled = model.oscillator.frequency_hz(params, band, held)
            return model.predict.vref_for(params, band, F_OUT + modelled - frequency) if modelled else None
        except ValueError:
            return None

    # preset and fit on transistors
    # The full settling run stays at the configuration's tolerance, within the bench's time-out, and its search
    # with it, so that it starts at the frequency that the search found.
    search = Search(corner, () if args.full else PHASE_OPTIONS)
    band, frequency = search.preset(band, aim if params else None, vref)
    state = search.state
    vref = state["xpll.vref"]
    model_gain = -model.oscillator.gain_hz_per_v(params, band, vref) if params else None
    gain, frequency, gain_from = search.gain(band, vref, model_gain)
    delay, swing = search.divider_delay()
    # the runs in lock start at the vref where the line gives F_OUT, so the divider edge comes at that rate
    first_div = search.next_divider_edge(frequency / F_OUT)
    models = fitted_models(corner.folder / "fitted", corner.vdd, band, vref, frequency, gain, delay, swing)
    print(f"# band {band}, vref {vref:.5f} V at the search's end, {frequency / 1e6:.4f} MHz, gain {gain / 1e6:.1f} "
          f"MHz/V from the {gain_from} (model {model_gain / 1e6 if model_gain else float('nan'):.1f}), divider "
          f"delay {delay * 1e12:.1f} ps, div edge {swing * 1e12:.0f} ps; {search.runs} search runs, "
          f"{sum(search.cpu):.0f} s CPU", flush=True)

    # The settling run starts at the vref where the fitted line gives F_OUT, since vref drifts by about 0.1 mV in a
    # search run with the pump off, some 50 kHz.
    settling_vref = vref + (F_OUT - frequency) / gain
    # KLU refuses .ic on the nodes that the XSPICE bridges drive, so phi and phib start free
    fitted_state = {node: value for node, value in state.items() if node.startswith("xpll.")
                    and not re.match(r"xpll\.(xosc\.|xdivider\.|xbuffer\.|xfilter\.|phi$|phib$)", node)}
    fitted_state["xpll.vref"] = fitted_state["xpll.vz"] = settling_vref
    fitted_div, source_delay, seconds = align(corner, band, fitted_state, models)
    print(f"# align run with the fitted oscillator: reference path {source_delay * 1e12:.1f} ps, {seconds:.0f} s CPU",
          flush=True)
    run_cpu |= {"search runs": sum(search.cpu), "align run": seconds}

    if args.full:
        title = FULL_RUN + (f", {args.ripple_mv:g} mV of {F_REF / 1e6:g} MHz ripple on vdd" if args.ripple_mv else "")
        result, errors, seconds = settling_run(corner, band, state, settling_vref, first_div, source_delay, title,
                                               ripple=args.ripple_mv * 1e-3)
        run_cpu[title] = seconds
        print(f"# {title}: errors {picoseconds(errors)} ps; {seconds:.0f} s CPU", flush=True)
        run_of = {name: f"{title} ({netlist})" for name in result}
        compared, step_at, compared_run = errors, WARM_CYCLES, title
    else:
        # the fitted settling run goes side by side with the transistor runs, each ngspice on one thread
        with ThreadPoolExecutor(max_workers=1) as pool:
            fitted = pool.submit(settling_run, corner, band, fitted_state, settling_vref, fitted_div, source_delay,
                                 FITTED_RUN, models)
            # the search's last run leaves the oscillator up to 0.07 % off F_OUT as vref drifts with the pump off,
            # which the lock run would still be absorbing at its end, so it starts where the line gives F_OUT
            lock = lock_run(corner, band, state, settling_vref, first_div, source_delay)
            run_cpu[LOCK_RUN] = lock["cpu"]
            print(f"# {LOCK_RUN}: errors {picoseconds(lock['errors'])} ps; divider at {lock['rate'] / 1e6:.4f} MHz "
                  f"({(lock['rate'] - F_OUT) / 1e3:+.1f} kHz) and mean vref {lock['vref']:.5f} V over the second half; "
                  f"end state at {lock['taken'] * 1e9:.2f} ns; {lock['cpu']:.0f} s CPU", flush=True)
            after = AFTER_STEP_TT if corner.name == "tt" else AFTER_STEP
            result, errors, seconds = short_run(corner, band, lock, after)
            run_cpu[SHORT_RUN] = seconds
            print(f"# {SHORT_RUN}: errors {picoseconds(errors[:PRESTEP_CYCLES])} ps before the step and "
                  f"{picoseconds(errors[PRESTEP_CYCLES:])} ps from it; {seconds:.0f} s CPU", flush=True)
            run_of = {name: f"{SHORT_RUN} ({netlist})" for name in result}
            settled, fitted_errors, seconds = fitted.result()
        run_cpu[FITTED_RUN] = seconds
        print(f"# {FITTED_RUN}: {fitted_errors[WARM_CYCLES - PRESTEP_CYCLES:WARM_CYCLES].size} cycles before the step "
              f"within {settled['prestep_error_ps']:.1f} ps, first correction {settled['short_correction_pct']:.1f} %, "
              f"last {SETTLED_CYCLES} cycles {picoseconds(fitted_errors[-SETTLED_CYCLES:])} ps; {seconds:.0f} s CPU",
              flush=True)
        for name in ("start_error_ps", "phase_error_ps"):
            result[name] = settled[name]
            run_of[name] = f"{FITTED_RUN} ({FITTED})"
        compared, step_at, compared_run = errors, PRESTEP_CYCLES, SHORT_RUN
        if after < AFTER_STEP_TT:
            compared = None

    # first correction against the model's
    if params:
        result["correction_ratio"] = (result["short_correction_pct"]
                                      / model.loop.first_correction_pct(params, RATIO, STEP))
        run_of["correction_ratio"] = f"{compared_run} against the model ({netlist})"

    # model from the measured state at the step
    if params and compared is not None:
        started = clock.process_time()
        modelled = step_response(params, compared, step_at)
        result["step_error_pct"] = model.loop.step_error_pct(modelled, compared[step_at:])
        run_of["step_error_pct"] = f"{compared_run} against the model ({netlist})"
        print(f"# model step response: {clock.process_time() - started:.2f} s CPU for {model.loop.WARM_CYCLES} cycles "
              f"of warm-up and {len(modelled)} after the step; errors {picoseconds(modelled)} ps", flush=True)

    for name, seconds in run_cpu.items():
        print(f"# cpu of the {name}: {seconds:.0f} s")
    print(f"# cpu time {cpu_seconds():.0f} s")
    report(result, run_of)
    if result["short_count_errors"] or result["short_correction_pct"] <= 0:
        raise SystemExit("the run on transistors gave a wrong edge count or a correction of the wrong sign")
    return 0


if __name__ == "__main__":
    sys.exit(main())
