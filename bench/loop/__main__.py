import argparse
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

import model.loop
import model.oscillator
import model.predict
import spice.extract
from spice.corner import Corner
from spice.ngspice import SimulationError, cpu_seconds
from spice.pll import F_OUT, F_REF, RATIO
from spice.tones import sideband_dbc

from .figures import PRESTEP_CYCLES, SETTLED_CYCLES, STEP, WARM_CYCLES, prestep_line, step_response
from .fitted import fitted_models, fitted_state
from .runs import (AFTER_STEP, AFTER_STEP_TT, FITTED, FITTED_RUN, FULL_RUN, LOCK_RUN, PHASE_OPTIONS, SHORT_RUN,
                   TONE_RUN, align, lock_run, settling_run, short_run, tone_run)
from .search import Search

DESCRIPTION = ("Closed-loop bench: preset search, a lock run and a short run through a 1 ns reference step on "
               "transistors, and a settling run with the oscillator and divider fitted at the corner.")


# The comparators' bias diode carries 30 uA and the core draws about 1 mA from vddc
LOAD_GUESSES = (30, 20)
LEAST_CHANGE = 0.2e-3
MODES = ("bypass", "regulated")
REGULATED_RAIL = 0.9        # vddc over VDD in regulated mode
# The search's start-up runs beside the model fit, at the middle band of the 200 MHz setting (bands 0 to 2 at every
# corner), so that the first search run steps by one band at most.
START_BAND = 1


@dataclass
class Start:
    """Where the runs in lock begin, on transistors and with the fitted oscillator and divider."""
    band: int
    state: dict             # the search's end state
    vref: float             # where the search's line gives F_OUT
    first_div: float        # first divider edge of a run from state
    source_delay: float     # of the reference path
    models: list            # the fitted oscillator and divider
    fitted_state: dict
    fitted_div: float       # first divider edge of a run from fitted_state
    gain: float             # of the oscillator at vref, from the search
    regulate: bool


@dataclass
class Outcome:
    """Figures of the runs in lock, the run that each came from, and the errors that the model is compared with."""
    result: dict
    run_of: dict
    compared: np.ndarray | None   # phase errors of the compared run, None where too few cycles follow the step
    step_at: int
    compared_run: str
    cpu: dict


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m bench.loop", description=DESCRIPTION)
    parser.add_argument("--full", action="store_true",
                        help="settle on transistors alone, in place of the fitted oscillator and divider "
                             "(also set by PLL_LOOP_RUN=full, for signoff sim)")
    parser.add_argument("--ripple-mv", type=float, default=float(os.environ.get("PLL_LOOP_RIPPLE_MV", "0")),
                        help="amplitude of a sine at the reference frequency on the IP's supply in the settling "
                             "run on transistors (also PLL_LOOP_RIPPLE_MV)")
    parser.add_argument("--mode", choices=MODES, default=os.environ.get("PLL_LOOP_MODE", "bypass"),
                        help="the core rail's mode, bypass (the reset value of CTRL.regulate) or regulated (also "
                             "PLL_LOOP_MODE)")
    parser.add_argument("--tone-mhz", type=float, default=float(os.environ.get("PLL_LOOP_TONE_MHZ", "0")),
                        help="in place of the short and settling runs, a run in lock on transistors with a sine of "
                             "this frequency on the IP's supply, and its output spur (also PLL_LOOP_TONE_MHZ)")
    parser.add_argument("--tone-mv", type=float, default=float(os.environ.get("PLL_LOOP_TONE_MV", "5")),
                        help="the tone's amplitude (also PLL_LOOP_TONE_MV)")
    parser.add_argument("--reltol", default=os.environ.get("PLL_LOOP_RELTOL", ""),
                        help="ngspice reltol of the search and the settling run on transistors with --full, in place "
                             "of the configuration's (also PLL_LOOP_RELTOL)")
    args = parser.parse_args(argv)
    if args.mode not in MODES:
        parser.error(f"PLL_LOOP_MODE is {args.mode}, not one of {', '.join(MODES)}")
    args.regulate = args.mode == "regulated"
    args.full |= os.environ.get("PLL_LOOP_RUN", "") == "full"
    if args.ripple_mv and not args.full:
        raise SystemExit("supply ripple needs the settling run on transistors (--full), since the fitted "
                         "oscillator does not see its supply")
    if args.tone_mhz and args.full:
        raise SystemExit("the tone run in lock replaces the settling run, so it takes no --full")
    if args.reltol and not args.full:
        raise SystemExit("--reltol sets the full settling run's tolerance; the other runs have their own")
    return args


