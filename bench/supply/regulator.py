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
GATE_SWEEP = (0.25, 1.0, 0.002)     # V
# The drawn core's extraction puts about 60 fF of wire to vdd, and its devices' n-wells and the branch plates
# through their charging switches add about 3 pF (extracted netlist of osc_core, summed by hand).
CORE_RAIL = 3.0             # pF
VREF_ALPHA = 0.5            # the filter's charge, vref over vddc
OPEN = "regulator_open"
SENSE = "sense"             # the error amplifier's sense input inside the cell


# CELL TEXT

def subckt_text(netlist, name):
    """The lines of one .subckt ... .ends block of a netlist, continuation lines included."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^[ \t]*\.subckt\s+{name}\b.*?^[ \t]*\.ends\b[^\n]*", text)
    if not found:
        raise ValueError(f"{netlist}: no .subckt {name}")
    return found.group(0)


def open_copy(text):
    """The regulator with its loop broken at the error amplifier's sense input, as a cell named OPEN.

    The MOS whose gate is the sense node takes a new node, sense_amp, and both nodes become ports after the cell's
    own. Every other line is left as it is.
    """
    lines = text.replace("\n+", " ").splitlines()
    header = lines[0].split()
    if len(header) < 3 or header[0].lower() != ".subckt":
        raise ValueError("the text does not begin with a .subckt line")
    gates = [index for index, line in enumerate(lines)
             if re.match(r"(?i)^x\S*\s", line) and re.search(r"(?i)\bsg13_lv_[np]mos\b", line)
             and line.split()[2] == SENSE]
    if len(gates) != 1:
        raise ValueError(f"{len(gates)} MOS gates on {SENSE}, where the amplifier has one")
    fields = lines[gates[0]].split()
    fields[2] = "sense_amp"
    lines[gates[0]] = " ".join(fields)
    lines[0] = " ".join([header[0], OPEN, *header[2:], SENSE, "sense_amp"])
    return "\n".join(lines)


# DECKS

NODES = {"en": "en", "regulate": "regulate", "preset": "preset", "ib": "ib", "vddc": "vddc", "vdd": "vdd_regulator",
         "vss": "0"}


def bias_lines(corner):
    """The bias with its regulator output on ib. Until the bias has its own ib_reg, the pump's copy (the same
    PMOS cascode mirror) serves."""
    ports = subckt_ports(corner.netlist, "bias")
    nodes = {"en": "en", "ib_cmp": "ib_cmp", "ib_ota": "ib_ota", "ib_cp": "ib_cp", "ib_reg": "ib", "vdd": "vdd",
             "vss": "0"}
    if "ib_reg" not in ports:
        nodes["ib_cp"] = "ib"
    lines = [instance(corner.netlist, "bias", "bias", nodes)]
    sinks = [node for node in ("ib_cmp", "ib_ota", "ib_cp") if nodes[node] != "ib"]
    lines += [f"Xsink_{node} {node} {node} 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u"
              for node in sinks]
    return lines


def circuit(corner, load, open_loop=False, regulate=True, ac_supply=False):
    """The regulator at its corner with its bias, the loop filter on vddc, the core's rail capacitance and a kit
    NMOS sink of the given current."""
    vdd = corner.vdd
    lines = corner.preamble(f"Regulator, {load * 1e3:g} mA")
    if open_loop:
        lines.append(open_copy(subckt_text(corner.netlist, "regulator")))

    # SUPPLY
    # The source's own 1 ohm stands for the supply network, so the AC source's level is the ripple before it.
    lines += [f"Vsupply supply 0 DC {vdd} AC {1 if ac_supply else 0}", f"Rsupply supply vdd {SUPPLY_OHMS}",
              f"Vlogic vdd_logic 0 {vdd}"]

    # CONTROL PINS
    levels = {"en": True, "regulate": regulate, "preset": False}
    for pin, high in levels.items():
        lines += [f"Vset_{pin} {pin}_n 0 {0 if high else vdd}",
                  f"Xdrive_{pin} {pin} {pin}_n vdd_logic 0 sg13g2_inv_1"]

    lines += bias_lines(corner)
    # A 0 V source in the regulator's own supply reads its current.
    lines.append("Vsense vdd vdd_regulator 0")
    nodes = NODES
    if open_loop:
        ports = subckt_ports(corner.netlist, "regulator")
        lines.append("Xregulator " + " ".join(nodes[port] for port in ports) + f" sense_tap sense_gate {OPEN}")
        # Middlebrook's injection in series with the sense input: the divider's tap is far lower in impedance
        # than the amplifier's gate, so the voltage ratio alone gives the loop gain.
        lines.append("Vinject sense_gate sense_tap DC 0 AC 1")
    else:
        lines.append(instance(corner.netlist, "regulator", "regulator", nodes))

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
                    "alter Vgate dc = $&gate_v", "op", "print v(vddc) i(Vsense) i(Vload)", *analysis,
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


# RAW FILES

def read_complex_raw(path):
    """Names and complex data (points by vectors) of a binary raw file of one AC plot."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^(No\. Variables|No\. Points|Flags):\s*(.*)$", header))
    if "complex" not in fields.get("Flags", ""):
        raise ValueError(f"{path}: not complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks the counts of variables and points") from None
    listing = header.split("Variables:\n", 1)
    rows = [line.strip("\t").split("\t") for line in listing[1].strip("\n").split("\n")] if len(listing) == 2 else []
    if len(rows) != count:
        raise ValueError(f"{path}: the variable list does not hold {count} entries")
    body = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != 2 * count * points or points < 2:
        raise ValueError(f"{path}: {body.size} values where 2 x {count} x {points} were announced")
    data = body.reshape(points, count, 2)
    data = data[:, :, 0] + 1j * data[:, :, 1]
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0].real) <= 0):
        raise ValueError(f"{path}: non-finite values or a frequency axis that does not increase")
    return [row[1].lower() for row in rows], data


