import math

import numpy as np
import pytest
from scipy.integrate import quad

from bench.jitter import device_noise, placement
from bench.jitter.device_noise import CoreNoise, DeviceNoise, FilterNoise, IntegratorNoise, TripNoise
from bench.jitter.isf import NodeIsf, ThresholdResponse
from bench.jitter.operating import NODES
from bench.jitter.sources import CORE_SOURCES, FILTER_SOURCES, source_names, source_of
from model import jitter, linear
from model.noise import phase_noise_dbc_hz
from model.params import load

TT = "tests/cases/model_tt.toml"
F0 = 200e6


def node_isf(gamma, c_node_f=700e-15, swing_v=0.9, phase=None):
    phase = np.arange(len(gamma)) / len(gamma) if phase is None else phase
    gamma = np.asarray(gamma, dtype=float)
    return NodeIsf(phase, gamma, c_node_f, swing_v, c_node_f * swing_v, float(np.sqrt(np.mean(gamma ** 2))),
                   float(np.mean(gamma)))


def cosine(mean, amplitude, count=64):
    return mean + amplitude * np.cos(2 * np.pi * np.arange(count) / count)


@pytest.fixture(scope="module")
def tt():
    return load(TT)


# INTEGRATION

def open_loop(tt, loop, f):
    """Filter impedance, core phase per volt and open-loop gain at ratio 8, written out from the loop's elements."""
    s = 2j * math.pi * f
    series = tt.cp_f * tt.cz_f / (tt.cp_f + tt.cz_f)
    impedance = (1 + s * tt.rz_ohm * tt.cz_f) / (s * (tt.cp_f + tt.cz_f) * (1 + s * tt.rz_ohm * series))
    core = 2 * math.pi * loop.kvco_hz_v / ((1 + s * loop.inner_s) * s)
    gain = tt.icp_a * tt.pfd_gain_ratio / (2 * math.pi) * impedance * core * np.exp(-s / (2 * tt.f_ref_hz)) / 8
    return impedance, core, gain


def test_rj_of_l_falling_as_one_over_f_squared():
    # L = C/f^2 integrates to C*(1/f1 - 1/f2)
    c = 1e-2
    grid = jitter.offsets()
    expected = math.sqrt(2 * c * (1 / 10e3 - 1 / 12.5e6)) / (2 * math.pi * F0) * 1e12
    assert jitter.rj_ps(grid, 10 * np.log10(c / grid ** 2)) == pytest.approx(expected, rel=1e-3)
    coarse = jitter.offsets(per_decade=jitter.CHECK_PER_DECADE)
    assert jitter.rj_ps(coarse, 10 * np.log10(c / coarse ** 2)) == pytest.approx(expected, rel=5e-3)


def test_rj_of_a_flat_spectrum():
    grid = jitter.offsets((1e4, 1e6))
    expected = math.sqrt(2 * 1e-12 * (1e6 - 1e4)) / (2 * math.pi * F0) * 1e12
    assert jitter.rj_ps(grid, np.full(len(grid), -120.0)) == pytest.approx(expected, rel=1e-9)


def test_white_noise_at_vref_through_the_nominal_loop(tt):
    # 17.7 nV/rtHz at vref, the thermal noise of 19 kOhm, written out against the loop's s-domain form
    density = 17.7e-9 ** 2
    loop = linear.Loop(tt, 8)
    grid = jitter.offsets()
    estimate = jitter.rj_ps(grid, jitter.vref_dbc_hz(loop, grid, np.full(len(grid), density)))

    def phase_density(f):
        impedance, core, gain = open_loop(tt, loop, f)
        return abs(core / (1 + gain)) ** 2 * density

    area = sum(quad(phase_density, low, high, limit=200)[0]
               for low, high in zip(np.geomspace(10e3, 12.5e6, 7)[:-1], np.geomspace(10e3, 12.5e6, 7)[1:]))
    expected = math.sqrt(area) / (2 * math.pi * F0) * 1e12
    assert estimate == pytest.approx(expected, rel=2e-3)
    assert 5 < estimate < 40


class FirstOrderLoop:
    """Kvco/s closed by a loop gain wc/s, for which the jitter of white vref noise has a closed form."""

    def __init__(self, kvco_hz_v, crossover_hz):
        self.kvco_hz_v, self.crossover_hz = kvco_hz_v, crossover_hz

    def core(self, frequency_hz):
        return 2 * math.pi * self.kvco_hz_v / (2j * math.pi * np.asarray(frequency_hz))

    def open_loop(self, frequency_hz):
        return self.crossover_hz / (1j * np.asarray(frequency_hz))


def test_white_noise_at_vref_through_a_first_order_loop():
    kvco, crossover, density = 500e6, 1e6, 1e-16
    low, high = 10e3, 12.5e6
    grid = jitter.offsets()
    estimate = jitter.rj_ps(grid, jitter.vref_dbc_hz(FirstOrderLoop(kvco, crossover), grid, np.full(len(grid), density)))
    area = kvco ** 2 * density / crossover * (math.atan(high / crossover) - math.atan(low / crossover))
    assert estimate == pytest.approx(math.sqrt(area) / (2 * math.pi * F0) * 1e12, rel=1e-3)


