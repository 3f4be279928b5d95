"""Drift bench: the core's frequency drift over 2 us at a fixed vref, after a band change, on the core with the schematic bias and buffer."""

import os
import sys

from . import measure
from .core import Corner, column, cpu_seconds, deck, schedule
from .fmax import NEIGHBOURS
from .ngspice import read_raw, simulate
from .osc import ALPHA0, START_UP

BEFORE = 60e-9              # at the code that the band search left, after start-up
WAIT = 100e-9               # from the band change to the first window
SPAN = 2e-6
WINDOW = 250e-9             # at each end of the span, cut to whole periods


def window_drift(time, wave, level, start, stop, window):
    """Frequency over whole periods in the first and in the last window of (start, stop), and the change of the
    last over the first in percent. A window with fewer than three rising edges raises."""
    if not (stop > start and window > 0 and 2 * window <= stop - start):
        raise ValueError(f"windows of {window * 1e9:g} ns do not fit between {start * 1e9:g} and {stop * 1e9:g} ns")
    edges = measure.crossings(time, wave, level)
    frequencies = []
    for low, high in ((start, start + window), (stop - window, stop)):
        inside = edges[(edges >= low) & (edges <= high)]
        if len(inside) < 3:
            raise ValueError(f"{len(inside)} rising edges between {low * 1e9:.1f} and {high * 1e9:.1f} ns")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    first, last = frequencies
    return first, last, 100 * (last / first - 1)


def code_from_environment():
    # signoff writes the value of at as a number, 0.0 for code 0
    text = os.environ.get("SIGNOFF_CODE", "")
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"SIGNOFF_CODE is {text!r}, not a band code") from None
    if value != int(value) or not 0 <= value <= 7:
        raise SystemExit(f"SIGNOFF_CODE {text} is not a code from 0 to 7")
    return int(value)


def main():
    corner = Corner.from_environment()
    code = code_from_environment()
    # The search's last step before this code; from code 7 - code, every plate in its other state, the bias
    # still settles by some 0.01 % in 2 us with or without the plate shorts.
    previous = code ^ 1
    vref = ALPHA0 * corner.vdd

    spans = schedule([START_UP + BEFORE, WAIT + SPAN])
    folder = corner.folder / "drift"
    simulate(deck(corner, [(previous, vref), (code, vref)], spans, ["clk_out"], NEIGHBOURS), folder, "drift")
    names, data = read_raw(folder / "run.raw")
    time = data[:, 0]
    if time[-1] < spans[-1][1] * (1 - 1e-9):
        raise ValueError(f"the run ended at {time[-1] * 1e9:.1f} ns, before {spans[-1][1] * 1e9:.1f} ns")

    start, stop = spans[1][0] + WAIT, spans[1][1]
    first, last, drift = window_drift(time, column(names, data, "clk_out"), corner.vdd / 2, start, stop, WINDOW)
    print(f"drift_pct = {abs(drift):.6g}")
    print(f"# code {code} after code {previous} at vref {vref:.4f} V: {first / 1e6:.5f} MHz at the start, "
          f"{last / 1e6:.5f} MHz at the end of {SPAN * 1e6:g} us ({drift:+.5f} %)")
    print(f"# cpu time {cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
