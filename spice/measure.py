import math

import numpy as np


# INPUT CHECKS

def _finite_array(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{label} must be a one-dimensional sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds a value that is not a finite number")
    return array


def _increasing(times, label):
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{label} does not increase")


def _waveform(time, value, label):
    """A sampled signal: equal lengths, two samples or more, finite, on an increasing time axis."""
    time, value = _finite_array(time, "time"), _finite_array(value, label)
    if len(time) != len(value):
        raise ValueError(f"time has {len(time)} samples and {label} has {len(value)}")
    if len(time) < 2:
        raise ValueError("fewer than 2 samples")
    _increasing(time, "time")
    return time, value


# EDGES

def crossings(time, value, level, rising=True, band=0.0):
    """Times where value passes through level in one direction, interpolated linearly.

    A pass must go from below level - band to above level + band (the reverse when falling), so a
    waveform that touches the level, or rings inside the band, gives no edge.
    """
    time, value = _waveform(time, value, "value")
    if not math.isfinite(level):
        raise ValueError("level is not a finite number")
    if not (math.isfinite(band) and band >= 0):
        raise ValueError("band must be a finite number, zero or more")

    sign = 1.0 if rising else -1.0
    above = sign * (value - level) > band
    below = sign * (value - level) < -band
    outside = np.flatnonzero(above | below)
    passes = np.flatnonzero(below[outside[:-1]] & above[outside[1:]])
    edges = []
    for start, stop in zip(outside[passes], outside[passes + 1]):
        # last crossing of the level itself between the last sample below and the first above
        segment = sign * (value[start:stop + 1] - level)
        index = start + np.flatnonzero((segment[:-1] < 0) & (segment[1:] >= 0))[-1]
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(edges)


def worst_abs(values):
    """Largest magnitude among values."""
    values = _finite_array(values, "values")
    if len(values) == 0:
        raise ValueError("no values")
    return float(np.max(np.abs(values)))


# SPUR

def spur_dbc(edges, f_ref, f_out):
    """Reference sideband of a clock, in dBc, from its rising edges over whole reference cycles.

    The straight line and the component at f_ref are fitted together, so a short record does not
    leak part of the modulation into the slope.
    """
    edges = _finite_array(edges, "edges")
    if not (f_ref > 0 and f_out > 0):
        raise ValueError("frequencies must be positive")
    if len(edges) < 2:
        raise ValueError("fewer than 2 edges")
    _increasing(edges, "edges")

    edges_per_cycle = f_out / f_ref
    cycles = (edges[-1] - edges[0]) * f_ref
    whole = round(cycles)
    if abs(cycles - whole) > 0.25 / edges_per_cycle:
        raise ValueError(f"edges span {cycles:.4f} reference cycles, not a whole number")
    if whole < 2:
        raise ValueError(f"edges span {whole} reference cycles; at least 2 are needed")
    if len(edges) - 1 != round(whole * edges_per_cycle):
        raise ValueError(f"{len(edges) - 1} output periods over {whole} reference cycles; expected "
                         f"{round(whole * edges_per_cycle)}")

    index = np.arange(len(edges))
    angle = 2 * np.pi * index / edges_per_cycle
    basis = np.column_stack([np.ones_like(angle), index, np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, edges, rcond=None)[0]
    tie_amplitude = math.hypot(coefficients[2], coefficients[3])
    beta = 2 * np.pi * f_out * tie_amplitude
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


# POWER

def mean_power(time, current, vdd, start, stop):
    """Mean of vdd*current over [start, stop], current drawn from the supply taken positive."""
    time, current = _waveform(time, current, "current")
    if not math.isfinite(vdd):
        raise ValueError("vdd is not a finite number")
    if not (start < stop):
        raise ValueError(f"empty window [{start}, {stop}]")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] lies outside the data [{time[0]}, {time[-1]}]")

    inside = (time > start) & (time < stop)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_current = np.concatenate([[np.interp(start, time, current)], current[inside],
                                     [np.interp(stop, time, current)]])
    energy = np.trapezoid(vdd * window_current, window_time)
    return float(energy / (stop - start))