def test_white_frequency_noise_of_the_core_through_a_first_order_loop():
    # L_free = S/(2 w^2) high-passed by 1/(1 + wc/s): 2*integral of L = S/(4 pi^2 fc) * (atan(f2/fc) - atan(f1/fc))
    q, density, crossover = 1e-12, 1e-24, 1e6
    gamma = cosine(0.0, 0.5 * math.sqrt(2))
    frequency = np.array([1e3, 1e9])
    weights = np.zeros((len(gamma), len(NODES)))
    weights[:, 0] = gamma / q
    part = jitter.cyclostationary(weights, single_node(np.full((len(gamma), 2), density)), frequency)
    grid = jitter.offsets()
    free = jitter.free_running_dbc_hz(jitter.core_frequency_noise([part], frequency, grid), grid, density, q)
    in_lock = jitter.in_lock_dbc_hz(FirstOrderLoop(500e6, crossover), grid, free)
    s_phidot = 0.25 * density / q ** 2
    area = s_phidot / (4 * math.pi ** 2 * crossover) * (math.atan(12.5e6 / crossover) - math.atan(10e3 / crossover))
    assert jitter.rj_ps(grid, in_lock) == pytest.approx(math.sqrt(area) / (2 * math.pi * F0) * 1e12, rel=1e-3)
    # by hand: 0.25/(4 pi^2 * 1e6) * (1.49097 - 0.01000) = 9.378e-9, sqrt over 2 pi * 200 MHz is 0.0771 ps
    assert jitter.rj_ps(grid, in_lock) == pytest.approx(0.0771, abs=0.0002)


# HAJIMIRI-LEE AND THE CYCLE

def single_node(powers):
    """Cross spectra of a current into capa alone: (phase, frequency, node, node)."""
    powers = np.asarray(powers, dtype=float)
    cross = np.zeros(powers.shape + (len(NODES), len(NODES)))
    cross[..., 0, 0] = powers
    return cross


def test_white_noise_on_one_node_is_hajimiri_lee():
    q, gamma, density = 1e-12, cosine(0.0, 0.5 * math.sqrt(2)), 1e-24
    frequency = np.array([1e3, 1e9])
    weights = np.zeros((len(gamma), len(NODES)))
    weights[:, 0] = gamma / q
    part = jitter.cyclostationary(weights, single_node(np.full((len(gamma), 2), density)), frequency)
    offset = np.array([1e6])
    noise = jitter.core_frequency_noise([part], frequency, offset)
    level = jitter.free_running_dbc_hz(noise, offset, density, q)
    assert level[0] == pytest.approx(phase_noise_dbc_hz(0.5, density, q, 1e6), abs=1e-6)
    assert level[0] == pytest.approx(-145.0, abs=0.05)


def test_cyclostationary_weighting_of_a_known_isf_and_noise():
    # Gamma = g0 + g1*cos, S_i = S0*(1 + m*cos)^2 with flicker S0*(1 + fc/f)
    g0, g1, m, s0, fc, q = 0.1, 0.4, 0.6, 2e-24, 1e6, 0.5e-12
    count = 256
    phase = np.arange(count) / count
    gamma = g0 + g1 * np.cos(2 * np.pi * phase)
    shape = (1 + m * np.cos(2 * np.pi * phase)) ** 2
    frequency = np.geomspace(1e3, 1e9, 19)
    powers = s0 * np.outer(shape, 1 + fc / frequency)
    weights = np.zeros((count, len(NODES)))
    weights[:, 0] = gamma / q
    part = jitter.cyclostationary(weights, single_node(powers), frequency, carrier_hz=1e9)

    mean_product = g0 + g1 * m / 2
    mean_square = g0 ** 2 + (g1 + g0 * m) ** 2 / 2 + 3 * g1 ** 2 * m ** 2 / 8 + g0 * g1 * m
    white = s0 * (1 + fc / 1e9) / q ** 2
    assert part.white == pytest.approx(white * mean_square, rel=1e-9)
    assert part.baseband == pytest.approx(s0 * (1 + fc / frequency) * mean_product ** 2 / q ** 2, rel=1e-9)

    offset = np.array([1e4, 1e5])
    noise = jitter.core_frequency_noise([part], frequency, offset, carrier_hz=1e9)
    expected = white * (mean_square - mean_product ** 2) + s0 * (1 + fc / offset) * mean_product ** 2 / q ** 2
    assert noise == pytest.approx(expected, rel=1e-6)


def test_a_source_between_two_nodes_adds_coherently():
    # +i into capa and -i into vint, as R1 with its transmission gate on
    density, count = 1e-24, 32
    frequency = np.array([1e3, 1e9])
    cross = np.zeros((count, 2, len(NODES), len(NODES)))
    a, b = NODES.index("capa"), NODES.index("vint")
    cross[..., a, a] = cross[..., b, b] = density
    cross[..., a, b] = cross[..., b, a] = -density
    weights = np.zeros((count, len(NODES)))
    weights[:, a], weights[:, b] = 3e11, 1e11
    part = jitter.cyclostationary(weights, cross, frequency)
    assert part.white == pytest.approx((3e11 - 1e11) ** 2 * density, rel=1e-12)
    assert part.baseband == pytest.approx(np.full(2, (3e11 - 1e11) ** 2 * density), rel=1e-12)
    weights[:, b] = -1e11
    assert jitter.cyclostationary(weights, cross, frequency).white == pytest.approx((4e11) ** 2 * density, rel=1e-12)


