import math

import numpy as np
import pytest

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


def test_typical_loop_figures(tt):
    assert 0.6e6 < linear.bandwidth_hz(tt, 8) < 1.6e6
    assert linear.bandwidth_hz(tt, 4) < 2.5e6
    assert 0.3 < linear.peaking_db(tt, 8) < 2


def test_bandwidth_follows_pump_current(tt):
    base = linear.bandwidth_hz(tt, 8)
    doubled = linear.bandwidth_hz(tt.replace(icp_a=2 * tt.icp_a), 8)
    assert 1.7 < doubled / base < 2.8


def test_filter_at_0_8_rc_and_0_8_gain_keeps_peaking_under_2_db(tt):
    corner = tt.replace(rz_ohm=0.8 * tt.rz_ohm, icp_a=0.8 * tt.icp_a)
    assert linear.peaking_db(corner, 8) < 2
    assert linear.peaking_db(corner, 8) > linear.peaking_db(tt, 8)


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


def test_edge_model_and_s_domain_agree_on_peaking(tt):
    bandwidth, peaking, _ = figures.edge_model_response(tt, 8)
    assert peaking == pytest.approx(linear.peaking_db(tt, 8), abs=0.3)
    assert bandwidth == pytest.approx(linear.bandwidth_hz(tt, 8), rel=0.2)


def test_ff_cold_file_loads_and_locks_in_range():
    params = load(FF_COLD)
    assert 0.6e6 < linear.bandwidth_hz(params, 8) < 1.6e6
