from pathlib import Path

import pytest

from flow.bench import (ReportError, check_route_log, count_antenna, count_drc, count_unrouted, parse_slack,
                        read_report)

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