def r1_flicker(direction, thermal=1e-24, flicker=3e-24):
    """Baseband of a device between capa and vint, as R1 with its gate on, whose flicker follows its current."""
    count = len(direction)
    frequency = np.array([1e3, 1e9])
    a, b = NODES.index("capa"), NODES.index("vint")
    cross, parts = np.zeros((count, 2, len(NODES), len(NODES))), np.zeros((count, 2, len(NODES), len(NODES)))
    for part, density in ((cross, thermal + flicker), (parts, flicker)):
        part[..., a, a] = part[..., b, b] = density
        part[..., a, b] = part[..., b, a] = -density
    weights = np.zeros((count, len(NODES)))
    weights[:, a], weights[:, b] = 3e11, 1e11
    turn = np.ones((count, len(NODES)))
    turn[:, b], turn[:, a] = direction, -np.asarray(direction)
    return jitter.cyclostationary(weights, cross, frequency, flicker=parts, direction=turn).baseband[0]


def test_flicker_follows_the_signed_current():
    # (w_capa - w_vint)^2 * (thermal + flicker * mean(direction)^2)
    scale = (3e11 - 1e11) ** 2
    assert r1_flicker(np.ones(16)) == pytest.approx(scale * 4e-24, rel=1e-12)
    assert r1_flicker(np.array([1.0, -1.0] * 8)) == pytest.approx(scale * 1e-24, rel=1e-12)
    assert r1_flicker(np.array([1.0, 1.0, 1.0, -1.0] * 4)) == pytest.approx(scale * (1e-24 + 3e-24 / 4), rel=1e-12)
    assert r1_flicker(-np.array([1.0, 1.0, 1.0, -1.0] * 4)) == pytest.approx(scale * (1e-24 + 3e-24 / 4), rel=1e-12)


def test_flicker_above_its_total_refused():
    with pytest.raises(ValueError, match="exceeds"):
        r1_flicker(np.ones(8), thermal=-2e-24, flicker=3e-24)


def test_reversing_sources_turn_with_the_current_through_r1():
    direction = np.array([1.0, 1.0, -1.0, -1.0])
    core = CoreNoise(np.arange(4) / 4, np.array([1e3, 1e9]), [], np.zeros((0, 4, 2, 4, 4)), np.zeros((0, 4, 2, 4, 4)),
                     direction)
    turn = jitter.bias_direction(core, "R1", NODES)
    assert list(turn[:, NODES.index("vint")]) == list(direction)
    assert list(turn[:, NODES.index("capa")]) == list(-direction)
    assert np.all(jitter.bias_direction(core, "branch rppd", NODES) == 1)
    core.direction = np.array([1.0, 0.5, -1.0, -1.0])
    with pytest.raises(ValueError, match="direction"):
        jitter.bias_direction(core, "R1", NODES)


def test_isf_weights_interpolate_over_the_period():
    isf = {node: node_isf(cosine(0.0, 1.0, 8)) for node in NODES}
    weights = jitter.isf_weights(isf, np.array([0.0, 0.9375]), NODES)
    q = isf["capa"].q_max_c
    assert weights[0, 0] == pytest.approx(1 / q)
    # halfway between the last point (0.875) and the first (1.0)
    assert weights[1, 0] == pytest.approx((math.cos(2 * math.pi * 0.875) + 1) / 2 / q)


def threshold(node, advance, settled, period=1 / F0):
    return ThresholdResponse(node, period, np.asarray(advance, dtype=float), settled, 0.7)


def test_threshold_error_that_stays_is_white_frequency_noise():
    # h = A for good: L = (2*pi*f0*A)^2 * f0 * var / w^2, and f0^2*S_v/2 in place of f0*var for flicker
    settled, variance, flicker = -3e-9, (0.2e-3) ** 2, 1e-12
    frequency = np.array([1e3, 1e9])
    offset = np.array([1e5, 1e6])
    trip = TripNoise("capa", 0.4, 0.84, 45.0, variance, frequency, np.full(2, flicker))
    level = jitter.threshold_dbc_hz(trip, threshold("capa", np.full(50, settled), settled), offset)
    omega = 2 * math.pi * offset
    expected = (2 * math.pi * F0 * settled) ** 2 * (F0 * variance + F0 ** 2 * flicker / 2) / omega ** 2
    assert 10 ** (level / 10) == pytest.approx(expected, rel=1e-3)


def test_threshold_error_that_the_integrator_cancels_is_white_phase_noise():
    # h = b*rho^m and nothing left: below the recovery's corner L = (2*pi*f0)^2 * T * var * (b/(1 - rho))^2
    first, rho, variance = -3e-9, 0.7, (0.2e-3) ** 2
    trip = TripNoise("capb", 0.9, 0.84, 45.0, variance, np.array([1e3, 1e9]), np.zeros(2))
    response = threshold("capb", first * rho ** np.arange(200), 0.0)
    level = jitter.threshold_dbc_hz(trip, response, np.array([1e4]))
    expected = (2 * math.pi * F0) ** 2 * variance / F0 * (first / (1 - rho)) ** 2
    assert 10 ** (level[0] / 10) == pytest.approx(expected, rel=1e-4)
    # at the Nyquist rate of the trips the sum alternates: b/(1 + rho)
    level = jitter.threshold_dbc_hz(trip, response, np.array([F0 / 2]))
    assert 10 ** (level[0] / 10) == pytest.approx((2 * math.pi * F0) ** 2 * variance / F0 * (first / (1 + rho)) ** 2,
                                                 rel=1e-4)


