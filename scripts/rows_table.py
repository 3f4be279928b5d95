"""Rewrite the table of specification rows in README.md and doc/datasheet.md from a signoff run's values.csv."""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ff_cold"]
START, END = "<!-- rows: written by scripts/rows_table.py -->", "<!-- end of rows -->"


def rows():
    found = []
    for path in ("signoff/pll.limits.toml", "signoff/pll.toml"):
        found += tomllib.loads(Path(path).read_text()).get("spec", [])
    return found


def source(row):
    about = row.get("about", "")
    if row["name"].startswith(("logic", "flow")):
        return "logic"
    if "(model" in about:
        return "model"
    if row["name"] == "model_agreement":
        return "model and schematic"
    return "schematic"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def table(values_path, run_name):
    values = {}
    with open(values_path) as handle:
        for entry in csv.DictReader(handle):
            corner = next((name for name in CORNERS if entry["where"].startswith(name)), entry["where"])
            values.setdefault(entry["row"], {}).setdefault(corner, []).append((float(entry["value"]), entry["netlist"]))
    pending = Path("signoff/pending").read_text()
    lines = [f"Figures from {run_name}. \"schematic\" is the transistor schematic with estimated wire loads.", "",
             "| Row | Limit | tt | ss_hot | ff_cold | From | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows():
        found = values.get(row["name"], {})
        cells, met = [], True
        for corner in CORNERS:
            numbers = [value for value, _ in found.get(corner, [])]
            if not numbers:
                cells.append("")
                continue
            low, high = min(numbers), max(numbers)
            met &= ("max" not in row or high <= row["max"]) and ("min" not in row or low >= row["min"])
            if "max" in row and "min" in row and low != high:
                cells.append(f"{low:.4g} to {high:.4g}")
            else:
                cells.append(f"{high if 'max' in row else low:.4g}")
        if row.get("stretch"):
            status = "stretch, gates nothing"
        elif re.search(rf"(?m)^pll:spec:{re.escape(row['name'])}\s", pending):
            status = "pending" if not found else ("met, still listed" if met else "missed, pending")
        elif not found:
            status = "not measured"
        else:
            status = "met" if met else "missed"
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {source(row)} | {status} |")
    return "\n".join(lines)


def main(values_path, run_name, *sheets):
    written = table(values_path, run_name)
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
