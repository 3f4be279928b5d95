import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from spice.core import deck, schedule
from spice.measure import crossings
from spice.ngspice import column, read_raw, simulate

from .isf import (KICKS, LEAST_SIGNAL, kick_noise, kick_response, kick_scale, mirrored, node_fit, numerical_floor,
                  threshold_response)
from .operating import CYCLE_PROBES, NODES, STEP, TOLERANCE, one_cycle, settled_state, short_run

# KICKS
KICK_OFFSET = 0.5           # kicks sit half a step off phi's edge
WINDOW = 6                  # periods from one kick to the next
FIRST_WINDOW = 16           # for the first kick, long enough to read its advance settled
LEAD = 2                    # periods ahead of the first kick
# A kick on vc leaves a tenth of the advance that it makes on its way, so it takes five times the charge, 4 mV
# on vc, to stand above the numerical noise of a kick. Its advance is still linear in it within that noise.
# vint takes twice the charge of the branches: with the plate gates its kicks at 1 % stood only 7.3 times above
# their numerical noise on the core's schematic.
KICK_SHARE = {"capa": 0.01, "capb": 0.01, "vint": 0.02, "vc": 0.05}      # kick charge over the node's q_max
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
LINEARITY_KICKS = (4, 12)   # phases of these kicks again at twice the charge, one in each half of the cycle
RESIZE_MARGIN = 1.5
MOST_SHARE = 0.2            # largest kick charge over the node's q_max when a kick is sized again
RUNS_AT_ONCE = 4            # kicked runs side by side, in CI too, with the device noise runs beside them
TWIN = ("capb", "capa")     # on the schematic the first branch's Gamma stands for the second's

# THRESHOLD PULSES
# A pulse in series with one comparator's threshold input spans exactly one trip of that comparator. It rises and
# falls while the branch is held in reset, far below the threshold, so its edges move nothing but the charge of the
# comparator's input gates.
THRESHOLD_V = 4e-3          # some 15 ps of trip time on the branch's ramp
THRESHOLD_START = -0.25     # from phi's rising edge, for the comparator on capa; capb's half a period later
THRESHOLD_STOP = 0.75
THRESHOLD_EDGE = 50e-12
THRESHOLD_PULSES = 4        # alternately on capa and capb, each sign once
THRESHOLD_WINDOW = WINDOW   # periods from one pulse to the next after the first
COMPARATOR_INPUTS = {"capa": "xcomp_a", "capb": "xcomp_b"}

# NODE CAPACITANCE
# One kick a node, two periods apart, of a charge that steps the node by some 25 mV
SIZING_CHARGE = {"capa": 20e-15, "capb": 20e-15, "vint": 5e-15, "vc": 5e-15}
SIZING_PHASE = {"capa": 0.25, "capb": 0.75, "vint": 0.25, "vc": 0.25}    # the branches while they charge
STEP_READ = 50e-12          # after the kick, so the banks behind their switches count
STEP_AHEAD = 20e-12


# KICK SOURCES

def kick_pwl(kicks):
    """PWL points of current pulses (time of centre, charge), each KICK_WIDTH long between half heights."""
    points = [(0.0, 0.0)]
    for centre, charge in kicks:
        current = charge / KICK_WIDTH
        start, stop = centre - (KICK_WIDTH + KICK_EDGE) / 2, centre + (KICK_WIDTH + KICK_EDGE) / 2
        points += [(start, 0.0), (start + KICK_EDGE, current), (stop - KICK_EDGE, current), (stop, 0.0)]
    return "PWL(" + " ".join(f"{time:.9e} {value:.6e}" for time, value in points) + ")"


def kick_source(node, kicks):
    # The source drives its current from ground into the node.
    return f"Ikick_{node} 0 {CYCLE_PROBES[node]} {kick_pwl(kicks)}"


# NODE CAPACITANCE

def node_capacitance(time, wave, centre, charge, period):
    """Charge over the step that a kick gives, read against the same stretch of the cycle before.

    The difference to the cycle before is taken just ahead of the kick and STEP_READ after it, so the ramp
    of the node and what earlier kicks left on it both drop out.
    """
    half = (KICK_WIDTH + KICK_EDGE) / 2
    ahead, after = centre - half - STEP_AHEAD, centre + half + STEP_READ
    change = [np.interp(moment, time, wave) - np.interp(moment - period, time, wave) for moment in (ahead, after)]
    step = change[1] - change[0]
    if not step * charge > 0:
        raise ValueError(f"a kick of {charge * 1e15:.1f} fC stepped its node by {step * 1e3:.3f} mV")
    return charge / step


