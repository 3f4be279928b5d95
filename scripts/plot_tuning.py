import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(top, output):
    tables = sorted(Path(top).glob("**/osc/*/tuning.csv")) or sorted(Path(top).glob("**/tuning.csv"))
    if not tables:
        raise SystemExit(f"no tuning.csv under {top}")
    figure, axes = plt.subplots(figsize=(7, 4.5))
    styles = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}
    for table in tables:
        corner = next((name for name in styles if name in str(table)), "?")
        data = np.genfromtxt(table, delimiter=",", names=True)
        for code in range(8):
            rows = data[data["code"] == code]
            axes.plot(rows["alpha"], rows["freq_hz"] / 1e6, styles.get(corner, "-"), color=f"C{code}",
                      label=f"code {code}" if corner == "tt" else None)
    axes.axhline(100, color="grey", linewidth=0.8)
    axes.axhline(200, color="grey", linewidth=0.8)
    axes.set_xlabel("vref / VDD")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Tuning curves, schematic: tt solid, ss_hot dashed, ff_cold dotted")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output} from {len(tables)} runs")


if __name__ == "__main__":
    main(*sys.argv[1:3])
