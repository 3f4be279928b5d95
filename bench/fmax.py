import sys

from spice.core import MOST_DRIFT, NEIGHBOURS, READ, SETTLE, START_UP, WINDOW, sweep
from spice.corner import Corner
from spice.ngspice import cpu_seconds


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
