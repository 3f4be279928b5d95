import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ff_cold"]
START, END = "<!-- rows: written by scripts/rows_table.py -->", "<!-- end of rows -->"
MODEL_BENCHES = {"model"}
LOGIC_BENCHES = {"logic": "logic", "flow": "routed logic"}
ESTIMATE_BENCHES = {"jitter"}
RUN_LINE_BENCHES = {"loop"}
RUN_NETLISTS = ("schematic", "extracted core", "fitted run")
STATUS = {"pass": "met", "fail": "missed", "error": "no figure"}


def rows(configuration):
    found = []
    text = tomllib.loads(Path(configuration).read_text())
    if "include" in text:
        found += tomllib.loads(Path(text["include"]).read_text()).get("spec", [])
    return found + text.get("spec", [])


def verdicts(report_path):
    """Status and pending reason of each spec item, as signoff's report gives them."""
    report = json.loads(Path(report_path).read_text())
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise ValueError(f"{report_path}: no spec check in the report") from None
    return {item["name"]: item for item in items}


def values(values_path):
    """{row: {corner: [(value, netlist)]}} from signoff's values.csv."""
    found = {}
    with open(values_path) as handle:
        for entry in csv.DictReader(handle):
            corner = next((name for name in CORNERS if entry["where"].startswith(name)), entry["where"])
            found.setdefault(entry["row"], {}).setdefault(corner, []).append(
                (float(entry["value"]), entry["netlist"]))
    return found


def extracted_benches(folder):
    """Benches whose runs simulated a netlist that Magic extracted from a layout.

    signoff's values.csv names the netlist of such a run "schematic" when only some of its blocks are drawn, so
    the run folders' netlists are read instead.
    """
    return {cells.parent.parent.name for cells in Path(folder).glob("spec/*/*/cells.spice")
            if "extracted by Magic" in cells.read_text(errors="replace")}


def run_lines(folder, benches=RUN_LINE_BENCHES):
    """{figure: {corner: netlist}} from the run line ("# NAME: RUN (NETLIST)") that a command bench prints ahead of
    each figure. A figure printed with no run line ahead of it, or a run line naming no known netlist, fails."""
    found = {}
    for bench in sorted(benches):
        for log in sorted(Path(folder).glob(f"spec/{bench}/*/command.log")):
            corner = log.parent.name
            runs = {}
            for line in log.read_text(errors="replace").splitlines():
                named = re.fullmatch(r"# (\w+): (.*)", line)
                if named:
                    runs[named.group(1)] = named.group(2)
                    continue
                figure = re.fullmatch(r"(\w+) = \S+", line.strip())
                if not figure:
                    continue
                name = figure.group(1)
                if name not in runs:
                    raise ValueError(f"{log}: figure {name} has no run line ahead of it")
                netlist = re.search(r"\(([^()]*)\)$", runs[name])
                if not netlist or netlist.group(1) not in RUN_NETLISTS:
                    raise ValueError(f"{log}: the run line of {name} names no netlist: {runs[name]!r}")
                found.setdefault(f"{bench}.{name}", {})[corner] = netlist.group(1)
    return found


def source(row, netlists, extracted=frozenset(), runs=None, corners=()):
    """The From column: for a bench that prints run lines, the netlists that its run lines name at the corners
    where the row has values, else the netlists that values.csv gives."""
    bench = row["figure"].split(".")[0]
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in RUN_LINE_BENCHES and corners:
        if runs is None:
            raise ValueError(f"row {row.get('name', row['figure'])}: no run lines were read")
        named = runs.get(row["figure"], {})
        missing = sorted(set(corners) - set(named))
        if missing:
            raise ValueError(f"row {row.get('name', row['figure'])}: no run line at {', '.join(missing)}")
        netlists = {named[corner] for corner in corners}
        extracted = frozenset()
    if not netlists:
        return "no run gave a figure"
    kinds = sorted(netlists)
    if bench in extracted:
        kinds = ["extracted core" if kind == "schematic" else kind for kind in kinds]
    if bench in ESTIMATE_BENCHES:
        return "model estimate from the " + " and ".join(kinds)
    if row["figure"] in ("loop.step_error_pct", "loop.correction_ratio"):
        return "model and " + " and ".join(kinds)
    return " and ".join(kinds)


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def status(row, item):
    if row.get("stretch"):
        return "stretch, gates nothing"
    if item is None:
        raise ValueError(f"the report has no item for row {row['name']}")
    if item["status"] not in STATUS:
        raise ValueError(f"row {row['name']}: unknown status {item['status']!r} in the report")
    if item.get("pending"):
        return "met, still listed" if item["status"] == "pass" else "pending"
    return STATUS[item["status"]]


def table(configuration, report_path, values_path, run_name, extracted=frozenset(), runs=None):
    items, measured = verdicts(report_path), values(values_path)
    lines = [f"Figures from {run_name}. \"schematic\" is the transistor schematic, with estimated wire loads on "
             "every block but the oscillator core, whose schematic is the netlist that its layout matches, and "
             "\"extracted core\" the oscillator core extracted from its layout (capacitance) with the other blocks "
             "as schematics.", "",
             "| Row | Limit | tt | ss_hot | ff_cold | From | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows(configuration):
        found = measured.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            numbers = [value for value, _ in found.get(corner, [])]
            if not numbers:
                cells.append("")
            elif len(numbers) > 1:
                cells.append(f"{min(numbers):.4g} to {max(numbers):.4g}")
            else:
                cells.append(f"{numbers[0]:.4g}")
        netlists = {netlist for entries in found.values() for _, netlist in entries}
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) +
                     f" | {source(row, netlists, extracted, runs, list(found))} | "
                     f"{status(row, items.get(row['name']))} |")
    return "\n".join(lines)


def main(top, run_name, *sheets):
    folder = Path(top)
    written = table("signoff/pll.toml", folder / "report.json", folder / "spec/values.csv", run_name,
                    extracted_benches(folder), run_lines(folder))
    for sheet in sheets or ("README.md", "doc/datasheet.md"):
        text = Path(sheet).read_text()
        if START not in text or END not in text:
            raise SystemExit(f"{sheet} lacks the row markers")
        head, rest = text.split(START, 1)
        _, tail = rest.split(END, 1)
        Path(sheet).write_text(head + START + "\n" + written + "\n" + END + tail)
        print(f"rewrote the row table of {sheet}")


if __name__ == "__main__":
    main(*sys.argv[1:])
