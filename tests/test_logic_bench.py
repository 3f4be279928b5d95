from pathlib import Path

import pytest

from tb import sim
from tb.bench import LOCKED, OFF, SEARCH, Bench, Cycle, unknown_bits
from tb.cases import SteadyEdges
from tb.lock import lock_time_us
from tb.logic import RESET_TEST, run_case, tally
from tb.sim import read_results

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "tests/cases/model_tt.toml"
PERIOD_PS = 40_000


# UNKNOWN BITS
def test_unknown_bits_counts_x_and_z():
    assert unknown_bits("0101") == 0
    assert unknown_bits("0x1z") == 2
    assert unknown_bits("XZ") == 2


# STEADY DIV EDGES
def window_counts(offset, windows=8):
    source = SteadyEdges(-PERIOD_PS // 2, offset)
    counts = [len(source(cycle * PERIOD_PS)) for cycle in range(32 * windows)]
    return [sum(counts[start:start + 32]) for start in range(0, 32 * windows, 32)]


def test_steady_edges_two_percent_low():
    source = SteadyEdges(-PERIOD_PS // 2, -0.02)
    edges = [edge for cycle in range(50) for edge in source(cycle * PERIOD_PS)]
    assert len(edges) == 49
    assert edges[1] - edges[0] == pytest.approx(PERIOD_PS / 0.98, abs=1)
    assert all(later > earlier for earlier, later in zip(edges, edges[1:]))


def test_steady_edges_one_count_fast_or_slow():
    assert window_counts(1 / 32) == [33] * 8
    assert window_counts(-1 / 32) == [31] * 8


def test_steady_edges_no_error_gives_one_edge_a_cycle():
    assert window_counts(0.0) == [32] * 8


# FAILURE COUNT
def test_tally_counts_reset_test_and_errors():
    results = [(RESET_TEST, "fail", 1.0), ("lock_ratio_4", "pass", 1.0), ("lock_ratio_5", "pass", 1.0)]
    assert tally(results) == (1, 0)
    results = [(RESET_TEST, "pass", 1.0), ("lock_ratio_4", "error: no results file", 1.0), ("lock_ratio_5", "fail", 1.0)]
    assert tally(results) == (2, 1)
    assert tally([(RESET_TEST, "pass", 1.0), ("lock_ratio_4", "pass", 1.0)]) == (0, 0)


def test_reset_leaving_en_high_is_a_failure(tmp_path, monkeypatch):
    # Under pytest the cocotb runner exits on a failed test instead of leaving the results file to the bench.
    monkeypatch.delenv("PYTEST_CURRENT_TEST")
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for path in sim.RTL:
        text = path.read_text()
        if path.name == "pll_ctrl.sv":
            bad = text.replace("en           <= 1'b0;", "en           <= 1'b1;", 1)
            assert bad != text, "reset value of en not found"
            text = bad
        (rtl / path.name).write_text(text)

    folder = tmp_path / "logic"
    build_dir = sim.build(folder, sorted(rtl.glob("*.sv")))
    result = run_case(build_dir, folder, RESET_TEST)
    assert result[1] == "fail", result
    assert (folder / RESET_TEST / "unknown_outputs").read_text().strip() == "0"
    assert tally([result]) == (1, 0)


# STATE RECORD
def record(states):
    bench = Bench(None, None)
    bench.reset_release_ps = 170_000
    for index, state in enumerate(states):
        bench.history.append(Cycle(index, 200_000 + index * PERIOD_PS, state, 1, 0, 7, 1, 0, 0, 0))
    return bench


def test_visits_and_times():
    bench = record([OFF] * 2 + [SEARCH] * 3 + [LOCKED] * 4)
    assert bench.visits() == [("OFF", 0, 2), ("SEARCH", 2, 3), ("LOCKED", 5, 4)]
    assert bench.visits(3) == [("SEARCH", 3, 2), ("LOCKED", 5, 4)]
    assert bench.microseconds_since_reset(0) == pytest.approx(0.03)
    assert bench.microseconds_since_reset(8) == pytest.approx(0.35)


# RESULTS FILE
RESULTS = """<testsuites><testsuite name="all">
<testcase classname="tb.cases" name="lock_ratio_4"/>
<testcase classname="tb.cases" name="lock_ratio_5"><failure message="lost"/></testcase>
</testsuite></testsuites>"""


def test_results_pass_and_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert read_results(path, "lock_ratio_4") == (1, 0)
    assert read_results(path, "lock_ratio_5") == (1, 1)


def test_results_missing_or_garbled(tmp_path):
    path = tmp_path / "results.xml"
    with pytest.raises(RuntimeError):
        read_results(path, "lock_ratio_4")
    path.write_text(RESULTS)
    with pytest.raises(RuntimeError):
        read_results(path, "lock_ratio_6")
    path.write_text(RESULTS[:60])
    with pytest.raises(Exception):
        read_results(path, "lock_ratio_4")


# LOCK TIME
def test_lock_time_typical(tmp_path):
    # BIAS, SEARCH, CHECK and four windows of ACQUIRE alone take 428 cycles (17.1 us).
    microseconds = lock_time_us(TT, 8, tmp_path)
    assert 17.1 < microseconds < 30


def test_lock_time_bad_inputs(tmp_path):
    with pytest.raises(FileNotFoundError):
        lock_time_us(tmp_path / "none.toml", 8, tmp_path)
    with pytest.raises(ValueError):
        lock_time_us(TT, 3, tmp_path)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("f_ref_hz = fast\n")
    with pytest.raises(RuntimeError):
        lock_time_us(garbled, 8, tmp_path)
