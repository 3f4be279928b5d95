import math

import numpy as np
import pytest
from scipy import signal

from model import figures, linear, loop, oscillator, predict
from model.filter import Filter
from model.noise import phase_noise_dbc_hz
from model.params import load
from model.plant import Plant

TT = "tests/cases/model_tt.toml"
FF_COLD = "tests/cases/model_ff_cold.toml"


@pytest.fixture(scope="module")
def tt():
    return load(TT)


def ideal(params):
    """The bare oscillator: no ramp delay, no R1 loading, branch mean held at vref."""
    return params.replace(td_ramp_s=1e-18, r_over_r1_ratio=1e-12, vref_gain_ratio=1.0, vref_offset_v=0.0)


# OSCILLATOR

@pytest.mark.parametrize("alpha, x", [(0.5, 1.5936), (0.42, 1.2100), (0.58, 2.0850)])
def test_steady_x_solves_the_half_period_equation(alpha, x):
    solved = oscillator.steady_x(alpha)
    assert solved == pytest.approx(x, abs=1e-4)
    assert (1 - alpha) * solved == pytest.approx(1 - math.exp(-solved), abs=1e-12)


@pytest.mark.parametrize("alpha", [0.42, 0.5, 0.58])
def test_half_period_is_x_times_rc(tt, alpha):
    params = ideal(tt)
    vref = alpha * params.vdd_v
    duration = oscillator.steady_state(params, 2, vref)[0]
    assert duration == pytest.approx(oscillator.steady_x(alpha) * params.rc_s(2), rel=1e-6)
    assert oscillator.frequency_hz(params, 2, vref) == pytest.approx(1 / (2 * duration), rel=1e-12)


def test_edge_solution_repeats_the_periodic_state(tt):
    duration, vc_trip, vc_start = oscillator.steady_state(tt, 1, 0.6)
    solved = oscillator.half_period(tt, 1, 0.6, vc_start)
    assert solved[0] == pytest.approx(duration, rel=1e-7)
    assert solved[1] == pytest.approx(vc_start, abs=1e-7)
    assert solved[2] == pytest.approx(vc_trip, abs=1e-6)


def test_comparator_delay_is_cancelled(tt):
    params = ideal(tt)
    slow = params.replace(td_comparator_s=3 * params.td_comparator_s)
    assert oscillator.frequency_hz(slow, 0, 0.6) == pytest.approx(oscillator.frequency_hz(params, 0, 0.6), rel=1e-9)
    assert oscillator.steady_state(slow, 0, 0.6)[1] < oscillator.steady_state(params, 0, 0.6)[1] - 0.01


def test_ramp_delay_counts_about_2_7_times_at_alpha_half(tt):
    params = ideal(tt)
    delay = 20e-12
    base = oscillator.steady_state(params, 0, 0.6)[0]
    late = oscillator.steady_state(params.replace(td_ramp_s=delay), 0, 0.6)[0]
    x = oscillator.steady_x(0.5)
    expected = 1 + 0.5 / (0.5 - math.exp(-x))
    assert (late - base) / delay == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(2.68, abs=0.01)


def test_gain_is_a_magnitude_of_a_falling_curve(tt):
    assert oscillator.frequency_hz(tt, 1, 0.61) < oscillator.frequency_hz(tt, 1, 0.59)
    gain = oscillator.gain_hz_per_v(tt, 1, 0.6)
    secant = (oscillator.frequency_hz(tt, 1, 0.59) - oscillator.frequency_hz(tt, 1, 0.61)) / 0.02
    assert gain > 0
    assert gain == pytest.approx(secant, rel=0.01)


def running_core(params, band, vref):
    core = oscillator.Oscillator(params)
    assert core.resume(0.0, band, vref)
    return core


def edges_after(core, count, vref, changes=()):
    """Half-period ends of a free-running core, with (time, vref) changes handed to it on the way."""
    changes, ends = list(changes), []
    while len(ends) < count:
        while changes and changes[0][0] < core.end:
            core.retune(*changes.pop(0))
        ends.append(core.end)
        held = core.vref
        core.begin(core.end, core.band, held)
    return np.array(ends)


