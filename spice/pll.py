import re
from pathlib import Path

from .core import pwl
from .corner import stdcells
from .ngspice import read_nodes

ROOT = Path(__file__).resolve().parent.parent

F_REF = 25e6
T_REF = 1 / F_REF
RATIO = 8
F_OUT = RATIO * F_REF

# DECK
RAMP = 2e-9                 # supply ramp of the first run, from the discharged state
MAX_STEP = 100e-12
EDGE = 100e-12              # reference source rise and fall time
SOURCE_OHMS = 50
LOOP_PROBES = ["ref", "div", "clk_out", "xpll.vref"]


def top_cell(buffer=True, restore=True):
    """The pll subcircuit alone, since the leaf cells come from the netlist that is simulated. Without buffer the
    output buffer's instance is left out; without restore the level shifter is, and phi clocks the divider."""
    text = (ROOT / "ip/pll.spice").read_text()
    found = re.search(r"(?ims)^\.subckt\s+pll\b.*?^\.ends\b.*?$", text)
    if not found:
        raise SystemExit("ip/pll.spice holds no .subckt pll")
    cell = found.group(0)
    if not buffer:
        cell, removed = re.subn(r"(?im)^xbuffer\s.*\n", "", cell)
        if removed != 1:
            raise SystemExit("ip/pll.spice holds no single Xbuffer instance")
    if not restore:
        cell, removed = re.subn(r"(?im)^xrestore\s.*\n", "", cell)
        if removed != 1:
            raise SystemExit("ip/pll.spice holds no single Xrestore instance")
        cell = re.sub(r"\bclock\b", "phi", cell)
    return cell


def step_wave(vdd, at, stop, rise):
    """Low until at, then high, as the inverted level that a kit inverter turns round. No time means low
    throughout, and a time of zero or less high throughout."""
    if at is None:
        return f"{vdd if rise else 0}"
    if at <= 0:
        return f"{0 if rise else vdd}"
    return pwl([(0, vdd if rise else 0), (at, vdd if rise else 0), (at + EDGE, 0 if rise else vdd), (stop, 0 if rise else vdd)])


def reference_source(pulses, vdd, stop):
    """Pulses (rise, high time) through a source impedance and two kit inverters."""
    points = [(0.0, 0.0)]
    for time, high in pulses:
        points += [(time, 0.0), (time + EDGE, vdd), (time + high, vdd), (time + high + EDGE, 0.0)]
    points.append((max(stop, points[-1][0] + EDGE), 0.0))
    return [f"Vref_source ref_source 0 {pwl(points)}",
            f"Rref_source ref_source ref_in {SOURCE_OHMS}",
            "Xref_first ref_mid ref_in vdd_drive 0 sg13g2_inv_1",
            "Xref_second ref ref_mid vdd_drive 0 sg13g2_inv_1"]


