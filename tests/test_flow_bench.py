from pathlib import Path

import pytest

from flow.bench import (ReportError, check_route_log, count_antenna, count_drc, count_drc_items, count_drc_log,
                        count_final, count_unrouted, parse_annotation, parse_check_setup, parse_power, parse_slack,
                        read_report, setup_problems)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# SLACK
def test_slack_known_values():
    setup, hold = parse_slack(case("flow_sta.rpt"), "flow_sta.rpt")
    assert setup == pytest.approx(4.641)
    assert hold == pytest.approx(-0.0421)


def test_slack_lines_in_either_order():
    text = "worst hold slack 0.0974\nworst setup slack 4.8539\n"
    assert parse_slack(text, "report") == (pytest.approx(4.8539), pytest.approx(0.0974))


def test_slack_section_missing_raises():
    text = case("flow_sta.rpt").replace("worst hold slack -0.0421\n", "")
    with pytest.raises(ReportError, match="hold"):
        parse_slack(text, "report")


@pytest.mark.parametrize("value", ["INF", "1e+30", "nan", "4.64ns"])
def test_slack_without_a_path_or_garbled_raises(value):
    text = f"worst setup slack {value}\nworst hold slack 0.1\n"
    with pytest.raises(ReportError):
        parse_slack(text, "report")


def test_slack_twice_raises():
    text = case("flow_sta.rpt") + "worst setup slack 9.0\n"
    with pytest.raises(ReportError, match="2 lines"):
        parse_slack(text, "report")


def test_missing_report_raises(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_report(tmp_path / "6_finish.rpt")


# ROUTING
def test_drc_counts_each_violation():
    assert count_drc(case("flow_route_drc.rpt"), "drc") == 2
    assert count_drc("", "drc") == 0


def test_drc_garbled_line_raises():
    with pytest.raises(ReportError, match="unparsed"):
        count_drc(case("flow_route_drc.rpt") + "Number of violations = 2\n", "drc")


def test_antenna_takes_the_last_check():
    assert count_antenna(case("flow_route.log"), "log") == 3


def test_antenna_check_missing_raises():
    text = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(ReportError, match="antenna"):
        count_antenna(text, "log")


def test_route_log_without_detailed_routing_raises():
    check_route_log(case("flow_route.log"), "log")
    with pytest.raises(ReportError, match="did not complete"):
        check_route_log(case("flow_route.log").replace("Complete detail routing.", ""), "log")


def test_unrouted_known_count():
    assert count_unrouted(case("flow_unrouted.rpt"), "unrouted") == 2
    assert count_unrouted("unrouted nets 0\n", "unrouted") == 0


@pytest.mark.parametrize("text", [
    "unrouted net _0733_\n",                          # no count
    "unrouted net _0733_\nunrouted nets 0\n",         # list and count disagree
    "unrouted nets two\n",                            # garbled count
])
def test_unrouted_garbled_raises(text):
    with pytest.raises(ReportError):
        count_unrouted(text, "unrouted")


# SETUP CHECKS
def test_setup_clean_with_floating_dummy_loads():
    text = case("flow_typical.rpt")
    assert parse_check_setup(text, "typical") == {}
    unannotated, partly, floating = parse_annotation(text, "typical")
    assert (unannotated, partly) == ([], [])
    assert floating == [f"clkload{index}/Y" for index in range(7)]
    assert setup_problems(text, "typical") == []


def test_setup_each_finding_fails():
    text = case("flow_checks_failing.rpt")
    findings = parse_check_setup(text, "sta")
    assert len(findings["unclocked register/latch pins"]) == 10
    assert len(findings["unconstrained endpoints"]) == 17
    assert findings["input port missing set_input_delay"] == ["div_clk"]
    unannotated, partly, _ = parse_annotation(text, "sta")
    assert unannotated == ["_1789_/Y", "_1814_/X"]
    assert partly == ["_1861_/X"]
    problems = " ".join(setup_problems(text, "sta"))
    for finding in ("10 unclocked", "17 unconstrained", "2 unannotated", "1 partially"):
        assert finding in problems


@pytest.mark.parametrize("finding", ["unclocked register/latch pins", "unconstrained endpoints"])
def test_setup_one_kind_alone_fails(finding):
    lines = case("flow_typical.rpt").splitlines()
    at = lines.index("check_setup end")
    lines[at:at] = [f"Warning: There is 1 {finding}.", "  gray[0]$_DFF_PN0_/CLK"]
    assert setup_problems("\n".join(lines), "typical") == [f"1 {finding}"]


def test_unannotated_driver_on_a_net_fails():
    text = case("flow_typical.rpt").replace("Found 7 unannotated drivers.\n", "Found 8 unannotated drivers.\n _1789_/Y\n")
    assert setup_problems(text, "typical") == ["1 unannotated drivers (_1789_/Y)"]


@pytest.mark.parametrize("old, new", [
    ("check_setup end\n", ""),                                          # section cut short
    ("check_setup begin\n", "check_setup begin\nWarning: something odd\n"),
    ("Found 7 unannotated drivers.", "Found 8 unannotated drivers."),   # list shorter than its count
    ("Found 0 partially unannotated drivers.\n", ""),
    ("floating outputs 7", "floating outputs 6"),
    ("floating outputs 7\n", ""),
])
def test_setup_garbled_or_missing_raises(old, new):
    text = case("flow_typical.rpt")
    assert old in text
    with pytest.raises(ReportError):
        setup_problems(text.replace(old, new), "typical")


def test_setup_count_against_list_raises():
    text = case("flow_checks_failing.rpt").replace("There are 17 unconstrained", "There are 18 unconstrained")
    with pytest.raises(ReportError):
        parse_check_setup(text, "sta")


# POWER
def test_power_known_totals():
    text = case("flow_typical.rpt")
    assert parse_power(text, "at the constraint clocks", "typical") == pytest.approx(529e-6)
    assert parse_power(text, "in lock", "typical") == pytest.approx(458e-6)


@pytest.mark.parametrize("old, new", [
    ("power in lock\n", ""),
    ("4.58e-04 100.0%", "4.58e-04"),
    ("4.58e-04 100.0%", "nan 100.0%"),
])
def test_power_missing_or_garbled_raises(old, new):
    text = case("flow_typical.rpt")
    assert old in text
    with pytest.raises(ReportError):
        parse_power(text.replace(old, new), "in lock", "typical")


# FINAL REPORT
def test_final_clean_report():
    counts, worst = count_final(case("flow_finish.rpt"), "finish")
    assert counts == {"slew": 0, "capacitance": 0, "fanout": 0}
    assert worst == pytest.approx(4.64)


def test_final_violators_counted():
    counts, _ = count_final(case("flow_finish_violators.rpt"), "finish")
    assert counts == {"slew": 2, "capacitance": 2, "fanout": 2}


@pytest.mark.parametrize("kind, line", [
    ("slew", "max slew violation count"),
    ("capacitance", "max cap violation count"),
    ("fanout", "max fanout violation count"),
])
def test_final_each_count_alone(kind, line):
    text = case("flow_finish.rpt").replace(f"{line} 0", f"{line} 3")
    counts, _ = count_final(text, "finish")
    assert counts[kind] == 3
    assert sum(counts.values()) == 3


def test_final_violators_against_zero_counts_raise():
    text = case("flow_finish_violators.rpt")
    for line in ("max slew", "max fanout", "max cap"):
        text = text.replace(f"{line} violation count 2", f"{line} violation count 0")
    with pytest.raises(ReportError, match="violators"):
        count_final(text, "finish")


def without_section(text, title):
    rule = "=" * 74
    blocks = text.split(f"\n{rule}\n")
    return f"\n{rule}\n".join(block for block in blocks if not block.startswith(title + "\n"))


@pytest.mark.parametrize("title", [
    "finish max_slew_violation_count",
    "finish max_cap_violation_count",
    "finish max_fanout_violation_count",
    "finish report_check_types -max_slew -max_cap -max_fanout -violators",
    "finish report_worst_slack",
])
def test_final_section_missing_raises(title):
    text = without_section(case("flow_finish.rpt"), title)
    assert title not in text
    with pytest.raises(ReportError, match="no section"):
        count_final(text, "finish")


@pytest.mark.parametrize("old, new", [
    ("max cap violation count 0", "max cap violation count none"),
    ("max slew violation count 0", "max slew violations 0"),
    ("max fanout violation count 0", "max fanout violation count 0\nmax fanout violation count 4"),
    ("worst slack max 4.64", "worst slack max INF"),
    ("finish report_wns\n", "finish report_tns\n"),                     # a section twice
    ("\n--------------------------------------------------------------------------\nmax cap", "\nmax cap"),
])
def test_final_garbled_raises(old, new):
    text = case("flow_finish.rpt")
    assert old in text
    with pytest.raises(ReportError):
        count_final(text.replace(old, new, 1), "finish")


def drc_database(rules, markers):
    """A KLayout report database of the DRC on pll_ctrl, with one item for each rule in markers."""
    categories = "".join(f"  <category>\n   <name>{rule}</name>\n  </category>\n" for rule in rules)
    items = "".join(f"  <item>\n   <category>'{rule}'</category>\n   <cell>pll_ctrl</cell>\n"
                    f"   <values>\n    <value>edge-pair: (5,5;5,8)|(5.099,8;5.099,5)</value>\n   </values>\n  </item>\n"
                    for rule in markers)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <top-cell>pll_ctrl</top-cell>\n'
            f" <categories>\n{categories} </categories>\n <items>\n{items} </items>\n</report-database>\n")