def test_retune_at_the_start_is_a_new_half_period(tt):
    core = running_core(tt, 1, 0.6)
    core.retune(0.0, 0.61)
    assert core.end == pytest.approx(oscillator.half_period(tt, 1, 0.61, oscillator.steady_state(tt, 1, 0.6)[2])[0],
                                     rel=1e-9)
    same = running_core(tt, 1, 0.6)
    end = same.end
    same.retune(0.3 * end, 0.6)
    assert same.end == end


@pytest.mark.parametrize("share", [0.1, 0.5, 0.9])
def test_vref_pulse_within_a_half_period_moves_the_phase_by_its_area(tt, share):
    band, vref = predict.preset(tt, 200e6)
    half = 1 / 400e6
    start, width, step = 20 * half + share * half, 0.2e-9, 2e-3
    base = edges_after(running_core(tt, band, vref), 120, vref)
    pulsed = edges_after(running_core(tt, band, vref), 120, vref, [(start, vref + step), (start + width, vref)])
    expected = oscillator.gain_hz_per_v(tt, band, vref) * step * width / 200e6
    assert pulsed[-1] - base[-1] == pytest.approx(expected, rel=0.06)


def test_retune_after_the_trip_keeps_the_flip(tt):
    core = running_core(tt, 1, 0.6)
    end, vc = core.end, core.vc
    core.retune(core.start + core.trip + 0.5 * tt.td_comparator_s, 0.62)
    assert core.end == end
    assert core.vc != pytest.approx(vc, abs=1e-6)


# FILTER

def test_filter_matches_its_own_step_solution(tt):
    current, dt = 7.5e-6, 30e-9
    network = Filter(tt, 0.6, 0.6)
    network.advance(dt, current)
    total = tt.cp_f + tt.cz_f
    tau = tt.rz_ohm * tt.cp_f * tt.cz_f / total
    difference = current * tt.rz_ohm * tt.cz_f / total * (1 - math.exp(-dt / tau))
    assert tt.cp_f * network.vout + tt.cz_f * network.vz == pytest.approx(total * 0.6 + current * dt, rel=1e-12)
    assert network.vout - network.vz == pytest.approx(difference, rel=1e-9)
    assert network.vout - 0.6 == pytest.approx(current * dt / total + tt.cz_f / total * difference, rel=1e-9)


def test_preset_pulls_both_nodes_to_the_divider(tt):
    network = Filter(tt, 0.2, 0.3)
    network.advance(2e-6, 0.0, preset=True)
    assert network.vout == pytest.approx(tt.preset_v, rel=0.01)
    assert network.vz == pytest.approx(tt.preset_v, rel=0.01)


# The preset ties vz to vout at once, so its case starts with the two equal.
@pytest.mark.parametrize("current, preset, vz", [(7.5e-6, False, 0.58), (-7.5e-6, False, 0.58), (2e-6, True, 0.6)])
def test_mean_vout_is_the_mean_of_the_solved_trajectory(tt, current, preset, vz):
    network = Filter(tt, 0.6, vz)
    mean = network.mean_vout(30e-9, current, preset)
    assert network.vout == pytest.approx(0.6, abs=1e-12)
    steps = 3000
    walker, values = Filter(tt, 0.6, vz), []
    for _ in range(steps):
        before = walker.vout
        walker.advance(30e-9 / steps, current, preset)
        values.append((before + walker.vout) / 2)
    assert mean == pytest.approx(np.mean(values), abs=1e-8)
    assert (mean - 0.6) * (walker.vout - 0.6) > 0


# LINEAR FORM AND RESPONSE FIGURES

def second_order(natural_hz, damping):
    omega = 2 * math.pi * natural_hz

    def response(frequency_hz):
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        return omega ** 2 / (s ** 2 + 2 * damping * omega * s + omega ** 2)

    bandwidth = natural_hz * math.sqrt(1 - 2 * damping ** 2 + math.sqrt(4 * damping ** 4 - 4 * damping ** 2 + 2))
    peak = -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2))
    return response, bandwidth, peak


@pytest.mark.parametrize("damping", [0.3, 0.5])
def test_bandwidth_and_peaking_of_a_second_order_loop(damping):
    response, bandwidth, peak = second_order(0.8e6, damping)
    assert linear.bandwidth_of(response) == pytest.approx(bandwidth, rel=1e-3)
    assert linear.peaking_of(response) == pytest.approx(peak, abs=0.01)


def test_no_peaking_when_overdamped():
    response, _, _ = second_order(0.8e6, 0.9)
    assert linear.peaking_of(response) == 0.0


