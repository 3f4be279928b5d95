from pathlib import Path

import numpy as np
import pytest

from bench import osc
from spice import core
from spice.corner import Corner


def square(frequency, stop, step=5e-12, chirp=0.0):
    """A 0 to 1.2 V square wave whose frequency grows by chirp (a share) over the record."""
    time = np.arange(0, stop, step)
    phase = frequency * (time + chirp * time ** 2 / (2 * stop))
    return time, 1.2 * (np.sin(2 * np.pi * phase) > 0)


def test_reading_known_frequency():
    time, wave = square(200e6, 100e-9)
    freq, drift = core.reading(time, wave, 0.6, 40e-9, 100e-9)
    assert freq == pytest.approx(200e6, rel=1e-3)
    assert abs(drift) < 1e-3


def test_reading_sees_the_window_only():
    slow, wave_slow = square(100e6, 50e-9)
    fast, wave_fast = square(300e6, 50e-9)
    time = np.concatenate([slow, fast[1:] + 50e-9])
    wave = np.concatenate([wave_slow, wave_fast[1:]])
    assert core.reading(time, wave, 0.6, 55e-9, 100e-9)[0] == pytest.approx(300e6, rel=2e-3)
    assert core.reading(time, wave, 0.6, 0, 45e-9)[0] == pytest.approx(100e6, rel=2e-3)


@pytest.mark.parametrize("chirp", [0.2, -0.2])
def test_drift_has_the_sign_of_the_period_change(chirp):
    time, wave = square(200e6, 100e-9, chirp=chirp)
    drift = core.reading(time, wave, 0.6, 0, 100e-9)[1]
    assert np.sign(drift) == -np.sign(chirp)
    assert abs(drift) > 0.05


def test_too_few_edges_fail():
    time, wave = square(50e6, 100e-9)
    with pytest.raises(ValueError):
        core.reading(time, wave, 0.6, 60e-9, 100e-9)


def test_stopped_or_garbled_wave_fails():
    time = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(ValueError):
        core.reading(time, np.zeros_like(time), 0.6, 0, 100e-9)
    with pytest.raises(ValueError):
        core.reading(time, np.full_like(time, np.nan), 0.6, 0, 100e-9)
    with pytest.raises(ValueError):
        core.reading(time[:10], np.zeros(11), 0.6, 0, 100e-9)


def test_schedule_follows_the_lengths():
    assert core.schedule([3.0, 1.0, 2.0]) == [(0.0, 3.0), (3.0, 4.0), (4.0, 6.0)]


def test_chains_cover_every_code_and_step_by_one_window_step():
    ends = (osc.WINDOW[0], osc.WINDOW[-1])
    expected = [(code, alpha * 1.2) for code in range(8)
                for alpha in (osc.WINDOW if code in osc.MIDDLE_CODES else ends)]
    chains = [osc.points(1.2, codes) for codes in osc.CHAINS]
    order = [point for chain in chains for point in chain]
    assert sorted(order) == sorted(expected)
    assert {code for code, vref in order if abs(vref - osc.WINDOW[1] * 1.2) < 1e-9} == set(osc.MIDDLE_CODES)
    for chain in chains:
        assert chain[0][1] == osc.WINDOW[0] * 1.2
        steps = [abs(b[1] - a[1]) for a, b in zip(chain, chain[1:])]
        assert max(steps, default=0) <= (ends[1] - ends[0]) * 1.2 + 1e-9


def test_start_up_runs_loose_and_the_sweep_continues_from_its_state(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "cells.spice").write_text(CELLS)
    corner = Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, "tt")
    decks = []
    monkeypatch.setattr(osc, "simulate", lambda text, folder, name: decks.append(text))
    monkeypatch.setattr(osc, "read_state", lambda path: {"xosc.vc": 0.7})
    assert osc.start_up(corner, (0, 0.504)) == {"xosc.vc": 0.7}
    [text] = decks
    assert ".options klu reltol=1e-3" in text and "wrnodev state.ic" in text
    assert f"0 {osc.MAX_STEP:.0e}" in text and "Vset_en en_n 0 PWL(" in text

    text = core.deck(corner, [(0, 0.504)], [(0.0, 50e-9)], ["clk_out"], state={"xosc.vc": 0.7, "vref": 0.5},
                     extra=[".options klu"], max_step=1e-10)
    assert "Vset_en en_n 0 0\n" in text and ".ic v(xosc.vc)=0.7\n" in text and "reltol" not in text
    assert ".options klu\n.tran 10p 5.000000e-08 0 1e-10" in text


def test_read_time_by_code_and_window():
    top, bottom = osc.WINDOW[-1] * 1.2, osc.WINDOW[0] * 1.2
    assert osc.read_time(7, top, 1.2) == pytest.approx(112e-9)
    assert osc.read_time(7, bottom, 1.2) == pytest.approx(0.65 * 112e-9)
    assert osc.read_time(0, osc.WINDOW[1] * 1.2, 1.2) == pytest.approx(0.8 * 35e-9)
    assert osc.read_time(3, bottom, 1.2) < osc.read_time(3, top, 1.2) < osc.read_time(4, top, 1.2)


