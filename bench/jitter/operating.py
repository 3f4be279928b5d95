from pathlib import Path

import numpy as np

from spice.core import ALPHA0, F_OUT, START_UP, deck, read_state, reading, schedule
from spice.measure import crossings
from spice.ngspice import column, read_raw, simulate

NODES = ("capa", "capb", "vint", "vc")          # the nodes that carry an ISF
CYCLE_PROBES = {"capa": "xosc.capa", "capb": "xosc.capb", "vint": "xosc.vint", "vc": "xosc.vc",
                "vosc": "xosc.vosc", "phi": "phi", "phib": "phib", "vref": "vref"}
CYCLE_POINTS = 200          # samples of the settled cycle

# OPERATING POINT
BAND_SETTLE = 25e-9         # a band's frequency to about 1 %, enough to choose it
BAND_READ = 30e-9           # two periods or more of code 7
VREF_SETTLE = 50e-9         # the inner loop's step response within 0.05 % after a few mV of vref
VREF_READ = 30e-9
FREQ_TOLERANCE = 1e-3
GAIN_GUESS = 2.8            # |df/dvref| over f at alpha 0.5, per volt
MOST_VREF_RUNS = 4

# RUNS FROM THE SETTLED STATE
# Every run from the settled state takes the same most time step, since the step moves the period by
# parts in 10^4 and the kicks are placed from the period of the first run. At 50 ps the phase walks by
# picoseconds between runs.
STEP = 20e-12
# At reltol=1e-4 a kicked run and its reference fall into periods that differ by up to 6e-5 for tens of periods
# (0.3 ps a period) and back, which the fit of vc's small settled advance took for a decay of 0.925 a period. At
# 1e-5 vc recovers by the inner loop's 0.7 a period, as the other nodes do, at 1.5 times the CPU time.
TOLERANCE = "reltol=1e-5"


# CHAINED RUNS

class Runner:
    """Chained runs of the core, each from the state in which the last one ended."""

    def __init__(self, corner, folder):
        self.corner, self.folder = corner, Path(folder)
        self.state, self.count = None, 0

    def run(self, band, vref, length, read, probes=("phi",)):
        self.count += 1
        first = self.state is None
        length += START_UP if first else 0
        folder = self.folder / f"run{self.count:02d}"
        simulate(deck(self.corner, [(band, vref)], schedule([length]), list(probes), state=self.state,
                      state_at=length - 100e-12), folder, "core")
        names, data = read_raw(folder / "run.raw")
        self.state = read_state(folder / "state.ic")
        frequency, _ = reading(data[:, 0], column(names, data, "phi"), self.corner.vdd / 2, length - read, length,
                               least_edges=3)
        return frequency


STATES = {}                 # settled state by corner folder, band and vref


def _key(corner, band, vref_v):
    return str(corner.folder), band, round(vref_v, 7)


def operating_point(corner):
    """(band, vref_v, frequency_hz) of the 200 MHz point: the band that the logic's search keeps at
    vref = ALPHA0 * VDD, then vref by secant steps until the frequency is within FREQ_TOLERANCE."""
    runner = Runner(corner, corner.folder / "isf_operating")
    vref = ALPHA0 * corner.vdd

    # BAND SEARCH
    found = {}
    band = 0
    for bit in (4, 2, 1):
        found[band | bit] = runner.run(band | bit, vref, BAND_SETTLE + BAND_READ, BAND_READ)
        if found[band | bit] >= F_OUT:
            band |= bit
    if band < 7:
        for code in (band, band + 1):
            if code not in found:
                found[code] = runner.run(code, vref, BAND_SETTLE + BAND_READ, BAND_READ)
        if abs(found[band + 1] - F_OUT) < abs(found[band] - F_OUT):
            band += 1
    print(f"# band search at {vref:.4f} V: " + ", ".join(f"code {code} {freq / 1e6:.2f} MHz"
                                                         for code, freq in sorted(found.items())), flush=True)

    # VREF SEARCH
    points = []
    for _ in range(MOST_VREF_RUNS):
        frequency = runner.run(band, vref, VREF_SETTLE + VREF_READ, VREF_READ)
        points.append((vref, frequency))
        print(f"# vref {vref:.5f} V: {frequency / 1e6:.4f} MHz", flush=True)
        if abs(frequency / F_OUT - 1) <= FREQ_TOLERANCE:
            STATES[_key(corner, band, vref)] = runner.state
            return band, vref, frequency
        if len(points) == 1:
            vref -= (F_OUT - frequency) / (GAIN_GUESS * frequency)
        else:
            (v1, f1), (v2, f2) = points[-2:]
            vref = v2 + (F_OUT - f2) * (v2 - v1) / (f2 - f1)
    raise ValueError(f"vref search missed {F_OUT / 1e6:g} MHz within {MOST_VREF_RUNS} runs")


def settled_state(corner, band, vref_v, folder):
    """The settled state at band and vref_v, from operating_point or from a start-up run of its own."""
    key = _key(corner, band, vref_v)
    if key not in STATES:
        runner = Runner(corner, Path(folder) / "start")
        runner.run(band, vref_v, VREF_SETTLE + VREF_READ, VREF_READ)
        STATES[key] = runner.state
    return STATES[key]


# SHORT RUNS

def short_run(corner, band, vref_v, folder, periods, lines=()):
    state = settled_state(corner, band, vref_v, folder)
    length = periods / F_OUT
    simulate(deck(corner, [(band, vref_v)], schedule([length]), list(CYCLE_PROBES.values()), state=state,
                  extra=[*lines, f".options {TOLERANCE}"], max_step=STEP), folder, "cycle")
    names, data = read_raw(Path(folder) / "run.raw")
    edges = crossings(data[:, 0], column(names, data, "phi"), corner.vdd / 2, band=0.1 * corner.vdd)
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} rising edges of phi in {periods} periods")
    return names, data, edges


def one_cycle(names, data, start, stop):
    phase = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    times = start + phase * (stop - start)
    return phase, {name: np.interp(times, data[:, 0], column(names, data, probe))
                   for name, probe in CYCLE_PROBES.items()}


def cycle(corner, band, vref_v, folder):
    """One settled cycle of the unkicked core from phi's rising crossing of VDD/2, on a phase axis of
    CYCLE_POINTS, with the voltages of CYCLE_PROBES."""
    folder = Path(folder) / "cycle"
    names, data, edges = short_run(corner, band, vref_v, folder, 4)
    return one_cycle(names, data, edges[-2], edges[-1])

