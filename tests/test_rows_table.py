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


def project(tmp_path, items, rows_csv, logs=None):
    for corner, text in (logs or {}).items():
        folder = tmp_path / "spec" / "loop" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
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
    paths = project(tmp_path, items, csv_rows, {"tt": "# power_mw: short run on transistors (schematic)\npower_mw = 7\n"})
    table = lines(rows_table.table(*paths, "run", runs=rows_table.run_lines(tmp_path)))
    assert table["power"].endswith("| 7 |  |  | schematic | missed |")
    assert table["peaking"].endswith("| model | pending |")
    assert "49 to 51.5" in table["duty"] and "stretch" in table["duty"]


def test_met_row_keeps_the_report_status(tmp_path):
    items = [{"name": "power", "status": "pass", "text": ""}, {"name": "peaking", "status": "pass", "text": ""}]
    log = "# power_mw: short run on transistors (extracted core)\npower_mw = 1.2\n"
    paths = project(tmp_path, items, "power,tt,1.2,mW,schematic\n", {"tt": log})
    table = lines(rows_table.table(*paths, "run", runs=rows_table.run_lines(tmp_path)))
    assert table["power"].endswith("| extracted core | met |")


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
    for bench, text in (("osc", "* osc_core, extracted by Magic\n"), ("pump", "* pump schematic\n")):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    extracted = rows_table.extracted_benches(tmp_path)
    assert extracted == {"osc"}
    assert rows_table.source({"figure": "osc.fmax_mhz"}, {"schematic"}, extracted) == "extracted core"
    assert rows_table.source({"figure": "pump.icp_ua"}, {"schematic"}, extracted) == "schematic"


def test_sources_of_the_flow_and_the_jitter_estimate():
    assert rows_table.source({"figure": "flow.violations"}, set()) == "routed logic"
    assert rows_table.source({"figure": "logic.failures"}, set()) == "logic"
    assert rows_table.source({"figure": "jitter.rj_ps"}, {"schematic"}) == "model estimate from the schematic"
    assert (rows_table.source({"figure": "jitter.rj_ps"}, {"schematic"}, frozenset({"jitter"}))
            == "model estimate from the extracted core")


# RUN LINES OF THE LOOP BENCH

LOOP_LOGS = {
    "tt": "# search run 1: band 1\n# spur_dbc: short run on transistors (schematic)\nspur_dbc = -60.1\n"
          "# phase_error_ps: settling run with the fitted oscillator and divider (fitted run)\nphase_error_ps = 20\n"
          "# step_error_pct: short run on transistors against the model (schematic)\nstep_error_pct = 9\n",
    "ss_hot": "# spur_dbc: short run on transistors (extracted core)\nspur_dbc = -58\n"
              "# phase_error_ps: settling run on transistors (extracted core)\nphase_error_ps = 30\n",
}


def test_run_lines_name_each_figure(tmp_path):
    project(tmp_path, [], "", LOOP_LOGS)
    runs = rows_table.run_lines(tmp_path)
    assert runs["loop.spur_dbc"] == {"tt": "schematic", "ss_hot": "extracted core"}
    assert runs["loop.phase_error_ps"] == {"tt": "fitted run", "ss_hot": "extracted core"}
    row = {"figure": "loop.phase_error_ps"}
    assert rows_table.source(row, {"schematic"}, frozenset(), runs, ["tt"]) == "fitted run"
    assert rows_table.source(row, {"schematic"}, frozenset(), runs, ["ss_hot", "tt"]) == "extracted core and fitted run"
    assert (rows_table.source({"figure": "loop.step_error_pct"}, {"schematic"}, frozenset(), runs, ["tt"])
            == "model and schematic")


def test_run_lines_win_over_the_netlist_column(tmp_path):
    project(tmp_path, [], "", LOOP_LOGS)
    runs = rows_table.run_lines(tmp_path)
    extracted = frozenset({"loop"})
    assert rows_table.source({"figure": "loop.spur_dbc"}, {"schematic"}, extracted, runs, ["tt"]) == "schematic"


@pytest.mark.parametrize("log, match", [
    ("spur_dbc = -60\n", "no run line"),
    ("# phase_error_ps: settling run (fitted run)\nspur_dbc = -60\n", "no run line"),
    ("# spur_dbc: short run on transistors\nspur_dbc = -60\n", "names no netlist"),
    ("# spur_dbc: short run on transistors (layout)\nspur_dbc = -60\n", "names no netlist"),
])
def test_figure_without_run_line_fails(tmp_path, log, match):
    project(tmp_path, [], "", {"tt": log})
    with pytest.raises(ValueError, match=match):
        rows_table.run_lines(tmp_path)


def test_loop_row_without_run_line_at_a_corner_fails(tmp_path):
    project(tmp_path, [], "", {"tt": LOOP_LOGS["tt"]})
    runs = rows_table.run_lines(tmp_path)
    with pytest.raises(ValueError, match="ss_hot"):
        rows_table.source({"figure": "loop.spur_dbc"}, {"schematic"}, frozenset(), runs, ["tt", "ss_hot"])
    with pytest.raises(ValueError, match="no run lines"):
        rows_table.source({"figure": "loop.spur_dbc"}, {"schematic"}, frozenset(), None, ["tt"])


def test_row_without_figure_says_so():
    assert rows_table.source({"figure": "jitter.rj_ps"}, set()) == "no run gave a figure"
    assert rows_table.source({"figure": "osc.fmax_mhz"}, set(), frozenset({"osc"})) == "no run gave a figure"


def test_pending_row_that_did_not_run_is_pending():
    assert rows_table.status({"name": "random_jitter"}, {"status": "error", "pending": True}) == "pending"
    assert rows_table.status({"name": "random_jitter"}, {"status": "fail", "pending": True}) == "pending"
    assert rows_table.status({"name": "lock"}, {"status": "pass", "pending": True}) == "met, still listed"
    assert rows_table.status({"name": "random_jitter"}, {"status": "error"}) == "no figure"