# CORE WITH ITS NEIGHBOURS

CELLS = (Path(__file__).parent / "cases/core_neighbour_ports.spice").read_text()


def test_neighbours_put_the_core_on_its_rail(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    corner = Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, "tt")
    lines = core.neighbours(corner)
    assert lines[:2] == ["Xbias en ib_cmp ib_ota ib_cp ib_reg vdd 0 bias",
                         "Xregulator en regulate preset ib_reg vddc vdd 0 regulator"]
    assert lines[2].startswith("Xload_cp ib_cp ib_cp 0 0 ")
    assert lines[3:7] == ["Xosc vref band0 band1 band2 en ib_cmp ib_ota phi phib vddc 0 osc_core",
                          "Xrestore phi phib clock vdd 0 level_shifter",
                          "Xbuffer clock clk_out vdd 0 out_buffer", "Xload_out clk_out 0 cparasitic c=100f"]
    assert lines[7] == "Xload_clock clock_n clock vdd 0 sg13g2_inv_1"
    assert "Xw_phi phi 0 cparasitic c=2f" in lines and "Xw_clock clock 0 cparasitic c=6f" in lines

    lines = core.neighbours(corner, pump=True)
    assert not any(line.startswith("Xload_cp") for line in lines)


def test_mode_pins_drive_regulate_and_preset():
    assert core.mode_pins(False) == ["Xdrive_regulate regulate vdd_drive vdd_drive 0 sg13g2_inv_1",
                                     "Xdrive_preset preset 0 vdd_drive 0 sg13g2_inv_1"]
    assert core.mode_pins(True, False) == ["Xdrive_regulate regulate 0 vdd_drive 0 sg13g2_inv_1",
                                           "Xdrive_preset preset vdd_drive vdd_drive 0 sg13g2_inv_1"]
    assert core.mode_pins(True, None, "vdd_logic") == ["Xdrive_regulate regulate 0 vdd_logic 0 sg13g2_inv_1"]


def test_neighbours_follow_the_port_order_of_the_cells(tmp_path):
    (tmp_path / "core.spice").write_text(".subckt osc_core vss vdd phib phi ib_ota ib_cmp en band2 band1 band0 vref\n.ends\n")
    (tmp_path / "cells.spice").write_text(CELLS.replace(".subckt osc_core", ".subckt osc_core_old"))
    corner = Corner(tmp_path / "header.spice", tmp_path / "core.spice", tmp_path, 1.2, "tt")
    lines = core.neighbours(corner, [tmp_path / "cells.spice"])
    assert "Xosc 0 vddc phib phi ib_ota ib_cmp en band2 band1 band0 vref osc_core" in lines
    with pytest.raises(ValueError, match="no .subckt bias"):
        core.neighbours(corner)


def test_tail_drains_take_the_least_tail_at_each_sample():
    probes = [("a.tail", "a.foot"), ("b.tail", "b.foot"), ("c.tail", "c.foot")]
    names = ["time"] + [net for pair in probes for net in pair]
    samples = [[0.0, 0.30, 0.01, 0.25, 0.01, 0.20, 0.00],
               [1.0, 0.12, 0.01, 0.25, 0.01, 0.20, 0.00],
               [2.0, 0.30, 0.01, 0.09, 0.02, 0.20, 0.00]]
    assert core.tail_drains(names, np.array(samples), probes) == pytest.approx([0.20, 0.11, 0.07])
    assert core.tail_drains(names, np.array(samples), probes[::-1]) == pytest.approx([0.20, 0.11, 0.07])
    with pytest.raises(ValueError):
        core.tail_drains(names[:-1], np.array(samples)[:, :-1], probes)


def test_tail_probes_follow_the_schematic_or_the_flat_extracted_core(tmp_path):
    (tmp_path / "schematic.spice").write_text(CELLS)
    assert core.tail_probes([tmp_path / "schematic.spice"])[0] == ("xosc.xcomp_a.tail", "xosc.xcomp_a.foot")
    flat = """.subckt osc_core vref band0 band1 band2 en ib_cmp ib_ota phi phib vdd vss
X0 xota_tail vint xota_da vss sg13_lv_nmos w=4u l=0.5u
X1 xcomp_a_tail capa xcomp_a_d1 vss sg13_lv_nmos w=4u l=0.5u
.ends
"""
    (tmp_path / "flat.spice").write_text(flat)
    probes = core.tail_probes([tmp_path / "flat.spice", tmp_path / "schematic.spice"])
    assert probes[0] == ("xosc.xcomp_a_tail", "xosc.xcomp_a.foot") and probes[2][0] == "xosc.xota_tail"
    (tmp_path / "empty.spice").write_text("* no cells\n")
    with pytest.raises(ValueError, match="no .subckt osc_core"):
        core.tail_probes([tmp_path / "empty.spice"])
