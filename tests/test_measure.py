import math

import numpy as np
import pytest

from model.edges import phase_errors
from spice.measure import crossings, mean_power, spur_dbc, worst_abs

F_REF = 25e6
F_OUT = 200e6


def pm_clock_edges(beta, cycles, start=3e-9, angle=0.4):
    """Rising edges of a 200 MHz clock phase-modulated at 25 MHz with peak beta, over whole reference cycles."""
    index = np.arange(cycles * round(F_OUT / F_REF) + 1)
    phase = beta * np.sin(2 * np.pi * F_REF * index / F_OUT + angle)
    return start + index / F_OUT + phase / (2 * np.pi * F_OUT)


# CROSSINGS

def test_crossings_ramp():
    time = np.arange(11.0)
    assert crossings(time, 2 * time, 5.0) == pytest.approx([2.5])
    assert len(crossings(time, 2 * time, 5.0, rising=False)) == 0
    assert crossings(time, 20 - 2 * time, 5.0, rising=False) == pytest.approx([7.5])


def test_crossings_sine():
    period = 5e-9
    time = np.linspace(0, 3 * period, 3001)
    value = np.sin(2 * np.pi * time / period)
    rising = crossings(time, value, 0.5)
    falling = crossings(time, value, 0.5, rising=False)
    cycle = np.arange(3) * period
    assert rising == pytest.approx(cycle + period / 12, abs=1e-4 * period)
    assert falling == pytest.approx(cycle + 5 * period / 12, abs=1e-4 * period)


def test_crossings_sample_on_level_counted_once():
    assert crossings([0, 1, 2, 3], [0, 1, 2, 3], 1.0) == pytest.approx([1.0])


def test_crossings_touch_is_no_edge():
    time = np.arange(7.0)
    value = np.array([0, 1, 0, 0.5, 1.5, 2, 0])
    assert crossings(time, value, 1.0) == pytest.approx([3.5])
    assert crossings(time, value, 1.0, rising=False) == pytest.approx([5.5])


def test_crossings_ringing_inside_band():
    time = np.arange(8.0)
    value = np.array([0, 0.55, 0.45, 0.58, 0.42, 1.2, 1.1, 1.2])
    assert len(crossings(time, value, 0.5)) == 3
    assert crossings(time, value, 0.5, band=0.1) == pytest.approx([4 + 0.08 / 0.78])


@pytest.mark.parametrize("band", [-0.1, math.nan])
def test_crossings_bad_band(band):
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.arange(3.0), 1.0, band=band)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
    ([0, 1, 2], [0, math.nan, 2]),
    ([0, math.inf, 2], [0, 1, 2]),
])
def test_crossings_bad_input(time, value):
    with pytest.raises(ValueError):
        crossings(time, value, 0.5)


# PHASE ERROR

def test_phase_errors_lagging_divider_is_positive():
    ref = np.arange(10) * 40e-9
    assert phase_errors(ref, ref + 200e-12, 40e-9) == pytest.approx(np.full(10, 200e-12), abs=1e-15)


def test_phase_errors_reference_step():
    period = 40e-9
    ref = np.arange(10) * period
    ref[5:] += 1e-9
    div = np.arange(10) * period + 30e-12
    expected = [30e-12] * 5 + [30e-12 - 1e-9] * 5
    assert phase_errors(ref, div, period) == pytest.approx(expected, abs=1e-15)


def test_phase_errors_picks_nearest_edge():
    period = 40e-9
    ref = np.array([40e-9, 80e-9])
    div = np.array([0.0, 39e-9, 81.5e-9, 120e-9])
    assert phase_errors(ref, div, period) == pytest.approx([-1e-9, 1.5e-9], abs=1e-15)


def test_phase_errors_missing_divider_edge():
    ref = np.arange(10) * 40e-9
    div = np.delete(ref + 100e-12, 4)
    with pytest.raises(ValueError, match="0 divider edges"):
        phase_errors(ref, div, 40e-9)


@pytest.mark.parametrize("extra", [41.5e-9, 58e-9, 62e-9, 375e-9])
def test_phase_errors_extra_divider_edge(extra):
    ref = np.arange(10) * 40e-9
    div = np.sort(np.append(ref + 100e-12, extra))
    with pytest.raises(ValueError, match="2 divider edges"):
        phase_errors(ref, div, 40e-9)


def test_phase_errors_edges_outside_the_record_ignored():
    ref = 100e-9 + np.arange(5) * 40e-9
    div = np.concatenate([[10e-9, 40e-9], ref - 50e-12, [330e-9]])
    assert phase_errors(ref, div, 40e-9) == pytest.approx(np.full(5, -50e-12), abs=1e-15)