def netlist_kind(corner):
    """How the oscillator core of the simulated netlist was made."""
    return "extracted core" if "extracted by Magic" in corner.netlist.read_text(errors="replace") else "schematic"


def picoseconds(errors):
    return " ".join(f"{error * 1e12:.1f}" for error in errors)


# MODEL FIT AND PRESET

def fit_model(corner):
    """The model fitted at the corner, with its band and vref for F_OUT, or None for all three."""
    # A model that cannot be fitted costs the preset and step_error_pct, which then goes unprinted and fails
    # its row, but leaves the transistor figures standing.
    try:
        params = spice.extract.parameters(corner.folder / "model", report=lambda line: print(line, flush=True),
                                          core_step=spice.extract.BENCH_CORE_STEP)
        band, vref = model.predict.preset(params, F_OUT)
    except (ValueError, SimulationError) as error:
        print(f"# no model at this corner: {error}", flush=True)
        return None, None, None
    print(f"# model preset: band {band}, vref {vref:.5f} V", flush=True)
    return params, band, vref


def model_aim(params, band, rail=1.0):
    """The model's vref for F_OUT at band, with its curve moved through a measured point (vref, frequency). The
    model is fitted in bypass, so on a rail of rail·VDD it reads vref / rail."""
    def aim(held, frequency):
        try:
            modelled = model.oscillator.frequency_hz(params, band, held / rail)
            return rail * model.predict.vref_for(params, band, F_OUT + modelled - frequency) if modelled else None
        except ValueError:
            return None
    return aim


