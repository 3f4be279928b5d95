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


# REGULATED MODE

RAIL = startup.RAIL_SHARE * VDD


def test_mode_defaults_to_bypass_and_refuses_others(monkeypatch):
    monkeypatch.delenv("PLL_STARTUP_MODE", raising=False)
    assert startup.startup_mode() == "bypass"
    monkeypatch.setenv("PLL_STARTUP_MODE", "regulated")
    assert startup.startup_mode() == "regulated"
    monkeypatch.setenv("PLL_STARTUP_MODE", "regulate")
    with pytest.raises(SystemExit):
        startup.startup_mode()


def test_regulated_run_reads_vref_against_half_of_vddc_at_the_check():
    edges = edges_between(60e-9, startup.END, 125e6)
    time, phi, _ = check_run(edges)
    phi = phi * startup.RAIL_SHARE
    vddc = np.where(time < CHECK - 50e-9, VDD, RAIL)
    vref = np.full_like(time, 1.005 * RAIL / 2)
    values = startup.figures(VDD, EN_TIME, np.array([60e-9]), time, phi, vref, vddc)
    assert values["vref_error_pct"] == pytest.approx(0.5, rel=1e-3)
    assert values["freq_mhz"] == pytest.approx(125, rel=1e-4)
    assert values["early_edges"] == 12
    bypass = startup.figures(VDD, EN_TIME, np.array([60e-9]), time, phi, vref)
    assert bypass["vref_error_pct"] == pytest.approx(100 * (1 - 1.005 * startup.RAIL_SHARE), rel=1e-3)


def test_regulated_run_counts_phi_that_swings_to_vddc_alone():
    # A swing to 0.55 V crosses half of vddc's target (0.54 V) and never reaches VDD/2
    edges = edges_between(60e-9, startup.END, 125e6)
    time, phi, _ = check_run(edges)
    phi = phi * 0.55 / VDD
    vddc = np.full_like(time, RAIL)
    values = startup.figures(VDD, EN_TIME, np.array([]), time, phi, np.full_like(time, RAIL / 2), vddc)
    assert values["freq_mhz"] == pytest.approx(125, rel=1e-4)
    assert startup.figures(VDD, EN_TIME, np.array([]), time, phi, np.full_like(time, VDD / 2))["freq_mhz"] == 0


def rail_from_en(tau, stop=startup.END, step=1e-9):
    """vddc at VDD until en, then falling to its target with time constant tau."""
    time = np.arange(0, stop, step)
    fall = np.exp(-np.clip(time - EN_TIME, 0, None) / tau)
    return time, RAIL + (VDD - RAIL) * fall


def test_rail_settling_time_and_level_at_the_end_of_bias():
    tau = 200e-9
    time, vddc = rail_from_en(tau)
    values = startup.rail_figures(VDD, EN_TIME, time, vddc)
    expected = tau * np.log((VDD - RAIL) / (startup.RAIL_TOLERANCE * RAIL))
    assert values["vddc_settle_ns"] == pytest.approx(expected * 1e9, abs=0.05)
    assert values["vddc_v"] == pytest.approx(RAIL, abs=1e-5)
    assert abs(values["vddc_error_pct"]) < 1e-3
    assert startup.rail_settled(values)


def test_rail_that_leaves_the_band_again_settles_at_its_last_return():
    time, vddc = rail_from_en(100e-9)
    dip = (time > 900e-9) & (time < 950e-9)
    vddc[dip] = 0.98 * RAIL
    values = startup.rail_figures(VDD, EN_TIME, time, vddc)
    assert values["vddc_settle_ns"] == pytest.approx((950e-9 - EN_TIME) * 1e9, abs=1.0)
    assert startup.rail_settled(values)


def test_rail_settled_at_en_counts_from_en():
    time = np.arange(0, startup.END, 1e-9)
    values = startup.rail_figures(VDD, EN_TIME, time, np.full_like(time, 1.002 * RAIL))
    assert values["vddc_settle_ns"] == 0
    assert values["vddc_error_pct"] == pytest.approx(0.2, rel=1e-6)


# RAILS THAT MUST FAIL

def test_slow_rail_is_not_settled_by_the_end_of_bias():
    # With tau 1 us vddc enters the band near 2.4 us after en, after BIAS ends and after the run
    time, vddc = rail_from_en(1e-6)
    values = startup.rail_figures(VDD, EN_TIME, time, vddc)
    assert "vddc_settle_ns" not in values
    assert values["vddc_error_pct"] > startup.RAIL_TOLERANCE * 100
    assert not startup.rail_settled(values)


def test_rail_settling_after_the_end_of_bias_fails():
    time, vddc = rail_from_en(100e-9)
    vddc[(time > CHECK - 20e-9) & (time < CHECK + 30e-9)] = 1.02 * RAIL
    values = startup.rail_figures(VDD, EN_TIME, time, vddc)
    assert values["vddc_settle_ns"] > startup.CHECK * 1e9
    assert not startup.rail_settled(values)


def test_garbled_rail_raises():
    time, vddc = rail_from_en(100e-9)
    vddc[10] = np.nan
    with pytest.raises(ValueError):
        startup.rail_settle(time, vddc, RAIL, EN_TIME)


def test_regulated_decks_set_regulate_ahead_of_en(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "cells.spice").write_text(CELLS)
    corner = Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, "tt")
    start = startup.start_deck(corner, 1.6e-6, regulate=True).splitlines()
    assert "Xdrive_regulate regulate stim_regulate vdd_logic 0 sg13g2_inv_1" in start
    stimulus = next(line for line in start if line.startswith("Vstim_regulate"))
    assert f"{startup.REGULATE_AT:.6e} 1.2 {startup.REGULATE_AT + startup.STIMULUS_EDGE:.6e} 0" in stimulus
    assert startup.REGULATE_AT + startup.STIMULUS_EDGE < startup.EN_AT
    assert "save en phi vddc" in start

    state = {"vdd": 1.2, "stim_regulate": 0.0, "regulate": 1.2, "xosc.vc": 0.64, "vddc": 1.08}
    check = startup.check_deck(corner, state, 500e-9, regulate=True).splitlines()
    assert "Vstim_regulate stim_regulate 0 0" in check
    assert next(line for line in check if line.startswith(".ic")) == ".ic v(regulate)=1.2 v(vddc)=1.08 v(xosc.vc)=0.64"
    assert "save phi vref vddc" in check

    bypass = startup.start_deck(corner, 1.6e-6).splitlines()
    assert "Xdrive_regulate regulate vdd_logic vdd_logic 0 sg13g2_inv_1" in bypass
    assert not any("stim_regulate" in line for line in bypass)
