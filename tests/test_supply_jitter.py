import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from model import linear, supply
from model.params import load

LOG = Path("tests/cases/supply_regulated_tt.log")
TONES = np.array([1.9e6, 5.3e6, 14.1e6])
SIGMA_V = 2e-6 * math.sqrt(25e6 - 10e3)


# SUPPLY BENCH LOG

def test_log_of_the_regulated_run():
    mode, frequency, value, cpu = supply.read_log(LOG.read_text())
    assert mode == "regulated"
    assert frequency == pytest.approx(TONES)
    assert value == pytest.approx([0.9873e-9, 1.481e-9, 0.5702e-9])
    assert cpu == 1010


@pytest.mark.parametrize("garble", [
    lambda text: text.split("# tone 14.1")[0],
    lambda text: text.replace("# tone 5.3 MHz: 1.481", "# tone 5.3 MHz: 1.4.81"),
    lambda text: text.replace("# tone 5.3 MHz: 1.481", "# tone 1.9 MHz: 1.481"),
    lambda text: text.replace("sensitivity_ps_mv = 1.48104", "sensitivity_ps_mv = 2.5"),
    lambda text: text.split("# cpu time")[0],
    lambda text: text.replace("# regulated: the 200 MHz", "# the 200 MHz"),
    lambda text: "",
])
def test_a_garbled_or_short_log_fails(garble):
    with pytest.raises(ValueError):
        supply.read_log(garble(LOG.read_text()))


# SENSITIVITY

def test_interpolation_meets_the_tones():
    values = np.array([0.9873e-9, 1.481e-9, 0.5702e-9])
    sensitivity = supply.Sensitivity(TONES, values)
    assert sensitivity(TONES) == pytest.approx(values, rel=1e-12)
    middle = math.sqrt(TONES[0] * TONES[1])
    assert sensitivity(middle) == pytest.approx(math.sqrt(values[0] * values[1]), rel=1e-12)


def test_pushing_is_held_beyond_the_tones():
    sensitivity = supply.Sensitivity(TONES, [3e-9, 1e-9, 2e-9])
    assert sensitivity(0.19e6) == pytest.approx(30e-9)
    assert sensitivity(28.2e6) == pytest.approx(1e-9)


# JITTER

def test_flat_sensitivity_open_loop_is_s_times_sigma():
    s = 1.5e-9
    jitter = supply.jitter_s(lambda f: np.full(np.shape(f), s), supply.white())
    assert jitter == pytest.approx(s * SIGMA_V, rel=1e-12)
    assert supply.rms_v(supply.white()) == pytest.approx(SIGMA_V, rel=1e-12)


def test_one_over_f_sensitivity_against_its_closed_form():
    # s = k/f integrates to k*density*sqrt(1/f1 - 1/f2)
    k = 1e-9 * 5.3e6
    sensitivity = supply.Sensitivity(TONES, k / TONES)
    expected = k * 2e-6 * math.sqrt(1 / 10e3 - 1 / 25e6)
    assert supply.jitter_s(sensitivity, supply.white()) == pytest.approx(expected, rel=1e-9)


def test_loop_shaping_against_quadrature():
    loop = linear.Loop(load("tests/cases/model_tt.toml"), 8)
    sensitivity = supply.Sensitivity(TONES, [1e-9, 1.5e-9, 0.6e-9])

    def integrand(log_f):
        f = math.exp(log_f)
        return float(sensitivity(f)) ** 2 * 4e-12 * abs(1 / (1 + loop.open_loop(f))) ** 2 * f

    expected = math.sqrt(quad(integrand, math.log(10e3), math.log(25e6), limit=400, points=np.log(TONES))[0])
    jitter = supply.jitter_s(sensitivity, supply.white(), loop.open_loop)
    assert jitter == pytest.approx(expected, rel=2e-3)
    assert jitter < supply.jitter_s(sensitivity, supply.white())


def test_tabulated_density():
    frequency = np.array([1e5, 1e6, 2e7])
    density = supply.tabulated(frequency, [120e-9, 80e-9, 2e-9])
    assert density(frequency) == pytest.approx([120e-9, 80e-9, 2e-9])
    assert density(1e4) == pytest.approx(120e-9 * math.sqrt(10))
    assert density(25e6) == pytest.approx(2e-9)
    with pytest.raises(ValueError):
        supply.tabulated(frequency, [120e-9, 0, 2e-9])