@pytest.mark.parametrize("damping", [0.3, 0.5])
def test_sampled_step_response_gives_the_same_figures(damping):
    natural_hz, period = 0.8e6, 40e-9
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    t = np.arange(3000) * period
    step = 1 - np.exp(-damping * omega * t) * (np.cos(damped * t) + damping * omega / damped * np.sin(damped * t))
    _, bandwidth, peak = second_order(natural_hz, damping)
    response = linear.step_to_response(step, period)
    assert linear.bandwidth_of(response) == pytest.approx(bandwidth, rel=0.03)
    assert linear.peaking_of(response) == pytest.approx(peak, abs=0.1)


def loop_impulse(form, t):
    """Impulse response of the open loop without its delay, from scipy's inverse of the s-domain polynomials."""
    p = form.params
    total = p.cp_f + p.cz_f
    numerator = np.array([p.rz_ohm * p.cz_f, 1.0]) * p.icp_a * p.pfd_gain_ratio * form.kvco_hz_v / (form.ratio * total)
    denominator = np.polymul([p.rz_ohm * p.cp_f * p.cz_f / total, 1.0, 0.0], [form.inner_s, 1.0, 0.0])
    return signal.impulse((numerator, denominator), T=t)[1]


@pytest.mark.parametrize("ratio", [4, 8])
def test_sampled_form_is_the_sum_of_the_sampled_impulse_response(tt, ratio):
    form = linear.Loop(tt, ratio)
    period = 1 / tt.f_ref_hz
    k = np.arange(1, 4001)
    samples = loop_impulse(form, k * period)
    for frequency in (30e3, 1e6, 5e6):
        z = np.exp(-2j * math.pi * frequency * period)
        direct = period * np.sum(samples * z ** k)
        # the ramp of the double pole at zero is summed in closed form past the last sample
        last = k[-1]
        tail = period * (samples[-1] * z ** (last + 1) / (1 - z)
                         + (samples[-1] - samples[-2]) * z ** (last + 1) / (1 - z) ** 2)
        assert form.sampled_open_loop(frequency) == pytest.approx(direct + tail, rel=1e-4)


def test_sampled_form_meets_the_continuous_form_at_low_frequency(tt):
    form = linear.Loop(tt, 8)
    s = 2j * math.pi * 10e3
    continuous = form.open_loop(10e3) * np.exp(s / (2 * tt.f_ref_hz))
    assert form.sampled_open_loop(10e3) == pytest.approx(continuous, rel=1e-3)
    assert abs(form.sampled_closed_loop(10e3)) == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("path", [TT, FF_COLD])
def test_edge_model_rows_agree_with_the_sampled_form(path):
    params = load(path)
    result, worst = figures.loop_figures(params, report=lambda line: None, errors=False)
    sampled = {ratio: figures.sampled_form(params, ratio) for ratio in figures.RATIOS}
    assert result["bw8_mhz"] * 1e6 == pytest.approx(sampled[8][0], rel=0.03)
    assert result["bw4_mhz"] * 1e6 == pytest.approx(sampled[4][0], rel=0.03)
    assert result["peaking_db"] == pytest.approx(max(entry[1] for entry in sampled.values()), abs=0.15)
    assert 0.6 < result["bw8_mhz"] < 1.6 and result["bw4_mhz"] < 2.5 and result["peaking_db"] < 2
    assert worst in figures.RATIOS


def test_worst_picks_the_largest_in_either_order():
    assert figures.worst({4: 0.8, 8: 1.1}) == 8
    assert figures.worst({8: 1.1, 4: 0.8}) == 8
    assert figures.worst({4: 1.1, 8: 0.8}) == 4
    with pytest.raises(ValueError):
        figures.worst({})


def test_bandwidth_follows_pump_current(tt):
    base = figures.edge_model_response(tt, 8)[0]
    doubled = figures.edge_model_response(tt.replace(icp_a=2 * tt.icp_a), 8)[0]
    assert 1.7 < doubled / base < 2.8


def test_a_pump_at_a_tenth_reads_a_low_bandwidth(tt):
    bandwidth, peaking, _ = figures.edge_model_response(tt.replace(icp_a=tt.icp_a / 10), 8)
    assert 0.1e6 < bandwidth < 0.25e6
    assert peaking > 2


