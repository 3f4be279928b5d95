import os
import sys

import numpy as np

from spice import measure
from spice.core import mode_pins, neighbours, read_state
from spice.corner import Corner
from spice.ngspice import column, cpu_seconds, read_raw, simulate

MODES = ("bypass", "regulated")
RAIL_SHARE = 0.9            # vddc's target over VDD
RAIL_TOLERANCE = 0.01

SUPPLY_RISE = 20e-9
REGULATE_AT = 30e-9         # CTRL.regulate is written while the logic is in OFF, ahead of enable
EN_AT = 40e-9               # en and preset rise 20 ns after the supply, as in the BIAS state
STIMULUS_EDGE = 70e-12
END = 2.15e-6
CHECK = 2e-6                # after en
WINDOW = 100e-9             # on each side of the check
MIN_EDGES = 8               # about 14 in a window at tt
MAX_STEP = 100e-12          # 500 ps stops on its time step in the bias start at reltol 1e-3

# NUMERICS
# The start, through en's rise and the bias, preset and filter start, is read only for en's edge, the first phi
# edge and its end state. It runs at reltol 1e-3 and a truncation limit so loose that the largest step sets the
# pace, for about half the CPU of the configuration's tolerance. Both windows and the vref sample lie in a second run
# at the configuration's tolerance, from that state TIGHT ahead of the early window, in which the core's own state
# settles again. ngspice applies no option change at a resume, so the two parts are separate runs.
LOOSE_OPTIONS = ("klu", "reltol=1e-3", "trtol=100")
TIGHT_OPTIONS = ("klu",)
TIGHT = 150e-9              # about 20 periods of band 3

SOURCES = {"vdd", "vdd_logic", "stim_en", "stim_regulate"}

# DISCHARGED START
DISCHARGED = ["vref", "vz", "vddc", "ib_cmp", "ib_ota", "ib_cp", "ib_reg", "phi", "phib",
              "xbias.enb", "xbias.kick", "xbias.start", "xbias.detect", "xbias.nbias", "xbias.pbias",
              "xbias.pcasc", "xbias.res_top", "xbias.mirror1", "xbias.mirror2",
              "xbias.cmp_mid", "xbias.ota_mid", "xbias.cp_mid", "xbias.reg_mid",
              "xosc.vc", "xosc.vint", "xosc.vosc", "xosc.capa", "xosc.capb", "xosc.setb", "xosc.resetb"]


def startup_mode():
    mode = os.environ.get("PLL_STARTUP_MODE", "bypass")
    if mode not in MODES:
        raise SystemExit(f"PLL_STARTUP_MODE is {mode}, not one of {', '.join(MODES)}")
    return mode


def falling_stimulus(vdd, at):
    """A stimulus at vdd from the end of the supply ramp that falls at the given time, so that its kit inverter
    asserts the pin then."""
    return f"PWL(0 0 {SUPPLY_RISE:.6e} {vdd} {at:.6e} {vdd} {at + STIMULUS_EDGE:.6e} 0)"


def circuit(corner, state=None, regulate=False):
    """The loop's blocks from the off state, or with the supply up and en high from state. With regulate the
    regulator's regulate pin rises before en, as the logic drives it, and otherwise it stays low (bypass)."""
    vdd = corner.vdd
    lines = corner.preamble("Start-up")

    # SUPPLIES AND EN
    if state:
        lines += [f"Vsupply vdd 0 {vdd}", f"Vlogic vdd_logic 0 {vdd}", "Vstim_en stim_en 0 0"]
    else:
        ramp = f"PWL(0 0 {SUPPLY_RISE:.6e} {vdd})"
        lines += [f"Vsupply vdd 0 {ramp}", f"Vlogic vdd_logic 0 {ramp}",
                  f"Vstim_en stim_en 0 {falling_stimulus(vdd, EN_AT)}"]

    # CONTROL DRIVERS
    lines += ["Xdrive_en en stim_en vdd_logic 0 sg13g2_inv_1",
              "Xdrive_preset preset stim_en vdd_logic 0 sg13g2_inv_1",
              "Xdrive_cp_en cp_en vdd_logic vdd_logic 0 sg13g2_inv_1"]

    # BAND 3
    lines += ["Xdrive_band0 band0 0 vdd_logic 0 sg13g2_inv_1",
              "Xdrive_band1 band1 0 vdd_logic 0 sg13g2_inv_1",
              "Xdrive_band2 band2 vdd_logic vdd_logic 0 sg13g2_inv_1"]

    # QUIET PHASE DETECTOR
    lines += ["Xdrive_up up vdd_logic vdd_logic 0 sg13g2_inv_1",
              "Xdrive_upb upb 0 vdd_logic 0 sg13g2_inv_1",
              "Xdrive_dn dn vdd_logic vdd_logic 0 sg13g2_inv_1",
              "Xdrive_dnb dnb 0 vdd_logic 0 sg13g2_inv_1"]

    # LOOP
    lines += ["Xpump up upb dn dnb cp_en preset en ib_cp vref vz vddc vdd 0 pump",
              "Xfilter vref vz vddc 0 loop_filter"]
    if regulate:
        lines += [f"Vstim_regulate stim_regulate 0 {0 if state else falling_stimulus(vdd, REGULATE_AT)}",
                  "Xdrive_regulate regulate stim_regulate vdd_logic 0 sg13g2_inv_1"]
    else:
        lines += mode_pins(False, None, "vdd_logic")
    lines += neighbours(corner, pump=True)

    # WIRE LOADS
    loads = {"up": 4, "upb": 4, "dn": 4, "dnb": 4, "vref": 20, "vz": 10, "ib_cp": 15}
    lines += [f"Xw_{node} {node} 0 cparasitic c={farads}f" for node, farads in loads.items()]

    # START STATE
    # The sources' own nodes are left to them. Every other node is held at its voltage for the operating point.
    if state:
        held = {node: value for node, value in state.items() if node not in SOURCES}
        lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in sorted(held.items())))
    else:
        lines.append(".ic " + " ".join(f"v({node})=0" for node in DISCHARGED))
    return lines