def measure_nodes(corner, band, vref_v, folder):
    """Period, first rising edge, swing and capacitance of each kicked node, from one short run with a sizing
    kick a node after a clean cycle."""
    folder = Path(folder)
    _, _, edges = short_run(corner, band, vref_v, folder / "clean", 3)
    period = float(np.mean(np.diff(edges)))
    first = float(edges[0])

    kicks = {node: first + (1 + 2 * index + SIZING_PHASE[node]) * period for index, node in enumerate(NODES)}
    lines = [kick_source(node, [(kicks[node], SIZING_CHARGE[node])]) for node in NODES]
    names, data, edges = short_run(corner, band, vref_v, folder / "sizing", 2 * len(NODES) + 2, lines)
    _, clean = one_cycle(names, data, edges[0], edges[1])
    if edges[1] > min(kicks.values()):
        raise ValueError("the sizing kicks come before the clean cycle has ended")
    sizes = {}
    for node in NODES:
        capacitance = node_capacitance(data[:, 0], column(names, data, CYCLE_PROBES[node]), kicks[node],
                                       SIZING_CHARGE[node], period)
        swing = float(np.ptp(clean[node]))
        sizes[node] = (capacitance, swing)
    return period, first, sizes


# KICKED RUNS

def kick_schedule(first, period):
    """Centres of the regular kicks, then of the linearity kicks at the phases of their partners, and the end
    of the last window."""
    phases = (np.arange(KICKS) + KICK_OFFSET) / KICKS
    phases = np.concatenate([phases, phases[list(LINEARITY_KICKS)]])
    windows = np.full(len(phases), WINDOW)
    windows[0] = FIRST_WINDOW
    starts = LEAD + np.concatenate([[0], np.cumsum(windows)])
    return first + (starts[:-1] + phases) * period, first + (starts[-1] + 0.5) * period


def kick_charges(sizes):
    """Charge of each kick on every node, the regular kicks and then the linearity kicks at twice the charge.
    Kicks alternate in sign, so the phase that they leave behind stays within one shift of the plan."""
    partners = list(LINEARITY_KICKS)
    signs = np.array([(-1) ** index for index in range(KICKS)] + [(-1) ** partner for partner in partners])
    scales = np.array([1.0] * KICKS + [2.0] * len(partners))
    return {node: KICK_SHARE[node] * sizes[node][0] * sizes[node][1] * signs * scales for node in NODES}


def kicked_edges(corner, band, vref_v, folder, node, kicks, stop):
    """phi's rising edges with kicks (centre, charge) into node, or with no charge when node is None."""
    state = settled_state(corner, band, vref_v, folder)
    source = kick_source(node, kicks) if node else kick_source(NODES[0], [(centre, 0.0) for centre, _ in kicks])
    simulate(deck(corner, [(band, vref_v)], schedule([stop]), ["phi"], state=state,
                  extra=[source, f".options {TOLERANCE}"], max_step=STEP), folder, "kicks")
    names, data = read_raw(Path(folder) / "run.raw")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise ValueError(f"the run of {node or 'the reference'} ended at {data[-1, 0] * 1e9:.1f} ns")
    return crossings(data[:, 0], column(names, data, "phi"), corner.vdd / 2, band=0.1 * corner.vdd)


# THRESHOLD RUNS

def threshold_netlist(text, sources):
    """The netlist text with a source, from sources {node: PWL}, in series with the threshold input of the
    comparator on each node. The source sits between vc and that comparator's input alone. In an extracted
    core the comparator's pair is found as the devices gated by vc with a channel on that comparator's nets."""
    found = re.search(r"(?ims)^\.subckt\s+osc_core\b.*?^\.ends\b", text)
    if not found:
        raise ValueError("the netlist has no osc_core to pulse a comparator's threshold in")
    block = found.group(0)
    for node, pwl in sources.items():
        instance = COMPARATOR_INPUTS[node]
        moved = f"vthreshold_{node}"
        line = re.search(rf"(?im)^{instance}\s+\S+\s+(\S+)\b", block)
        if line and line.group(1).lower() == "vc":
            block = block[:line.start(1)] + moved + block[line.end(1):]
        else:
            pair = re.compile(rf"(?im)^(x\S*\s+{instance}_\S+\s+)vc(\s+{instance}_\S+\s)")
            block, count = pair.subn(rf"\g<1>{moved}\g<2>", block)
            if not count:
                raise ValueError(f"the core's netlist has no comparator {instance} with its threshold at vc")
        block = re.sub(r"(?im)^\.ends\b", f"Vthreshold_{node} {moved} vc {pwl}\n.ends", block)
    return text[:found.start()] + block + text[found.end():]


