import numpy as np


def _curve(vrefs, freqs, label):
    vrefs, freqs = np.asarray(vrefs, dtype=float), np.asarray(freqs, dtype=float)
    if vrefs.shape != freqs.shape or vrefs.ndim != 1 or len(vrefs) < 2:
        raise ValueError(f"{label}: needs matching vref and frequency lists of two or more points")
    if not (np.all(np.isfinite(vrefs)) and np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise ValueError(f"{label}: a vref or frequency is not a finite positive number")
    order = np.argsort(vrefs)
    vrefs, freqs = vrefs[order], freqs[order]
    if np.any(np.diff(vrefs) <= 0):
        raise ValueError(f"{label}: two points share a vref")
    if np.any(np.diff(freqs) >= 0):
        raise ValueError(f"{label}: the frequency does not fall monotonically as vref rises")
    return vrefs, freqs


def checked(curves, codes=8):
    """The curves {code: (vrefs, freqs)}, each falling, with every code present."""
    missing = [code for code in range(codes) if code not in curves]
    if missing:
        raise ValueError(f"no tuning curve for code {missing[0]}")
    return {code: _curve(*curves[code], f"code {code}") for code in range(codes)}


def band_range(curve):
    """(lowest, highest) frequency of one code over the tuning window."""
    vrefs, freqs = curve
    return freqs[-1], freqs[0]


def overlap_pct(curves):
    """Least overlap of adjacent codes, as a share of the narrower band. Negative for a gap."""
    curves = checked(curves)
    worst = None
    for code in range(len(curves) - 1):
        fast_low, fast_high = band_range(curves[code])
        slow_low, slow_high = band_range(curves[code + 1])
        if slow_high > fast_high or slow_low > fast_low:
            raise ValueError(f"code {code + 1} is not slower than code {code}")
        narrower = min(fast_high - fast_low, slow_high - slow_low)
        share = 100 * (slow_high - fast_low) / narrower
        worst = share if worst is None else min(worst, share)
    return worst


def search_code(curves, target, alpha_vref):
    """The code that the band search and check keep at the preset vref.

    The search keeps the slowest code that reaches target, and the check then takes the next slower code
    where that comes nearer to target.
    """
    curves = checked(curves)

    def frequency(code):
        return np.interp(alpha_vref, *curves[code])

    code = 0
    for bit in (4, 2, 1):
        if frequency(code | bit) >= target:
            code |= bit
    if code < 7 and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        code += 1
    return code


def gain_at(curve, target):
    """|df/dvref| of one code where it crosses target, from the quadratic through its points."""
    vrefs, freqs = curve
    if not freqs[-1] <= target <= freqs[0]:
        raise ValueError(f"{target / 1e6:g} MHz lies outside the curve's {freqs[-1] / 1e6:g} to {freqs[0] / 1e6:g} MHz")
    fit = np.polyfit(vrefs, freqs, min(2, len(vrefs) - 1))
    roots = [root.real for root in np.roots(np.polysub(fit, [target])) if abs(root.imag) < 1e-12
             and vrefs[0] - 1e-9 <= root.real <= vrefs[-1] + 1e-9]
    if len(roots) != 1:
        raise ValueError("the fitted curve does not cross the target exactly once in the window")
    slope = np.polyval(np.polyder(fit), roots[0])
    if slope >= 0:
        raise ValueError("the fitted curve rises where it crosses the target")
    return abs(slope)
