"""Closed-loop transistor run: preset search, warm-up in lock, 1 ns reference step."""

import argparse
import resource
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .ngspice import read_raw, simulate

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

F_REF = 25e6
T_REF = 1 / F_REF
RATIO = 8
F_OUT = RATIO * F_REF
ALPHA0 = 0.5

# PRESET SEARCH
OSC_RUN = 240e-9            # long enough for the integrator to settle from a near state
OSC_WINDOW = 120e-9         # frequency read over the last part of each run
FREQ_TOLERANCE = 100e3
EN_AT = 2e-9
START_UP = 400e-9           # bias start-up takes up to 220 ns at ss_hot
MOST_VREF_RUNS = 8

# CLOSED LOOP
WARM_CYCLES = 25
STEP = 1e-9
AFTER_STEP = 3.6e-6
MAX_STEP = 100e-12
PRESTEP_CYCLES = 8
SETTLED_CYCLES = 10
SPUR_CYCLES = 16
EDGE = 100e-12              # reference source rise and fall time
SOURCE_OHMS = 50

PROBES = ["ref", "div", "clk_out", "xpll.vref"]


def top_cell():
    """The pll subcircuit alone, since the leaf cells come from the netlist that is simulated."""
    text = (ROOT / "ip/pll.spice").read_text()
    found = re.search(r"(?ims)^\.subckt\s+pll\b.*?^\.ends\b.*?$", text)
    if not found:
        raise SystemExit("ip/pll.spice holds no .subckt pll")
    return found.group(0)


class Corner:
    def __init__(self, header, netlist, folder, vdd, name):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.vdd, self.name = float(vdd), name

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                   os.environ["SIGNOFF_VDD"], os.environ.get("SIGNOFF_CORNER", "?"))


def driven(name, high, vdd):
    """A digital input through a kit inverter from a stiff source."""
    return [f"Vset_{name} {name}_n 0 {0 if high else vdd}",
            f"Xdrive_{name} {name} {name}_n vdd_drive 0 sg13g2_inv_1"]


def pwl(points):
    pairs = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return "PWL(" + pairs + ")"


def reference_source(rising, vdd, stop):
    """Rising edges at the given times, high for half a period, through a source impedance and two kit inverters."""
    points = [(0.0, 0.0)]
    for time in rising:
        points += [(time, 0.0), (time + EDGE, vdd), (time + T_REF / 2, vdd), (time + T_REF / 2 + EDGE, 0.0)]
    points.append((max(stop, points[-1][0] + EDGE), 0.0))
    return [f"Vref_source ref_source 0 {pwl(points)}",
            f"Rref_source ref_source ref_in {SOURCE_OHMS}",
            "Xref_first ref_mid ref_in vdd_drive 0 sg13g2_inv_1",
            "Xref_second ref ref_mid vdd_drive 0 sg13g2_inv_1"]