def operating_point(log):
    """vddc, supply current and load current that the deck's op printed."""
    values = {}
    for name, key in (("v(vddc)", "vddc"), ("i(vsense)", "supply"), ("i(vload)", "load")):
        found = re.search(rf"(?m)^{re.escape(name)} = (\S+)", log)
        if not found:
            raise ValueError(f"the log holds no {name}")
        values[key] = float(found.group(1))
    return values


# FIGURES

def phase_margin(freq, gain):
    """Least phase margin (degrees) over the downward unity crossings of a loop gain, with the gain positive and
    above unity at the lowest frequency, as a negative feedback loop's is."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.size < 3 or gain.size != freq.size:
        raise ValueError("too short a record for a loop gain")
    if not np.all(np.isfinite(gain)) or np.any(np.diff(freq) <= 0):
        raise ValueError("a loop gain with non-finite values or an unordered frequency axis")
    if abs(gain[0]) <= 1:
        raise ValueError(f"the loop gain is {abs(gain[0]):.3g} at {freq[0]:.3g} Hz, below unity")
    if gain[0].real <= 0 or abs(np.angle(gain[0], deg=True)) > 45:
        raise ValueError(f"the loop gain's phase is {np.angle(gain[0], deg=True):.1f} degrees at {freq[0]:.3g} Hz, "
                         "where a negative feedback loop's is near 0")
    magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if not crossings.size:
        raise ValueError("the loop gain never falls through unity")
    margins = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180 + np.degrees(angle))
    return float(min(margins))


def unity_frequency(freq, gain):
    """First downward unity crossing of a loop gain's magnitude, log-interpolated."""
    magnitude = np.log(np.abs(np.asarray(gain, complex)))
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if not crossings.size:
        raise ValueError("the loop gain never falls through unity")
    index = crossings[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    return float(np.exp(np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index]))))


def inside(freq, values, band, what):
    freq = np.asarray(freq, float)
    values = np.asarray(values)
    if freq.size != values.size or freq.size < 2:
        raise ValueError(f"too short a record for the {what}")
    if not np.all(np.isfinite(values)) or np.any(np.diff(freq) <= 0):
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
    freq, density = inside(freq, np.abs(density), band, "noise density")
    worst = int(np.argmax(density))
    return float(density[worst] * 1e9), float(freq[worst])


# RUNS

def run_loop(corner, load, folder):
    log = simulate(loop_deck(corner, load), folder, "loop")
    names, data = read_complex_raw(Path(folder) / "run.raw")
    freq = data[:, 0].real
    gain = -column(names, data, "sense_tap") / column(names, data, "sense_gate")
    return freq, gain, log


def run_rejection(corner, load, folder):
    log = simulate(rejection_deck(corner, load), folder, "rejection")
    names, data = read_complex_raw(Path(folder) / "run.raw")
    return data[:, 0].real, column(names, data, "vddc") / column(names, data, "vdd"), log


def run_noise(corner, load, folder):
    log = simulate(noise_deck(corner, load), folder, "noise")
    names, data = read_raw(Path(folder) / "run.raw", plot="Noise Spectral Density")
    return data[:, 0], column(names, data, "onoise_spectrum"), log


def figures(corner):
    """margin_deg, rejection_db and noise_nv at the corner, the least or greatest over both loads, with a line of
    readings for each load and the CPU seconds of the AC runs."""
    values = {"margin_deg": np.inf, "rejection_db": np.inf, "noise_nv": 0.0}
    notes, cpu = [], 0.0
    for name, load in LOADS.items():
        folder = Path(corner.folder) / "regulator" / name
        freq, gain, log = run_loop(corner, load, folder / "loop")
        margin, unity = phase_margin(freq, gain), unity_frequency(freq, gain)
        cpu += seconds_of(log)
        freq, ratio, log = run_rejection(corner, load, folder / "rejection")
        rejection, rejection_at = least_rejection(freq, ratio)
        point = operating_point(log)
        cpu += seconds_of(log)
        freq, density, log = run_noise(corner, load, folder / "noise")
        noise, noise_at = greatest_noise(freq, density)
        cpu += seconds_of(log)
        values["margin_deg"] = min(values["margin_deg"], margin)
        values["rejection_db"] = min(values["rejection_db"], rejection)
        values["noise_nv"] = max(values["noise_nv"], noise)
        notes.append(f"{name} load {point['load'] * 1e3:.3f} mA: vddc {point['vddc']:.4f} V "
                     f"({100 * (point['vddc'] / (0.9 * corner.vdd) - 1):+.2f} % of 0.9 VDD), "
                     f"margin {margin:.1f} deg at {unity / 1e6:.2f} MHz, rejection {rejection:.1f} dB at "
                     f"{rejection_at / 1e6:.3g} MHz, noise {noise:.1f} nV/rtHz at {noise_at / 1e6:.3g} MHz, "
                     f"quiescent {(point['supply'] - point['load']) * 1e6:.1f} uA")
    values["cpu_s"] = cpu
    return values, notes


def main():
    corner = Corner.from_environment()
    values, notes = figures(corner)
    for note in notes:
        print(f"# {note}")
    for name in ("margin_deg", "rejection_db", "noise_nv"):
        print(f"{name} = {values[name]:.6g}")
    print(f"# cpu of the AC runs {values['cpu_s']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
