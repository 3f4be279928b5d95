import numpy as np

from model.edges import phase_errors
from spice.ngspice import column, read_raw, seconds_of, simulate
from spice.pll import F_OUT, F_REF, LOOP_PROBES, MAX_STEP, T_REF, continued_state, deck, read_state
from spice.tones import fit_tones

from .figures import (PRESTEP_CYCLES, STEP, WARM_CYCLES, edges, lock_reading, record_edges, settling_figures,
                      short_figures)

PUMP_ON_DELAY = 2e-9        # after the first aligned divider edge
FITTED_PROBES = ["ref", "div", "xpll.vref", "xpll.vddc"]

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
# The fitted oscillator's state cannot be handed to a later run, so the run goes on to the cap and lock is read at
# the first window after LEAST_SETTLING whose error has stopped moving.
SETTLING_CAP = 6.4e-6
# In regulated mode the oscillator's gain at 200 MHz is 0.77 to 0.81 of the model's (the search's line at tt and
# ss_hot) and the pump's current 0.9, so the zero's tail is slower: at ss_hot it still moved by 2.5 ps over the
# last ten of 160 cycles.
REGULATED_SETTLING_CAP = 9.6e-6

# SUPPLY TONE IN LOCK
TONE_CYCLES = 30
TONE_SETTLE = 10            # cycles before the fit, for the loop's answer to the tone's start to die away
TONE_RUN = "tone run on transistors"

# RUN NAMES
LOCK_RUN = "lock run on transistors"
SHORT_RUN = "short run on transistors"
FULL_RUN = "settling run on transistors"
FITTED_RUN = "settling run with the fitted oscillator and divider and no level shifter or output buffer"
FITTED = "fitted run"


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


def align(corner, band, state, models, regulate=False):
    """First divider edge, the reference path's delay and the mean vddc over the second cycle, from a two-cycle run
    with a fitted oscillator."""
    folder = corner.folder / "align"
    stop = 2 * T_REF
    log = simulate(deck(corner, band, stop, [(T_REF / 8, T_REF / 2)], state=state, models=models, probes=FITTED_PROBES,
                        buffer=False, restore=False, regulate=regulate), folder, "align")
    names, data = read_raw(folder / "run.raw")
    div = edges(names, data, "div", corner.vdd)
    ref = edges(names, data, "ref", corner.vdd)
    div = div[div > 0.75 * T_REF]
    if len(div) < 1 or len(ref) < 1:
        raise SystemExit("the fitted oscillator gave no divider edge, or the reference none, within two cycles")
    time = data[:, 0]
    late = time >= T_REF
    rail = float(np.trapezoid(column(names, data, "xpll.vddc")[late], time[late]) / (time[late][-1] - time[late][0]))
    return div[0], ref[0] - T_REF / 8, rail, seconds_of(log)


def settling_run(corner, band, state, vref, first_div, source_delay, title, models=(), ripple=0.0, options=(),
                 regulate=False):
    """Warm-up in lock from vref, the 1 ns step, and the settling that follows, on transistors or, with models,
    with the fitted oscillator and divider and no level shifter or output buffer."""
    cycles = WARM_CYCLES + int(round((REGULATED_SETTLING_CAP if regulate else SETTLING_CAP) / T_REF))
    first_ref = first_div - source_delay
    stop = first_div + (cycles - 0.5) * T_REF
    folder = corner.folder / "loop"
    output = not models
    log = simulate(deck(corner, band, stop, reference_pulses(first_ref, cycles, WARM_CYCLES), state=state, vref=vref,
                        pump_on_at=first_div + PUMP_ON_DELAY, models=models, ripple=ripple, buffer=output, restore=output,
                        probes=LOOP_PROBES if output else FITTED_PROBES, options=options, regulate=regulate),
                   folder, "loop")
    names, data = read_raw(folder / "run.raw")
    result, ref, errors = settling_figures(names, data, first_div, corner.vdd, stop, cycles, output)
    write_traces(folder, names, data, ref, errors, title)
    return result, errors, seconds_of(log)