@pytest.mark.parametrize("path", [TT, FF_COLD])
def test_filter_at_0_8_rc_and_0_8_gain_keeps_peaking_under_2_db(path):
    params = load(path)
    corner = params.replace(rz_ohm=0.8 * params.rz_ohm, icp_a=0.8 * params.icp_a)
    for ratio in (4, 8):
        peaking = figures.edge_model_response(corner, ratio)[1]
        assert figures.edge_model_response(params, ratio)[1] < peaking < 2


def test_hajimiri_lee_relation():
    assert phase_noise_dbc_hz(0.5, 1e-24, 1e-12, 1e6) == pytest.approx(-145.0, abs=0.01)
    assert phase_noise_dbc_hz(0.5, 1e-24, 1e-12, 2e6) == pytest.approx(-145.0 - 6.02, abs=0.01)


# PRESET PREDICTION

def test_preset_gives_the_output_frequency(tt):
    for ratio in range(4, 9):
        band, vref = predict.preset(tt, ratio * 25e6)
        assert oscillator.frequency_hz(tt, band, vref) == pytest.approx(ratio * 25e6, rel=1e-6)
        assert predict.band_frequency(tt, band) >= ratio * 25e6 or band == 7 or \
            abs(predict.band_frequency(tt, band) - ratio * 25e6) < abs(predict.band_frequency(tt, band - 1) - ratio * 25e6)


def test_preset_refuses_a_frequency_beyond_reach(tt):
    with pytest.raises(ValueError):
        predict.preset(tt, 2e9)


# PLANT

def run(plant, cycles, **pins):
    pins = dict(en=True, band=1, ratio_code=7, preset=False, cp_en=False) | pins
    return [plant.cycle(**pins) for _ in range(cycles)]


def test_no_edges_with_en_low(tt):
    assert all(edges == [] for edges in run(Plant(tt), 20, en=False))


def test_no_edges_before_the_bias_starts(tt):
    plant = Plant(tt.replace(start_s=200e-9))
    edges = run(plant, 8)
    assert edges[:4] == [[], [], [], []]
    assert any(edges[6:])


def test_divider_gives_ratio_edges_per_period(tt):
    band, vref = predict.preset(tt, 200e6)
    plant = Plant(tt)
    plant.hold_running(band, vref, 7)
    counts = [len(edges) for edges in run(plant, 40, band=band)]
    assert sum(counts[10:]) == 30
    plant = Plant(tt)
    plant.hold_running(band, vref, 3)
    counts = [len(edges) for edges in run(plant, 40, band=band, ratio_code=3)]
    assert sum(counts[10:]) == 60


def test_scaled_plant_runs_two_percent_low(tt):
    band, vref = predict.preset(tt, 200e6)
    times = {}
    for factor in (1.0, 0.98):
        plant = Plant(tt).scaled(factor)
        plant.hold_running(band, vref, 7)
        edges = []
        for _ in range(60):
            start = plant.now
            edges += [start + edge for edge in plant.cycle(True, band, 7, False, False)]
        times[factor] = np.mean(np.diff(edges[10:]))
    assert times[1.0] / times[0.98] == pytest.approx(0.98, rel=1e-3)


def test_regulate_pin_moves_the_core_by_the_regulated_scale(tt):
    band, vref = predict.preset(tt, 200e6)
    times = {}
    for regulate in (False, True):
        plant = Plant(tt, regulated_scale=0.965).scaled(0.98)
        plant.hold_running(band, vref, 7)
        edges = []
        for _ in range(60):
            start = plant.now
            edges += [start + edge for edge in plant.cycle(True, band, 7, False, False, regulate)]
        times[regulate] = np.mean(np.diff(edges[10:]))
    assert times[False] / times[True] == pytest.approx(0.965, rel=1e-3)
    assert times[False] == pytest.approx(40e-9 / 0.98, rel=0.01)


def test_core_stops_outside_the_fitted_vc_range(tt):
    plant = Plant(tt)
    plant.hold_running(1, 0.6, 7)
    plant.filter.set(0.2, 0.2)
    edges = run(plant, 10)
    assert edges[-5:] == [[], [], [], [], []]
    plant.filter.set(0.6, 0.6)
    assert any(run(plant, 5))


def test_pump_sinks_on_up(tt):
    plant = Plant(tt)
    plant.set_pins(True, 1, 7, False, True)
    plant.up = True
    assert plant.pump_current() < 0
    plant.up, plant.down = False, True
    assert plant.pump_current() > 0