def test_threshold_response_of_the_other_comparator_refused():
    trip = TripNoise("capa", 0.4, 0.84, 45.0, 1e-8, np.array([1e3, 1e9]), np.zeros(2))
    with pytest.raises(ValueError, match="capb"):
        jitter.threshold_dbc_hz(trip, threshold("capb", np.zeros(10), 0.0), np.array([1e6]))
    with pytest.raises(ValueError, match="not finite"):
        jitter.threshold_dbc_hz(trip, threshold("capa", [1e-9, math.nan], 0.0), np.array([1e6]))


def test_trip_figures_band_limit_the_output_noise():
    # white output noise behind one pole, with flicker below 100 kHz
    frequency = np.geomspace(1e3, 1e11, 41)
    corner, white, flicker_corner, gain = 1e9, 1e-12, 1e5, 40.0
    output = white * (1 + flicker_corner / frequency) / (1 + (frequency / corner) ** 2)
    trip = device_noise.trip_figures("capa", 0.4, 0.84, frequency, output, output / gain ** 2)
    assert trip.gain == pytest.approx(gain)
    assert trip.white_v2 == pytest.approx(white * math.pi / 2 * corner / gain ** 2, rel=0.02)
    low = frequency < 1e5
    assert trip.flicker_v2_hz[low] == pytest.approx(white * flicker_corner / frequency[low] / gain ** 2, rel=0.02)


def test_trip_figures_refuse_bad_noise():
    frequency = np.geomspace(1e3, 1e11, 41)
    output = np.full(len(frequency), 1e-12)
    for bad in (-1e-12, math.nan):
        garbled = output.copy()
        garbled[7] = bad
        with pytest.raises(ValueError):
            device_noise.trip_figures("capa", 0.4, 0.84, frequency, garbled, output / 1600)


# THE WHOLE ESTIMATE

def synthetic_noise(filter_devices=("n.xpump.xmsource.nsg13_lv_pmos", "r.xfilter.xrz.nr1")):
    frequency = np.geomspace(1e3, 1e9, 19)
    devices = ["n.xosc.xbranch_a.xr.nr1", "n.xosc.xbranch_b.xps.nsg13_lv_pmos", "n.xosc.xr1.nr1",
               "n.xosc.xota.xmb.nsg13_lv_nmos", "n.xbias.xcore_n1.nsg13_lv_nmos", "n.xosc.xcomp_a.xm1.nsg13_lv_nmos"]
    cross = np.zeros((len(devices), 8, len(frequency), len(NODES), len(NODES)))
    cross[0, ..., 0, 0] = 4e-24
    cross[1, ..., 1, 1] = 1e-24
    cross[2, ..., 2, 2] = cross[2, ..., 0, 0] = 6e-25
    cross[2, ..., 0, 2] = cross[2, ..., 2, 0] = -6e-25
    cross[3, ..., 3, 3] = 1e-23
    cross[4, ..., 3, 3] = 1e-24
    cross[5, ..., 3, 3] = 1e-26
    core = CoreNoise(np.arange(8) / 8, frequency, devices, cross, np.zeros_like(cross), np.array([1.0, -1.0] * 4))
    integrator = IntegratorNoise(frequency, devices, np.full((len(devices), len(frequency)), 1e-16),
                                 np.full(len(frequency), 12e-3), 0.75)
    trips = [TripNoise(node, at, 0.84, 45.0, 4e-8, frequency, np.zeros(len(frequency)))
             for node, at in (("capa", 0.41), ("capb", 0.91))]
    on = np.full((len(filter_devices), len(frequency)), 2e-24)
    return DeviceNoise(core, integrator, trips, FilterNoise(frequency, list(filter_devices), on, on / 10))


def full_estimate(params, isf, noise, thresholds, grid):
    return jitter.estimate(params, isf, noise, thresholds, grid, NODES, source_names(noise.core.devices, CORE_SOURCES),
                           source_names(noise.filter.devices, FILTER_SOURCES))


def synthetic_thresholds():
    return {node: threshold(node, -3e-9 * 0.7 ** np.arange(100), 0.0) for node in ("capa", "capb")}


def synthetic_isf():
    return dict(capa=node_isf(cosine(0.05, 0.3)), capb=node_isf(cosine(0.05, -0.3)),
                vint=node_isf(cosine(2.0, 0.5), 550e-15, 0.09), vc=node_isf(cosine(0.0, 0.2), 600e-15, 0.08))