RULES = ["M1.b", "M2.a", "M2.b", "M3.a"]


# DRC AFTER FILL
def test_drc_after_fill_clean():
    assert count_drc_log(case("flow_drc_clean.log"), "drc.log") == (0, {})
    assert count_drc_items(drc_database(RULES, []), "drc.lyrdb") == 0


def test_drc_after_fill_counts_each_rule():
    assert count_drc_log(case("flow_drc.log"), "drc.log") == (2, {"M2.a": 1, "M2.b": 1})
    assert count_drc_items(drc_database(RULES, ["M2.a", "M2.b"]), "drc.lyrdb") == 2


@pytest.mark.parametrize("old, new", [
    ("Number of DRC errors: 2\n", ""),                                  # the deck stopped early
    ("Number of DRC errors: 2", "Number of DRC errors: 3"),
    ("M2.b: 1", "M2.b: one"),
    ("DRC: batch mode", "ERROR: In sg13g2_minimal.lydrc: no such layer"),
])
def test_drc_after_fill_garbled_log_raises(old, new):
    text = case("flow_drc.log")
    assert old in text
    with pytest.raises(ReportError):
        count_drc_log(text.replace(old, new), "drc.log")


def test_drc_after_fill_empty_log_raises():
    with pytest.raises(ReportError):
        count_drc_log("DRC: batch mode\nNumber of DRC errors: 0\n", "drc.log")


@pytest.mark.parametrize("old, new", [
    ("</report-database>", ""),                                         # cut short
    ("<top-cell>pll_ctrl</top-cell>", "<top-cell>osc_core</top-cell>"),
    (" <items>", " <markers>"),
])
def test_drc_after_fill_garbled_database_raises(old, new):
    text = drc_database(RULES, ["M2.a", "M2.b"])
    assert old in text
    with pytest.raises(ReportError):
        count_drc_items(text.replace(old, new), "drc.lyrdb")
