"""Closed-loop bench: preset search, a settling run through a 1 ns reference step, and a short run on transistors."""

import argparse
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import measure
from .core import Corner, pwl
from .ngspice import SimulationError, cpu_seconds, read_raw, simulate

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

F_REF = 25e6
T_REF = 1 / F_REF
RATIO = 8
F_OUT = RATIO * F_REF
ALPHA0 = 0.5

# PRESET SEARCH
RAMP = 2e-9                 # supply ramp of the first run, from the discharged state
EN_AT = 5e-9
START_UP = 400e-9           # bias start-up takes up to 220 ns at ss_hot
OSC_RUN = 200e-9
OSC_WINDOW = 120e-9         # frequency read over the last part of each run, in two halves
BAND_RUN = 120e-9           # band choice needs about 1 %, so no settling
SETTLED = 100e3             # the two halves must agree this well
FREQ_TOLERANCE = 100e3
VREF_STEP = 0.005
MOST_VREF_RUNS = 6

# CLOSED LOOP
WARM_CYCLES = 25
STEP = 1e-9
AFTER_STEP = 3.6e-6
MAX_STEP = 100e-12
PRESTEP_CYCLES = 8
SETTLED_CYCLES = 10
SPUR_CYCLES = 16
EDGE = 100e-12              # reference source rise and fall time
SOURCE_OHMS = 50
LOOP_PROBES = ["ref", "div", "clk_out", "xpll.vref"]

# SHORT RUN ON TRANSISTORS
SHORT_CYCLES = 10
SHORT_STEP_AT = PRESTEP_CYCLES

SEARCH_PROBES = ["clk_out", "div", "xpll.phi", "xpll.vref"]
FULL_RUN = "settling run, transistor schematic"
FITTED_RUN = "settling run, fitted oscillator, divider and output follower, other blocks transistor schematic"
SHORT_RUN = "short run, transistor schematic"


def top_cell():
    """The pll subcircuit alone, since the leaf cells come from the netlist that is simulated."""
    text = (ROOT / "ip/pll.spice").read_text()
    found = re.search(r"(?ims)^\.subckt\s+pll\b.*?^\.ends\b.*?$", text)
    if not found:
        raise SystemExit("ip/pll.spice holds no .subckt pll")
    return found.group(0)


# DECK

