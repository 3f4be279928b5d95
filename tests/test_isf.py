import math

import numpy as np
import pytest

from bench.jitter import isf, kicks

PERIOD = 5e-9
FIRST = 0.3e-9
Q_MAX = 0.8e-12
CHARGE = 8e-15


def sine_gamma(phase):
    return 0.2 + 1.5 * np.sin(2 * np.pi * phase + 0.7)


def synthesise(gamma, count=isf.KICKS, repeats=(), window=kicks.WINDOW, first_window=kicks.FIRST_WINDOW, rho=0.7,
               share=0.5, spread=1.0, detune=0.0):
    """Edges of an oscillator kicked once a window, each kick advancing it by Gamma * q / q_max of a cycle,
    and of the same oscillator unkicked.

    Kicks alternate in sign and cover spread of the cycle, and the kicks in repeats come again at the end
    with twice the charge. A share of each advance comes late, decaying by rho a period as the inner loop
    does, and the first period after a kick overshoots as a threshold kick does. Both records carry the
    same slow drift and wiggle, as two runs with the same time steps would. With detune, every kick also
    moves the frequency for good by that share per coulomb, as a kick on vref would.
    """
    phases = (np.arange(count) + 0.5) / count * spread
    phases = np.concatenate([phases, phases[list(repeats)]])
    charges = CHARGE * (-1.0) ** np.arange(count)
    charges = np.concatenate([charges, 2 * charges[list(repeats)]])
    windows = np.full(len(phases), window)
    windows[0] = first_window
    starts = kicks.LEAD + np.concatenate([[0], np.cumsum(windows)])
    centres = FIRST + (starts[:-1] + phases) * PERIOD

    index = np.arange(starts[-1] + 1)
    nominal = FIRST + index * PERIOD
    reference = nominal + 2e-12 * np.sin(0.37 * index) + 1e-16 * index ** 2
    edges = reference.copy()
    true_phases, true_gamma = [], []
    for centre, charge in zip(centres, charges):
        before = edges[edges < centre][-1]
        phase = (centre - before) / PERIOD
        value = gamma(phase)
        advance = value * charge / Q_MAX * PERIOD / (2 * np.pi)
        later = nominal > centre
        elapsed = (nominal[later] - centre) / PERIOD
        edges[later] -= advance * (1 - share * rho ** elapsed + 0.8 * np.exp(-4 * elapsed))
        edges[later] -= detune * charge * (nominal[later] - centre)
        true_phases.append(phase)
        true_gamma.append(value)
    return edges, reference, centres, charges, np.array(true_phases), np.array(true_gamma)


# KNOWN ANSWERS

def test_sinusoidal_gamma_recovered():
    edges, reference, centres, charges, phases, gamma = synthesise(sine_gamma)
    shifts = isf.kick_response(edges, reference, centres)
    assert shifts.period == pytest.approx(PERIOD, rel=1e-4)
    assert shifts.ratio == pytest.approx(0.7, abs=0.005)
    assert shifts.phase == pytest.approx(phases, abs=1e-4)
    found = isf.gamma_values(shifts.advance, charges, shifts.period, Q_MAX)
    assert found == pytest.approx(gamma, abs=2e-3 * np.max(np.abs(gamma)))
    isf.check_settled(shifts)


def test_node_isf_of_a_sine_with_its_linearity_kicks():
    edges, reference, centres, charges, _, _ = synthesise(sine_gamma, repeats=kicks.LINEARITY_KICKS)
    shifts = isf.kick_response(edges, reference, centres)
    node, checks = isf.node_isf(shifts, charges, 1e-12, 0.8)
    assert node.q_max_c == pytest.approx(Q_MAX)
    # Gamma is taken as linear between kicks, which trims a sine's rms by the spacing of the kicks
    lines = (2 + math.cos(2 * np.pi / isf.KICKS)) / 3
    assert node.gamma_rms == pytest.approx(math.sqrt(0.2 ** 2 + 1.5 ** 2 / 2 * lines), rel=0.003)
    assert node.gamma_dc == pytest.approx(0.2, abs=0.01)
    assert np.all(np.diff(node.phase) > 0)
    assert node.gamma == pytest.approx(sine_gamma(node.phase), abs=0.01)
    assert checks["linearity"] == pytest.approx([1, 1], abs=0.01)


def test_advance_has_the_sign_of_the_charge_times_gamma():
    edges, reference, centres, charges, _, _ = synthesise(lambda phase: 1.0 + 0 * phase)
    shifts = isf.kick_response(edges, reference, centres)
    assert np.all(np.sign(shifts.advance) == np.sign(charges))
    assert np.all(isf.gamma_values(shifts.advance, charges, shifts.period, Q_MAX) > 0.99)


