"""Phase noise of the oscillator from its impulse sensitivity and a noise current."""

import math


def phase_noise_dbc_hz(gamma_rms, current_psd_a2_hz, q_max_c, offset_hz):
    """L(dw) = 10*log10(Gamma_rms^2 * S_i / (2 * q_max^2 * dw^2)), with S_i single-sided (A^2/Hz).

    This is eq. 21 of "A General Theory of Phase Noise in Electrical Oscillators" (A. Hajimiri,
    T. H. Lee) written for a single-sided S_i."""
    values = (gamma_rms, current_psd_a2_hz, q_max_c, offset_hz)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"phase noise needs positive finite inputs, got {values}")
    omega = 2 * math.pi * offset_hz
    return 10 * math.log10(gamma_rms ** 2 * current_psd_a2_hz / (2 * q_max_c ** 2 * omega ** 2))
