import sys
from concurrent.futures import ThreadPoolExecutor

from spice import tuning
from spice.core import ALPHA0, F_OUT, MOST_DRIFT, READ, SETTLE, START_UP, WINDOW, deck, read_state, sweep
from spice.corner import Corner
from spice.ngspice import cpu_seconds, simulate

READ_PER_CODE = 11e-9       # five periods or more at code 7 and ss_hot
READ_SHARE = (0.65, 0.8, 1.0)   # of the read at each vref of WINDOW, for about as many periods as at its top
MAX_STEP = 100e-12          # frequencies within 0.2 % of those at 50 ps, for two thirds of the CPU
FAST_STEP = 50e-12          # code 0, whose periods scatter by 0.3 % at 100 ps and ff_cold
OPTIONS = ("klu",)
START_OPTIONS = ("klu", "reltol=1e-3")


MIDDLE_CODES = range(3)     # the 200 MHz setting lies in bands 0 to 2 at every corner
# Chains of codes run side by side, each from the start-up's state, for about a third of the wall time of one chain.
# Each chain walks its window up and down in turn so that vref moves by one step, and its first point takes a code
# step of up to seven, so it settles for twice as long.
CHAINS = ((0,), (1, 2), (3, 4), (5, 6, 7))
FIRST_SETTLE = 2 * SETTLE


def points(vdd, codes):
    """Every code of a chain at the ends of the window, and the codes of the 200 MHz setting at its middle too."""
    order = []
    for index, code in enumerate(codes):
        window = WINDOW if code in MIDDLE_CODES else (WINDOW[0], WINDOW[-1])
        alphas = window if index % 2 == 0 else window[::-1]
        order += [(code, alpha * vdd) for alpha in alphas]
    return order


def start_up(corner, point):
    """The core's state START_UP after en rises from the off state, at the first point.

    Nothing is read from this run but its end state, which the first point then settles from like any later one, so
    it runs at a looser tolerance, at about half the CPU.
    """
    folder = corner.folder / "start_up"
    extra = [".options " + " ".join(START_OPTIONS)]
    simulate(deck(corner, [point], [(0.0, START_UP)], ["clk_out"], extra=extra, max_step=MAX_STEP,
                  state_at=START_UP - 2 * MAX_STEP), folder, "start_up")
    return read_state(folder / "state.ic")


def read_time(code, vref, vdd):
    """Length of a point's reading: longer for slower codes, shorter lower in the window where the core runs faster."""
    share = READ_SHARE[min(range(len(WINDOW)), key=lambda index: abs(WINDOW[index] * vdd - vref))]
    return (READ + READ_PER_CODE * code) * share


def write_table(results, path, vdd):
    """tuning.csv from the sweep's points, and the curves {code: (vrefs, frequencies)} in rising vref."""
    curves = {}
    with open(path, "w") as table:
        table.write("code,alpha,vref_v,freq_hz,drift,vc_low_v,vc_high_v\n")
        for row in sorted(results, key=lambda row: (row["code"], row["vref"])):
            vrefs, freqs = curves.setdefault(row["code"], ([], []))
            vrefs.append(row["vref"])
            freqs.append(row["freq"])
            table.write(f"{row['code']},{row['vref'] / vdd:.3f},{row['vref']:.5f},{row['freq']:.6e},"
                        f"{row['drift']:.2e},{row['vc_low']:.4f},{row['vc_high']:.4f}\n")
            print(f"# code {row['code']} vref {row['vref']:.4f} V: {row['freq'] / 1e6:.3f} MHz, "
                  f"vc {row['vc_low']:.3f} to {row['vc_high']:.3f} V")
    return curves


def chain(corner, codes, state):
    """The tuning points of one chain of codes, from the start-up's state."""
    order = points(corner.vdd, codes)
    reads = [read_time(code, vref, corner.vdd) for code, vref in order]
    lengths = [SETTLE + read for read in reads]
    if codes[0]:
        lengths[0] += FIRST_SETTLE - SETTLE
    fast = codes[0] == 0
    return sweep(corner, order, lengths, reads, f"osc_{'_'.join(map(str, codes))}", options=OPTIONS,
                 max_step=FAST_STEP if fast else MAX_STEP, state=state)


def main():
    corner = Corner.from_environment()
    state = start_up(corner, points(corner.vdd, CHAINS[0])[0])
    with ThreadPoolExecutor(max_workers=len(CHAINS)) as pool:
        results = [row for rows in pool.map(lambda codes: chain(corner, codes, state), CHAINS) for row in rows]

    curves = write_table(results, corner.folder / "tuning.csv", corner.vdd)
    unsettled = [row for row in results if abs(row["drift"]) > MOST_DRIFT]
    if unsettled:
        row = unsettled[0]
        raise SystemExit(f"code {row['code']}, vref {row['vref']:.4f} V: the frequency still moves by "
                         f"{100 * row['drift']:.2f} % within its reading")

    curves = tuning.checked(curves)
    code = tuning.search_code(curves, F_OUT, ALPHA0 * corner.vdd)
    if code not in MIDDLE_CODES:
        raise SystemExit(f"the 200 MHz setting lies in code {code}, whose curve has only the window's ends")
    ends = [row for row in results if row["code"] in (0, 7)]
    print(f"fmin_mhz = {tuning.band_range(curves[7])[0] / 1e6:.6g}")
    print(f"fmax_mhz = {tuning.band_range(curves[0])[1] / 1e6:.6g}")
    print(f"overlap_pct = {tuning.overlap_pct(curves):.6g}")
    print(f"kvco200_mhz_v = {tuning.gain_at(curves[code], F_OUT) / 1e6:.6g}")
    print(f"vc_low_v = {min(row['vc_low'] for row in ends):.6g}")
    print(f"vc_high_v = {max(row['vc_high'] for row in ends):.6g}")
    print(f"# code {code} at the 200 MHz setting")
    print(f"# cpu time {cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
