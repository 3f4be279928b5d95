import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FuncFormatter

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import linear, supply  # noqa: E402
from model.jitter import BAND_HZ, RATIO  # noqa: E402
from model.params import load  # noqa: E402
from spice.ngspice import column, read_raw  # noqa: E402

LOADS = ("light", "full")
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:blue"}
PLOT_HZ = (1e6, 25e6)
MINOR_DIGITS = (2, 5)     # minor ticks that carry a label on the log axes


def run_log(folder, mode):
    path = Path(folder) / "command.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise SystemExit(f"{path}: {error}") from None
    try:
        found, frequency, value, cpu = supply.read_log(text, str(path))
    except ValueError as error:
        raise SystemExit(str(error)) from None
    if found != mode:
        raise SystemExit(f"{path}: a {found} run where a {mode} one was given")
    return supply.Sensitivity(frequency, value), cpu


def regulator_noise(folder):
    """The greater of the light and full load densities at vddc, on the light load's axis. The core's own load,
    near 1.2 mA, lies between the two runs."""
    densities = []
    for load_name in LOADS:
        path = Path(folder) / "regulator" / load_name / "noise" / "run.raw"
        try:
            names, data = read_raw(path, plot="Noise Spectral Density")
        except ValueError as error:
            raise SystemExit(str(error)) from None
        densities.append((data[:, 0], np.abs(column(names, data, "onoise_spectrum"))))
    frequency = densities[0][0]
    for other, _ in densities[1:]:
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise SystemExit(f"{folder}: the regulator's noise runs are on different frequency axes")
    return frequency, np.max([density for _, density in densities], axis=0)


def loop_of(path, corner):
    text = Path(path).read_text()
    named = re.search(r"^# .*at corner (\w+)", text, re.M)
    if named and named.group(1) != corner:
        raise SystemExit(f"{path}: parameters of {named.group(1)} given for {corner}")
    try:
        return linear.Loop(load(path), RATIO)
    except ValueError as error:
        raise SystemExit(str(error)) from None


def estimate(corner, regulated_folder, bypass_folder, params_path, density, rj_ps):
    regulated, regulated_cpu = run_log(regulated_folder, "regulated")
    bypass, bypass_cpu = run_log(bypass_folder, "bypass")
    loop = loop_of(params_path, corner)
    noise_hz, noise_v = regulator_noise(regulated_folder)
    supply_noise = supply.white(density)

    # The bench tones VDD, and in bypass vddc follows VDD, so the bypass sensitivity stands for the core's
    # sensitivity to vddc. The regulator's noise is taken over the random jitter's band to add to it.
    regulator = supply.jitter_s(bypass, supply.tabulated(noise_hz, noise_v), loop.open_loop, band=BAND_HZ)
    return {
        "corner": corner,
        "regulated": regulated,
        "bypass": bypass,
        "regulated_ps": supply.jitter_s(regulated, supply_noise, loop.open_loop) * 1e12,
        "bypass_ps": supply.jitter_s(bypass, supply_noise, loop.open_loop) * 1e12,
        "regulator_ps": regulator * 1e12,
        "total_ps": supply.root_sum_square(regulator * 1e12, rj_ps),
        "noise_1mhz_nv": float(np.interp(np.log(1e6), np.log(noise_hz), noise_v)) * 1e9,
        "cpu": (regulated_cpu, bypass_cpu),
    }


def tones_text(sensitivity):
    return " / ".join(f"{value * 1e9:.3g}" for value in sensitivity.value)


def report(result):
    corner = result["corner"]
    print(f"# {corner}: regulated {tones_text(result['regulated'])} ps/mV, bypass {tones_text(result['bypass'])} "
          f"ps/mV at 1.9 / 5.3 / 14.1 MHz, supply bench CPU {result['cpu'][0]:.0f} and {result['cpu'][1]:.0f} s")
    print(f"# {corner}: regulator noise at vddc {result['noise_1mhz_nv']:.1f} nV/rtHz at 1 MHz, the greater of both "
          f"loads")
    print(f"{corner} supply_regulated_ps = {result['regulated_ps']:.4g}")
    print(f"{corner} supply_bypass_ps = {result['bypass_ps']:.4g}")
    print(f"{corner} regulator_noise_ps = {result['regulator_ps']:.4g}")
    print(f"{corner} random_with_regulator_ps = {result['total_ps']:.4g}")


def minor_label(value, _):
    digit = value / 10 ** np.floor(np.log10(value))
    return f"{value:g}" if any(np.isclose(digit, shown) for shown in MINOR_DIGITS) else ""


