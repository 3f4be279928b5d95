import numpy as np

from spice.core import SETTLE, START_UP, deck, read_state, sweep
from spice.ngspice import column, cpu_seconds, read_raw, seconds_of, simulate

from .start_state import solvable

RAIL_SHARE = 0.9            # vddc's target over VDD
SEARCH_OPTIONS = ("klu",)
# Nothing is read from the start but its end state, so it runs at bench/startup's loose tolerance
START_OPTIONS = ("klu", "reltol=1e-3", "trtol=100")
START_STEP = 100e-12

# RAIL START
# The regulated rail comes up from the bypass start, where the pass device is fully on and vddc is up within
# nanoseconds. The regulator's nodes are left to the operating point with vddc held at its target, and the
# regulator then has the start-up budget's 1 us to bring vddc within 1 % of its target. What it still moves after
# that shows in the drift of every later reading.
RAIL_SETTLE = 1e-6
RAIL_TOLERANCE = 0.01
RAIL_SLOPE_SPAN = 100e-9


class Runs:
    """The open-loop core runs of one mode, each from the state where the last one ended, with their CPU."""

    def __init__(self, corner, regulate):
        self.corner, self.regulate = corner, regulate
        self.state, self.cpu, self.count = None, {}, 0
        self.rail = (RAIL_SHARE if regulate else 1.0) * corner.vdd

    def loose_run(self, name, point, length, regulate, state=None, probes=("clk_out",)):
        folder = self.corner.folder / name
        log = simulate(deck(self.corner, [point], [(0.0, length)], list(probes), state=state,
                            extra=[".options " + " ".join(START_OPTIONS)], max_step=START_STEP,
                            state_at=length - 2 * START_STEP, regulate=regulate), folder, name)
        self.cpu["start"] = self.cpu.get("start", 0.0) + seconds_of(log)
        return folder, solvable(read_state(folder / "state.ic"), self.corner.netlist)

    def start_up(self, point):
        _, self.state = self.loose_run("start_up", point, START_UP, False)
        if not self.regulate:
            return
        held = {node: value for node, value in self.state.items() if not node.startswith("xregulator.")}
        held["vddc"] = self.rail
        folder, self.state = self.loose_run("rail", point, RAIL_SETTLE, True, held, ("clk_out", "vddc"))
        names, data = read_raw(folder / "run.raw")
        time, rail = data[:, 0], column(names, data, "vddc")
        end = time[-1]
        level = float(np.interp(end, time, rail))
        slope = level - float(np.interp(end - RAIL_SLOPE_SPAN, time, rail))
        print(f"# rail start: vddc {level:.4f} V ({100 * (level / self.rail - 1):+.2f} % of its target "
              f"{self.rail:.4f} V) {RAIL_SETTLE * 1e6:g} us after the regulator takes over, moving "
              f"{1e3 * slope:+.2f} mV over the last {RAIL_SLOPE_SPAN * 1e9:g} ns", flush=True)
        if abs(level / self.rail - 1) > RAIL_TOLERANCE:
            raise SystemExit(f"vddc is {level:.4f} V {RAIL_SETTLE * 1e6:g} us after the regulator takes over, more "
                             f"than {100 * RAIL_TOLERANCE:g} % from its target {self.rail:.4f} V")

    def sweep(self, label, points, reads, settles=None, options=SEARCH_OPTIONS):
        if self.state is None:
            self.start_up(points[0])
        self.count += 1
        name = f"core{self.count:02d}"
        settles = settles or [SETTLE] * len(points)
        before = cpu_seconds()
        rows, state = sweep(self.corner, points, [settle + read for settle, read in zip(settles, reads)], reads, name,
                            options=options, state=self.state, end_state=True, regulate=self.regulate)
        self.state = solvable(state, self.corner.netlist)
        self.cpu[label] = self.cpu.get(label, 0.0) + cpu_seconds() - before
        for row in rows:
            print(f"# {label}: code {row['code']} vref {row['vref']:.5f} V: {row['freq'] / 1e6:.4f} MHz, "
                  f"drift {100 * row['drift']:+.3f} %", flush=True)
        return rows