def deck(corner, band, vref, stop, rising, pump_on_at=None, initial=None, probes=None, behavioural=(), en_at=None):
    vdd = corner.vdd
    lines = [f"* PLL at {corner.name}", f'.include "{corner.header}"']
    lines += [f'.include "{ROOT / "bench/behavioural" / name}.spice"' for name in behavioural]
    lines += [f'.include "{corner.netlist}"', f'.include "{Path(os.environ["PDK_ROOT"]) / STDCELLS}"', top_cell()]
    lines += [f"Vip vdd_ip 0 {vdd}", f"Vdrive vdd_drive 0 {vdd}",
              "Xpll ref ratio0 ratio1 ratio2 band0 band1 band2 en cp_en preset clk_out div vdd_ip 0 pll",
              "Xload clk_out 0 cparasitic c=100f"]
    for bit in range(3):
        lines += driven(f"ratio{bit}", (RATIO - 1) >> bit & 1, vdd)
        lines += driven(f"band{bit}", band >> bit & 1, vdd)
    if en_at is None:
        lines += driven("en", True, vdd)
    else:
        lines += [f"Vset_en en_n 0 {pwl([(0, vdd), (en_at, vdd), (en_at + EDGE, 0), (stop, 0)])}",
                  "Xdrive_en en en_n vdd_drive 0 sg13g2_inv_1"]
    lines += driven("preset", False, vdd)
    if pump_on_at is None:
        lines += driven("cp_en", False, vdd)
    else:
        lines += [f"Vset_cp_en cp_en_n 0 {pwl([(0, vdd), (pump_on_at, vdd), (pump_on_at + EDGE, 0), (stop, 0)])}",
                  "Xdrive_cp_en cp_en cp_en_n vdd_drive 0 sg13g2_inv_1"]
    lines += reference_source(rising, vdd, stop)
    state = dict(initial or {})
    state["xpll.vref"] = state["xpll.vz"] = vref
    lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(state.items())))
    lines += [f".tran 10p {stop:.6e} 0 {MAX_STEP:.0e}", ".control", "set filetype=binary"]
    if probes:
        lines += ["save " + " ".join(probes) + " vip#branch", "run", "write run.raw " + " ".join(probes) + " vip#branch"]
    else:
        lines += ["run", "write run.raw all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def column(names, data, name):
    for key in (name, f"v({name})", f"i({name})", f"{name}#branch"):
        if key in names:
            return data[:, names.index(key)]
    raise ValueError(f"the run wrote no vector {name}")


def snapshot(names, data, index):
    """Node voltages of the PLL at one solved time point, for .ic. The pump, the filter and the PFD restart from DC."""
    state = {}
    for number, name in enumerate(names):
        node = re.fullmatch(r"v\((xpll\.[^()#]+)\)", name)
        if node and not re.match(r"xpll\.(xpump|xpfd|xfilter)\.|xpll\.(up|upb|dn|dnb)$", node.group(1)):
            state[node.group(1)] = data[index, number]
    return state


class Search:
    """Open-loop runs of the whole PLL with the pump off and vref held on the filter."""

    def __init__(self, corner, behavioural, run_time=OSC_RUN, window=OSC_WINDOW):
        self.corner, self.behavioural, self.runs = corner, behavioural, 0
        self.run_time, self.window = run_time, window
        self.initial = {}

    def run(self, band, vref):
        self.runs += 1
        folder = self.corner.folder / f"osc{self.runs:02d}"
        # A running oscillator has no DC solution, so the first run starts from the off state and raises en,
        # as the logic does, and later runs start from the state where the last one ended.
        # The reference stays low, since PFD edges beating with the divider would move vref through the
        # pump's switches and spread the reading by about 0.2 %.
        first = not self.initial
        stop = self.run_time + (START_UP if first else 0)
        simulate(deck(self.corner, band, vref, stop, [], initial=self.initial, behavioural=self.behavioural,
                      en_at=EN_AT if first else None), folder, "osc")
        names, data = read_raw(folder / "run.raw")
        time = data[:, 0]
        edges = measure.crossings(time, column(names, data, "clk_out"), self.corner.vdd / 2)
        late = edges[edges > stop - self.window]
        if len(late) < 4:
            raise SystemExit(f"band {band}, vref {vref:.4f} V: the oscillator gave {len(late)} edges late in the run")
        frequency = (len(late) - 1) / (late[-1] - late[0])
        self.initial = snapshot(names, data, -1)
        print(f"# band {band} vref {vref:.5f} V: {frequency / 1e6:.4f} MHz", flush=True)
        return frequency

    def preset(self):
        """Band as the logic's search and check find it at alpha0, then vref for F_OUT within FREQ_TOLERANCE."""
        vref = ALPHA0 * self.corner.vdd
        band = 0
        found = {}
        for bit in (4, 2, 1):
            found[band | bit] = self.run(band | bit, vref)
            if found[band | bit] >= F_OUT:
                band |= bit
        for code in (band, band + 1):
            if code <= 7 and code not in found:
                found[code] = self.run(code, vref)
        if band < 7 and abs(found[band + 1] - F_OUT) < abs(found[band] - F_OUT):
            band += 1
        frequency = self.run(band, vref)
        points = [(vref, frequency)]
        for _ in range(MOST_VREF_RUNS):
            if abs(frequency - F_OUT) <= FREQ_TOLERANCE:
                return band, vref
            if len(points) == 1:
                vref += 0.005 if frequency > F_OUT else -0.005
            else:
                (v1, f1), (v2, f2) = points[-2:]
                vref = v2 + (F_OUT - f2) * (v2 - v1) / (f2 - f1)
            frequency = self.run(band, vref)
            points.append((vref, frequency))
        if abs(frequency - F_OUT) > FREQ_TOLERANCE:
            raise SystemExit(f"vref search missed {F_OUT / 1e6:g} MHz by {(frequency - F_OUT) / 1e3:.0f} kHz "
                             f"after {MOST_VREF_RUNS} runs")
        return band, vref


def start_point(corner, band, vref, initial, behavioural):
    """A short run from the loop's own start state: its first divider edge and the reference path's delay."""
    stop = 2 * T_REF
    rising = [T_REF / 8]
    folder = corner.folder / "align"
    simulate(deck(corner, band, vref, stop, rising, initial=initial, probes=PROBES, behavioural=behavioural),
             folder, "align")
    names, data = read_raw(folder / "run.raw")
    time = data[:, 0]
    div = measure.crossings(time, column(names, data, "div"), corner.vdd / 2)
    ref = measure.crossings(time, column(names, data, "ref"), corner.vdd / 2)
    div = div[div > 5e-9]
    if len(div) < 1 or len(ref) < 1:
        raise SystemExit("the start state gave no divider edge, or the reference none, within two reference cycles")
    return div[0], ref[0] - rising[0]


def figures(names, data, first, vdd):
    time = data[:, 0]
    ref = measure.crossings(time, column(names, data, "ref"), vdd / 2)
    div = measure.crossings(time, column(names, data, "div"), vdd / 2)
    out = measure.crossings(time, column(names, data, "clk_out"), vdd / 2)
    ref = ref[ref > first - T_REF / 4]
    errors = measure.phase_errors(ref, div, T_REF)
    step_at = WARM_CYCLES
    stop = time[-1]
    window = (stop - SPUR_CYCLES * T_REF, stop)
    late = out[-(SPUR_CYCLES * RATIO + 1):]
    current = -column(names, data, "vip")
    result = {
        "prestep_error_ps": measure.worst_abs(errors[step_at - PRESTEP_CYCLES:step_at]) * 1e12,
        "start_error_ps": abs(errors[step_at]) * 1e12,
        "phase_error_ps": measure.worst_abs(errors[-SETTLED_CYCLES:]) * 1e12,
        "spur_dbc": measure.spur_dbc(late, F_REF, F_OUT),
        "power_mw": measure.mean_power(time, current, vdd, *window) * 1e3,
    }
    return result, ref, errors


def cpu_seconds():
    """CPU time of this command and the simulations it ran."""
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="bring-up only: blocks to take from bench/behavioural")
    args = parser.parse_args(argv)
    behavioural = [name for name in args.behavioural.split(",") if name]
    corner = Corner.from_environment()

    search = Search(corner, behavioural)
    band, vref = search.preset()
    initial = search.initial
    first_div, source_delay = start_point(corner, band, vref, initial, behavioural)

    first = first_div
    rising = [first - source_delay + k * T_REF + (STEP if k >= WARM_CYCLES else 0)
              for k in range(WARM_CYCLES + int(AFTER_STEP / T_REF) + 2)]
    stop = first + (WARM_CYCLES - 0.5) * T_REF + AFTER_STEP
    folder = corner.folder / "loop"
    simulate(deck(corner, band, vref, stop, rising, pump_on_at=first + 2e-9, initial=initial,
                  probes=PROBES, behavioural=behavioural), folder, "loop")
    names, data = read_raw(folder / "run.raw")
    result, ref, errors = figures(names, data, first, corner.vdd)

    with open(folder / "phase.csv", "w") as table:
        table.write("cycle,ref_s,error_ps\n")
        for cycle, (time, error) in enumerate(zip(ref, errors)):
            table.write(f"{cycle},{time:.6e},{error * 1e12:.3f}\n")
    vref_trace = column(names, data, "xpll.vref")
    pick = np.linspace(0, len(vref_trace) - 1, 2000).astype(int)
    np.savetxt(folder / "vref.csv", np.column_stack([data[pick, 0], vref_trace[pick]]), delimiter=",",
               header="time_s,vref_v", comments="")

    print(f"# band {band}, preset vref {vref:.5f} V, {search.runs} search runs")
    print(f"# cpu time {cpu_seconds():.0f} s")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