def test_estimate_gives_every_source_and_a_finite_total(tt):
    grid = jitter.offsets()
    loop, duty, sources = full_estimate(tt, synthetic_isf(), synthetic_noise(), synthetic_thresholds(), grid)
    names = {source.name for source in sources}
    assert set(jitter.REQUIRED) <= names
    assert duty == pytest.approx(tt.pfd_reset_s * tt.f_ref_hz)
    total = jitter.rj_ps(grid, jitter.total_dbc_hz(sources))
    shares = [jitter.rj_ps(grid, source.in_lock_dbc_hz) ** 2 for source in sources]
    assert math.isfinite(total) and total > 0
    assert sum(shares) == pytest.approx(total ** 2, rel=1e-4)


def test_synthetic_total_against_the_loop_written_out(tt):
    # One white source at capa and Rz's white current, every other source silent. By hand:
    # S_phidot = 4e-20 * (0.05^2 + 0.3^2/2) / (630 fC)^2 = 4787 rad^2/s^2/Hz, and Rz's 2e-24 A^2/Hz at vref
    # through Z(s); both through the loop written out from its parts.
    noise = synthetic_noise()
    noise.core.cross[0] *= 1e4
    noise.core.cross[1:] = 0.0
    noise.integrator.vref_v2_hz[:] = 0.0
    noise.filter.on_a2_hz[0] = noise.filter.off_a2_hz[0] = 0.0
    noise.filter.on_a2_hz[1] = noise.filter.off_a2_hz[1] = 2e-24
    for trip in noise.trips:
        trip.white_v2 = 0.0
    grid = jitter.offsets()
    _, _, sources = full_estimate(tt, synthetic_isf(), noise, synthetic_thresholds(), grid)
    estimate = jitter.rj_ps(grid, jitter.total_dbc_hz(sources))

    loop = linear.Loop(tt, 8)
    s_phidot = 4e-20 * (0.05 ** 2 + 0.3 ** 2 / 2) / (700e-15 * 0.9) ** 2
    assert s_phidot == pytest.approx(4787, rel=1e-3)

    def level(f):
        impedance, core, gain = open_loop(tt, loop, f)
        free = s_phidot / (2 * (2 * math.pi * f) ** 2) + abs(core * impedance) ** 2 * 2e-24 / 2
        return free / abs(1 + gain) ** 2

    edges = np.geomspace(10e3, 12.5e6, 7)
    area = sum(quad(level, low, high, limit=200)[0] for low, high in zip(edges[:-1], edges[1:]))
    assert estimate == pytest.approx(math.sqrt(2 * area) / (2 * math.pi * F0) * 1e12, rel=2e-3)
    assert estimate == pytest.approx(16.10, abs=0.02)


def test_missing_sources_fail(tt):
    grid = jitter.offsets(per_decade=10)
    with pytest.raises(ValueError, match="Rz"):
        full_estimate(tt, synthetic_isf(), synthetic_noise(filter_devices=("n.xpump.xmsource.nsg13_lv_pmos",)),
                        synthetic_thresholds(), grid)
    isf = synthetic_isf()
    del isf["vint"]
    with pytest.raises(ValueError, match="vint"):
        full_estimate(tt, isf, synthetic_noise(), synthetic_thresholds(), grid)
    noise = synthetic_noise()
    noise.trips = noise.trips[:1]
    with pytest.raises(ValueError, match="comparator"):
        full_estimate(tt, synthetic_isf(), noise, synthetic_thresholds(), grid)
    thresholds = synthetic_thresholds()
    del thresholds["capb"]
    with pytest.raises(ValueError, match="threshold"):
        full_estimate(tt, synthetic_isf(), synthetic_noise(), thresholds, grid)


def test_source_names_must_match_the_devices(tt):
    noise = synthetic_noise()
    names = source_names(noise.core.devices, CORE_SOURCES)
    with pytest.raises(ValueError, match="source names"):
        jitter.estimate(tt, synthetic_isf(), noise, synthetic_thresholds(), jitter.offsets(per_decade=10), NODES,
                        names[:-1], source_names(noise.filter.devices, FILTER_SOURCES))


# BAD INPUTS

@pytest.mark.parametrize("bad", [-1e-24, math.nan, math.inf])
def test_bad_densities_fail(tt, bad):
    grid = jitter.offsets(per_decade=10)
    noise = synthetic_noise()
    noise.core.cross[0, 3, 5, 0, 0] = bad
    with pytest.raises(ValueError):
        full_estimate(tt, synthetic_isf(), noise, synthetic_thresholds(), grid)
    noise = synthetic_noise()
    noise.filter.on_a2_hz[1, 4] = bad
    with pytest.raises(ValueError):
        full_estimate(tt, synthetic_isf(), noise, synthetic_thresholds(), grid)
    with pytest.raises(ValueError):
        jitter.vref_dbc_hz(linear.Loop(tt, 8), grid, np.where(grid > 1e5, bad, 1e-16))


@pytest.mark.parametrize("span", [(1e6, 1e6), (12.5e6, 10e3), (0.0, 1e6), (1e4, math.inf)])
def test_an_empty_band_fails(span):
    with pytest.raises(ValueError):
        jitter.offsets(span)


def test_garbled_integration_inputs_fail():
    grid = jitter.offsets()
    with pytest.raises(ValueError):
        jitter.rj_ps(grid[:1], [-100.0])
    with pytest.raises(ValueError):
        jitter.rj_ps(grid[::-1], np.full(len(grid), -100.0))
    with pytest.raises(ValueError):
        jitter.rj_ps(grid, np.full(len(grid) - 1, -100.0))
    with pytest.raises(ValueError):
        jitter.rj_ps(grid, np.where(grid > 1e6, math.nan, -100.0))


