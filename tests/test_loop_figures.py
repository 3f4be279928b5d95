from pathlib import Path

import numpy as np
import pytest

import model.loop
import model.params

from pll import loop
from pll.ngspice import read_raw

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
    waves = {"v(ref)": square(ref_rising, loop.T_REF / 2), "v(div)": square(div_rising, loop.T_REF / 4),
             "v(clk_out)": square(out_rising, 1 / loop.F_OUT / 4)}
    grid = np.unique(np.concatenate([[0.0, stop]] + [[time for time, _ in points] for points in waves.values()]))
    grid = grid[grid <= stop]
    columns = [grid] + [np.interp(grid, *zip(*points)) for points in waves.values()]
    columns += [np.full_like(grid, VDD / 2), np.full_like(grid, -current)]
    return ["time", *waves, "v(xpll.vref)", "i(vip)"], np.column_stack(columns)


def run_record(errors, beta=0.0, current=1e-3, step_at=loop.WARM_CYCLES, extra_div=()):
    """Reference with the 1 ns step, divider edges at the given errors, output clock with a 25 MHz PM."""
    first = 30e-9
    cycles = len(errors)
    ref = np.array([first + k * loop.T_REF + (loop.STEP if step_at is not None and k >= step_at else 0)
                    for k in range(cycles)])
    div = np.sort(np.concatenate([ref + np.asarray(errors), extra_div]))
    stop = ref[-1] + loop.T_REF / 2
    count = int((stop - 1e-9) * loop.F_OUT)
    index = np.arange(count)
    phase = beta * np.sin(2 * np.pi * loop.F_REF * index / loop.F_OUT)
    out = 1e-9 + index / loop.F_OUT + phase / (2 * np.pi * loop.F_OUT)
    return record(ref, div, out, current, stop), first, stop


def step_errors():
    errors = np.zeros(120)
    errors[:loop.WARM_CYCLES] = 5e-12
    errors[loop.WARM_CYCLES - 3] = -12e-12        # worst of the pre-step window, negative
    errors[loop.WARM_CYCLES - loop.PRESTEP_CYCLES - 1] = 25e-12   # just before that window
    errors[loop.WARM_CYCLES] = -1e-9              # the step, divider ahead
    errors[loop.WARM_CYCLES + 1:] = np.linspace(-600e-12, 20e-12, 120 - loop.WARM_CYCLES - 1)
    errors[-loop.SETTLED_CYCLES:] = -8e-12
    errors[-4] = 35e-12                           # worst of the settled window
    errors[-loop.SETTLED_CYCLES - 1] = 90e-12     # just before it
    return errors