def deck(corner, band, stop, pulses=(), state=None, vref=None, en_at=None, pump_on_at=None, models=(),
         probes=LOOP_PROBES, state_at=None, ripple=0.0, buffer=True, restore=True, max_step=MAX_STEP, options=(),
         regulate=False, ripple_hz=F_REF, vz=None, preset=False, preset_until=None):
    """One run of the whole PLL, from the discharged state when no state is given, otherwise from that state.

    pump_on_at None keeps the pump off, zero or less has it on from the start, and a time turns it on then. Without
    buffer the output buffer's instance and its load are left out, and without restore the level shifter. A ripple (V) adds a sine at F_REF to the IP's
    supply. Options are ngspice options of this run alone. regulate selects the core rail's mode. A vref sets vref
    and vz, or vz its own value where given, and lets the filter's inner nodes settle to them. preset
    holds the preset divider on vref and vz and the regulator's target filter shorted, as in BIAS, and
    preset_until, a time, holds them so until then and lets go, as the logic does on leaving PRESET.
    """
    vdd = corner.vdd
    first = state is None
    lines = [f"* PLL at {corner.name}", f'.include "{corner.header}"']
    lines += [f'.include "{path}"' for path in models]
    lines += [f'.include "{corner.netlist}"', f'.include "{stdcells()}"',
              top_cell(buffer, restore)]

    # supplies, ramped from zero on the first run
    supply = pwl([(0, 0), (RAMP, vdd), (stop, vdd)]) if first else f"{vdd}"
    ip_supply = f"SIN({vdd} {ripple:g} {ripple_hz:g})" if ripple and not first else supply
    lines += [f"Vip vdd_ip 0 {ip_supply}", f"Vdrive vdd_drive 0 {supply}",
              "Xpll ref ratio0 ratio1 ratio2 band0 band1 band2 en cp_en preset regulate clk_out div vdd_ip 0 pll"]
    if buffer:
        lines.append("Xload clk_out 0 cparasitic c=100f")

    # pins, each through its own kit inverter
    levels = {f"ratio{bit}": (RATIO - 1) >> bit & 1 for bit in range(3)}
    levels |= {f"band{bit}": band >> bit & 1 for bit in range(3)}
    if preset_until is None:
        levels["preset"] = int(preset)
    levels["regulate"] = int(regulate)
    if en_at is None:
        levels["en"] = 1
    for level in (0, 1):
        pins = [pin for pin, value in levels.items() if value == level]
        lines.append(f"Vset_{level} set_{level}_n 0 {0 if level else vdd}")
        lines += [f"Xdrive_{pin} {pin} set_{level}_n vdd_drive 0 sg13g2_inv_1" for pin in pins]
    if en_at is not None:
        lines += [f"Vset_en en_n 0 {step_wave(vdd, en_at, stop, True)}", "Xdrive_en en en_n vdd_drive 0 sg13g2_inv_1"]
    if preset_until is not None:
        lines += [f"Vset_preset preset_n 0 {step_wave(vdd, preset_until, stop, False)}",
                  "Xdrive_preset preset preset_n vdd_drive 0 sg13g2_inv_1"]
    lines += [f"Vset_cp_en cp_en_n 0 {step_wave(vdd, pump_on_at, stop, True)}",
              "Xdrive_cp_en cp_en cp_en_n vdd_drive 0 sg13g2_inv_1"]
    lines += reference_source(pulses, vdd, stop)

    # start state
    # The first run starts discharged with uic, so it needs no operating point. Later runs give every
    # node of the PLL its voltage from the last run and let the operating point hold them: with uic the PSP
    # devices would start with no charge and kick vref by about 13 mV in the first step.
    if not first:
        pump_on = pump_on_at is not None and pump_on_at <= 0
        start = {node: value for node, value in state.items()
                 if node.startswith("xpll.") or node == "div" or (buffer and node == "clk_out")}
        start |= {pin: value * vdd for pin, value in levels.items()}
        if preset_until is not None:
            start |= {"preset": vdd, "preset_n": 0}
        start |= {f"set_{level}_n": (1 - level) * vdd for level in (0, 1)}
        start |= {"vdd_ip": vdd, "vdd_drive": vdd, "ref_source": 0, "ref_in": 0, "ref_mid": vdd, "ref": 0,
                  "cp_en": vdd if pump_on else 0, "cp_en_n": 0 if pump_on else vdd}
        if vref is not None:
            start = {node: value for node, value in start.items() if not node.startswith("xpll.xfilter.")}
            start["xpll.vref"] = vref
            start["xpll.vz"] = vref if vz is None else vz
        lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in sorted(start.items())))

    lines.append(" ".join([".options klu", *options]))
    lines += [f".tran 10p {stop:.6e} 0 {max_step:.0e}" + (" uic" if first else ""), ".control", "set filetype=binary",
              "save " + " ".join(probes) + " vip#branch"]
    # A run that writes its state ends there, since the stop condition would halt it again at every step.
    if state_at is not None:
        lines += [f"stop when time > {state_at:.6e}", "run", "wrnodev state.ic"]
    else:
        lines.append("run")
    lines += ["write run.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# STATE FILES

def read_state(path):
    """Every node voltage in a file that wrnodev wrote, and the time they were taken at."""
    state, taken = read_nodes(path)
    if taken is None or "xpll.vref" not in state:
        raise ValueError(f"{path}: no time or no vref in the state")
    return state, taken


def continued_state(state, vdd):
    """A lock run's end state, checked for a low reference and a running pump, as the next run starts them."""
    for node, level in (("ref", 0), ("ref_mid", 1), ("cp_en", 1)):
        if node not in state or abs(state[node] - level * vdd) > 0.1 * vdd:
            raise ValueError(f"the end state holds {node} at {state.get(node, float('nan')):.3f} V, where "
                             f"{level * vdd:g} V continues the reference low and the pump on")
    return state
