import re
from pathlib import Path

import numpy as np
import pytest

import model.loop
import model.params

from bench.loop import figures, fitted, runs
from bench.loop.search import AIMED_TOLERANCE, ALPHA0, FREQ_TOLERANCE, MOST_VREF_RUNS, START_OPTIONS, Search
from spice import pll

VDD = 1.2
EDGE = 50e-12


def square(rising, high_time):
    """Breakpoints of a clock with the given rising edges."""
    points = [(0.0, 0.0)]
    for time in rising:
        points += [(time, 0.0), (time + EDGE, VDD), (time + high_time, VDD), (time + high_time + EDGE, 0.0)]
    return points


def record(ref_rising, div_rising, out_rising, current, stop):
    """A raw-file-like record (names, data) of the loop's probes on one time axis."""
    waves = {"v(ref)": square(ref_rising, pll.T_REF / 2), "v(div)": square(div_rising, pll.T_REF / 4),
             "v(clk_out)": square(out_rising, 1 / pll.F_OUT / 4)}
    grid = np.unique(np.concatenate([[0.0, stop]] + [[time for time, _ in points] for points in waves.values()]))
    grid = grid[grid <= stop]
    columns = [grid] + [np.interp(grid, *zip(*points)) for points in waves.values()]
    columns += [np.full_like(grid, VDD / 2), np.full_like(grid, -current)]
    return ["time", *waves, "v(xpll.vref)", "i(vip)"], np.column_stack(columns)


def clock_edges(start, stop, beta=0.0):
    """Output clock edges at F_OUT from start, with a phase modulation of beta (rad) at F_REF."""
    index = np.arange(int((stop - start) * pll.F_OUT))
    phase = beta * np.sin(2 * np.pi * pll.F_REF * index / pll.F_OUT)
    return start + index / pll.F_OUT + phase / (2 * np.pi * pll.F_OUT)


def run_record(errors, beta=0.0, current=1e-3, step_at=figures.WARM_CYCLES, extra_div=()):
    """Reference with the 1 ns step, divider edges at the given errors, output clock with a 25 MHz PM."""
    first = 30e-9
    cycles = len(errors)
    ref = np.array([first + k * pll.T_REF + (figures.STEP if step_at is not None and k >= step_at else 0)
                    for k in range(cycles)])
    div = np.sort(np.concatenate([ref + np.asarray(errors), extra_div]))
    stop = ref[-1] + pll.T_REF / 2
    out = clock_edges(1e-9, stop - 1e-9, beta)
    return record(ref, div, out, current, stop), first, stop


def step_errors():
    errors = np.zeros(figures.WARM_CYCLES + 115)
    errors[:figures.WARM_CYCLES] = 5e-12
    errors[figures.WARM_CYCLES - 3] = -12e-12     # worst of the pre-step window, negative
    errors[figures.WARM_CYCLES - figures.PRESTEP_CYCLES - 1] = 25e-12   # just before that window
    errors[figures.WARM_CYCLES] = -1e-9           # the step, divider ahead
    errors[figures.WARM_CYCLES + 1:figures.WARM_CYCLES + 71] = np.linspace(-600e-12, -8e-12, 70)
    errors[figures.WARM_CYCLES + 71:] = -8e-12
    settled = figures.WARM_CYCLES + figures.LEAST_SETTLING
    errors[settled - 6:settled - 4] = 35e-12      # worst of the first settled window, at its middle
    errors[settled - figures.SETTLED_CYCLES - 1] = 90e-12   # just before it
    errors[settled + 5] = 60e-12                  # after it
    return errors


