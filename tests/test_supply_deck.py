import re
from pathlib import Path

import numpy as np
import pytest

from bench.supply import tones
from spice.corner import Corner

CELLS = (Path(__file__).parent / "cases/core_neighbour_ports.spice").read_text() + """\
.subckt pump up upb dn dnb cp_en preset en ib vout vz vddc vdd vss
.ends
.subckt loop_filter vout vz vdd vss
.ends
"""
STATE = {"en_n": 0.0, "band0_n": 1.2, "band0": 0.0, "tune": 0.55, "xr_tune.dt": 0.0, "vdd": 1.2, "vref": 0.55,
         "clock_n": 0.02, "xosc.vc": 0.81, "vddc": 1.081, "xregulator.tap": 0.4801, "xregulator.target": 0.4799}


@pytest.fixture
def corner(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "header.spice").write_text("* header\n")
    return Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, "tt")


def instance_line(deck, label):
    return next(line for line in deck.splitlines() if line.lower().startswith(f"x{label} "))


def test_tones_in_series_through_one_ohm():
    lines = tones.supply(1.2)
    assert re.findall(r"SIN\((\S+) (\S+) (\S+)\)", " ".join(lines)) == [("1.2", "0.005", "1.9e+06"),
                                                                      ("0", "0.005", "5.3e+06"),
                                                                      ("0", "0.005", "1.41e+07")]
    assert "Rsource vdd_source vdd 1" in lines


def test_rails_of_the_deck(corner):
    deck = tones.deck(corner, 2, 0.56, STATE, True, 1.6e-6)
    assert instance_line(deck, "pump").split()[1:] == ["up", "upb", "dn", "dnb", "cp_en", "preset", "en", "ib_cp",
                                                       "vref", "vz", "vddc", "vdd", "0", "pump"]
    assert instance_line(deck, "filter").split()[1:] == ["vref", "vz", "vddc", "0", "loop_filter"]
    assert instance_line(deck, "osc").split()[-3:] == ["vddc", "0", "osc_core"]
    assert "reltol=1e-4" in deck and ".tran 10p 1.600000e-06" in deck


@pytest.mark.parametrize("regulate", [True, False])
def test_pins_of_the_deck(corner, regulate):
    deck = tones.deck(corner, 2, 0.56, STATE, regulate, 1e-6)
    drives = {line.split()[1]: line.split()[2] for line in deck.splitlines() if line.startswith("Xdrive_")}
    high, low = "set_0_n", "set_1_n"       # inverter inputs
    assert drives["en"] == low and drives["cp_en"] == high
    assert [drives[pin] for pin in ("up", "upb", "dn", "dnb")] == [high, low, high, low]
    assert [drives[f"band{bit}"] for bit in range(3)] == [high, low, high]
    assert drives["regulate"] == ("0" if regulate else "vdd_drive")
    assert drives["preset"] == "vdd_drive"


def test_start_state(corner):
    start = tones.held(STATE, 0.56, tones.TARGET_NODES)
    assert start == {"clock_n": 0.02, "xosc.vc": 0.81, "vddc": 1.081, "xregulator.tap": 0.4801,
                     "xregulator.target": 0.4801, "vref": 0.56, "vz": 0.56}
    with pytest.raises(ValueError):
        tones.held({"vddc": 1.08}, 0.56, tones.TARGET_NODES)


def test_window_takes_the_edges_after_settling():
    edges = 20e-9 + np.arange(400) * 5e-9
    window = tones.window(edges)
    assert len(window) == tones.EDGES and window[0] > tones.SETTLE and window[0] - 5e-9 <= tones.SETTLE
    with pytest.raises(ValueError):
        tones.window(edges[:300])


def test_run_length_covers_the_window():
    assert tones.run_length(200e6) == pytest.approx(tones.SETTLE + (tones.EDGES + tones.MARGIN) * 5e-9)
