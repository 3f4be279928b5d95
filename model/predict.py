from scipy.optimize import brentq

from . import oscillator

ALPHA0 = 0.5


def band_frequency(params, band):
    frequency = oscillator.frequency_hz(params, band, ALPHA0 * params.vdd_v)
    if frequency is None:
        raise ValueError(f"the core does not run at band {band} and alpha0")
    return frequency


def search_band(params, f_out_hz):
    """SEARCH from the MSB keeps a bit while the band is at least f_out, and CHECK keeps the nearer of the
    chosen code and the next slower one."""
    band = 0
    for bit in (4, 2, 1):
        if band_frequency(params, band | bit) >= f_out_hz:
            band |= bit
    if band < 7 and abs(band_frequency(params, band + 1) - f_out_hz) < abs(band_frequency(params, band) - f_out_hz):
        band += 1
    return band


def vref_for(params, band, f_out_hz):
    """vref at which the band gives f_out, inside the range where the core runs."""

    def error(vref):
        state = oscillator.steady_state(params, band, vref)
        if state is None:
            return -f_out_hz
        return 1 / (2 * state[0]) - f_out_hz

    low, high = 0.3 * params.vdd_v, 0.7 * params.vdd_v
    if error(low) * error(high) > 0:
        raise ValueError(f"band {band} cannot reach {f_out_hz / 1e6:.3f} MHz")
    vref = brentq(error, low, high, xtol=1e-9)
    state = oscillator.steady_state(params, band, vref)
    if not oscillator.running(params, state[1]):
        raise ValueError(f"band {band} reaches {f_out_hz / 1e6:.3f} MHz only outside the fitted vc range")
    return vref


def preset(params, f_out_hz):
    band = search_band(params, f_out_hz)
    return band, vref_for(params, band, f_out_hz)