def start_deck(corner, stop, regulate=False):
    """From the off state to stop, where the run halts and writes its state."""
    probes = "en phi vddc" if regulate else "en phi"
    lines = circuit(corner, regulate=regulate)
    lines += [".options " + " ".join(LOOSE_OPTIONS),
              f".tran 100p {stop + 4 * MAX_STEP:.6e} 0 {MAX_STEP:.0e}",
              ".control", "set num_threads=1", "set filetype=binary", f"save {probes}",
              f"stop when time > {stop:.6e}", "run", "wrnodev state.ic", f"write run.raw {probes}", "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def check_deck(corner, state, length, regulate=False):
    """From state, with the supply up and en high, for length."""
    probes = "phi vref vddc" if regulate else "phi vref"
    lines = circuit(corner, state, regulate)
    lines += [".options " + " ".join(TIGHT_OPTIONS),
              f".tran 100p {length:.6e} 0 {MAX_STEP:.0e}",
              ".control", "set num_threads=1", "set filetype=binary", f"save {probes}", "run",
              f"write run.raw {probes}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def en_rise(time, en, level, after=30e-9):
    """First rising crossing of level by en after the given time."""
    edges = measure.crossings(time, en, level)
    edges = edges[edges >= after]
    if not len(edges):
        raise ValueError(f"en never rises through {level:.3f} V after {after * 1e9:g} ns")
    return float(edges[0])


def window(edges, start, stop):
    """Frequency over whole periods from the edges in [start, stop), and their count. With fewer than
    MIN_EDGES edges the frequency is 0."""
    inside = edges[(edges >= start) & (edges < stop)]
    if len(inside) < MIN_EDGES:
        return 0.0, len(inside)
    return (len(inside) - 1) / (inside[-1] - inside[0]), len(inside)


def frequency_error_pct(early, settled):
    """Error of the early window against the settled one, 100 % when either is not counted."""
    if not (early > 0 and settled > 0):
        return 100.0
    return 100 * abs(early - settled) / settled


def sample(time, wave, at):
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"no sample at {at * 1e9:.1f} ns in a run from {time[0] * 1e9:.1f} to "
                         f"{time[-1] * 1e9:.1f} ns")
    return float(np.interp(at, time, wave))


def core_half(vdd, regulate):
    """Mid level of the core's own swing, on VDD in bypass and on vddc's target in regulated mode."""
    return (RAIL_SHARE if regulate else 1.0) * vdd / 2


def figures(vdd, en_time, start_edges, time, phi, vref, vddc=None):
    """The bench's figures from en's edge and the phi edges of the start, and phi and vref of the check run
    on the same time axis. With vddc, the check run's rail in regulated mode, phi is read at half of vddc's target
    and vref against half of vddc at the check, since the preset divider sits on vddc."""
    check = en_time + CHECK
    regulate = vddc is not None
    half = core_half(vdd, regulate)
    preset = sample(time, vddc, check) / 2 if regulate else half
    edges = np.concatenate([start_edges, measure.crossings(time, phi, half)])
    after = edges[edges >= en_time]
    freq, early_edges = window(edges, check - WINDOW, check)
    settled, settled_edges = window(edges, check, check + WINDOW)
    values = {"vref_error_pct": 100 * abs(sample(time, vref, check) - preset) / preset,
              "freq_mhz": freq / 1e6, "settled_mhz": settled / 1e6,
              "early_edges": early_edges, "settled_edges": settled_edges,
              "freq_error_pct": frequency_error_pct(freq, settled)}
    if len(after):
        values["first_edge_ns"] = (after[0] - en_time) * 1e9
    return values


def rail_settle(time, vddc, target, after):
    """Time from which vddc stays within RAIL_TOLERANCE of target to the end of the run, no earlier than after,
    or None when it is outside at the end."""
    time, vddc = np.asarray(time, dtype=float), np.asarray(vddc, dtype=float)
    if len(time) != len(vddc) or len(time) < 2 or not np.all(np.isfinite(vddc)):
        raise ValueError("vddc is not a finite wave on the run's time axis")
    inside = np.abs(vddc / target - 1) <= RAIL_TOLERANCE
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    if not len(outside):
        return after
    last = outside[-1]
    edge = target * (1 + np.sign(vddc[last] - target) * RAIL_TOLERANCE)
    fraction = (edge - vddc[last]) / (vddc[last + 1] - vddc[last])
    return max(after, float(time[last] + fraction * (time[last + 1] - time[last])))


def rail_figures(vdd, en_time, time, vddc):
    """vddc's settling time after en, its level at the end of BIAS and the level's error against 0.9 VDD."""
    target = RAIL_SHARE * vdd
    level = sample(time, vddc, en_time + CHECK)
    values = {"vddc_v": level, "vddc_error_pct": 100 * (level / target - 1)}
    settle = rail_settle(time, vddc, target, en_time)
    if settle is not None:
        values["vddc_settle_ns"] = (settle - en_time) * 1e9
    return values


def rail_settled(values):
    return values.get("vddc_settle_ns", np.inf) <= CHECK * 1e9


# RUNS

def check_temperature(corner):
    """The header must set the temperature that signoff names, so that a row's temperature reaches both runs."""
    wanted = os.environ.get("SIGNOFF_TEMP")
    if wanted is None:
        raise SystemExit("not run by signoff: SIGNOFF_TEMP unset")
    found = [line.split()[1] for line in corner.header.read_text().splitlines()
             if line.lower().startswith(".temp") and len(line.split()) > 1]
    if not found or float(found[-1]) != float(wanted):
        raise SystemExit(f"{corner.header} sets .temp {found[-1] if found else 'nowhere'}, "
                         f"where SIGNOFF_TEMP is {wanted}")


def start_up(corner, tight=TIGHT, regulate=False):
    folder = corner.folder / "startup"
    split = EN_AT + CHECK - WINDOW - tight

    simulate(start_deck(corner, split, regulate), folder / "start", "start")
    names, data = read_raw(folder / "start" / "run.raw")
    time = data[:, 0]
    if time[-1] < split:
        raise ValueError(f"the start run ended at {time[-1] * 1e9:.1f} ns, before {split * 1e9:.1f} ns")
    en_time = en_rise(time, column(names, data, "en"), corner.vdd / 2)
    if en_time + CHECK - WINDOW < time[-1]:
        raise ValueError(f"the early window starts at {(en_time + CHECK - WINDOW) * 1e9:.1f} ns, inside the start run")
    start_edges = measure.crossings(time, column(names, data, "phi"), core_half(corner.vdd, regulate))
    start_rail = column(names, data, "vddc") if regulate else None
    state = read_state(folder / "start" / "state.ic")

    simulate(check_deck(corner, state, END - time[-1], regulate), folder / "check", "check")
    names, data = read_raw(folder / "check" / "run.raw")
    check_time = data[:, 0] + time[-1]
    if check_time[-1] < END - MAX_STEP / 100:
        raise ValueError(f"the check run ended at {check_time[-1] * 1e9:.1f} ns, before {END * 1e9:.1f} ns")
    rail = column(names, data, "vddc") if regulate else None
    values = figures(corner.vdd, en_time, start_edges, check_time, column(names, data, "phi"),
                     column(names, data, "vref"), rail)
    if regulate:
        # The check run's first sample repeats the start run's last, so it is dropped from the joined rail.
        values |= rail_figures(corner.vdd, en_time, np.concatenate([time, check_time[1:]]),
                               np.concatenate([start_rail, rail[1:]]))
    return values, time[-1]


def main():
    regulate = startup_mode() == "regulated"
    corner = Corner.from_environment()
    check_temperature(corner)
    values, split = start_up(corner, regulate=regulate)
    for name in ("vref_error_pct", "freq_mhz", "settled_mhz", "early_edges", "settled_edges", "freq_error_pct",
                 "first_edge_ns", "vddc_settle_ns", "vddc_v", "vddc_error_pct"):
        if name in values:
            print(f"{name} = {values[name]:.6g}")
    if "first_edge_ns" not in values:
        print("# phi never rose after en")
    if regulate and "vddc_settle_ns" not in values:
        print(f"# vddc is outside {100 * RAIL_TOLERANCE:g} % of its target at the end of the run")
    if regulate:
        print(f"# regulated: phi read at {core_half(corner.vdd, True):.4f} V, vref against half of vddc, "
              f"vddc within {100 * RAIL_TOLERANCE:g} % of {RAIL_SHARE * corner.vdd:.4f} V")
    else:
        print("# bypass: regulate low, phi and vref read against VDD/2")
    print(f"# start run to {split * 1e9:.2f} ns at {' '.join(LOOSE_OPTIONS)}, the rest at {' '.join(TIGHT_OPTIONS)}")
    print(f"# cpu time {cpu_seconds():.0f} s")
    if regulate and not rail_settled(values):
        raise SystemExit(f"vddc is not within {100 * RAIL_TOLERANCE:g} % of {RAIL_SHARE * corner.vdd:.4f} V by the "
                         f"end of BIAS, {CHECK * 1e6:g} us after en")
    return 0


if __name__ == "__main__":
    sys.exit(main())