@pytest.mark.parametrize("ratio", [4, 8])
def test_charge_on_vref_moves_the_divider_by_its_area(tt, ratio):
    """Charge put on vout just after a div edge shifts later div edges as |Kvco| times the area under vout."""
    band, vref = predict.preset(tt, ratio * 25e6)
    charge = 10e-15
    runs = []
    for added in (0.0, charge):
        plant = Plant(tt)
        plant.hold_running(band, vref, ratio - 1)
        plant.count = ratio - 1
        plant.advance(plant.oscillator.end + tt.div_delay_s)
        plant.filter.q += added
        plant.filter.d += added / tt.cp_f
        edges = []
        for _ in range(30):
            start = plant.now
            edges += [start + edge for edge in plant.cycle(True, band, ratio - 1, False, False)]
        runs.append(np.array(edges))
    total = tt.cp_f + tt.cz_f
    pole = tt.rz_ohm * tt.cp_f * tt.cz_f / total
    last = min(len(run) for run in runs) - 1
    elapsed = runs[0][last] - runs[0][0]
    area = charge / total * elapsed + (charge / tt.cp_f - charge / total) * pole * (1 - math.exp(-elapsed / pole))
    expected = oscillator.gain_hz_per_v(tt, band, vref) * area / (ratio * 25e6)
    assert runs[1][last] - runs[0][last] == pytest.approx(expected, rel=0.01)


def test_lock_from_preset(tt):
    band, vref = predict.preset(tt, 200e6)
    plant = Plant(tt)
    plant.hold_running(band, vref + 0.01, 7)
    edges = run(plant, 400, band=band, cp_en=True)
    assert all(len(cycle) == 1 for cycle in edges[-20:])
    errors = [cycle[0] - 40e-9 if cycle[0] > 20e-9 else cycle[0] for cycle in edges[-20:]]
    offset = tt.pump_offset_c / (tt.icp_a * tt.pfd_gain_ratio)
    assert np.mean(errors) == pytest.approx(offset, abs=5e-12)
    assert np.ptp(errors) < 1e-12


# STEP RESPONSE

def test_step_response_starts_at_minus_the_step_and_settles(tt):
    offset = loop.settled_offset(tt, 8)
    errors = loop.step_response(tt, 8, 1e-9, 400, start_error_s=offset) - offset
    assert errors[0] == pytest.approx(-1e-9, abs=30e-12)
    assert abs(errors[-1]) < 5e-12
    assert np.max(errors) > 0


@pytest.mark.parametrize("start", [-150e-12, 150e-12])
def test_step_response_starts_from_the_measured_error(tt, start):
    errors = loop.step_response(tt, 8, 1e-9, 3, start_error_s=start)
    assert errors[0] == pytest.approx(start - 1e-9, abs=30e-12)


def test_step_response_starts_from_the_measured_frequency_error(tt):
    still = loop.step_response(tt, 8, 0.0, 6)
    fast = loop.step_response(tt, 8, 0.0, 6, start_freq_error=1e-3)
    drift = np.diff(fast[:3]).mean() - np.diff(still[:3]).mean()
    assert drift == pytest.approx(-1e-3 * 40e-9, rel=0.3)


# FIRST CORRECTION

@pytest.mark.parametrize("path", [TT, FF_COLD])
def test_first_correction_is_the_sampled_loops_first_step(path):
    params = load(path)
    form = linear.Loop(params, 8)
    first = loop_impulse(form, np.array([0.0, 1 / params.f_ref_hz]))[1] / params.f_ref_hz
    assert loop.first_correction_pct(params, 8, 1e-9) == pytest.approx(first * 100, rel=0.05)


def test_first_correction_follows_the_pump(tt):
    full = loop.first_correction_pct(tt, 8, 1e-9)
    tenth = loop.first_correction_pct(tt.replace(icp_a=tt.icp_a / 10), 8, 1e-9)
    assert 10 < full < 20
    assert tenth / full == pytest.approx(0.1, rel=0.1)


@pytest.mark.parametrize("step", [0.0, -1e-9])
def test_first_correction_refuses_a_step_that_is_no_delay(tt, step):
    with pytest.raises(ValueError):
        loop.first_correction_pct(tt, 8, step)
