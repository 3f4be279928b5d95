import math

import numpy as np


def _finite_array(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{label} must be a one-dimensional sequence of finite numbers")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{label} does not increase")
    return array


def phase_errors(ref_edges, div_edges, period):
    """Divided-clock edge minus reference edge, one per reference edge.

    Each reference edge owns the time from half-way to the previous edge to half-way to the next
    (half a period at the two ends), and must hold exactly one divider edge there. A positive error
    means the divided clock lags the reference.
    """
    ref_edges = _finite_array(ref_edges, "reference edges")
    div_edges = _finite_array(div_edges, "divider edges")
    if not (math.isfinite(period) and period > 0):
        raise ValueError("period must be a positive number")
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise ValueError("no reference or no divider edges")
    if np.any(np.diff(ref_edges) < period / 2) or np.any(np.diff(ref_edges) > 3 * period / 2):
        raise ValueError("reference edges are not about one period apart")

    middles = (ref_edges[:-1] + ref_edges[1:]) / 2
    bounds = np.concatenate([[ref_edges[0] - period / 2], middles, [ref_edges[-1] + period / 2]])
    counts = np.diff(np.searchsorted(div_edges, bounds))
    wrong = np.flatnonzero(counts != 1)
    if len(wrong):
        raise ValueError(f"{counts[wrong[0]]} divider edges in the reference cycle of the edge at "
                         f"{ref_edges[wrong[0]]:.6g} s, where exactly one belongs")
    return div_edges[np.searchsorted(div_edges, bounds[:-1])] - ref_edges
