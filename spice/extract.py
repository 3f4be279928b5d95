import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import curve_fit, least_squares, minimize_scalar

from model import oscillator
from model.params import check

from . import core, measure
from .core import pwl
from .corner import Corner
from .netlist import instance
from .ngspice import column, read_raw, simulate

F_REF = 25e6
ALPHA0 = 0.5
EDGE = 70e-12               # source edges ahead of the kit inverters

# CORE RUN SCHEDULE
EN_AT = 5e-9
CORE_POINTS = [             # band, vref/VDD, segment end, window read at its end
    (0, 0.42, 170e-9, 45e-9),
    (0, 0.58, 290e-9, 45e-9),
    (7, 0.58, 450e-9, 80e-9),
    (7, 0.42, 580e-9, 60e-9),
]
STEP_SEGMENTS = (1, 3)      # vref steps, read for the inner loop's time constant
CORE_STEP = 50e-12          # moves the fitted loop by under 1 % of bandwidth against 25 ps
BENCH_CORE_STEP = 100e-12   # the model bench's, within 0.2 % of bandwidth and peaking of 50 ps at tt
STEP_SPAN = 100e-9
VC_MARGIN = 0.02            # of VDD, either side of the vc span of the fitted points

# PUMP AND PFD RUN SCHEDULE
BIAS_SETTLE = 800e-9        # the pump's V/R reference restarts with en and is within 1 % some 440 ns later
SETTLED_CHARGE = 0.1e-15    # most change of the zero-error charge between the first and last cycle
LONG_PULSE = 30e-9
PULSE_HIGH = 8e-9           # reference and div high time, shorter than any gap between edges
PHASE_ERRORS = [0.0, 30e-12, -30e-12, 100e-12, -100e-12, 300e-12, -300e-12, 0.0]
SMALL_ERROR = 100e-12       # the PFD gain is fitted up to here, since it falls at larger errors
PUMP_DIV_DELAY = 150e-12    # divider clock-to-div delay, typical figure, not extracted


def driven(name, levels, vdd):
    """A digital pin through a kit inverter from a source of the opposite levels, with real edges."""
    points = [(0.0, vdd * (1 - levels[0][1]))]
    for time, level in levels[1:]:
        points += [(time, points[-1][1]), (time + EDGE, vdd * (1 - level))]
    return [f"Vset_{name} {name}_n 0 {pwl(points)}", f"Xdrive_{name} {name} {name}_n vdd_drive 0 sg13g2_inv_1"]


# OSCILLATOR CORE
def segment_starts():
    return [0.0] + [point[2] for point in CORE_POINTS[:-1]]


