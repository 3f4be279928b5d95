import dataclasses
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import jitter, linear
from model.jitter import BAND_HZ, CHECK_PER_DECADE, POINTS_PER_DECADE, RATIO, REVERSING, offsets, rj_ps, total_dbc_hz
from spice import extract
from spice.corner import Corner
from spice.ngspice import cpu_seconds

from . import device_noise, kicks, operating, placement
from .operating import NODES
from .sources import CORE_SOURCES, FILTER_SOURCES, source_names

ROOT = Path(__file__).resolve().parents[2]


# NETLIST

def with_core_schematic(netlist, folder):
    """The bench's netlist with the core's schematic added, where the configuration leaves the core out."""
    netlist = Path(netlist)
    if re.search(r"(?im)^\.subckt\s+osc_core\b", netlist.read_text(errors="replace")):
        return netlist, "extracted core" if "extracted by Magic" in netlist.read_text(errors="replace") else "schematic"
    text = netlist.read_text(errors="replace") + "\n* CORE SCHEMATIC\n"
    text += placement.inlined(ROOT / "ip/osc_core.spice",
                              {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)})
    combined = Path(folder) / "cells_with_core.spice"
    combined.write_text(text)
    return combined, "schematic core"


# ESTIMATE

def estimate(params, isf, noise, thresholds, grid):
    """The model's estimate, with each device of the noise runs given to its source."""
    return jitter.estimate(params, isf, noise, thresholds, grid, NODES,
                           source_names(noise.core.devices, CORE_SOURCES),
                           source_names(noise.filter.devices, FILTER_SOURCES))


def unsigned_check(params, isf, noise, thresholds, grid):
    """The sources whose current reverses, with their flicker taken as if that current kept its direction."""
    core = noise.core
    unsigned = dataclasses.replace(noise, core=dataclasses.replace(core, direction=np.ones(len(core.phase))))
    _, _, plain = estimate(params, isf, unsigned, thresholds, grid)
    return [source for source in plain if source.name in REVERSING]


def coarse_check(params, isf, noise, thresholds):
    """rj on the coarser grid of CHECK_PER_DECADE points a decade."""
    coarse = offsets(per_decade=CHECK_PER_DECADE)
    _, _, sources = estimate(params, isf, noise, thresholds, coarse)
    return rj_ps(coarse, total_dbc_hz(sources))


# TABLES

def write_table(path, offset_hz, sources):
    names = [source.name for source in sources] + ["total"]
    levels = [source.in_lock_dbc_hz for source in sources] + [total_dbc_hz(sources)]
    with open(path, "w") as table:
        table.write("offset_hz," + ",".join(f'"{name}"' for name in names) + "\n")
        for k, offset in enumerate(offset_hz):
            table.write(f"{offset:.6e}," + ",".join(f"{level[k]:.3f}" for level in levels) + "\n")


# REPORT

def report_placement(view):
    if not view.places:
        return
    devices = [place for place in view.places.values() if place != placement.FLOATING]
    print(f"# drawn core: {len(devices)} devices placed on {len(set(devices))} schematic devices by model, nets and "
          f"size, {len(view.places) - len(devices)} floating-wire resistors; OTA first stage at {view.o1}")


def report_sensitivities(isf, report, thresholds, floor):
    print(f"# numerical floor of a kick, from two runs with no charge: {floor * 1e12:.3f} ps")
    for node in NODES:
        entry, info = isf[node], report[node]
        if "twin" in info:
            print(f"# ISF {node}: {info['twin']}'s Gamma half a period on, the schematic's branches being equal: "
                  f"Gamma_rms {entry.gamma_rms:.4f}, Gamma_dc {entry.gamma_dc:+.4f}, q_max {entry.q_max_c * 1e15:.1f} fC "
                  f"({entry.c_node_f * 1e15:.0f} fF, {entry.swing_v:.3f} V)")
            continue
        print(f"# ISF {node}: Gamma_rms {entry.gamma_rms:.4f}, Gamma_dc {entry.gamma_dc:+.4f}, "
              f"q_max {entry.q_max_c * 1e15:.1f} fC ({entry.c_node_f * 1e15:.0f} fF, {entry.swing_v:.3f} V), kicks of "
              f"{info['kick'] / entry.q_max_c * 100:.1f} % of q_max moving the phase {info['rms_advance'] * 1e12:.3f} ps "
              f"rms, scatter of a kick {info['noise'] * 1e12:.3f} ps, recovery {info['ratio']:.3f} a period, "
              f"settling share {info['settling']:.3f}, linearity "
              + " ".join(f"{ratio:.3f}" for ratio in info["linearity"]))
    for node, response in thresholds.items():
        print(f"# threshold of the comparator on {node}: {response.advance[0] * 1e9:+.3f} ps/mV at the first edge, "
              f"{response.advance[5] * 1e9:+.3f} at the sixth, {response.settled * 1e9:+.4f} settled, recovery "
              f"{response.ratio:.3f} a period")