def test_settling_figures_known_step():
    errors = step_errors()
    (names, data), first, stop = run_record(errors, beta=0.01, current=2e-3)
    result, _, measured = figures.settling_figures(names, data, first, VDD, stop, len(errors))
    assert np.allclose(measured, errors, atol=0.2e-12)
    assert result["prestep_error_ps"] == pytest.approx(12, abs=0.2)
    assert result["start_error_ps"] == pytest.approx(1000, abs=0.5)
    assert result["phase_error_ps"] == pytest.approx(35, abs=0.2)
    assert result["settled_cycles"] == figures.LEAST_SETTLING and result["tail_slope_ps"] == pytest.approx(0, abs=0.05)
    assert result["spur_dbc"] == pytest.approx(-46.0, abs=0.2)
    assert result["power_mw"] == pytest.approx(2.4, rel=1e-6)
    assert result["short_count_errors"] == 0
    slope, at_step = np.polyfit(np.arange(-8, 0), errors[figures.WARM_CYCLES - 8:figures.WARM_CYCLES], 1)
    step = -1e-9 - at_step
    assert result["short_correction_pct"] == pytest.approx((step - (-600e-12 - at_step - slope)) / step * 100, abs=0.05)
    assert 38 < result["short_correction_pct"] < 42


def test_settled_window_waits_for_the_tail_to_stop():
    step_at = figures.WARM_CYCLES
    errors = np.zeros(step_at + 200)
    tail = 200e-12 * np.exp(-np.arange(200) / 40)     # 5 ps a cycle at first, 0.2 after 129 cycles
    errors[step_at:] = tail
    end, slope = figures.settled_window(errors, step_at)
    later = np.arange(figures.SETTLED_CYCLES)
    assert abs(np.polyfit(later, errors[end - figures.SETTLED_CYCLES:end], 1)[0]) * figures.SETTLED_CYCLES < 2e-12
    before = np.polyfit(later, errors[end - figures.SETTLED_CYCLES - 1:end - 1], 1)[0]
    assert abs(before) * figures.SETTLED_CYCLES >= 2e-12 and end - step_at > figures.LEAST_SETTLING
    assert slope == pytest.approx(np.polyfit(later, errors[end - figures.SETTLED_CYCLES:end], 1)[0])


def test_settled_window_refuses_a_tail_still_moving():
    step_at = figures.WARM_CYCLES
    errors = np.zeros(step_at + 120)
    errors[step_at:] = np.linspace(100e-12, 0, 120)   # 0.84 ps a cycle to the end
    with pytest.raises(ValueError, match="still moves"):
        figures.settled_window(errors, step_at)


def test_settling_figures_step_the_wrong_way():
    errors = step_errors()
    errors[figures.WARM_CYCLES:] *= -1
    (names, data), first, stop = run_record(errors, step_at=None)
    result, _, _ = figures.settling_figures(names, data, first, VDD, stop, len(errors))
    assert result["start_error_ps"] == pytest.approx(-1000, abs=0.5)


def test_settling_figures_fitted_run_reads_no_output():
    errors = step_errors()
    (names, data), first, stop = run_record(errors)
    keep = [index for index, name in enumerate(names) if name not in ("v(clk_out)", "i(vip)")]
    result, _, _ = figures.settling_figures([names[index] for index in keep], data[:, keep], first, VDD, stop,
                                         len(errors), output=False)
    assert set(result) == {"prestep_error_ps", "start_error_ps", "phase_error_ps", "settled_cycles", "tail_slope_ps",
                           "short_correction_pct"}
    assert result["phase_error_ps"] == pytest.approx(35, abs=0.2)


def test_settling_figures_power_over_last_cycles():
    (names, data), first, stop = run_record(step_errors(), current=1e-3)
    late = data[:, 0] > stop - figures.SPUR_CYCLES * pll.T_REF
    data[late, names.index("i(vip)")] = -3e-3
    result, _, _ = figures.settling_figures(names, data, first, VDD, stop, len(step_errors()))
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_settling_figures_missing_divider_edge():
    errors = step_errors()
    errors[60] = 30e-9                            # no divider edge near reference edge 60
    (names, data), first, stop = run_record(errors)
    with pytest.raises(ValueError):
        figures.settling_figures(names, data, first, VDD, stop, len(step_errors()))


def test_settling_figures_extra_divider_edge():
    (names, data), first, stop = run_record(step_errors(), extra_div=[30e-9 + 60.5 * pll.T_REF])
    with pytest.raises(ValueError, match="divider edges"):
        figures.settling_figures(names, data, first, VDD, stop, len(step_errors()))


