import re
import sys
from pathlib import Path

import numpy as np

from spice.corner import Corner
from spice.netlist import instance, subckt_ports
from spice.ngspice import column, read_raw, seconds_of, simulate

LOADS = {"light": 0.2e-3, "full": 1.5e-3}
REJECTION_BAND = (200e3, 25e6)
NOISE_BAND = (1e6, 12.5e6)
POINTS = 40                 # a decade
SUPPLY_OHMS = 1
OPERATING = "operating.txt"     # the operating point that each deck prints, apart from its log
GATE_SWEEP = (0.0, 1.0, 0.002)      # V
VREF_ALPHA = 0.5            # the filter's charge, vref over vddc
# An AC run of the drawn core (extracted netlist, tt) at its operating points with en low and high reads 1.0 to
# 1.6 pF on its rail from 1 to 20 MHz. The running core adds one branch capacitor (0.7 to 1.9 pF) through its
# 1.9 kOhm charging path, so 3 pF stands for it.
CORE_RAIL = 3.0             # pF

# START-UP
EN_AT = 20e-9
EDGE = 100e-12
START_CHECK = 1e-6          # after en
START_END = 3e-6

# The copy of the cell that the loop runs take has its sense input broken out. It is made from the netlist's own
# text, so that the loop measured is the one that signoff simulates, device lines and all.
OPEN = "regulator_open"
SENSE = "sense"
SENSE_AMP = "sense_amp"


# CELL TEXT

def subckt_text(netlist, name):
    """One .subckt ... .ends block of a netlist."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^[ \t]*\.subckt\s+{name}\b.*?^[ \t]*\.ends\b[^\n]*", text)
    if not found:
        raise ValueError(f"{netlist}: no .subckt {name}")
    return found.group(0)


def open_copy(text):
    """The regulator as cell OPEN, with the MOS whose gate is SENSE moved onto SENSE_AMP, and both nodes as ports
    after the cell's own. Every other line is left as it is."""
    lines = text.strip().replace("\n+", " ").splitlines()
    header = lines[0].split()
    if len(header) < 3 or header[0].lower() != ".subckt":
        raise ValueError("the text does not begin with a .subckt line")
    gates = [index for index, line in enumerate(lines)
             if re.match(r"(?i)^x\S*\s", line) and re.search(r"(?i)\bsg13_lv_[np]mos\b", line)
             and line.split()[2] == SENSE]
    if len(gates) != 1:
        raise ValueError(f"{len(gates)} MOS gates on {SENSE}, where the amplifier has one")
    fields = lines[gates[0]].split()
    fields[2] = SENSE_AMP
    lines[gates[0]] = " ".join(fields)
    lines[0] = " ".join([header[0], OPEN, *header[2:], SENSE, SENSE_AMP])
    return "\n".join(lines)


# DECKS

NODES = {"en": "en", "regulate": "regulate", "preset": "preset", "ib": "ib", "vddc": "vddc",
         "vdd": "vdd_regulator", "vss": "0"}


def bias_lines(corner):
    """The bias with its regulator output on ib. Until the bias has its own ib_reg, the pump's copy (the same
    PMOS cascode mirror) serves. Kit NMOS diodes take the other outputs."""
    ports = subckt_ports(corner.netlist, "bias")
    nodes = {"en": "en", "ib_cmp": "ib_cmp", "ib_ota": "ib_ota", "ib_cp": "ib_cp", "ib_reg": "ib", "vdd": "vdd",
             "vss": "0"}
    if "ib_reg" not in ports:
        nodes["ib_cp"] = "ib"
    lines = [instance(corner.netlist, "bias", "bias", nodes)]
    lines += [f"Xsink_{node} {node} {node} 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u"
              for node in ("ib_cmp", "ib_ota", "ib_cp") if node in ports and nodes[node] != "ib"]
    return lines


