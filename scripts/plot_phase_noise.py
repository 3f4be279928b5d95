import csv
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SHOWN = 7                   # the largest sources by their own jitter; the rest are left off


def run_folder(top):
    found = sorted((path.stat().st_mtime, path.parent) for path in Path(top).glob("**/jitter/tt/phase_noise.csv"))
    if not found:
        raise SystemExit(f"no typical jitter run under {top}")
    return found[-1][1]


def main(top, output):
    folder = run_folder(top)
    with open(folder / "phase_noise.csv") as table:
        rows = list(csv.reader(table))
    names = rows[0][1:]
    values = np.array([[float(value) for value in row] for row in rows[1:]])
    if values.ndim != 2 or values.shape[1] != len(names) + 1 or "total" not in names:
        raise SystemExit(f"{folder / 'phase_noise.csv'} is not a table of offsets, sources and total")
    offset = values[:, 0]
    levels = dict(zip(names, values[:, 1:].T))
    total = levels.pop("total")
    power = {name: np.trapezoid(10 ** (level / 10) * offset, np.log(offset)) for name, level in levels.items()}
    largest = sorted(power, key=power.get, reverse=True)[:SHOWN]

    figure, axes = plt.subplots(figsize=(7, 4.2))
    for name in largest:
        axes.semilogx(offset, levels[name], linewidth=1, label=name)
    axes.semilogx(offset, total, color="black", linewidth=2, label="total")
    top = 10 * math.ceil(total.max() / 10) + 10
    axes.set_ylim(top - 80, top)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Phase noise in lock, 200 MHz, estimate from ISF and .noise\n"
                   f"{(folder / 'run.txt').read_text().strip()}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output} from {folder}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