def test_settling_figures_short_record():
    (names, data), first, stop = run_record(step_errors())
    cut = data[:, 0] < stop - 5e-9
    with pytest.raises(ValueError, match="short of"):
        figures.settling_figures(names, data[cut], first, VDD, stop, len(step_errors()))


def test_settling_figures_wrong_cycle_count():
    (names, data), first, stop = run_record(step_errors())
    with pytest.raises(ValueError, match="planned"):
        figures.settling_figures(names, data, first, VDD, stop, 121)


def test_settling_figures_missing_probe():
    (names, data), first, stop = run_record(step_errors())
    names[names.index("i(vip)")] = "i(vother)"
    with pytest.raises(ValueError, match="vip"):
        figures.settling_figures(names, data, first, VDD, stop, len(step_errors()))


# CORRECTION AFTER THE STEP

@pytest.mark.parametrize("offset, slope", [(0.0, 0.0), (40e-12, 0.0), (-25e-12, 3e-12)])
@pytest.mark.parametrize("after, correction", [(-880e-12, 12.0), (-1060e-12, -6.0)])
def test_correction_from_the_line_before_the_step(offset, slope, after, correction):
    line = offset + slope * np.arange(-8, 3)
    errors = line + np.array([0.0] * 8 + [-1e-9, after, -700e-12])
    assert figures.correction_pct(errors, 8) == pytest.approx(correction, abs=1e-6)


def test_correction_step_the_other_way():
    errors = np.array([10e-12] * 8 + [1010e-12, 890e-12])
    assert figures.correction_pct(errors, 8) == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("errors", [np.zeros(9), np.zeros(10), np.concatenate([np.zeros(5), [-1e-9, -0.9e-9]])])
def test_correction_needs_a_step_and_its_neighbours(errors):
    with pytest.raises(ValueError):
        figures.correction_pct(errors, 8 if len(errors) != 7 else 5)


# SHORT RUN

def short_record(errors, extra_out=(), current=1e-3, beta=0.0):
    first = 10e-9
    cycles = len(errors)
    ref = first + np.arange(cycles) * pll.T_REF + np.where(np.arange(cycles) >= figures.PRESTEP_CYCLES, figures.STEP, 0)
    div = ref + np.asarray(errors)
    stop = first + (cycles - 0.5) * pll.T_REF + figures.STEP
    out = np.sort(np.concatenate([clock_edges(div[0] - 6 / pll.F_OUT + 0.7e-9, stop - 1e-9, beta), extra_out]))
    return record(ref, div, out, current, stop), first, stop, cycles


def short_errors(prestep_worst, step, after, offset=0.0, cycles=20):
    errors = np.full(cycles, offset)
    errors[3] = prestep_worst
    errors[figures.PRESTEP_CYCLES - 1] = offset - 5e-12
    errors[figures.PRESTEP_CYCLES] = step
    errors[figures.PRESTEP_CYCLES + 1] = after
    errors[figures.PRESTEP_CYCLES + 2:] = after / 2
    return errors


@pytest.mark.parametrize("step, after, correction", [(-990e-12, -870e-12, 12.121), (990e-12, 870e-12, 12.121),
                                                     (-990e-12, -1050e-12, -6.061)])
def test_short_figures_known(step, after, correction):
    errors = short_errors(-22e-12, step, after)
    (names, data), first, stop, cycles = short_record(errors, current=2e-3, beta=0.01)
    result, _, measured = figures.short_figures(names, data, first, VDD, stop, cycles)
    assert np.allclose(measured, errors, atol=0.2e-12)
    assert result["prestep_error_ps"] == pytest.approx(22, abs=0.2)
    assert result["spur_dbc"] == pytest.approx(-46.0, abs=0.2)
    slope, at_step = np.polyfit(np.arange(-8, 0), errors[:8], 1)
    expected = (step - at_step - (after - at_step - slope)) / (step - at_step) * 100
    assert result["short_correction_pct"] == pytest.approx(expected, abs=0.01)
    assert result["short_correction_pct"] == pytest.approx(correction, abs=0.3)
    assert result["short_count_errors"] == 0
    assert result["power_mw"] == pytest.approx(2.4, rel=1e-6)
    assert "start_error_ps" not in result and "phase_error_ps" not in result


