import numpy as np
import pytest

from spice import tuning

VDD = 1.2
WINDOW = np.array([0.42, 0.5, 0.58]) * VDD


def linear(f_centre, gain, vrefs=WINDOW):
    """A falling straight curve through f_centre at 0.6 V with |df/dvref| = gain."""
    return list(vrefs), [f_centre - gain * (vref - 0.6) for vref in vrefs]


def bands(centres, gain_share=2.8):
    return {code: linear(centre, gain_share * centre) for code, centre in enumerate(centres)}


CENTRES = [240e6 * 690 / (690 + 164 * code) for code in range(8)]


def test_gain_falling_curve_is_a_magnitude():
    assert tuning.gain_at(tuning._curve(*linear(200e6, 560e6), "c"), 200e6) == pytest.approx(560e6)


def test_gain_same_points_in_reverse_order():
    vrefs, freqs = linear(200e6, 560e6)
    curve = tuning._curve(vrefs[::-1], freqs[::-1], "c")
    assert tuning.gain_at(curve, 210e6) == pytest.approx(560e6)


def test_gain_of_a_bent_curve_at_its_crossing():
    vrefs = WINDOW
    freqs = 250e6 * np.exp(-2.8 * (vrefs - 0.6))
    crossing = 0.6 - np.log(200 / 250) / 2.8
    assert tuning.gain_at(tuning._curve(vrefs, freqs, "c"), 200e6) == pytest.approx(2.8 * 200e6, rel=0.02)   # three-point quadratic
    assert crossing > vrefs[1]


@pytest.mark.parametrize("freqs", [[200e6, 200e6, 200e6], [150e6, 200e6, 250e6], [250e6, 180e6, 200e6]])
def test_flat_rising_or_bent_back_curves_fail(freqs):
    with pytest.raises(ValueError):
        tuning._curve(WINDOW, freqs, "c")


def test_target_outside_curve_fails():
    with pytest.raises(ValueError):
        tuning.gain_at(tuning._curve(*linear(200e6, 560e6), "c"), 400e6)


def test_missing_band_fails():
    curves = bands(CENTRES)
    del curves[5]
    with pytest.raises(ValueError):
        tuning.overlap_pct(curves)


def test_range_and_overlap_known_answer():
    curves = tuning.checked(bands([300e6, 200e6, 150e6, 120e6, 100e6, 90e6, 80e6, 70e6], gain_share=1.0))
    assert tuning.band_range(curves[0]) == pytest.approx((300e6 - 0.096 * 300e6, 300e6 + 0.096 * 300e6))
    # codes 0 and 1: slow top 219.2, fast bottom 271.2, so a gap of 52 MHz against the narrower 38.4 MHz
    assert tuning.overlap_pct(curves) == pytest.approx(100 * (219.2e6 - 271.2e6) / 38.4e6)


@pytest.mark.parametrize("worst_pair", [0, 6])
def test_overlap_picks_the_least_in_either_place(worst_pair):
    centres = [240e6 * 0.85 ** code for code in range(8)]
    centres[worst_pair + 1] = centres[worst_pair] * 0.75
    for code in range(worst_pair + 2, 8):
        centres[code] = centres[code - 1] * 0.85
    curves = bands(centres)
    every = []
    for code in range(7):
        fast, slow = tuning.band_range(tuning.checked(curves)[code]), tuning.band_range(tuning.checked(curves)[code + 1])
        every.append(100 * (slow[1] - fast[0]) / min(fast[1] - fast[0], slow[1] - slow[0]))
    assert np.argmin(every) == worst_pair
    assert tuning.overlap_pct(curves) == pytest.approx(min(every))


def test_search_then_check_takes_the_nearer_code():
    curves = bands(CENTRES)
    assert tuning.search_code(curves, 200e6, 0.6) == 1     # search stops at code 0 (240), check takes 193.9
    assert tuning.search_code(curves, 225e6, 0.6) == 0     # 240 is nearer than 193.9
    assert tuning.search_code(curves, 150e6, 0.6) == 3     # search 162.7, check takes 149.2
    assert tuning.search_code(curves, 50e6, 0.6) == 7