def lock_start(corner, params, band, vref, search):
    """Preset and oscillator line from the search runs on transistors, the fitted models from them, and the
    reference path's delay from an align run with those models. Returns the start and the CPU of each part."""
    rail = REGULATED_RAIL if search.regulate else 1.0
    band, frequency = search.preset(band, model_aim(params, band, rail) if params else None, vref)
    if search.regulate:
        # After each vref step of the search the core's frequency goes on creeping (+55 kHz over the last 80 ns of
        # the run after a 12.7 mV step at ss_hot), and the slower regulated loop takes that ramp up as tens of ps in
        # the lock run. One more open-loop run at the vref aimed at F_OUT lets it die away, and the lock run then
        # starts with a step of a few uV.
        vref = search.state["xpll.vref"]
        model_gain = -model.oscillator.gain_hz_per_v(params, band, vref / rail) / rail if params else None
        gain, frequency, _ = search.gain(band, vref, model_gain)
        aimed = vref + (F_OUT - frequency) / gain
        frequency = search.run(band, aimed)
        print(f"# hold run at the aimed vref {aimed:.5f} V: {frequency / 1e6:.4f} MHz", flush=True)
    state = search.state
    vref = state["xpll.vref"]
    model_gain = -model.oscillator.gain_hz_per_v(params, band, vref / rail) / rail if params else None
    gain, frequency, gain_from = search.gain(band, vref, model_gain)
    delay, swing = search.divider_delay()
    # the runs in lock start at the vref where the line gives F_OUT, so the divider edge comes at that rate
    first_div = search.next_divider_edge(frequency / F_OUT)
    print(f"# band {band}, vref {vref:.5f} V at the search's end, {frequency / 1e6:.4f} MHz, gain {gain / 1e6:.1f} "
          f"MHz/V from the {gain_from} (model {model_gain / 1e6 if model_gain else float('nan'):.1f}), divider "
          f"delay {delay * 1e12:.1f} ps, div edge {swing * 1e12:.0f} ps, mean vddc {search.rail:.5f} V; "
          f"{search.runs} search runs, {sum(search.cpu):.0f} s CPU", flush=True)

    # The settling run starts at the vref where the fitted line gives F_OUT, since vref drifts by about 0.1 mV in a
    # search run with the pump off, some 50 kHz.
    settling_vref = vref + (F_OUT - frequency) / gain
    fitted = fitted_state(state, settling_vref)

    # The fitted oscillator's load on vddc is set from two align runs so that vddc is where the transistor core
    # holds it: the pass device's drop in bypass, the regulator's load regulation in regulated mode, each about
    # linear in the load.
    def fitted_align(load):
        models = fitted_models(corner.folder / "fitted", corner.vdd, band, vref, frequency, gain, delay, swing, load,
                               search.rail)
        return models, align(corner, band, fitted, models, search.regulate)

    _, (_, _, first_rail, first_seconds) = fitted_align(LOAD_GUESSES[0])
    _, (_, _, second_rail, second_seconds) = fitted_align(LOAD_GUESSES[1])
    change = first_rail - second_rail
    if abs(change) < LEAST_CHANGE:
        raise SystemExit(f"the fitted oscillator's loads of {LOAD_GUESSES[0]} and {LOAD_GUESSES[1]} diode widths moved "
                         f"vddc by {change * 1e3:.3f} mV, too little to scale the load from")
    load = LOAD_GUESSES[0] + (search.rail - first_rail) * (LOAD_GUESSES[1] - LOAD_GUESSES[0]) / -change
    models, (fitted_div, source_delay, rail, seconds) = fitted_align(load)
    print(f"# align runs with the fitted oscillator: its load on vddc {load:.1f} diode widths from vddc "
          f"{first_rail:.5f} and {second_rail:.5f} V at {LOAD_GUESSES[0]} and {LOAD_GUESSES[1]}, vddc {rail:.5f} V "
          f"against {search.rail:.5f} V under the transistor core; reference path {source_delay * 1e12:.1f} ps, "
          f"{first_seconds + second_seconds + seconds:.0f} s CPU", flush=True)
    start = Start(band, state, settling_vref, first_div, source_delay, models, fitted, fitted_div, gain,
                  search.regulate)
    return start, {"search runs": sum(search.cpu), "align runs": first_seconds + second_seconds + seconds}


# RUNS IN LOCK

def full_settling(corner, start, ripple_mv, netlist, options=()):
    """The settling run on transistors alone, with ripple_mv of F_REF on the IP's supply."""
    title = FULL_RUN + (f", {ripple_mv:g} mV of {F_REF / 1e6:g} MHz ripple on vdd" if ripple_mv else "")
    title += "".join(f", {option}" for option in options)
    result, errors, seconds = settling_run(corner, start.band, start.state, start.vref, start.first_div,
                                           start.source_delay, title, ripple=ripple_mv * 1e-3, options=options,
                                           regulate=start.regulate)
    print(f"# {title}: errors {picoseconds(errors)} ps; {seconds:.0f} s CPU", flush=True)
    return Outcome(result, {name: f"{title} ({netlist})" for name in result}, errors, WARM_CYCLES, title,
                   {title: seconds})