def test_short_figures_prestep_offset():
    # a loop 40 ps late before the step: the offset is the pre-step error, and the correction is read from it
    errors = short_errors(46e-12, 40e-12 - 1e-9, 40e-12 - 880e-12, offset=40e-12)
    errors[figures.PRESTEP_CYCLES - 1] = 40e-12
    (names, data), first, stop, cycles = short_record(errors)
    result, _, _ = figures.short_figures(names, data, first, VDD, stop, cycles)
    assert result["prestep_error_ps"] == pytest.approx(46, abs=0.2)
    assert result["short_correction_pct"] == pytest.approx(12.0, abs=0.3)


def test_short_figures_spur_and_power_before_the_step():
    errors = short_errors(0.0, -990e-12, -870e-12)
    (names, data), first, stop, cycles = short_record(errors, current=1e-3)
    late = data[:, 0] > first + figures.PRESTEP_CYCLES * pll.T_REF + 3e-9
    data[late, names.index("i(vip)")] = -5e-3
    result, _, _ = figures.short_figures(names, data, first, VDD, stop, cycles)
    assert result["power_mw"] == pytest.approx(1.2, rel=1e-3)
    assert result["spur_dbc"] < -100


def test_short_figures_extra_clock_edge():
    errors = short_errors(0.0, -990e-12, -870e-12)
    (names, data), first, stop, cycles = short_record(errors, extra_out=[10e-9 + 12 * pll.T_REF + 3e-9])
    result, _, _ = figures.short_figures(names, data, first, VDD, stop, cycles)
    assert result["short_count_errors"] == 1


def test_short_figures_short_record():
    (names, data), first, stop, cycles = short_record(short_errors(0.0, -990e-12, -870e-12))
    with pytest.raises(ValueError, match="short of"):
        figures.short_figures(names, data[data[:, 0] < stop - 30e-9], first, VDD, stop, cycles)


def test_short_figures_missing_vector():
    (names, data), first, stop, cycles = short_record(short_errors(0.0, -990e-12, -870e-12))
    keep = [index for index, name in enumerate(names) if name != "v(clk_out)"]
    with pytest.raises(ValueError, match="clk_out"):
        figures.short_figures([names[index] for index in keep], data[:, keep], first, VDD, stop, cycles)


def test_short_figures_no_step():
    errors = np.full(11, 5e-12)
    (names, data), first, stop, cycles = short_record(errors)
    with pytest.raises(ValueError):
        figures.short_figures(names, data, first, VDD, stop, cycles)


# LOCK RUN

def test_lock_reading():
    # the divider gains 0.1 ps a cycle on the reference and vref rises 1 mV a microsecond
    first = 30e-9
    ref = first + np.arange(11) * pll.T_REF
    errors = 5e-12 - 0.1e-12 * np.arange(11)
    time = np.linspace(0, ref[-1] + 20e-9, 5001)
    names, data = ["time", "v(xpll.vref)"], np.column_stack([time, 0.6 + 1e3 * time])
    rate, held = figures.lock_reading(names, data, ref, errors)
    assert rate == pytest.approx(pll.F_OUT / (1 - 0.1e-12 / pll.T_REF), rel=1e-9)
    assert held == pytest.approx(0.6 + 1e3 * (ref[5] + ref[10]) / 2, abs=1e-7)


def test_lock_reading_missing_vref():
    ref = 30e-9 + np.arange(11) * pll.T_REF
    with pytest.raises(ValueError, match="vref"):
        figures.lock_reading(["time", "v(div)"], np.column_stack([[0, 1e-6], [0, 0]]), ref, np.zeros(11))


# MODEL AGREEMENT