def test_bad_isf_fails():
    isf = synthetic_isf()
    isf["vc"].gamma[3] = math.nan
    with pytest.raises(ValueError):
        jitter.isf_weights(isf, np.arange(8) / 8, NODES)
    isf = synthetic_isf()
    isf["capa"].q_max_c = 0.0
    with pytest.raises(ValueError):
        jitter.isf_weights(isf, np.arange(8) / 8, NODES)


# DEVICE NOISE RUNS

def write_noise_raw(path, names, data, plotname="Noise Spectral Density Curves - (V^2 or A^2)/Hz"):
    header = [f"Title: * test", f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage^2-density" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(data, dtype="<f8").tobytes())


def test_noise_runs_give_each_device_total(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_n.xosc.xr1.nr1", "onoise_n.xosc.xr1.nr1_body 1/f noise",
             "onoise_n.xosc.xr1.nr1_body thermal noise", "onoise_n.xosc.xr1_b.nr1", "onoise_spectrum"]
    data = [[1e3, 4.0, 3.0, 1.0, 2.0, 5.0, 8.0], [1e6, 2.0, 2.0, 0.0, 2.0, 1.0, 3.0]]
    write_noise_raw(tmp_path / "n.raw", names, data)
    frequency, totals, spectrum = device_noise.read_noise(tmp_path / "n.raw")
    assert list(frequency) == [1e3, 1e6]
    assert sorted(totals) == ["n.xosc.xr1.nr1", "n.xosc.xr1_b.nr1"]
    assert list(totals["n.xosc.xr1.nr1"]) == [3.0, 2.0]
    assert list(spectrum["onoise_spectrum"]) == [8.0, 3.0]


def test_noise_runs_give_each_device_flicker(tmp_path):
    # PSP writes two parts named flicker, r3_cmc one named body 1/f noise
    names = ["frequency", "onoise_n.xosc.xm1.nsg13_lv_nmos", "onoise_n.xosc.xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xosc.xm1.nsg13_lv_nmos_flicker", "onoise_n.xosc.xm1.nsg13_lv_nmos_idid",
             "onoise_n.xosc.xr1.nr1", "onoise_n.xosc.xr1.nr1_body 1/f noise", "onoise_n.xosc.xr1.nr1_body thermal noise",
             "onoise_spectrum"]
    data = [[1e3, 10.0, 0.0, 7.0, 3.0, 5.0, 4.0, 1.0, 15.0], [1e6, 4.0, 0.0, 1.0, 3.0, 1.5, 0.5, 1.0, 5.5]]
    write_noise_raw(tmp_path / "n.raw", names, data)
    _, totals, flicker, _ = device_noise.read_noise_parts(tmp_path / "n.raw")
    assert list(flicker["n.xosc.xm1.nsg13_lv_nmos"]) == [7.0, 1.0]
    assert list(flicker["n.xosc.xr1.nr1"]) == [4.0, 0.5]
    assert list(totals["n.xosc.xr1.nr1"]) == [5.0, 1.5]
    data[0][6] = 6.0
    write_noise_raw(tmp_path / "over.raw", names, data)
    with pytest.raises(ValueError, match="exceeds"):
        device_noise.read_noise_parts(tmp_path / "over.raw")


def test_current_through_r1_from_the_cycle():
    phase = np.arange(200) / 200
    waves = {"vosc": 0.6 + 0.3 * np.sin(2 * np.pi * (phase - 0.1)), "vint": np.full(200, 0.6)}
    direction = device_noise.current_direction(phase, waves, np.arange(8) / 8)
    assert list(direction) == [-1, 1, 1, 1, 1, -1, -1, -1]
    with pytest.raises(ValueError, match="one direction"):
        device_noise.current_direction(phase, dict(waves, vint=np.full(200, 0.2)), np.arange(8) / 8)
    with pytest.raises(ValueError, match="vosc"):
        device_noise.current_direction(phase, {"vint": waves["vint"]}, np.arange(8) / 8)


def test_garbled_noise_runs_fail(tmp_path):
    names = ["frequency", "onoise_n.xosc.xr1.nr1", "onoise_spectrum"]
    write_noise_raw(tmp_path / "short.raw", names, [[1e3, 1.0, 1.0], [1e6, 1.0, 1.0]])
    blob = (tmp_path / "short.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(blob[:-8])
    write_noise_raw(tmp_path / "falling.raw", names, [[1e6, 1.0, 1.0], [1e3, 1.0, 1.0]])
    write_noise_raw(tmp_path / "plot.raw", names, [[1e3, 1.0, 1.0], [1e6, 1.0, 1.0]], plotname="Integrated Noise")
    write_noise_raw(tmp_path / "nan.raw", names, [[1e3, math.nan, 1.0], [1e6, 1.0, 1.0]])
    for name in ("short", "falling", "plot", "nan", "absent"):
        with pytest.raises(ValueError):
            device_noise.read_noise(tmp_path / f"{name}.raw")


def test_crossing_phase_of_a_branch_through_vc():
    phase = np.arange(400) / 400
    branch = 0.5 + 0.4 * np.sin(2 * np.pi * (phase - 0.3))
    at = device_noise.crossing_phase(phase, branch, np.full(400, 0.5))
    assert at == pytest.approx(0.3, abs=1e-4)
    # the crossing just before the period's end wraps round
    assert device_noise.crossing_phase(phase, np.roll(branch, -125), np.full(400, 0.5)) == pytest.approx(0.9875, abs=1e-3)
    with pytest.raises(ValueError):
        device_noise.crossing_phase(phase, 0.5 + 0.4 * np.sin(4 * np.pi * phase), np.full(400, 0.5))
    with pytest.raises(ValueError):
        device_noise.crossing_phase(phase, np.full(400, 0.2), np.full(400, 0.5))


def test_cycle_without_a_held_node_fails():
    phase = np.arange(200) / 200
    waves = {name: np.full(200, 0.6) for name in list(device_noise.HELD) + ["vref"]}
    assert device_noise.check_cycle(phase, waves) is not None
    del waves["vint"]
    with pytest.raises(ValueError, match="vint"):
        device_noise.check_cycle(phase, waves)
    waves["vint"] = np.full(199, 0.6)
    with pytest.raises(ValueError):
        device_noise.check_cycle(phase, waves)


@pytest.mark.parametrize("device, source", [
    ("n.xosc.xbranch_a.xr.nr1", "branch rppd"),
    ("n.xosc.xbranch_b.xps.nsg13_lv_pmos", "branch PMOS switch"),
    ("n.xosc.xbranch_a.xnr.nsg13_lv_nmos", "branch reset, bank and drivers"),
    ("n.xosc.xr1.nr1", "R1"),
    ("n.xosc.xota.xmb.nsg13_lv_nmos", "integrator OTA"),
    ("n.xosc.xcomp_b.xm1.nsg13_lv_nmos", "comparator kickback"),
    ("n.xosc.xdiode.nsg13_lv_nmos", "bias"),
    ("n.xbias.xcore_n1.nsg13_lv_nmos", "bias"),
    ("n.xosc.xlatch.xpq1.nsg13_lv_pmos", "other core devices"),
])
def test_devices_go_to_their_sources(device, source):
    assert source_of(device, CORE_SOURCES) == source


def test_filter_devices_go_to_their_sources():
    assert source_of("n.xfilter.xrz.nr1", FILTER_SOURCES) == "Rz"
    assert source_of("n.xpump.xmsink.nsg13_lv_nmos", FILTER_SOURCES) == "pump"


def test_vint_dc_sensitivity_as_a_path_resistance(tt):
    # 20 kOhm at |Kvco| and vref_gain: Gamma_dc = 2*pi*|Kvco|*R*q_max/vref_gain
    loop = linear.Loop(tt, 8)
    q = 17.6e-15
    gamma_dc = 2 * math.pi * loop.kvco_hz_v * 20e3 * q / tt.vref_gain_ratio
    isf = {"vint": node_isf(np.full(20, gamma_dc), 190e-15, q / 190e-15)}
    assert jitter.vint_path_ohm(isf, loop, tt) == pytest.approx(20e3, rel=1e-9)


# CORE SCHEMATIC FOR THE ESTIMATE

def test_core_schematic_added_once(tmp_path):
    from bench.jitter.__main__ import ROOT, with_core_schematic
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "ip/tgate.spice").read_text() + ".subckt bias en ib_cmp ib_ota ib_cp vdd vss\n.ends bias\n")
    combined, view = with_core_schematic(netlist, tmp_path)
    text = combined.read_text()
    names = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert view == "schematic core"
    assert sorted(names) == sorted(set(names))
    assert {"osc_core", "osc_branch", "comparator", "ota_miller", "tgate", "bias"} <= set(names)
    assert ".include" not in text


