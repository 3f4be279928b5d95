import os
import sys

from spice.core import READ, SETTLE, START_UP, deck, read_state, sweep
from spice.corner import Corner
from spice.ngspice import cpu_seconds, seconds_of, simulate

from . import range as regulated_range
from . import setting, tones
from .start_state import solvable

MODES = {"regulated": 0.9, "bypass": 1.0}       # vddc over VDD
START_OPTIONS = ("klu", "reltol=1e-3")
SEARCH_OPTIONS = ("klu",)
START_STEP = 100e-12
MOST_CONFIRMS = 3


def supply_mode():
    mode = os.environ.get("PLL_SUPPLY_MODE", "regulated")
    if mode not in MODES:
        raise SystemExit(f"PLL_SUPPLY_MODE is {mode}, not one of {', '.join(MODES)}")
    return mode


class Runs:
    """The open-loop core runs of one mode, each from the state where the last one ended, with their CPU."""

    def __init__(self, corner, regulate):
        self.corner, self.regulate = corner, regulate
        self.state, self.cpu, self.count = None, {}, 0

    def start_up(self, point):
        # Nothing is read from the start but its end state, which the first point settles from like any later one,
        # so it runs at a looser tolerance.
        folder = self.corner.folder / "start_up"
        log = simulate(deck(self.corner, [point], [(0.0, START_UP)], ["clk_out"],
                            extra=[".options " + " ".join(START_OPTIONS)], max_step=START_STEP,
                            state_at=START_UP - 2 * START_STEP, regulate=self.regulate), folder, "start_up")
        self.state = solvable(read_state(folder / "state.ic"), self.corner.netlist)
        self.cpu["start-up"] = seconds_of(log)

    def sweep(self, label, points, reads, options=SEARCH_OPTIONS):
        if self.state is None:
            self.start_up(points[0])
        self.count += 1
        name = f"core{self.count:02d}"
        before = cpu_seconds()
        rows, self.state = sweep(self.corner, points, [SETTLE + read for read in reads], reads, name,
                                 options=options, state=self.state, end_state=True, regulate=self.regulate)
        self.state = solvable(self.state, self.corner.netlist)
        self.cpu[label] = self.cpu.get(label, 0.0) + cpu_seconds() - before
        for row in rows:
            print(f"# {label}: code {row['code']} vref {row['vref']:.5f} V: {row['freq'] / 1e6:.4f} MHz, "
                  f"drift {100 * row['drift']:+.3f} %", flush=True)
        return rows


def setting_for_200(runs, rail):
    """Band and vref of the 200 MHz setting, the range rows, and the confirming row."""
    fast = regulated_range.point(*regulated_range.FAST, rail)
    slow = regulated_range.point(*regulated_range.SLOW, rail)
    search = [(code, setting.SEARCH_ALPHA * rail) for code in setting.SEARCH_CODES]
    points = [fast, *search, slow]
    reads = [regulated_range.read_time(fast[0]), *[READ] * len(search), regulated_range.read_time(slow[0])]
    rows = runs.sweep("search", points, reads)
    code = setting.search_code({row["code"]: row["freq"] for row in rows[1:-1]})

    # Second point at the top of the window
    top = setting.TOP_ALPHA * rail
    [row] = runs.sweep("search", [(code, top)], [READ])
    known = [(row["vref"], row["freq"]), (rows[1 + code]["vref"], rows[1 + code]["freq"])]

    # Confirming runs at the tone run's tolerance
    for _ in range(MOST_CONFIRMS):
        vref = setting.vref_for(known, rail)
        [confirm] = runs.sweep("confirm", [(code, vref)], [READ], options=tones.OPTIONS)
        if setting.near(confirm["freq"]):
            return code, vref, rows[0], rows[-1], confirm
        known.append((confirm["vref"], confirm["freq"]))
    raise SystemExit(f"code {code}: {MOST_CONFIRMS} confirming runs missed {setting.F_OUT / 1e6:g} MHz by more "
                     f"than {100 * setting.FREQ_TOLERANCE:g} %, the last at {confirm['freq'] / 1e6:.4f} MHz")


def regulator_figures(corner):
    """margin_deg and rejection_db from the regulator's AC runs, or None where they are not built."""
    try:
        from . import regulator
    except ModuleNotFoundError as error:
        if error.name != f"{__package__}.regulator":
            raise
        return None
    return regulator.figures(corner)


def main():
    corner = Corner.from_environment()
    mode = supply_mode()
    regulate = mode == "regulated"
    rail = MODES[mode] * corner.vdd
    runs = Runs(corner, regulate)

    code, vref, fast, slow, confirm = setting_for_200(runs, rail)
    print(f"# {mode}: the 200 MHz setting is code {code} at vref {vref:.5f} V (alpha {vref / rail:.4f} of "
          f"{rail:.4f} V), {confirm['freq'] / 1e6:.4f} MHz", flush=True)

    result = tones.run(corner, code, vref, runs.state, regulate, confirm["freq"])
    fit, edges = result["fit"], result["edges"]
    worst = tones.sensitivity(fit)
    for line in tones.tone_lines(fit):
        print(line)
    print(f"# fit window: {len(edges)} edges from {edges[0] * 1e9:.1f} to {edges[-1] * 1e9:.1f} ns after "
          f"{tones.SETTLE * 1e9:g} ns of settling, {1e-6 / fit.period:.4f} MHz, residual {fit.residual * 1e12:.3f} ps "
          "rms")
    print(f"# vddc {result['vddc']:.4f} V, {1e3 * result['vddc_swing']:.3f} mV peak to peak over the window")

    print(f"sensitivity_ps_mv = {worst.ps_per_mv(tones.TONE_MV):.6g}")
    print(f"# worst tone {worst.frequency / 1e6:g} MHz")
    for name, value in regulated_range.figures(fast, slow).items():
        print(f"{name} = {value:.6g}")
    print(f"# range: vref at alpha {regulated_range.FAST[1]} and {regulated_range.SLOW[1]} of vddc's target "
          f"{rail:.4f} V")

    runs.cpu["tones"] = result["cpu"]
    reported = None
    if regulate:
        reported = regulator_figures(corner)
        if reported is not None:
            values, notes = reported
            for note in notes:
                print(f"# {note}")
            for name in ("margin_deg", "rejection_db", "noise_nv"):
                print(f"{name} = {values[name]:.6g}")
            runs.cpu["regulator AC"] = values["cpu_s"]
    print("# cpu by part: " + ", ".join(f"{label} {seconds:.0f} s" for label, seconds in runs.cpu.items()))
    print(f"# cpu time {cpu_seconds():.0f} s")
    if regulate and reported is None:
        raise SystemExit("bench/supply/regulator.py is not in the tree, so margin_deg and rejection_db are not "
                         "measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