@pytest.fixture(scope="module")
def tt():
    return model.params.load(Path(__file__).parent / "cases/model_tt.toml")


def test_model_started_from_prestep_offset(tt):
    # a record whose loop sits 60 ps late before the step, as the model itself answers from there
    after = model.loop.step_response(tt, pll.RATIO, figures.STEP, 12, start_error_s=60e-12)
    errors = np.concatenate([np.full(figures.PRESTEP_CYCLES, 60e-12), after])
    modelled = figures.step_response(tt, errors, figures.PRESTEP_CYCLES)
    assert len(modelled) == 12
    assert model.loop.step_error_pct(modelled, after) < 1
    clean = model.loop.step_response(tt, pll.RATIO, figures.STEP, 12)
    assert model.loop.step_error_pct(clean, after) > 4


# STATE FILES AND DECKS

def test_read_state(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 6.3901e-07\n"
                    ".ic v(vdd_ip) = 1.2\n.ic v(div) = 1.19\n.ic v(xpll.vref) = 0.6003\n"
                    ".ic v(xpll.xosc.xbranch_a.bank1) = 0.01\n")
    state, taken = pll.read_state(path)
    assert taken == pytest.approx(639.01e-9)
    assert state == {"vdd_ip": 1.2, "div": 1.19, "xpll.vref": 0.6003, "xpll.xosc.xbranch_a.bank1": 0.01}


@pytest.mark.parametrize("text", ["", ".ic v(xpll.vref) = 0.6\n", "* Recorded at simulation time: 1e-9\n"])
def test_read_state_garbled(tmp_path, text):
    path = tmp_path / "state.ic"
    path.write_text(text)
    with pytest.raises(ValueError):
        pll.read_state(path)


def test_continued_state():
    state = {"ref": 0.001, "ref_mid": 1.199, "cp_en": 1.2, "xpll.vref": 0.6}
    assert pll.continued_state(state, VDD) is state
    for node, value in (("ref", 1.2), ("ref_mid", 0.0), ("cp_en", 0.0)):
        with pytest.raises(ValueError, match=node):
            pll.continued_state(state | {node: value}, VDD)
    with pytest.raises(ValueError, match="cp_en"):
        pll.continued_state({"ref": 0.0, "ref_mid": 1.2}, VDD)


def test_reference_pulses_step():
    pulses = runs.reference_pulses(100e-9, 4, step_at=2)
    rising = [time for time, _ in pulses]
    assert rising == pytest.approx([80e-9, 100e-9, 140e-9, 181e-9, 221e-9], abs=1e-15)
    continued = runs.reference_pulses(10e-9, 3, step_at=1, clear=False)
    assert [time for time, _ in continued] == pytest.approx([10e-9, 51e-9, 91e-9], abs=1e-15)


@pytest.mark.parametrize("gain, ends", [(-500e6, (300e6, 100e6)), (500e6, (100e6, 300e6)),
                                        (-2000e6, (350e6, 50e6))])
def test_control_line(gain, ends):
    voltages, frequencies = fitted.control_line(1.2, 0.6, 200e6, gain)
    assert np.interp(0.6, voltages, frequencies) == pytest.approx(200e6)
    assert np.interp(0.61, voltages, frequencies) == pytest.approx(200e6 + gain * 0.01)
    assert (frequencies[0], frequencies[-1]) == pytest.approx(ends)
    assert frequencies[0] == frequencies[1] and frequencies[2] == frequencies[3]


def test_top_cell_without_buffer():
    whole, bare = pll.top_cell(), pll.top_cell(buffer=False)
    assert "Xbuffer" in whole and "Xbuffer" not in bare
    assert bare.count("\n") == whole.count("\n") - 1 and "Xosc" in bare


def test_top_cell_without_level_shifter():
    whole, bare = pll.top_cell(), pll.top_cell(buffer=False, restore=False)
    assert re.search(r"(?m)^Xdivider clock ", whole) and re.search(r"(?m)^Xdivider phi ", bare)
    assert "Xrestore" not in bare and not re.search(r"\bclock\b", bare)
    assert bare.count("\n") == whole.count("\n") - 2 and "Xosc" in bare and "Xregulator" in bare


