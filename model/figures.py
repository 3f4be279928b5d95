"""Loop figures of one parameter set, from the s-domain form and again from the edge model."""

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
    """Bandwidth and peaking of the edge model, from its unit step response to a reference delay."""
    offset = loop.settled_offset(params, ratio)
    errors = loop.step_response(params, ratio, STEP_S, cycles, start_error_s=offset)
    step = 1 + (errors - offset) / STEP_S
    response = linear.step_to_response(step, 1 / params.f_ref_hz)
    return linear.bandwidth_of(response), linear.peaking_of(response), errors


def loop_figures(params, report=print):
    """bw8_mhz, bw4_mhz and peaking_db (worst over ratios 4 to 8) from the s-domain form."""
    peaks = {}
    bandwidths = {}
    for ratio in RATIOS:
        form = linear.Loop(params, ratio)
        bandwidths[ratio] = linear.bandwidth_of(form.closed_loop)
        peaks[ratio] = linear.peaking_of(form.closed_loop)
        report(f"# ratio {ratio}: band {form.band}, vref {form.vref:.4f} V, |Kvco| {form.kvco_hz_v / 1e6:.1f} MHz/V, "
               f"inner loop {form.inner_s * 1e9:.2f} ns, bandwidth {bandwidths[ratio] / 1e6:.3f} MHz, "
               f"peaking {peaks[ratio]:.3f} dB")
    highest = worst(peaks)
    return dict(bw8_mhz=bandwidths[8] / 1e6, bw4_mhz=bandwidths[4] / 1e6, peaking_db=peaks[highest]), highest


def step_check(params, report=print, ratios=(8, 4)):
    for ratio in ratios:
        bandwidth, peaking, errors = edge_model_response(params, ratio)
        report(f"# edge model, ratio {ratio}: 1 ns reference step gives bandwidth {bandwidth / 1e6:.3f} MHz, "
               f"peaking {peaking:.3f} dB, first errors (ps) "
               f"{' '.join(f'{e * 1e12:.0f}' for e in errors[:24])}")
