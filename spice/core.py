from pathlib import Path

import numpy as np

from . import measure
from .netlist import inner_net, instance
from .ngspice import column, read_nodes, read_raw, simulate

EDGE = 100e-12              # rise and fall time of the stimulus sources
EN_AT = 2e-9
MAX_STEP = 50e-12
DRIVEN = {"vdd", "vdd_drive", "en_n", "en", "tune", "vref", "regulate", "preset"}
ROOT = Path(__file__).resolve().parent.parent

# CORE RUNS
F_OUT = 200e6
ALPHA0 = 0.5
WINDOW = (0.42, 0.50, 0.58)
START_UP = 340e-9           # bias start-up takes up to 220 ns at ss_hot, and vc then rings down from vdd
SETTLE = 55e-9              # frequency within about 0.1 % of its end value after a step of vref or code
READ = 35e-9
MOST_DRIFT = 0.005
# The configuration of the drawn core lists the core alone, so its neighbours come from their schematics
NEIGHBOURS = [ROOT / "ip/bias.spice", ROOT / "ip/regulator.spice", ROOT / "ip/level_shifter.spice",
              ROOT / "ip/out_buffer.spice"]


def pwl(points):
    pairs = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return "PWL(" + pairs + ")"


def steps(levels, starts):
    """A PWL that holds each level from its start time, with EDGE-long ramps between levels."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        points += [(start, points[-1][1]), (start + EDGE, level)]
    return pwl(points)


def schedule(lengths):
    """Start and end time of each point of one continuous run, from the length of each."""
    times = []
    start = 0.0
    for length in lengths:
        times.append((start, start + length))
        start += length
    return times


# CORE WITH ITS NEIGHBOURS
# In the PLL the core sits on vddc behind its regulator, phi is restored to vdd and clocks the divider's first TSPC
# stage, of about one kit inverter, and the bias lines and the clock carry wire loads.
PLL_WIRES = {"ib_cmp": 10, "ib_ota": 10, "ib_reg": 10, "phi": 2, "phib": 2, "clock": 6}     # fF
DIVIDER_CLOCK = "Xload_clock clock_n clock vdd 0 sg13g2_inv_1"
PUMP_MIRROR = "Xload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u"
BIAS_NODES = dict(en="en", ib_cmp="ib_cmp", ib_ota="ib_ota", ib_cp="ib_cp", ib_reg="ib_reg", vdd="vdd", vss="0")
REGULATOR_NODES = dict(en="en", regulate="regulate", preset="preset", ib="ib_reg", vddc="vddc", vdd="vdd", vss="0")
CORE_NODES = dict(vref="vref", band0="band0", band1="band1", band2="band2", en="en", ib_cmp="ib_cmp", ib_ota="ib_ota",
                  phi="phi", phib="phib", vdd="vddc", vss="0")
RESTORE_NODES = {"in": "phi", "inb": "phib", "out": "clock", "vdd": "vdd", "vss": "0"}
BUFFER_NODES = {"in": "clock", "out": "clk_out", "vdd": "vdd", "vss": "0"}


def mode_pins(regulate, preset=True, drive="vdd_drive"):
    """The regulator's regulate and preset pins, each through a kit inverter from the drive supply. With preset
    None the deck drives preset itself."""
    lines = [f"Xdrive_regulate regulate {'0' if regulate else drive} {drive} 0 sg13g2_inv_1"]
    if preset is not None:
        lines.append(f"Xdrive_preset preset {'0' if preset else drive} {drive} 0 sg13g2_inv_1")
    return lines


def neighbours(corner, includes=(), pump=False):
    """The core on vddc with its regulator and bias, the level shifter, the output buffer into 100 fF, the divider's
    clock input and the wire loads.

    The regulator's regulate and preset pins come from the deck (mode_pins). Without the pump in the deck, a
    diode-connected kit NMOS takes the pump's bias current from ib_cp.
    """
    cells = [corner.netlist, *includes]
    lines = [instance(cells, "bias", "bias", BIAS_NODES), instance(cells, "regulator", "regulator", REGULATOR_NODES)]
    if not pump:
        lines.append(PUMP_MIRROR)
    lines += [instance(cells, "osc_core", "osc", CORE_NODES), instance(cells, "level_shifter", "restore", RESTORE_NODES),
              instance(cells, "out_buffer", "buffer", BUFFER_NODES), "Xload_out clk_out 0 cparasitic c=100f"]
    lines.append(DIVIDER_CLOCK)
    lines += [f"Xw_{node} {node} 0 cparasitic c={load:g}f" for node, load in PLL_WIRES.items()]
    return lines


def deck(corner, points, spans, probes, includes=(), state=None, extra=(), max_step=MAX_STEP, state_at=None,
         regulate=False, preset=True):
    """One transient that steps the band pins and the vref source through points, from the off state.

    The band pins and en are driven by kit inverters, vref comes from its source through a kit resistor, phi
    carries the output buffer with 100 fF and a kit inverter in place of the divider's clock input.
    With state (node voltages from read_state) the run begins with en high from that state instead, and with
    state_at it writes its own state to state.ic at that time. Extra lines go in ahead of the analysis. regulate
    selects the regulator's mode, and preset holds its target filter shorted throughout, as in the band search.
    """
    vdd = corner.vdd
    starts = [start for start, _ in spans]
    stop = spans[-1][1]
    lines = corner.preamble("Oscillator core")
    lines += [f'.include "{path}"' for path in includes]
    lines += [f"Vcore vdd 0 {vdd}", f"Vdrive vdd_drive 0 {vdd}"]

    # CONTROL PINS
    enable = "0" if state else pwl([(0, vdd), (EN_AT, vdd), (EN_AT + EDGE, 0)])
    lines += [f"Vset_en en_n 0 {enable}", "Xdrive_en en en_n vdd_drive 0 sg13g2_inv_1"]
    for bit in range(3):
        levels = [0 if code >> bit & 1 else vdd for code, _ in points]
        lines += [f"Vset_band{bit} band{bit}_n 0 {steps(levels, starts)}",
                  f"Xdrive_band{bit} band{bit} band{bit}_n vdd_drive 0 sg13g2_inv_1"]

    # TUNING VOLTAGE
    lines += [f"Vtune tune 0 {steps([vref for _, vref in points], starts)}",
              "Xr_tune tune vref 0 rppd w=1u l=2u b=0",
              "Xw_vref vref 0 cparasitic c=20f"]

    lines += mode_pins(regulate, preset) + neighbours(corner, includes)

    # START STATE
    # Pins and the tuning voltage are left to their sources, since a later run may change them. The operating
    # point then holds every other node at its voltage, which gives the devices their charge as well.
    if state:
        held = {node: value for node, value in state.items() if node not in DRIVEN and not node.startswith("band")}
        lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in sorted(held.items())))
    lines += list(extra)

    run = ["run"] if state_at is None else [f"stop when time > {state_at:.6e}", "run", "wrnodev state.ic", "resume"]
    lines += [f".tran 10p {stop:.6e} 0 {max_step:.0e}",
              ".control", "set filetype=binary", "save " + " ".join(probes), *run,
              "write run.raw " + " ".join(probes), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_state(path):
    """Node voltages that wrnodev wrote, as {node: volts}."""
    state, _ = read_nodes(path)
    if "xosc.vc" not in state:
        raise ValueError(f"{path}: the state holds no xosc.vc")
    return state


def reading(time, wave, level, start, stop, least_edges=4):
    """Mean frequency from the rising crossings of level inside (start, stop], and the drift of the last
    period over the first. Fewer than least_edges crossings raise."""
    edges = measure.crossings(time, wave, level)
    edges = edges[(edges > start) & (edges <= stop)]
    if len(edges) < max(least_edges, 3):
        raise ValueError(f"{len(edges)} rising edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    periods = np.diff(edges)
    return (len(edges) - 1) / (edges[-1] - edges[0]), periods[-1] / periods[0] - 1


# The comparator and integrator tails, each read from its drain to its footer
TAILS = ("xcomp_a", "xcomp_b", "xota")


def tail_probes(cells):
    """(drain, footer) of each tail, named as the core in cells has them."""
    return [tuple(inner_net(cells, "osc_core", "xosc", f"{stage}.{node}") for node in ("tail", "foot"))
            for stage in TAILS]


def tail_drains(names, data, probes):
    """Least drain voltage of the comparator and integrator tails at each sample."""
    drains = [column(names, data, drain) - column(names, data, foot) for drain, foot in probes]
    return np.min(drains, axis=0)


def sweep(corner, points, lengths, reads, name="core", includes=(), options=(), max_step=MAX_STEP, state=None,
          end_state=False, regulate=False, preset=True):
    """Frequency, drift, vc range and the tails' least drain voltage at each (code, vref) point, read over the last
    part of its span.

    The run starts with en low, so its operating point is that of the stopped core, or with a state from
    read_state, with en high. Every later point starts from the state in which the one before it ended. Options are
    ngspice options of this run alone. With end_state the run's end state comes back beside the results. regulate and
    preset set the regulator's pins as in deck.
    """
    spans = schedule(lengths)
    folder = corner.folder / name
    extra = [".options " + " ".join(options)] if options else []
    # The stop condition that takes the state halts the run again at every later step, so the run goes on at
    # the last point for a few steps and its state is taken there.
    end = spans[-1][1]
    tail = ([points[-1]], [(end, end + 4 * max_step)]) if end_state else ([], [])
    tails = tail_probes([corner.netlist, *includes])
    probes = ["clk_out", "xosc.vc", *[net for pair in tails for net in pair]]
    simulate(deck(corner, points + tail[0], spans + tail[1], probes, includes, state, extra, max_step,
                  end + 2 * max_step if end_state else None, regulate, preset), folder, name)
    names, data = read_raw(folder / "run.raw")
    time = data[:, 0]
    clock, vc = column(names, data, "clk_out"), column(names, data, "xosc.vc")
    tails = tail_drains(names, data, tails)
    if time[-1] < spans[-1][1] * (1 - 1e-9):
        raise ValueError(f"the run ended at {time[-1] * 1e9:.1f} ns, before {spans[-1][1] * 1e9:.1f} ns")
    results = []
    for (code, vref), (_, stop), read in zip(points, spans, reads):
        try:
            freq, drift = reading(time, clock, corner.vdd / 2, stop - read, stop)
        except ValueError as error:
            raise ValueError(f"code {code}, vref {vref:.4f} V: {error}") from None
        inside = (time >= stop - read) & (time <= stop)
        results.append({"code": code, "vref": vref, "freq": freq, "drift": drift,
                        "vc_low": float(np.min(vc[inside])), "vc_high": float(np.max(vc[inside])),
                        "tail_vds": float(np.min(tails[inside]))})
    return (results, read_state(folder / "state.ic")) if end_state else results