@pytest.fixture
def corner(tmp_path, monkeypatch):
    from spice.corner import Corner
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, "tt")


def test_deck_continues_with_the_pump_on(corner):
    state = {"xpll.vref": 0.6, "xpll.vz": 0.6, "xpll.xfilter.xrz.dt": 0.6, "xpll.xosc.xbranch_a.bank1": 0.01,
             "div": 0.0, "clk_out": 1.2, "ref": 0.0, "en_n": 0.0, "cp_en": 1.2}
    text = pll.deck(corner, 1, 400e-9, runs.reference_pulses(10e-9, 8, 4, clear=False), state=state, vref=0.601,
                     pump_on_at=0)
    assert "Vset_cp_en cp_en_n 0 0\n" in text
    ic = next(line for line in text.splitlines() if line.startswith(".ic "))
    assert "v(cp_en)=1.2 " in ic and "v(cp_en_n)=0 " in ic and "v(ref)=0 " in ic
    assert "v(xpll.vref)=0.601" in ic and "v(xpll.vz)=0.601" in ic and "xfilter" not in ic
    assert "v(xpll.xosc.xbranch_a.bank1)=0.01" in ic and "v(clk_out)=1.2" in ic and "v(en_n)" not in ic
    assert "Xbuffer" in text and "Xload clk_out" in text


def test_deck_without_buffer(corner):
    state = {"xpll.vref": 0.6, "xpll.vz": 0.6, "clk_out": 1.2, "div": 0.0}
    text = pll.deck(corner, 1, 400e-9, [(10e-9, 20e-9)], state=state, pump_on_at=5e-9, buffer=False,
                     probes=runs.FITTED_PROBES, models=["osc.spice"])
    assert "Xbuffer" not in text and "Xload" not in text and "clk_out)" not in text
    assert "Vset_cp_en cp_en_n 0 PWL(" in text and "v(cp_en)=0 " in text


# PRESET SEARCH

def line(vref):
    return pll.F_OUT - 500e6 * (vref - 0.5610)


def fake_search(corner, monkeypatch, curve=line):
    """A search whose runs read the frequency that curve gives at their vref."""
    search = Search(corner)

    def run(band, vref, settle=True, again=2):
        search.runs += 1
        frequency = curve(vref)
        search.points.setdefault(band, []).append((vref, frequency))
        return frequency

    monkeypatch.setattr(search, "run", run)
    return search


def model_aim(held, frequency):
    """The model's vref for F_OUT through a measured point, its gain 4 % low."""
    return held + (frequency - pll.F_OUT) / 480e6


def test_preset_starts_at_the_model_vref(corner, monkeypatch):
    search = fake_search(corner, monkeypatch)
    band, frequency = search.preset(1, model_aim, 0.5625)
    assert band == 1 and abs(frequency - pll.F_OUT) <= FREQ_TOLERANCE
    assert search.points[1][0][0] == 0.5625 and search.runs == 2


def test_preset_near_the_model_vref_takes_one_run(corner, monkeypatch):
    search = fake_search(corner, monkeypatch)
    band, frequency = search.preset(1, model_aim, 0.5613)
    assert band == 1 and abs(frequency - pll.F_OUT) == pytest.approx(150e3)
    assert frequency - pll.F_OUT <= AIMED_TOLERANCE and search.runs == 1


def test_preset_without_a_start_runs_at_the_logic_preset(corner, monkeypatch):
    search = fake_search(corner, monkeypatch)
    band, frequency = search.preset(1, model_aim)
    assert abs(frequency - pll.F_OUT) <= FREQ_TOLERANCE
    assert search.points[1][0][0] == pytest.approx(ALPHA0 * 1.2) and search.runs == 3