def report_device_noise(noise):
    integrator = noise.integrator
    ota = [d for d, name in enumerate(source_names(integrator.devices, CORE_SOURCES)) if name == "integrator OTA"]
    density = np.sqrt(jitter.log_interp(np.array([10e3, 1e6]), integrator.frequency_hz,
                                        integrator.vref_v2_hz[ota].sum(axis=0)))
    print(f"# OTA first stage held at {integrator.o1_v:.4f} V, its output balanced at vc's mean; "
          f"{integrator.gm_a_v[0] * 1e3:.2f} mA/V from vref to vc; input noise {density[0] * 1e9:.1f} nV/rtHz at "
          f"10 kHz and {density[1] * 1e9:.1f} at 1 MHz")
    for trip in noise.trips:
        print(f"# comparator on {trip.node}: trip at phase {trip.phase:.3f}, {trip.trip_v:.4f} V held, gain "
              f"{trip.gain:.1f}, input noise {math.sqrt(trip.white_v2) * 1e6:.0f} uV rms over its band")


def report_estimate(corner, loop, duty, grid, sources, result, plain, path_ohm, coarse_ps):
    print(f"# loop at ratio {RATIO}: |Kvco| {loop.kvco_hz_v / 1e6:.1f} MHz/V, inner loop {loop.inner_s * 1e9:.2f} ns, "
          f"bandwidth {linear.bandwidth_of(loop.closed_loop) / 1e6:.3f} MHz, pump on for {duty * 100:.2f} % of "
          f"a reference period (model at {corner.name})")
    at_1mhz = np.argmin(abs(grid - 1e6))
    for source in sorted(sources, key=lambda source: -rj_ps(grid, source.in_lock_dbc_hz)):
        own = rj_ps(grid, source.in_lock_dbc_hz)
        print(f"# source {source.name}: {own:.2f} ps rms, {100 * (own / result) ** 2:.1f} % of the variance, "
              f"L(1 MHz) {source.in_lock_dbc_hz[at_1mhz]:.1f} dBc/Hz in lock, {source.free_dbc_hz[at_1mhz]:.1f} "
              f"free running, {source.route}")
    print("# check: with their flicker unsigned, as if their current kept its direction, " + ", ".join(
        f"{source.name} would give {rj_ps(grid, source.in_lock_dbc_hz):.2f} ps" for source in plain))
    print(f"# check: vint's Gamma_dc stands for {path_ohm / 1e3:.1f} kOhm from the active "
          f"branch to vint, R1 and a transmission gate")
    print(f"# integrated from {BAND_HZ[0] / 1e3:g} kHz to {BAND_HZ[1] / 1e6:g} MHz on {POINTS_PER_DECADE} points a "
          f"decade; {CHECK_PER_DECADE} a decade gives {coarse_ps:.3f} ps")
    print("# reference ideal: its phase noise reaches the output through N*G/(1+G) and is not in rj_ps")
    print("# estimate from simulated sensitivities (ISF) and device noise (.noise), not from a noiseless run")


def report_result(core_view, result):
    print(f"# cpu time {cpu_seconds():.0f} s")
    print(f"# rj_ps: model estimate from the {core_view}'s impulse sensitivity and device noise")
    print(f"rj_ps = {result:.6g}")


# BENCH

def main():
    # every deck of the bench, the model's too, reads the netlist from the environment
    netlist, core_view = with_core_schematic(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    corner = Corner.from_environment()
    print(f"# oscillator core: {core_view}", flush=True)
    folder = corner.folder

    # MODEL AND OPERATING POINT
    # The model's decks run beside the operating point's, and the device noise runs beside the kicked runs, each
    # ngspice on one thread and each in a folder of its own.
    with ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(extract.parameters, folder)
        band, vref, frequency = operating.operating_point(corner)
        print(f"# core at band {band}, vref {vref:.5f} V: {frequency / 1e6:.3f} MHz", flush=True)
        params = fitting.result()

    # SENSITIVITIES AND DEVICE NOISE
    view = placement.core_view(corner.netlist)
    report_placement(view)

    def noise_runs():
        phase, waves = operating.cycle(corner, band, vref, folder)
        return phase, waves, device_noise.measure_all(corner, band, vref, phase, waves, folder, view)

    with ThreadPoolExecutor(max_workers=1) as pool:
        noising = pool.submit(noise_runs)
        isf, report, thresholds, floor = kicks.measure(corner, band, vref, folder, twin=not view.places)
        report_sensitivities(isf, report, thresholds, floor)
        phase, waves, noise = noising.result()
    report_device_noise(noise)

    # PHASE NOISE AND JITTER
    grid = offsets()
    loop, duty, sources = estimate(params, isf, noise, thresholds, grid)
    result = rj_ps(grid, total_dbc_hz(sources))
    plain = unsigned_check(params, isf, noise, thresholds, grid)
    coarse_ps = coarse_check(params, isf, noise, thresholds)
    report_estimate(corner, loop, duty, grid, sources, result, plain, jitter.vint_path_ohm(isf, loop, params), coarse_ps)
    write_table(folder / "phase_noise.csv", grid, sources)
    (folder / "run.txt").write_text(f"{corner.name}, {core_view}, ratio {RATIO}, rj {result:.2f} ps from "
                                    f"{BAND_HZ[0] / 1e3:g} kHz to {BAND_HZ[1] / 1e6:g} MHz\n")
    report_result(core_view, result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