def test_figures_of_a_sine():
    phase = (np.arange(40) + 0.5) / 40
    rms, dc = isf.isf_figures(phase, sine_gamma(phase))
    assert dc == pytest.approx(0.2, abs=1e-9)
    assert rms == pytest.approx(math.sqrt(0.2 ** 2 + 1.5 ** 2 / 2), rel=5e-3)


def test_figures_of_a_half_cycle_step_on_unequal_phases():
    phase = np.sort(np.concatenate([(np.arange(10) + 0.5) / 20, 0.5 + (np.arange(30) + 0.5) / 60]))
    gamma = np.where(phase < 0.5, 2.0, 0.0)
    rms, dc = isf.isf_figures(phase, gamma)

    # flat at 2 over 0.45 of the cycle, and two ramps of 1/30 between the levels
    assert dc == pytest.approx(2 * (0.45 + 1 / 30), rel=1e-9)
    assert rms == pytest.approx(math.sqrt(4 * (0.45 + 2 / 90)), rel=1e-9)


def test_figures_ignore_sample_order():
    phase = (np.arange(20) + 0.5) / 20
    order = np.random.default_rng(1).permutation(20)
    assert isf.isf_figures(phase[order], sine_gamma(phase)[order]) == pytest.approx(
        isf.isf_figures(phase, sine_gamma(phase)))


def test_linearity_ratios():
    single = np.array([10e-12, -4e-12])
    ratios = isf.check_linearity(single, 2 * single * np.array([1.05, 0.97]))
    assert ratios == pytest.approx([1.05, 0.97])


# BAD INPUTS

def test_too_few_kicks_refused():
    phase = (np.arange(isf.MIN_KICKS - 1) + 0.5) / (isf.MIN_KICKS - 1)
    with pytest.raises(ValueError, match="fewer than"):
        isf.isf_figures(phase, sine_gamma(phase))


def test_kicks_not_covering_the_cycle_refused():
    edges, reference, centres, charges, _, _ = synthesise(sine_gamma, spread=0.6)
    shifts = isf.kick_response(edges, reference, centres)
    with pytest.raises(ValueError, match="uncovered"):
        isf.isf_figures(shifts.phase, isf.gamma_values(shifts.advance, charges, shifts.period, Q_MAX))


def test_slow_settling_refused():
    edges, reference, centres, _, _, _ = synthesise(sine_gamma, rho=0.93, share=1.0)
    with pytest.raises(ValueError, match="not settled"):
        isf.check_settled(isf.kick_response(edges, reference, centres))


def test_drifting_phase_refused():
    """A kick that moves the frequency for good, as one on vref would, never settles."""
    edges, reference, centres, _, _, _ = synthesise(sine_gamma, detune=1e-4 / CHARGE)
    with pytest.raises(ValueError, match="not settled"):
        isf.check_settled(isf.kick_response(edges, reference, centres))


def test_first_window_against_its_fit():
    edges, reference, centres, _, _, _ = synthesise(sine_gamma)
    shifts = isf.kick_response(edges, reference, centres)
    assert shifts.first_read == pytest.approx(shifts.advance[0], rel=0.01)
    shifts.first_read *= 1.2
    with pytest.raises(ValueError, match="first, long window"):
        isf.check_settled(shifts)


@pytest.mark.parametrize("where", ["edges", "reference", "kicks"])
def test_non_finite_values_refused(where):
    edges, reference, centres, _, _, _ = synthesise(sine_gamma)
    {"edges": edges, "reference": reference, "kicks": centres}[where][7] = np.nan
    with pytest.raises(ValueError, match="finite"):
        isf.kick_response(edges, reference, centres)


def test_non_finite_gamma_refused():
    phase = (np.arange(20) + 0.5) / 20
    gamma = sine_gamma(phase)
    gamma[4] = np.nan
    with pytest.raises(ValueError):
        isf.isf_figures(phase, gamma)


def test_record_ending_before_the_last_kick_settles_refused():
    edges, reference, centres, _, _, _ = synthesise(sine_gamma)
    keep = reference < centres[-1] + 2.5 * PERIOD
    with pytest.raises(ValueError, match="settled edges"):
        isf.kick_response(edges[keep], reference[keep], centres)


def test_edges_that_do_not_pair_refused():
    edges, reference, centres, _, _, _ = synthesise(sine_gamma)
    with pytest.raises(ValueError, match="pair"):
        isf.kick_response(edges[1:], reference[:-1], centres)


