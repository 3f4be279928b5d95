import math

import numpy as np

from spice import measure
from spice.core import DRIVEN, mode_pins, neighbours
from spice.netlist import instance
from spice.ngspice import column, read_raw, seconds_of, simulate
from spice.tones import fit_tones, worst

TONES = (1.9e6, 5.3e6, 14.1e6)     # Hz
TONE_MV = 5.0
SOURCE_OHMS = 1
EDGES = 300
MAX_STEP = 50e-12
OPTIONS = ("klu", "method=trap", "reltol=1e-4")
PROBES = ["clk_out", "vdd", "vddc", "vref"]

# SETTLING
# The run starts from the confirming run's end state at the same code and vref, so only the tones' own start has to
# die away. The regulator's loop is its slowest part: with 1.5 mA of load, near the core's 1.2 mA, its AC runs put
# unity gain near 8 MHz at tt and 6 MHz at ss_hot, so 100 ns is about four of its time constants, and the inner
# loop, near 11 MHz, is faster.
SETTLE = 100e-9
MARGIN = 4                  # periods run beyond the last edge of the window

# Wire loads of the pump and filter as ip/pll.spice gives them; the core's neighbours carry those of the bias lines
# and phi
WIRES = {"up": 4, "upb": 4, "dn": 4, "dnb": 4, "vref": 20, "vz": 10, "ib_cp": 15}
PUMP_NODES = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "cp_en": "cp_en", "preset": "preset", "en": "en",
              "ib": "ib_cp", "vout": "vref", "vz": "vz", "vddc": "vddc", "vdd": "vdd", "vss": "0"}
FILTER_NODES = {"vout": "vref", "vz": "vz", "vdd": "vddc", "vss": "0"}
IDLE = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "cp_en": 0, "en": 1}
TARGET_NODES = ("xregulator.target", "xregulator.tap")
SOURCES = {"vdd", "vdd_drive", "vdd_tone1", "vdd_tone2", "vdd_source", "set_0_n", "set_1_n", "tune"}


def run_length(frequency):
    return SETTLE + (EDGES + MARGIN) / frequency


def supply(vdd):
    """VDD with the three tones in series, each a sine from zero phase at the run's start."""
    nodes = ["0", "vdd_tone1", "vdd_tone2", "vdd_source"]
    lines = [f"Vtone{index + 1} {nodes[index + 1]} {nodes[index]} SIN({vdd if index == 0 else 0:g} "
             f"{TONE_MV / 1e3:g} {frequency:g})" for index, frequency in enumerate(TONES)]
    # The source's 1 ohm stands for the supply network and is part of the stimulus, so it is no kit resistor
    lines.append(f"Rsource vdd_source vdd {SOURCE_OHMS}")
    return lines


def pins(code, regulate):
    levels = IDLE | {f"band{bit}": code >> bit & 1 for bit in range(3)}
    lines = [f"Xdrive_{pin} {pin} set_{level}_n vdd_drive 0 sg13g2_inv_1" for pin, level in levels.items()]
    return lines + mode_pins(regulate, preset=False)


def held(state, vref, target_nodes):
    """The start state: every node of the state but the sources' and the pins', with vref and vz on the filter's
    charge and the regulator's target at its divider tap."""
    pins = set(IDLE) | {"en_n"} | {f"band{bit}{end}" for bit in range(3) for end in ("", "_n")}
    start = {node: value for node, value in state.items()
             if node not in SOURCES | DRIVEN | pins and not node.startswith("xr_tune.")}
    target, tap = target_nodes
    if tap not in state:
        raise ValueError(f"the state holds no {tap}")
    start |= {"vref": vref, "vz": vref, target: state[tap]}
    return start


def deck(corner, code, vref, state, regulate, stop, target_nodes=TARGET_NODES):
    vdd = corner.vdd
    cells = [corner.netlist]
    lines = corner.preamble("Supply tones")

    # SUPPLIES
    lines += supply(vdd)
    lines += [f"Vdrive vdd_drive 0 {vdd}", f"Vset_0 set_0_n 0 {vdd}", "Vset_1 set_1_n 0 0"]

    # PINS
    lines += pins(code, regulate)

    # PUMP AND FILTER
    lines += [instance(cells, "pump", "pump", PUMP_NODES), instance(cells, "loop_filter", "filter", FILTER_NODES)]
    lines += [f"Xw_{node} {node} 0 cparasitic c={farads:g}f" for node, farads in WIRES.items()]

    # CORE ON ITS RAIL
    lines += neighbours(corner, pump=True)

    # START STATE
    start = held(state, vref, target_nodes)
    lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in sorted(start.items())))

    lines += [".options " + " ".join(OPTIONS), f".tran 10p {stop:.6e} 0 {MAX_STEP:.0e}",
              ".control", "set num_threads=1", "set filetype=binary", "save " + " ".join(PROBES), "run",
              "write run.raw " + " ".join(PROBES), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window(edges, settle=SETTLE, count=EDGES):
    """The first count edges after settle."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[edges > settle]
    if len(inside) < count:
        raise ValueError(f"{len(inside)} edges after {settle * 1e9:g} ns, where the fit takes {count}")
    return inside[:count]


def reading(names, data, vdd):
    """The fit of the window's output edges, and the mean and peak to peak of vddc over it."""
    time = data[:, 0]
    edges = window(measure.crossings(time, column(names, data, "clk_out"), vdd / 2, band=0.1 * vdd))
    fit = fit_tones(edges, TONES)
    inside = (time >= edges[0]) & (time <= edges[-1])
    rail = column(names, data, "vddc")[inside]
    return fit, edges, float(np.mean(rail)), float(np.ptp(rail))


def run(corner, code, vref, state, regulate, frequency, target_nodes=TARGET_NODES, name="tones"):
    folder = corner.folder / name
    stop = run_length(frequency)
    log = simulate(deck(corner, code, vref, state, regulate, stop, target_nodes), folder, name)
    names, data = read_raw(folder / "run.raw")
    if data[-1, 0] < stop - MAX_STEP / 100:
        raise ValueError(f"the tone run ended at {data[-1, 0] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    fit, edges, rail_mean, rail_swing = reading(names, data, corner.vdd)
    return {"fit": fit, "edges": edges, "vddc": rail_mean, "vddc_swing": rail_swing, "cpu": seconds_of(log)}


def tone_lines(fit):
    return [f"# tone {tone.frequency / 1e6:g} MHz: {tone.ps_per_mv(TONE_MV):.4g} ps/mV, phase "
            f"{math.degrees(tone.phase):.1f} deg against the tone's sine" for tone in fit.tones]


def sensitivity(fit):
    return worst(fit.tones, TONE_MV)


def drift_check(edges):
    """The worst tone with a parabola in place of the line, and the change of period over the window that the
    parabola finds (ppm), for a drift left in the window."""
    fit = fit_tones(edges, TONES, order=2)
    return {"worst": sensitivity(fit).ps_per_mv(TONE_MV), "period_ppm": 1e6 * fit.period_change / fit.period}
