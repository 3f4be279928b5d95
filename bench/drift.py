import os
import sys

from spice import measure
from spice.core import ALPHA0, NEIGHBOURS, deck, read_state, schedule
from spice.corner import Corner
from spice.ngspice import column, cpu_seconds, read_raw, simulate

SEARCH = 700e-9             # start-up and the previous code; nbias is within 2 uV of its end by 0.8 us at ss_hot
WAIT = 8 / 25e6             # the search's own wait of 8 reference cycles from the band change to its count
SPAN = 2e-6
WINDOW = 100e-9             # at each end of the span, cut to whole periods

# NUMERICS
# The windows run at tight tolerances. At the project's reltol of 3e-4 the period moves by parts in 10^4 when the
# pattern of time steps changes, which is as much as the limit. The rest of the run only carries the slow nodes
# (bias, plates) from one window to the next. It runs at reltol 1e-3 and a truncation limit so loose that the
# largest step sets the pace, about 3 % fast at ff_cold code 0, for 0.6 to 0.75 of the CPU time of trtol 20 at code 0.
# The integrator takes up that error by a factor 0.42 a period at code 7 and 0.77 at code 0, so each window
# follows 32 periods at the search's rate or 200 ns of tight steps, whichever is shorter. At code 0 both windows
# then start some 5 ppm fast, and that error cancels in the drift.
TIGHT = (".options klu reltol=1e-4 trtol=1", 200e-12)
LOOSE = (".options klu reltol=1e-3 trtol=100", 100e-12)   # at 200 ps ff_cold code 0 stopped on its step
RESETTLE_PERIODS = 32
RESETTLE_MOST = 200e-9


def window_frequency(time, wave, level, start, stop):
    """Frequency over whole periods from the rising crossings of level inside (start, stop). Fewer than three
    crossings raise."""
    if not stop > start:
        raise ValueError(f"the window from {start * 1e9:g} to {stop * 1e9:g} ns is empty")
    edges = measure.crossings(time, wave, level)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise ValueError(f"{len(inside)} rising edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def drift_pct(first, last):
    """Change of the last frequency over the first, in percent."""
    if not (first > 0 and last > 0):
        raise ValueError(f"frequencies {first!r} and {last!r} are not both positive")
    return 100 * (last / first - 1)


def resettle_time(rate):
    """Length of the tight run ahead of a window, for a core at rate."""
    if not rate > 0:
        raise ValueError(f"no resettling time for a rate of {rate!r}")
    return min(RESETTLE_PERIODS / rate, RESETTLE_MOST)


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


def run(corner, name, points, lengths, numerics, state=None, keep=True):
    """One run of the core through points, from state or from the off state. It returns the time and clk_out,
    and with keep the state at its end, which is the last time point."""
    options, step = numerics
    spans = schedule(lengths)
    end = spans[-1][1]
    # The analysis reaches a little past end. A run that keeps its state halts at the first step past end and
    # writes it there.
    spans[-1] = (spans[-1][0], end + 4 * step)
    folder = corner.folder / "drift" / name
    simulate(deck(corner, points, spans, ["clk_out"], NEIGHBOURS, state=state, extra=[options], max_step=step,
                  state_at=end if keep else None), folder, name)
    names, data = read_raw(folder / "run.raw")
    time = data[:, 0]
    if time[-1] < end * (1 - 1e-9):
        raise ValueError(f"run {name} ended at {time[-1] * 1e9:.1f} ns, before {end * 1e9:.1f} ns")
    return time, column(names, data, "clk_out"), read_state(folder / "state.ic") if keep else None


def span_drift(corner, code, previous):
    """Frequency at the start and at the end of the span at code after previous, at vref ALPHA0 * VDD."""
    vref = ALPHA0 * corner.vdd
    level = corner.vdd / 2
    before, after = (previous, vref), (code, vref)

    # SEARCH AND BAND CHANGE
    time, clock, state = run(corner, "search", [before, after], [SEARCH, WAIT - RESETTLE_MOST], LOOSE)
    rate = window_frequency(time, clock, level, time[-1] - WINDOW, time[-1])
    elapsed = time[-1] - SEARCH
    resettle = resettle_time(rate)
    if WAIT - resettle > elapsed + WINDOW / 100:
        time, _, state = run(corner, "lead", [after], [WAIT - resettle - elapsed], LOOSE, state)
        elapsed += time[-1]

    # FIRST WINDOW
    time, clock, state = run(corner, "first", [after], [WAIT - elapsed + WINDOW], TIGHT, state)
    first = window_frequency(time, clock, level, time[-1] - WINDOW, time[-1])
    elapsed += time[-1]

    # MIDDLE OF THE SPAN
    time, clock, state = run(corner, "middle", [after], [WAIT + SPAN - WINDOW - resettle - elapsed], LOOSE, state)
    elapsed += time[-1]

    # LAST WINDOW
    rest = WAIT + SPAN - elapsed
    time, clock, _ = run(corner, "last", [after], [rest], TIGHT, state, keep=False)
    last = window_frequency(time, clock, level, rest - WINDOW, rest)
    return first, last


def main():
    corner = Corner.from_environment()
    code = code_from_environment()
    # The search's last step before this code
    previous = code ^ 1
    first, last = span_drift(corner, code, previous)
    change = drift_pct(first, last)
    print(f"drift_pct = {abs(change):.6g}")
    print(f"# code {code} after code {previous} at vref {ALPHA0 * corner.vdd:.4f} V: {first / 1e6:.6f} MHz at the "
          f"start, {last / 1e6:.6f} MHz at the end of {SPAN * 1e6:g} us ({change:+.6f} %)")
    print(f"# cpu time {cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