def test_core_in_netlist_kept(tmp_path):
    from bench.jitter.__main__ import with_core_schematic
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted by Magic\n.subckt osc_core vref vdd vss\n.ends osc_core\n")
    assert with_core_schematic(netlist, tmp_path) == (netlist, "extracted core")
    netlist.write_text(".subckt osc_core vref vdd vss\n.ends osc_core\n")
    assert with_core_schematic(netlist, tmp_path) == (netlist, "schematic")


def test_core_schematic_missing_netlist_fails(tmp_path):
    from bench.jitter.__main__ import with_core_schematic
    with pytest.raises(FileNotFoundError):
        with_core_schematic(tmp_path / "none.spice", tmp_path)


# DRAWN CORE

SCHEMATIC = """
.subckt pair a b g vdd vss
Xn a g b vss sg13_lv_nmos w=8u l=0.5u ng=2
Xp a g b vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends pair
.subckt osc_core vref vint vdd vss
Xtg_a vint mid vref vdd vss pair
Xr1 mid vint vss rppd w=0.5u l=36u b=0
Xc1 vint vss cap_cmim w=10u l=10u
.ends osc_core
"""
DRAWN = """* osc_core, extracted by Magic
.subckt osc_core vref vint vdd vss
X0 mid vref vint vss sg13_lv_nmos w=4u l=0.5u
X1 vint vref mid vss sg13_lv_nmos w=4u l=0.5u
X2 vint vref mid vdd sg13_lv_pmos w=4u l=0.13u
X3 vint mid vss rppd l=36u w=0.5u
X4 vint vss cap_cmim l=10u w=10u
Cw0 vint vss 1e-15
Rfloat0 net_1_2 0 1e15
.ends osc_core
"""


