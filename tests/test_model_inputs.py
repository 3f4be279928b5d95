import math

import numpy as np
import pytest

from model import figures, linear, loop
from spice import extract, netlist
from spice.corner import Corner
from model.params import FIELDS, dump, load

TT = "tests/cases/model_tt.toml"


# PARAMETER FILES

def test_round_trip(tmp_path):
    params = load(TT)
    dump(params, tmp_path / "copy.toml", "copy")
    assert load(tmp_path / "copy.toml") == params


def rewrite(tmp_path, change):
    text = "\n".join(change(line) for line in open(TT).read().splitlines())
    path = tmp_path / "changed.toml"
    path.write_text(text + "\n")
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        load(tmp_path / "absent.toml")


def test_missing_key_fails(tmp_path):
    path = rewrite(tmp_path, lambda line: "" if line.startswith("icp_a") else line)
    with pytest.raises(ValueError, match="icp_a"):
        load(path)


@pytest.mark.parametrize("value", ['"7.5u"', "true", "-7.5e-6", "0.0", "nan", "inf", "[7.5e-6]"])
def test_bad_value_fails(tmp_path, value):
    path = rewrite(tmp_path, lambda line: f"icp_a = {value}" if line.startswith("icp_a") else line)
    with pytest.raises(ValueError, match="icp_a"):
        load(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(open(TT).read()[:200] + " = = \n")
    with pytest.raises(ValueError):
        load(path)


def test_unknown_key_fails(tmp_path):
    path = rewrite(tmp_path, lambda line: line.replace("rz_ohm", "rz_kohm"))
    with pytest.raises(ValueError):
        load(path)


def test_signed_keys_may_be_negative(tmp_path):
    path = rewrite(tmp_path, lambda line: "icp_mismatch_pct = -0.5" if line.startswith("icp_mismatch_pct") else line)
    assert load(path).icp_mismatch_pct == -0.5


def test_every_key_carries_a_unit():
    assert all(name.rsplit("_", 1)[-1] in {"hz", "v", "s", "ratio", "ohm", "f", "a", "pct", "c"} for name in FIELDS)


# WORST PICKS

def test_worst_picks_the_largest_in_both_orders():
    assert figures.worst({4: 0.9, 8: 1.4}) == 8
    assert figures.worst({4: 1.4, 8: 0.9}) == 4
    with pytest.raises(ValueError):
        figures.worst({})


def test_step_error_is_the_largest_gap_in_both_orders():
    transistor = np.array([-1000.0, -600.0, -200.0, 100.0, 50.0]) * 1e-12
    early = transistor + np.array([150, 0, 20, 0, 0]) * 1e-12
    late = transistor + np.array([0, 0, 20, 0, -150]) * 1e-12
    assert loop.step_error_pct(early, transistor) == pytest.approx(15.0)
    assert loop.step_error_pct(late, transistor) == pytest.approx(15.0)
    assert loop.step_error_pct(transistor + np.array([0, 80, 0, 0, 0]) * 1e-12, transistor) == pytest.approx(8.0)


def test_step_error_is_a_share_of_the_transistor_peak():
    transistor = np.array([-1000.0, -500.0, 0.0]) * 1e-12
    assert loop.step_error_pct(transistor * 0.5, transistor) == pytest.approx(50.0)
    assert loop.step_error_pct(transistor, transistor * 0.5) == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistor", [
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([1.0, float("nan")], [1.0, 2.0]),
    ([1.0, 2.0], [0.0, 0.0]),
    ([], []),
])
def test_step_error_refuses_bad_records(model, transistor):
    with pytest.raises(ValueError):
        loop.step_error_pct(model, transistor)


def test_step_to_response_refuses_a_short_or_unsettled_record():
    with pytest.raises(ValueError):
        linear.step_to_response(np.ones(5), 40e-9)
    with pytest.raises(ValueError):
        linear.step_to_response(np.linspace(0, 0.5, 100), 40e-9)
    with pytest.raises(ValueError):
        linear.step_to_response(np.array([0.5] * 50 + [float("nan")] + [1.0] * 50), 40e-9)


# EXTRACTION MEASUREMENTS