def test_figures_known_step():
    errors = step_errors()
    (names, data), first, stop = run_record(errors, beta=0.01, current=2e-3)
    result, _, measured = loop.figures(names, data, first, VDD, stop, len(errors))
    assert np.allclose(measured, errors, atol=0.2e-12)
    assert result["prestep_error_ps"] == pytest.approx(12, abs=0.2)
    assert result["start_error_ps"] == pytest.approx(1000, abs=0.5)
    assert result["phase_error_ps"] == pytest.approx(35, abs=0.2)
    assert result["spur_dbc"] == pytest.approx(-46.0, abs=0.2)
    assert result["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_figures_step_the_wrong_way():
    errors = step_errors()
    errors[loop.WARM_CYCLES:] *= -1
    (names, data), first, stop = run_record(errors, step_at=None)
    result, _, _ = loop.figures(names, data, first, VDD, stop, len(errors))
    assert result["start_error_ps"] == pytest.approx(-1000, abs=0.5)


def test_figures_power_over_last_cycles():
    (names, data), first, stop = run_record(np.zeros(120), current=1e-3)
    late = data[:, 0] > stop - loop.SPUR_CYCLES * loop.T_REF
    data[late, names.index("i(vip)")] = -3e-3
    result, _, _ = loop.figures(names, data, first, VDD, stop, 120)
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_figures_missing_divider_edge():
    errors = np.zeros(120)
    errors[60] = 30e-9                            # no divider edge near reference edge 60
    (names, data), first, stop = run_record(errors)
    with pytest.raises(ValueError):
        loop.figures(names, data, first, VDD, stop, 120)


def test_figures_extra_divider_edge():
    (names, data), first, stop = run_record(np.zeros(120), extra_div=[30e-9 + 60.5 * loop.T_REF])
    with pytest.raises(ValueError, match="divider edges"):
        loop.figures(names, data, first, VDD, stop, 120)


def test_figures_short_record():
    (names, data), first, stop = run_record(np.zeros(120))
    cut = data[:, 0] < stop - 5e-9
    with pytest.raises(ValueError, match="short of"):
        loop.figures(names, data[cut], first, VDD, stop, 120)


def test_figures_wrong_cycle_count():
    (names, data), first, stop = run_record(np.zeros(120))
    with pytest.raises(ValueError, match="planned"):
        loop.figures(names, data, first, VDD, stop, 121)


def test_figures_missing_probe():
    (names, data), first, stop = run_record(np.zeros(120))
    names[names.index("i(vip)")] = "i(vother)"
    with pytest.raises(ValueError):
        loop.figures(names, data, first, VDD, stop, 120)


# SHORT RUN

def short_record(errors, extra_out=(), current=1e-3):
    first = 30e-9
    ref = first + np.arange(len(errors)) * loop.T_REF + np.where(np.arange(len(errors)) >= loop.SHORT_STEP_AT,
                                                                loop.STEP, 0)
    div = ref + np.asarray(errors)
    stop = ref[-1] + loop.T_REF / 2
    out = np.sort(np.concatenate([div[0] - loop.T_REF + 1e-9 + np.arange(int(loop.F_OUT * (stop - div[0]) + loop.RATIO))
                                  / loop.F_OUT, extra_out]))
    out = out[(out > 1e-9) & (out < stop - 1e-9)]
    return record(ref, div, out, current, stop), first, stop


def short_errors(prestep_worst, step, after):
    errors = np.full(loop.SHORT_CYCLES, 10e-12)
    errors[3] = prestep_worst
    errors[loop.SHORT_STEP_AT - 1] = -5e-12
    errors[loop.SHORT_STEP_AT] = step
    errors[loop.SHORT_STEP_AT + 1] = after
    return errors


@pytest.mark.parametrize("step, after, start, correction", [(-990e-12, -870e-12, 990, 12.121),
                                                            (990e-12, 870e-12, -990, 12.121),
                                                            (-990e-12, -1050e-12, 990, -6.061)])
def test_short_figures_known(step, after, start, correction):
    errors = short_errors(-22e-12, step, after)
    (names, data), first, stop = short_record(errors, current=2e-3)
    result, _, measured = loop.short_figures(names, data, first, VDD, stop)
    assert np.allclose(measured, errors, atol=0.2e-12)
    assert result["prestep_error_ps"] == pytest.approx(22, abs=0.2)
    assert result["start_error_ps"] == pytest.approx(start, abs=0.3)
    assert result["short_correction_pct"] == pytest.approx(correction, abs=0.05)
    assert result["short_count_errors"] == 0
    assert result["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_short_figures_power_before_the_step():
    (names, data), first, stop = short_record(short_errors(0.0, -990e-12, -870e-12), current=1e-3)
    late = data[:, 0] > first + loop.SHORT_STEP_AT * loop.T_REF + 3e-9
    data[late, names.index("i(vip)")] = -5e-3
    result, _, _ = loop.short_figures(names, data, first, VDD, stop)
    assert result["power_mw"] == pytest.approx(1.2, rel=1e-3)


def test_short_figures_extra_clock_edge():
    errors = short_errors(0.0, -990e-12, -870e-12)
    (names, data), first, stop = short_record(errors, extra_out=[30e-9 + 4 * loop.T_REF + 1e-9 + 3e-9])
    result, _, _ = loop.short_figures(names, data, first, VDD, stop)
    assert result["short_count_errors"] == 1


def test_short_figures_short_record():
    (names, data), first, stop = short_record(short_errors(0.0, -990e-12, -870e-12))
    with pytest.raises(ValueError):
        loop.short_figures(names, data[data[:, 0] < stop - 30e-9], first, VDD, stop)


# MODEL AGREEMENT

@pytest.fixture(scope="module")
def tt():
    return model.params.load(Path(__file__).parent / "cases/model_tt.toml")


def test_model_started_from_prestep_offset(tt):
    # a record whose loop sits 60 ps late before the step, as the model itself answers from there
    after = model.loop.step_response(tt, loop.RATIO, loop.STEP, 60, start_error_s=60e-12)
    errors = np.concatenate([np.full(loop.WARM_CYCLES, 60e-12), after])
    modelled = loop.step_response(tt, errors)
    assert model.loop.step_error_pct(modelled, after) < 1
    clean = model.loop.step_response(tt, loop.RATIO, loop.STEP, 60)
    assert model.loop.step_error_pct(clean, after) > 4


# STATE FILES

def test_read_state(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 6.3901e-07\n"
                    ".ic v(vdd_ip) = 1.2\n.ic v(div) = 1.19\n.ic v(xpll.vref) = 0.6003\n.ic v(xpll.xosc.capa) = 0.89\n")
    state, taken = loop.read_state(path)
    assert taken == pytest.approx(639.01e-9)
    assert state == {"div": 1.19, "xpll.vref": 0.6003, "xpll.xosc.capa": 0.89}


@pytest.mark.parametrize("text", ["", ".ic v(xpll.vref) = 0.6\n", "* Recorded at simulation time: 1e-9\n"])
def test_read_state_garbled(tmp_path, text):
    path = tmp_path / "state.ic"
    path.write_text(text)
    with pytest.raises(ValueError):
        loop.read_state(path)


def test_reference_pulses_step():
    pulses = loop.reference_pulses(100e-9, 4, step_at=2)
    rising = [time for time, _ in pulses]
    assert rising == pytest.approx([80e-9, 100e-9, 140e-9, 181e-9, 221e-9], abs=1e-15)


# RAW FILES

def write_raw(path, names, data, points=None, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(data)}",
              "Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)] + ["Binary:"]
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(data, dtype="<f8").tobytes())
    return path


def test_read_raw_round_trip(tmp_path):
    data = np.array([[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 2.0, -3.0]])
    names, read = read_raw(write_raw(tmp_path / "a.raw", ["time", "v(a)", "i(v1)"], data))
    assert names == ["time", "v(a)", "i(v1)"]
    assert np.array_equal(read, data)


@pytest.mark.parametrize("fault", ["missing", "short", "count", "complex", "time", "nan", "text"])
def test_read_raw_garbled(tmp_path, fault):
    data = np.array([[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]])
    path = tmp_path / "a.raw"
    if fault == "short":
        write_raw(path, ["time", "v(a)"], data)
        path.write_bytes(path.read_bytes()[:-8])
    elif fault == "count":
        write_raw(path, ["time", "v(a)"], data, points=4)
    elif fault == "complex":
        write_raw(path, ["time", "v(a)"], data, flags="complex")
    elif fault == "time":
        write_raw(path, ["time", "v(a)"], data[[0, 2, 1]])
    elif fault == "nan":
        write_raw(path, ["time", "v(a)"], np.where(data == 2.0, np.nan, data))
    elif fault == "text":
        path.write_text("Values:\n0 0.0 1.0\n")
    with pytest.raises(ValueError):
        read_raw(path)
