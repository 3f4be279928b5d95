import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def run_folder(top):
    found = sorted((path.stat().st_mtime, path.parent) for path in Path(top).glob("**/loop/phase.csv")
                   if path.parent.parent.name == "tt")
    if not found:
        raise SystemExit(f"no typical loop run under {top}")
    return found[-1][1]


def main(top, output):
    folder = run_folder(top)
    phase = np.genfromtxt(folder / "phase.csv", delimiter=",", names=True)
    vref = np.genfromtxt(folder / "vref.csv", delimiter=",", names=True)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    upper.plot(phase["ref_s"] * 1e6, phase["error_ps"], ".-", markersize=3)
    upper.axhline(100, color="grey", linestyle=":")
    upper.axhline(-100, color="grey", linestyle=":")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"Closed loop at tt, 200 MHz, 1 ns reference step\n{(folder / 'run.txt').read_text().strip()}",
                    fontsize=9)
    lower.plot(vref["time_s"] * 1e6, vref["vref_v"] * 1e3)
    lower.set_ylabel("vref (mV)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output} from {folder}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
