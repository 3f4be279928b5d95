import math
from pathlib import Path

import numpy as np
import pytest

from bench.supply import regulator
from spice.corner import Corner

ROOT = Path(__file__).resolve().parent.parent
FREQ = np.logspace(0, 9, 9 * 40 + 1)

# Two poles at 1 kHz and 1 MHz with the DC gain that puts unity exactly on the second pole:
# |T(f2)| = A0 / sqrt((1 + (f2/f1)^2) * 2) = 1, and the margin is 180 - atan(f2/f1) - 45 degrees.
F1, F2 = 1e3, 1e6
A0 = math.sqrt(2 * (1 + (F2 / F1) ** 2))
MARGIN = 180 - math.degrees(math.atan(F2 / F1)) - 45


def two_pole(gain=A0):
    return gain / ((1 + 1j * FREQ / F1) * (1 + 1j * FREQ / F2))


def doubled_margin():
    """Margin with twice the gain. Far above F1, |T| = 2 A0 F1 / (f sqrt(1 + f^2/F2^2)) = 1 is a quadratic in f^2."""
    k = (2 * A0 * F1) ** 2
    f = math.sqrt((-1 + math.sqrt(1 + 4 * k / F2 ** 2)) / (2 / F2 ** 2))
    return 180 - math.degrees(math.atan(f / F1)) - math.degrees(math.atan(f / F2))


# LOOP GAIN

def test_two_pole_margin_and_crossing():
    margin, unity = regulator.phase_margin(FREQ, two_pole())
    assert margin == pytest.approx(MARGIN, abs=0.05)
    assert unity == pytest.approx(F2, rel=2e-3)


def test_a_factor_of_two_moves_the_margin():
    margin, _ = regulator.phase_margin(FREQ, two_pole(2 * A0))
    assert margin == pytest.approx(doubled_margin(), abs=0.05)
    assert abs(margin - MARGIN) > 10


def test_middlebrook_sign():
    gate = np.full(FREQ.size, 0.3 + 0.1j)
    gain = regulator.loop_gain(-two_pole() * gate, gate)
    assert regulator.phase_margin(FREQ, gain)[0] == pytest.approx(MARGIN, abs=0.05)
    with pytest.raises(ValueError, match="negative feedback"):
        regulator.phase_margin(FREQ, regulator.loop_gain(two_pole() * gate, gate))


def test_flipped_sign_raises():
    with pytest.raises(ValueError, match="negative feedback"):
        regulator.phase_margin(FREQ, -two_pole())


def test_least_margin_of_several_crossings():
    # A gain that dips through unity near 10 kHz, comes back above it and falls again past 1 MHz
    dip = 1 - 0.999 * np.exp(-np.log(FREQ / 1e4) ** 2)
    found = regulator.crossings(FREQ, two_pole() * dip / (1 + 1j * FREQ / 3e6))
    margin, _ = regulator.phase_margin(FREQ, two_pole() * dip / (1 + 1j * FREQ / 3e6))
    assert len(found) >= 2
    assert margin == pytest.approx(min(180 + phase for _, phase in found))


def test_no_crossing_raises():
    with pytest.raises(ValueError, match="never falls"):
        regulator.phase_margin(FREQ, np.full(FREQ.size, 10 + 0j))
    with pytest.raises(ValueError, match="not above unity"):
        regulator.phase_margin(FREQ, two_pole(0.5))


