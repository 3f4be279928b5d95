import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import rows_table  # noqa: E402

LIMITS = """
kind = "models"
[[spec]]
name = "power"
figure = "loop.power_mw"
max = 6
[[spec]]
name = "peaking"
figure = "model.peaking_db"
max = 2
[[spec]]
name = "duty"
figure = "duty.duty_pct"
min = 48
max = 52
stretch = true
"""


def project(tmp_path, items, rows_csv):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "pll.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + rows_csv)
    return [tmp_path / name for name in ("pll.toml", "report.json", "values.csv")]


def lines(text):
    return {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}


def test_verdicts_copied_from_report(tmp_path):
    items = [{"name": "power", "status": "fail", "text": "7 mW"},
             {"name": "peaking", "status": "fail", "text": "", "pending": "model not built"}]
    csv_rows = "power,tt,7.0,mW,schematic\nduty,tt_sample_1,49,%,schematic\nduty,tt_sample_2,51.5,%,schematic\n"
    table = lines(rows_table.table(*project(tmp_path, items, csv_rows), "run"))
    assert table["power"].endswith("| 7 |  |  | schematic | missed |")
    assert table["peaking"].endswith("| model | pending |")
    assert "49 to 51.5" in table["duty"] and "stretch" in table["duty"]


def test_met_row_keeps_the_report_status(tmp_path):
    items = [{"name": "power", "status": "pass", "text": ""}, {"name": "peaking", "status": "pass", "text": ""}]
    table = lines(rows_table.table(*project(tmp_path, items, "power,tt,1.2,mW,extracted\n"), "run"))
    assert table["power"].endswith("| extracted | met |")


def test_missing_item_fails(tmp_path):
    items = [{"name": "power", "status": "pass", "text": ""}]
    with pytest.raises(ValueError, match="peaking"):
        rows_table.table(*project(tmp_path, items, ""), "run")


def test_report_without_spec_check_fails(tmp_path):
    paths = project(tmp_path, [], "")
    paths[1].write_text(json.dumps({"checks": {}}))
    with pytest.raises(ValueError, match="no spec check"):
        rows_table.table(*paths, "run")


def test_extracted_core_named(tmp_path):
    for bench, text in (("loop", "* osc_core, extracted by Magic\n"), ("pump", "* pump schematic\n")):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    extracted = rows_table.extracted_benches(tmp_path)
    assert extracted == {"loop"}
    assert rows_table.source({"figure": "loop.power_mw"}, {"schematic"}, extracted) == "extracted core"
    assert rows_table.source({"figure": "pump.icp_ua"}, {"schematic"}, extracted) == "schematic"


def test_sources_of_the_flow_and_the_jitter_estimate():
    assert rows_table.source({"figure": "flow.violations"}, set()) == "routed logic"
    assert rows_table.source({"figure": "logic.failures"}, set()) == "logic"
    assert rows_table.source({"figure": "jitter.rj_ps"}, {"schematic"}) == "model estimate from the schematic"
    assert (rows_table.source({"figure": "jitter.rj_ps"}, {"schematic"}, frozenset({"jitter"}))
            == "model estimate from the extracted core")
