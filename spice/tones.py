import math
from dataclasses import dataclass

import numpy as np

LEAST_EDGES = 50
MOST_PERIOD_SPREAD = 0.25   # a period this far from the median is a missed or extra edge


@dataclass(frozen=True)
class Tone:
    frequency: float        # Hz
    amplitude: float        # s, peak deviation of the edge times
    phase: float            # rad, deviation = amplitude * sin(2 pi frequency t + phase)

    def ps_per_mv(self, tone_mv):
        return self.amplitude * 1e12 / tone_mv


@dataclass(frozen=True)
class Fit:
    start: float            # s, fitted time of the first edge
    period: float           # s, at the middle of the record
    tones: tuple
    residual: float         # s rms
    period_change: float    # s, from the first edge to the last, zero for a line


def checked_edges(edges, least=LEAST_EDGES):
    """Edge times as an array, refused when short, not finite, not increasing or with a missed or extra edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError("the edge times must be a one-dimensional sequence")
    if len(edges) < least:
        raise ValueError(f"{len(edges)} edges, fewer than the {least} that the fit needs")
    if not np.all(np.isfinite(edges)):
        raise ValueError("an edge time is not a finite number")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise ValueError("the edge times do not increase")
    median = np.median(periods)
    spread = np.max(np.abs(periods / median - 1))
    if spread > MOST_PERIOD_SPREAD:
        raise ValueError(f"a period lies {100 * spread:.0f} % from the median, a missed or extra edge")
    return edges


def fit_tones(edges, frequencies, least=LEAST_EDGES, order=1):
    """Least-squares fit of the edge times to a polynomial of the given order in the edge count (a straight line
    by default) plus a sine and a cosine at each frequency, taken at the edge times themselves."""
    edges = checked_edges(edges, least)
    if len(set(frequencies)) != len(frequencies) or not all(frequency > 0 for frequency in frequencies):
        raise ValueError("the tone frequencies must be positive and distinct")
    if order not in (1, 2):
        raise ValueError(f"order {order}: the fit takes a line or a parabola")
    index = np.arange(len(edges), dtype=float)
    centred = index - index.mean()
    columns = [centred ** power for power in range(order + 1)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * edges
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)

    # Offsets from the first edge keep the deviations of a few ps well inside the solver's precision
    offsets = edges - edges[0]
    coefficients, _, rank, _ = np.linalg.lstsq(basis, offsets, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the record is too short to tell the line and the tones apart")
    residual = offsets - basis @ coefficients
    sines, cosines = coefficients[order + 1::2], coefficients[order + 2::2]
    tones = tuple(Tone(frequency, math.hypot(sine, cosine), math.atan2(cosine, sine))
                  for frequency, sine, cosine in zip(frequencies, sines, cosines))
    polynomial = np.polynomial.Polynomial(coefficients[:order + 1])
    slope = polynomial.deriv()
    return Fit(edges[0] + polynomial(-index.mean()), slope(0.0), tones, float(np.sqrt(np.mean(residual ** 2))),
               slope(centred[-1]) - slope(centred[0]))


def worst(tones, tone_mv):
    """The tone with the greatest deviation per mV."""
    tones = list(tones)
    if not tones:
        raise ValueError("no tones")
    values = [tone.ps_per_mv(tone_mv) for tone in tones]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a tone's deviation is not a finite number")
    return tones[int(np.argmax(values))]


def sideband_dbc(amplitude, carrier_hz):
    """Level of each sideband of a carrier whose edges move by amplitude (s peak) in a sine: half the phase
    deviation's peak."""
    if not amplitude > 0:
        raise ValueError(f"a tone of {amplitude} s has no sideband level")
    return 20 * math.log10(math.pi * carrier_hz * amplitude)