def test_short_or_garbled_loop_gain_raises():
    with pytest.raises(ValueError, match="too short"):
        regulator.phase_margin(FREQ[:2], two_pole()[:2])
    garbled = two_pole()
    garbled[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        regulator.phase_margin(FREQ, garbled)
    with pytest.raises(ValueError, match="unordered"):
        regulator.phase_margin(FREQ[::-1], two_pole())


# REJECTION AND NOISE

def dips(first, second):
    """vddc over vdd at 0.05 everywhere but two dips of rejection, at 1 MHz and 10 MHz."""
    ratio = np.full(FREQ.size, 0.05 + 0j)
    ratio[np.argmin(abs(FREQ - 1e6))] = first
    ratio[np.argmin(abs(FREQ - 1e7))] = second
    return ratio


def test_least_rejection_in_both_orders():
    least, at = regulator.least_rejection(FREQ, dips(0.1, 0.08))
    assert least == pytest.approx(20)
    assert at == pytest.approx(1e6)
    least, at = regulator.least_rejection(FREQ, dips(0.08, 0.1))
    assert least == pytest.approx(20)
    assert at == pytest.approx(1e7)


def test_rejection_scale():
    assert regulator.least_rejection(FREQ, np.full(FREQ.size, 0.1 + 0j))[0] == pytest.approx(20)
    assert regulator.least_rejection(FREQ, np.full(FREQ.size, 0.2 + 0j))[0] == pytest.approx(20 - 6.0206, abs=1e-3)


def test_rejection_outside_the_band_is_ignored():
    ratio = np.full(FREQ.size, 0.05 + 0j)
    ratio[np.argmin(abs(FREQ - 1e5))] = 0.9
    ratio[np.argmin(abs(FREQ - 5e7))] = 0.9
    assert regulator.least_rejection(FREQ, ratio)[0] == pytest.approx(-20 * math.log10(0.05))


def test_short_rejection_record_raises():
    with pytest.raises(ValueError, match="short of"):
        regulator.least_rejection(FREQ[FREQ < 1e7], np.full((FREQ < 1e7).sum(), 0.1 + 0j))
    with pytest.raises(ValueError, match="too short"):
        regulator.least_rejection(FREQ[:1], np.array([0.1]))


def test_greatest_noise_in_both_orders():
    low, high = np.argmin(abs(FREQ - 2e6)), np.argmin(abs(FREQ - 8e6))
    density = np.full(FREQ.size, 20e-9)
    density[low], density[high] = 70e-9, 90e-9
    density[np.argmin(abs(FREQ - 2e5))] = 500e-9        # below the band
    assert regulator.greatest_noise(FREQ, density) == pytest.approx((90, FREQ[high]), rel=1e-6)
    density[low] = 95e-9
    assert regulator.greatest_noise(FREQ, density) == pytest.approx((95, FREQ[low]), rel=1e-6)


def test_worst_over_loads_in_both_orders():
    light = {"margin_deg": 80.0, "rejection_db": 22.0, "noise_nv": 70.0}
    full = {"margin_deg": 60.0, "rejection_db": 25.0, "noise_nv": 90.0}
    for readings in ([light, full], [full, light]):
        assert regulator.worst(readings) == {"margin_deg": 60.0, "rejection_db": 22.0, "noise_nv": 90.0}
    with pytest.raises(ValueError):
        regulator.worst([])


# START-UP

def test_start_error_of_a_known_settling():
    time = np.linspace(0, 3e-6, 3001)
    en = np.where(time >= 20e-9, 1.2, 0.0)
    tau = 0.25e-6
    wave = 1.08 * (1 + 0.1 * np.exp(-np.clip(time - 20e-9, 0, None) / tau))
    edge = time[np.argmax(en >= 0.6)]
    expected = 100 * 0.1 * math.exp(-(edge + 1e-6 - 20e-9) / tau) / (1 + 0.1 * math.exp(-(3e-6 - 20e-9) / tau))
    assert regulator.start_error(time, en, wave, 0.6) == pytest.approx(expected, rel=0.02)


def test_start_record_checks():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(ValueError, match="never rises"):
        regulator.start_error(time, np.zeros_like(time), np.ones_like(time), 0.6)
    en = np.where(time >= 2e-6, 1.2, 0.0)
    with pytest.raises(ValueError, match="too soon"):
        regulator.start_error(time, en, np.ones_like(time), 0.6)
    with pytest.raises(ValueError, match="too short"):
        regulator.start_error(time[:2], en[:2], np.ones(2), 0.6)


def test_operating_point_needs_every_value():
    log = "v(vddc) = 1.08\nv(vdd) = 1.2\ni(vsense) = 1.53e-3\ni(vload) = 1.5e-3\n"
    assert regulator.operating_point(log)["supply"] == pytest.approx(1.53e-3)
    with pytest.raises(ValueError, match="holds no i\\(vload\\)"):
        regulator.operating_point(log.replace("i(vload)", "i(vother)"))


# OPEN COPY AND DECKS

CELL = """.subckt regulator en regulate preset ib vddc vdd vss
Xa d1 target tail tail sg13_lv_pmos w=40u l=1u ng=4
Xb o1 sense tail tail sg13_lv_pmos w=40u l=1u ng=4
Xr vddc sense vss rppd w=0.5u l=163.2u b=0
Xc sense vss cap_cmim w=32.7u l=32.7u
.ends regulator"""


def test_open_copy_breaks_the_sense_gate_alone():
    copy = regulator.open_copy(CELL).splitlines()
    original = CELL.splitlines()
    assert copy[0] == ".subckt regulator_open en regulate preset ib vddc vdd vss sense sense_amp"
    assert copy[2] == "Xb o1 sense_amp tail tail sg13_lv_pmos w=40u l=1u ng=4"
    assert [line for index, line in enumerate(copy) if index not in (0, 2)] == \
        [line for index, line in enumerate(original) if index not in (0, 2)]


def test_open_copy_needs_one_sense_gate():
    with pytest.raises(ValueError, match="2 MOS gates"):
        regulator.open_copy(CELL.replace("Xa d1 target", "Xa d1 sense"))
    with pytest.raises(ValueError, match="0 MOS gates"):
        regulator.open_copy(CELL.replace("Xb o1 sense", "Xb o1 target"))


def test_decks_on_the_project_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / f"ip/{cell}.spice").read_text()
                               for cell in ("bias", "loop_filter", "regulator")))
    corner = Corner(tmp_path / "header.spice", cells, tmp_path, 1.2, "tt")
    loop = regulator.loop_deck(corner, 1.5e-3)
    assert "Vinject sense_gate sense_tap DC 0 AC 1" in loop
    assert " sense_tap sense_gate regulator_open" in loop
    assert "Vsupply supply 0 DC 1.2 AC 0" in loop
    assert "Vsupply supply 0 DC 1.2 AC 1" in regulator.rejection_deck(corner, 1.5e-3)
    assert "i(Vload)=1.500000e-03" in regulator.noise_deck(corner, 1.5e-3)
    start = regulator.start_deck(corner, 0.2e-3)
    assert "Vset_en en_n 0 PWL(" in start and "Vset_preset preset_n 0 PWL(" in start