def plot(results, output, label):
    figure, axes = plt.subplots(figsize=(7, 4.4))
    grid = np.geomspace(*PLOT_HZ, 120)
    for result in results:
        colour = COLOURS.get(result["corner"], "black")
        for mode, style in (("regulated", "-"), ("bypass", "--")):
            sensitivity = result[mode]
            axes.loglog(grid / 1e6, sensitivity(grid) * 1e9, style, color=colour, linewidth=0.8, alpha=0.6)
            axes.loglog(sensitivity.frequency / 1e6, sensitivity.value * 1e9, "o" if mode == "regulated" else "s",
                        color=colour, markersize=4, label=f"{result['corner']}, {mode}")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.set_minor_formatter(FuncFormatter(minor_label))
    axes.set_xlabel("tone frequency (MHz)")
    axes.set_ylabel("output phase deviation (ps/mV)")
    axes.set_title("Supply sensitivity at 200 MHz, open loop, 5 mV tones on VDD, lines the model's s(f)\n"
                   f"{label}", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=72, metadata={"Comment": f"Generated plot, written by scripts/supply_jitter.py "
                                                       f"from the supply bench's run folders ({label})"})
    print(f"# wrote {output}")


TONE_RUN = re.compile(r"^# tone run on transistors: ([0-9.]+) mV at ([0-9.]+) MHz on vdd", re.M)
TONE_DEVIATION = re.compile(r"^tone_ps_mv = (\S+)$", re.M)


def tone_in_lock(corner, mode, supply_folder, tone_folder, params_path):
    """The tone run in lock against the supply bench's sensitivity at the tone through 1/(1 + G), in dB."""
    sensitivity, _ = run_log(supply_folder, mode)
    loop = loop_of(params_path, corner)
    text = (Path(tone_folder) / "command.log").read_text()
    tone, deviation = TONE_RUN.search(text), TONE_DEVIATION.search(text)
    if not tone or not deviation or f"core rail in {mode} mode" not in text:
        raise SystemExit(f"{tone_folder}: no finished {mode} tone run in its command.log")
    frequency = float(tone.group(2)) * 1e6
    measured = float(deviation.group(1))
    predicted = float(sensitivity(frequency)) * 1e9 * abs(1 / (1 + loop.open_loop(np.array([frequency]))[0]))
    return frequency, measured, predicted, 20 * np.log10(measured / predicted)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply jitter in lock from the supply bench's tone runs.")
    parser.add_argument("--corner", nargs=4, action="append", required=True,
                        metavar=("NAME", "REGULATED", "BYPASS", "PARAMS"),
                        help="corner, its regulated and bypass supply run folders and the model bench's parameters")
    parser.add_argument("--rj-ps", type=float, required=True, help="random jitter to add the regulator's noise to")
    parser.add_argument("--density", type=float, default=supply.SUPPLY_DENSITY_V_RTHZ,
                        help="white supply noise, V/sqrt(Hz)")
    parser.add_argument("--tone-run", nargs=5, action="append", default=[],
                        metavar=("NAME", "MODE", "SUPPLY", "TONE", "PARAMS"),
                        help="corner, mode, its supply run folder, its loop_tone run folder and the model bench's "
                             "parameters, for the tone in lock against the model")
    parser.add_argument("--plot", help="PNG of the sensitivities")
    parser.add_argument("--label", default="supply bench", help="the runs, for the plot's title")
    args = parser.parse_args(argv)

    low, high = supply.SUPPLY_BAND_HZ
    print(f"# supply noise {args.density * 1e6:g} uV/rtHz from {low / 1e3:g} kHz to {high / 1e6:g} MHz, "
          f"{supply.rms_v(supply.white(args.density)) * 1e3:.2f} mV rms; regulator noise from "
          f"{BAND_HZ[0] / 1e3:g} kHz to {BAND_HZ[1] / 1e6:g} MHz; each through 1/(1 + G) at ratio {RATIO}")
    results = [estimate(*corner, args.density, args.rj_ps) for corner in args.corner]
    for result in results:
        report(result)
    for corner, mode, supply_folder, tone_folder, params_path in args.tone_run:
        frequency, measured, predicted, difference = tone_in_lock(corner, mode, supply_folder, tone_folder,
                                                                  params_path)
        print(f"# {corner} {mode}: tone in lock at {frequency / 1e6:g} MHz {measured:.4g} ps/mV on transistors, "
              f"{predicted:.4g} ps/mV from the supply bench through 1/(1 + G)")
        print(f"{corner} {mode} tone_model_db = {difference:.3g}")
    if args.plot:
        plot(results, args.plot, args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
