import numpy as np
import pytest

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
    waves = {"v(ref)": square(ref_rising, loop.T_REF / 2), "v(div)": square(div_rising, loop.T_REF / 2),
             "v(clk_out)": square(out_rising, 1 / loop.F_OUT / 2)}
    grid = np.unique(np.concatenate([[0.0, stop]] + [[time for time, _ in points] for points in waves.values()]))
    grid = grid[grid <= stop]
    columns = [grid] + [np.interp(grid, *zip(*points)) for points in waves.values()]
    columns += [np.full_like(grid, VDD / 2), np.full_like(grid, -current)]
    return ["time", *waves, "v(xpll.vref)", "i(vip)"], np.column_stack(columns)


def run_record(errors, beta=0.0, current=1e-3):
    """Reference with the 1 ns step, divider edges at the given errors, output clock with a 25 MHz PM."""
    first = 30e-9
    cycles = len(errors)
    ref = np.array([first + k * loop.T_REF + (loop.STEP if k >= loop.WARM_CYCLES else 0) for k in range(cycles)])
    div = ref + np.asarray(errors)
    stop = ref[-1] + loop.T_REF / 2
    count = int((stop - 1e-9) * loop.F_OUT)
    index = np.arange(count)
    phase = beta * np.sin(2 * np.pi * loop.F_REF * index / loop.F_OUT)
    out = 1e-9 + index / loop.F_OUT + phase / (2 * np.pi * loop.F_OUT)
    return record(ref, div, out, current, stop), first


def test_figures_known_step():
    errors = np.zeros(120)
    errors[:loop.WARM_CYCLES] = 5e-12
    errors[loop.WARM_CYCLES - 3] = -12e-12        # worst of the pre-step window, negative
    errors[loop.WARM_CYCLES] = -1e-9              # the step, divider ahead
    errors[loop.WARM_CYCLES + 1:] = np.linspace(-600e-12, 20e-12, 120 - loop.WARM_CYCLES - 1)
    errors[-loop.SETTLED_CYCLES:] = -8e-12
    errors[-4] = 35e-12                           # worst of the settled window
    errors[-loop.SETTLED_CYCLES - 1] = 90e-12     # just before it
    (names, data), first = run_record(errors, beta=0.01, current=2e-3)
    result, _, measured = loop.figures(names, data, first, VDD)
    assert np.allclose(measured, errors, atol=0.2e-12)
    assert result["prestep_error_ps"] == pytest.approx(12, abs=0.2)
    assert result["start_error_ps"] == pytest.approx(1000, abs=0.5)
    assert result["phase_error_ps"] == pytest.approx(35, abs=0.2)
    assert result["spur_dbc"] == pytest.approx(-46.0, abs=0.2)
    assert result["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_figures_missing_divider_edge():
    errors = np.zeros(120)
    errors[60] = 30e-9                            # no divider edge near reference edge 60
    (names, data), first = run_record(errors)
    with pytest.raises(ValueError):
        loop.figures(names, data, first, VDD)


def test_figures_missing_probe():
    (names, data), first = run_record(np.zeros(120))
    names[names.index("i(vip)")] = "i(vother)"
    with pytest.raises(ValueError):
        loop.figures(names, data, first, VDD)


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