def threshold_pwl(pulses):
    """PWL of voltage pulses (start, stop, volts), each with THRESHOLD_EDGE ramps."""
    points = [(0.0, 0.0)]
    for start, stop, volts in pulses:
        points += [(start, 0.0), (start + THRESHOLD_EDGE, volts), (stop, volts), (stop + THRESHOLD_EDGE, 0.0)]
    return "PWL(" + " ".join(f"{time:.9e} {value:.6e}" for time, value in points) + ")"


def threshold_edges(corner, band, vref_v, folder, pulses, stop):
    """phi's rising edges with threshold pulses {node: [(start, stop, volts)]}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells_threshold.spice"
    netlist.write_text(threshold_netlist(corner.netlist.read_text(errors="replace"),
                                         {node: threshold_pwl(spans) for node, spans in pulses.items()}))
    pulsed = corner.with_netlist(netlist)
    state = settled_state(corner, band, vref_v, folder)
    simulate(deck(pulsed, [(band, vref_v)], schedule([stop]), ["phi"], state=state,
                  extra=[f".options {TOLERANCE}"], max_step=STEP), folder, "pulses")
    names, data = read_raw(folder / "run.raw")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise ValueError(f"the threshold run ended at {data[-1, 0] * 1e9:.1f} ns")
    return crossings(data[:, 0], column(names, data, "phi"), corner.vdd / 2, band=0.1 * corner.vdd)


def threshold_schedule(first, period):
    """Comparator, voltage and time of each threshold pulse, the end of the run, and the pulses' (start, stop,
    volts) spans per comparator at a scale of their voltage."""
    index = np.arange(THRESHOLD_PULSES)
    nodes = [("capa", "capb")[k % 2] for k in index]
    volts = THRESHOLD_V * np.where(index % 4 < 2, 1.0, -1.0)
    cycles = LEAD + np.concatenate([[0], FIRST_WINDOW + THRESHOLD_WINDOW * index[:-1]])
    starts = first + (cycles + 0.5 * (index % 2)) * period
    times = starts + (THRESHOLD_START + THRESHOLD_STOP) / 2 * period
    stop = first + (cycles[-1] + THRESHOLD_WINDOW + 1) * period

    def spans(scale):
        return {node: [(start + THRESHOLD_START * period, start + THRESHOLD_STOP * period, scale * value)
                       for start, value, owner in zip(starts, volts, nodes) if owner == node]
                for node in COMPARATOR_INPUTS}
    return nodes, volts, times, stop, spans


# ALL RUNS

def all_edges(corner, band, vref_v, folder, kicked, centres, charges, stop, threshold_stop, spans):
    """phi's edges of every run, RUNS_AT_ONCE at a time: the kicks' reference with no charge, the threshold
    runs at zero volts and at the pulses' voltage, and the kicks into each node of kicked. The threshold run at
    zero volts is the second run with no charge, beside the kicks' reference."""
    # the kicked runs are some three times as long as the threshold runs, so they go first
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        futures = {"reference": pool.submit(kicked_edges, corner, band, vref_v, folder / "reference", None,
                                            list(zip(centres, charges[NODES[0]])), stop)}
        futures |= {node: pool.submit(kicked_edges, corner, band, vref_v, folder / node, node,
                                      list(zip(centres, charges[node])), stop) for node in kicked}
        futures |= {"still": pool.submit(threshold_edges, corner, band, vref_v, folder / "threshold_reference",
                                         spans(0.0), threshold_stop),
                    "pulsed": pool.submit(threshold_edges, corner, band, vref_v, folder / "threshold", spans(1.0),
                                          threshold_stop)}
        return {name: future.result() for name, future in futures.items()}