def test_drawn_devices_placed_on_the_schematic():
    places = placement.placement(placement.subcircuits(DRAWN)["osc_core"][1], placement.subcircuits(SCHEMATIC))
    assert places == {"x0": "xtg_a.xn", "x1": "xtg_a.xn", "x2": "xtg_a.xp", "x3": "xr1", "x4": "xc1",
                      "rfloat0": placement.FLOATING}
    assert placement.placed_name("n.xosc.x1.nsg13_lv_nmos", places) == "n.xosc.xtg_a.xn.x1.nsg13_lv_nmos"
    assert placement.placed_name("n.xosc.x3.nr1", places) == "n.xosc.xr1.x3.nr1"
    assert placement.placed_name("n.xbias.xm1.nsg13_lv_nmos", places) == "n.xbias.xm1.nsg13_lv_nmos"
    assert source_of(placement.placed_name("n.xosc.x3.nr1", places), CORE_SOURCES) == "R1"
    with pytest.raises(ValueError, match="no device of the drawn core"):
        placement.placed_name("n.xosc.x9.nsg13_lv_nmos", places)


@pytest.mark.parametrize("change, message", [
    (("X2 vint vref mid vdd", "X2 vint vdd mid vdd"), "match no schematic device"),
    (("X1 vint vref mid vss sg13_lv_nmos w=4u", "X1 vint vref mid vss sg13_lv_nmos w=2u"), "drawn at"),
    (("X3 vint mid vss rppd l=36u", "X3 vint mid vss rppd l=18u"), "drawn at"),
    (("X2 vint vref mid vdd sg13_lv_pmos w=4u l=0.13u\n", ""), "drawn at"),
    (("Rfloat0 net_1_2 0 1e15", "Rfloat0 vint 0 1e15"), "no kit device"),
    (("Cw0", "Rw0"), "no kit device"),
])
def test_drawn_devices_that_cannot_be_placed_fail(change, message):
    drawn = DRAWN.replace(*change)
    assert drawn != DRAWN
    with pytest.raises(ValueError, match=message):
        placement.placement(placement.subcircuits(drawn)["osc_core"][1], placement.subcircuits(SCHEMATIC))


def test_core_view_of_the_schematic_and_of_a_drawn_core(tmp_path):
    from bench.jitter.__main__ import ROOT, with_core_schematic
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias en ib_cmp ib_ota ib_cp vdd vss\n.ends bias\n")
    combined, _ = with_core_schematic(netlist, tmp_path)
    view = placement.core_view(combined)
    assert view.places == {} and view.o1 == "xosc.xota.o1"

    # the schematic's own devices, drawn flat with its nets
    cells = placement.subcircuits(placement.inlined(ROOT / "ip/osc_core.spice", set()))
    lines = [f"X{k} {' '.join(nets)} {model} " + " ".join(f"{key}={value}" for key, value in parameters.items())
             for k, (_, model, nets, parameters) in enumerate(placement.schematic_devices(cells, "osc_core"))]
    ports = " ".join(cells["osc_core"][0])
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(f"* osc_core, extracted by Magic\n.subckt osc_core {ports}\n" + "\n".join(lines) + "\n.ends osc_core\n")
    view = placement.core_view(drawn)
    assert view.o1 == "xosc.xota_o1"
    assert len(view.places) == len(lines) and view.places["x0"] == "xdiode"
    drawn.write_text(drawn.read_text().replace("xota_o1", "xota_first"))
    with pytest.raises(ValueError):
        placement.core_view(drawn)



class Written(Exception):
    """Stops a deck at ngspice, once its text is taken."""


def test_filter_noise_deck_wires_every_port_of_the_cells(tmp_path, monkeypatch):
    from pathlib import Path

    from spice.corner import Corner
    ip = Path(__file__).resolve().parents[1] / "ip"
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ip / name).read_text() for name in ("bias.spice", "pump.spice", "loop_filter.spice")))
    (tmp_path / "header.spice").write_text("* header\n")
    corner = Corner(tmp_path / "header.spice", cells, tmp_path, 1.2, "tt")
    decks = []

    def simulate(text, folder, name):
        decks.append(text)
        raise Written

    monkeypatch.setattr(device_noise, "simulate", simulate)
    with pytest.raises(Written):
        device_noise.filter_noise(corner, 0.6, tmp_path)
    lines = decks[0].splitlines()
    bias = next(line for line in lines if line.lower().startswith("xbias "))
    pump = next(line for line in lines if line.lower().startswith("xpump "))
    assert bias.split()[1:-1] == ["en", "ib_cmp", "ib_ota", "ib_cp", "ib_reg", "vdd", "0"]
    assert pump.split()[1:-1] == ["up", "upb", "dn", "dnb", "cp_en", "preset", "en", "ib_cp", "vref", "vz", "vdd",
                                  "vdd", "0"]
    assert any(line.startswith("Xload_reg ib_reg ib_reg 0 0 ") for line in lines)
