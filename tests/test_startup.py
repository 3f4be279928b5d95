import numpy as np
import pytest

from bench import startup
from spice.corner import Corner
from test_core import CELLS

VDD = 1.2
EN_TIME = 40.2e-9
CHECK = EN_TIME + startup.CHECK


def clock(edges, stop, step=2e-12, width=1e-9):
    """0 to VDD pulses of the given width from each rising edge, sampled every step."""
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = VDD
    return time, wave


def edges_between(start, stop, frequency):
    return list(start + np.arange(int((stop - start) * frequency)) / frequency)


def check_run(edges, vref=VDD / 2, start=1.6e-6):
    """phi and vref of a check run from start to the bench's end, on the absolute time axis."""
    time, phi = clock([edge - start for edge in edges if edge >= start], startup.END - start)
    return time + start, phi, np.full_like(time, vref)


# KNOWN ANSWERS

def test_steady_clock_and_preset():
    edges = edges_between(60e-9, startup.END, 125e6)
    values = startup.figures(VDD, EN_TIME, np.array([60e-9]), *check_run(edges, vref=0.603))
    assert values["freq_mhz"] == pytest.approx(125, rel=1e-4)
    assert values["settled_mhz"] == pytest.approx(125, rel=1e-4)
    assert values["freq_error_pct"] < 0.01
    assert values["early_edges"] == 12
    assert values["vref_error_pct"] == pytest.approx(0.5, rel=1e-3)
    assert values["first_edge_ns"] == pytest.approx(19.8, abs=0.02)


@pytest.mark.parametrize("before, after, error", [(125e6, 100e6, 25.0), (100e6, 125e6, 20.0)])
def test_error_against_the_later_window_in_both_orders(before, after, error):
    edges = edges_between(1.7e-6, CHECK, before) + edges_between(CHECK + 1e-9, startup.END, after)
    values = startup.figures(VDD, EN_TIME, np.array([]), *check_run(edges))
    assert values["freq_mhz"] == pytest.approx(before / 1e6, rel=2e-3)
    assert values["settled_mhz"] == pytest.approx(after / 1e6, rel=2e-3)
    assert values["freq_error_pct"] == pytest.approx(error, rel=1e-2)


def test_vref_below_the_preset_reads_the_same_error():
    edges = edges_between(60e-9, startup.END, 125e6)
    values = startup.figures(VDD, EN_TIME, np.array([]), *check_run(edges, vref=0.597))
    assert values["vref_error_pct"] == pytest.approx(0.5, rel=1e-3)


def test_en_rise_is_interpolated_after_the_supply_ramp():
    time = np.linspace(0, 100e-9, 1001)
    en = np.interp(time, [0, 10e-9, 12e-9, 40e-9, 41e-9], [0, VDD, 0, 0, VDD])
    assert startup.en_rise(time, en, VDD / 2) == pytest.approx(40.5e-9, abs=1e-12)


# COUNTS THAT MUST FAIL

def test_window_with_too_few_edges_fails():
    # 60 MHz puts 6 edges in each 100 ns window
    edges = edges_between(60e-9, startup.END, 60e6)
    values = startup.figures(VDD, EN_TIME, np.array([]), *check_run(edges))
    assert values["early_edges"] == 6
    assert values["freq_mhz"] == 0
    assert values["freq_error_pct"] == 100


def test_settled_window_alone_short_fails():
    edges = edges_between(1.7e-6, CHECK, 125e6) + edges_between(CHECK + 1e-9, CHECK + 40e-9, 125e6)
    values = startup.figures(VDD, EN_TIME, np.array([]), *check_run(edges))
    assert values["early_edges"] >= startup.MIN_EDGES
    assert values["settled_edges"] < startup.MIN_EDGES
    assert values["freq_error_pct"] == 100


def test_stopped_oscillator_fails():
    values = startup.figures(VDD, EN_TIME, np.array([]), *check_run([]))
    assert values["early_edges"] == 0 and values["settled_edges"] == 0
    assert values["freq_error_pct"] == 100
    assert "first_edge_ns" not in values


# GARBLED INPUT

def test_en_that_never_rises_raises():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        startup.en_rise(time, np.zeros_like(time), VDD / 2)


def test_garbled_or_short_check_run_raises():
    time, phi, vref = check_run(edges_between(60e-9, startup.END, 125e6))
    garbled = phi.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        startup.figures(VDD, EN_TIME, np.array([]), time, garbled, vref)
    late = time > CHECK + 1e-9
    with pytest.raises(ValueError):
        startup.figures(VDD, EN_TIME, np.array([]), time[late], phi[late], vref[late])


def test_header_at_another_temperature_stops_the_bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".option reltol=3e-4\n.temp 125\n.param vdd=1.14\n")
    corner = Corner(header, tmp_path / "cells.spice", tmp_path, 1.14, "ss_hot")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    with pytest.raises(SystemExit):
        startup.check_temperature(corner)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SystemExit):
        startup.check_temperature(corner)
    monkeypatch.setenv("SIGNOFF_TEMP", "125.0")
    startup.check_temperature(corner)


# DECKS

def test_check_deck_holds_the_state_but_not_the_sources(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "cells.spice").write_text(CELLS)
    corner = Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, "tt")
    state = {"vdd": 1.2, "vdd_logic": 1.2, "stim_en": 0.0, "xosc.vc": 0.71, "vref": 0.6}
    text = startup.check_deck(corner, state, 500e-9)
    ic = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert ic == ".ic v(vref)=0.6 v(xosc.vc)=0.71"
    assert "PWL" not in text
    assert "reltol" not in text
    start = startup.start_deck(corner, 1.6e-6)
    assert "reltol=1e-3" in start and "v(xosc.vc)=0" in start and "PWL" in start