def test_phase_errors_reference_edges_too_close():
    with pytest.raises(ValueError, match="period apart"):
        phase_errors([0.0, 10e-9], [5e-9, 100e-9], 40e-9)


@pytest.mark.parametrize("ref, div, period", [
    ([], [0.0], 40e-9),
    ([0.0], [], 40e-9),
    ([0.0, math.nan], [0.0, 40e-9], 40e-9),
    ([40e-9, 0.0], [0.0, 40e-9], 40e-9),
    ([0.0], [0.0], 0.0),
])
def test_phase_errors_bad_input(ref, div, period):
    with pytest.raises(ValueError):
        phase_errors(ref, div, period)


# WORST PICK

@pytest.mark.parametrize("values, worst", [
    ([5.0, 1.0, -2.0], 5.0),
    ([1.0, -2.0, 5.0], 5.0),
    ([-7.0, 3.0, 2.0], 7.0),
    ([2.0, 3.0, -7.0], 7.0),
])
def test_worst_abs(values, worst):
    assert worst_abs(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.nan, 1.0]])
def test_worst_abs_bad_input(values):
    with pytest.raises(ValueError):
        worst_abs(values)


# SPUR

@pytest.mark.parametrize("cycles", [2, 16])
@pytest.mark.parametrize("beta, level", [(0.01, -46.0), (0.02, -40.0)])
def test_spur_known_modulation(beta, level, cycles):
    assert spur_dbc(pm_clock_edges(beta, cycles), F_REF, F_OUT) == pytest.approx(level, abs=0.1)


def test_spur_clean_clock_is_low():
    assert spur_dbc(pm_clock_edges(0.0, 16), F_REF, F_OUT) < -150


def test_spur_ignores_frequency_offset():
    edges = pm_clock_edges(0.01, 16)
    stretched = edges[0] + (edges - edges[0]) * (1 + 1e-4)
    assert spur_dbc(stretched, F_REF, F_OUT) == pytest.approx(-46.0, abs=0.1)


@pytest.mark.parametrize("edges", [
    pm_clock_edges(0.01, 16)[:-1],
    pm_clock_edges(0.01, 1),
    np.where(np.arange(129) == 60, math.nan, pm_clock_edges(0.01, 16)),
    pm_clock_edges(0.01, 16)[[0, 2, 1] + list(range(3, 129))],
    np.delete(pm_clock_edges(0.01, 16), 60),
])
def test_spur_bad_input(edges):
    with pytest.raises(ValueError):
        spur_dbc(edges, F_REF, F_OUT)


def test_spur_wrong_output_frequency():
    with pytest.raises(ValueError, match="output periods"):
        spur_dbc(pm_clock_edges(0.01, 16), F_REF, 100e6)


# POWER

def test_mean_power_constant():
    time = np.linspace(0, 1e-6, 11)
    assert mean_power(time, np.full(11, 1e-3), 1.2, 0.2e-6, 0.8e-6) == pytest.approx(1.2e-3)


def test_mean_power_ramp_between_samples():
    time = np.array([0.0, 1e-6])
    current = np.array([0.0, 2e-3])
    assert mean_power(time, current, 1.2, 0.25e-6, 0.75e-6) == pytest.approx(1.2e-3)
    assert mean_power(time, current, 1.2, 0.5e-6, 1e-6) == pytest.approx(1.8e-3)


def test_mean_power_square_current():
    time = np.array([0, 1, 1.000001, 2, 2.000001, 3, 3.000001, 4]) * 1e-9
    current = np.array([4, 4, 0, 0, 4, 4, 0, 0]) * 1e-3
    assert mean_power(time, current, 1.2, 0.0, 4e-9) == pytest.approx(2.4e-3, rel=1e-5)


def test_mean_power_clustered_samples():
    # 8 mA for the first 1 ns of every 10 ns, with 101 samples on each pulse and 10 off it, as a
    # simulator clusters its steps at edges; a plain mean of the samples would give about 8.8 mW
    pulse = np.linspace(0, 1e-9, 101)
    period = np.concatenate([pulse, [1.001e-9], np.arange(2, 10) * 1e-9, [9.999e-9]])
    level = np.concatenate([np.full(101, 8e-3), np.zeros(10)])
    time = np.concatenate([period + k * 10e-9 for k in range(4)])
    current = np.concatenate([level] * 4)
    assert mean_power(time, current, 1.2, 0.0, 39.999e-9) == pytest.approx(0.96e-3, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_mean_power_bad_window(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="window"):
        mean_power(time, np.ones(11), 1.2, start, stop)


def test_mean_power_bad_current():
    with pytest.raises(ValueError):
        mean_power([0, 1e-9, 2e-9], [1e-3, math.nan, 1e-3], 1.2, 0, 2e-9)
