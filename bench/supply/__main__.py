import os
import sys

from spice.core import MOST_DRIFT, SETTLE
from spice.corner import Corner
from spice.ngspice import cpu_seconds

from . import range as regulated_range
from . import setting, tones
from .runs import Runs

MODES = ("regulated", "bypass")
MOST_CONFIRMS = 3
# From code 7 to code 3 the core's current doubles. At ss_hot a step of four times, from code 7 to code 0, left the
# frequency moving by 1 % within a reading 55 ns after it.
LOAD_STEP_SETTLE = 100e-9


def supply_mode():
    mode = os.environ.get("PLL_SUPPLY_MODE", "regulated")
    if mode not in MODES:
        raise SystemExit(f"PLL_SUPPLY_MODE is {mode}, not one of {', '.join(MODES)}")
    return mode


def settled(rows):
    for row in rows:
        if abs(row["drift"]) > MOST_DRIFT:
            raise SystemExit(f"code {row['code']}, vref {row['vref']:.4f} V: the frequency still moves by "
                             f"{100 * row['drift']:.2f} % within its reading")
    return rows


def setting_for_200(runs, rail):
    """Band and vref of the 200 MHz setting, the range rows, and the confirming row.

    The core's current, and with it the regulator's load, falls with the code and with vref. The regulator follows a
    rise of its load slowly, so the search run starts at the slow end and raises the load in steps, with extra time
    after its one large step, and every later run lowers the load or moves it a little.
    """
    fast = regulated_range.point(*regulated_range.FAST, rail)
    slow = regulated_range.point(*regulated_range.SLOW, rail)
    search = [(code, setting.SEARCH_ALPHA * rail) for code in reversed(setting.SEARCH_CODES)]
    points = [slow, *search, fast]
    reads = [regulated_range.read_time(code) for code, _ in points]
    settles = [SETTLE, SETTLE + LOAD_STEP_SETTLE, *[SETTLE] * len(search)]
    rows = settled(runs.sweep("search", points, reads, settles))
    slow_row, fast_row = rows[0], rows[-1]
    by_code = {row["code"]: row for row in rows[1:-1]}
    code = setting.search_code({code: row["freq"] for code, row in by_code.items()})

    # Second point at the end of the window beyond the target, which is the fast point for code 0 below it
    searched = by_code[code]
    end = setting.second_alpha(searched["freq"])
    if (code, end) == regulated_range.FAST:
        row = fast_row
    else:
        [row] = settled(runs.sweep("search", [(code, end * rail)], [regulated_range.read_time(code)]))
    known = [(row["vref"], row["freq"]), (searched["vref"], searched["freq"])]

    # Confirming runs at the tone run's tolerance
    for _ in range(MOST_CONFIRMS):
        vref = setting.vref_for(known, rail)
        [confirm] = settled(runs.sweep("confirm", [(code, vref)], [regulated_range.read_time(code)],
                                       options=tones.OPTIONS))
        if setting.near(confirm["freq"]):
            return code, vref, fast_row, slow_row, confirm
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
    runs = Runs(corner, regulate)
    rail = runs.rail

    # REGULATOR LOOP
    reported = regulator_figures(corner) if regulate else None
    if reported is not None:
        values, notes = reported
        for note in notes:
            print(f"# {note}")
        for name in ("margin_deg", "rejection_db", "noise_nv"):
            print(f"{name} = {values[name]:.6g}", flush=True)
        runs.cpu["regulator AC"] = values["cpu_s"]

    # RANGE AND THE 200 MHZ SETTING
    code, vref, fast, slow, confirm = setting_for_200(runs, rail)
    for name, value in regulated_range.figures(fast, slow).items():
        print(f"{name} = {value:.6g}")
    print(f"# range: vref at alpha {regulated_range.FAST[1]} and {regulated_range.SLOW[1]} of {rail:.4f} V, "
          f"{'vddc' + chr(39) + 's target' if regulate else 'VDD'}")
    print(f"# {mode}: the 200 MHz setting is code {code} at vref {vref:.5f} V (alpha {vref / rail:.4f}), "
          f"{confirm['freq'] / 1e6:.4f} MHz", flush=True)

    # TONES
    result = tones.run(corner, code, vref, runs.state, regulate, confirm["freq"])
    runs.cpu["tones"] = result["cpu"]
    fit, edges = result["fit"], result["edges"]
    worst = tones.sensitivity(fit)
    print(f"sensitivity_ps_mv = {worst.ps_per_mv(tones.TONE_MV):.6g}")
    for line in tones.tone_lines(fit):
        print(line)
    drift = tones.drift_check(edges)
    print(f"# fit window: {len(edges)} edges from {edges[0] * 1e9:.1f} to {edges[-1] * 1e9:.1f} ns after "
          f"{tones.SETTLE * 1e9:g} ns of settling, {1e-6 / fit.period:.4f} MHz, residual {fit.residual * 1e12:.3f} ps "
          f"rms; with a parabola the worst tone reads {drift['worst']:.4g} ps/mV and the period moves by "
          f"{drift['period_ppm']:+.1f} ppm over the window")
    print(f"# vddc {result['vddc']:.4f} V, {1e3 * result['vddc_swing']:.3f} mV peak to peak over the window")

    print("# cpu by part: " + ", ".join(f"{label} {seconds:.0f} s" for label, seconds in runs.cpu.items()))
    print(f"# cpu time {cpu_seconds():.0f} s")
    if regulate and reported is None:
        raise SystemExit("bench/supply/regulator.py is not in the tree, so margin_deg and rejection_db are not "
                         "measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