def circuit(corner, load, open_loop=False, regulate=True, ac_supply=False, start=False):
    """The regulator at its corner with its bias, the loop filter on vddc, the core's rail capacitance and a kit
    NMOS sink of the given current. With start, en and preset rise together at EN_AT from the off state."""
    vdd = corner.vdd
    lines = corner.preamble(f"Regulator, {load * 1e3:g} mA")
    if open_loop:
        lines.append(open_copy(subckt_text(corner.netlist, "regulator")))

    # SUPPLY
    # The source's own 1 ohm stands for the supply network, and its AC level is the ripple ahead of it.
    lines += [f"Vsupply supply 0 DC {vdd} AC {1 if ac_supply else 0}", f"Rsupply supply vdd {SUPPLY_OHMS}",
              f"Vlogic vdd_logic 0 {vdd}"]

    # CONTROL PINS
    rise = f"PWL(0 {vdd} {EN_AT:.6e} {vdd} {EN_AT + EDGE:.6e} 0)"
    levels = {"en": rise if start else "0", "regulate": "0" if regulate else f"{vdd}",
              "preset": rise if start else f"{vdd}"}
    for pin, level in levels.items():
        lines += [f"Vset_{pin} {pin}_n 0 {level}", f"Xdrive_{pin} {pin} {pin}_n vdd_logic 0 sg13g2_inv_1"]

    lines += bias_lines(corner)

    # REGULATOR
    # A 0 V source in the regulator's own supply reads its current.
    lines.append("Vsense vdd vdd_regulator 0")
    if open_loop:
        ports = subckt_ports(corner.netlist, "regulator")
        lines.append("Xregulator " + " ".join(NODES[port] for port in ports) + f" sense_tap sense_gate {OPEN}")
        # Middlebrook's injection in series with the sense input. The divider's tap is far lower in impedance than
        # the amplifier's gate, so the voltage ratio alone gives the loop gain.
        lines.append("Vinject sense_gate sense_tap DC 0 AC 1")
    else:
        lines.append(instance(corner.netlist, "regulator", "regulator", NODES))

    # RAIL LOADS
    lines += ["Xfilter vref vz vddc 0 loop_filter",
              f"Vvref vref_set 0 {VREF_ALPHA * 0.9 * vdd:.6g}",
              "Xr_vref vref_set vref 0 rhigh w=0.5u l=34u b=0",
              f"Xw_core vddc 0 cparasitic c={CORE_RAIL:g}p"]

    # LOAD
    # A kit NMOS sink whose gate a bench source sets. The deck's DC sweep finds the gate voltage that gives the
    # load current, and a 0 V source in the drain reads it.
    lines += ["Vgate load_gate 0 0.5", "Vload vddc load_drain 0",
              "Xload_sink load_drain load_gate 0 0 sg13_lv_nmos w=100u l=1u ng=10 ad=14.5p as=15.2p pd=102.9u "
              "ps=105u"]
    return lines


def control(lines, load, analysis, probes):
    """The analysis after a DC sweep of the load's gate that sets the load current."""
    return lines + [".control", "set num_threads=1", "set filetype=binary",
                    f"dc Vgate {GATE_SWEEP[0]} {GATE_SWEEP[1]} {GATE_SWEEP[2]}",
                    f"meas dc gate_v find v(load_gate) when i(Vload)={load:.6e}",
                    "alter Vgate dc = $&gate_v", "op", f"print v(vddc) v(vdd) i(Vsense) i(Vload) > {OPERATING}",
                    *analysis,
                    "write run.raw " + " ".join(probes), "quit", ".endc", ".end"]


def loop_deck(corner, load):
    return "\n".join(control(circuit(corner, load, open_loop=True), load, [f"ac dec {POINTS} 1e3 1e9"],
                             ["v(sense_tap)", "v(sense_gate)"])) + "\n"


def rejection_deck(corner, load):
    return "\n".join(control(circuit(corner, load, ac_supply=True), load, [f"ac dec {POINTS} 1e4 1e8"],
                             ["v(vddc)", "v(vdd)"])) + "\n"


def noise_deck(corner, load):
    analysis = [f"noise v(vddc) Vsupply dec {POINTS} 1e5 2e7", "setplot noise1"]
    return "\n".join(control(circuit(corner, load), load, analysis, ["onoise_spectrum"])) + "\n"


def start_deck(corner, load):
    """en and preset rise from the off state. The load's gate is set in the off state, where vddc is at VDD."""
    probes = ["v(vddc)", "v(xregulator.target)", "v(en)"]
    return "\n".join(control(circuit(corner, load, start=True), load, [f"tran 1n {START_END:.6e}"],
                             probes)) + "\n"


def operating_point(text):
    """vddc, vdd, the regulator's supply current and the load current that the deck's op printed to OPERATING."""
    values = {}
    for name, key in (("v(vddc)", "vddc"), ("v(vdd)", "vdd"), ("i(vsense)", "supply"), ("i(vload)", "load")):
        found = re.search(rf"(?m)^{re.escape(name)} = (\S+)$", text)
        if not found:
            raise ValueError(f"the operating point holds no {name}")
        values[key] = float(found.group(1))
    return values