def test_zero_charge_refused():
    with pytest.raises(ValueError):
        isf.gamma_values([1e-12, 2e-12], [1e-15, 0.0], PERIOD, Q_MAX)


def test_nonlinear_shift_refused():
    with pytest.raises(ValueError, match="not linear"):
        isf.check_linearity([10e-12], [25e-12])


def test_linearity_needs_a_pair_large_enough_to_judge():
    with pytest.raises(ValueError, match="enough to judge"):
        isf.check_linearity([0.1e-12, -0.2e-12], [0.2e-12, -0.4e-12], scale=10e-12, least=2.5e-12)


def test_kick_noise_of_a_known_scatter():
    rng = np.random.default_rng(7)
    phase = np.sort(rng.uniform(0, 1, 400))
    charges = CHARGE * (-1.0) ** np.arange(400)
    advance = sine_gamma(phase) * charges / Q_MAX * PERIOD / (2 * np.pi) + rng.normal(0, 0.3e-12, 400)
    assert isf.kick_noise(phase, advance, charges) == pytest.approx(0.3e-12, rel=0.15)
    assert isf.kick_noise(phase, advance - rng.normal(0, 0.3e-12, 400), charges) > 0.35e-12


def test_linearity_allows_three_times_the_noise_of_a_kick():
    single, double = np.array([10e-12]), np.array([22.5e-12])
    with pytest.raises(ValueError, match="not linear"):
        isf.check_linearity(single, double)
    assert isf.check_linearity(single, double, noise=0.1e-12) == pytest.approx([1.125])


def test_advances_lost_in_numerical_noise_refused():
    edges, reference, centres, charges, _, _ = synthesise(sine_gamma, repeats=kicks.LINEARITY_KICKS)
    isf.node_isf(isf.kick_response(edges, reference, centres), charges, 1e-12, 0.8)
    # numerical errors of the runs come as a step after each kick, not as scatter of single edges
    steps = np.random.default_rng(3).normal(0, 2e-12, len(centres))
    noisy = edges - np.sum(steps[None, :] * (reference[:, None] > centres[None, :]), axis=1)
    with pytest.raises(ValueError, match="numerical noise"):
        isf.node_isf(isf.kick_response(noisy, reference, centres), charges, 1e-12, 0.8)


# THRESHOLD PULSES

def threshold_records(first_edge, rho, settled):
    """Edges with the threshold pulses of the bench's schedule, whose error of one trip moves the edges by
    volts*(first_edge - settled)*rho**m at the m-th edge after it, on top of settled*volts, and half that
    for the comparator on capb."""
    nodes, signs, times, stop, _ = kicks.threshold_schedule(FIRST, PERIOD)
    index = np.arange(int((stop - FIRST) / PERIOD) + 1)
    reference = FIRST + index * PERIOD + 2e-12 * np.sin(0.37 * index)
    edges = reference.copy()
    for time, node, value in zip(times, nodes, signs):
        later = reference > time
        m = np.cumsum(later) - 1
        scale = 1.0 if node == "capa" else 0.5
        edges[later] -= scale * value * (settled + (first_edge - settled) * rho ** m[later])
    return edges, reference, times, signs, nodes


def test_threshold_response_of_a_known_recovery():
    edges, reference, times, volts, nodes = threshold_records(-4e-9, 0.7, 0.05e-9)
    shifts = isf.kick_response(edges, reference, times)
    found = isf.threshold_response(shifts, edges, reference, times, volts, nodes)
    m = np.arange(isf.THRESHOLD_LENGTH)
    expected = 0.05e-9 + (-4e-9 - 0.05e-9) * 0.7 ** m
    assert found["capa"].advance == pytest.approx(expected, abs=1e-13)
    assert found["capb"].advance == pytest.approx(expected / 2, abs=1e-13)
    assert found["capa"].settled == pytest.approx(0.05e-9, abs=1e-13)
    assert found["capa"].ratio == pytest.approx(0.7, abs=0.005)


def test_threshold_response_that_differs_by_sign_refused():
    edges, reference, times, volts, nodes = threshold_records(-4e-9, 0.7, 0.0)
    bent = edges.copy()
    later = reference > times[2]
    bent[later] -= 4e-12 * 0.7 ** (np.cumsum(later)[later] - 1)
    with pytest.raises(ValueError, match="either sign"):
        isf.threshold_response(isf.kick_response(bent, reference, times), bent, reference, times, volts, nodes)