def lock_and_short(corner, start, netlist):
    """The lock and short runs on transistors, and beside them the fitted settling run for the settled figures."""
    cpu = {}
    # the fitted settling run goes side by side with the transistor runs, each ngspice on one thread
    with ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(settling_run, corner, start.band, start.fitted_state, start.vref, start.fitted_div,
                               start.source_delay, FITTED_RUN, start.models, regulate=start.regulate)
        # the search's last run leaves the oscillator up to 0.07 % off F_OUT as vref drifts with the pump off,
        # which the lock run would still be absorbing at its end, so it starts where the line gives F_OUT
        lock = lock_run(corner, start.band, start.state, start.vref, start.first_div, start.source_delay,
                        regulate=start.regulate)
        cpu[LOCK_RUN] = lock["cpu"]
        print(f"# {LOCK_RUN}: errors {picoseconds(lock['errors'])} ps; divider at {lock['rate'] / 1e6:.4f} MHz "
              f"({(lock['rate'] - F_OUT) / 1e3:+.1f} kHz) and mean vref {lock['vref']:.5f} V over the second half; "
              f"end state at {lock['taken'] * 1e9:.2f} ns; {lock['cpu']:.0f} s CPU", flush=True)
        # The lock run's loop is still pulling, so the short run starts with vref and vz moved by the lock run's
        # frequency error over the search's gain, and the cycles before the step hold still.
        after = AFTER_STEP_TT if corner.name == "tt" else AFTER_STEP
        shift = (F_OUT - lock["rate"]) / start.gain
        result, errors, seconds = short_run(corner, start.band, lock, shift, after, regulate=start.regulate)
        cpu[SHORT_RUN] = seconds
        drift, _ = prestep_line(errors, PRESTEP_CYCLES)
        print(f"# {SHORT_RUN}: vref and vz moved by {shift * 1e6:+.1f} uV, errors "
              f"{picoseconds(errors[:PRESTEP_CYCLES])} ps before the step, drifting {drift * PRESTEP_CYCLES * 1e12:+.1f} "
              f"ps over those {PRESTEP_CYCLES} cycles, and {picoseconds(errors[PRESTEP_CYCLES:])} ps from it; "
              f"{seconds:.0f} s CPU", flush=True)
        run_of = {name: f"{SHORT_RUN} ({netlist})" for name in result}
        settled, fitted_errors, seconds = settling.result()
    cpu[FITTED_RUN] = seconds
    end = WARM_CYCLES + settled["settled_cycles"]
    print(f"# {FITTED_RUN}: {fitted_errors[WARM_CYCLES - PRESTEP_CYCLES:WARM_CYCLES].size} cycles before the step "
          f"within {settled['prestep_error_ps']:.1f} ps, first correction {settled['short_correction_pct']:.1f} %, "
          f"settled {settled['settled_cycles']} cycles after the step, {SETTLED_CYCLES} cycles "
          f"{picoseconds(fitted_errors[end - SETTLED_CYCLES:end])} ps with a slope of "
          f"{settled['tail_slope_ps']:+.2f} ps a cycle, {len(fitted_errors) - WARM_CYCLES} cycles in the run; "
          f"{seconds:.0f} s CPU", flush=True)
    for name in ("start_error_ps", "phase_error_ps", "settled_cycles", "tail_slope_ps"):
        result[name] = settled[name]
        run_of[name] = f"{FITTED_RUN} ({FITTED})"
    return Outcome(result, run_of, errors if after >= AFTER_STEP_TT else None, PRESTEP_CYCLES, SHORT_RUN, cpu)


def tone_in_lock(corner, start, tone_hz, tone_mv):
    """The lock run, then the tone run from its end state with vref and vz moved as for the short run. Prints the output's
    deviation and spur at the tone."""
    lock = lock_run(corner, start.band, start.state, start.vref, start.first_div, start.source_delay,
                    regulate=start.regulate)
    print(f"# {LOCK_RUN}: errors {picoseconds(lock['errors'])} ps; {lock['cpu']:.0f} s CPU", flush=True)
    shift = (F_OUT - lock["rate"]) / start.gain
    tone, fit, seconds = tone_run(corner, start.band, lock, shift, tone_hz, tone_mv * 1e-3, regulate=start.regulate)
    spur = sideband_dbc(tone.amplitude, F_OUT)
    print(f"# {TONE_RUN}: {tone_mv:g} mV at {tone_hz / 1e6:g} MHz on vdd, {len(fit.tones)} tones fitted with a parabola, "
          f"residual {fit.residual * 1e12:.2f} ps rms, reference tone {fit.tones[1].amplitude * 1e12:.2f} ps; "
          f"{seconds:.0f} s CPU", flush=True)
    print(f"tone_ps_mv = {tone.ps_per_mv(tone_mv):.6g}")
    print(f"tone_phase_deg = {np.degrees(tone.phase):.6g}")
    print(f"tone_spur_dbc = {spur:.6g}")
    return {LOCK_RUN: lock["cpu"], TONE_RUN: seconds}


