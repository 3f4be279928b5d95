import pytest

from bench.supply import range as regulated_range
from bench.supply.setting import F_OUT, WINDOW, alpha_of_x, near, search_code, second_alpha, vref_for
from model.oscillator import steady_x

RAIL = 1.08


def curve(vref, rc=1.3e-9, delay=0.4e-9):
    """A core whose half-period is x RC plus a fixed delay."""
    return 1 / (2 * (steady_x(vref / RAIL) * rc + delay))


# BAND SEARCH

def test_highest_code_that_reaches():
    assert search_code({0: 243e6, 1: 197e6, 2: 164e6, 3: 142e6}) == 0
    assert search_code({0: 260e6, 1: 215e6, 2: 201e6, 3: 170e6}) == 2
    assert search_code({0: 260e6, 1: 200e6, 2: 180e6}) == 1


def test_no_code_reaches():
    assert search_code({0: 179e6, 1: 145e6, 2: 122e6, 3: 106e6}) == 0


def test_second_point_on_the_side_of_the_target():
    assert second_alpha(215e6) == WINDOW[1]
    assert second_alpha(179e6) == WINDOW[0]


@pytest.mark.parametrize("frequencies", [
    {0: 260e6, 1: 230e6, 2: 210e6},         # the last code run still reaches
    {0: 260e6, 2: 190e6},                   # a gap
    {0: 260e6, 1: 190e6, 2: 205e6, 3: 150e6},   # not monotonic
])
def test_search_refused(frequencies):
    with pytest.raises(ValueError):
        search_code(frequencies)


# VREF FOR 200 MHZ

def test_alpha_of_x_inverts_steady_x():
    for alpha in (0.42, 0.5, 0.58):
        assert alpha_of_x(steady_x(alpha)) == pytest.approx(alpha, abs=1e-12)


def test_vref_on_a_delayed_curve():
    points = [(alpha * RAIL, curve(alpha * RAIL)) for alpha in (0.5, 0.58)]
    vref = vref_for(points, RAIL)
    assert curve(vref) == pytest.approx(F_OUT, rel=1e-9)
    assert 0.5 * RAIL < vref < 0.58 * RAIL
    slow = [(alpha * RAIL, curve(alpha * RAIL, rc=1.6e-9)) for alpha in (0.42, 0.5)]
    vref = vref_for(slow, RAIL)
    assert curve(vref, rc=1.6e-9) == pytest.approx(F_OUT, rel=1e-9)
    assert 0.42 * RAIL < vref < 0.5 * RAIL


def test_vref_takes_the_nearest_points():
    far = (0.42 * RAIL, 1.2 * F_OUT)        # off the curve, and farthest from the target
    points = [far] + [(alpha * RAIL, curve(alpha * RAIL)) for alpha in (0.5, 0.58)]
    assert curve(vref_for(points, RAIL)) == pytest.approx(F_OUT, rel=1e-9)


def test_vref_refused_on_a_rising_curve():
    with pytest.raises(ValueError):
        vref_for([(0.5 * RAIL, 190e6), (0.56 * RAIL, 210e6)], RAIL)
    with pytest.raises(ValueError):
        vref_for([(0.5 * RAIL, 190e6)], RAIL)


def test_near():
    assert near(200.19e6)
    assert not near(200.21e6)
    assert not near(199.79e6)


# REGULATED RANGE

def test_range_figures():
    fast = {"code": 0, "freq": 251e6, "tail_vds": 0.131}
    slow = {"code": 7, "freq": 88e6, "tail_vds": 0.4}
    assert regulated_range.figures(fast, slow) == {"fmax_mhz": pytest.approx(251), "fmin_mhz": pytest.approx(88),
                                                   "tail_vds_mv": pytest.approx(131)}


@pytest.mark.parametrize("fast, slow", [
    ({"code": 7, "freq": 251e6}, {"code": 7, "freq": 88e6}),
    ({"code": 0, "freq": 80e6}, {"code": 7, "freq": 88e6}),
])
def test_range_refused(fast, slow):
    with pytest.raises(ValueError):
        regulated_range.figures(fast, slow)