def resize_factor(node, edges, reference, centres, charges, floor):
    """Factor on the charge that would lift a node's kicks RESIZE_MARGIN times over LEAST_SIGNAL times the
    larger of the floor and the scatter of its kicks, and the share of q_max that it gives."""
    shifts = kick_response(edges, reference, centres)
    noise = kick_noise(shifts.phase[:KICKS], shifts.advance[:KICKS], charges[:KICKS])
    factor = RESIZE_MARGIN * LEAST_SIGNAL * max(noise, floor) / kick_scale(shifts)
    return factor, KICK_SHARE[node] * factor


def node_result(corner, band, vref_v, folder, node, edges, centres, charges, size, floor, stop):
    """NodeIsf of a node and the figures of its checks. A node whose kicks do not stand LEAST_SIGNAL times above
    the floor and the scatter of its kicks is kicked again once, harder by the missing factor and a margin, up
    to MOST_SHARE of its q_max."""
    try:
        return node_fit(node, edges[node], edges["reference"], centres, charges, size, floor)
    except ValueError as error:
        factor, share = resize_factor(node, edges[node], edges["reference"], centres, charges, floor)
        if "numerical noise" not in str(error) or factor <= 1 or share > MOST_SHARE:
            raise
        print(f"# {node}: {error}; kicked again at {share * 100:.1f} % of q_max", flush=True)
        charges = charges * factor
        again = kicked_edges(corner, band, vref_v, folder / f"{node}_again", node, list(zip(centres, charges)), stop)
        return node_fit(node, again, edges["reference"], centres, charges, size, floor)


def write_tables(folder, results, report, floor):
    """isf.csv with Gamma of each node over the cycle, and isf_nodes.csv with each node's figures."""
    with open(folder / "isf.csv", "w") as table:
        table.write("node,phase,gamma\n")
        for node, isf in results.items():
            for phase, value in zip(isf.phase, isf.gamma):
                table.write(f"{node},{phase:.5f},{value:.6g}\n")
    with open(folder / "isf_nodes.csv", "w") as table:
        table.write("node,c_node_f,swing_v,q_max_c,gamma_rms,gamma_dc,kick_c,rms_advance_s,kick_noise_s,floor_s,"
                    "fit_residual_s,decay_ratio,settling_share,linearity_ratios,kicked_as\n")
        for node, isf in results.items():
            info = report[node]
            table.write(f"{node},{isf.c_node_f:.5g},{isf.swing_v:.5g},{isf.q_max_c:.5g},{isf.gamma_rms:.5g},"
                        f"{isf.gamma_dc:.5g},{info['kick']:.4g},{info['rms_advance']:.4g},{info['noise']:.3g},"
                        f"{floor:.3g},{info['scatter']:.3g},"
                        f"{info['ratio']:.3f},{info['settling']:.3g},"
                        f"{' '.join(f'{ratio:.4f}' for ratio in info['linearity'])},{info.get('twin', node)}\n")


def measure(corner, band, vref_v, folder, twin=False):
    """Gamma of each node in NODES from KICKS settled kicks over the cycle, with the linearity and settling
    checks, each comparator's ThresholdResponse, and the numerical floor of a kick. Returns (NodeIsf by node,
    the checks' figures by node, ThresholdResponse by node, floor) and writes isf.csv and isf_nodes.csv in
    folder. With twin, for the schematic's two equal branches, capb is not kicked and takes capa's Gamma half
    a period on."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kicked = [node for node in NODES if not (twin and node == TWIN[0])]
    period, first, sizes = measure_nodes(corner, band, vref_v, folder)
    centres, stop = kick_schedule(first, period)
    nodes, volts, times, threshold_stop, spans = threshold_schedule(first, period)
    charges = kick_charges(sizes)

    # ZERO-CHARGE PAIR, THRESHOLD PULSES AND KICKS
    edges = all_edges(corner, band, vref_v, folder, kicked, centres, charges, stop, threshold_stop, spans)
    floor = numerical_floor(edges["still"], edges["reference"], centres)
    thresholds = threshold_response(kick_response(edges["pulsed"], edges["still"], times), edges["pulsed"],
                                    edges["still"], times, volts, nodes)

    # FITS
    results, report = {}, {}
    for node in kicked:
        results[node], report[node] = node_result(corner, band, vref_v, folder, node, edges, centres, charges[node],
                                                  sizes[node], floor, stop)
    if twin:
        node, source = TWIN
        results[node] = mirrored(results[source], *sizes[node])
        report[node] = dict(report[source], twin=source)
    results = {node: results[node] for node in NODES}
    write_tables(folder, results, report, floor)
    return results, report, thresholds, floor