# FIGURES

def loop_gain(tap, gate):
    """Loop gain from Middlebrook's voltage injection, with the tap on the return side and the gate driven."""
    return -np.asarray(tap, complex) / np.asarray(gate, complex)


def crossings(freq, gain):
    """Downward unity crossings of a loop gain: (frequency, phase in degrees unwrapped from the first point)."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.size < 3 or gain.size != freq.size:
        raise ValueError("too short a record for a loop gain")
    if not np.all(np.isfinite(gain)) or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise ValueError("a loop gain with non-finite values or an unordered frequency axis")
    if abs(gain[0]) <= 1:
        raise ValueError(f"the loop gain is {abs(gain[0]):.3g} at {freq[0]:.3g} Hz, not above unity")
    if gain[0].real <= 0 or abs(np.angle(gain[0], deg=True)) > 45:
        raise ValueError(f"the loop gain's phase is {np.angle(gain[0], deg=True):.1f} degrees at {freq[0]:.3g} Hz, "
                         "where a negative feedback loop's is near 0")
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for index in np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        at = np.exp(np.log(freq[index]) + share * np.log(freq[index + 1] / freq[index]))
        found.append((float(at), float(phase[index] + share * (phase[index + 1] - phase[index]))))
    if not found:
        raise ValueError("the loop gain never falls through unity")
    return found


def phase_margin(freq, gain):
    """Least phase margin (degrees) over the loop gain's downward unity crossings, and the frequency of the first."""
    found = crossings(freq, gain)
    return min(180 + phase for _, phase in found), found[0][0]


def inside(freq, values, band, what):
    freq, values = np.asarray(freq, float), np.asarray(values)
    if freq.size != values.size or freq.size < 2:
        raise ValueError(f"too short a record for the {what}")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise ValueError(f"the {what} has non-finite values or an unordered frequency axis")
    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"the {what} runs from {freq[0]:.3g} to {freq[-1]:.3g} Hz, short of {band[0]:.3g} to "
                         f"{band[1]:.3g} Hz")
    keep = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    return freq[keep], values[keep]


def least_rejection(freq, ratio, band=REJECTION_BAND):
    """Least rejection (dB) of vddc over vdd inside the band, and the frequency where it falls."""
    freq, ratio = inside(freq, ratio, band, "rejection")
    rejection = -20 * np.log10(np.abs(ratio))
    worst = int(np.argmin(rejection))
    return float(rejection[worst]), float(freq[worst])


def greatest_noise(freq, density, band=NOISE_BAND):
    """Greatest output noise density (nV/sqrt(Hz)) inside the band, and the frequency where it falls."""
    freq, density = inside(freq, np.abs(np.asarray(density, complex)), band, "noise density")
    worst = int(np.argmax(density))
    return float(density[worst] * 1e9), float(freq[worst])


def start_error(time, en, wave, level):
    """Error (%) of a wave 1 us after en rises through level, against its value at the run's end."""
    time, en, wave = (np.asarray(values, float) for values in (time, en, wave))
    if time.size < 3 or en.size != time.size or wave.size != time.size:
        raise ValueError("too short a start-up record")
    if not np.all(np.isfinite(wave)) or np.any(np.diff(time) <= 0):
        raise ValueError("a start-up record with non-finite values or a time axis that does not increase")
    rising = np.nonzero((en[:-1] < level) & (en[1:] >= level))[0]
    if not rising.size:
        raise ValueError("en never rises")
    index = rising[0]
    edge = time[index] + (level - en[index]) / (en[index + 1] - en[index]) * (time[index + 1] - time[index])
    if edge + START_CHECK > time[-1] - 0.5e-6:
        raise ValueError(f"the run ends {(time[-1] - edge) * 1e6:.2f} us after en, too soon for a settled value")
    settled = wave[-1]
    return float(100 * abs(np.interp(edge + START_CHECK, time, wave) - settled) / abs(settled))


def worst(readings):
    """margin_deg and rejection_db as the least over the loads, noise_nv as the greatest."""
    if not readings:
        raise ValueError("no readings")
    return {"margin_deg": min(reading["margin_deg"] for reading in readings),
            "rejection_db": min(reading["rejection_db"] for reading in readings),
            "noise_nv": max(reading["noise_nv"] for reading in readings)}


