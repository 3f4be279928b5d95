"""Oscillator bench: tuning curves of every band over the vref window, in the whole PLL with the pump off."""

import sys

from . import tuning
from .loop import ALPHA0, F_OUT, Corner, Search, cpu_seconds

WINDOW = (0.42, 0.50, 0.58)
RUN = 160e-9                # the curves need 0.1 %, not the loop preset's 100 kHz
READ = 80e-9


def main():
    corner = Corner.from_environment()
    search = Search(corner, [], RUN, READ)
    curves = {}
    with open(corner.folder / "tuning.csv", "w") as table:
        table.write("code,alpha,vref_v,freq_hz\n")
        for code in range(8):
            vrefs = [alpha * corner.vdd for alpha in WINDOW]
            freqs = [search.run(code, vref) for vref in vrefs]
            curves[code] = (vrefs, freqs)
            for alpha, vref, freq in zip(WINDOW, vrefs, freqs):
                table.write(f"{code},{alpha},{vref:.5f},{freq:.6e}\n")
    curves = tuning.checked(curves)
    code = tuning.search_code(curves, F_OUT, ALPHA0 * corner.vdd)
    print(f"fmin_mhz = {tuning.band_range(curves[7])[0] / 1e6:.6g}")
    print(f"fmax_mhz = {tuning.band_range(curves[0])[1] / 1e6:.6g}")
    print(f"overlap_pct = {tuning.overlap_pct(curves):.6g}")
    print(f"kvco200_mhz_v = {tuning.gain_at(curves[code], F_OUT) / 1e6:.6g}")
    print(f"# code {code} at the 200 MHz setting")
    print(f"# cpu time {cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