def test_preset_misses(corner, monkeypatch):
    search = fake_search(corner, monkeypatch, lambda vref: pll.F_OUT - 1e6 - 1e9 * (vref - 0.5610) ** 2)
    with pytest.raises(SystemExit, match="missed"):
        search.preset(1, model_aim, 0.5613)
    assert search.runs == MOST_VREF_RUNS + 1


def test_deck_takes_its_own_step_and_options(corner):
    state = {"xpll.vref": 0.6, "xpll.vz": 0.6, "clk_out": 1.2, "div": 0.0}
    plain = pll.deck(corner, 1, 400e-9, state=state)
    assert ".options klu\n" in plain and f" 0 {pll.MAX_STEP:.0e}\n" in plain
    text = pll.deck(corner, 1, 400e-9, state=state, max_step=5e-10, options=START_OPTIONS)
    assert ".options klu reltol=1e-3\n" in text and ".tran 10p 4.000000e-07 0 5e-10\n" in text


def test_fitted_state_leaves_the_bridged_nodes_free():
    state = {"xpll.vref": 0.6, "xpll.vz": 0.59, "xpll.up": 0.0, "xpll.phi": 1.2, "xpll.phib": 0.0,
             "xpll.phi_late": 0.1, "xpll.xosc.vc": 0.8, "xpll.xdivider.q0": 1.2, "xpll.xbuffer.mid": 0.6,
             "xpll.xfilter.xrz.dt": 0.6, "xpll.xbias.nbias": 0.43, "div": 1.2, "clk_out": 0.0,
             "xpll.xrestore.x": 1.2, "xpll.clock": 1.2, "xpll.clock_late": 0.3, "xpll.vddc": 1.197,
             "xpll.xregulator.pg": 0.0}
    assert fitted.fitted_state(state, 0.601) == {"xpll.vref": 0.601, "xpll.vz": 0.601, "xpll.up": 0.0,
                                                 "xpll.phi_late": 0.1, "xpll.xbias.nbias": 0.43,
                                                 "xpll.clock_late": 0.3, "xpll.vddc": 1.197,
                                                 "xpll.xregulator.pg": 0.0}


@pytest.mark.parametrize("load", [0.5, 30, 41.7])
def test_fitted_oscillator_draws_its_load_from_the_rail(tmp_path, load):
    osc, _ = fitted.fitted_models(tmp_path, 1.2, 0, 0.53, 200e6, -500e6, 600e-12, 150e-12, load, 1.19)
    text = osc.read_text()
    ports = re.search(r"(?m)^\.subckt osc_core (.*)$", text).group(1).split()
    drain, gate, source, bulk = re.search(r"(?m)^Xload (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos", text).groups()
    assert (drain, gate, source, bulk) == ("vdd", "ib_cmp", "load_foot", "vss") and "vdd" in ports
    width = float(re.search(r"(?m)^Xload .* w=([0-9.e+-]+)u l=0.5u ng=(\d+)", text).group(1))
    fingers = int(re.search(r"(?m)^Xload .* ng=(\d+)", text).group(1))
    assert width == pytest.approx(16 * load, rel=1e-3) and fingers == max(1, round(4 * load))
    assert re.search(r"(?m)^Xload_foot load_foot en vss vss sg13_lv_nmos w=", text)


def test_fitted_oscillator_reads_vref_over_its_rail(tmp_path):
    osc, _ = fitted.fitted_models(tmp_path, 1.2, 0, 0.53, 200e6, -500e6, 600e-12, 150e-12, 30, 1.08)
    text = osc.read_text()
    [line] = re.findall(r"(?m)^Balpha .*$", text)
    node, ground, expression = re.match(r"Balpha (\S+) (\S+) V=(\S+)", line).groups()
    assert ground == "vss" and re.search(rf"(?m)^Aosc {node} phi_d osc$", text)
    scale = lambda vref, rail: eval(expression.replace("v(vref,vss)", str(vref)).replace("v(vdd,vss)", str(rail)))
    assert scale(0.55, 1.08) == pytest.approx(0.55)
    assert scale(0.55, 1.2) == pytest.approx(0.55 * 1.08 / 1.2)