# RUNS

def run_loop(corner, load, folder):
    log = simulate(loop_deck(corner, load), folder, "loop")
    names, data = read_raw(Path(folder) / "run.raw", complex_data=True)
    return data[:, 0].real, loop_gain(column(names, data, "sense_tap"), column(names, data, "sense_gate")), log


def run_rejection(corner, load, folder):
    log = simulate(rejection_deck(corner, load), folder, "rejection")
    names, data = read_raw(Path(folder) / "run.raw", complex_data=True)
    return data[:, 0].real, column(names, data, "vddc") / column(names, data, "vdd"), log


def run_noise(corner, load, folder):
    log = simulate(noise_deck(corner, load), folder, "noise")
    names, data = read_raw(Path(folder) / "run.raw", plot="Noise Spectral Density")
    return data[:, 0], column(names, data, "onoise_spectrum"), log


def run_start(corner, load, folder):
    log = simulate(start_deck(corner, load), folder, "start")
    names, data = read_raw(Path(folder) / "run.raw")
    time, en = data[:, 0], column(names, data, "en")
    errors = {name: start_error(time, en, column(names, data, node), corner.vdd / 2)
              for name, node in (("vddc", "vddc"), ("target", "xregulator.target"))}
    return errors, log


def reading(corner, name, load):
    """The AC figures and the operating point at one load, with a line that says them."""
    folder = Path(corner.folder) / "regulator" / name
    freq, gain, log = run_loop(corner, load, folder / "loop")
    cpu = seconds_of(log)
    margin, unity = phase_margin(freq, gain)
    freq, ratio, log = run_rejection(corner, load, folder / "rejection")
    cpu += seconds_of(log)
    point = operating_point((folder / "rejection" / OPERATING).read_text())
    rejection, rejection_at = least_rejection(freq, ratio)
    freq, density, log = run_noise(corner, load, folder / "noise")
    cpu += seconds_of(log)
    noise, noise_at = greatest_noise(freq, density)
    error = 100 * (point["vddc"] / (0.9 * point["vdd"]) - 1)
    note = (f"{name} load {point['load'] * 1e3:.3f} mA: vddc {point['vddc']:.4f} V ({error:+.2f} % of 0.9 VDD at "
            f"the pin), margin {margin:.1f} deg at {unity / 1e6:.2f} MHz, rejection {rejection:.1f} dB at "
            f"{rejection_at / 1e6:.3g} MHz, noise {noise:.1f} nV/rtHz at {noise_at / 1e6:.3g} MHz, regulator "
            f"{(point['supply'] - point['load']) * 1e6:.1f} uA beside the load, {cpu:.1f} s CPU")
    return {"margin_deg": margin, "rejection_db": rejection, "noise_nv": noise, "dc_error_pct": error,
            "cpu_s": cpu}, note


def figures(corner):
    """margin_deg, rejection_db and noise_nv at the corner, the worst of both loads, the CPU seconds of the AC
    runs as cpu_s, and a line for each load."""
    readings, notes = [], []
    for name, load in LOADS.items():
        values, note = reading(corner, name, load)
        readings.append(values)
        notes.append(note)
    values = worst(readings)
    values["cpu_s"] = sum(reading["cpu_s"] for reading in readings)
    return values, notes


def start_up(corner):
    """Start-up error (%) of vddc and the target 1 us after en rises with preset high, the greater of both loads,
    and a line for each load."""
    errors, notes = {"vddc": 0.0, "target": 0.0}, []
    for name, load in LOADS.items():
        found, log = run_start(corner, load, Path(corner.folder) / "regulator" / name / "start")
        errors = {key: max(errors[key], found[key]) for key in errors}
        notes.append(f"{name} load start: vddc {found['vddc']:.2f} %, target {found['target']:.2f} % 1 us after "
                     f"en, {seconds_of(log):.1f} s CPU")
    return errors, notes


def main():
    corner = Corner.from_environment()
    values, notes = figures(corner)
    errors, start_notes = start_up(corner)
    for note in notes + start_notes:
        print(f"# {note}")
    for name in ("margin_deg", "rejection_db", "noise_nv"):
        print(f"{name} = {values[name]:.6g}")
    print(f"start_error_pct = {max(errors.values()):.6g}")
    print(f"# cpu of the AC runs {values['cpu_s']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