# COMPARISON WITH THE MODEL

def compare_with_model(params, outcome, netlist):
    """The first correction against the model's, and the model's step response from the measured state at the
    step against the run's."""
    if not params:
        return
    result, run_of = outcome.result, outcome.run_of
    result["correction_ratio"] = result["short_correction_pct"] / model.loop.first_correction_pct(params, RATIO, STEP)
    run_of["correction_ratio"] = f"{outcome.compared_run} against the model ({netlist})"
    if outcome.compared is None:
        return
    started = clock.process_time()
    modelled = step_response(params, outcome.compared, outcome.step_at)
    result["step_error_pct"] = model.loop.step_error_pct(modelled, outcome.compared[outcome.step_at:])
    run_of["step_error_pct"] = f"{outcome.compared_run} against the model ({netlist})"
    print(f"# model step response: {clock.process_time() - started:.2f} s CPU for {model.loop.WARM_CYCLES} cycles "
          f"of warm-up and {len(modelled)} after the step; errors {picoseconds(modelled)} ps", flush=True)


# REPORT

def report(outcome, run_cpu):
    for name, seconds in run_cpu.items():
        print(f"# cpu of the {name}: {seconds:.0f} s")
    print(f"# cpu time {cpu_seconds():.0f} s")
    for name, value in outcome.result.items():
        print(f"# {name}: {outcome.run_of[name]}")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    args = arguments(argv)
    corner = Corner.from_environment()
    netlist = netlist_kind(corner)

    print(f"# core rail in {args.mode} mode", flush=True)

    # The full settling run stays at the configuration's tolerance, within the bench's time-out, and its search
    # with it, so that it starts at the frequency that the search found.
    full_options = (f"reltol={args.reltol}",) if args.reltol else ()
    search = Search(corner, full_options if args.full else PHASE_OPTIONS, args.regulate)
    started = cpu_seconds()
    with ThreadPoolExecutor(max_workers=1) as pool:
        started_up = pool.submit(search.start_up, START_BAND)
        params, band, vref = fit_model(corner)
        started_up.result()
    run_cpu = {"model fit": cpu_seconds() - started - search.cpu[0]}

    if args.regulate and vref is not None:
        # the model is fitted in bypass, and the core runs on vref over its rail
        vref *= REGULATED_RAIL
    start, cpu = lock_start(corner, params, band, vref, search)
    run_cpu |= cpu

    if args.tone_mhz:
        run_cpu |= tone_in_lock(corner, start, args.tone_mhz * 1e6, args.tone_mv)
        for name, seconds in run_cpu.items():
            print(f"# cpu of the {name}: {seconds:.0f} s")
        print(f"# cpu time {cpu_seconds():.0f} s")
        return 0
    if args.full:
        outcome = full_settling(corner, start, args.ripple_mv, netlist, full_options)
    else:
        outcome = lock_and_short(corner, start, netlist)
    run_cpu |= outcome.cpu

    compare_with_model(params, outcome, netlist)
    report(outcome, run_cpu)
    if outcome.result["short_count_errors"] or outcome.result["short_correction_pct"] <= 0:
        raise SystemExit("the run on transistors gave a wrong edge count or a correction of the wrong sign")
    return 0


if __name__ == "__main__":
    sys.exit(main())