def lock_run(corner, band, state, vref, first_div, source_delay, options=PHASE_OPTIONS, regulate=False):
    """LOCK_CYCLES whole reference cycles on transistors from the search's end state with vref and vz at vref, the
    reference aligned to the divider's next edge and the pump on from just after it. The end state is written
    STATE_PHASE of a period after the last reference edge."""
    folder = corner.folder / "lock"
    first_ref = first_div - source_delay
    state_at = first_ref + (LOCK_CYCLES + STATE_PHASE) * T_REF
    log = simulate(deck(corner, band, state_at + 2 * MAX_STEP, reference_pulses(first_ref, LOCK_CYCLES + 1),
                        state=state, vref=vref, pump_on_at=first_div + PUMP_ON_DELAY, state_at=state_at,
                        options=options, regulate=regulate), folder, "lock")
    names, data = read_raw(folder / "run.raw")
    _, ref, div, _ = record_edges(names, data, first_div, corner.vdd, state_at, LOCK_CYCLES + 1, output=False)
    errors = phase_errors(ref, div, T_REF)
    rate, held = lock_reading(names, data, ref, errors)
    write_traces(folder, names, data, ref, errors, LOCK_RUN)
    end_state, taken = read_state(folder / "state.ic")
    return {"state": continued_state(end_state, corner.vdd), "taken": taken, "first_ref": first_ref, "rate": rate,
            "vref": held, "errors": errors, "cpu": seconds_of(log)}


def short_run(corner, band, lock, shift, after, options=PHASE_OPTIONS, regulate=False):
    """PRESTEP_CYCLES reference cycles from the lock run's end state, with vref and vz moved by shift and the
    reference going on in its phase, then the step and after more cycles."""
    folder = corner.folder / "short"
    cycles = PRESTEP_CYCLES + after
    first_ref = lock["first_ref"] + (LOCK_CYCLES + 1) * T_REF - lock["taken"]
    stop = first_ref + (cycles - 0.5) * T_REF + STEP
    log = simulate(deck(corner, band, stop, reference_pulses(first_ref, cycles, PRESTEP_CYCLES, clear=False),
                        state=lock["state"], vref=lock["state"]["xpll.vref"] + shift,
                        vz=lock["state"]["xpll.vz"] + shift, pump_on_at=0, options=options,
                        regulate=regulate), folder, "short")
    names, data = read_raw(folder / "run.raw")
    result, ref, errors = short_figures(names, data, first_ref, corner.vdd, stop, cycles)
    write_traces(folder, names, data, ref, errors, SHORT_RUN)
    return result, errors, seconds_of(log)


def tone_run(corner, band, lock, shift, tone_hz, amplitude, options=PHASE_OPTIONS, regulate=False):
    """TONE_CYCLES reference cycles in lock from the lock run's end state, vref and vz moved by shift, with a sine of amplitude (V) at tone_hz on
    the IP's supply, and the output edges after TONE_SETTLE cycles fitted to a parabola plus the tone and F_REF.
    Returns the tone's fitted deviation, the fit and the CPU."""
    folder = corner.folder / "tone"
    first_ref = lock["first_ref"] + (LOCK_CYCLES + 1) * T_REF - lock["taken"]
    stop = first_ref + (TONE_CYCLES - 0.5) * T_REF
    log = simulate(deck(corner, band, stop, reference_pulses(first_ref, TONE_CYCLES, clear=False), state=lock["state"],
                        vref=lock["state"]["xpll.vref"] + shift, vz=lock["state"]["xpll.vz"] + shift, pump_on_at=0, ripple=amplitude, ripple_hz=tone_hz, options=options,
                        regulate=regulate), folder, "tone")
    names, data = read_raw(folder / "run.raw")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise SystemExit(f"the tone run ended at {data[-1, 0] * 1e9:.1f} ns, short of {stop * 1e9:.1f} ns")
    out = edges(names, data, "clk_out", corner.vdd)
    out = out[out > first_ref + TONE_SETTLE * T_REF]
    fit = fit_tones(out, (tone_hz, F_REF), least=int(0.9 * (TONE_CYCLES - TONE_SETTLE - 1) * F_OUT / F_REF), order=2)
    return fit.tones[0], fit, seconds_of(log)
