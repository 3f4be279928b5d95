import numpy as np

from .edges import phase_errors

from . import oscillator
from .plant import Plant
from .predict import preset

WARM_CYCLES = 150           # lets the static offset of pump mismatch settle through Cz


def locked_plant(params, ratio, warm_cycles=WARM_CYCLES):
    """A plant at the preset band and vref, started with its div edge on the reference edge and warmed up in lock."""
    band, vref = preset(params, ratio * params.f_ref_hz)
    plant = Plant(params)
    plant.hold_running(band, vref, ratio - 1)
    plant.count = ratio - 1
    # run to the first div edge, so that the first reference edge meets it
    plant.advance(plant.oscillator.end + params.div_delay_s)
    ref, div = run(plant, band, ratio, warm_cycles)
    return plant, band, ref, div


def run(plant, band, ratio, cycles):
    """Cycles with the pump on; absolute times of the reference and div edges."""
    ref, div = [], []
    for _ in range(cycles):
        start = plant.now
        ref.append(start)
        div += [start + edge for edge in plant.cycle(True, band, ratio - 1, False, True)]
    return ref, div


def step_response(params, ratio, step_s, cycles, start_error_s=0.0, start_freq_error=0.0):
    """Phase error (div minus reference) of each reference cycle after the reference is delayed by step_s.

    The loop is first warmed up in lock, then set to the phase error start_error_s and the fractional
    oscillator frequency error start_freq_error (positive when fast), as measured just before the step."""
    if cycles < 1 or step_s < 0:
        raise ValueError("a step response needs one cycle or more and a delay step of 0 or more")
    plant, band, ref, div = locked_plant(params, ratio)
    present = phase_errors(np.array(ref[-1:]), np.array(div), 1 / params.f_ref_hz)[0]

    # measured state at the step
    if start_freq_error:
        gain = oscillator.gain_hz_per_v(params, band, plant.filter.vout)
        shift = start_freq_error * ratio * params.f_ref_hz / gain
        plant.filter.set(plant.filter.vout - shift, plant.filter.vz - shift)
    lag = start_error_s - present
    if lag > 0:
        plant.oscillator.shift(lag)
        plant.div_edges = [edge + lag for edge in plant.div_edges]
    delay = step_s - min(lag, 0.0)
    if delay > 0:
        div += plant.advance(plant.now + delay)

    after, late_div = run(plant, band, ratio, cycles)
    return phase_errors(np.array(after), np.array(div + late_div), 1 / params.f_ref_hz)


def settled_offset(params, ratio):
    """Static phase error of the warmed-up loop, from pump mismatch and offset charge."""
    plant, band, ref, div = locked_plant(params, ratio)
    more_ref, more_div = run(plant, band, ratio, 16)
    return float(np.mean(phase_errors(np.array(more_ref), np.array(div + more_div), 1 / params.f_ref_hz)))


def first_correction_pct(params, ratio, step_s):
    """Share of a reference delay step that the loop in lock corrects in the cycle after the step's, as the loop
    bench reads the transistor runs. Positive for a correction of the right sign."""
    if not step_s > 0:
        raise ValueError(f"a delay step of {step_s} s corrects nothing")
    offset = settled_offset(params, ratio)
    # the same cycles without the step stand for the loop bench's line through the cycles before it
    moved = (step_response(params, ratio, step_s, 2, start_error_s=offset)
             - step_response(params, ratio, 0.0, 2, start_error_s=offset))
    if abs(moved[0]) < step_s / 2:
        raise ValueError(f"the step moved the error by {moved[0] * 1e12:.0f} ps, where {step_s * 1e12:.0f} ps "
                         "was applied")
    return float((moved[0] - moved[1]) / moved[0] * 100)


def step_error_pct(model_errors, transistor_errors):
    """Largest gap between the two responses over the cycles after the step, as a share of the transistors' peak."""
    model = np.asarray(model_errors, dtype=float)
    transistor = np.asarray(transistor_errors, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape or len(model) < 2:
        raise ValueError(f"responses of {model.shape} and {transistor.shape} samples do not pair")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistor)):
        raise ValueError("a response holds a value that is not a finite number")
    peak = np.max(np.abs(transistor))
    if peak <= 0:
        raise ValueError("the transistor response has no peak")
    return float(np.max(np.abs(model - transistor)) / peak * 100)