def core_deck(corner, step=CORE_STEP, regulate=False):
    vdd = corner.vdd
    lines = corner.preamble("Oscillator core with bias and output buffer, band and vref steps")
    lines += [f"Vip vdd 0 {vdd}", f"Vdrive vdd_drive 0 {vdd}"]
    lines += driven("en", [(0, 0), (EN_AT, 1)], vdd)
    starts = segment_starts()
    for bit in range(3):
        lines += driven(f"band{bit}", [(start, point[0] >> bit & 1) for start, point in zip(starts, CORE_POINTS)],
                        vdd)
    tune = [(0.0, CORE_POINTS[0][1] * vdd)]
    for start, (_, alpha, _, _) in zip(starts[1:], CORE_POINTS[1:]):
        tune += [(start, tune[-1][1]), (start + 1e-9, alpha * vdd)]
    lines += [f"Vtune tune 0 {pwl(tune)}", "Xrtune tune vref 0 rppd w=1u l=2u b=0"]
    lines += core.mode_pins(regulate) + core.neighbours(corner)
    probes = ["phi", "clk_out", "en", "vref", "xosc.capa", "xosc.vc"]
    stop = CORE_POINTS[-1][2]
    lines += [".options klu", ".control", "set num_threads=1", "set filetype=binary", f"save {' '.join(probes)}",
              f"tran 10p {stop:.4e} 0 {step:.0e}", f"write core.raw {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def branch_fit(time, capa, phi_rise, trip, final=None):
    """Exponential fit of one charging ramp of branch a: start, time constant and final value.
    With final given, only the start and the time constant are fitted."""
    pick = (time > phi_rise) & (time < trip)
    t, v = time[pick], capa[pick]
    top = v.max()
    pick = (v > 0.15 * top) & (v < 0.95 * top)
    t, v = t[pick], v[pick]
    if len(t) < 8:
        raise ValueError("too few samples on a branch ramp")

    def ramp(t, start, tau, final):
        return final * (1 - np.exp(-(t - start) / tau))

    # fitted in nanoseconds, so that the solver's steps suit the start time
    t = (t - phi_rise) * 1e9
    tau_guess = (t[-1] - t[0]) / 1.5
    try:
        if final is None:
            (start, tau, final), _ = curve_fit(ramp, t, v, p0=(0.0, tau_guess, 1.2 * top), maxfev=4000)
        else:
            (start, tau), _ = curve_fit(lambda t, start, tau: ramp(t, start, tau, final), t, v,
                                        p0=(0.0, tau_guess), maxfev=4000)
    except RuntimeError as error:
        raise ValueError(f"a branch ramp does not fit an exponential: {error}") from None
    start, tau = start * 1e-9, tau * 1e-9
    return start, tau, final


def read_core(names, data, vdd):
    """Per fitted point: frequency, vc at the trips, delays and branch ramps; and the phi toggles."""
    time = data[:, 0]
    phi, capa = column(names, data, "phi"), column(names, data, "xosc.capa")
    vc, vref = column(names, data, "xosc.vc"), column(names, data, "vref")
    clk = measure.crossings(time, column(names, data, "clk_out"), vdd / 2)
    rises, falls = measure.crossings(time, phi, vdd / 2), measure.crossings(time, phi, vdd / 2, rising=False)
    en = measure.crossings(time, column(names, data, "en"), vdd / 2)
    if len(en) != 1:
        raise ValueError(f"en crossed {len(en)} times")
    toggles = np.sort(np.concatenate([rises, falls]))
    toggles = toggles[toggles > en[0]]
    if len(toggles) < 2:
        raise ValueError("phi never toggled after en")

    points = []
    for band, alpha, end, window in CORE_POINTS:
        lo, hi = end - window, end
        edges = clk[(clk > lo) & (clk < hi)]
        if len(edges) < 4:
            raise ValueError(f"band {band} at {alpha} VDD: {len(edges)} output edges in the window")
        ramps, comparator_delays, trips = [], [], []
        for rise in rises[(rises > lo) & (rises < hi)]:
            later = falls[falls > rise]
            if not len(later) or later[0] > hi:
                continue
            fall = later[0]
            span = (time >= rise) & (time <= fall)
            gap = capa[span] - vc[span]
            above = np.nonzero(gap > 0)[0]
            if not len(above) or above[0] == 0:
                continue
            k = above[0]
            t0, t1 = time[span][k - 1], time[span][k]
            trip = t0 + (t1 - t0) * (-gap[k - 1]) / (gap[k] - gap[k - 1])
            ramps.append((rise, trip))
            comparator_delays.append(fall - trip)
            trips.append(np.interp(trip, time, vc))
        if len(ramps) < 2:
            raise ValueError(f"band {band} at {alpha} VDD: fewer than 2 whole branch ramps in the window")
        pick = (time > lo) & (time < hi)
        points.append(dict(band=band, alpha=alpha, vref_v=float(np.mean(vref[pick])),
                           frequency_hz=(len(edges) - 1) / (edges[-1] - edges[0]), ramps=ramps,
                           td_comparator_s=float(np.median(comparator_delays)), vc_trip_v=float(np.median(trips))))

    # The final value of a ramp is well defined only where the branch climbs high, so the loading
    # comes from the top of the window and the other ramps are fitted with it.
    highest = max(point["alpha"] for point in points)
    loadings = []
    for point in points:
        if point["alpha"] == highest:
            for rise, trip in point["ramps"]:
                final = branch_fit(time, capa, rise, trip)[2]
                loadings.append((vdd - final) / (final - point["vref_v"]))
    loading = float(np.clip(np.median(loadings), 0.0, 0.5))
    for point in points:
        final = (vdd + loading * point["vref_v"]) / (1 + loading)
        fits = [branch_fit(time, capa, rise, trip, final) for rise, trip in point["ramps"]]
        point["td_ramp_s"] = float(np.median([fit[0] for fit in fits]))
        point["tau_s"] = float(np.median([fit[1] for fit in fits]))

        # mean of the fitted ramp over the measured half-period, the level the integrator holds
        held = []
        for (rise, _), (start, tau, _) in zip(point["ramps"], fits):
            later = falls[falls > rise]
            span = (later[0] - rise - start) / tau
            held.append(final * tau * (span - 1 + math.exp(-span)) / (later[0] - rise))
        point["held_v"] = float(np.median(held))
        point["loading"] = loading
        del point["ramps"]
    return points, toggles, en[0]


def half_periods(toggles, lo, hi):
    """Times and durations of the half-periods that start between lo and hi."""
    inside = toggles[(toggles >= lo) & (toggles <= hi)]
    return inside[:-1], np.diff(inside)


def model_step(params, band, vref_before, vref_after, span):
    """Half-periods of the model after a vref step from the periodic state."""
    state = oscillator.steady_state(params, band, vref_before)
    if state is None:
        raise ValueError("the model does not run before a vref step")
    vc, now, times, durations = state[2], 0.0, [], []
    while now < span:
        solved = oscillator.half_period(params, band, vref_after, vc)
        if solved is None:
            raise ValueError("the model stopped after a vref step")
        times.append(now)
        durations.append(solved[0])
        now += solved[0]
        vc = solved[1]
    return np.array(times), np.array(durations)


def fit_tau1(params, points, toggles):
    """Integrator time constant that makes the model's half-periods follow the core's after each vref step."""
    starts = segment_starts()
    steps = []
    for segment in STEP_SEGMENTS:
        band, _, _, _ = CORE_POINTS[segment]
        at = starts[segment]
        times, durations = half_periods(toggles, at, at + STEP_SPAN)
        if len(durations) < 8:
            raise ValueError(f"too few half-periods after the vref step at {at * 1e9:.0f} ns")
        before, after = points[segment - 1]["vref_v"], points[segment]["vref_v"]
        settled = 2 * len(durations) // 3
        steps.append((band, before, after, times - at, durations / np.mean(durations[settled:])))

    def mismatch(tau1):
        trial = params.replace(tau1_s=tau1)
        total = 0.0
        for band, before, after, times, measured in steps:
            try:
                model_times, model_durations = model_step(trial, band, before, after, STEP_SPAN)
            except ValueError:
                return math.inf
            settled = 2 * len(model_durations) // 3
            predicted = np.interp(times, model_times, model_durations / np.mean(model_durations[settled:]))
            total += float(np.sum((predicted - measured) ** 2))
        return total

    grid = np.geomspace(1e-9, 100e-9, 25)
    errors = [mismatch(tau1) for tau1 in grid]
    if not np.isfinite(min(errors)):
        raise ValueError("the model does not follow the vref steps at any integrator time constant")
    best = grid[int(np.argmin(errors))]
    solved = minimize_scalar(mismatch, bounds=(best / 1.25, best * 1.25), method="bounded",
                             options=dict(xatol=best * 1e-3))
    return float(solved.x), math.sqrt(solved.fun / sum(len(step[4]) for step in steps))


def fit_oscillator(points, toggles, en_at, vdd):
    """R*C per band from the frequencies, the delays and loading from the ramps, tau1 from the vref steps."""
    td_ramp = max(float(np.mean([p["td_ramp_s"] for p in points])), 1e-12)
    td_comparator = float(np.mean([p["td_comparator_s"] for p in points]))
    if td_comparator <= 0:
        raise ValueError(f"unphysical comparator delay {td_comparator}")
    gain, offset = np.polyfit([p["vref_v"] for p in points], [p["held_v"] for p in points], 1)
    base = dict(td_ramp_s=td_ramp, td_comparator_s=td_comparator, r_over_r1_ratio=max(points[0]["loading"], 1e-3),
                vref_gain_ratio=float(gain), vref_offset_v=float(offset))

    def fitted(rc0, rcu, tau1):
        return check(TYPICAL | dict(vdd_v=vdd) | base | dict(rc_band0_s=rc0, rc_unit_s=rcu, tau1_s=tau1), "core fit")

    def residuals(x, tau1):
        trial = fitted(x[0] * 1e-9, x[1] * 1e-9, tau1)
        frequencies = [oscillator.frequency_hz(trial, p["band"], p["vref_v"]) for p in points]
        return [math.log(f / p["frequency_hz"]) if f else 10.0 for f, p in zip(frequencies, points)]

    rc_guess = [p["tau_s"] * (1 + base["r_over_r1_ratio"]) for p in points]
    guess = [min(rc_guess) * 1e9, max((max(rc_guess) - min(rc_guess)) / 7 * 1e9, 1e-3)]
    solved = least_squares(residuals, guess, args=(TYPICAL["tau1_s"],), bounds=([1e-3, 1e-4], [100, 100]))
    params = fitted(solved.x[0] * 1e-9, solved.x[1] * 1e-9, TYPICAL["tau1_s"])
    tau1, step_error = fit_tau1(params, points, toggles)
    params = params.replace(tau1_s=tau1)

    states = [oscillator.steady_state(params, p["band"], p["vref_v"]) for p in points]
    if None in states:
        raise ValueError("the fitted core does not run at every fitted point")
    vc_trips = [state[1] for state in states]
    first = oscillator.half_period(params, CORE_POINTS[0][0], points[0]["vref_v"], vdd)
    start = toggles[0] - en_at - (first[0] if first else 0.0)
    params = params.replace(start_s=max(start, 1e-12), vc_min_v=min(vc_trips) - VC_MARGIN * vdd,
                            vc_max_v=max(vc_trips) + VC_MARGIN * vdd)
    return params, step_error


# PUMP AND PFD

def pump_schedule():
    """Reference and div rising edges: cycles at the listed phase errors, then a long up and a long down."""
    period = 1 / F_REF
    first = BIAS_SETTLE
    ref, div, cycles = [], [], []
    for k, error in enumerate(PHASE_ERRORS):
        at = first + k * period
        ref.append(at)
        div.append(at + error)
        cycles.append((at, error))
    up_at = first + len(PHASE_ERRORS) * period
    down_at = up_at + period
    ref += [up_at, down_at + LONG_PULSE]
    div += [up_at + LONG_PULSE, down_at]
    return ref, div, cycles


def pump_deck(corner):
    vdd = corner.vdd
    period = 1 / F_REF
    ref, div, cycles = pump_schedule()
    stop = ref[-1] + period / 2
    lines = corner.preamble("PFD and pump with the bias cell, phase errors in one run")
    lines += [f"Vip vdd 0 {vdd}", f"Vdrive vdd_drive 0 {vdd}"]
    lines += driven("en", [(0, 0), (EN_AT, 1)], vdd)
    lines += driven("cp_en", [(0, 1)], vdd)
    lines += driven("preset", [(0, 0)], vdd)
    for name, edges in (("ref", ref), ("div", div)):
        levels = [(0, 0)]
        for edge in edges:
            levels += [(edge, 1), (edge + PULSE_HIGH, 0)]
        lines += driven(name, levels, vdd)
    lines += [instance(corner.netlist, "bias", "bias", dict(en="en", ib_cmp="ib_cmp", ib_ota="ib_ota",
                                                             ib_cp="ib_cp", ib_reg="ib_reg", vdd="vdd", vss="0")),
              "Xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u",
              "Xload_ota ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u",
              "Xload_reg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u",
              instance(corner.netlist, "pfd", "pfd", dict(ref="ref", div="div", up="up", upb="upb", dn="dn",
                                                         dnb="dnb", vdd="vdd", vss="0")),
              instance(corner.netlist, "pump", "pump", dict(up="up", upb="upb", dn="dn", dnb="dnb", cp_en="cp_en",
                       preset="preset", en="en", ib="ib_cp", vout="vout", vz="vz", vddc="vdd", vdd="vdd",
                       vss="0")),
              "Xw_up up 0 cparasitic c=4f", "Xw_upb upb 0 cparasitic c=4f",
              "Xw_dn dn 0 cparasitic c=4f", "Xw_dnb dnb 0 cparasitic c=4f",
              # vout is held at the lock point so that the charge of each cycle can be read
              f"Vhold hold 0 {ALPHA0 * vdd}", "Vsense hold vout 0", "Vsense_z hold vz 0"]
    probes = ["up", "dn"]
    lines += [".control", "set num_threads=1", "set filetype=binary", f"save {' '.join(probes)} vsense#branch",
              f"tran 10p {stop:.4e} 0 100p", f"write pump.raw {' '.join(probes)} vsense#branch",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pump(names, data, vdd):
    time = data[:, 0]
    # vsense carries the held node's current towards the pump, so the pump's own output is its negative
    current = -column(names, data, "vsense")
    up, dn = column(names, data, "up"), column(names, data, "dn")
    ref, div, cycles = pump_schedule()
    period = 1 / F_REF

    def mean_current(lo, hi):
        pick = (time >= lo) & (time <= hi)
        if pick.sum() < 3:
            raise ValueError("too few samples on a held pump pulse")
        return float(np.trapezoid(current[pick], time[pick]) / (time[pick][-1] - time[pick][0]))

    # held pulses, read over their second half, with the drift between its quarters
    up_at, down_at = ref[-2], div[-1]
    quarter = LONG_PULSE / 4
    sink_parts = [-mean_current(up_at + 2 * quarter, up_at + 3 * quarter),
                  -mean_current(up_at + 3 * quarter, up_at + 4 * quarter - 1e-9)]
    source_parts = [mean_current(down_at + 2 * quarter, down_at + 3 * quarter),
                    mean_current(down_at + 3 * quarter, down_at + 4 * quarter - 1e-9)]
    sink, source = float(np.mean(sink_parts)), float(np.mean(source_parts))
    if sink <= 0 or source <= 0:
        raise ValueError(f"pump currents of the wrong sign: sink {sink}, source {source}")
    drift = max(abs(sink_parts[1] / sink_parts[0] - 1), abs(source_parts[1] / source_parts[0] - 1))

    charges, overlaps = [], []
    for at, error in cycles:
        pick = (time >= at - period / 4) & (time <= at + 3 * period / 4)
        charges.append(float(np.trapezoid(current[pick], time[pick])))
        ups = measure.crossings(time, up, vdd / 2)
        dns = measure.crossings(time, dn, vdd / 2)
        up_falls = measure.crossings(time, up, vdd / 2, rising=False)
        dn_falls = measure.crossings(time, dn, vdd / 2, rising=False)
        near = lambda edges: edges[(edges > at - period / 4) & (edges < at + period / 2)]
        window = [near(ups), near(dns), near(up_falls), near(dn_falls)]
        if any(len(edges) != 1 for edges in window):
            raise ValueError(f"phase error {error * 1e12:.0f} ps: up and dn did not pulse once each")
        overlaps.append(min(window[2][0], window[3][0]) - max(window[0][0], window[1][0]))
    errors = np.array([error for _, error in cycles])
    charges = np.array(charges)
    small = np.abs(errors) <= SMALL_ERROR
    slope = np.polyfit(errors[small], charges[small], 1)[0]
    large_slope = np.polyfit(errors, charges, 1)[0]
    zero = errors == 0
    if np.ptp(charges[zero]) > SETTLED_CHARGE:
        raise ValueError(f"the pump had not settled: zero-error charges {charges[zero] * 1e15} fC")
    return dict(sink_a=sink, source_a=source, drift=drift, slope_a=float(-slope), large_slope_a=float(-large_slope),
                offset_c=float(np.mean(charges[zero])),
                reset_s=float(np.mean(np.array(overlaps)[zero])), charges_c=charges.tolist(),
                errors_s=errors.tolist())


# LOOP FILTER

FILTER_FREQUENCIES = np.logspace(3, 9, 13)


def filter_deck(corner):
    vdd = corner.vdd
    lines = corner.preamble("Loop filter impedance at vout")
    lines += [f"Vip vdd 0 {vdd}",
              instance(corner.netlist, "loop_filter", "filter", dict(vout="vout", vz="vz", vdd="vdd", vss="0")),
              # a bias path for the operating point only, far above the filter's impedance at 1 kHz
              f"Vbias bias 0 {ALPHA0 * vdd}", "Rbias bias vout 1e12",
              "Iac 0 vout dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              f"ac dec 2 {FILTER_FREQUENCIES[0]:g} {FILTER_FREQUENCIES[-1]:g}",
              "let zr = real(v(vout))", "let zi = imag(v(vout))",
              "wrdata filter.txt zr zi", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_filter(path):
    rows = np.loadtxt(path)
    if rows.ndim != 2 or rows.shape[1] < 4 or len(rows) < 5:
        raise ValueError(f"{path}: not an impedance table")
    frequency, impedance = rows[:, 0], rows[:, 1] + 1j * rows[:, 3]
    omega = 2 * np.pi * frequency

    def model(x):
        rz, cz, cp = x[0] * 1e3, x[1] * 1e-12, x[2] * 1e-12
        return 1 / (1j * omega * cp + 1 / (rz + 1 / (1j * omega * cz)))

    def residuals(x):
        error = np.log(model(x)) - np.log(impedance)
        return np.concatenate([error.real, error.imag])

    solved = least_squares(residuals, [8, 200, 3], bounds=([0.01, 1, 0.01], [1e3, 1e5, 1e3]))
    worst = float(np.max(np.abs(model(solved.x) / impedance - 1)))
    if worst > 0.02:
        raise ValueError(f"the filter's impedance departs {worst * 100:.1f} % from Rz, Cz and Cp")
    return dict(rz_ohm=solved.x[0] * 1e3, cz_f=solved.x[1] * 1e-12, cp_f=solved.x[2] * 1e-12, fit_error=worst)


def run_core(corner, step=CORE_STEP):
    simulate(core_deck(corner, step), corner.folder / "model_core", "core")
    return read_core(*read_raw(corner.folder / "model_core/core.raw"), corner.vdd)


# WHOLE EXTRACTION

TYPICAL = dict(f_ref_hz=F_REF, vdd_v=1.2, rc_band0_s=1.2e-9, rc_unit_s=0.33e-9, r_over_r1_ratio=0.1,
               vref_gain_ratio=1.0, vref_offset_v=0.0,
               tau1_s=10e-9, td_comparator_s=0.26e-9, td_ramp_s=50e-12, vc_min_v=0.5, vc_max_v=1.2,
               start_s=40e-9, icp_a=7.5e-6, icp_mismatch_pct=0.0, pfd_gain_ratio=1.0, pfd_reset_s=250e-12,
               pump_offset_c=0.0, rz_ohm=8e3, cz_f=200e-12, cp_f=3e-12, preset_v=0.6, preset_ohm=1400.0,
               div_delay_s=PUMP_DIV_DELAY)


def run_pump(corner):
    simulate(pump_deck(corner), corner.folder / "model_pump", "pump")
    return read_pump(*read_raw(corner.folder / "model_pump/pump.raw"), corner.vdd)


def run_filter(corner):
    simulate(filter_deck(corner), corner.folder / "model_filter", "filter")
    return read_filter(corner.folder / "model_filter/filter.txt")


def combined(core, pump, elements, vdd, name):
    """Params from the fitted core, the pump's readings and the filter's elements."""
    icp = (pump["sink_a"] + pump["source_a"]) / 2
    mismatch = (pump["source_a"] - pump["sink_a"]) / icp * 100
    values = dataclasses.asdict(core) | dict(
        vdd_v=vdd, icp_a=icp, icp_mismatch_pct=mismatch, pfd_gain_ratio=pump["slope_a"] / icp,
        pfd_reset_s=pump["reset_s"],
        pump_offset_c=pump["offset_c"] - (pump["source_a"] - pump["sink_a"]) * pump["reset_s"],
        rz_ohm=elements["rz_ohm"], cz_f=elements["cz_f"], cp_f=elements["cp_f"], preset_v=ALPHA0 * vdd)
    return check(values, f"extraction at {name}")


def fit_lines(params, points, step_error, pump, elements):
    """The readings of each block deck beside the fitted model, as comment lines."""
    lines = []
    for point in points:
        model_f = oscillator.frequency_hz(params, point["band"], point["vref_v"])
        lines.append(f"# core band {point['band']} vref {point['vref_v']:.4f} V: {point['frequency_hz'] / 1e6:.3f} MHz, "
                     f"model {model_f / 1e6:.3f} MHz, vc at trip {point['vc_trip_v']:.4f} V, "
                     f"ramp delay {point['td_ramp_s'] * 1e12:.1f} ps, comparator delay "
                     f"{point['td_comparator_s'] * 1e12:.1f} ps, ramp tau {point['tau_s'] * 1e12:.1f} ps, "
                     f"branch mean {point['held_v']:.4f} V")
    lines.append(f"# inner-loop step: model half-periods within {step_error * 100:.2f} % rms of the core's")
    lines.append(f"# pump sink {pump['sink_a'] * 1e6:.3f} uA, source {pump['source_a'] * 1e6:.3f} uA "
                 f"(drift {pump['drift'] * 100:.2f} % over the last quarters of the held pulses), "
                 f"charge slope {pump['slope_a'] * 1e6:.3f} uA up to {SMALL_ERROR * 1e12:.0f} ps and "
                 f"{pump['large_slope_a'] * 1e6:.3f} uA up to {max(PHASE_ERRORS) * 1e12:.0f} ps, "
                 f"charge per cycle at errors (ps) {[round(e * 1e12) for e in pump['errors_s']]}: "
                 f"{[round(q * 1e15, 2) for q in pump['charges_c']]} fC")
    lines.append(f"# filter fit within {elements['fit_error'] * 100:.2f} % of the AC impedance")
    return lines


def parameters(folder=None, report=print, core_step=CORE_STEP):
    """Run the block decks at the corner of the environment, the core's at most at core_step, and return the
    fitted Params."""
    corner = Corner.from_environment(folder)
    # the pump and filter decks run beside the core's, each ngspice on one thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        blocks = pool.submit(lambda: (run_pump(corner), run_filter(corner)))
        points, toggles, en_at = run_core(corner, core_step)
        core, step_error = fit_oscillator(points, toggles, en_at, corner.vdd)
        pump, elements = blocks.result()
    params = combined(core, pump, elements, corner.vdd, corner.name)
    for line in fit_lines(params, points, step_error, pump, elements):
        report(line)
    return params