def test_branch_fit_recovers_a_known_ramp():
    time = np.linspace(0, 3e-9, 3001)
    start, tau, final = 60e-12, 1.1e-9, 1.15
    ramp = np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)
    fitted = extract.branch_fit(time, ramp, 0.0, 2.2e-9)
    assert fitted[0] == pytest.approx(start, abs=1e-12)
    assert fitted[1] == pytest.approx(tau, rel=1e-3)
    assert fitted[2] == pytest.approx(final, rel=1e-3)
    fixed = extract.branch_fit(time, ramp, 0.0, 2.2e-9, final)
    assert fixed[0] == pytest.approx(start, abs=1e-12)


def test_branch_fit_refuses_a_flat_record():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(ValueError):
        extract.branch_fit(time, np.zeros_like(time), 0.0, 2.2e-9)


def impedance_table(path, rz, cz, cp, garble=False):
    frequency = extract.FILTER_FREQUENCIES
    s = 2j * math.pi * frequency
    z = 1 / (s * cp + 1 / (rz + 1 / (s * cz)))
    rows = np.column_stack([frequency, z.real, frequency, z.imag])
    np.savetxt(path, rows)
    if garble:
        path.write_text(path.read_text()[:120])


def test_filter_fit_recovers_known_elements(tmp_path):
    impedance_table(tmp_path / "filter.txt", 6.4e3, 160e-12, 2.4e-12)
    elements = extract.read_filter(tmp_path / "filter.txt")
    assert elements["rz_ohm"] == pytest.approx(6.4e3, rel=1e-3)
    assert elements["cz_f"] == pytest.approx(160e-12, rel=1e-3)
    assert elements["cp_f"] == pytest.approx(2.4e-12, rel=1e-3)


def test_filter_fit_refuses_a_garbled_or_missing_table(tmp_path):
    impedance_table(tmp_path / "filter.txt", 6.4e3, 160e-12, 2.4e-12, garble=True)
    with pytest.raises(ValueError):
        extract.read_filter(tmp_path / "filter.txt")
    with pytest.raises((ValueError, OSError)):
        extract.read_filter(tmp_path / "absent.txt")


def test_filter_fit_refuses_an_impedance_of_another_shape(tmp_path):
    frequency = extract.FILTER_FREQUENCIES
    z = 1e3 / (1 + 1j * frequency / 1e6)
    np.savetxt(tmp_path / "filter.txt", np.column_stack([frequency, z.real, frequency, z.imag]))
    with pytest.raises(ValueError):
        extract.read_filter(tmp_path / "filter.txt")


def test_ports_follow_the_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pump up upb dn dnb cp_en preset en ib vout\n+ vz vdd vss\n.ends\n")
    nodes = {port: f"n_{port}" for port in "up upb dn dnb cp_en preset en ib vout vz vdd vss".split()}
    line = netlist.instance(cells, "pump", "pump", nodes)
    assert line == "Xpump n_up n_upb n_dn n_dnb n_cp_en n_preset n_en n_ib n_vout n_vz n_vdd n_vss pump"
    with pytest.raises(ValueError):
        netlist.instance(cells, "pump", "pump", {k: v for k, v in nodes.items() if k != "en"})
    with pytest.raises(ValueError):
        netlist.subckt_ports(cells, "nokit_cell")


def test_ports_come_from_the_first_netlist_that_defines_the_cell(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(".subckt bias en ib vdd vss\n.ends\n")
    second.write_text(".subckt out_buffer in out vdd vss\n.ends\n.subckt bias vss vdd ib en\n.ends\n")
    assert netlist.subckt_ports([first, second], "bias") == ["en", "ib", "vdd", "vss"]
    assert netlist.subckt_ports([first, second], "out_buffer") == ["in", "out", "vdd", "vss"]
    with pytest.raises(ValueError, match="no .subckt osc_core"):
        netlist.subckt_ports([first, second], "osc_core")


def test_half_periods_between_toggles():
    toggles = np.array([1.0, 2.5, 4.0, 5.5, 7.0]) * 1e-9
    times, durations = extract.half_periods(toggles, 2e-9, 6e-9)
    assert list(times) == pytest.approx([2.5e-9, 4.0e-9])
    assert list(durations) == pytest.approx([1.5e-9, 1.5e-9])


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ValueError):
        Corner.from_environment("/tmp")


