import math

import numpy as np


def phase_noise_dbc_hz(gamma_rms, current_psd_a2_hz, q_max_c, offset_hz):
    """L(dw) = 10*log10(Gamma_rms^2 * S_i / (2 * q_max^2 * dw^2)), with S_i single-sided (A^2/Hz).

    This is eq. 21 of "A General Theory of Phase Noise in Electrical Oscillators" (A. Hajimiri,
    T. H. Lee) written for a single-sided S_i."""
    values = (gamma_rms, current_psd_a2_hz, q_max_c, offset_hz)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"phase noise needs positive finite inputs, got {values}")
    omega = 2 * math.pi * offset_hz
    return 10 * math.log10(gamma_rms ** 2 * current_psd_a2_hz / (2 * q_max_c ** 2 * omega ** 2))


def power_law_area(frequency_hz, density):
    """Integral of a density over frequency, exact where it follows a power law between samples.

    Segments that touch a zero are taken as straight lines."""
    f, y = np.asarray(frequency_hz, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != y.shape or len(f) < 2 or not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise ValueError("an area needs two or more finite samples on one axis")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(y < 0):
        raise ValueError("an area needs a rising positive frequency axis and a density of zero or more")
    total = 0.0
    for f1, f2, y1, y2 in zip(f[:-1], f[1:], y[:-1], y[1:]):
        if y1 == 0 or y2 == 0:
            total += (y1 + y2) / 2 * (f2 - f1)
            continue
        ratio = math.log(f2 / f1)
        slope = math.log(y2 / y1) / ratio + 1
        total += y1 * f1 * (ratio if abs(slope) < 1e-9 else math.expm1(slope * ratio) / slope)
    return total
