import math

import numpy as np
import pytest

from spice.tones import Tone, checked_edges, fit_tones, sideband_dbc, worst

FREQUENCIES = (1.9e6, 5.3e6, 14.1e6)
AMPLITUDES = (8e-12, 4e-12, 2e-12)
PHASES = (0.3, -1.2, 2.5)
TONE_MV = 5.0


def edge_train(amplitudes=AMPLITUDES, phases=PHASES, frequencies=FREQUENCIES, count=300, start=120e-9,
               period=5e-9, noise=0.2e-12, seed=7):
    """Edges of a clock whose times move by a sum of tones, with a little white timing noise."""
    nominal = start + period * np.arange(count)
    deviation = sum(amplitude * np.sin(2 * np.pi * frequency * nominal + phase)
                    for amplitude, phase, frequency in zip(amplitudes, phases, frequencies))
    return nominal + deviation + np.random.default_rng(seed).normal(0, noise, count)


def angle_gap(first, second):
    return abs((first - second + math.pi) % (2 * math.pi) - math.pi)


def matches(fit, amplitudes, phases=PHASES):
    return all(tone.amplitude == pytest.approx(amplitude, rel=0.02, abs=0) and angle_gap(tone.phase, phase) < 0.05
               for tone, amplitude, phase in zip(fit.tones, amplitudes, phases))


# KNOWN ANSWERS

def test_each_tone_within_two_percent():
    fit = fit_tones(edge_train(), FREQUENCIES)
    for tone, frequency, amplitude, phase in zip(fit.tones, FREQUENCIES, AMPLITUDES, PHASES):
        assert tone.frequency == frequency
        assert tone.amplitude == pytest.approx(amplitude, rel=0.02, abs=0)
        assert angle_gap(tone.phase, phase) < 0.05
    assert fit.period == pytest.approx(5e-9, rel=1e-6, abs=0)
    assert fit.start == pytest.approx(120e-9, rel=0, abs=0.1e-12)
    assert fit.residual < 0.3e-12


def test_sign_of_the_deviation():
    plain = fit_tones(edge_train(phases=(0.0, 0.0, 0.0)), FREQUENCIES)
    inverted = fit_tones(edge_train(phases=(math.pi, math.pi, math.pi)), FREQUENCIES)
    for early, late in zip(plain.tones, inverted.tones):
        assert angle_gap(early.phase, 0.0) < 0.05
        assert angle_gap(late.phase, math.pi) < 0.05


def test_ps_per_mv():
    assert Tone(5.3e6, 7.5e-12, 0.0).ps_per_mv(TONE_MV) == pytest.approx(1.5)


def test_line_alone_reads_no_tone():
    fit = fit_tones(edge_train(amplitudes=(0, 0, 0)), FREQUENCIES)
    assert all(tone.amplitude < 0.1e-12 for tone in fit.tones)


# ERRORS THAT THE FIT MUST SHOW

def test_doubled_amplitude_caught():
    doubled = (AMPLITUDES[0], 2 * AMPLITUDES[1], AMPLITUDES[2])
    fit = fit_tones(edge_train(amplitudes=doubled), FREQUENCIES)
    assert not matches(fit, AMPLITUDES)
    assert matches(fit, doubled)


def test_swapped_tones_caught():
    swapped = (AMPLITUDES[1], AMPLITUDES[0], AMPLITUDES[2])
    fit = fit_tones(edge_train(amplitudes=swapped, phases=(PHASES[1], PHASES[0], PHASES[2])), FREQUENCIES)
    assert not matches(fit, AMPLITUDES)
    assert matches(fit, swapped, (PHASES[1], PHASES[0], PHASES[2]))


# WORST TONE

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    tones = [Tone(1.9e6, 3e-12, 0.0), Tone(5.3e6, 9e-12, 1.0), Tone(14.1e6, 1e-12, -1.0)][::order]
    assert worst(tones, TONE_MV).frequency == 5.3e6
    assert worst(tones, TONE_MV).ps_per_mv(TONE_MV) == pytest.approx(1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two(order):
    tones = [Tone(1.9e6, 2.0e-12, 0.0), Tone(14.1e6, 2.1e-12, 0.0)][::order]
    assert worst(tones, TONE_MV).frequency == 14.1e6


def test_worst_of_none():
    with pytest.raises(ValueError):
        worst([], TONE_MV)


# GARBLED RECORDS

def test_too_few_edges():
    with pytest.raises(ValueError):
        fit_tones(edge_train(count=30), FREQUENCIES)


def test_not_a_number():
    edges = edge_train()
    edges[100] = np.nan
    with pytest.raises(ValueError):
        fit_tones(edges, FREQUENCIES)


def test_times_that_do_not_increase():
    edges = edge_train()
    edges[[40, 41]] = edges[[41, 40]]
    with pytest.raises(ValueError):
        fit_tones(edges, FREQUENCIES)
    with pytest.raises(ValueError):
        fit_tones(edges[::-1], FREQUENCIES)


def test_missed_edge():
    with pytest.raises(ValueError):
        fit_tones(np.delete(edge_train(), 150), FREQUENCIES)


def test_not_a_record():
    with pytest.raises(ValueError):
        checked_edges(edge_train().reshape(2, -1))
    with pytest.raises(ValueError):
        fit_tones(edge_train(), (1.9e6, 1.9e6))


def test_parabola_takes_a_drift_that_the_line_leaves_in_the_slowest_tone():
    edges = edge_train()
    index = np.arange(len(edges))
    drifting = edges + 5e-16 * (index - index.mean()) ** 2     # the period grows by 0.3 ps over the record
    line, parabola = fit_tones(drifting, FREQUENCIES), fit_tones(drifting, FREQUENCIES, order=2)
    assert matches(parabola, AMPLITUDES)
    assert not matches(line, AMPLITUDES)
    with pytest.raises(ValueError):
        fit_tones(edges, FREQUENCIES, order=3)


def test_period_change_of_the_parabola():
    edges = edge_train()
    index = np.arange(len(edges))
    drifting = edges + 5e-16 * (index - index.mean()) ** 2
    assert fit_tones(drifting, FREQUENCIES, order=2).period_change == pytest.approx(2 * 5e-16 * 299, rel=0.01, abs=0)
    assert fit_tones(drifting, FREQUENCIES).period_change == 0


def test_sideband_of_a_known_phase_deviation():
    # 0.02 rad peak at 200 MHz is 15.9 ps of edge movement, and each sideband stands 40 dB down
    assert sideband_dbc(0.02 / (2 * np.pi * 200e6), 200e6) == pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(ValueError):
        sideband_dbc(0.0, 200e6)
