import math
import re

import numpy as np

from .noise import power_law_area

SUPPLY_DENSITY_V_RTHZ = 2e-6
SUPPLY_BAND_HZ = (10e3, 25e6)
POINTS_PER_DECADE = 40
TONE_COUNT = 3
MODES = ("regulated", "bypass")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TONE_LINE = re.compile(rf"^# tone ({NUMBER}) MHz: ({NUMBER}) ps/mV, phase ({NUMBER}) deg", re.M)
WORST_LINE = re.compile(rf"^sensitivity_ps_mv = ({NUMBER})$", re.M)
MODE_LINE = re.compile(r"^# (\w+): the 200 MHz setting is", re.M)
CPU_LINE = re.compile(rf"^# cpu time ({NUMBER}) s$", re.M)


# SUPPLY BENCH LOG

def read_log(text, source="command.log"):
    """Mode, tone frequencies (Hz), sensitivities (s of edge time per V of tone) in rising frequency, and CPU
    seconds of one finished supply bench run."""
    tones = [(float(frequency) * 1e6, float(value) * 1e-9) for frequency, value, _ in TONE_LINE.findall(text)]
    if len(tones) != TONE_COUNT:
        raise ValueError(f"{source}: {len(tones)} tone lines where the supply bench prints {TONE_COUNT}")
    worst, mode, cpu = WORST_LINE.search(text), MODE_LINE.search(text), CPU_LINE.search(text)
    if not worst or not cpu:
        raise ValueError(f"{source}: no sensitivity_ps_mv or no CPU time, so the run did not finish")
    if not mode or mode.group(1) not in MODES:
        raise ValueError(f"{source}: the line naming the mode of the 200 MHz setting is missing")
    tones.sort()
    frequency, value = (np.array(column) for column in zip(*tones))
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise ValueError(f"{source}: the tones must be distinct with a positive finite deviation each")
    # the tone lines carry four digits, the worst line six
    if not math.isclose(value.max() * 1e9, float(worst.group(1)), rel_tol=1e-3):
        raise ValueError(f"{source}: the worst tone, {value.max() * 1e9:.4g} ps/mV, is not sensitivity_ps_mv")
    return mode.group(1), frequency, value, float(cpu.group(1))


# SENSITIVITY BETWEEN AND BEYOND THE TONES

class Sensitivity:
    """Edge time deviation per volt of supply tone, s/V, at any frequency, from the tones."""

    def __init__(self, frequency_hz, seconds_per_v):
        self.frequency = np.asarray(frequency_hz, dtype=float)
        self.value = np.asarray(seconds_per_v, dtype=float)
        if self.frequency.ndim != 1 or self.frequency.shape != self.value.shape or len(self.frequency) < 2:
            raise ValueError("a sensitivity needs two or more tones, each with one value")
        if not (np.all(np.isfinite(self.frequency)) and np.all(np.isfinite(self.value))) \
                or np.any(self.frequency <= 0) or np.any(np.diff(self.frequency) <= 0) or np.any(self.value <= 0):
            raise ValueError("the tones must rise in frequency and have positive finite sensitivities")

    def __call__(self, frequency_hz):
        f = np.asarray(frequency_hz, dtype=float)
        inside = np.exp(np.interp(np.log(f), np.log(self.frequency), np.log(self.value)))
        # Outside the tones the frequency pushing (Hz/V) is held at that of the nearest tone. The measured pushing
        # falls towards dc in both modes, as the integrator holds the branch mean at vref and the regulator's
        # rejection grows, so below the lowest tone, where much of the jitter in lock arises, this overstates it.
        below = self.value[0] * self.frequency[0] / f
        above = self.value[-1] * self.frequency[-1] / f
        return np.where(f < self.frequency[0], below, np.where(f > self.frequency[-1], above, inside))


# NOISE DENSITIES

def white(density_v_rthz=SUPPLY_DENSITY_V_RTHZ):
    if not (math.isfinite(density_v_rthz) and density_v_rthz >= 0):
        raise ValueError(f"a white density of {density_v_rthz} V/sqrt(Hz)")
    return lambda frequency_hz: np.full(np.shape(frequency_hz), float(density_v_rthz))


def tabulated(frequency_hz, density_v_rthz):
    """A density from a .noise run, log-log between its points. Below the run it rises as flicker
    (sqrt of 1/f), and above it it stays at its last value."""
    f = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density_v_rthz, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or len(f) < 2:
        raise ValueError("a noise density needs two or more points on one axis")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))) or np.any(f <= 0) or np.any(np.diff(f) <= 0) \
            or np.any(density <= 0):
        raise ValueError("a noise density needs a rising positive axis and positive finite values")

    def at(target_hz):
        target = np.asarray(target_hz, dtype=float)
        inside = np.exp(np.interp(np.log(target), np.log(f), np.log(density)))
        return np.where(target < f[0], density[0] * np.sqrt(f[0] / target), inside)

    return at


def rms_v(density, band=SUPPLY_BAND_HZ, per_decade=POINTS_PER_DECADE):
    grid = offsets(band, per_decade)
    return math.sqrt(power_law_area(grid, density(grid) ** 2))


# JITTER IN LOCK

def offsets(band=SUPPLY_BAND_HZ, per_decade=POINTS_PER_DECADE):
    low, high = band
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ValueError(f"the band {low} to {high} Hz is empty")
    return np.geomspace(low, high, math.ceil(per_decade * math.log10(high / low)) + 1)


def jitter_s(sensitivity, density, open_loop=None, band=SUPPLY_BAND_HZ, per_decade=POINTS_PER_DECADE):
    """rms edge time of the output in lock, sqrt of the integral of s^2 S_v |1/(1 + G)|^2 over the band, with the
    density in V/sqrt(Hz) and G the loop's open-loop gain (none for the open loop)."""
    grid = offsets(band, per_decade)
    s, v = np.asarray(sensitivity(grid), dtype=float), np.asarray(density(grid), dtype=float)
    if s.shape != grid.shape or v.shape != grid.shape or not (np.all(np.isfinite(s)) and np.all(np.isfinite(v))):
        raise ValueError("the sensitivity or the density is not a finite value at every offset")
    shaping = np.ones(len(grid)) if open_loop is None else np.abs(1 / (1 + open_loop(grid))) ** 2
    return math.sqrt(power_law_area(grid, s ** 2 * v ** 2 * shaping))


def root_sum_square(*values):
    return math.sqrt(sum(value ** 2 for value in values))
