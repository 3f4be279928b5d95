"""Core bench: the fastest band at the top of the tuning window, on the core with the schematic bias and buffer."""

import sys
from pathlib import Path

from spice.core import Corner, cpu_seconds, sweep

from .osc import MOST_DRIFT, READ, SETTLE, START_UP, WINDOW

ROOT = Path(__file__).resolve().parent.parent

# The configuration of the drawn core lists the core alone, so its neighbours come from their schematics
NEIGHBOURS = [ROOT / "ip/bias.spice", ROOT / "ip/out_buffer.spice"]


def main():
    corner = Corner.from_environment()
    point = (0, WINDOW[0] * corner.vdd)
    [row] = sweep(corner, [point], [START_UP + SETTLE + READ], [READ], "core", NEIGHBOURS)
    if abs(row["drift"]) > MOST_DRIFT:
        raise SystemExit(f"the frequency still moves by {100 * row['drift']:.2f} % within its reading")
    print(f"fmax_mhz = {row['freq'] / 1e6:.6g}")
    print(f"# code 0 at vref {point[1]:.4f} V, vc {row['vc_low']:.3f} to {row['vc_high']:.3f} V")
    print(f"# cpu time {cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