def step_wave(vdd, at, stop, rise):
    """Low until at, then high, as the inverted level that a kit inverter turns round."""
    if at is None:
        return f"{vdd if rise else 0}"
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
         probes=LOOP_PROBES, state_at=None, ripple=0.0):
    """One run of the whole PLL, from the discharged state when no state is given, otherwise from that state.
    A ripple (V) adds a sine at F_REF to the IP's supply, in phase with the reference's first edge."""
    vdd = corner.vdd
    first = state is None
    lines = [f"* PLL at {corner.name}", f'.include "{corner.header}"']
    lines += [f'.include "{path}"' for path in models]
    lines += [f'.include "{corner.netlist}"', f'.include "{Path(os.environ["PDK_ROOT"]) / STDCELLS}"', top_cell()]

    # supplies, ramped from zero on the first run
    supply = pwl([(0, 0), (RAMP, vdd), (stop, vdd)]) if first else f"{vdd}"
    ip_supply = f"SIN({vdd} {ripple:g} {F_REF:g})" if ripple and not first else supply
    lines += [f"Vip vdd_ip 0 {ip_supply}", f"Vdrive vdd_drive 0 {supply}",
              "Xpll ref ratio0 ratio1 ratio2 band0 band1 band2 en cp_en preset clk_out div vdd_ip 0 pll",
              "Xload clk_out 0 cparasitic c=100f"]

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
    # node its voltage from the last run and let the operating point hold them: with uic the PSP
    # devices would start with no charge and kick vref by about 13 mV in the first step.
    if not first:
        start = dict(state)
        start |= {pin: value * vdd for pin, value in levels.items()}
        start |= {f"set_{level}_n": (1 - level) * vdd for level in (0, 1)}
        start |= {"vdd_ip": vdd, "vdd_drive": vdd, "ref_source": 0, "ref_in": 0, "ref_mid": vdd, "ref": 0,
                  "cp_en": 0, "cp_en_n": vdd}
        if vref is not None:
            start = {node: value for node, value in start.items() if not node.startswith("xpll.xfilter.")}
            start["xpll.vref"] = start["xpll.vz"] = vref
        lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in sorted(start.items())))

    # KLU takes about a tenth off a transistor run, but refuses .ic on the nodes of the XSPICE bridges
    if not models:
        lines.append(".options klu")
    lines += [f".tran 10p {stop:.6e} 0 {MAX_STEP:.0e}" + (" uic" if first else ""), ".control", "set filetype=binary",
              "save " + " ".join(probes) + " vip#branch"]
    if state_at is not None:
        lines += [f"stop when time > {state_at:.6e}", "run", "wrnodev state.ic", "resume"]
    else:
        lines.append("run")
    lines += ["write run.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def column(names, data, name):
    for key in (name, f"v({name})", f"i({name})", f"{name}#branch"):
        if key in names:
            return data[:, names.index(key)]
    raise ValueError(f"the run wrote no vector {name}")


def read_state(path):
    """Node voltages of the PLL from a file that wrnodev wrote, and the time they were taken at."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no state file")
    text = path.read_text()
    taken = re.search(r"(?m)^\* Recorded at simulation time: (\S+)$", text)
    state = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\.ic v\((xpll\.[^()\s]+|div|clk_out)\) = (\S+)", line.strip())
        if found:
            state[found.group(1)] = float(found.group(2))
    if not taken or "xpll.vref" not in state:
        raise ValueError(f"{path}: no time or no vref in the state")
    return state, float(taken.group(1))


def edges(names, data, name, vdd):
    return measure.crossings(data[:, 0], column(names, data, name), vdd / 2, band=0.1 * vdd)


def reference_pulses(first_ref, cycles, step_at=None):
    """Reference edges one period apart from first_ref, delayed by STEP from cycle step_at on.

    An extra edge half a period before the first clears the dn latch that the divider set while the
    reference was held low. It comes while the pump is still off and away from any divider edge.
    """
    pulses = [(first_ref - T_REF / 2, T_REF / 4)]
    for cycle in range(cycles):
        delay = STEP if step_at is not None and cycle >= step_at else 0.0
        pulses.append((first_ref + cycle * T_REF + delay, T_REF / 2))
    return pulses


# PRESET SEARCH

class Search:
    """Open-loop runs of the whole PLL with the pump off and vref held on the filter."""

    def __init__(self, corner):
        self.corner, self.runs = corner, 0
        self.state = None
        self.points = {}           # band: [(vref, frequency)]
        self.cpu = []

    def run(self, band, vref, settle=True, again=2):
        self.runs += 1
        folder = self.corner.folder / f"osc{self.runs:02d}"
        # The first run ramps the supply from the discharged state and raises en, as the logic does,
        # and later runs start from the state where the last one ended, since a running oscillator has
        # no operating point. The reference stays low, since PFD edges beating with the divider would
        # move vref through the pump's switches.
        first = self.state is None
        window = OSC_WINDOW if settle else BAND_RUN / 2
        stop = (OSC_RUN if settle else BAND_RUN) + (START_UP if first else 0)
        log = simulate(deck(self.corner, band, stop, state=self.state, vref=vref, en_at=EN_AT if first else None,
                            probes=SEARCH_PROBES, state_at=stop - 2 * MAX_STEP), folder, "osc")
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
              f"{self.cpu[-1]:.0f} s", flush=True)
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

    def preset(self, band=None, vref=None):
        """Band as the logic's search and check find it at alpha0, then vref for F_OUT within FREQ_TOLERANCE.

        A band and vref given (the model's) replace the band search and the first step of the vref search.
        """
        predicted = vref
        if band is None:
            vref = ALPHA0 * self.corner.vdd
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
        frequency = self.run(band, vref)
        vref = self.points[band][-1][0]
        for _ in range(MOST_VREF_RUNS):
            if abs(frequency - F_OUT) <= FREQ_TOLERANCE:
                break
            points = self.points[band]
            if len(points) == 1 and predicted is not None and abs(predicted - points[0][0]) > 1e-4:
                vref = predicted
            elif len(points) == 1:
                vref = points[-1][0] + (VREF_STEP if frequency > F_OUT else -VREF_STEP)
            else:
                (v1, f1), (v2, f2) = points[-2:]
                vref = v2 + (F_OUT - f2) * (v2 - v1) / (f2 - f1)
            frequency = self.run(band, vref)
        if abs(frequency - F_OUT) > FREQ_TOLERANCE:
            raise SystemExit(f"vref search missed {F_OUT / 1e6:g} MHz by {(frequency - F_OUT) / 1e3:.0f} kHz")
        return band, vref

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

    def next_divider_edge(self):
        """Time of the first divider edge of a run that starts from the last run's end state."""
        names, data, taken = self.last
        div = edges(names, data, "div", self.corner.vdd)
        div = div[(div > taken - OSC_WINDOW) & (div < taken)]
        if len(div) < 2:
            raise SystemExit("the last search run gave too few divider edges")
        period = np.mean(np.diff(div[-3:]))
        after = div[-1] + period - taken
        while after < 0.75 * T_REF:
            after += period
        return after


def seconds_of(log):
    found = re.search(r"^# cpu ([0-9.]+)", log, re.M)
    return float(found.group(1)) if found else float("nan")


# FITTED OSCILLATOR AND DIVIDER

def fitted_models(folder, vdd, band, vref, frequency, gain, delay, swing):
    """Behavioural oscillator and divider fitted at this corner: frequency against vref at the band, and the
    divider's delay, both from the transistor search runs."""
    folder.mkdir(parents=True, exist_ok=True)
    osc = folder / "osc_core_fitted.spice"
    divider = folder / "divider_fitted.spice"
    osc.write_text(f"""* Oscillator at band {band}, fitted from the transistor search runs: {frequency / 1e6:.6f} MHz at {vref:.6f} V, {gain / 1e6:.3f} MHz/V
.subckt osc_core vref band0 band1 band2 en ib_cmp ib_ota phi phib vdd vss
Bcontrol control 0 V = max({frequency / 1e6:.9g} + {gain / 1e6:.9g} * (v(vref) - {vref:.9g}), 1)
Rcontrol control 0 1meg
Aosc control phi_d osc
.model osc d_osc(cntl_array=[0 1000] freq_array=[0 1e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
Ainv phi_d phib_d inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
Adac [phi_d phib_d] [phi phib] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
Xdiode ib_cmp ib_cmp vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
Rota ib_ota vss 60k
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
    # the output's edges feed only the spur reading here, so a follower stands in for the buffer's transistors,
    # which took two thirds of the run's time
    buffer = folder / "out_buffer_fitted.spice"
    buffer.write_text("""* Follower into the output load, for the edge times of the spur reading
.subckt out_buffer in out vdd vss
Bout drive vss V = v(in)
Rout drive out 200
.ends out_buffer
""")
    return [osc, divider, buffer]


# FIGURES

def record_edges(names, data, first, vdd, stop, cycles):
    """Reference, divider and output edges of a record that must reach stop and hold cycles reference edges."""
    time = data[:, 0]
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the record ends at {time[-1]:.6g} s, short of {stop:.6g} s")
    ref = edges(names, data, "ref", vdd)
    ref = ref[ref > first - T_REF / 4]
    if len(ref) != cycles:
        raise ValueError(f"{len(ref)} reference edges where {cycles} were planned")
    return time, ref, edges(names, data, "div", vdd), edges(names, data, "clk_out", vdd)


def figures(names, data, first, vdd, stop, cycles):
    """Figures of a settling run with the step at WARM_CYCLES; the record must reach stop and hold cycles reference edges."""
    time, ref, div, out = record_edges(names, data, first, vdd, stop, cycles)
    errors = measure.phase_errors(ref, div, T_REF)
    step_at = WARM_CYCLES
    # the record's last point is the stop time as ngspice rounded it
    window = (time[-1] - SPUR_CYCLES * T_REF, time[-1])
    late = out[-(SPUR_CYCLES * RATIO + 1):]
    current = -column(names, data, "vip")
    result = {
        "prestep_error_ps": measure.worst_abs(errors[step_at - PRESTEP_CYCLES:step_at]) * 1e12,
        "start_error_ps": -np.sign(STEP) * errors[step_at] * 1e12,
        "phase_error_ps": measure.worst_abs(errors[-SETTLED_CYCLES:]) * 1e12,
        "spur_dbc": measure.spur_dbc(late, F_REF, F_OUT),
        "power_mw": measure.mean_power(time, current, vdd, *window) * 1e3,
    }
    return result, ref, errors


def short_figures(names, data, first, vdd, stop):
    """Figures of the short run: the 8 cycles in lock before the step, the first cycle after it, the
    correction that the next cycle shows, and the edge counts."""
    time, ref, div, out = record_edges(names, data, first, vdd, stop, SHORT_CYCLES)
    errors = measure.phase_errors(ref, div, T_REF)

    # output edges counted between marks half an output period before each one that follows a divider edge
    div = div[(div > ref[0] - T_REF / 2) & (div < ref[-1] + T_REF / 2)]
    following = np.searchsorted(out, div)
    if following[-1] >= len(out):
        raise ValueError("no output edge after the last divider edge")
    lag = np.median(out[following] - div)
    counts = np.diff(np.searchsorted(out, div + lag - 1 / F_OUT / 2))

    current = -column(names, data, "vip")
    window = (ref[0], ref[0] + SHORT_STEP_AT * T_REF)
    step = errors[SHORT_STEP_AT]
    return {
        "prestep_error_ps": measure.worst_abs(errors[:SHORT_STEP_AT]) * 1e12,
        "start_error_ps": -np.sign(STEP) * step * 1e12,
        "short_count_errors": int(np.sum(counts != RATIO)),
        "short_correction_pct": (step - errors[SHORT_STEP_AT + 1]) / step * 100,
        "power_mw": measure.mean_power(time, current, vdd, *window) * 1e3,
    }, ref, errors


def step_response(params, errors):
    """The model's answer to the step, started from the phase and frequency error measured before it."""
    import model.loop
    before = errors[WARM_CYCLES - PRESTEP_CYCLES:WARM_CYCLES]
    cycles = np.arange(-PRESTEP_CYCLES, 0)
    slope, at_step = np.polyfit(cycles, before, 1)
    # a divider that gains on the reference means an oscillator that runs fast
    return model.loop.step_response(params, RATIO, STEP, len(errors) - WARM_CYCLES, start_error_s=at_step,
                                    start_freq_error=-slope / T_REF)


# RUNS

def settling_run(corner, band, state, models, folder_name, first_div, source_delay, title, ripple=0.0):
    """Warm-up in lock, the 1 ns step, and the settling that follows."""
    cycles = WARM_CYCLES + int(round(AFTER_STEP / T_REF))
    first_ref = first_div - source_delay
    stop = first_div + (cycles - 0.5) * T_REF
    folder = corner.folder / folder_name
    log = simulate(deck(corner, band, stop, reference_pulses(first_ref, cycles, WARM_CYCLES), state=state,
                        pump_on_at=first_div + 2e-9, models=models, ripple=ripple), folder, folder_name)
    names, data = read_raw(folder / "run.raw")
    result, ref, errors = figures(names, data, first_div, corner.vdd, stop, cycles)
    write_traces(folder, names, data, ref, errors, title)
    return result, seconds_of(log)


def align(corner, band, state, models):
    """First divider edge and the reference path's delay, from a two-cycle run with a fitted oscillator."""
    folder = corner.folder / "align"
    stop = 2 * T_REF
    log = simulate(deck(corner, band, stop, [(T_REF / 8, T_REF / 2)], state=state, models=models), folder, "align")
    names, data = read_raw(folder / "run.raw")
    div = edges(names, data, "div", corner.vdd)
    ref = edges(names, data, "ref", corner.vdd)
    div = div[div > 0.75 * T_REF]
    if len(div) < 1 or len(ref) < 1:
        raise SystemExit("the fitted oscillator gave no divider edge, or the reference none, within two cycles")
    return div[0], ref[0] - T_REF / 8, seconds_of(log)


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


def lock_run(corner, band, state, first_div, source_delay, gain):
    """Vref at which the transistor loop runs at F_OUT, from the mean vref and the divider's mean rate over the
    second half of ten cycles in lock, moved along the oscillator's gain.

    The open-loop search reads vref and frequency with the pump off, and the pump's edges shift the frequency
    that a given mean vref gives in lock by a few hundredths of a percent. The filter's zero would take some 40
    cycles to absorb that, so the short run starts where the loop would end.
    """
    folder = corner.folder / "lock"
    first_ref = first_div - source_delay
    stop = first_div + (SHORT_CYCLES - 0.5) * T_REF
    log = simulate(deck(corner, band, stop, reference_pulses(first_ref, SHORT_CYCLES), state=state,
                        pump_on_at=first_div + 2e-9), folder, "lock")
    names, data = read_raw(folder / "run.raw")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise SystemExit(f"the lock run ended at {data[-1, 0] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    div = edges(names, data, "div", corner.vdd)
    div = div[div >= first_div + SHORT_CYCLES / 2 * T_REF - T_REF / 2]
    if len(div) < 4:
        raise SystemExit(f"the lock run gave {len(div)} divider edges in its second half")
    frequency = RATIO * (len(div) - 1) / (div[-1] - div[0])
    time = data[:, 0]
    inside = (time >= div[0]) & (time <= div[-1])
    vref = column(names, data, "xpll.vref")
    held = float(np.trapezoid(vref[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return held + (F_OUT - frequency) / gain, held, frequency, seconds_of(log)


def short_run(corner, band, state, first_div, source_delay):
    """Ten reference cycles on transistors from the search's end state, in lock, with the 1 ns step at the
    ninth."""
    folder = corner.folder / "short"
    first_ref = first_div - source_delay
    stop = first_div + (SHORT_CYCLES - 0.5) * T_REF
    log = simulate(deck(corner, band, stop, reference_pulses(first_ref, SHORT_CYCLES, SHORT_STEP_AT), state=state,
                        pump_on_at=first_div + 2e-9), folder, "short")
    names, data = read_raw(folder / "run.raw")
    result, ref, errors = short_figures(names, data, first_div, corner.vdd, stop)
    write_traces(folder, names, data, ref, errors, SHORT_RUN)
    return result, errors, seconds_of(log)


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

    # model at this corner, and its preset
    import model.extract
    import model.loop
    import model.oscillator
    import model.predict
    # A model that cannot be fitted costs the preset and step_error_pct, which then goes unprinted and fails
    # its row, but leaves the transistor figures standing.
    try:
        params = model.extract.parameters(corner.folder / "model", report=lambda line: print(line, flush=True))
        band, vref = model.predict.preset(params, F_OUT)
        print(f"# model preset: band {band}, vref {vref:.5f} V; {cpu_seconds():.0f} s so far", flush=True)
    except (ValueError, SimulationError) as error:
        print(f"# no model at this corner: {error}", flush=True)
        params = band = vref = None

    # preset and fit on transistors
    search = Search(corner)
    band, vref = search.preset(band, vref)
    state = search.state
    vref = state["xpll.vref"]
    model_gain = -model.oscillator.gain_hz_per_v(params, band, vref) if params else None
    gain, frequency, gain_from = search.gain(band, vref, model_gain)
    delay, swing = search.divider_delay()
    first_div = search.next_divider_edge()
    models = fitted_models(corner.folder / "fitted", corner.vdd, band, vref, frequency, gain, delay, swing)
    print(f"# band {band}, preset vref {vref:.5f} V, {frequency / 1e6:.4f} MHz, gain {gain / 1e6:.1f} MHz/V from the "
          f"{gain_from} (model {model_gain / 1e6 if model_gain else float('nan'):.1f}), divider delay "
          f"{delay * 1e12:.1f} ps, div edge {swing * 1e12:.0f} ps; {search.runs} search runs, {sum(search.cpu):.0f} s")
    # vref drifts by about 0.1 mV in a search run with the pump off, some 50 kHz, so every run that follows
    # starts from the vref where the line gives F_OUT, to start in lock
    lock_vref = vref + (F_OUT - frequency) / gain
    state = {node: value for node, value in state.items() if not node.startswith("xpll.xfilter.")}
    state["xpll.vref"] = state["xpll.vz"] = lock_vref
    print(f"# runs in lock start at vref {lock_vref:.5f} V", flush=True)
    fitted_state = {node: value for node, value in state.items()
                    if not re.match(r"xpll\.(xosc|xdivider|xbuffer)\.", node)}
    fitted_div, source_delay, seconds = align(corner, band, fitted_state, models)
    print(f"# align run with the fitted oscillator: reference path {source_delay * 1e12:.1f} ps, {seconds:.0f} s")

    if args.full:
        title = FULL_RUN + (f", {args.ripple_mv:g} mV of {F_REF / 1e6:g} MHz ripple on vdd" if args.ripple_mv else "")
        result, seconds = settling_run(corner, band, state, [], "loop", first_div, source_delay, title,
                                       args.ripple_mv * 1e-3)
        print(f"# {title}: {seconds:.0f} s")
        run_of = {name: title for name in result}
    else:
        lock_vref, held, frequency, seconds = lock_run(corner, band, state, first_div, source_delay, gain)
        print(f"# lock run, transistor schematic: {frequency / 1e6:.4f} MHz at a mean vref of {held:.5f} V over the "
              f"second half of ten cycles in lock, so the short run starts at {lock_vref:.5f} V; {seconds:.0f} s",
              flush=True)
        state = state | {"xpll.vref": lock_vref, "xpll.vz": lock_vref}
        short, errors, seconds = short_run(corner, band, state, first_div, source_delay)
        print(f"# {SHORT_RUN}: errors " + " ".join(f"{error * 1e12:.1f}" for error in errors)
              + f" ps, {seconds:.0f} s")
        result, seconds = settling_run(corner, band, fitted_state, models, "loop", fitted_div, source_delay,
                                       FITTED_RUN)
        print(f"# {FITTED_RUN}: {seconds:.0f} s; before the step {result['prestep_error_ps']:.2f} ps, "
              f"after it {result['start_error_ps']:.1f} ps, power of the fitted blocks {result['power_mw']:.3f} mW")

        # the cycles in lock before the step, the step itself and the power come from the transistors
        result |= short
        run_of = {name: FITTED_RUN for name in result} | {name: SHORT_RUN for name in short}
        if short["short_count_errors"] or short["short_correction_pct"] <= 0:
            for name, value in result.items():
                print(f"# {name} = {value:.6g}")
            raise SystemExit("the short run on transistors gave a wrong edge count or a correction of the wrong sign")

    # model from the measured state at the step
    if params:
        errors = np.loadtxt(corner.folder / "loop" / "phase.csv", delimiter=",", skiprows=1)[:, 2] * 1e-12
        started = clock.process_time()
        modelled = step_response(params, errors)
        model_seconds = clock.process_time() - started
        result["step_error_pct"] = model.loop.step_error_pct(modelled, errors[WARM_CYCLES:])
        run_of["step_error_pct"] = run_of["phase_error_ps"] + ", against the model"
        print(f"# model step response: {model_seconds:.2f} s of CPU for its {model.loop.WARM_CYCLES} cycles of warm-up "
              f"and {len(modelled)} after the step, against {seconds:.0f} s for the {WARM_CYCLES} and "
              f"{len(modelled)} cycles of the {run_of['phase_error_ps']}")

    print(f"# cpu time {cpu_seconds():.0f} s")
    for name, value in result.items():
        print(f"# {name}: {run_of[name]}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
