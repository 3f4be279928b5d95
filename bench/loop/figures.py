import numpy as np

import model.loop
from model.edges import phase_errors
from spice import measure
from spice.ngspice import column
from spice.pll import F_OUT, F_REF, RATIO, T_REF

STEP = 1e-9
PRESTEP_CYCLES = 8
WARM_CYCLES = 25            # of the settling run, ahead of its step
SETTLED_CYCLES = 10
SETTLED_CHANGE = 2e-12      # of the line through a window of SETTLED_CYCLES errors, over that many cycles
LEAST_SETTLING = 90         # cycles after the step before lock is read
SPUR_CYCLES = 16


# EDGE RECORDS

def edges(names, data, name, vdd):
    return measure.crossings(data[:, 0], column(names, data, name), vdd / 2, band=0.1 * vdd)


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


# CORRECTION AFTER THE STEP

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


def step_response(params, errors, step_at):
    """The model's answer to the step, started from the phase and frequency error of the line through the cycles
    before it."""
    slope, at_step = prestep_line(errors, step_at)
    # a divider that gains on the reference means an oscillator that runs fast
    return model.loop.step_response(params, RATIO, STEP, len(errors) - step_at, start_error_s=at_step,
                                    start_freq_error=-slope / T_REF)


# SETTLED LOCK

def settled_window(errors, step_at):
    """End (exclusive) and slope per cycle of the first window of SETTLED_CYCLES errors, LEAST_SETTLING cycles or
    more after the step, whose straight line changes by less than SETTLED_CHANGE over SETTLED_CYCLES cycles."""
    cycles = np.arange(SETTLED_CYCLES)
    for end in range(step_at + LEAST_SETTLING, len(errors) + 1):
        slope = np.polyfit(cycles, errors[end - SETTLED_CYCLES:end], 1)[0]
        if abs(slope) * SETTLED_CYCLES < SETTLED_CHANGE:
            return end, float(slope)
    raise ValueError(f"the error still moves by {abs(slope) * SETTLED_CYCLES * 1e12:.1f} ps over the last "
                     f"{SETTLED_CYCLES} of {len(errors) - step_at} cycles after the step")


# RUN FIGURES

def settling_figures(names, data, first, vdd, stop, cycles, output=True):
    """Figures of a settling run with the step at WARM_CYCLES; the record must reach stop and hold cycles reference
    edges. Without output only the phase figures are read."""
    time, ref, div, out = record_edges(names, data, first, vdd, stop, cycles, output)
    errors = phase_errors(ref, div, T_REF)
    end, slope = settled_window(errors, WARM_CYCLES)
    result = {
        "prestep_error_ps": measure.worst_abs(errors[WARM_CYCLES - PRESTEP_CYCLES:WARM_CYCLES]) * 1e12,
        "start_error_ps": -np.sign(STEP) * errors[WARM_CYCLES] * 1e12,
        "phase_error_ps": measure.worst_abs(errors[end - SETTLED_CYCLES:end]) * 1e12,
        "settled_cycles": end - WARM_CYCLES,
        "tail_slope_ps": slope * 1e12,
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