def test_threshold_response_needs_a_voltage_for_every_pulse():
    edges, reference, times, volts, nodes = threshold_records(-4e-9, 0.7, 0.0)
    shifts = isf.kick_response(edges, reference, times)
    with pytest.raises(ValueError, match="non-zero voltage"):
        isf.threshold_response(shifts, edges, reference, times, np.where(np.arange(len(volts)) == 3, 0.0, volts), nodes)
    with pytest.raises(ValueError):
        isf.threshold_response(shifts, edges, reference, times, volts[:-1], nodes)


def test_threshold_source_in_series_with_one_comparator():
    text = ".subckt osc_core vref vdd vss\nXcomp_a capa vc ib en resetb vdd vss comparator\n" \
           "Xcomp_b capb vc ib en setb vdd vss comparator\nXota vref vint ib en vc vdd vss ota\n.ends osc_core\n"
    pulsed = kicks.threshold_netlist(text, {"capa": "PWL(0 0 1n 1m)"})
    assert "Xcomp_a capa vthreshold_capa ib" in pulsed
    assert "Xcomp_b capb vc ib" in pulsed
    assert "Xota vref vint ib en vc" in pulsed
    assert "Vthreshold_capa vthreshold_capa vc PWL(0 0 1n 1m)\n.ends" in pulsed
    with pytest.raises(ValueError, match="xcomp_b"):
        kicks.threshold_netlist(text.replace("capb vc", "capb vref"), {"capb": "PWL(0 0)"})
    with pytest.raises(ValueError, match="osc_core"):
        kicks.threshold_netlist("* extracted, flat\nM1 capa vc 0 0 nmos\n", {"capa": "PWL(0 0)"})


# NUMERICAL FLOOR

def test_floor_of_two_runs_with_no_charge():
    # each breakpoint leaves a step of 0.4 ps rms on the second run's phase
    _, reference, centres, _, _, _ = synthesise(sine_gamma)
    steps = np.random.default_rng(5).normal(0, 0.4e-12, len(centres))
    other = reference - np.sum(steps[None, :] * (reference[:, None] > centres[None, :]), axis=1)
    assert isf.numerical_floor(other, reference, centres) == pytest.approx(np.sqrt(np.mean(steps ** 2)), rel=0.02)
    # against a shorter run, over the kicks that it covers
    short = other[:60]
    inside = centres < reference[59] - (isf.FAST + 1.5) * PERIOD
    assert isf.numerical_floor(short, reference, centres) == pytest.approx(np.sqrt(np.mean(steps[inside] ** 2)),
                                                                           rel=0.02)
    with pytest.raises(ValueError, match="same edges"):
        isf.numerical_floor(reference, reference.copy(), centres)


def test_kicks_under_ten_times_the_floor_refused():
    edges, reference, centres, charges, _, _ = synthesise(sine_gamma, repeats=kicks.LINEARITY_KICKS)
    shifts = isf.kick_response(edges, reference, centres)
    scale = isf.kick_scale(shifts)
    isf.node_isf(shifts, charges, 1e-12, 0.8, floor=scale / 12)
    with pytest.raises(ValueError, match="two runs with no charge"):
        isf.node_isf(shifts, charges, 1e-12, 0.8, floor=scale / 8)


def test_threshold_source_on_the_pair_of_an_extracted_comparator():
    text = ".subckt osc_core vref vdd vss\nX7 xcomp_a_tail vc xcomp_a_d2 vss nmos w=4u\n" \
           "X8 xcomp_b_d2 vc xcomp_b_tail vss nmos w=4u\nX9 vc xota_o1 vdd vdd pmos w=6u\n.ends osc_core\n"
    pulsed = kicks.threshold_netlist(text, {"capb": "PWL(0 0)"})
    assert "X8 xcomp_b_d2 vthreshold_capb xcomp_b_tail vss" in pulsed
    assert "X7 xcomp_a_tail vc xcomp_a_d2" in pulsed and "X9 vc xota_o1" in pulsed


def test_twin_branch_is_half_a_period_on():
    phase = (np.arange(isf.KICKS) + 0.5) / isf.KICKS
    gamma = sine_gamma(phase)
    rms, dc = isf.isf_figures(phase, gamma)
    own = isf.NodeIsf(phase, gamma, 800e-15, 0.96, 800e-15 * 0.96, rms, dc)
    twin = isf.mirrored(own, 1000e-15, 0.96)
    assert twin.q_max_c == pytest.approx(960e-15)
    assert np.all(np.diff(twin.phase) > 0)
    assert twin.gamma == pytest.approx(1.25 * sine_gamma(twin.phase - 0.5))
    assert (twin.gamma_rms, twin.gamma_dc) == pytest.approx(isf.isf_figures(twin.phase, twin.gamma))
    assert twin.gamma_rms == pytest.approx(1.25 * rms)