def test_core_reading_without_a_vector_fails():
    time = np.linspace(0, 600e-9, 1000)
    names = ["time", "v(phi)", "v(clk_out)", "v(en)", "v(vref)", "v(xosc.vc)", "v(xosc.vosc)"]
    data = np.column_stack([time] + [np.zeros_like(time)] * (len(names) - 1))
    with pytest.raises(ValueError):
        extract.read_core(names, data, 1.2)


def test_core_reading_with_a_stopped_core_fails():
    time = np.linspace(0, 600e-9, 1000)
    names = ["time", "v(phi)", "v(clk_out)", "v(en)", "v(vref)", "v(xosc.capa)", "v(xosc.vc)", "v(xosc.vosc)"]
    en = np.where(time > 5e-9, 1.2, 0.0)
    data = np.column_stack([time, np.zeros_like(time), np.zeros_like(time), en] + [np.zeros_like(time)] * 4)
    with pytest.raises(ValueError, match="phi never toggled"):
        extract.read_core(names, data, 1.2)


def test_pump_record_without_current_fails():
    time = np.linspace(0, 700e-9, 20000)
    names = ["time", "v(up)", "v(dn)", "i(vsense)"]
    data = np.column_stack([time, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)])
    with pytest.raises(ValueError):
        extract.read_pump(names, data, 1.2)


def synthetic_pump(sink, source, reset, offset_charge, swap=False):
    """up, dn and vsense of an ideal PFD and pump on the bench's schedule."""
    ref, div, cycles = extract.pump_schedule()
    time = np.arange(0, ref[-1] + 20e-9, 2e-12)
    up, dn, output = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for first, second in zip(ref, div):
        end = max(first, second) + reset
        up[(time >= first) & (time < end)] = 1.2
        dn[(time >= second) & (time < end)] = 1.2
        both = (time >= max(first, second)) & (time < end)
        output[both] += offset_charge / reset
    output += np.where((up > 0) & (dn == 0), -sink, 0.0) + np.where((dn > 0) & (up == 0), source, 0.0)
    output += np.where((up > 0) & (dn > 0), source - sink, 0.0)
    if swap:
        up, dn = dn, up
    return ["time", "v(up)", "v(dn)", "i(vsense)"], np.column_stack([time, up, dn, -output])


def test_pump_reading_recovers_a_known_pump():
    names, data = synthetic_pump(7.5e-6, 7.6e-6, 250e-12, 0.2e-15)
    pump = extract.read_pump(names, data, 1.2)
    assert pump["sink_a"] == pytest.approx(7.5e-6, rel=1e-3)
    assert pump["source_a"] == pytest.approx(7.6e-6, rel=1e-3)
    assert pump["slope_a"] == pytest.approx(7.55e-6, rel=0.01)
    assert pump["reset_s"] == pytest.approx(250e-12, abs=3e-12)
    assert pump["offset_c"] == pytest.approx(0.2e-15 + 0.1e-6 * 250e-12, rel=0.05)


def test_pump_reading_refuses_a_pump_that_sources_on_up():
    names, data = synthetic_pump(-7.5e-6, -7.5e-6, 250e-12, 0.0)
    with pytest.raises(ValueError):
        extract.read_pump(names, data, 1.2)


def test_standalone_command_prints_the_figures(capsys):
    from model.__main__ import main
    assert main([TT, "--no-step"]) == 0
    printed = capsys.readouterr().out
    for name in ("bw8_mhz", "bw4_mhz", "peaking_db"):
        assert f"\n{name} = " in printed


def test_standalone_command_refuses_a_garbled_file(tmp_path, capsys):
    from model.__main__ import main
    path = tmp_path / "garbled.toml"
    path.write_text("icp_a = \n")
    assert main([str(path)]) != 0
    assert main([str(tmp_path / "absent.toml")]) != 0


def figure(printed, name):
    return float(printed.split(f"\n{name} = ")[1].split()[0])


def test_standalone_command_scales_the_pump_current(capsys):
    from model.__main__ import main
    assert main([TT, "--no-step"]) == 0
    nominal = figure(capsys.readouterr().out, "bw8_mhz")
    assert main([TT, "--no-step", "--icp-scale", "2"]) == 0
    doubled = figure(capsys.readouterr().out, "bw8_mhz")
    assert 1.5 * nominal < doubled < 2.5 * nominal
    assert main([TT, "--no-step", "--icp-scale", "-1"]) != 0
