from . import linear, loop

RATIOS = range(4, 9)
STEP_S = 1e-9
STEP_CYCLES = 500


def worst(values):
    """Key of the largest value."""
    if not values:
        raise ValueError("nothing to pick from")
    return max(values, key=lambda key: values[key])


def edge_model_response(params, ratio, cycles=STEP_CYCLES):
    """Bandwidth and peaking of the edge model, from its unit step response to a reference delay.

    The same run without the step is taken off, since a slow loop (a pump at a tenth of its current) is still
    settling its static offset when the step comes."""
    offset = loop.settled_offset(params, ratio)
    errors = loop.step_response(params, ratio, STEP_S, cycles, start_error_s=offset)
    still = loop.step_response(params, ratio, 0.0, cycles, start_error_s=offset)
    step = 1 + (errors - still) / STEP_S
    response = linear.step_to_response(step, 1 / params.f_ref_hz)
    return linear.bandwidth_of(response), linear.peaking_of(response), errors


def sampled_form(params, ratio):
    """Bandwidth and peaking of the s-domain form with the pump as an impulse sampler."""
    form = linear.Loop(params, ratio)
    return linear.bandwidth_of(form.sampled_closed_loop), linear.peaking_of(form.sampled_closed_loop), form


def loop_figures(params, report=print, errors=True):
    """bw8_mhz, bw4_mhz and peaking_db (worst over ratios 4 to 8) from the edge model's step response."""
    bandwidths, peaks = {}, {}
    for ratio in RATIOS:
        bandwidths[ratio], peaks[ratio], response = edge_model_response(params, ratio)
        bandwidth, peaking, form = sampled_form(params, ratio)
        report(f"# ratio {ratio}: band {form.band}, vref {form.vref:.4f} V, |Kvco| {form.kvco_hz_v / 1e6:.1f} MHz/V, "
               f"inner loop {form.inner_s * 1e9:.2f} ns; edge model {bandwidths[ratio] / 1e6:.3f} MHz and "
               f"{peaks[ratio]:.3f} dB, sampled form {bandwidth / 1e6:.3f} MHz and {peaking:.3f} dB")
        if errors:
            report(f"# ratio {ratio}: first errors after the 1 ns step (ps) "
                   f"{' '.join(f'{error * 1e12:.0f}' for error in response[:24])}")
    highest = worst(peaks)
    return dict(bw8_mhz=bandwidths[8] / 1e6, bw4_mhz=bandwidths[4] / 1e6, peaking_db=peaks[highest]), highest
